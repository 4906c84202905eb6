# SKY130 corner crossings

The specification holds every row at three corners (tt, ss_hot, ff_cold), but its ranges allow
combinations that none of them covers. We run every bench once at four such crossings on the
netlist that Magic extracts from the layout, with wire resistance and capacitance. They stay
outside CI because the whole set takes about 50 CPU minutes.

| crossing | process | supply | temperature | R and C |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ff_cold_slow_rc | ff | 1.98 V | -40 C | high |
| ss_hot_fast_rc | ss | 1.62 V | 125 C | low |

The last two swap the passives of ff_cold and ss_hot, so fast transistors meet slow resistors and
capacitors and the reverse. The crossings are defined in `signoff/crossings/ota_sky130.toml`, which
includes the project's configuration, and `make crossings` runs
`signoff sim signoff/crossings/ota_sky130.toml BENCH --corner CROSSING` for every bench and
crossing. Its output lands in `build/sky130/crossings/`. Each bench has its own run folder, so
`make -j6 crossings` runs the six benches side by side (483 s of wall time and 3150 s of CPU on
8 cores).

## Results

From `make -j6 crossings` on the sizes of `designs/sky130/ota.sizes.tcl` (Rz 3.3 kohm, Rdeg
50 kohm), extracted with wire resistance and capacitance.

| row | limit | ss_cold_low | ff_hot_low | ff_cold_slow_rc | ss_hot_fast_rc |
|---|---|---|---|---|---|
| gain (dB) | >= 60 | 62.9 | 68.1 | 74.7 | 69.3 |
| ugf (MHz) | >= 20 | 41.4 | 28.7 | 65.4 | 27.4 |
| pm (deg) | >= 60 | 88.1 | 68.4 | 76.0 | 64.3 |
| cm_pm (deg) | >= 60 | 67.6 | 66.7 | 78.9 | 65.0 |
| noise (nV/rtHz) | <= 20 | 14.1 | 15.7 | 11.0 | 15.8 |
| idd (mA) | <= 1 | 0.217 | 0.243 | 0.242 | 0.240 |
| start (us) | <= 20 | 2.90 | 1.35 | 1.31 | 1.38 |
| vocm_error (mV), stretch | <= 20 | **49.1** | 16.0 | 12.2 | 14.3 |
| vocm_error_mc (mV), stretch, worst of 40 | <= 20 | **101.0** (39 over) | **76.6** (24 over) | **106.3** (29 over) | **70.0** (23 over) |
| swing (Vpp), stretch | >= 1 | 1.16 | 1.19 | 1.40 | 1.20 |

Every binding row holds at every crossing. The start figure is the worst of three runs: the
supply ramp from 0 V, and the same ramp with the outputs held at vdd or at ground until 10 us and
then released. All three settled at every crossing. With `--corner`, the op bench also runs its 40
mismatch samples at the crossing, which gives the vocm_error_mc line.

The stretch row vocm_error misses at ss_cold_low, and stays listed as a miss. There the pair and
the error amplifier need about 1.05 to 1.1 V of source-gate voltage, so their tails keep only about
0.1 V. We read the error as the error amplifier's tails leaving saturation first, because its input
devices run at twice the pair's current density. Running the error amplifier at the pair's density
is the fix we would try first, at the price of twice its gate capacitance on the sense node.

The same error leaves the start row at ss_cold_low with almost no margin. Its band is 50 mV, and the
outputs come to rest 49.1 mV from vcm (45.0 mV with capacitance alone), so the figure is the time at
which a slow final approach creeps into the band. Two runs of the same nominal deck gave 2.90 us
(`make crossings`) and 6.00 us (`signoff sim signoff/crossings/ota_sky130.toml start --corner
ss_cold_low --samples 40`, where the release from ground took 6.0 us). The same command's 40
mismatch samples show the miss plainly. In 21 of them none of the three runs ends inside the band,
in one sample the release from vdd settles and the others do not, and the 18 others settle in 1.81
to 4.46 us. This stays listed with the common-mode error, whose fix it shares.

## Earlier sizes

Before Rz went from 2.2 to 3.3 kohm and Rdeg from 40 to 50 kohm, the same runs on the netlist
with capacitance alone gave pm = 60.2 deg and cm_pm = 61.6 deg at ss_hot_fast_rc and
cm_pm = 63.5 deg at ff_hot_low. The reasons for the change are in `doc/sizing-notes.md`.
