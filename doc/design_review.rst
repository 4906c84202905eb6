Design review
=============

The plan was reviewed once before any design work. Each finding below is written in our words,
with the change it made to the design and the test or run that covers it. Where that test or run
does not exist yet, the row names the part that will bring it. A second review of the plan added
the cases S1 to S3, and a review of the measured block and tables added C1 to C5 at the end.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A TIA bench with a fixed dummy impedance on the second input lets the input common mode
       follow the stimulus, so the reading becomes an offset line (about 0.75 Z + Rf/4). After
       calibration the electrode reads 5.4 % low and the 200 ohm step reads 142 ohm.
     - high
     - ``inp`` is tied straight to ``vcm`` and Rf is halved to 13.5 kohm, so Zf = 2 Rf = 27 kohm.
     - The TIA bench (``designs/sky130/bench/tia.sp`` from ``templates/tia.sp``, ``doc/tia.md``)
       holds the five tia rows in ``signoff run`` at tt, ss_hot and ff_cold after extraction:
       worst 0.101 % and 0.057 deg at 200 mV, 0.091 % and 0.055 deg at 10 mV (ss_hot), and the
       200 ohm step read as 199.1 to 199.4 ohm (``signoff sim signoff/ota_sky130.toml tia
       --corner C``). ``tests/tia.test`` holds the I/Q arithmetic on an ideal amplifier against
       a hand calculation of the RC network (tia-1.2, tia-1.3), with sine and cosine swapped and
       with the amplitude doubled as patched copies that must fail (tia-1.4, tia-1.5), and VI
       and VQ against ngspice's ``fourier`` (tia-2.1). ``tests/netlist.test`` (netlist-4.5)
       holds ``inp`` on ``vcm`` and the feedback on the side of each input. The SG13G2 tia rows
       wait for the SG13G2 block.
   * - R2
     - An NMOS input pair on SG13G2 at ss, 125 C and 1.08 V keeps 0.2 V or less across M1, so
       gm/gds falls by about 40 % and the gain lands near 57 to 59 dB, while tables taken at
       VDD/2 predict a pass.
     - high
     - PMOS input pair on both kits. Tables over several VDS values, every device read at its
       own VDS, and the VDS margin of every device reported per corner.
     - Gain row at ss_hot on SG13G2 (SG13G2 block, not built yet). Tables over VDS from 0.1 V
       to 0.8 VDD for both kits, and a table point read between stored VDS and gm/ID values
       compared with a single-device operating point within 2 % (``tests/tables.test``).
   * - R3
     - A single wide finger on SG13G2 does not carry a current in proportion to its width
       (40 um single finger 22 uA, four 10 um fingers 183 uA).
     - high
     - One finger width per kit, sizes written as W and ng, the same ng in schematic and
       layout. SKY130 uses 2 um fingers (``kits/sky130.tcl``).
     - On SG13G2 a device of 8 fingers of 2 um carries 8 times the table's current within 5 %
       (``tests/tables.test``). The sizes reader holds W = ng x finger width for every device.
   * - R4
     - An open-loop SAR search with 10 us bits misreads residuals under 0.39 mV after
       saturation, so the final residual can reach 0.89 mV.
     - medium
     - Every decision is settled before it is sampled (a bit period of five dominant time
       constants at the slowest corner, or an equalising phase). The bench prints the output at
       each decision, and the CPU time of one sample is measured before the 40-sample run.
     - The trim bench (``designs/sky130/bench/trim.sp``, Offset trim controller) prints the
       output at every decision. On the sizes of commit 0984546, with 150 us per bit (about six
       time constants of the 24 to 25 us near balance at tt), the smallest decisions of three
       extracted samples sat within 2 mV of their end values. One extracted sample takes about
       35 s of CPU (``signoff sim signoff/ota_sky130.toml trim --corner tt --samples 2 -j 1``).
       The controller's unit tests (``tests/controller.test``) show where it samples.
   * - R5
     - With the outputs at a rail the common-mode loop is off. In the NMOS-input version the
       trim DAC pushed the first-stage nodes the wrong way and a supply ramp ended latched.
     - high
     - At either rail the first-stage nodes are pulled toward turning the second stage on. With
       the PMOS pair the DAC sources into the nodes. The error amplifier's replica of the DAC
       common-mode current feeds its tails, not its diode, so it never cancels that pull-up.
     - Start row (``templates/start.sp``) at every corner in CI on the extracted netlist: a
       supply ramp from 0 V, then the same ramp with the outputs held at each rail and
       released. The four crossings run outside CI with ``make crossings``
       (``doc/crossings-sky130.md``). SG13G2 comes with its block.
   * - R6
     - A common-mode probe between the outputs and the sense pins leaves a positive
       common-mode path closed through the feedback, the inputs and the tail, and reads a loop
       with a right-half-plane pole.
     - medium
     - Both probes sit between the block's outputs and everything they drive.
     - cm_pm row (``templates/stb.sp``) at every corner. The margin is compared with the
       overshoot of a common-mode step in ``tests/compare.test`` (``bin/zantrim check cm-step``,
       ``doc/checks.md``).
   * - R7
     - A locked pending row ``ota_KIT:*`` would let a met row regress while the run still ends
       open.
     - medium
     - The locked list names each check and row on its own line, and a row leaves the lock
       once met.
     - ``signoff run`` compares the lock at every CI run.
   * - R8
     - An SKY130 NMOS pair large enough for 20 nV/rtHz at 125 C has about 2.8 pF of gate
       capacitance, and the phase margin falls to 5 to 21 degrees.
     - high
     - PMOS input pair, gate capacitance counted in the pole budget, load flicker noise
       budgeted through gm3/gm1.
     - Noise and pm rows at every corner on the extracted netlist (``templates/noise.sp``,
       ``templates/stb.sp``). The noise is compared with a hand calculation from the operating
       point in ``tests/compare.test``. The gate capacitance of the first sizes' pair is in
       First SKY130 sizes (Operating points). ``bin/zantrim predict --kit sky130`` compares the
       sizer's noise with ngspice on the schematic at the three corners, and they agree within
       0.6 % (The sizer, Prediction against ngspice).
   * - R9
     - The diode node of the common-mode loop puts a pole near 8 MHz under a 13 MHz common-mode
       crossover.
     - medium
     - The error amplifier is degenerated (split tails with a resistor between the sources),
       which keeps its transconductance low, and the diode matches the loads one to one.
     - cm_pm row at every corner and at the four crossings (lowest 63.5 degrees, at
       ss_hot_fast_rc, ``make -j6 crossings``, SKY130 corner crossings). ``zantrim size`` writes
       the common-mode crossover and the diode pole of every corner and crossing to
       ``build/sky130/predicted.csv``, which gives 0.95 to 1.55 MHz and 6.4 to 10.2 MHz at the
       three corners.
   * - R10
     - The trim range was set at the slow corner while the samples run at tt, where gm1 is
       higher and the range in volts smaller.
     - low
     - Trim step checked at the lowest gm1 of any corner and the range at the highest (S3).
     - Offset row over 40 extracted samples at tt in ``signoff run``: worst residual 0.332 mV
       (sample 24) and codes 8 to 19 in the sign-off run of CI at f271dfa.
   * - S1
     - At ss, -40 C and 1.62 V the pair barely fits under the supply, and a degenerated error
       amplifier can leave the outputs resting about 0.25 V above vcm.
     - high
     - Rule for the sizer: the pair and DAC current must exceed the load current at every
       output common mode above vcm, at every crossing. The sizer also keeps the tails of the
       pair and of the error amplifier saturated at every crossing, which sets vcm to 0.40 V
       (The sizer, SKY130).
     - Start bench at the crossing ss_cold_low with R and C extracted, rail releases included
       (``make -j6 crossings``, SKY130 corner crossings): the nominal block settles in 2.14 us.
       Of 40 mismatch samples (``signoff sim signoff/crossings/ota_sky130.toml start --corner
       ss_cold_low --samples 40``), 8 never settle within the 50 mV band and one settles in two
       of its three runs, which stays listed with C5. On the first sizes 21 of 40 never
       settled.
   * - S2
     - Crossings run only with the shortest bench show idd and vocm_err, which stay good while
       gm1, UGF, noise and start-up miss.
     - medium
     - Every binding bench runs once at each crossing on the extracted netlist.
     - ``make crossings`` runs every bench at four crossings on the extracted netlist
       (SKY130 corner crossings). Two binding rows miss and are listed: pm at ff_cold_slow_rc
       (58.6 degrees) and tia_mag at ss_cold_low (0.338 %, ``make crossings-tia``). The stretch
       row vocm_error misses at ss_cold_low (29.1 mV) and is listed too.
   * - S3
     - Sizing the trim step at tt where gm1 is highest lets the step exceed 0.5 mV at 125 C.
     - medium
     - The sizer sets Iu (66.7 nA) for a step of 0.38 mV at the lowest gm1 (ss_hot) and a
       range of 3.9 mV at the highest (ff_cold), over four offset sigmas (``doc/sizer.md``).
     - Offset row over 40 extracted samples at tt in ``signoff run`` (worst 0.332 mV), and once
       at ss_hot outside CI (``signoff sim signoff/ota_sky130.toml trim --corner ss_hot
       --samples 40``): worst 0.410 mV (sample 17), codes 9 to 19, every sample met.
   * - C1
     - The block was signed off on a netlist with extracted capacitance only, while the
       specification re-simulates extracted R and C.
     - medium
     - ``parasitics = "rc"`` on the cell. The transient and AC benches solve with KLU and the
       transient steps may grow to 100 ns, so the run stays within the CI budget.
     - ``signoff run signoff/ota_sky130.toml``: in the sign-off run of CI at f271dfa every
       binding row holds, the lowest phase margin is 68.2 degrees at ff_cold and the UGF
       30.2 MHz at ss_hot (The sizer, After extraction). The crossings with RC are in SKY130
       corner crossings.
   * - C2
     - The fT column used the model's operating-point Cgg, which leaves out the overlap
       capacitance, so fT was 73 % high for a short SKY130 nfet and five times high for a short
       SG13G2 pfet.
     - medium
     - Cgg is measured by a small-signal AC run at the gate of every finger at every VGS, with
       drain, source and bulk held.
     - ``tests/tables.test`` holds fT and VDSAT at stored points against a single-finger op and
       AC run within 2 %, and a case with twice the capacitance fails.
   * - C3
     - Between stored VDS values the lookup overstated gm/gds near the edge of saturation (up to
       +51 %), because it was linear across the knee.
     - medium
     - VDS points at 0.125 and 0.175 V, and gm/gds read in log on a monotone cubic through four
       VDS values.
     - ``make midpoints`` (outside CI): 2558 of 2559 SKY130 and all 1820 SG13G2 readings within
       5 % of single-finger sweeps at tt_027 (``doc/tables.md``). The one miss sits on the pfet's
       gm/ID dip and is listed. ``tests/tables.test`` holds one midpoint per kit below 0.3 V
       within 5 %.
   * - C4
     - The netlist test and LVS both compared the circuit with the topology table that the writer
       reads, so all five trim switches of one side wired to the other node went through (the
       differential output moved from -0.16 to -5.07 mV).
     - high
     - A connectivity case written from the description of the amplifier, independent of the
       topology table, and a bound on the nominal offset at trim code 16.
     - ``tests/netlist.test`` compares the written and the committed netlist with
       ``tests/cases/ota_connectivity.spice`` terminal by terminal and holds the differential
       output at code 16 under one trim step (-0.159 mV against 0.315 mV at tt,
       ``bin/zantrim check noise --kit sky130``).
   * - C5
     - Under mismatch the output common-mode error of the first sizes had a sigma of 23.5 mV
       and reached 84 mV at tt, so the 20 mV of the stretch row held only for the nominal block.
       At the crossing ss_cold_low the start bench then ended outside its 50 mV band on 21 of
       40 samples.
     - medium
     - None yet. The sizer sets Rdeg for the common-mode sigma or for cm_pm 5 degrees over its
       row, and on its sizes it predicts a sigma of 35 to 37 mV at the three corners
       (``zantrim size --kit sky130``), against the 6.7 mV that the row needs. A lower sigma
       needs larger tails and loads than the area row leaves room for. On the first sizes, ME1 and ME2 at the pair's density cut the
       nominal error at ss_cold_low from 45 to 8 mV on the schematic but left a sigma of 16 mV.
     - Stretch row vocm_error_mc (op bench, 40 samples) in every ``signoff run``: worst 83.9 mV
       (tt sample 6), 21 of 40 samples over 20 mV, in the sign-off run of CI at f271dfa. Listed
       in ``signoff/pending`` with the start samples at ss_cold_low.
   * - C6
     - Calibrating the TIA with Rf connected keeps the loop closed; the search nulls the output
       common-mode error, not the offset.
     - high
     - The Offset trim controller and TIA bench pages: feedback disconnected while ``cal`` is high.
     - None (documents only).
