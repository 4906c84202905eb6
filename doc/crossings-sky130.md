# SKY130 corner crossings

The specification holds every row at three corners (tt, ss_hot, ff_cold), but its ranges allow
combinations that none of them covers. We run every bench once at four such crossings on the
netlist that Magic extracts from the layout, with wire resistance and capacitance. They stay
outside CI because the whole set takes about 100 CPU minutes (Results).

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
`make -j7 crossings` runs the seven benches side by side.

## Results

From `make -j6 crossings` at commit ca4cb60, before the TIA bench was added, on the sizer's sizes
of that time (vcm 0.40 V, Cc 1.82 pF, Rz 5.01 kohm, Rdeg 48.4 kohm), extracted with wire
resistance and capacitance. The sizes of d55f7f7 follow at the end. The six benches took 945 s of wall time and 5780 s
of CPU on 8 cores, with other jobs beside it. `make crossings-BENCH` makes the figures of one bench
again. In that run the stb bench at ss_cold_low found no common-mode crossing and left its rows
unmeasured, and its log was overwritten before we read it, so the cause is not known. Run alone,
`signoff sim signoff/crossings/ota_sky130.toml stb --corner ss_cold_low` gives the figures marked
with a star, and a run at f271dfa gave them again.

| row | limit | ss_cold_low | ff_hot_low | ff_cold_slow_rc | ss_hot_fast_rc |
|---|---|---|---|---|---|
| gain (dB) | >= 60 | 62.9 | 67.1 | 74.3 | 68.2 |
| ugf (MHz) | >= 20 | 56.6 | 27.9 | 78.9 | 25.5 |
| pm (deg) | >= 60 | 81.5* | 69.0 | **58.6** | 64.3 |
| cm_pm (deg) | >= 60 | 70.1* | 65.2 | 77.9 | 63.5 |
| noise (nV/rtHz) | <= 20 | 13.7 | 15.2 | 10.6 | 15.3 |
| idd (mA) | <= 1 | 0.188 | 0.210 | 0.208 | 0.208 |
| start (us) | <= 20 | 2.14 | 1.54 | 1.56 | 1.65 |
| vocm_error (mV), stretch | <= 20 | **29.1** | 3.8 | 1.3 | 2.8 |
| vocm_error_mc (mV), stretch, worst of 40 | <= 20 | **258.3** (29 over) | **76.9** (20 over) | **113.5** (22 over) | **70.6** (20 over) |
| swing (Vpp), stretch | >= 1 | 1.02 | 1.03 | 1.26 | 1.03 |
| tia_mag (%) | <= 0.25 | **0.338** | 0.100 | 0.052 | 0.095 |
| tia_phase (deg) | <= 0.25 | 0.030 | 0.042 | 0.035 | 0.044 |
| tia_mag_small (%) | <= 0.25 | 0.183 | 0.089 | 0.049 | 0.085 |
| tia_phase_small (deg) | <= 0.25 | 0.028 | 0.040 | 0.035 | 0.042 |
| tia_step (ohm) | 180 to 220 | 198.1 | 199.0 | 199.4 | 199.0 |

The tia rows come from a later `make crossings-tia` on the same sizes (402.6 s of user CPU for the
four crossings, 6 min 43 s of wall time). The phase margin misses its row at ff_cold_slow_rc by 1.4
degrees. The sizer holds the phase margin at the crossings with 5 degrees to spare in its own model
(and 20 at the three corners), but after extraction the block loses 12 to 13 degrees against that
model at the three corners (`build/sky130/predicted.csv` against the sign-off run of CI at f271dfa,
The sizer, After extraction) and 13 degrees at this crossing, more than the spare. It stays listed
until the sizer's model holds the loss. The start figure is the worst of three runs: the supply ramp
from 0 V, and the same ramp with the outputs held at vdd or at ground until 10 us and then released.
All three settled at every crossing. With `--corner`, the op bench also runs its 40 mismatch samples
at the crossing, which gives the vocm_error_mc line.

The stretch row vocm_error still misses at ss_cold_low (29.1 mV, 49.1 mV on the first sizes). There
the pair and the error amplifier need most of the 1.62 V supply, so their tails keep little VDS. The
sizer now keeps those tails saturated at every crossing, which brought the common mode down from
0.49 to 0.40 V and the swing at ss_hot to 1.03 Vpp, close to its row. Running the error amplifier
at the pair's current density, at the price of twice its gate capacitance on the sense node, is the
next change to try. On 40 mismatch samples at ss_cold_low (`signoff sim
signoff/crossings/ota_sky130.toml start --corner ss_cold_low --samples 40`), 31 samples settle in
all three start runs, one in two of them and 8 in none, so the start row stays listed there with
the common-mode error.

The TIA reading misses its magnitude row at ss_cold_low by 0.09 %, for the same reason. A copy of
the bench that demodulated each output on its own (schematic, standard at 200 mV, not kept) showed
the output common mode moving in phase with the stimulus, much more than at tt, and resting under
vcm. outp is the output that the feedback holds, so what the weak common-mode loop lets through
adds to the differential output, and more at 200 mV (0.338 %) than at 10 mV (0.183 %). It stays
listed with the common-mode work.

## First sizes

On the first sizes (vcm 0.45 V, Cc 1.6 pF, Rz 3.3 kohm, Rdeg 50 kohm), the same runs at commit
e6331c9 gave:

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

There the start row at ss_cold_low had almost no margin. Its band is 50 mV, and the outputs came to
rest 49.1 mV from vcm, so two runs of the same nominal deck gave 2.90 and 6.00 us, and in 21 of 40
mismatch samples (`signoff sim signoff/crossings/ota_sky130.toml start --corner ss_cold_low
--samples 40`) the outputs never settled inside the band.

## Earlier first sizes

Before Rz went from 2.2 to 3.3 kohm and Rdeg from 40 to 50 kohm, the same runs on the netlist
with capacitance alone gave pm = 60.2 deg and cm_pm = 61.6 deg at ss_hot_fast_rc and
cm_pm = 63.5 deg at ff_hot_low. The reasons for the change are in `doc/sizing-notes.md`.

## The sizes of d55f7f7

The sizer with the trim switches and the gate-drain charges in its model gave two-finger trim
switches, M6 8 and M7 32 fingers, Cc 1.34 pF, Rz 3.01 kohm and Rdeg 43.2 kohm. These benches were
run again on them after extraction with `signoff sim signoff/crossings/ota_sky130.toml BENCH --corner
C` (the full `make crossings` was not run):

| bench | crossing | figure | sizes of d55f7f7 | sizes of this page |
|---|---|---|---|---|
| stb | ff_cold_slow_rc | pm, cm_pm (deg) | 67.6, 78.4 | 58.6 (miss) |
| stb | ss_hot_fast_rc | pm, cm_pm (deg) | 62.2, 62.8 | |
| stb | ff_hot_low | pm, cm_pm (deg) | 65.7, 64.7 | |
| stb | ss_cold_low | pm, cm_pm (deg) | 83.1, 67.6 | |
| op | ss_cold_low | vocm_error (mV) | 34.2 (miss) | 29.1 (miss) |
| start, 40 samples | ss_cold_low | samples that never settle | 15 (1 more in one run) | 8 |
| tia | ss_cold_low | tia_mag, tia_phase | 0.0025 %, 0.028 deg | 0.338 % (miss) |

The phase margin at every crossing and the TIA at ss_cold_low now meet their rows. The common-mode
error at ss_cold_low and the start under mismatch there are worse, and both stay pending for the
common-mode issue.
