# TIA bench

The TIA bench closes the OTA into the fully differential transimpedance amplifier of the lock-in
front end and reads an electrode model the way the instrument does, by I/Q demodulation and a
calibration against a standard resistor. The template is `templates/tia.sp`, written by
`zantrim write` to `designs/sky130/bench/tia.sp`, and `signoff run` holds the five tia rows with
it at tt, ss_hot and ff_cold on the extracted netlist.

## Circuit

The sample runs from the stimulus to `inn`. Rf in parallel with Cf runs from each output to the
input on its side (outp to inn, outn to inp), and `inp` is tied straight to `vcm`. The loop holds
`inn` at `vcm`, so the far end of the sample is a virtual ground and the differential output is
-2 Rf vstim / Z for an ideal amplifier. A dummy network on `inp` would let the input common mode
follow the stimulus and turn the reading into an offset line that no calibration removes (design
review R1).

| element | value | note |
|---|---|---|
| Rf (rfp, rfn) | 13.5 kohm | Zf = 2 Rf = 27 kohm, the order of the sample |
| Cf (cfp, cfn) | 1 pF | feedback pole at 11.8 MHz, under the OTA's UGF |
| Rs (rser) | 27 kohm, and 27.2 kohm for the step | sample |
| Cdl (cpar) | 1 nF | double layer |
| Rct (rpar) | 1 Mohm | charge transfer |
| standard | 22 kohm (rser), with Cdl shorted by rpar = 1 milliohm | the short is a part in 2e7 of the standard |
| stimulus (vstim) | sine about `vcm`, 200 mV and 10 mV amplitude, 100 kHz | no DC through the sample |
| load | 1 pF on each output | |

The trim code is 16 with `cal` low and the sense pins on the outputs, as in the op bench. The
offset search fails in this wiring while Rf is connected; the feedback must be disconnected during
it (Offset trim controller). At 100 kHz the electrode model is 27002.5 - j 1591.5 ohm, or
27.049 kohm at -3.373 deg.

## Reading

Each run averages the differential output vd times a unit sine and a unit cosine of the stimulus
over whole periods:

    VI = mean(vd sin(w t)),  VQ = mean(vd cos(w t))

so the output is 2 (VI + j VQ) against the stimulus, and the reading is

    Z = -Rf vstim / (VI + j VQ),  |Z| = (vstim / 2) |Zf| / sqrt(VI^2 + VQ^2)

with its phase referred to the stimulus. The standard at the same stimulus gives the correction
factor K = Zstd / Zread,std, and the corrected sample is K Zread. The bench runs five transients,
each in its own plot: the standard and the sample at 200 mV, the standard and the sample at
10 mV, and the sample with Rs of 27.2 kohm at 10 mV. Each settles for two periods and is averaged
over the three that follow, in steps of at most 50 ns.

A sine that starts from the DC point leaves Cdl away from its steady state, and that error decays
with Cdl (Rs || Rct), about 26 us. In a first version of the bench, which started from the DC point,
ten periods of settling still left 0.007 % in the reading of the ideal amplifier of the tests. The
bench therefore starts Cdl at its steady-state voltage for a sine from zero phase (an `.ic` on the
node between Rs and Cdl, from the network's values). With that, the ideal amplifier reads the
network within 0.0002 % and 0.0004 deg, and the step as 199.655 ohm (`tests/tia.test` prints them
before tia-1.3). Copies of the bench with longer runs (ten periods settled, five averaged) and
20 ns steps moved no error figure by more than 0.002 % or 0.001 deg on the schematic at tt, ss_hot
and ff_cold.

| figure | meaning |
|---|---|
| mag_err_pct, phase_err_deg | error of the corrected sample against its own impedance at 200 mV, as magnitudes |
| mag_err_small_pct, phase_err_small_deg | the same at 10 mV, corrected by the standard at 10 mV |
| step_ohm | corrected \|Z\| with Rs of 27.2 kohm minus that with 27.0 kohm, at 10 mV |
| mag_ohm, phase_deg, mag_small_ohm, phase_small_deg | corrected reading of the sample at 200 mV and 10 mV |
| vi_RUN, vq_RUN | VI and VQ of each run (std_large, large, std_small, small, step) |

## Results

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| tia_mag (%) | <= 0.25 | 0.065 (0.061) | 0.101 (0.095) | 0.048 (0.045) |
| tia_phase (deg) | <= 0.25 | 0.041 (0.037) | 0.057 (0.051) | 0.028 (0.025) |
| tia_mag_small (%) | <= 0.25 | 0.060 (0.057) | 0.091 (0.086) | 0.044 (0.042) |
| tia_phase_small (deg) | <= 0.25 | 0.040 (0.037) | 0.055 (0.050) | 0.027 (0.025) |
| tia_step (ohm) | 180 to 220 | 199.3 (199.3) | 199.1 (199.1) | 199.4 (199.4) |

Extracted with wire resistance and capacitance, from
`signoff sim signoff/ota_sky130.toml tia --corner C`; in brackets the schematic, from the same
command with `--schematic`. The sizes are those of commit 632b1a3 (Cc 1.82 pF, vcm 0.40 V). On
the sizes of d55f7f7 (Cc 1.34 pF), `signoff run signoff/ota_sky130.toml` gives at worst 0.061 % and
0.039 deg at 200 mV, 0.054 % and 0.038 deg at 10 mV and a step of 199.3 ohm, all at ss_hot. The analytic step is 199.66 ohm, because |Z| grows with Rs by Re(Z) / |Z|.

What is left after calibration comes from the amplifier's finite loop gain at 100 kHz. The loop
sees a feedback factor of about Z / (Z + Rf), 0.62 with the standard and 0.67 with the sample, so
the two runs carry slightly different gain errors and the factor of the standard does not remove
all of the sample's. A standard closer to the sample shrinks the error. On the schematic at tt,
with a copy of the bench whose standard was changed, a 27 kohm standard gave 0.020 % and
0.005 deg, the 22 kohm standard 0.061 % and 0.037 deg, and a 16 kohm standard 0.149 % and
0.124 deg. The error is largest at ss_hot, the slowest of the three corners.

One run at one corner on the extracted netlist takes about 2 minutes of CPU (119.4 s user and
0.9 s system for `signoff sim signoff/ota_sky130.toml tia --corner tt` under `/usr/bin/time`,
extraction included), against 2.6 s on the schematic (a `zantrim::sim::run` of the same deck at tt
under `/usr/bin/time`). A first version with ten periods of settling and five of averaging in
20 ns steps took 730 s.

## Tests

`tests/tia.test` holds the arithmetic against things it does not compute itself:

| case | what it holds |
|---|---|
| tia-1.1 | the hand calculation of the electrode model: 27.049 kohm at -3.373 deg |
| tia-1.2 | the bench on an ideal amplifier (`tests/cases/ideal_ota.spice`): VI and VQ of all five runs within 0.1 % of -vstim Rf / ((1 + j w Rf Cf) Z), worked out in the test |
| tia-1.3 | on the same, the corrected readings within 0.01 % and 0.001 deg of the network, and the step within 0.5 ohm of the analytic one |
| tia-1.4 | `tests/faults/tia_sine_cosine_swapped.patch` on a copy of the template: all ten VI and VQ miss, and the phase error exceeds the row |
| tia-1.5 | `tests/faults/tia_amplitude_doubled.patch`: VI and VQ are twice the hand values while the corrected errors stay near zero, which is why the raw comparison is needed |
| tia-2.1 | VI and VQ of the sample at 200 mV on the schematic at tt against ngspice's `fourier` of the same output over the last period, within 0.1 % |
| tia-3.1 to tia-3.4 | the figure lines of a run read back; a missing line, `nan` and an empty value fail |

`tests/netlist.test` (netlist-4.5) checks the bench's wiring against the circuit above: `inp` on
`vcm`, Rf and Cf from each output to the input on its side, and the sample from the stimulus to
`inn`.
