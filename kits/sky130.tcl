# SKY130 kit description

dict set kit name sky130
dict set kit pdk sky130A
dict set kit vdd 1.8
dict set kit finger_w 2.0

# device names
dict set kit devices nfet sky130_fd_pr__nfet_01v8
dict set kit devices pfet sky130_fd_pr__pfet_01v8
dict set kit devices mim sky130_fd_pr__cap_mim_m3_1
dict set kit devices rhigh sky130_fd_pr__res_high_po_0p35
dict set kit devices rxhigh sky130_fd_pr__res_xhigh_po_0p35

# xschem symbols
dict set kit symbols nfet sky130_fd_pr/nfet_01v8.sym
dict set kit symbols pfet sky130_fd_pr/pfet_01v8.sym
dict set kit symbols mim sky130_fd_pr/cap_mim_m3_1.sym
dict set kit symbols rhigh sky130_fd_pr/res_high_po_0p35.sym
dict set kit symbols rxhigh sky130_fd_pr/res_xhigh_po_0p35.sym
dict set kit xschemrc libs.tech/xschem/xschemrc

# models: combined library, one section per corner
dict set kit models lib libs.tech/combined/sky130.lib.spice
dict set kit models continuous libs.tech/combined/continuous
dict set kit models fixed_width libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice

# The continuous models are binned by width per finger; without wnflag=1
# ngspice picks the bin from the total width and some multi-finger
# devices fail their parameter check (negative vsat or pclm).
dict set kit spice_options {wnflag=1}

# corners: process temperature supply
dict set kit corners {
    tt_027 {process tt temp 27  vdd 1.8}
    ss_m40 {process ss temp -40 vdd 1.8}
    ss_027 {process ss temp 27  vdd 1.8}
    ss_125 {process ss temp 125 vdd 1.8}
    ff_m40 {process ff temp -40 vdd 1.8}
    ff_027 {process ff temp 27  vdd 1.8}
    ff_125 {process ff temp 125 vdd 1.8}
    sf_m40 {process sf temp -40 vdd 1.8}
    sf_027 {process sf temp 27  vdd 1.8}
    sf_125 {process sf temp 125 vdd 1.8}
    fs_m40 {process fs temp -40 vdd 1.8}
    fs_027 {process fs temp 27  vdd 1.8}
    fs_125 {process fs temp 125 vdd 1.8}
    tt_m40 {process tt temp -40 vdd 1.8}
    tt_125 {process tt temp 125 vdd 1.8}
}
dict set kit lengths {0.15 0.25 0.5 1 2 4 8 10}

# gm/ID tables: one 2 um finger per kind, length and VDS, from the
# combined library's corner section
dict set kit tables {
    family bsim4
    library {.lib pdk/libs.tech/combined/sky130.lib.spice @PROCESS@}
    options {wnflag=1}
    instance {w=@W@ l=@L@ nf=@NG@}
    transistor {m.%1$s.m%2$s}
    vds {0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.44}
    vgs_step 0.01
}

# passives at tt, 27 C, read off single-device ngspice runs
#   MIM: C = ca (W + dw) (L + dw)
#   poly: R = head + per_um * L, for the 0.35 um wide devices
dict set kit passives mim {ca 2e-15 dw 0.15 min_side 2.0}
dict set kit passives rhigh {width 0.35 head 963.0 per_um 995.0 min_length 0.5}
dict set kit passives rxhigh {width 0.35 head -210.0 per_um 7376.0 min_length 0.5}

# zantrim's own ngspice runs (checks): continuous models in include order,
# with the corner's process, res and cap in place of @PROCESS@, @RES@, @CAP@
dict set kit sim_params {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1}
dict set kit sim_models {
    libs.tech/combined/continuous/parameters_fet_@PROCESS@.spice
    libs.tech/combined/continuous/parameters_res_@RES@.spice
    libs.tech/combined/continuous/parameters_cap_@CAP@.spice
    libs.tech/combined/continuous/models_global.spice
    libs.tech/combined/continuous/models_fet.spice
    libs.tech/combined/continuous/models_resistors.spice
    libs.tech/combined/continuous/models_capacitors.spice
    libs.tech/combined/continuous/models_diodes.spice
    libs.tech/combined/continuous/models_bjt.spice
    libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
}
dict set kit sim_corners {
    tt      {process tt res nom  cap nom  temp 27  vdd 1.8}
    ss_hot  {process ss res high cap high temp 125 vdd 1.62}
    ff_cold {process ff res low  cap low  temp -40 vdd 1.98}
}

# Each MOS device is a subcircuit around one BSIM4 instance, which ngspice
# names m.<path of the call>.m<device>.
dict set kit sim_transistor {m.%1$s.m%2$s}

# Sizer constants. Drain capacitance per um of width from an AC run of a
# 20/0.5 device at tt (junction and overlap). Wiring from the extracted
# layout. Threshold mismatch per device from models_global.spice. The
# layout's rows hold current sources up to 1 um and DAC units up to 4 um
# long within the area row; longer ones are left to the redrawn layout.
# layout generator that zantrim size draws its candidates with
dict set kit layout {
    tool magic
    arguments {-dnull -noconsole -rcfile pdk/libs.tech/magic/sky130A.magicrc layout/sky130/ota.tcl}
}

# Gate-drain transcapacitance per um of width, from
# designs/sky130/sizing/gate_drain.sp (10 x 2 um at L 0.5, tt, 27 C, VDS
# 0.6 V): nfet 85.6 uA at gm/ID 13.0, 1.09 fF/um; pfet 2.13 uA at gm/ID
# 17.1, 0.62 fF/um.
# Body effect of the trim switches, whose sources sit on n1: threshold
# shift gamma (sqrt(phi + VSB) - sqrt(phi)), fitted at VSB 0.8 V to
# designs/sky130/sizing/body.sp (VGS at 1 uA 0.650 V at VSB 0, 0.763 V at
# VSB 0.8 V).
dict set kit sizer {
    drain_cap {nfet 0.57e-15 pfet 0.34e-15}
    body {gamma 0.305 phi 0.8}
    gate_drain {nfet 1.09e-15 pfet 0.62e-15}
    wiring {n1 0.12e-12 out 0.14e-12}
    mismatch {nfet 3.356e-3 pfet 5.856e-3}
    longest {source 1 unit 4 second 4}
}
