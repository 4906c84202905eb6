# gm/ID tables

The sizer reads every transistor from tables of one finger at the kit's finger width. For each kind
(nfet, pfet), each channel length on the kit's list and each drain-source voltage on its list, the
table holds a sweep of VGS from 0 to VDD in 10 mV steps, at each of the kit's 15 corners (tt, ss, ff,
sf and fs at -40, 27 and 125 C). `zantrim tables` builds them with ngspice:

    bin/zantrim tables --kit sky130
    bin/zantrim tables --kit sg13g2 --corner tt_027 --jobs 4 --out scratch/sg13g2

`make tables` builds both kits, with `--jobs` from `JOBS` where it is given. The tables land in
`build/KIT/tables/CORNER/nfet.csv` and `pfet.csv`, and the runs in `build/KIT/runs/`. A build of every corner ends by writing
`build/KIT/tables/index.csv`, which lists the 30 tables and is the target that make checks. A build
of one corner removes the index, so the next `make tables` builds the kit again.

## Runs

The corners of one process section share an ngspice run, which sets each temperature in turn with
`option temp`. That gives five runs per kit, and `--corner` makes a run of that corner alone. The
SKY130 library takes about 8 s to load, close to the time that the sweeps of one temperature take,
so the shared runs save two loads in every three. Each run has its own
folder `build/KIT/runs/tables_NAME` with the deck, a `.spiceinit` that sets one thread, a link
`pdk` to the kit's folder, the output `run.log` and ngspice's messages `stderr.log`. The runs start
in a fixed order, at most `--jobs` at a time (by default the number of cores that `nproc` reports,
at most 8), and each prints one line when it ends:

    [2/5] sky130 ss: 6 tables at ss_m40, ss_027, ss_125

Every run goes to its end even when another fails, and the command then exits with 1 and names the
failed runs. A run counts as failed when ngspice exits with an error or is killed, when its output
or its messages hold an ngspice error, when the output stops before its last line, or when any
value is missing or does not read as a number. The tables of a run are first written into its
folder and then renamed into place, so a table exists only when its run finished and parsed
completely. The tables of the corners a run will replace are removed before it starts.

The deck gives every kind, length and VDS its own finger. All gates hang on one source (the PMOS
gates through a gain of -1), so one DC sweep of that source gives every operating point of a
temperature. The operating-point values are saved during the sweep and printed as one line per
device and value. For SKY130, every run holds 2 x 8 x 17 = 272 fingers and for SG13G2
2 x 7 x 14 = 196.

## Gate capacitance

The ft column is gm / (2 pi Cgg), where Cgg is the whole capacitance that a signal on the gate
sees with drain, source and bulk held, as an AC run at the gate of one finger sees it. The models'
operating-point `cgg` leaves out the overlap capacitance to drain and source, so an fT built on it
comes out high, most of all at short lengths and low current density, where the overlap is a large
part of the total.

Each finger's gate therefore sits behind its own zero-volt sense source (`vgsenseN`). After the DC
sweep, the run sets the gate source to every VGS in turn and runs an AC analysis at 1 MHz, and
Cgg is the imaginary part of the sense current divided by 2 pi f. The PMOS gates are driven through
the gain of -1, so their sense current has the opposite sign, and the deck multiplies it by -1.
At 1 MHz the gate resistance plays no part. The AC runs save the sense currents alone, because
ngspice finds a vector by walking the whole plot and the per-finger reads would otherwise take
longer than the analyses. The rows below the first point from which Cgg stays positive are left out,
like those of gm and gds (see Table format).

The single-device runs of the checks measure Cgg the same way on their own deck, with the sense
source between the gate source and the gate. At L = 0.5 um and VDS = 0.4 V the AC Cgg is 5 % to 18 %
above the model's `cgg` on SKY130 and 24 % to 35 % above it on SG13G2 (see Checks).

## Noise

Each table gives the thermal and the flicker noise at 100 kHz, referred to the gate (drain current
noise divided by gm), in V/rtHz.

SKY130 uses BSIM4, which reports no noise at an operating point. After the DC sweep the run sets the
gate source to each VGS in turn and runs a noise analysis at 100 kHz with the per-device summary.
Each drain current drives its own current-controlled voltage source of 1 V/A, and these sources are
in series, so one output carries the drain noise of every finger and the summary splits it by device
and source. The table takes the channel thermal source (`id`) and the flicker source (`1overf`). The
other sources of the model (gate current, series and body resistors) are left out. At the two
points that the tests check they add under 0.1 % to the drain noise. The summary creates a few
thousand vectors per analysis, so every plot is destroyed once its values are printed, because
lookups slow down as plots pile up.

SG13G2 uses PSP103, which reports the drain current noise at the operating point:

| value | meaning | unit |
|---|---|---|
| sid | white (thermal) drain current noise density | A^2/Hz |
| sfl | flicker drain current noise density at 1 Hz, falling as 1/f^ef | A^2/Hz |
| lp_ef | the flicker exponent ef (1 on this kit) | |

The table holds

    vn_thermal = sqrt(sid) / gm
    vn_flicker = sqrt(sfl / 100e3^ef) / gm

We read these units off a noise analysis of one finger at 100 kHz and 1 MHz. Its flicker part falls
by exactly ten in power over the decade, and the two frequencies split the analysis into a white
and a flicker part that match sqrt(sid) and sqrt(sfl / f) within 0.1 % (tables-4.2). Note that the
noise analysis shows PSP103's thermal noise as two sources, `idid` and the correlated gate part
`igig`, whose powers add up to sid.

## Table format

A table is a CSV file with comment lines first. The first line names the generator, and the others
are `# key: value` pairs: kit, corner, device (kind and model), process, temperature, vdd, finger
width, noise frequency and units. Then come the column names and one row per point.

| column | unit | meaning |
|---|---|---|
| l | um | channel length |
| vds | V | drain-source voltage |
| vgs | V | gate-source voltage |
| id_w | A/um | drain current per um of width |
| gm_id | S/A | gm/ID |
| gm_gds | | intrinsic gain gm/gds |
| ft | Hz | gm / (2 pi Cgg), with Cgg from the AC run at the gate |
| vdsat | V | saturation voltage from the model (vdsat in BSIM4, vdss in PSP103) |
| vn_thermal | V/rtHz | gate-referred thermal noise at 100 kHz |
| vn_flicker | V/rtHz | gate-referred flicker noise at 100 kHz |

For the pfet, vgs, vds, id_w and vdsat are magnitudes (VSG, VSD). At the bottom of a sweep the
current can be so small that gm comes out zero or slightly negative (the SG13G2 pfet at VGS = 0 and
-40 C, where gm is about -7e-14 S). The rows below the first point from which ID, gm, gds and Cgg
stay positive are therefore left out. A stretch like that must lie in the lower half of the sweep,
or the run fails.

## Kit settings

The `tables` entry of `kits/KIT.tcl` holds the settings. The corners and lengths are the kit's own
`corners` and `lengths`.

| setting | SKY130 | SG13G2 |
|---|---|---|
| model family | BSIM4 | PSP103 |
| models | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER` | `.lib cornerMOSlv.lib mos_CORNER`, found through the kit's `.spiceinit` |
| options and environment | `.option wnflag=1` | PDK=ihp-sg13g2 for the run |
| supply | 1.8 V | 1.2 V |
| finger width | 2 um | 2 um |
| lengths (um) | 0.15 0.25 0.5 1 2 4 8 10 | 0.13 0.25 0.5 1 2 4 8 |
| VDS (V) | 0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.44 | 0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 0.96 |

The SKY130 models need `wnflag=1` for multi-finger devices. The SG13G2 `.spiceinit` loads the OSDI
models and finds the model libraries through `$PDK`, while the machine's default PDK is sky130A, so
the runner sets PDK for each SG13G2 run. The run folder holds a copy of that `.spiceinit` with one
line added for the thread count.

The VDS list steps by 25 mV up to 0.2 V and by 50 mV up to 0.4 V, because gm/gds changes fastest
near the edge of saturation, where a device at low supply sits (design review R2). The steps below
0.2 V and the lookup's cubic in VDS (see Lookup) go together: neither alone keeps gm/gds between
the stored values within 5 %.

## SG13G2 finger width

A single wide SG13G2 finger does not carry a current in proportion to its width (design review R3).
The table gives the current per um of single fingers at VGS = VDS = 0.6 V (magnitudes), tt, 27 C:

| finger width (um) | 1 | 2 | 5 | 10 | 12 | 15 | 20 | 40 | 8 x 2 |
|---|---|---|---|---|---|---|---|---|---|
| nmos, L = 0.13 (uA/um) | 18.37 | 21.11 | 25.73 | 30.41 | 31.73 | 33.41 | 35.69 | 41.35 | 21.11 |
| nmos, L = 0.5 (uA/um) | 30.22 | 31.71 | 35.24 | 39.21 | 40.38 | 41.86 | 43.85 | 48.63 | 31.71 |
| pmos, L = 0.13 (uA/um) | 12.75 | 13.12 | 13.16 | 13.09 | 13.06 | 12.29 | 6.62 | 0.60 | 13.12 |
| pmos, L = 0.5 (uA/um) | 5.17 | 4.92 | 4.68 | 4.58 | 4.56 | 4.46 | 3.39 | 0.55 | 4.92 |

The PMOS current per um falls away above about 12 um, and the NMOS current per um keeps rising
with the finger width. A device of ng fingers (the last column, W = 16 um, ng = 8) carries exactly
ng times one finger of its width. Every SG13G2 device is therefore made of 2 um fingers, which
keeps the PMOS well inside the proportional range and lets the bias and trim devices stay small. The
tables, the schematic and the layout all use that width and a finger count.

## Lookup

    set table [zantrim::lookup::table sky130 tt_027 pfet]
    zantrim::lookup::value $table id_w 0.5 0.58 17.1

`table` reads `build/KIT/tables/CORNER/DEVICE.csv` once (or the same path under another folder),
and `value` gives any column at a length, a VDS and a gm/ID. Along each sweep it is linear in gm/ID
between two neighbouring rows. Between the listed lengths it is linear in L, from the two
neighbours, whatever order the table lists them in. Between the listed VDS values every column but
gm/gds is linear in VDS. A point outside the lengths, the VDS list or the gm/ID range of a sweep
fails with a message that names the table and its range, and nothing is extrapolated. The gm/ID
range of a sweep runs from its value at VGS = VDD up to its peak.

gm/gds at a fixed gm/ID rises steeply with VDS at the edge of saturation and then flattens, so a
straight line between two stored VDS values overstates it. The lookup therefore reads ln(gm/gds) on
a monotone cubic through the two stored VDS values around the point and one more on each side,
where that sweep reaches the gm/ID. The slope at an inner point is the weighted harmonic mean of
the secants on either side (Fritsch and Carlson), or zero where they differ in sign, and at the
first and the last point it is the secant next to it. We take the secant there because the
three-point end formula overshoots at the knee, where the curve bends within one interval. Where
ln(gm/gds) is a straight line in VDS, the cubic gives that line exactly.

gm/ID is not always monotonic in VGS. The SKY130 pfet_01v8 has a dip in moderate inversion: at tt,
L = 0.5 um and VSD = 0.6 V, gm/ID is 17.18 S/A at VSG = 0.80 V, 17.10 at 0.83 V and 17.16 at 0.88 V.
At ff, -40 C and L = 0.15 um the dip runs from 16.8 to 18.9 S/A over about 0.3 V of VSG. The lookup walks
each sweep down from VGS = VDD and takes the first pair of rows that holds the gm/ID. So it reads
the highest VGS at which the device reaches that gm/ID, which is the point of the highest current
density. The example above gives VSG = 0.903 V and ID/W = 0.111 uA/um. Just above the top of a dip
the answer jumps to a much lower current density, because no point at higher VGS reaches that
gm/ID.

Between the listed lengths the linear interpolation is rough, because ID/W changes quickly with L
at short lengths, so the sizer picks its lengths from the list.

## Between stored VDS values

`make midpoints` (`tests/midpoints.tcl`, outside CI) judges the lookup at every midpoint between
neighbouring stored VDS values from 0.1 V up, at tt_027 for both kits. It builds the tt_027 tables
into `build/midpoints/KIT`, and for every kind, every listed length and every midpoint it sweeps one
finger at the midpoint VDS in 1 mV steps of VGS. Each sweep is read at gm/ID = 4, 6, ..., 22 S/A
with the lookup's own rule (walking down from VGS = VDD), which gives gm/gds, ID/W and VGS. An
operating point, an AC run and on SKY130 a noise analysis at the VGS found give the other columns.
The lookup at the same L, VDS and gm/ID is compared with that reference in every column it gives: gm/gds, ID/W, VGS, fT, VDSAT and both noise columns (from the noise
analysis's channel thermal and flicker sources on SKY130, and from sid and sfl on SG13G2). Every
point, with the lookup's and the reference's values, is written to
`build/midpoints/KIT/midpoints.csv`, and the run exits with 1 while any value is more than 5 % off.

The last run judged 2559 points at 16 midpoints on SKY130 and 1820 points at 13 midpoints on
SG13G2, and the gm/ID at the VGS read off each sweep was within 0.001 % of its target. On SG13G2 no
value is more than 5 % off. On SKY130 one point is, in every column, and it is described below. The
worst of the rest:

| column | SKY130 | SG13G2 |
|---|---|---|
| gm/gds | -1.7 % (pfet, L = 0.5 um, VSD = 0.1125 V, 18 S/A) | -3.6 % (nfet, L = 8 um, VDS = 0.225 V, 10 S/A) |
| ID/W | -2.1 % (pfet, 0.25 um, 0.1125 V, 16 S/A) | -1.5 % (nfet, 8 um, 0.225 V, 8 S/A) |
| VGS | -0.2 % (nfet, 10 um, 0.45 V, 4 S/A) | -0.5 % (nfet, 8 um, 0.45 V, 4 S/A) |
| fT | -2.0 % (pfet, 0.25 um, 0.1125 V, 16 S/A) | -2.2 % (nfet, 8 um, 0.45 V, 4 S/A) |
| VDSAT | -0.7 % (pfet, 0.25 um, 0.1125 V, 16 S/A) | -0.6 % (nfet, 8 um, 0.45 V, 4 S/A) |
| vn_thermal | +1.6 % (pfet, 0.25 um, 0.1125 V, 16 S/A) | +1.6 % (nfet, 8 um, 0.225 V, 8 S/A) |
| vn_flicker | +0.5 % (pfet, 0.25 um, 0.1125 V, 16 S/A) | +0.2 % (nfet, 0.13 um, 0.88 V, 22 S/A) |

One SKY130 sweep (pfet, L 0.15 um, VSD 1.32 V) never reaches 22 S/A, so that point is left out.

The one point over 5 % is the SKY130 pfet at L = 0.25 um, VSD = 0.55 V and 16 S/A, which sits on
the top of the pfet's gm/ID dip. In the tables of that run the dip tops out at 16.06 S/A at
VSD = 0.5 V and at 15.98 S/A at 0.6 V. At 0.5 V the lookup therefore reads 16 S/A above the dip
(VSG = 0.830 V) and at 0.6 V below it (0.675 V), and the two readings belong to different branches.
The reference at 0.55 V still reaches 16 S/A above the dip (VSG = 0.819 V). The lookup gives
gm/gds 33.33 (reference 35.70, -6.6 %), ID/W 0.142 uA/um (0.223, -36.2 %), VSG 0.752 V (0.819,
-8.1 %), fT 300 MHz (467 MHz, -35.8 %), VDSAT 59.2 mV (66.3 mV, -10.7 %), vn_thermal 70.4 nV/rtHz
(38.5, +83.0 %) and vn_flicker 43.9 nV/rtHz (40.1, +9.6 %). This is the jump described above,
moved to a gm/ID between two stored VDS values, and a finer VDS grid would not remove it. A design point within about 0.1 S/A of a dip's top should be
read at a stored VDS or moved off the top.

## Checks

`tests/tables.test` builds tt_027 of both kits into a scratch folder and checks:

| check | result at the last run |
|---|---|
| SKY130 pfet, L = 0.5 um, VSD = 0.55 V, gm/ID = 15 S/A, read from the table and run as one finger at the table's VSG (0.9945 V) | gm/ID 15.003 (table 15), gm/gds 113.25 (113.23), ID/W 0.4957 uA/um (0.4967), fT 485.3 MHz (485.5), VDSAT 0.0984 V (0.0984) |
| SG13G2 pfet, L = 0.5 um, VSD = 0.45 V, gm/ID = 15 S/A, at VSG = 0.4476 V | gm/ID 14.996 (15), gm/gds 90.65 (90.64), ID/W 0.9422 uA/um (0.9431), fT 568.1 MHz (567.9), VDSAT 0.1435 V (0.1435) |
| the same compare with the tolerance just under and just over the largest difference, and each quantity just past 2 % | fails, passes |
| gm/gds between stored VDS values below 0.3 V against one finger (limit 5 %): SKY130 pfet, L = 10 um, VSD = 0.225 V, 8 S/A, and SG13G2 pfet, L = 8 um, VSD = 0.1125 V, 18 S/A | 15.65 (table 15.47), 17.20 (17.39) |
| the 5 % compare with gm/gds 5.01 % above and below the table, and 4.99 % | fails, passes |
| SG13G2, 8 fingers of 2 um at the table point, against 8 x ID/W x 2 um | nfet 0.9997, pfet 0.9991 (limit 5 %) |
| SG13G2, one 40 um pfet finger against 20 x ID/W x 2 um | under 0.5 |
| noise columns against a noise analysis of one pfet finger, VSD = 0.4 V | SKY130 total 1.0000 at VSG 0.75 and 1.2 V, SG13G2 thermal and flicker each 1.000 |
| SKY130 thermal and flicker columns each against the channel thermal (`id`) and flicker (`1overf`) source of the analysis (limit 2 %), and with the columns swapped | 1.000 each, both fail when swapped |
| fT against gm / (2 pi Cgg) of one finger with Cgg from its own AC run, and VDSAT, at stored rows (L = 0.5 um, VDS = 0.4 V, limit 2 %) | equal to four digits at the six points below |
| the same with twice the measured Cgg | fails on fT alone |
| lookup on small tables (`tests/cases/tables/cases.tcl`) whose columns are linear in L, VDS and gm/ID and whose ln(gm/gds) is linear in VDS, in either order | exact |
| the monotone cubic on a flat stretch and on straight lines of two to four points | the hand calculation |
| L and VDS just below and just above the grid, gm/ID outside a sweep, an unknown column | one message naming the table and its range |
| a missing table, an empty file, a table without rows, without its corner line or its line of column names, a row with a field too many or too few, a garbled number, a missing column, a missing sweep | one message naming the table |
| the midpoint study's reading of a sweep (a gm/ID reached twice, one out of range), its worst point and count with the values in either order, and with no point to judge | the hand calculation, the same worst point either way, one clear message |
| nokit, an unknown corner (function and command), no PDK_ROOT, no ngspice, an ngspice run that fails, stops halfway or inside a number, is killed, reports an error, prints a bad number or leaves out a Cgg point | one clear message, no table |

The six stored points of the fT check give these gate capacitances:

| kit, kind, VGS | Cgg from AC (fF) | model's cgg (fF) | fT (GHz) |
|---|---|---|---|
| SKY130 nfet, 0.8 V | 6.417 | 5.457 | 3.799 |
| SKY130 pfet, 0.75 V | 2.970 | 2.674 | 0.01492 |
| SKY130 pfet, 1.2 V | 5.848 | 5.590 | 1.690 |
| SG13G2 nfet, 0.6 V | 9.550 | 7.052 | 6.059 |
| SG13G2 pfet, 0.5 V | 8.565 | 6.547 | 0.7996 |
| SG13G2 pfet, 0.9 V | 10.77 | 8.682 | 2.011 |

The compare (`zantrim::tables::compare`) takes its tolerance as an argument. The single-device
checks at stored rows and at VSD 0.55 and 0.45 V use 2 %, and the checks below 0.3 V use 5 % on
gm/gds. Each check prints its figures when `tclsh tests/all.tcl -file tables.test` runs.
