# Copy of the SKY130 OTA specification with one limit changed for a sizer test: the noise row at 14 nV/rtHz, not 20
# Fully differential two-stage Miller OTA on SKY130 (1.8 V)
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "differential DC gain, open loop, 1 pF on each output"
at = {cload = "1p"}

[[spec]]
name = "ugf"
figure = "ac.ugf_mhz"
min = 20
unit = "MHz"
about = "unity-gain frequency of the open-loop differential gain, 1 pF on each output"
at = {cload = "1p"}

[[spec]]
name = "pm"
figure = "stb.pm_deg"
min = 60
unit = "deg"
about = "differential loop-gain phase margin in unity-gain feedback, measured with a loop-gain probe, 1 pF on each output"
at = {cload = "1p"}

[[spec]]
name = "cm_pm"
figure = "stb.cm_pm_deg"
min = 60
unit = "deg"
about = "common-mode feedback loop-gain phase margin, measured with a loop-gain probe, 1 pF on each output"
at = {cload = "1p"}

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 14
unit = "nV/rtHz"
about = "input-referred differential noise density at 100 kHz"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 0.5
unit = "mV"
samples = 40
about = "magnitude of the input-referred offset after the successive-approximation trim, every sample"

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 1.0
unit = "mA"
about = "total supply current of the block, bias reference included"

[[spec]]
name = "start"
figure = "start.settle_us"
max = 20
unit = "us"
about = "time after a supply ramp from 0 V until the output common mode stays within 50 mV of vcm, unity-gain feedback, no initial conditions"
at = {cload = "1p"}

[[spec]]
name = "tia_mag"
figure = "tia.mag_err_pct"
max = 0.25
unit = "%"
about = "magnitude error of the electrode model after calibration against the standard resistor, 200 mV stimulus at 100 kHz"

[[spec]]
name = "tia_phase"
figure = "tia.phase_err_deg"
max = 0.25
unit = "deg"
about = "phase error of the electrode model after calibration, 200 mV stimulus at 100 kHz"

[[spec]]
name = "tia_mag_small"
figure = "tia.mag_err_small_pct"
max = 0.25
unit = "%"
about = "magnitude error after calibration at the 10 mV minimum stimulus"

[[spec]]
name = "tia_phase_small"
figure = "tia.phase_err_small_deg"
max = 0.25
unit = "deg"
about = "phase error after calibration at the 10 mV minimum stimulus"

[[spec]]
name = "tia_step"
figure = "tia.step_ohm"
min = 180
max = 220
unit = "ohm"
about = "reading of a 200 ohm step on the 27 kohm sample resistance at the 10 mV stimulus"

[[spec]]
name = "vocm_error"
figure = "op.vocm_err_mv"
max = 20
unit = "mV"
stretch = true
about = "magnitude of the output common-mode error against the reference"

[[spec]]
name = "vocm_error_mc"
figure = "op.vocm_err_mv"
max = 20
unit = "mV"
samples = 40
stretch = true
about = "output common-mode error on every mismatch sample"

[[spec]]
name = "swing"
figure = "swing.vpp"
min = 1.0
unit = "Vpp"
stretch = true
about = "differential output swing over which the closed-loop gain error stays under 1 %"

[[spec]]
name = "area"
figure = "ota.area_um2"
max = 10000
unit = "um2"
stretch = true
about = "area of the whole block layout"
