# Second opinions on the common-mode margin and the noise

Two figures of the SKY130 benches come from set-ups that are easy to get subtly wrong: the
common-mode phase margin `cm_pm_deg` of `templates/stb.sp`, which rests on a two-injection loop-gain
probe, and the input-referred noise `vn_nv` of `templates/noise.sp`. We check each against an
independent estimate. The margin is compared with the overshoot of the output common mode after a
small step of the common-mode reference, and the noise with a hand calculation from the operating
point of the input pair and its loads.

Both checks run the schematic netlist `designs/sky130/ota.spice` with the committed decks:

    bin/zantrim check cm-step --kit sky130
    bin/zantrim check noise --kit sky130

Each prints its figures and ends with `PASS` or `FAIL`. The command exits with 1 on `FAIL` and on
any error, for example a missing deck, ngspice not on `PATH`, an ngspice error or a figure that is
not printed. The corner is tt unless `--corner` names another one of the kit's `sim_corners`. The
ngspice runs go into `build/sky130/runs/` unless `--runs` names another folder, which the tests use
to keep their runs out of `build/`. The check decks are written by `zantrim write` from
`templates/checks/` into `build/sky130/checks/`, and `make views-commit` copies them to
`designs/sky130/checks/` with the benches.

## Common-mode margin from a step

The step deck (`checks/cm_step.sp`) is the op bench's circuit: outp drives inn and outn drives inp,
the sense pins sit on the outputs, each output carries 1 pF, the trim code is 16, and the nodesets
are those of the op bench. The transient starts from the operating point, and at 200 ns the `vcm`
reference rises by 10 mV with a 1 ns edge. The deck measures the output common mode
vocm = (v(outp) + v(outn)) / 2 at the step, at 2 us and at 3 us, and its peak after the step:

| figure | meaning |
|---|---|
| step_mv | vocm(3 us) - vocm(200 ns) |
| overshoot_pct | 100 (peak - vocm(3 us)) / step |
| drift_pct | 100 (vocm(3 us) - vocm(2 us)) / step, which shows whether the step has settled |

The overshoot is under 1 % at every corner (table below), so the deck runs with `reltol=1e-5` and
a maximum time step of 0.5 ns.

The overshoot OS (as a fraction) is converted with the second-order relations

    zeta = -ln(OS) / sqrt(pi^2 + ln(OS)^2)
    PM   = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))

which give, for example, 16.3 % and 51.8 deg for zeta = 0.5 and 4.6 % and 65.2 deg for zeta = 0.7.
A step without overshoot (zeta of 1 or more) only says that the margin is above 76.3 deg, and the
check fails. An overshoot of 100 % or more is no second-order response and fails as well, and so
does a step figure that the deck does not print.

The check passes when the step has settled (|drift_pct| at most 0.1 %) and the margin from the step
is within 5 deg of `cm_pm_deg`. The loop is not exactly second order, so the step reads a few
degrees below the probe even when both benches are right. A reversed probe sense shifts the phase
by 180 deg and fails the check by far.

| corner | step (mV) | overshoot (%) | zeta | margin from step (deg) | cm_pm_deg (deg) | difference (deg) |
|---|---|---|---|---|---|---|
| tt | 9.817 | 0.825 | 0.837 | 71.31 | 73.06 | -1.75 |
| ss_hot | 9.777 | 1.302 | 0.810 | 70.27 | 73.40 | -3.13 |
| ff_cold | 9.882 | 1.020 | 0.825 | 70.86 | 72.22 | -1.36 |

The rows come from `bin/zantrim check cm-step --kit sky130` with `--corner tt`, `ss_hot` and
`ff_cold` on the sizer's sizes (Rdeg 43.2 kohm, Rcm 400 kohm, Ccm 0.43 pF). Each run takes about
3 s. The check passes at all three corners. On the sizer's earlier sizes (Rdeg 48.4 kohm, Rcm
700 kohm, Ccm 0.14 pF, commit 632b1a3) it failed at ss_hot by 0.35 deg past its 5 deg and passed
at tt by only 0.03 deg. The test suite runs the check at tt only. The same command gave
differences of 3.0 to 3.8 deg on the first sizes (Rdeg 50 kohm, Rcm 500 kohm, Ccm 0.2 pF, commit
46f49ce) and 7.7 to 8.0 deg on earlier sizes of the sizer with 0.14 to 0.3 % of overshoot (commit
0984546). Near a damping of 0.9 the second-order relation is too steep to tell the two margins
apart.

## Noise from the operating point

At 100 kHz the input-referred differential noise is dominated by the input pair (M1, M2) and its
loads (M3, M4), so

    vn^2 = 2 (S1 + (gm3 / gm1)^2 S3)

where Sk is the gate-referred noise density of device k. The thermal part of Sk is 4 k T gamma / gm
with gamma = 2/3. The flicker part is the drain current flicker noise of the device at 100 kHz,
divided by gm^2.

The check first runs `checks/op_show.sp`, which is the op bench's circuit, and reads gm, id, vgs
and vds of M1 and M3. It then writes one deck per device, which holds that device's instance card
from the netlist (same model, W, L, nf and diffusion parameters) alone at the same VGS and VDS with
source and bulk grounded. An ngspice noise analysis of each deck gives the model's flicker source
(`1overf`) and thermal source (`id`) of the drain current separately. The device alone must carry
the amplifier's current within 1 % either way, or the check stops with an error. An amplifier
current of zero or less stops it too, as does a `vn_nv` of zero or less from the noise bench.

The check passes when the estimate is within a factor of 1.2 of `vn_nv` either way. At tt the
estimate is 9 % low. A factor of sqrt 2 in vn, which is a noise power doubled or halved (as when the
two devices of a pair are counted as one), moves the ratio to 1.28 or 0.64, outside the band.

The gamma of 2/3 is a long-channel value, and it is the rough part of the estimate. The check also
prints the gamma of the model, which is the model's thermal drain noise divided by 4 k T gm. At tt
it is 0.64 for the 0.5 um pair and 1.99 for the 10 um loads, so the model gives the loads three
times the thermal noise that gamma 2/3 assumes. With the model's gamma in both devices the
estimate at tt would be 12.61 nV/rtHz, 1 % under the bench.

| part (tt) | value |
|---|---|
| M1: gm, id, VGS, VDS | 423.9 uS, 24.90 uA, 0.914 V, 0.547 V |
| M3: gm, id, VGS, VDS | 110.4 uS, 25.99 uA, 0.981 V, 0.768 V |
| M1 thermal, flicker (gate-referred) | 5.11, 3.94 nV/rtHz |
| M3 thermal, flicker (gate-referred) | 10.00, 16.59 nV/rtHz |
| gm3/gm1 | 0.260 |
| pair, both devices (input-referred) | 9.12 nV/rtHz |
| loads, both devices (input-referred) | 7.14 nV/rtHz |
| estimate | 11.58 nV/rtHz |
| vn_nv of the noise bench | 12.74 nV/rtHz |
| estimate / bench | 0.909 |

The table comes from `bin/zantrim check noise --kit sky130` on the sizer's sizes, which takes about
1 s. With `--corner ss_hot` the ratio is 0.888 (13.46 against 15.15 nV/rtHz), and with
`--corner ff_cold` it is 0.916 (9.69 against 10.57 nV/rtHz).

## Offset at mid code

At trim code 16 the DAC steers 16 units into n1p and 15 into n1n, so the amplifier in unity-gain
feedback should settle with a differential output of about one unit referred to the input
(Iu / gm1), which is half a trim step. A DAC switch on the wrong node moves it by many steps, and a
netlist comparison against the topology table would not notice, because the writer reads the same
table. `checks/op_show.sp` therefore also prints `vod_mv`, the differential output
v(outp) - v(outn) in mV. Two tests (netlist-8.1 on a freshly written netlist, compare-1.6 on the
committed one) hold it under one step 2 Iu / gm1, with Iu from the sizes and gm1 of M1 from the
same run. After `bin/zantrim check noise --kit sky130 --corner C`, the op_show
run of each corner (`op_show_C/run.log` in the runs folder) gives:

| corner | vod_mv (mV) | gm1 (uS) | step 2 Iu / gm1 (mV) |
|---|---|---|---|
| tt | -0.159 | 423.9 | 0.315 |
| ss_hot | -0.195 | 352.5 | 0.378 |
| ff_cold | -0.124 | 532.4 | 0.250 |

## Simulation runs

The checks run ngspice themselves through `zantrim::sim::run`, which takes a deck, a netlist and a
corner of the kit and returns the figures that the deck prints as `name = number`. Every run has its
own folder `build/sky130/runs/NAME/`, or `NAME/` in the folder that `--runs` gives (for example
`cm_step_tt`, `stb_tt`, `device_m1_tt`), which holds:

| file | contents |
|---|---|
| deck.sp | the deck, with `models.sp` and `netlist.spice` included after its title and `vdd` set to the corner's supply |
| models.sp | the kit's continuous model files for the corner, `.option wnflag=1` and `.temp` |
| netlist.spice | a copy of the netlist |
| .spiceinit | `set num_threads=1` |
| pdk | a link to the kit folder under `$PDK_ROOT`, through which `models.sp` includes the models |
| run.log | ngspice's output |

ngspice runs in batch mode with an empty standard input. A run fails with the path of its log on an
ngspice `Error` line or aborted analysis, a non-zero exit, a figure line whose value is no number, a
figure printed twice, or an expected figure that is missing. A deck must not bring its own models
or `.temp`. The corners are in `kits/sky130.tcl` under `sim_corners`:

| corner | process | res, cap | temp (C) | vdd (V) |
|---|---|---|---|---|
| tt | tt | nom | 27 | 1.8 |
| ss_hot | ss | high | 125 | 1.62 |
| ff_cold | ff | low | -40 | 1.98 |

The checks and the runner are tested in `tests/compare.test`, which runs both comparisons at tt and
the command line with a stand-in ngspice.
