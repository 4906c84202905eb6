* tia bench of ota on sky130, written by zantrim write from templates/tia.sp and designs/sky130/ota.sizes.tcl
.param vdd=1.8
.param cload=1p
.param vcmref=0.4

* transimpedance: Rf and Cf from each output to the input on its side
.param rf=13.5k cf=1p

* stimulus and the network in its path: rser in series with cpar || rpar.
* The electrode model is 27 kohm with 1 nF || 1 Mohm. The standard is
* 22 kohm with the double layer shorted by 1 milliohm, a part in 2e7 of it.
.param freq=100k vstim=0.2
.param rser=27k cpar=1n rpar=1Meg
.csparam freq={freq}
.csparam vstim={vstim}
.csparam rf={rf}
.csparam rser={rser}
.csparam cpar={cpar}
.csparam rpar={rpar}

* supply, reference current and common-mode reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 {vcmref}

* The stimulus swings about vcm, so no DC flows through the network, and
* inp is tied to vcm, so inn is held at vcm by the loop and the far end of
* the network is a virtual ground. A dummy network on inp would let the
* input common mode follow the stimulus (design review R1).
vstim stim 0 sin({vcmref} {vstim} {freq})
rser stim el {rser}
cpar el inn {cpar}
rpar el inn {rpar}

* Cdl starts at its steady-state voltage for a sine from zero phase,
* Im(vstim Zp / Z) = -vstim wrc / (rr^2 + wrc^2) with rr = 1 + rser / rpar
* and wrc = w rser cpar. From the DC point it would settle with
* Cdl (Rs || Rct), 26 us, and after ten periods it still left 0.007 % in
* the reading.
.param wrc={6.283185307179586 * freq * rser * cpar}
.param rr={1 + rser / rpar}
.ic v(el)={vcmref - vstim * wrc / (rr * rr + wrc * wrc)}

* feedback, sense pins on the outputs, trim code 16, cal low
rfp outp inn {rf}
cfp outp inn {cf}
rfn outn inp {rf}
cfn outn inp {cf}
vtie inp vcm dc 0
xdut inp inn outp outn outp outn vcm ibias vdd 0 0 0 0 0 vdd 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* start op next to the working point, as in the op bench
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(inp)={vcmref} v(inn)={vcmref} v(xdut.n1p)=0.78 v(xdut.n1n)=0.78
.nodeset v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94 v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)=0 v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

* the default sparse solver, not KLU, as in the swing bench
.control
* Five runs, each in its own plot (tran1 to tran5): the standard and the
* sample at 200 mV, the standard and the sample at 10 mV, and the sample
* with Rs at 27.2 kohm at 10 mV. Each run settles for two periods and is
* averaged over the three whole periods up to its end, in steps of at
* most 50 ns (200 a period). Longer runs and finer steps moved no error
* figure by more than 0.002 % or 0.001 deg on the schematic.
*
* In each run VI and VQ are the means of the differential output times a
* unit sine and a unit cosine of the stimulus. The output is
* 2 (VI + j VQ) against the stimulus, so the reading is
* Z = -Rf vstim / (VI + j VQ), and |Z| = (vstim / 2) 2 Rf / sqrt(VI^2 + VQ^2).
* zt is the network's own impedance.

* standard, 200 mV
alterparam vstim=0.2
alterparam rser=22k
alterparam rpar=1m
reset
tran 50n 50u 0 50n
let vd = v(outp) - v(outn)
let phase = 2 * pi * freq * time
let in_phase = vd * sin(phase)
let quadrature = vd * cos(phase)
meas tran sum_i_std_large integ in_phase from=20u to=50u
meas tran sum_q_std_large integ quadrature from=20u to=50u
let vi = sum_i_std_large / 30u
let vq = sum_q_std_large / 30u
let zr = -rf * vstim / (vi + j(vq))
let zt = rser + rpar / (1 + j(2 * pi * freq * rpar * cpar))

* sample, 200 mV
alterparam rser=27k
alterparam rpar=1Meg
reset
tran 50n 50u 0 50n
let vd = v(outp) - v(outn)
let phase = 2 * pi * freq * time
let in_phase = vd * sin(phase)
let quadrature = vd * cos(phase)
meas tran sum_i_large integ in_phase from=20u to=50u
meas tran sum_q_large integ quadrature from=20u to=50u
let vi = sum_i_large / 30u
let vq = sum_q_large / 30u
let zr = -rf * vstim / (vi + j(vq))
let zt = rser + rpar / (1 + j(2 * pi * freq * rpar * cpar))

* standard, 10 mV
alterparam vstim=0.01
alterparam rser=22k
alterparam rpar=1m
reset
tran 50n 50u 0 50n
let vd = v(outp) - v(outn)
let phase = 2 * pi * freq * time
let in_phase = vd * sin(phase)
let quadrature = vd * cos(phase)
meas tran sum_i_std_small integ in_phase from=20u to=50u
meas tran sum_q_std_small integ quadrature from=20u to=50u
let vi = sum_i_std_small / 30u
let vq = sum_q_std_small / 30u
let zr = -rf * vstim / (vi + j(vq))
let zt = rser + rpar / (1 + j(2 * pi * freq * rpar * cpar))

* sample, 10 mV
alterparam rser=27k
alterparam rpar=1Meg
reset
tran 50n 50u 0 50n
let vd = v(outp) - v(outn)
let phase = 2 * pi * freq * time
let in_phase = vd * sin(phase)
let quadrature = vd * cos(phase)
meas tran sum_i_small integ in_phase from=20u to=50u
meas tran sum_q_small integ quadrature from=20u to=50u
let vi = sum_i_small / 30u
let vq = sum_q_small / 30u
let zr = -rf * vstim / (vi + j(vq))
let zt = rser + rpar / (1 + j(2 * pi * freq * rpar * cpar))

* sample with Rs 27.2 kohm, 10 mV
alterparam rser=27.2k
reset
tran 50n 50u 0 50n
let vd = v(outp) - v(outn)
let phase = 2 * pi * freq * time
let in_phase = vd * sin(phase)
let quadrature = vd * cos(phase)
meas tran sum_i_step integ in_phase from=20u to=50u
meas tran sum_q_step integ quadrature from=20u to=50u
let vi = sum_i_step / 30u
let vq = sum_q_step / 30u
let zr = -rf * vstim / (vi + j(vq))
let zt = rser + rpar / (1 + j(2 * pi * freq * rpar * cpar))

* The standard of each stimulus gives the correction factor zt / zr, and
* the corrected reading of the sample is held against its own zt.
let correct_large = tran1.zt / tran1.zr
let correct_small = tran3.zt / tran3.zr
let reading_large = correct_large * tran2.zr
let reading_small = correct_small * tran4.zr
let reading_step = correct_small * tran5.zr
let ratio_large = reading_large / tran2.zt
let ratio_small = reading_small / tran4.zt

let mag_ohm = mag(reading_large)
let phase_deg = 180 / pi * cph(reading_large)
let mag_small_ohm = mag(reading_small)
let phase_small_deg = 180 / pi * cph(reading_small)
let mag_err_pct = 100 * abs(mag(ratio_large) - 1)
let phase_err_deg = abs(180 / pi * cph(ratio_large))
let mag_err_small_pct = 100 * abs(mag(ratio_small) - 1)
let phase_err_small_deg = abs(180 / pi * cph(ratio_small))
let step_ohm = mag(reading_step) - mag(reading_small)

let vi_std_large = tran1.vi
let vq_std_large = tran1.vq
let vi_large = tran2.vi
let vq_large = tran2.vq
let vi_std_small = tran3.vi
let vq_std_small = tran3.vq
let vi_small = tran4.vi
let vq_small = tran4.vq
let vi_step = tran5.vi
let vq_step = tran5.vq
echo "vi_std_large = $&vi_std_large"
echo "vq_std_large = $&vq_std_large"
echo "vi_large = $&vi_large"
echo "vq_large = $&vq_large"
echo "vi_std_small = $&vi_std_small"
echo "vq_std_small = $&vq_std_small"
echo "vi_small = $&vi_small"
echo "vq_small = $&vq_small"
echo "vi_step = $&vi_step"
echo "vq_step = $&vq_step"
echo "mag_ohm = $&mag_ohm"
echo "phase_deg = $&phase_deg"
echo "mag_small_ohm = $&mag_small_ohm"
echo "phase_small_deg = $&phase_small_deg"
echo "mag_err_pct = $&mag_err_pct"
echo "phase_err_deg = $&phase_err_deg"
echo "mag_err_small_pct = $&mag_err_small_pct"
echo "phase_err_small_deg = $&phase_err_small_deg"
echo "step_ohm = $&step_ohm"
.endc
.end
