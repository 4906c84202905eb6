# SKY130 corner crossings

The specification holds every row at three corners (tt, ss_hot, ff_cold), but its ranges allow
combinations that none of them covers. We run every bench once at four such crossings on the
netlist that Magic extracts from the layout. They stay outside CI because the start and swing
benches take about a minute each there.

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
crossing. Its output lands in `build/sky130/crossings/`.

## Results

From `make crossings` on the sizes of `designs/sky130/ota.sizes.tcl` (Rz 3.3 kohm, Rdeg 50 kohm).

| row | limit | ss_cold_low | ff_hot_low | ff_cold_slow_rc | ss_hot_fast_rc |
|---|---|---|---|---|---|
| gain (dB) | >= 60 | 63.7 | 68.4 | 75.0 | 69.6 |
| ugf (MHz) | >= 20 | 42.0 | 29.1 | 67.9 | 27.7 |
| pm (deg) | >= 60 | 89.2 | 69.3 | 77.0 | 65.0 |
| cm_pm (deg) | >= 60 | 68.7 | 66.8 | 79.0 | 65.1 |
| noise (nV/rtHz) | <= 20 | 13.8 | 15.6 | 10.9 | 15.7 |
| idd (mA) | <= 1 | 0.219 | 0.244 | 0.243 | 0.241 |
| start (us) | <= 20 | 1.90 | 1.31 | 1.30 | 1.35 |
| vocm_error (mV), stretch | <= 20 | **45.0** | 14.8 | 10.2 | 13.1 |
| swing (Vpp), stretch | >= 1 | 1.21 | 1.22 | 1.44 | 1.24 |

Every binding row holds at every crossing. The start figure is the worst of three runs: the
supply ramp from 0 V, and the same ramp with the outputs held at vdd or at ground until 10 us and
then released. All three settled at every crossing.

The stretch row vocm_error misses at ss_cold_low, and stays listed as a miss. There the pair and
the error amplifier need about 1.05 to 1.1 V of source-gate voltage, so their tails keep only about
0.1 V. We read the error as the error amplifier's tails leaving saturation first, because its input
devices run at twice the pair's current density. The start row still passes there, but its band is
50 mV, so the margin is thin. Running the error amplifier at the pair's density is the fix we would
try first, at the price of twice its gate capacitance on the sense node.

## Earlier sizes

Before Rz went from 2.2 to 3.3 kohm and Rdeg from 40 to 50 kohm, the same runs gave
pm = 60.2 deg and cm_pm = 61.6 deg at ss_hot_fast_rc and cm_pm = 63.5 deg at ff_hot_low. The
reasons for the change are in `doc/sizing-notes.md`.
