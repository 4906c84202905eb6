* op bench of ota on sky130, written by zantrim write from templates/op.sp and designs/sky130/ota.sizes.tcl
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

* The block has several DC solutions, and op finds the right one at
* every corner only from a start close to it. The first-stage nodes sit
* near the second-stage VGS. Without the common-mode loop and the logic
* nodes, op fails at ff_cold and the transient op that ngspice falls
* back to stops short of DC (0.43 mA of supply current).
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(inp)={vcmref} v(inn)={vcmref} v(xdut.n1p)=0.78 v(xdut.n1n)=0.78
.nodeset v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94 v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)=0 v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

.control
op
let idd_ma = -i(vdd) * 1e3
let vocm_err_mv = abs((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
echo "idd_ma = $&idd_ma"
echo "vocm_err_mv = $&vocm_err_mv"
.endc
.end
