# Offset trim controller

The controller (`rtl/ota_trim_sar.v`, module `ota_trim_sar`) finds the trim code of the OTA with a
successive-approximation search. A rising edge of `start` asserts `cal`, which shorts `inp` to `inn`
through MCN and MCP. The feedback network must be disconnected from the inputs while `cal` is high
(the trim bench opens it with switches), so that the amplifier runs open loop and its output shows
the sign of its own offset. With the TIA's Rf still connected and `inp` tied to `vcm`, the short
does not open the loop, the search nulls the output common-mode error instead of the offset, and
the offset row fails.
The code starts at mid-scale (10000), and the five bits are decided from the MSB down. Each bit is
set, left for a bit period of `SETTLE_CYCLES` clocks, and then kept or cleared on the comparator. After
the LSB the code stays on `trim`, `cal` falls and `done` rises.

| pin | direction | meaning |
|---|---|---|
| clk | in | clock, rising edge |
| rst_n | in | active-low reset, asynchronous |
| start | in | a rising edge starts a search, unless a search is running |
| comp | in | 1 when outp - outn > 0 |
| trim[4:0] | out | trim code to the OTA's trim pins; the final code after `done` |
| cal | out | high during a search, shorts the OTA's inputs |
| done | out | high from the end of a search until the next start or reset |

`cal` also serves as the busy flag, so there is no separate one.

## Sense of the comparator

Bit k of the DAC steers 2^k unit currents into n1p when `trim[k]` is high (MSPk) and into n1n when
it is low (MSNk). More current into n1p raises that node, M6 then pulls `outp` down, and n1n and
`outn` move the other way. A higher code therefore lowers outp - outn. With the inputs shorted,
`comp` = 1 means that the code is still too low, so the bit under test is kept. The op_show check
agrees in sign: at code 16 (one unit more into n1p than into n1n) it reads a differential output of
-0.159 mV at tt (Second opinions on the common-mode margin and the noise, Offset at mid code). The
trim bench confirms it. In the sign-off run of CI at f271dfa every one of the 40 extracted samples
at tt ends on a code from 8 to 19 with at most 0.332 mV left.

A sign-only search ends on the highest code at which outp - outn is still positive, so the residual
lies between zero and one step.

## Timing

The edge that takes `start` sets mid-scale and raises `cal`. Every bit period ends on the
`SETTLE_CYCLES`-th rising edge after the code last changed, and `comp` is sampled on that edge. That
edge also clears or keeps the bit and sets the next one. A search takes 5 x `SETTLE_CYCLES` clocks
from the edge that takes `start` to the one that raises `done`.

Each bit period must be at least five dominant time constants of the open-loop amplifier at the
slowest corner (design review R4). The time constant that matters is the one near balance, where
the output sits in its linear range and the gain is highest. We fitted it to the output's approach
in the trim bench on the sizes of commit 0984546 (vcm 0.49 V, Cc 1.95 pF), where it was 24 to 25 us
at tt on the extracted netlist, and the ac bench's gain over 2 pi UGF gave 21 us at tt, 19 us at
ss_hot and 18 us at ff_cold. On the present sizes the ac figures of the sign-off run of CI at
f271dfa give 16 us at tt, 14 us at ss_hot and 15 us at ff_cold, so tt is still the slowest. The
trim bench runs the controller at 33.3 kHz (30 us) with the default `SETTLE_CYCLES` of 5, which
gives 150 us per bit and 750 us for the search. At the 100 kHz first proposed (50 us per bit), two
of three extracted mismatch samples on the earlier sizes took their smallest decision on an output
that was still on its way from the previous code.

A reset during a search ends it, and `cal` and `done` go low. The code returns to mid-scale, so a
reset after `done` also drops the code found.

## Trim bench

`make controller` builds the controller with ngspice's `vlnggen`, which runs Verilator and g++,
into `build/controller/`. The trim bench loads `build/controller/ota_trim_sar.so` through
`d_cosim` from `$ROOT`. Beside it the folder holds `vlnggen.log` and Verilator's work folder
`ota_trim_sar_obj_dir/` (the C++ model, its objects and the port lists `inputs.h` and
`outputs.h`). `vlnggen` exits with 0 even when Verilator fails, so the target checks that the object
is there. It also fails when the ports are not `clk rst_n start comp` in and `trim[4:0] cal done`
out, in that order, because `d_cosim` connects them by position.

The bench (`templates/trim.sp`, written to `designs/sky130/bench/trim.sp`) drives `trim` and `cal`
through digital-to-analog bridges from 0 to vdd. The comparator is an `adc_bridge` on
v(outp) - v(outn) with its threshold at zero. The unity-gain loop (outp to inn, outn to inp) is
closed by bench switches whenever `cal` is low, so the operating point is the closed-loop one and
the residual is read in closed loop after `done`. While `cal` is high the bench holds inp at
vcm, and inn follows through the block's own cal switch.

| figure | meaning |
|---|---|
| offset_mv | magnitude of v(outp) - v(outn) 10 us after `done`, closed loop, so the input-referred residual offset |
| code | final trim code |
| decision_4 ... decision_0 | v(outp) - v(outn) in mV at the edge that samples each bit |
| settle_us | bit period, from `cal` rising to trim[3] rising |

The run is 815 us long, in steps of at most 2 us. One sample takes about 35 s of CPU on the
extracted netlist at tt and about 1 s on the schematic:
`signoff sim signoff/ota_sky130.toml trim --corner tt --samples 2 -j 1` took 79 s of user CPU,
extraction included, and 3 s with `--schematic`. With the comparator's sense reversed the search
runs to code 31 (controller-1.2 shows the same on the model comparator).

## Offset after trim

The offset row runs the trim bench on 40 fixed-seed mismatch samples at tt on the extracted
netlist, in every `signoff run`:

| run | samples | worst residual | codes |
|---|---|---|---|
| sign-off run of CI at f271dfa, tt | 40 | 0.332 mV (sample 24) | 8 to 19 |
| `signoff sim signoff/ota_sky130.toml trim --corner ss_hot --samples 40` | 40 | 0.410 mV (sample 17) | 9 to 19 |

Every sample meets the 0.5 mV row at both corners. The search stops on the sign alone, so the
residual can reach one step (0.38 mV at ss_hot on the sizer's prediction, plus the DAC's error at
the code found), and at ss_hot the worst sample keeps 0.09 mV. A last decision between the two final
codes, which would halve that, is not built yet and stays on the pending list. The ss_hot run took
4 min 41 s of wall time and 23 min of CPU on 8 cores. In the sign-off run of CI at f271dfa the spec
check, offset row included, took 310 s of wall time.

## Trim step

`tests/trimstep.test` runs the op_show check (`designs/sky130/checks/op_show.sp`, unity-gain
feedback) at codes 15 and 16 at tt on the schematic netlist. The output offset moves by 0.3189 mV
from code 15 to code 16, and 2 Iu / gm1 from the operating point at code 16 (the current of MU0
and the gm of M1) gives 0.3190 mV. The sizer predicts 0.3187 mV for the same sizes at tt
(`tclsh tests/all.tcl -file trimstep.test` prints all three). The test holds the bench's step
within 5 % of both, and a step 5.1 % over or under fails the comparison.

## Unit tests

`tests/controller.test` compiles the controller with Icarus Verilog and runs the testbench
`tests/cases/ota_trim_sar_tb.v` in `build/tests/controller/`. The testbench's model comparator
takes a null point in sixteenths of a code and reads 1 while the code is below it
(`CODE_LOWERS_OUT` = 1, the sense above). Its `DELAY` parameter makes it answer wrongly until that
many clocks after `trim` or `cal` moved, which shows where the controller samples. The runs go
through `zantrim::rtl::run` (`lib/zantrim/rtl.tcl`), which fails when iverilog or vvp is missing,
when the sources do not compile, when vvp stops with an error, and when a result line is missing or
garbled.

| test | what it shows |
|---|---|
| controller-1.1 | every final code 0 to 31, with `done` high, `cal` low and 25 clocks per search |
| controller-1.2 | with the opposite sense the search runs to 0 or 31 |
| controller-2.1 | a null point just above or just below a code changes only the last decision |
| controller-2.2 | null points beyond either end give 0 and 31 |
| controller-3.1 | reset during a search leaves `cal` and `done` low, then a new start gives the right code |
| controller-3.2 | reset after a search clears `done` |
| controller-4.1 | a start pulse during a search is ignored |
| controller-4.2 | a start held high past `done` starts no second search |
| controller-5.1 | a comparator that settles in exactly the bit period gives every code right |
| controller-5.2 | one that settles a clock later gives no code right |
| controller-6.1 to 6.6 | a missing tool, a compile error, a missing or garbled result line and a stopped vvp each fail |

The fault `tests/faults/trim_bit_stuck.patch` holds `trim[2]` at 0, and controller-1.1 fails on it.
