# IHP SG13G2 kit description

dict set kit name sg13g2
dict set kit pdk ihp-sg13g2
dict set kit vdd 1.2

# A single finger wider than about 12 um does not carry a current in
# proportion to its width (a 20 um PMOS finger at L = 0.13 carries half
# of two 10 um fingers, a 40 um one a twentieth), while ng fingers of one
# width carry exactly ng times one finger. Every device is therefore made
# of 2 um fingers, well inside the proportional range and small enough
# for the bias and trim devices.
dict set kit finger_w 2.0

# device names
dict set kit devices nfet sg13_lv_nmos
dict set kit devices pfet sg13_lv_pmos

# corners: process temperature supply
dict set kit corners {
    tt_027 {process tt temp 27  vdd 1.2}
    ss_m40 {process ss temp -40 vdd 1.2}
    ss_027 {process ss temp 27  vdd 1.2}
    ss_125 {process ss temp 125 vdd 1.2}
    ff_m40 {process ff temp -40 vdd 1.2}
    ff_027 {process ff temp 27  vdd 1.2}
    ff_125 {process ff temp 125 vdd 1.2}
    sf_m40 {process sf temp -40 vdd 1.2}
    sf_027 {process sf temp 27  vdd 1.2}
    sf_125 {process sf temp 125 vdd 1.2}
    fs_m40 {process fs temp -40 vdd 1.2}
    fs_027 {process fs temp 27  vdd 1.2}
    fs_125 {process fs temp 125 vdd 1.2}
    tt_m40 {process tt temp -40 vdd 1.2}
    tt_125 {process tt temp 125 vdd 1.2}
}
dict set kit lengths {0.13 0.25 0.5 1 2 4 8}

# gm/ID tables. The models come in through the kit's .spiceinit, which
# loads the OSDI models and finds the libraries through $PDK, so PDK is
# set to the kit's folder for these runs only.
dict set kit tables {
    family psp103
    spiceinit libs.tech/ngspice/.spiceinit
    environment {PDK ihp-sg13g2}
    library {.lib cornerMOSlv.lib mos_@PROCESS@}
    instance {w=@W@u l=@L@u ng=@NG@}
    transistor {n.%1$s.n%2$s}
    vds {0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 0.96}
    vgs_step 0.01
}

# Sizer constants. Drain capacitance per um of width is the drain against
# every other terminal at 1 MHz, from designs/sg13g2/sizing/drain_cap.sp
# (10 x 2 um at L 0.5, tt, 27 C, gm/ID 12, VDS 0.4 V):
#   nfet VGS 0.411 V, 119 uA, 12.6 fF; pfet VSG 0.492 V, 33.9 uA, 11.6 fF
# Threshold mismatch per device is the delvto constant of
# sg13g2_moslv_mismatch.lib, which the model divides by the square root
# of the total gate area in um2 (w there is all fingers together), as the
# sizer does. There is no SG13G2 layout yet, so the wiring allowance is
# the SKY130 one and the longest lengths are those of its rows.
# Gate-drain transcapacitance per um of width, from
# designs/sg13g2/sizing/gate_drain.sp (10 x 2 um at L 0.5, tt, 27 C, VDS
# 0.4 V): nfet 184 uA, 1.51 fF/um; pfet 19.4 uA, 1.34 fF/um.
# Body effect of the trim switches, whose sources sit on n1: threshold
# shift gamma (sqrt(phi + VSB) - sqrt(phi)), fitted at VSB 0.6 V to
# designs/sg13g2/sizing/body.sp (VGS at 1 uA 0.412 V at VSB 0, 0.480 V at
# VSB 0.6 V).
dict set kit sizer {
    drain_cap {nfet 0.631e-15 pfet 0.578e-15}
    body {gamma 0.235 phi 0.8}
    gate_drain {nfet 1.51e-15 pfet 1.34e-15}
    wiring {n1 0.12e-12 out 0.14e-12}
    mismatch {nfet 3.9e-3 pfet 2.2e-3}
    longest {source 1 unit 4 second 4}
}
