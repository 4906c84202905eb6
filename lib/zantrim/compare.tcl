# Second opinions on the benches' cm_pm_deg and vn_nv

namespace eval zantrim::compare {
    # We allow 5 deg, because the second-order fit of the step reads 3.5 deg
    # under the probe at tt, while a probe that saw twice or half the loop
    # gain would read 7 to 10 deg off the step and a reversed probe about 180.
    variable pm_limit_deg 5.0

    # change of the output common mode over the step's last microsecond,
    # in percent of the step
    variable drift_limit_pct 0.1

    # We allow a factor of 1.2 either way. The estimate sits 9 % under the
    # bench at tt, mostly because the model gives the loads more thermal
    # noise than gamma 2/3, and a power doubled or halved (sqrt 2 in vn, as
    # when the two devices of a pair are counted as one) leaves the band.
    variable noise_factor 1.2

    variable noise_hz 100e3

    # Long-channel gamma. The kit's model gives about 0.6 for the 0.5 um
    # pair and about 2 for the 10 um loads, so the loads' thermal part is
    # where the estimate is rough.
    variable gamma [expr {2.0 / 3.0}]
    variable boltzmann 1.380649e-23

    # input pair device and its load, and how far the single-device run
    # may stray from the current the op bench gives that device
    variable devices {pair M1 load M3}
    variable current_limit 0.01
}

proc zantrim::compare::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}

# Damping of a second-order step response from its overshoot in percent
proc zantrim::compare::zeta {overshoot_pct} {
    if {$overshoot_pct <= 0} {
        error "the step shows no overshoot, so it bounds the margin only from below (76.3 deg)"
    }
    if {$overshoot_pct >= 100} {
        error "an overshoot of $overshoot_pct % is no second-order response"
    }
    set decrement [expr {-log($overshoot_pct / 100.0)}]
    return [expr {$decrement / sqrt(acos(-1) ** 2 + $decrement ** 2)}]
}

# Phase margin in degrees of the unity-feedback loop of that damping
proc zantrim::compare::phase_margin {zeta} {
    set crossing [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    return [expr {atan(2 * $zeta / $crossing) * 180 / acos(-1)}]
}

# Step figures (step_mv, overshoot_pct, drift_pct) against the stb
# bench's cm_pm_deg
proc zantrim::compare::cm_step {step stb} {
    variable pm_limit_deg
    variable drift_limit_pct
    set overshoot [figure $step overshoot_pct]
    set drift [figure $step drift_pct]
    set probe [figure $stb cm_pm_deg]
    set zeta [zeta $overshoot]
    set margin [phase_margin $zeta]
    set difference [expr {$margin - $probe}]

    set failures {}
    if {abs($drift) > $drift_limit_pct} {
        lappend failures "the step has not settled (drift $drift %, limit $drift_limit_pct %)"
    }
    if {abs($difference) > $pm_limit_deg} {
        lappend failures "the margins differ by [format %.2f $difference] deg (limit $pm_limit_deg deg)"
    }
    return [dict create \
        step_mv [figure $step step_mv] overshoot_pct $overshoot drift_pct $drift \
        zeta $zeta step_pm_deg $margin cm_pm_deg $probe difference_deg $difference \
        failures $failures]
}

# Gate-referred noise of one device in V^2/Hz. The op figures give gm
# and id in the amplifier, the single-device run gives the drain current
# noise (A/rtHz) of the model's flicker and thermal sources and its own id.
proc zantrim::compare::device_noise {role op device temp} {
    variable gamma
    variable boltzmann
    variable current_limit
    set gm [figure $op ${role}_gm]
    set id [figure $op ${role}_id]
    set alone [figure $device id]
    if {$id <= 0 || abs($alone / $id - 1) > $current_limit} {
        error "the $role device alone carries [format %.4g [expr {$alone * 1e6}]] uA, the amplifier [format %.4g [expr {$id * 1e6}]] uA"
    }
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    return [dict create \
        gm $gm id $id vgs [figure $op ${role}_vgs] vds [figure $op ${role}_vds] \
        thermal [expr {4 * $kt * $gamma / $gm}] \
        flicker [expr {[figure $device flicker] ** 2 / $gm ** 2}] \
        gamma_model [expr {[figure $device thermal] ** 2 / (4 * $kt * [figure $device gm])}]]
}

# Input-referred differential noise from the pair device and its load:
# vn^2 = 2 (S1 + (gm3 / gm1)^2 S3)
proc zantrim::compare::noise_estimate {op pair load temp} {
    set pair [device_noise pair $op $pair $temp]
    set load [device_noise load $op $load $temp]
    set ratio [expr {[dict get $load gm] / [dict get $pair gm]}]
    set pair_v2 [expr {2 * ([dict get $pair thermal] + [dict get $pair flicker])}]
    set loads_v2 [expr {2 * $ratio ** 2 * ([dict get $load thermal] + [dict get $load flicker])}]
    return [dict create pair $pair load $load gm_ratio $ratio \
        pair_nv [expr {sqrt($pair_v2) * 1e9}] loads_nv [expr {sqrt($loads_v2) * 1e9}] \
        vn_nv [expr {sqrt($pair_v2 + $loads_v2) * 1e9}]]
}

# Hand estimate against the noise bench's vn_nv
proc zantrim::compare::noise {estimate bench} {
    variable noise_factor
    set hand [dict get $estimate vn_nv]
    set measured [figure $bench vn_nv]
    if {$measured <= 0} {
        error "the noise bench gives vn_nv = $measured"
    }
    set ratio [expr {$hand / $measured}]
    set failures {}
    if {$ratio > $noise_factor || $ratio < 1.0 / $noise_factor} {
        lappend failures "the estimate is [format %.3f $ratio] times the bench (limit a factor of $noise_factor)"
    }
    return [dict merge $estimate [dict create bench_nv $measured ratio $ratio failures $failures]]
}

# Fields of the check templates: ngspice names of the pair device and load
proc zantrim::compare::fields {kit} {
    variable devices
    return [list \
        PAIR_DEVICE [zantrim::sim::transistor $kit xdut [dict get $devices pair]] \
        LOAD_DEVICE [zantrim::sim::transistor $kit xdut [dict get $devices load]]]
}

# Deck of one device of the netlist alone, at the magnitudes vgs and vds,
# source and bulk grounded. The drain current flows through vsense, and
# hsense turns it into a voltage at 1 V/A for the noise analysis.
proc zantrim::compare::device_deck {kit netlist_text instance vgs vds} {
    variable noise_hz
    set kind [zantrim::sim::kind $instance]
    if {$kind ni {nfet pfet}} {
        error "$instance is no transistor of the topology"
    }
    set record {}
    foreach candidate [lindex [zantrim::spice::parse $netlist_text] 1] {
        if {[dict get $candidate card] eq "instance" && [string equal -nocase [dict get $candidate name] X$instance]} {
            set record $candidate
        }
    }
    if {$record eq ""} {
        error "the netlist has no X$instance"
    }
    if {[llength [dict get $record nodes]] != 4} {
        error "X$instance in the netlist has [llength [dict get $record nodes]] nodes, not 4"
    }
    set model [dict get $record model]
    set parameters [lrange [dict get $record words] 6 end]
    set sign [expr {$kind eq "pfet" ? -1 : 1}]
    set transistor [string tolower [format [dict get $kit sim_transistor] xdevice $model]]

    set lines [list \
        "* noise of X$instance alone on [dict get $kit name], written by zantrim check noise" \
        "vgate gate 0 dc [format %.6g [expr {$sign * $vgs}]] ac 1" \
        "vdrain supply 0 dc [format %.6g [expr {$sign * $vds}]]" \
        "vsense supply drain dc 0" \
        "xdevice drain gate 0 0 $model [join $parameters]" \
        "hsense sense 0 vsense 1" \
        "" \
        ".control" \
        "op" \
        "let id = abs(@$transistor\[id\])" \
        "let gm = @$transistor\[gm\]" \
        {echo "id = $&id"} \
        {echo "gm = $&gm"} \
        "noise v(sense) vgate dec 1 $noise_hz $noise_hz 1" \
        "let flicker = \"onoise.$transistor.1overf\"" \
        "let thermal = \"onoise.$transistor.id\"" \
        {echo "flicker = $&flicker"} \
        {echo "thermal = $&thermal"} \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Decks of the committed views and the schematic netlist of a kit
proc zantrim::compare::views {kit_name} {
    return [file join $zantrim::root designs $kit_name]
}

# Step and stb runs at a corner; runs is the folder of the run folders
# (build/KIT/runs when empty)
proc zantrim::compare::run_cm_step {kit_name corner {runs {}}} {
    set kit [zantrim::kit::load $kit_name]
    set views [views $kit_name]
    set netlist [file join $views ota.spice]
    set step [zantrim::sim::run $kit [file join $views checks cm_step.sp] $netlist $corner \
        cm_step_$corner {step_mv overshoot_pct drift_pct} $runs]
    set stb [zantrim::sim::run $kit [file join $views bench stb.sp] $netlist $corner \
        stb_$corner {cm_pm_deg} $runs]
    return [cm_step $step $stb]
}

# Op, single-device and noise bench runs at a corner
proc zantrim::compare::run_noise {kit_name corner {runs {}}} {
    variable devices
    set kit [zantrim::kit::load $kit_name]
    set views [views $kit_name]
    set netlist [file join $views ota.spice]
    set names {}
    foreach role {pair load} {
        foreach quantity {gm id vgs vds} {
            lappend names ${role}_$quantity
        }
    }
    set op [zantrim::sim::run $kit [file join $views checks op_show.sp] $netlist $corner \
        op_show_$corner $names $runs]

    # single-device decks, written next to their runs
    if {$runs eq ""} {
        set runs [file join $zantrim::root build $kit_name runs]
    }
    set scratch [file join $runs device_decks_$corner]
    file mkdir $scratch
    set netlist_text [zantrim::writer::read_file $netlist]
    set alone {}
    foreach role {pair load} {
        set instance [dict get $devices $role]
        set deck [file join $scratch [string tolower $instance].sp]
        zantrim::writer::write_file $deck [device_deck $kit $netlist_text $instance \
            [dict get $op ${role}_vgs] [dict get $op ${role}_vds]]
        dict set alone $role [zantrim::sim::run $kit $deck $netlist $corner \
            device_[string tolower $instance]_$corner {id gm flicker thermal} $runs]
    }

    set bench [zantrim::sim::run $kit [file join $views bench noise.sp] $netlist $corner \
        noise_$corner {vn_nv} $runs]
    set temp [dict get [zantrim::sim::corner $kit $corner] temp]
    return [noise [noise_estimate $op [dict get $alone pair] [dict get $alone load] $temp] $bench]
}

# Report lines of a result, ending PASS or FAIL
proc zantrim::compare::verdict {lines failures} {
    foreach failure $failures {
        lappend lines "  $failure"
    }
    lappend lines [expr {[llength $failures] ? "FAIL" : "PASS"}]
    return $lines
}

proc zantrim::compare::report_cm_step {result corner} {
    variable pm_limit_deg
    set lines [list "cm-step at $corner"]
    foreach {label key format unit} {
        "output common-mode step" step_mv %.3f mV
        "overshoot" overshoot_pct %.3f %
        "drift over the last us" drift_pct %.4f %
        "damping" zeta %.3f {}
        "margin from the step" step_pm_deg %.2f deg
        "cm_pm_deg of the stb bench" cm_pm_deg %.2f deg
        "difference" difference_deg %.2f deg
    } {
        lappend lines [string trimright [format "  %-28s %9s %s" $label [format $format [dict get $result $key]] $unit]]
    }
    lappend lines [format "  %-28s %9s %s" "limit" [format %.1f $pm_limit_deg] deg]
    return [join [verdict $lines [dict get $result failures]] \n]
}

proc zantrim::compare::report_noise {result corner} {
    variable noise_factor
    variable noise_hz
    variable devices
    set lines [list "noise at $corner, [format %g [expr {$noise_hz / 1e3}]] kHz"]
    lappend lines [format "  %-10s %8s %8s %8s %8s %8s %8s %6s" \
        device "gm (uS)" "id (uA)" "vgs (V)" "vds (V)" thermal flicker gamma]
    foreach role {pair load} {
        set device [dict get $result $role]
        lappend lines [format "  %-10s %8.1f %8.2f %8.3f %8.3f %8.2f %8.2f %6.2f" \
            "$role (X[dict get $devices $role])" \
            [expr {[dict get $device gm] * 1e6}] [expr {[dict get $device id] * 1e6}] \
            [dict get $device vgs] [dict get $device vds] \
            [expr {sqrt([dict get $device thermal]) * 1e9}] \
            [expr {sqrt([dict get $device flicker]) * 1e9}] [dict get $device gamma_model]]
    }
    lappend lines "  thermal (gamma 2/3) and flicker gate-referred in nV/rtHz, gamma of the model's thermal noise"
    foreach {label key format unit} {
        "gm3/gm1" gm_ratio %.3f {}
        "pair, both devices" pair_nv %.2f nV/rtHz
        "loads, both devices" loads_nv %.2f nV/rtHz
        "estimate" vn_nv %.2f nV/rtHz
        "vn_nv of the noise bench" bench_nv %.2f nV/rtHz
        "estimate / bench" ratio %.3f {}
    } {
        lappend lines [string trimright [format "  %-28s %9s %s" $label [format $format [dict get $result $key]] $unit]]
    }
    lappend lines [format "  %-28s %9.3f to %.3f" "limit" [expr {1.0 / $noise_factor}] $noise_factor]
    return [join [verdict $lines [dict get $result failures]] \n]
}
