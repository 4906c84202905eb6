# First SKY130 sizes, derived in doc/sizing-notes.md; the sizer replaces them.
# W and L in um, W = ng x finger_w; passives in F, ohm and A.
kit sky130
finger_w 2.0
vcm 0.45
ibias 10e-6
devices {
    MB1  {W 20   L 2    ng 10}
    MB2  {W 20   L 2    ng 10}
    MB3  {W 10   L 0.5  ng 5}
    MB4  {W 2    L 2    ng 1}
    MDR  {W 32   L 4    ng 16}
    M1   {W 192  L 0.5  ng 96}
    M2   {W 192  L 0.5  ng 96}
    M5   {W 48   L 0.5  ng 24}
    M3   {W 12   L 10   ng 6}
    M4   {W 12   L 10   ng 6}
    M6   {W 12   L 0.5  ng 6}
    M6B  {W 12   L 0.5  ng 6}
    M7   {W 60   L 0.5  ng 30}
    M7B  {W 60   L 0.5  ng 30}
    ME1  {W 96   L 0.5  ng 48}
    ME2  {W 96   L 0.5  ng 48}
    MET1 {W 24   L 0.5  ng 12}
    MET2 {W 24   L 0.5  ng 12}
    MD1  {W 12   L 10   ng 6}
    MD2  {W 12   L 10   ng 6}
    MCR1 {W 32   L 4    ng 16}
    MCR2 {W 32   L 4    ng 16}
    MU0  {W 2    L 4    ng 1}
    MU1  {W 4    L 4    ng 2}
    MU2  {W 8    L 4    ng 4}
    MU3  {W 16   L 4    ng 8}
    MU4  {W 32   L 4    ng 16}
    MSW  {W 2    L 0.15 ng 1}
    MINV {W 2    L 0.15 ng 1}
    MCAL {W 2    L 0.15 ng 1}
}
cc 1.6e-12
rz 3.3e3
rcm 500e3
ccm 0.2e-12
rdeg 50e3
iu 62.5e-9
