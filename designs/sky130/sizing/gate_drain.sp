* gate-drain transcapacitance per um of width of nfet_01v8 and pfet_01v8, 10 x 2 um at L 0.5 um, tt, 27 C, VDS 0.6 V
* Run in a folder that holds header.sp (the kit's .lib line and wnflag=1), as make points does.
* The gate is driven, the drain held, so C = -Im(Id)/omega at 1 MHz; it feeds
* the input past gm and sets the right-half-plane zero gm/C of a stage.
.include header.sp
.temp 27

vgn gn 0 dc 0.75 ac 1
vdn dn 0 dc 0.6
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10

vs s 0 dc 1.8
vgp gp 0 dc 0.9 ac 1
vdp dp 0 dc 1.2
xp dp gp s s sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=10

.control
op
let gmidn = @m.xn.msky130_fd_pr__nfet_01v8[gm] / @m.xn.msky130_fd_pr__nfet_01v8[id]
let gmidp = @m.xp.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xp.msky130_fd_pr__pfet_01v8[id])
echo nfet id $&@m.xn.msky130_fd_pr__nfet_01v8[id] A, gm/ID $&gmidn
echo pfet id $&@m.xp.msky130_fd_pr__pfet_01v8[id] A, gm/ID $&gmidp
ac lin 1 1meg 1meg
let cn = imag(vdn#branch) / (2 * pi * 1e6) / 20
let cp = imag(vdp#branch) / (2 * pi * 1e6) / 20
echo gate_drain nfet $&cn F/um
echo gate_drain pfet $&cp F/um
.endc
.end
