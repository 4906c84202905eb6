* noise bench of ota on sky130, written by zantrim write from templates/noise.sp and designs/sky130/ota.sizes.tcl
.param vdd=1.8
.param cload=1p
.param vcmref=0.4

* supply, reference current and common-mode reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 {vcmref}

* Unity-gain feedback. The noise input vin sits in series with inp, where
* the amplifier's own input-referred source would sit, so the noise
* referred to it is the input-referred differential noise.
vfbp inn outp dc 0
vin inp outn dc 0 ac 1
xdut inp inn outp outn outp outn vcm ibias vdd 0 0 0 0 0 vdd 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* start op next to the working point, as in the op bench
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(inp)={vcmref} v(inn)={vcmref} v(xdut.n1p)=0.78 v(xdut.n1n)=0.78
.nodeset v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94 v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)=0 v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

.control
noise v(outp,outn) vin lin 1 100k 100k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
let output_nv = onoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
echo "output_noise_nv = $&output_nv"
.endc
.end
