# Offset trim controller

The controller (`rtl/ota_trim_sar.v`, module `ota_trim_sar`) finds the trim code of the OTA with a
successive-approximation search. A rising edge of `start` asserts `cal`, which shorts `inp` to `inn`
through MCN and MCP, so the amplifier runs open loop and its output shows the sign of its own offset.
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
-0.163 mV at tt (`doc/checks.md`, Offset at mid code). The trim bench should still confirm it.

A sign-only search ends on the highest code at which outp - outn is still positive, so the residual
lies between zero and one step.

## Timing

The edge that takes `start` sets mid-scale and raises `cal`. Every bit period ends on the
`SETTLE_CYCLES`-th rising edge after the code last changed, and `comp` is sampled on that edge. That
edge also clears or keeps the bit and sets the next one. A search takes 5 x `SETTLE_CYCLES` clocks
from the edge that takes `start` to the one that raises `done`.

The dominant time constant of the open-loop amplifier is about 8.5 us at tt, and each bit period
must be at least five of them at the slowest corner (design review R4). We propose a 100 kHz clock
with the default `SETTLE_CYCLES` of 5. That gives 50 us per bit and 250 us for the search. The
trim bench prints the output difference at each decision, which shows whether this is enough.

A reset during a search ends it, and `cal` and `done` go low. The code returns to mid-scale, so a
reset after `done` also drops the code found.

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
