* gate-drain transcapacitance per um of width of sg13_lv_nmos and sg13_lv_pmos, 10 x 2 um at L 0.5 um, tt, 27 C, VDS 0.4 V
* Run in a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2.
* The gate is driven, the drain held, so C = Im(Id)/omega at 1 MHz; it feeds
* the input past gm and sets the right-half-plane zero gm/C of a stage.
.lib cornerMOSlv.lib mos_tt
.temp 27

vgn gn 0 dc 0.45 ac 1
vdn dn 0 dc 0.4
xn dn gn 0 0 sg13_lv_nmos w=20u l=0.5u ng=10

vgp gp 0 dc -0.45 ac 1
vdp dp 0 dc -0.4
xp dp gp 0 0 sg13_lv_pmos w=20u l=0.5u ng=10

.control
op
echo nfet id $&@n.xn.nsg13_lv_nmos[ids] A
echo pfet id $&@n.xp.nsg13_lv_pmos[ids] A
ac lin 1 1meg 1meg
let cn = imag(vdn#branch) / (2 * pi * 1e6) / 20
let cp = imag(vdp#branch) / (2 * pi * 1e6) / 20
echo gate_drain nfet $&cn F/um
echo gate_drain pfet $&cp F/um
.endc
.end
