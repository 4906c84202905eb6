* ac bench of ota on sky130, written by zantrim write from templates/ac.sp and designs/sky130/ota.sizes.tcl
.param vdd=1.8
.param cload=1p
.param vcmref=0.4

* supply, reference current and common-mode reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 {vcmref}

* Unity-gain feedback holds the operating point. The AC sources in the
* feedback paths drive the loop, so the open-loop gain is the ratio of
* the differential output to the differential input.
vinjp inn outp dc 0 ac 0.5
vinjn inp outn dc 0 ac -0.5
xdut inp inn outp outn outp outn vcm ibias vdd 0 0 0 0 0 vdd 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* The block has several DC solutions, and op finds the right one at
* every corner only from a start close to it. The first-stage nodes sit
* near the second-stage VGS. Without the common-mode loop and the logic
* nodes, op fails at ff_cold and the transient op that ngspice falls
* back to stops short of DC (0.43 mA of supply current).
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(inp)={vcmref} v(inn)={vcmref} v(xdut.n1p)=0.78 v(xdut.n1n)=0.78
.nodeset v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94 v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)=0 v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

* The extracted netlist holds tens of thousands of wiring resistors, and
* KLU solves it five times faster than the default sparse solver with the
* same figures. ngspice has no noise analysis with KLU, so the noise
* bench keeps the default.
.option klu
.control
ac dec 20 1 1e9
let open_loop = (v(outp) - v(outn)) / (v(inp) - v(inn))
let open_loop_db = db(open_loop)
let open_loop_mag = abs(open_loop)
meas ac low_frequency_db find open_loop_db at=10
meas ac crossing_hz when open_loop_mag=1 fall=1
let gain_db = low_frequency_db
let ugf_mhz = crossing_hz / 1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
