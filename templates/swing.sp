* swing bench of ota on @KIT@, written by zantrim write from templates/swing.sp and @SIZES@
.param vdd=@VDD@
.param cload=1p
.param vcmref=@VCM@
.param rfb=1meg

* supply, reference current and common-mode reference
vdd vdd 0 {vdd}
iref vdd ibias @IBIAS_UA@u
vcm vcm 0 {vcmref}

* Each side is an inverting stage of gain -1: vd drives inp and inn
* through rfb, and rfb returns the opposite output to each input. Each
* output is minus the opposite input, so v(outp) - v(outn) = vd. The
* input common mode sits at vcm.
vd vd 0 0
einp sp vcm vd 0 0.5
einn sn vcm vd 0 -0.5
rinp sp inp {rfb}
rinn sn inn {rfb}
rfbp outn inp {rfb}
rfbn outp inn {rfb}
xdut inp inn outp outn outp outn vcm ibias vdd 0 0 0 0 0 vdd 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* start op next to the working point, as in the op bench
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(inp)={vcmref} v(inn)={vcmref} v(xdut.n1p)=0.78 v(xdut.n1n)=0.78
.nodeset v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94 v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)=0 v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

.control
* The swing is the differential output range around vd = 0 over which
* the incremental closed-loop gain stays within 1 % of 1. Each half is
* swept outwards from vd = 0, because op from the nodeset only finds the
* point near the middle.
dc vd 0 0.8 1m
let vout = v(outp) - v(outn)
let error = abs(deriv(vout) - 1)
let centre_error = error[0]
let last = 0
while last < length(vout) - 1
  if error[last + 1] >= 0.01
    break
  end
  let last = last + 1
end
let top = vout[last]

dc vd 0 -0.8 -1m
let vout = v(outp) - v(outn)
let error = abs(deriv(vout) - 1)
let last = 0
while last < length(vout) - 1
  if error[last + 1] >= 0.01
    break
  end
  let last = last + 1
end
let bottom = vout[last]

echo "centre_error = $&dc1.centre_error"
if dc1.centre_error < 0.01
  let vpp = dc1.top - bottom
  echo "vpp = $&vpp"
end
.endc
.end
