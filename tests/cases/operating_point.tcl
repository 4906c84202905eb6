# A made-up operating point of the OTA, in the form that
# zantrim::sizer::figures takes: the corner's context (a kit of round
# constants), the sizes that the figures read, the pair polarity and the
# operating point of the devices. Values are chosen to be easy by hand;
# tests/sizer.test works the gain, UGF, noise and trim step out from them.
# SI units: S, F, A, V/rtHz per finger, ohm; finger width 1 um.

context {
    kit {
        name nokit
        finger_w 1
        sizer {
            drain_cap {nfet 1e-15 pfet 1e-15}
            gate_drain {nfet 1e-15 pfet 1e-15}
            body {gamma 0.3 phi 0.8}
            wiring {n1 50e-15 out 140e-15}
            mismatch {nfet 4e-3 pfet 5e-3}
        }
    }
    finger_w 1
    cload 1e-12
    temp 27
}

sizes {
    devices {MSW {W 1 L 0.15 ng 1}}
    cc 2e-12
    rz 500
    rcm 500e3
    ccm 0.2e-12
    rdeg 50e3
}

polarity pfet

op {
    points {
        M1  {gm 400e-6 gds 1.5e-6  cgg 400e-15 fingers 100 vn_thermal 60e-9  vn_flicker 80e-9}
        M3  {gm 100e-6 gds 0.69e-6 cgg 50e-15  fingers 16  vn_thermal 48e-9  vn_flicker 64e-9}
        M6  {gm 2e-3   gds 4e-6    cgg 329e-15 fingers 20  vn_thermal 20e-9  vn_flicker 20e-9}
        M7  {gm 1e-3   gds 4e-6    cgg 200e-15 fingers 40  vn_thermal 20e-9  vn_flicker 20e-9}
        MU0 {gm 2e-6   gds 20e-9   cgg 2e-15   fingers 1   vn_thermal 120e-9 vn_flicker 160e-9}
        MU1 {gm 4e-6   gds 40e-9   cgg 4e-15   fingers 2   vn_thermal 120e-9 vn_flicker 160e-9}
        MU2 {gm 8e-6   gds 80e-9   cgg 8e-15   fingers 4   vn_thermal 120e-9 vn_flicker 160e-9}
        MU3 {gm 16e-6  gds 160e-9  cgg 16e-15  fingers 8   vn_thermal 120e-9 vn_flicker 160e-9}
        MU4 {gm 32e-6  gds 320e-9  cgg 32e-15  fingers 16  vn_thermal 120e-9 vn_flicker 160e-9}
        MSW0 {gm 2e-6  gds 100e-6  cgg 40e-15  fingers 1}
        MSW1 {gm 2e-6  gds 100e-6  cgg 40e-15  fingers 1}
        MSW2 {gm 2e-6  gds 100e-6  cgg 40e-15  fingers 1}
        MSW3 {gm 2e-6  gds 100e-6  cgg 40e-15  fingers 1}
        MSW4 {gm 2e-6  gds 100e-6  cgg 40e-15  fingers 1}
        ME1 {gm 100e-6 gds 1e-6    cgg 30e-15  fingers 10  vn_thermal 40e-9  vn_flicker 40e-9}
        ME2 {gm 100e-6 gds 1e-6    cgg 30e-15  fingers 10  vn_thermal 40e-9  vn_flicker 40e-9}
        MD1 {gm 100e-6 gds 1e-6    cgg 20e-15  fingers 16  vn_thermal 40e-9  vn_flicker 40e-9}
    }
    dac 2.48e-6
    idd 200e-6
    through 0.0
    vocm_offset 0.0
}
