* body effect of the trim switch, sg13_lv_nmos 2 um / 0.13 um, tt, 27 C: VGS at 1 uA against VSB
* Run in a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 1.0
vd d 0 0.1
vs s 0 0
vb b 0 0
xn d g s b sg13_lv_nmos w=2u l=0.13u ng=1
.control
foreach vsb 0 0.2 0.4 0.6
  alter vs dc = $vsb
  alter vd dc = $vsb + 0.1
  dc vg 0 1.2 1m
  let idn = -i(vd)
  meas dc vg1 find v(g) when idn=1e-6
  let vgs1 = vg1 - $vsb
  echo vsb $vsb vgs_at_1uA $&vgs1
end
.endc
.end
