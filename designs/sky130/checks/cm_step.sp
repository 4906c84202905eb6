* cm_step check of ota on sky130, written by zantrim write from templates/checks/cm_step.sp and designs/sky130/ota.sizes.tcl
.param vdd=1.8
.param cload=1p
.param vcmref=0.4

* supply, reference current, and the common-mode reference stepping by
* 10 mV at 200 ns with a 1 ns edge
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 pwl(0 {vcmref} 200n {vcmref} 201n {vcmref+10m})

* unity-gain feedback, sense pins on the outputs, trim code 16, cal low
vfbp inn outp dc 0
vfbn inp outn dc 0
xdut inp inn outp outn outp outn vcm ibias vdd 0 0 0 0 0 vdd 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* start op next to the working point, as in the op bench
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(inp)={vcmref} v(inn)={vcmref} v(xdut.n1p)=0.78 v(xdut.n1n)=0.78
.nodeset v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94 v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)=0 v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

* The overshoot near 70 degrees is under 1 % of the step, so reltol is
* tightened and the step capped at 0.5 ns to resolve it to 0.01 %.
.option reltol=1e-5

.control
tran 1n 3u 0 0.5n
let vocm = (v(outp) + v(outn)) / 2
meas tran start find vocm at=200n
meas tran settled find vocm at=2u
meas tran final find vocm at=3u
meas tran peak max vocm from=200n to=3u
let step_mv = (final - start) * 1e3
let overshoot_pct = 100 * (peak - final) / (final - start)
let drift_pct = 100 * (final - settled) / (final - start)
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "drift_pct = $&drift_pct"
.endc
.end
