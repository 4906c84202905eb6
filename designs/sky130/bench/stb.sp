* stb bench of ota on sky130, written by zantrim write from templates/stb.sp and designs/sky130/ota.sizes.tcl
.param vdd=1.8
.param cload=1p
.param vcmref=0.4

* probe drive: vm for the voltage injection, im for the current
* injection, mode -1 differential and +1 common mode
.param vm=1 im=0 mode=-1

* supply, reference current and common-mode reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 {vcmref}

* The probe sits between the outputs (xp, xn) and everything they drive
* (yp, yn): the sense pins, the feedback to the opposite inputs and the
* load. Each probe is a series voltage source and a shunt current source.
xdut inp inn xp xn yp yn vcm ibias vdd 0 0 0 0 0 vdd 0 ota
vprobep yp xp dc 0 ac {vm/2}
vproben yn xn dc 0 ac {mode*vm/2}
iprobep 0 yp dc 0 ac {im/2}
iproben 0 yn dc 0 ac {mode*im/2}
vfbp inn yp dc 0
vfbn inp yn dc 0
cloadp yp 0 {cload}
cloadn yn 0 {cload}

* start op next to the working point, as in the op bench
.nodeset v(xp)={vcmref} v(xn)={vcmref} v(yp)={vcmref} v(yn)={vcmref} v(inp)={vcmref} v(inn)={vcmref}
.nodeset v(xdut.n1p)=0.78 v(xdut.n1n)=0.78 v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94
.nodeset v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)=0 v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

* The extracted netlist holds tens of thousands of wiring resistors, and
* KLU solves it five times faster than the default sparse solver with the
* same figures. ngspice has no noise analysis with KLU, so the noise
* bench keeps the default.
.option klu
.control
* Two injections per mode. The voltage ratio Tv = -vx/vy comes from the
* voltage run, the current ratio Ti = -ix/iy from the current run, and
* T = (Tv Ti - 1) / (Tv + Ti + 2). ix flows from the outputs into the
* probe, iy = ix + 1 into the loads.

* differential
ac dec 40 1e3 1e9
let tv = -(v(xp) - v(xn)) / (v(yp) - v(yn))
alterparam vm=0
alterparam im=1
reset
ac dec 40 1e3 1e9
let ix = -(i(vprobep) - i(vproben))
let ti = -ix / (ix + 1)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac dm_crossing_hz when loop_db=0 fall=1
meas ac dm_phase find loop_deg at=dm_crossing_hz
let pm_deg = 180 + dm_phase

* common mode
alterparam vm=1
alterparam im=0
alterparam mode=1
reset
ac dec 40 1e3 1e9
let tv = -(v(xp) + v(xn)) / (v(yp) + v(yn))
alterparam vm=0
alterparam im=1
reset
ac dec 40 1e3 1e9
let ix = -(i(vprobep) + i(vproben))
let ti = -ix / (ix + 1)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac cm_crossing_hz when loop_db=0 fall=1
meas ac cm_phase find loop_deg at=cm_crossing_hz
let cm_pm_deg = 180 + cm_phase

echo "pm_deg = $&ac2.pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
