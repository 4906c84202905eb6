* A card with an open quote
.subckt cell a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W='4*2
.ends
