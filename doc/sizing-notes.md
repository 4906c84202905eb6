# First SKY130 sizes

These were the sizes in `designs/sky130/ota.sizes.tcl` before `zantrim size` wrote that file (The
sizer), up to commit 46f49ce. They were worked out from the budget of the architecture with one
ngspice operating point per device, and the rules at the end of this note are the ones the sizer
keeps. Every transistor uses 2 um fingers, so W = 2 um x ng.

## Operating points

`make points` runs `designs/sky130/sizing/points.sp`: each device alone at its budget current and
its drain-source voltage in the amplifier, tt, 27 C. The gate voltage of each device was found by a
DC sweep to the budget current and then fixed in the deck, so the deck is one operating point per
device. The table is that run's output.

| device | ID (uA) | VGS (V) | VDS (V) | VDSAT (V) | gm (uS) | gm/ID (S/A) | gm/gds | Cgg (fF) |
|---|---|---|---|---|---|---|---|---|
| M1, M2 (192/0.5) | 23.8 | 0.909 | 0.58 | 0.064 | 405.9 | 17.1 | 123 | 377 |
| M5 (48/0.5) | 47.6 | 1.045 | 0.50 | 0.128 | 608.8 | 12.8 | 96 | 118 |
| M3, M4 (12/10) | 24.9 | 0.972 | 0.77 | 0.368 | 108.3 | 4.3 | 284 | 697 |
| MD1, MD2 (12/10) | 25.0 | 0.972 | 0.97 | 0.368 | 108.6 | 4.3 | 346 | 696 |
| M6, M6B (12/0.5) | 59.9 | 0.764 | 0.45 | 0.132 | 732.6 | 12.2 | 74 | 32 |
| M7, M7B (60/0.5) | 60.0 | 1.039 | 1.35 | 0.127 | 775.8 | 12.9 | 153 | 147 |
| ME1, ME2 (96/0.5) | 23.8 | 0.952 | 0.39 | 0.078 | 390.7 | 16.4 | 102 | 205 |
| MET1, MET2 (24/0.5) | 24.0 | 1.046 | 0.47 | 0.129 | 306.0 | 12.7 | 93 | 59 |
| MB1 (20/2) | 10.1 | 0.640 | 0.64 | 0.094 | 171.2 | 17.0 | 180 | 206 |
| MB3 (10/0.5) | 9.99 | 1.041 | 1.04 | 0.127 | 128.8 | 12.9 | 138 | 24 |
| MB4 (2/2) | 0.995 | 0.638 | 0.90 | 0.093 | 17.0 | 17.1 | 196 | 21 |
| MDR (32/4) | 0.998 | 1.005 | 1.00 | 0.073 | 16.3 | 16.3 | 1284 | 511 |
| MU0 (2/4, one DAC unit) | 0.0622 | 1.005 | 0.80 | 0.073 | 1.0 | 16.3 | 1172 | 32 |

## How the sizes follow from the budget

**Input pair.** The noise budget wants gm1 of at least 250 uS at 125 C. At 14 uA a device, as the
budget table has it, the 192/0.5 pair reaches only about 14 S/A at 125 C, so 190 uS. We run the
pair at 24 uA a device (tail 48 uA), which gives 406 uS at tt and about 325 uS at ss, 125 C. The
pair's bulk is its common source (own n-well), which takes the body effect out of the headroom.

**Loads.** M3 and M4 carry the pair current plus half the DAC's common-mode current (25 uA). Their
flicker noise refers to the input by (gm3/gm1)^2, so they are long and strongly inverted: 12/10 gives
gm3/gm1 = 108/406 = 0.27. The area (120 um2 each) keeps their flicker part near the pair's. The
price is 0.7 pF of gate capacitance on the diode node, which sets the common-mode loop's second
pole.

**Miller capacitor.** Cc = 1.6 pF gives gm1 / (2 pi Cc) = 40 MHz at tt and 32 MHz at ss, 125 C
before the feedback loading. The UGF row asks for 20 MHz.

**Second stage and zero.** M6 at 60 uA gives gm6 = 733 uS. Rz = 3.3 kohm is 2.4 / gm6, so the
zero sits in the left half plane near twice the unity-gain frequency and adds phase. M7 mirrors the
bias diode 6 to 1. Rz started at 2.2 kohm. After extraction that left 61.9 degrees of phase margin
at ff_cold (`signoff sim signoff/ota_sky130.toml stb --corner ff_cold`), because the wiring adds
about 0.14 pF to each output and 0.12 pF to each first-stage node (extracted netlist of that run).
At the crossings the margin then fell to 60.2 degrees (ss, 125 C, 1.62 V with low R and C). With
3.3 kohm the lowest margin over the three corners and the four crossings was 65.0 degrees
(`signoff sim signoff/crossings/ota_sky130.toml stb`, capacitance extracted alone). The figures
with wire resistance are below.

**Gain.** A1 = gm1 / (gds1 + gds3) = 406 / (3.3 + 0.38) = 110 and A2 = gm6 / (gds6 + gds7 + 1/Rcm)
= 733 / (10.0 + 5.1 + 2.0) = 43, which is 73.5 dB at tt. Each output sees one Rcm to the sense node,
which is quiet for differential signals.

**Common-mode loop.** The error amplifier's tails are split in two 24 uA sources with Rdeg = 50 kohm
between them, so its transconductance is about 1 / (Rdeg + 2 / gm) = 18 uS and no DC current flows
in Rdeg. With the diode matching M3 one to one, the common-mode crossover is near 18 uS / (2 pi Cc)
= 1.8 MHz and the diode pole near 108 uS / (2 pi x 2.1 pF) = 8 MHz. Rdeg started at 40 kohm, which
left 61.6 degrees of common-mode margin at the crossing ss, 125 C, 1.62 V with low R and C. 50 kohm
raises the lowest margin of the same run to 65.1 degrees (`signoff sim
signoff/crossings/ota_sky130.toml stb`, capacitance extracted alone). The price is a larger output
common-mode error (18.4 mV at ss_hot after extraction, table below, against the 20 mV stretch row),
since a lower transconductance needs a larger input difference to make up the small current
mismatches around the loop. From the operating points we estimate that most of that mismatch comes
from the tails, M5 (gm/gds 96) against MET1 and MET2, which sit at slightly different drain
voltages. The input devices ME1, ME2 run at twice the pair's current density. Each tail also takes a
16-unit replica of the DAC's common-mode current (MCR1, MCR2), so the diode carries what the loads
need without an offset in the error amplifier. The replica feeds the tails and not the diode, so
with the outputs high the loads still sink nothing and the DAC pulls the first-stage nodes up.

**Trim DAC.** Iu = ibias x (MB4 / MB1) / MDR = 10 uA x 1/10 / 16 = 62.5 nA. The step 2 Iu / gm1 is
0.32 mV at tt and 0.38 mV at the lowest gm1 (ss, 125 C, 325 uS), so step plus 0.1 mV of DAC error
stays under 0.5 mV at every corner. The range 31 Iu / gm1 is +-4.0 mV at the highest gm1 (ff, -40 C,
487 uS). The gm1 values are those that `bin/zantrim check noise --kit sky130 --corner C` prints for
XM1 on the schematic at commit 46f49ce (388, 325 and 487 uS at tt, ss_hot and ff_cold). The DAC
switches are NMOS, which stay on with their sources at the first-stage nodes near 0.77 V.

**Common-mode reference.** vcm = 0.45 V. At ss, -40 C and 1.62 V the pair needs about 1.05 V of
source-gate voltage, so the tail keeps about 0.1 V. M6 keeps 0.45 V across it, which leaves room for
the output to fall.

**Supply current.** 48 uA (first stage), 120 uA (second stage), 50 uA (error amplifier with
replicas), 10 uA reference, 10 uA bias mirror, 1 uA DAC reference and 2 uA DAC: 0.24 mA.

## Changes from the budget table

| quantity | budget | first sizes | reason |
|---|---|---|---|
| first-stage current | 28 uA | 48 uA | gm1 at 125 C |
| error amplifier | 28 uA | 48 uA + 2 uA replica | matches the loads one to one, tails split for degeneration |
| Cc | 1.3 pF | 1.6 pF | higher gm1 |
| Rz | above 1/gm6 | 3.3 kohm (2.4/gm6) | phase margin after extraction, at the crossings |
| trim unit | 64 nA | 62.5 nA | step checked at the lowest gm1, range at the highest |
| vcm | near 0.54 V | 0.45 V | pair headroom at ss, -40 C, 1.62 V |

## Measured after extraction

`signoff run signoff/ota_sky130.toml` simulates every bench on the netlist that Magic extracts from
the layout with wire resistance and capacitance (`parasitics = "rc"`: 1839 fF of wiring capacitance
and 46519 wiring resistors). These figures come from that run on the first sizes (Rz 3.3 kohm,
Rdeg 50 kohm) at commit e6331c9, and the figures of the sizer's sizes are in The sizer (After
extraction). It took 201 s of wall time and 964 s of CPU on 8 cores. The transient and AC benches
solve with KLU (`.option klu`), which is much faster on this netlist. A copy of the configuration
with the default sparse solver, which was not kept, gave the same gain, UGF, phase margins, supply
current and common-mode error. Its start and swing runs had not finished after ten minutes and were
stopped, so those two were compared on the schematic netlist instead, where the two solvers agreed.

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| gain (dB) | >= 60 | 73.0 | 69.5 | 74.4 |
| ugf (MHz) | >= 20 | 35.0 | 26.2 | 48.5 |
| pm (deg) | >= 60 | 77.5 | 81.1 | 71.9 |
| cm_pm (deg) | >= 60 | 73.4 | 73.6 | 72.4 |
| noise (nV/rtHz) | <= 20 | 13.3 | 15.8 | 11.0 |
| idd (mA) | <= 1 | 0.239 | 0.240 | 0.242 |
| start (us) | <= 20 | 1.23 | 1.53 | 1.15 |
| vocm_error (mV), stretch | <= 20 | 12.6 | 18.4 | 9.4 |
| swing (Vpp), stretch | >= 1 | 1.33 | 1.18 | 1.42 |
| area (um2), stretch | <= 10000 | 9641 | | |

The wire resistance costs little. Against the earlier extraction of capacitance alone (the same
command at commit 632d55b), the phase margin at ff_cold falls from 73.4 to 71.9 degrees, the UGF at
ss_hot from 26.5 to 26.2 MHz and the swing at ss_hot from 1.22 to 1.18 Vpp. The other figures move
by less than 0.4 dB, 0.2 degrees or 2 %. The Miller fault (Cc halved) gives 43.7 to 53.7 degrees of
phase margin over the three corners in the same run, so it is still caught.

The stretch row vocm_error_mc runs the op bench on 40 mismatch samples at tt. The common-mode error
has a sigma of 23.5 mV there, 25 of the 40 samples exceed 20 mV and the worst (sample 27) reaches
84.3 mV. The degenerated error amplifier has only about 18 uS, so any current mismatch around the
common-mode loop needs a large input difference to be made up. We expect the tails (M5 against MET1
and MET2) and the loads against the diode to carry most of that mismatch, but the error has not been
split by device yet. The sizer has to trade the error amplifier's gm against the common-mode margin
(design review R9) and give these devices more area. The row gates nothing and stays listed until
then. On the sizer's sizes it still misses (The sizer, After extraction).

One change was tried on a copy of the project and not kept, because it doubles the error
amplifier's row and belongs with the sizer and the layout of matched groups. With ME1 and ME2 at the
pair's current density (W 192, ng 96), `signoff sim signoff/crossings/ota_sky130.toml op --corner
ss_cold_low --schematic` gives a common-mode error of 7.8 mV against 45.2 mV, and `signoff sim
signoff/ota_sky130.toml op --schematic` gives 3.2, 6.8 and 1.2 mV at tt, ss_hot and ff_cold against
10.8, 17.4 and 6.4 mV. With `--samples 40` the worst sample at tt still reaches 68.1 mV (sigma
16.3 mV), so mismatch, not the nominal point, sets the stretch row vocm_error_mc.

The crossings are in `doc/crossings-sky130.md`.

## Rules for the sizer

These come from the second review of the plan and hold for any sizes, not only these.

- With the outputs anywhere above vcm, at every crossing of supply, temperature and process, the
  pair current plus the DAC's common-mode current into a first-stage node must exceed the load
  current there. Otherwise the outputs can rest above vcm after a supply ramp.
- The trim step 2 Iu / gm1 plus the allowed DAC error (0.1 mV) must stay under 0.5 mV at the lowest
  gm1 of any corner, and the range 31 Iu / gm1 must cover four offset sigmas at the highest gm1.
- Every binding bench runs once at each crossing on the extracted netlist, and each figure is judged
  against its limit.
