* swing bench of ota on @KIT@, written by zantrim write from templates/swing.sp and @SIZES@
.param vdd=@VDD@
.param cload=1p
.param vcmref=@VCM@
.param rfb=1meg cfb=1p
.param vstop=0.8 tramp=40u

* supply, reference current and common-mode reference
vdd vdd 0 {vdd}
iref vdd ibias @IBIAS_UA@u
vcm vcm 0 {vcmref}

* Each side is an inverting stage of gain -1: vd drives inp and inn
* through rfb, and rfb returns the opposite output to each input. Each
* output is minus the opposite input, so v(outp) - v(outn) = vd. The
* input common mode sits at vcm.
vd vd 0 pwl(0 0 {tramp} {vstop})
einp sp vcm vd 0 0.5
einn sn vcm vd 0 -0.5
rinp sp inp {rfb}
rinn sn inn {rfb}
rfbp outn inp {rfb}
rfbn outp inn {rfb}

* Equal capacitors across every resistor hold the feedback factor at 1/2
* at all frequencies. Without them rfb and the input capacitance put a
* pole near 0.6 MHz inside the loop, and the ramp rings for microseconds.
cinp sp inp {cfb}
cinn sn inn {cfb}
cfbp outn inp {cfb}
cfbn outp inn {cfb}
xdut inp inn outp outn outp outn vcm ibias vdd 0 0 0 0 0 vdd 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* start op next to the working point, as in the op bench
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(inp)={vcmref} v(inn)={vcmref} v(xdut.n1p)=0.78 v(xdut.n1n)=0.78
.nodeset v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94 v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)=0 v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

.option reltol=1e-5
* The default sparse solver, not KLU: on the extracted netlist of the
* sizes of 7af61c8, KLU took 33 Newton iterations a time point against two
* for the default solver, and this bench ran for over 15 minutes against
* two.
.control
* The swing is the differential output range around vd = 0 over which
* the incremental closed-loop gain stays within 1 % of 1. vd ramps from 0
* outwards, once up and once down, slowly enough to be DC for a loop of
* several MHz. A DC sweep is not used, because in saturation ngspice falls
* back to gmin stepping at every point and can stall there. The slope is
* taken over 0.5 us steps (10 mV of vd), where the tight reltol keeps its
* error far below 1 %. The first 5 us (100 mV of vd) are skipped, because
* the start of the ramp rings out through the slow pole-zero pairs for
* several microseconds at the cold corners.
tran 0.5u 40u 0 100n
linearize
let vout = v(outp) - v(outn)
let input = v(vd)
let index = 10
let top = vout[10]
let centre_error = abs((vout[11] - vout[10]) / (input[11] - input[10]) - 1)
while index < length(vout) - 1
  let step_error = abs((vout[index + 1] - vout[index]) / (input[index + 1] - input[index]) - 1)
  if step_error >= 0.01
    break
  end
  let top = vout[index + 1]
  let index = index + 1
end
* linearize opens a new plot, so the first half's results travel as variables
set centre_text = $&centre_error
set top_text = $&top

alterparam vstop=-0.8
reset
tran 0.5u 40u 0 100n
linearize
let vout = v(outp) - v(outn)
let input = v(vd)
let index = 10
let bottom = vout[10]
while index < length(vout) - 1
  let step_error = abs((vout[index + 1] - vout[index]) / (input[index + 1] - input[index]) - 1)
  if step_error >= 0.01
    break
  end
  let bottom = vout[index + 1]
  let index = index + 1
end

let centre_error = $centre_text
echo "centre_error = $&centre_error"
if centre_error < 0.01
  let vpp = $top_text - bottom
  echo "vpp = $&vpp"
end
.endc
.end
