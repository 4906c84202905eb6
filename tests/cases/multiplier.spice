* Multiplier cases: the checker must flag xown1, xown2, XM2 and XR2
.subckt cell a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 mult=1 m=1
XM2 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 mult=1
+ m=2
XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=2 mult=1 m='2/2'
XR2 a b vss sky130_fd_pr__res_high_po_0p35 L=2 mult=2 m=1
.ends
xcell1 a b vdd 0 cell
xown1 a b vdd 0 cell m=1
xown2 a b vdd 0 cell mult=1
c1 a 0 1p
