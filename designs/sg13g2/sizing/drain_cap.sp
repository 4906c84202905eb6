* drain capacitance per um of width of sg13_lv_nmos and sg13_lv_pmos, 10 x 2 um at L 0.5 um, tt, 27 C, gm/ID 12, VDS 0.4 V
* Run in a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2.
* The drain sees every other terminal at AC ground, so C = Im(Y)/omega at 1 MHz.
.lib cornerMOSlv.lib mos_tt
.temp 27

vgn gn 0 dc 0.5
vdn dn 0 dc 0.4 ac 1
xn dn gn 0 0 sg13_lv_nmos w=20u l=0.5u ng=10

vgp gp 0 dc -0.5
vdp dp 0 dc -0.4 ac 1
xp dp gp 0 0 sg13_lv_pmos w=20u l=0.5u ng=10

.control
set width = 20

* gate voltage at gm/ID 12
dc vgn 0.15 1.0 1m
let idn = -i(vdn)
let gmidn = deriv(idn) / idn
meas dc vgsn find v(gn) when gmidn=12
set vgsn = $&vgsn
dc vgp -0.15 -1.0 -1m
let idp = i(vdp)
let gmidp = -deriv(idp) / idp
meas dc vgsp find v(gp) when gmidp=12
set vgsp = $&vgsp
alter vgn dc = $vgsn
alter vgp dc = $vgsp

* check the bias from the devices themselves
op
let opn = @n.xn.nsg13_lv_nmos[gm] / @n.xn.nsg13_lv_nmos[ids]
let opp = @n.xp.nsg13_lv_pmos[gm] / abs(@n.xp.nsg13_lv_pmos[ids])
echo nfet vgs $vgsn V, id $&@n.xn.nsg13_lv_nmos[ids] A, gm/ID $&opn
echo pfet vgs $vgsp V, id $&@n.xp.nsg13_lv_pmos[ids] A, gm/ID $&opp

ac lin 1 1meg 1meg
let cn = -imag(vdn#branch) / (2 * pi * 1e6) / $width
let cp = -imag(vdp#branch) / (2 * pi * 1e6) / $width
echo drain_cap nfet $&cn F/um
echo drain_cap pfet $&cp F/um
.endc
.end
