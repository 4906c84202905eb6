* op_show check of ota on sky130, written by zantrim write from templates/checks/op_show.sp and designs/sky130/ota.sizes.tcl
.param vdd=1.8
.param cload=1p
.param vcmref=0.4

* supply, reference current and common-mode reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 {vcmref}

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

.control
op

* input pair device and load, as magnitudes
let pair_gm = @m.xdut.xm1.msky130_fd_pr__pfet_01v8[gm]
let pair_id = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[id])
let pair_vgs = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vgs])
let pair_vds = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds])
let load_gm = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm]
let load_id = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id])
let load_vgs = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vgs])
let load_vds = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds])
echo "pair_gm = $&pair_gm"
echo "pair_id = $&pair_id"
echo "pair_vgs = $&pair_vgs"
echo "pair_vds = $&pair_vds"
echo "load_gm = $&load_gm"
echo "load_id = $&load_id"
echo "load_vgs = $&load_vgs"
echo "load_vds = $&load_vds"

* differential output at trim code 16
let vod_mv = (v(outp) - v(outn)) * 1e3
echo "vod_mv = $&vod_mv"
.endc
.end
