* body effect of the trim switch, nfet_01v8 2 um / 0.15 um, tt, 27 C: VGS at 1 uA against VSB
* Run in a folder that holds header.sp (the kit's .lib line and wnflag=1), as make points does.
.include header.sp
.temp 27
vg g 0 1.0
vd d 0 0.1
vs s 0 0
vb b 0 0
xn d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
.control
foreach vsb 0 0.2 0.4 0.6 0.8 1.0
  alter vs dc = $vsb
  alter vd dc = $vsb + 0.1
  dc vg 0 1.8 1m
  let idn = -i(vd)
  meas dc vg1 find v(g) when idn=1e-6
  let vgs1 = vg1 - $vsb
  echo vsb $vsb vgs_at_1uA $&vgs1
end
.endc
.end
