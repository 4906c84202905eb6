* start bench of ota on sky130, written by zantrim write from templates/start.sp and designs/sky130/ota.sizes.tcl
.param vdd=1.8
.param cload=1p
.param vcmref=0.4

* run 1 ramps the supply with nothing forced; runs 2 and 3 ramp it with
* the outputs held at vdd (high=1) or at ground (low=1) until trelease
.param high=0 low=0 tramp=1u trelease=10u tstop=40u

* supply, reference current and common-mode reference ramp together
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd ibias pwl(0 0 {tramp} 10u)
vcm vcm 0 pwl(0 0 {tramp} {vcmref})
vtrim4 trim4 0 pwl(0 0 {tramp} {vdd})

* unity-gain feedback, sense pins on the outputs, trim code 16, cal low
vfbp inn outp dc 0
vfbn inp outn dc 0
xdut inp inn outp outn outp outn vcm ibias trim4 0 0 0 0 0 vdd 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* bench switches that hold the outputs at a rail
vhold_high hold_high 0 pwl(0 {high} {trelease} {high} {trelease+10n} 0)
vhold_low hold_low 0 pwl(0 {low} {trelease} {low} {trelease+10n} 0)
shighp outp vdd hold_high 0 rail
shighn outn vdd hold_high 0 rail
slowp outp 0 hold_low 0 rail
slown outn 0 hold_low 0 rail
.model rail sw vt=0.5 vh=0.1 ron=10 roff=1e12

* The extracted netlist holds tens of thousands of wiring resistors, and
* KLU solves it five times faster than the default sparse solver with the
* same figures. ngspice has no noise analysis with KLU, so the noise
* bench keeps the default.
.option klu
.control
* Settled means the output common mode is within 50 mV of vcm from the
* last crossing of that band to the end of the run. A run that ends
* outside the band, or never enters it, gives no settle time, and then
* settle_us is not printed. Steps of up to 100 ns give settle times within
* 0.01 us of 10 ns steps and keep the extracted runs to about a minute.
let settled = 0
let worst = 0

tran 10n 40u 0 100n
let band = abs((v(outp) + v(outn)) / 2 - v(vcm)) - 0.05
meas tran ramp_last when band=0 cross=last
let ramp_end = band[length(band) - 1]
if ramp_end < 0
  let settled = settled + 1
  let worst = ramp_last
end

alterparam high=1
reset
tran 10n 40u 0 100n
let band = abs((v(outp) + v(outn)) / 2 - v(vcm)) - 0.05
meas tran high_last when band=0 cross=last
let high_end = band[length(band) - 1]
if high_end < 0
  let settled = settled + 1
  let high_settle = high_last - 10e-6
  if high_settle > worst
    let worst = high_settle
  end
end

alterparam high=0
alterparam low=1
reset
tran 10n 40u 0 100n
let band = abs((v(outp) + v(outn)) / 2 - v(vcm)) - 0.05
meas tran low_last when band=0 cross=last
let low_end = band[length(band) - 1]
if low_end < 0
  let settled = settled + 1
  let low_settle = low_last - 10e-6
  if low_settle > worst
    let worst = low_settle
  end
end

echo "runs_settled = $&settled"
if settled = 3
  let settle_us = worst * 1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
