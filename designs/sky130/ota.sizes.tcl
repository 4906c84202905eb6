# written by zantrim size from the tables and signoff/ota_sky130.limits.toml; do not edit
# W and L in um, W = ng x finger_w; passives in F, ohm and A.
kit sky130
finger_w 2
vcm 0.4
ibias 1e-05
devices {
    MB1  {W 20   L 2    ng 10}
    MB2  {W 20   L 2    ng 10}
    MB3  {W 8    L 0.5  ng 4}
    MB4  {W 2    L 2    ng 1}
    MDR  {W 30   L 4    ng 15}
    M1   {W 184  L 0.5  ng 92}
    M2   {W 184  L 0.5  ng 92}
    M5   {W 42   L 0.5  ng 21}
    M3   {W 12   L 10   ng 6}
    M4   {W 12   L 10   ng 6}
    M6   {W 16   L 0.5  ng 8}
    M6B  {W 16   L 0.5  ng 8}
    M7   {W 64   L 0.5  ng 32}
    M7B  {W 64   L 0.5  ng 32}
    ME1  {W 84   L 0.5  ng 42}
    ME2  {W 84   L 0.5  ng 42}
    MET1 {W 22   L 0.5  ng 11}
    MET2 {W 22   L 0.5  ng 11}
    MD1  {W 12   L 10   ng 6}
    MD2  {W 12   L 10   ng 6}
    MCR1 {W 4    L 4    ng 2}
    MCR2 {W 4    L 4    ng 2}
    MU0  {W 2    L 4    ng 1}
    MU1  {W 4    L 4    ng 2}
    MU2  {W 8    L 4    ng 4}
    MU3  {W 16   L 4    ng 8}
    MU4  {W 32   L 4    ng 16}
    MSW  {W 4    L 0.15 ng 2}
    MINV {W 2    L 0.15 ng 1}
    MCAL {W 2    L 0.15 ng 1}
}
cc 1.34e-12
rz 3010
rcm 400000
ccm 4.3e-13
rdeg 43200
iu 6.66667e-08
