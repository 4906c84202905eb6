* trim bench of ota on sky130, written by zantrim write from templates/trim.sp and designs/sky130/ota.sizes.tcl
.param vdd=1.8
.param cload=1p
.param vcmref=0.4
.param tclk=30u

* supply, reference current and common-mode reference
vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 {vcmref}

* The controller's bit period of 5 clocks is 150 us, six times the
* dominant time constant that we fitted to the output's approach in its
* linear range (24 to 25 us at tt, extracted, the longest of the corners).
* Clock edges rise at tclk/2 and every tclk after. A digital clock keeps
* its edges out of the analog steps, which halves the run time against a
* pulse source. Reset covers the first edge, and start is taken on the
* edge at 1.5 tclk.
vosc osc 0 dc 0
aclock osc clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5 init_phase=0)
vrst rst_a 0 pwl(0 0 {tclk} 0 {tclk+10n} {vdd})
vstart start_a 0 pwl(0 0 {1.2*tclk} 0 {1.2*tclk+10n} {vdd} {2.2*tclk} {vdd} {2.2*tclk+10n} 0)
alogic [rst_a start_a] [rst_n start] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* comparator, 1 while outp is above outn
acomp [%vd(outp outn)] [comp] sign
.model sign adc_bridge(in_low=0 in_high=0)

* SAR controller from make controller
asar [clk rst_n start comp] [code4 code3 code2 code1 code0 cal_d done_d] sar
.model sar d_cosim(simulation="$ROOT/build/controller/ota_trim_sar.so")

* The loop is closed whenever cal is low, so the operating point is the
* closed-loop one at code 0 (the controller's outputs are low until its
* reset). While cal is high the bench holds inp at vcm, and inn gets there
* only through the block's own cal switch.
ahold [cal_d ~done_d] hold_d both
.model both d_and
aloop hold_d loop_d flip
.model flip d_inverter
abridge [code4 code3 code2 code1 code0 cal_d done_d hold_d loop_d] [trim4 trim3 trim2 trim1 trim0 cal done hold loop] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)

* bench switches
shold inp vcm hold 0 bench_switch
sloopp inn outp loop 0 bench_switch
sloopn inp outn loop 0 bench_switch
.model bench_switch sw(vt={vdd/2} vh=0.1 ron=1 roff=1e12)

xdut inp inn outp outn outp outn vcm ibias trim4 trim3 trim2 trim1 trim0 cal vdd 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* start from the closed-loop point of the op bench, at code 0
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(inp)={vcmref} v(inn)={vcmref} v(xdut.n1p)=0.78 v(xdut.n1n)=0.78
.nodeset v(xdut.cms)={vcmref} v(xdut.cmc)=0.94 v(xdut.cmr)=0.94 v(xdut.et1)={vcmref+1} v(xdut.et2)={vcmref+1}
.nodeset v(xdut.calb)={vdd} v(xdut.tb4)={vdd} v(xdut.tb3)={vdd} v(xdut.tb2)={vdd} v(xdut.tb1)={vdd} v(xdut.tb0)={vdd}

* With the trapezoidal rule the closed loop after done rings from step
* to step once the steps grow to a microsecond (0.3 mV peak to peak on an
* offset of 0.16 mV) and never settles. Gear damps it within 1 us.
.option klu method=gear
.control
* 815 us hold a search of 25 clocks from the edge at 1.5 tclk and 10 us
* of closed loop after done. A longer search leaves no residual reading.
tran 100n 815u 0 2u
let half = v(vdd)[0] / 2
let last = length(time) - 1
let diff = v(outp) - v(outn)

* A decision is sampled on the clock edge that sets the next bit (or done
* after the LSB), so each is read 10 ns before that edge reaches the pins.
* The clock sets no analog step, so the comparator's answer is the one of
* the last step before the edge, at most 2 us earlier.
meas tran start_s when v(cal)=$&half rise=1
meas tran set3_s when v(trim3)=$&half rise=1
meas tran set2_s when v(trim2)=$&half rise=1
meas tran set1_s when v(trim1)=$&half rise=1
meas tran set0_s when v(trim0)=$&half rise=1
meas tran done_s when v(done)=$&half rise=1
let at4 = set3_s - 10n
let at3 = set2_s - 10n
let at2 = set1_s - 10n
let at1 = set0_s - 10n
let at0 = done_s - 10n
meas tran diff4 find diff at=$&at4
meas tran diff3 find diff at=$&at3
meas tran diff2 find diff at=$&at2
meas tran diff1 find diff at=$&at1
meas tran diff0 find diff at=$&at0

* closed loop again after done, so the output difference is the offset
let read_s = done_s + 10u
meas tran residual find diff at=$&read_s

let settle_us = (set3_s - start_s) * 1e6
let code = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let decision_4 = diff4 * 1e3
let decision_3 = diff3 * 1e3
let decision_2 = diff2 * 1e3
let decision_1 = diff1 * 1e3
let decision_0 = diff0 * 1e3
let offset_mv = abs(residual) * 1e3
echo "settle_us = $&settle_us"
echo "decision_4 = $&decision_4"
echo "decision_3 = $&decision_3"
echo "decision_2 = $&decision_2"
echo "decision_1 = $&decision_1"
echo "decision_0 = $&decision_0"
echo "code = $&code"
echo "offset_mv = $&offset_mv"
.endc
.end
