# The sizer

`bin/zantrim size --kit KIT` sizes the whole block from the kit's gm/ID tables and the locked
specification (`signoff/ota_KIT.limits.toml`, or the file given with `--limits`), so every limit is
read in one place. It writes the sizes file and `build/KIT/predicted.csv`, which holds the
predicted gain, UGF, phase margins, noise, supply current, common-mode crossover, diode pole, trim
step and range, mismatch sigmas and every device's current, gm and VDS margin at each corner and
crossing. Nothing is written unless
the whole sizing succeeds. The SKY130 sizes in `designs/sky130/ota.sizes.tcl` are the sizer's
output, and the sign-off holds the committed file equal to a fresh run.

The figures come from a small-signal model of the block on operating points read from the tables:
every device at its own current and drain voltage at each corner, the Miller stage as three nodes
with Rz and Cc, and the common-mode loop through the sense network, the degenerated error amplifier,
the diode and the load mirror. Mismatch uses the kit's threshold constants per device (SKY130
`models_global.spice`: 5.856 mV um for pfet_01v8, 3.356 mV um for nfet_01v8).

Two parts of the first stage are easy to miss and cost real phase margin and gain. The input pair's
gate-drain transcapacitance feeds the input straight into n1, so the first stage's current is
(gm1 - jw Cdg) vin, a zero in the right half-plane at gm1 / Cdg. At the SKY130 pair's size Cdg is
about 115 fF, and leaving it out put the phase margin 5 to 6 degrees too high on the schematic. M6
has the same feed-forward from n1 to the output, which costs about half a degree.
The trim DAC's units reach n1 through their closed switches, so each bit is a common-gate branch
into n1, loaded by its unit and by the capacitance of its drain node (the unit's drain, both
switches' drains and half the closed switch's channel). The model solves each switch's drop
against its unit at every corner, with the switch's source on n1 raising its threshold by the body
effect. The branch admittance (gm + gds) (gL + jw Cd) / (gL + gds + jw Cd) goes into the Miller
stage at every frequency. A closed switch in saturation is a cascode and does no harm while its
unit stays saturated, but a unit pushed into triode turns the branch into a low resistance on n1.
That is what happened at the crossing ss_cold_low on the one-finger switches of the earlier sizes.
The switch of the MSB unit had only 0.81 V of gate drive over a source at 0.81 V. It took 0.74 V,
MU4 went into triode, and the gain fell from the predicted 75.7 dB to 63.4 dB.

The kit constants behind these parts come from single-device runs in `designs/KIT/sizing/`. The
gate-drain transcapacitance per um of width (`gate_drain.sp`, the gate driven and the drain held)
is 0.62 fF/um for pfet_01v8 and 1.09 fF/um for nfet_01v8. The body effect of the switch
(`body.sp`, VGS at 1 uA against VSB) fits gamma 0.305 V^0.5 with 2 phi 0.8 V.

## How the sizes follow from the specification

1. **Input pair.** For each polarity, every length and gm/ID from 8 to 26 S/A is tried. The pair
   keeps within its share of a noise budget of 0.8 times the noise row at every corner, keeps its fT
   above five times the UGF row and its tail out of the triode region, has enough gate area for the
   trim range below, and draws less than the supply row. The least current wins, in a multiple of
   four fingers for the common centroid. The polarity of least current is tried first, each pair
   taken at the top share of 0.8.
2. **Trim DAC.** The unit current covers four offset sigmas with 31 units at the highest gm1, and
   its step 2 Iu / gm1 plus the DAC's allowed error of 0.1 mV stays within the offset row at the
   lowest gm1. Once a pass has run, gm1 is the amplifier's own at each corner. The bias taps give
   the unit with the fewest fingers, and the unit length is the shortest that keeps three sigmas
   of the major-carry error within 0.1 mV, else the kit's longest.
3. **Loads.** The loads carry the pair current and half the DAC's mid-scale current. Their length
   and gm/ID keep the noise within what the pair leaves of 0.95 of the budget (the rest is the
   DAC's), with the diode's gate low enough for the error amplifier's input to stay saturated. Of
   those, the highest fT and then the least area win.

   The pair's share is searched with steps 1 to 3, from 0.8 of the budget down to 0.2 in steps of
   0.05. The first share at which the pair, its DAC and the loads all exist is taken. Because the
   pair's current falls as its share rises, that is the pair of least current that leaves room for
   the loads. The loads read the noise of the pair as sized, not its share, so a pair whose trim
   area makes it quieter than its share leaves them more. Every pass prints the share, and the
   notes give the share just above it and why it failed. The search reads tables only.
4. **Sources and error amplifier.** Every source length up to the kit's longest and every gm/ID
   from 6 to 12 is tried where the tails keep 50 mV of VDS margin. The replica MCR1/MCR2 is set so
   that Rdeg carries no current at tt. Rdeg is chosen for the common-mode sigma target (three sigmas
   within the vocm_error_mc row), or the least Rdeg that keeps cm_pm 5 degrees over its row at every
   corner and every crossing.
5. **Trim switches.** The switches take the fewest fingers that leave every DAC unit 50 mV of VDS
   margin at every corner and crossing. Until the sources are chosen they are held at 16 fingers,
   so that the units carry their full current meanwhile.
6. **Second stage.** The least mirror current that gives the pm row plus 12 degrees, with the best
   Rz on a grid of multiples of 1/gm6, within 0.8 of the supply row. Where none does, the margin
   falls to 6 and then 3 degrees, and the run says so. The crossings need 5 degrees over the row.
   Cc is set for 1.3 times the UGF row at the slowest corner, with the wiring allowance of the kit
   on n1 and on each output.
7. **Sense network.** Rcm costs about 1 dB of gain, and Ccm puts its zero below the common-mode
   crossover.
8. **Common mode.** vcm is raised until M6 stays saturated at the lowest output of the swing row,
   pass after pass. Where the input side cannot take the common mode that the swing wants, the
   highest one it can take is found by halving, and the run says so.
9. **Gain.** Where the gain falls short of its row plus 2 dB, the second stage is made longer, one
   length of the kit at a time up to the kit's longest. The other pair polarity is tried where a
   design cannot be made at all.
10. **Passives at each corner.** The poly resistors and the MIM capacitor move with the corner, and
   the poly resistors follow the transistors' process corner as well as their own. Before sizing,
   the sizer runs `designs/KIT/sizing/passives.sp` with ngspice at every corner and crossing and
   scales Rz, Rdeg, Rcm, Cc and Ccm by the factors against tt, 27 C. On SKY130 they are:

   | corner | rhigh (Rz, Rdeg) | rxhigh (Rcm) | MIM |
   |---|---|---|---|
   | tt | 1.000 | 1.000 | 1.000 |
   | ss_hot | 1.164 | 1.150 | 1.122 |
   | ff_cold | 0.859 | 0.850 | 0.884 |
   | ss_cold_low | 1.072 | 1.150 | 1.122 |

11. **Area.** Each candidate is drawn with the kit's layout generator (Magic on SKY130, about a
    second) and its bounding box is read. Above 0.97 of the area row, the sources are made one length
    shorter, and then Cc is cut by the side that takes the excess off a row of two plates (2 d off
    the width, d off the height), after which the second stage is sized again for the phase margin.

The margins against the specification are constants of `lib/zantrim/sizer.tcl`:

| margin | value |
|---|---|
| noise budget | 0.8 of the row, of it 0.8 down to 0.2 for the pair (searched) and 0.05 for the DAC |
| UGF | 1.3 times the row at the slowest corner |
| pm | row + 12 deg (then + 6, + 3), crossings row + 5 deg |
| cm_pm | row + 5 deg, at the corners and the crossings |
| gain | row + 2 dB |
| VDS margin | 50 mV over VDSAT |
| area | 0.97 of the row |

The phase-margin margin covers what the wired model does not place. For the earlier sizes, kept in
`tests/cases/sizes_weak_switch.tcl`, the model now gives 84.9 degrees at ff_cold without wiring and
74.2 with the allowance (`zantrim::sizer::assess` on that file), and the extracted block gave 68.2
in the sign-off run of CI at f271dfa, so the layout took about 5 degrees more than the allowance. Before the model had the pair's gate-drain charge and
the DAC's branches, it read about 9 degrees high on the schematic, and the margin was 20 degrees to
cover that as well.

## SKY130

`bin/zantrim size --kit sky130` chose the PMOS pair (L 0.5 um, gm/ID 17, 92 fingers, 25.7 uA a
side) over an NMOS pair that would need 42.7 uA a side at the top share. The pair takes 0.65 of the
noise budget. From 0.8 to 0.7 the pair of least current is at L 1 um (gm/ID 15, 44 fingers,
24.2 uA), and no load keeps the noise within what it leaves. At 0.65 the pair is the one that the
fixed share of 0.6 used to give, because its gate area is set by the trim range, not by its noise,
so the sizes and predictions are those of the fixed share. The tails stay saturated at the crossings only
up to a common mode of 0.40 V, under the 0.48 V that the swing row wants at the lowest output, so the
common mode is 0.40 V. The sources at L 1 um do not keep the tails saturated there, and every
candidate has them at L 0.5 um. Two trim-switch fingers keep MU4 saturated at ss_cold_low, where
one finger left it 25 mV over VDSAT in the model and in triode on the schematic. It drew seven
candidates (`bin/zantrim size --kit sky130`):

| candidate | Cc | block | area |
|---|---|---|---|
| 1 | 2.17 pF | 102.83 x 107.49 um | 11053 um2 |
| 2 | 1.63 pF | 96.69 x 103.10 um | 9969 um2 |
| 3 | 1.52 pF | 97.09 x 101.49 um | 9854 um2 |
| 4 | 1.46 pF | 97.47 x 100.94 um | 9839 um2 |
| 5 | 1.41 pF | 96.55 x 100.48 um | 9701 um2 |
| 6 | 1.40 pF | 98.09 x 100.38 um | 9846 um2 |
| 7 | 1.34 pF | 96.61 x 99.81 um | 9643 um2 |

Cc is first set for 1.3 times the UGF row at the slowest corner, which makes the block too wide and
too high, and each cut then takes the excess off the plates. A smaller Cc needs more second-stage
current for the same phase margin, so M7's row grows as the plates shrink, and the area falls
slowly. The seventh is within 0.97 of the area row and is the committed one:

| device | fingers | L (um) | device | fingers | L (um) |
|---|---|---|---|---|---|
| M1, M2 | 92 | 0.5 | M5 | 21 | 0.5 |
| M3, M4 | 6 | 10 | MD1, MD2 | 6 | 10 |
| M6, M6B | 8 | 0.5 | M7, M7B | 32 | 0.5 |
| ME1, ME2 | 42 | 0.5 | MET1, MET2 | 11 | 0.5 |
| MCR1, MCR2 | 2 | 4 | MU0 to MU4 | 1, 2, 4, 8, 16 | 4 |
| MDR | 15 | 4 | MB3 | 4 | 0.5 |
| MSW (trim switches) | 2 | 0.15 | | | |

Cc is 1.34 pF, Rz 3.01 kohm, Rdeg 43.2 kohm, Rcm 400 kohm, Ccm 0.43 pF and the trim unit 66.7 nA.
Against the sizes of commit 632b1a3 the second stage carries twice the current (M7 32 fingers
against 16, 0.29 mA of supply against 0.21 mA), because the model now sees the 8 degrees at ff_cold
that the pair's gate-drain charge and the DAC's branches cost, and Cc is smaller. The sizer
predicts a trim step of 0.32, 0.38 and 0.25 mV at tt, ss_hot and ff_cold, a range of 4.9, 6.0 and
3.9 mV against four offset sigmas of 3.5 mV, and three sigmas of the major-carry error of
0.17 mV, over the DAC's 0.1 mV (a pending row). The common-mode sigma it predicts there, 32 to
33 mV, is far from the 6.7 mV that the vocm_error_mc row would need. Rdeg is as low as cm_pm with
its 5 degrees at every corner and crossing allows, and a lower sigma needs larger tail and load
devices than the area row leaves room for.

### After extraction

`signoff run signoff/ota_sky130.toml` at d55f7f7 on these sizes, beside the sign-off run of CI at
f271dfa on the sizes of commit 632b1a3 and the run on the first sizes at commit e6331c9 (worst
corner of tt, ss_hot and ff_cold):

| row | limit | first sizes | sizes of 632b1a3 | sizes of d55f7f7 |
|---|---|---|---|---|
| gain (dB) | >= 60 | 69.5 | 68.5 | 68.4 |
| ugf (MHz) | >= 20 | 26.2 | 30.2 | 34.1 |
| pm (deg) | >= 60 | 71.9 | 68.2 | 66.5 |
| cm_pm (deg) | >= 60 | 72.4 | 71.3 | 71.1 |
| noise (nV/rtHz) | <= 20 | 15.80 | 15.29 | 15.29 |
| offset (mV), worst of 40 | <= 0.5 | | 0.332 | 0.328 |
| idd (mA) | <= 1 | 0.242 | 0.208 | 0.291 |
| start (us) | <= 20 | 1.53 | 1.49 | 1.28 |
| vocm_error (mV), stretch | <= 20 | 18.4 | 3.7 | 5.9 |
| vocm_error_mc (mV), stretch, worst of 40 | <= 20 | 84.3 (25 over) | 83.9 (21 over) | 64.3 (23 over) |
| swing (Vpp), stretch | >= 1 | 1.18 | 1.03 | 1.02 |
| area (um2), stretch | <= 10000 | 9641 | 9694 | 9643 |

Every binding row is met, and only the stretch row vocm_error_mc misses. The second stage draws
0.08 mA more, and the phase margin at ff_cold is 1.7 degrees lower after extraction, although the
schematic gives 80.3 (`zantrim predict --kit sky130`). Cc is 26 % smaller, so the same wiring
capacitance costs more. The sizer's wired model says 72.4 degrees at ff_cold, 5.9 over the
extracted figure, so the wiring allowance of 0.12 pF on each first-stage node and 0.14 pF on each
output still does not place this layout's parasitic capacitance, and that stays a pending row for
the layout issue. At the crossings the phase margin after extraction is now met everywhere (62.2
degrees at ss_hot_fast_rc at least), against 58.6 at ff_cold_slow_rc on the sizes of 632b1a3 (SKY130
corner crossings).

## Prediction against ngspice

`bin/zantrim predict --kit sky130` runs the ac, noise and stb benches on the schematic netlist and
compares the results with `build/sky130/predicted.csv`. It does so at every corner of the
specification and every crossing in `signoff/crossings/ota_sky130.toml`, in that order. Both files
are read on each run, so a new crossing is compared as soon as it is added. Each corner is run at its
own process, supply, temperature and resistor and capacitor corners (nom where the file gives none),
mapped in the same way as for the sizer's passives runs. A corner or crossing that the predictions
file lacks fails the check before any run. With `--views` and `--sizes` it reads views written into
another folder and the sizes that they came from, as the sizer cases below do.

| figure | ngspice | predicted column | miss |
|---|---|---|---|
| gain | ac bench, `gain_db` | `gain_db` | more than 3 dB off |
| UGF | ac bench, `ugf_mhz` | `ugf_mhz` | more than 20 % off |
| noise | noise bench, `vn_nv` | `noise_nv` | more than 20 % off |
| phase margin | stb bench, `pm_deg` | `pm_bare_deg` | more than 2 deg off |

The phase margin is held against `pm_bare_deg`, the model's differential phase margin without the
wiring allowance, because the schematic has no wiring. Its error is printed in degrees. Every miss
becomes a pending row of the form `zantrim:predict:KIT:FIGURE:CORNER  predicted VALUE UNIT, ngspice
VALUE UNIT (zantrim predict --kit KIT)`.

Beside the sizer, the check gives the square-law estimate of the same sizes, gm = sqrt(2 k' (W/L)
ID) and gds = lambda ID, with k' and lambda fitted once on the tt_027 tables at L 0.5 um, VDS 0.6 V
and gm/ID 10 (nfet k' 206.2 uA/V2, lambda 0.1241 1/V; pfet k' 52.1 uA/V2, lambda 0.1131 1/V). The
square law gives no phase margin, so that column shows "-" there, and it never decides a verdict.
From `bin/zantrim predict --kit sky130` on the sizes of d55f7f7 (sizer, square law, ngspice on the
schematic; the error is the sizer's):

| corner | gain (dB) | UGF (MHz) | noise (nV/rtHz) | pm (deg) |
|---|---|---|---|---|
| tt | 72.73, 77.64, 72.72 (+0.01 dB) | 57.49, 116.15, 53.43 (+7.6 %) | 12.70, 5.02, 12.72 (-0.2 %) | 86.30, -, 85.26 (+1.04) |
| ss_hot | 68.78, 77.60, 68.66 (+0.12 dB) | 42.21, 117.03, 39.21 (+7.6 %) | 15.12, 5.76, 15.13 (-0.0 %) | 89.66, -, 88.26 (+1.40) |
| ff_cold | 74.64, 77.61, 74.69 (-0.05 dB) | 80.66, 116.20, 75.44 (+6.9 %) | 10.51, 4.43, 10.56 (-0.5 %) | 81.02, -, 80.28 (+0.74) |
| ss_cold_low | 75.44, 78.41, 74.92 (+0.52 dB) | 68.43, 108.87, 66.58 (+2.8 %) | 11.11, 4.57, 11.02 (+0.8 %) | 92.51, -, 90.57 (+1.94) |
| ff_hot_low | 67.79, 77.51, 67.70 (+0.09 dB) | 45.36, 117.69, 42.32 (+7.2 %) | 15.04, 5.75, 15.12 (-0.5 %) | 76.68, -, 75.91 (+0.77) |
| ff_cold_slow_rc | 74.90, 77.61, 74.96 (-0.06 dB) | 111.61, 116.20, 108.12 (+3.2 %) | 10.51, 4.43, 10.56 (-0.5 %) | 82.75, -, 83.24 (-0.49) |
| ss_hot_fast_rc | 68.51, 77.60, 68.40 (+0.11 dB) | 42.89, 117.03, 40.45 (+6.0 %) | 15.12, 5.76, 15.13 (-0.0 %) | 72.77, -, 71.82 (+0.95) |

The sizer has no miss. The square law misses the gain at most corners, the UGF nearly everywhere
and the noise everywhere, because it has no weak or moderate inversion, no temperature in k' and no
flicker noise. The phase margin is within 2 degrees at every corner and crossing, and it reads high
by 0.7 to 1.9 degrees everywhere but ff_cold_slow_rc. Before the model had the trim switches, the
gain at ss_cold_low was predicted at 75.73 dB against 63.36 dB on the sizes of 632b1a3, because
their one-finger MSB switch pushed MU4 into triode there (test predict-7.1 holds that crossing on
the committed views).

## Sizer cases

The sizer is also run end to end on specifications other than the locked one. Each case in
`tests/cases` is a copy of `signoff/ota_sky130.limits.toml` with one limit changed, and it says
which in its first line:

| case | file | changed limit |
|---|---|---|
| noise14 | `tests/cases/ota_sky130_noise14.limits.toml` | noise at most 14 nV/rtHz (not 20) |
| ugf30 | `tests/cases/ota_sky130_ugf30.limits.toml` | UGF at least 30 MHz (not 20) |

`make sizer-cases` sizes each case with `zantrim size --limits` into `build/sky130/cases/NAME`,
writes its views there with `zantrim write` and runs `zantrim predict --views` on them. That runs
the ac, noise and stb benches on the case's schematic netlist at every corner and crossing. A case
fails when its sizing fails or when a prediction misses (gain more than 3 dB, UGF or noise more
than 20 %, phase margin more than 2 deg off ngspice). The crossings of `signoff/crossings/ota_sky130.toml` are sized for in every
case. `make -k sizer-cases` goes on past a failed case.

The figures below are from `make -k sizer-cases` on the committed code of this page.

**ugf30** sizes and meets its predictions at every corner and crossing. The pair takes 0.8 of the
noise budget, and the pair of least current is the committed one (L 0.5 um, gm/ID 17, 92 fingers,
25.7 uA a side), because its trim area makes it quieter than its share and the L 1 um pair that
would draw less has its fT under five times the 30 MHz row. Cc is first set at 1.46 pF for 39 MHz
at the slowest corner, but the area loop cuts it to 1.34 pF on the fourth candidate, so the sizes
come out equal to the committed ones (only the first line of the file differs). The UGF at ss_hot
is then 42.2 MHz predicted and 39.2 MHz from the ac bench, over the 30 MHz row.

| corner | gain (dB) sizer / ngspice | UGF (MHz) sizer / ngspice | noise (nV/rtHz) sizer / ngspice | pm (deg) sizer / ngspice |
|---|---|---|---|---|
| tt | 72.73 / 72.72 | 57.49 / 53.43 | 12.70 / 12.72 | 86.30 / 85.26 |
| ss_hot | 68.78 / 68.66 | 42.21 / 39.21 | 15.12 / 15.13 | 89.66 / 88.26 |
| ff_cold | 74.64 / 74.69 | 80.66 / 75.44 | 10.51 / 10.56 | 81.02 / 80.28 |

**noise14** fails, and it stays in as a miss. With the fixed share of 0.6 the sizer stopped at
the loads, because none kept the noise within what the pair left of 11.2 nV/rtHz. The search now
gives the pair 0.45 of the budget (L 0.5 um, gm/ID 17, 200 fingers, 56.0 uA a side), with the
loads at L 10 um and gm/ID 5 (18 fingers). The first candidate is drawn at 249.62 x 123.72 um
(30884 um2) against the budget of 9700 um2 with Cc at 4.86 pF. Its widest row holds the loads and
the diodes (M3, M4, MD1 and MD2 at L 10 um), which a smaller Cc does not narrow, so `zantrim size`
exits with "no sizes fit the area row" and no views or predictions are written for the case. A
noise row of 14 nV/rtHz needs about three times the area row on this topology.

## SG13G2

`bin/zantrim size --kit sg13g2` runs and writes its predictions, but its sizes miss the gain row,
and there is no SG13G2 schematic yet to hold them against. The NMOS pair would draw less current,
but no PMOS load keeps the noise beside it with the error amplifier's headroom, so the PMOS pair
is taken at 0.8 of the noise budget (L 0.5 um, gm/ID 26, 132 fingers, 30.2 uA a side), with the
loads at L 4 um and gm/ID 8. With the second stage at L 0.5 and 1 um the gain stays under 60 dB at
ss_hot, and at L 2 um no share of the noise budget leaves room for both the pair and the loads. The
common mode stops at 0.38 V, under the 0.53 V that the swing row wants, because at 0.39 V the tails
leave saturation at 1.08 V of supply. No passives deck and no layout generator exist for the kit
yet, so the passives stay nominal and the area is not checked. From `bin/zantrim size --kit sg13g2`
with the model of the trim switches and the gate-drain charges:

| corner | gain (dB) | UGF wired (MHz) | pm (deg) | cm_pm (deg) | noise (nV/rtHz) | idd (mA) | least VDS margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 62.1 | 44.5 | 84.0 | 80.9 | 12.1 | 0.376 | 161 (MB1) |
| ss_hot | 59.3 | 25.8 | 70.5 | 77.9 | 15.5 | 0.351 | 60 (MET1) |
| ff_cold | 63.2 | 97.6 | 75.4 | 82.9 | 9.7 | 0.413 | 179 (MB1) |

The sizer also reports that the trim step or range misses its rule at one corner. The project's
Kit and tool notes (SG13G2 feasibility of the plan's topology) describe a schematic of the same
topology with the pair at L 1 um, the loads at L 8 um and M6 at L 2 um that met every binding row,
and call it a starting point to confirm, not a result of the project. The sizer picks the pair for
the least current and lengthens only the second stage for gain, so the pair's and the loads'
lengths are the next thing to try.

## CPU time

A sizing used to cost about a thousand ac runs of ngspice. Nearly all of it went into the same small
sums done again and again, so the sizer now keeps what it has worked out and reads it back when the
same question comes up with exactly the same inputs:

| kept | key |
|---|---|
| table sample, point and value | table (a serial given when it is read) and the arguments |
| device | kit, tables folder, table corner, finger width and the arguments |
| operating point | tables, table corner, finger width, supply, common mode, devices and polarity |
| figures of a corner | the corner's context, its sizes with the passives scaled, and the operating point |

A sample finds its two rows by bisection, which needs VGS and the current density to rise strictly
along every sweep. They do in every built table of both kits, and a sweep where they do not is read
by no density and fails. The bias loop of the operating point stops once the gates of MB3 and MDR
move by less than 1 nV. It, the tail, both error amplifier tails and the diodes fail when they run
out of rounds instead of handing on an unsettled point, and the sizings of both kits settle within
them. The unity crossing is swept from 1 Hz with steps sized for about 15 degrees of phase and then
narrowed to |L| = 1 by regula falsi. That takes a few tens of loop evaluations, where the old sweep
at 50 points a decade took close to 400 for a crossing near 50 MHz.

None of this changes the sizes. `designs/sky130/ota.sizes.tcl` is written byte for byte as before,
and so are the SG13G2 sizes and the progress lines of both. The crossing does move the UGF and the
margins a little. The old sweep read the crossing by linear interpolation between points a fiftieth
of a decade apart, while the new one is within about 1e-10 of the exact crossing. Against the old
`build/sky130/predicted.csv`, 33 of 679 values change, all of them UGFs, margins and common-mode
crossovers. The largest changes are 0.021 % in the wired UGF and 0.0097 degrees in the phase
margin, both at ff_cold_slow_rc.

Each figure below is the CPU time of the tclsh process and its children (Magic for the four
candidates, ngspice for the passives runs) from `/usr/bin/time -v tclsh bin/zantrim size --kit KIT
--out ... --predicted ...` on this machine of eight cores, with other jobs running beside it. The
same run takes longer the busier the machine is:

| run | load average | CPU | largest memory |
|---|---|---|---|
| sky130 before, at commit 632b1a3 | under 2 | 364.1 s | 0.77 GB |
| sky130 after | 2.5 to 3 | 21.2 to 22.3 s | 1.23 GB |
| sky130 after | 6 | 30.8 s | 1.23 GB |
| sg13g2 before, at commit 632b1a3 | 4 to 5 | 332.3 s | |
| sg13g2 after | 4 to 5 | 16.3 s | 1.13 GB |
| one ngspice run of the ac bench at tt (SKY130 schematic) | 3 | 0.3 s | |

The model of this page (trim switches and gate-drain charges) and its sizes take seven candidates
instead of four, so the area loop sizes the block seven times. Three more changes keep that near the
old cost, each checked to give the same sizes and predictions for both kits: a pass's first stage
and sources are kept for the later candidates, which differ only in Cc; the Rz scan of the second
stage reads only the differential loop and skips the crossings for an Rz already beaten at the
corners; and the mirror search tries the last pass's finger count as the edge first. The machine's
own speed varied by a third during this work, so the figures below are runs made back to back:

| run (SKY130, seven candidates) | CPU |
|---|---|
| at d04b8b9, idle machine | 29.2 and 31.7 s |
| at d04b8b9, machine slower later | 39.4 and 43.1 s |
| with the mirror search's warm start, right after the line above | 32.2 and 35.6 s |
| SG13G2 with the warm start, same time | 15.2 s |
| `make bench-size` at c352cb9, load average 4 with CI building tables beside it | SKY130 36.0 s, SG13G2 13.8 s, 120 times one ac run (0.3 s) |

The limit of 30 s is met only when the machine runs at its faster speed, and the aim of 10 s is
not. About 8 s of a SKY130 sizing are the seven Magic draws (1.1 s each, 0.5 s of it Magic's own
start), 2.4 s the table reads and 0.8 s the passives runs.

Before this model, about 5 s of the SKY130 sizing were the four Magic draws, each 1.0 to 1.4 s of CPU when run alone
as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
layout/sky130/ota.tcl` on a candidate's sizes. `make bench-size` prints the ratio of a sizing's CPU
to that of one ac run, now about 70 for SKY130. While it runs,
`zantrim size` prints a line for each pass, each second-stage length it tries and each candidate
drawn with its area.
