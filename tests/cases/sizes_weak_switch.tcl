# SKY130 sizes written by zantrim size at 632b1a3, kept as a case: their one-finger trim switches
# leave MU4 at the edge of triode at the crossing ss_cold_low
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
    M6   {W 8    L 0.5  ng 4}
    M6B  {W 8    L 0.5  ng 4}
    M7   {W 32   L 0.5  ng 16}
    M7B  {W 32   L 0.5  ng 16}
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
    MSW  {W 2    L 0.15 ng 1}
    MINV {W 2    L 0.15 ng 1}
    MCAL {W 2    L 0.15 ng 1}
}
cc 1.82e-12
rz 5010
rcm 700000
ccm 1.4e-13
rdeg 48400
iu 6.66667e-08
