v {xschem version=3.4.7 file_version=1.2
* ota, written by zantrim write from designs/sky130/ota.sizes.tcl
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=in}
L 4 -100 -90 -80 -90 {}
T {inp} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inn dir=in}
L 4 -100 -70 -80 -70 {}
T {inn} -75 -76 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=out}
L 4 80 -90 100 -90 {}
T {outp} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=outn dir=out}
L 4 80 -70 100 -70 {}
T {outn} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=senp dir=inout}
L 4 80 -50 100 -50 {}
T {senp} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=senn dir=inout}
L 4 80 -30 100 -30 {}
T {senn} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vcm dir=in}
L 4 -100 -50 -80 -50 {}
T {vcm} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ibias dir=inout}
L 4 -100 -30 -80 -30 {}
T {ibias} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim[4] dir=in}
L 4 -100 -10 -80 -10 {}
T {trim[4]} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim[3] dir=in}
L 4 -100 10 -80 10 {}
T {trim[3]} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=trim[2] dir=in}
L 4 -100 30 -80 30 {}
T {trim[2]} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=trim[1] dir=in}
L 4 -100 50 -80 50 {}
T {trim[1]} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=trim[0] dir=in}
L 4 -100 70 -80 70 {}
T {trim[0]} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=cal dir=in}
L 4 -100 90 -80 90 {}
T {cal} -75 84 0 0 0.2 0.2 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
L 4 0 -130 0 -110 {}
T {vdd} 5 -106 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
L 4 0 110 0 130 {}
T {vss} 5 94 0 0 0.2 0.2 {}
T {@symname} -75 115 0 0 0.3 0.3 {}
T {@name} -75 -135 0 0 0.3 0.3 {}
