# The sizer's gain, UGF, noise and phase margin against ngspice on the
# schematic

namespace eval zantrim::predict {
    variable header corner,figure,value,unit

    # Figures compared at every corner of the specification and crossing.
    # The phase margin is the model's without the wiring allowance, as
    # the schematic has no wiring; the square law gives none.
    variable figures {
        gain  {column gain_db     unit dB      bench ac    measure gain_db square 1}
        ugf   {column ugf_mhz     unit MHz     bench ac    measure ugf_mhz square 1}
        noise {column noise_nv    unit nV/rtHz bench noise measure vn_nv   square 1}
        pm    {column pm_bare_deg unit deg     bench stb   measure pm_deg  square 0}
    }

    # a gain more than 3 dB off, a phase margin more than 2 deg off, or a
    # UGF or noise more than 20 % off, is a miss
    variable gain_limit_db 3.0
    variable pm_limit_deg 2.0
    variable ratio_limit 0.20

    # A figure exactly at a limit in its printed digits can land one
    # rounding step past it in binary (30.56 against 38.2 comes out
    # 0.20000000000000007 under a ratio of one). Such a case is inside.
    variable rounding 1e-9

    # devices of the square-law figures, by size key
    variable devices {M1 M3 M6 M7}

    # One fit point per kit, the same for both polarities. Its k' and
    # lambda serve every length, the 10 um loads included, so the
    # square-law column is a crude reference and judges nothing.
    variable fit_point {corner tt_027 length 0.5 vds 0.6 gm_id 10}

    variable gamma [expr {2.0 / 3.0}]
    variable boltzmann 1.380649e-23
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read the sizer's predictions: comment lines, the header, then
# corner,figure,value,unit with no corner and figure twice. Gives
# corner -> figure -> {value unit}.
proc zantrim::predict::read {path} {
    variable header
    variable number
    if {![file isfile $path]} {
        error "predictions file [zantrim::writer::display_path $path] does not exist"
    }
    set shown [zantrim::writer::display_path $path]
    set text [zantrim::writer::read_file $path]
    set predictions {}
    set first {}
    set found 0
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {[string index $line 0] eq "#"} continue
        if {!$found} {
            if {$line ne $header} {
                error "$shown, line $line_number: '$line' where the header '$header' should be"
            }
            set found 1
            continue
        }
        if {$line eq ""} {
            error "$shown, line $line_number is empty"
        }
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            error "$shown, line $line_number: [llength $fields] fields, not 4"
        }
        lassign $fields corner figure value unit
        if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
            error "$shown, line $line_number: '$corner' is not a corner name"
        }
        if {![regexp {^[a-z][a-z0-9_]*(\.[A-Za-z][A-Za-z0-9_]*)?$} $figure]} {
            error "$shown, line $line_number: '$figure' is not a figure name"
        }
        if {![regexp "^$number\$" $value]} {
            error "$shown, line $line_number: '$value' is not a number"
        }
        if {![regexp {^\S+$} $unit]} {
            error "$shown, line $line_number: '$unit' is not a unit"
        }
        if {[dict exists $first $corner $figure]} {
            error "$shown, line $line_number: $figure at $corner again (first at line [dict get $first $corner $figure])"
        }
        dict set first $corner $figure $line_number
        dict set predictions $corner $figure [list [expr {double($value)}] $unit]
    }
    if {!$found} {
        error "$shown has no header '$header'"
    }
    if {![dict size $predictions]} {
        error "$shown holds no predictions"
    }
    return $predictions
}

# One predicted value, in the unit given
proc zantrim::predict::value {predictions corner figure unit} {
    if {![dict exists $predictions $corner $figure]} {
        error "the predictions have no $figure at $corner"
    }
    lassign [dict get $predictions $corner $figure] value written
    if {$written ne $unit} {
        error "the predictions give $figure at $corner in $written, not $unit"
    }
    return $value
}

# Square-law k' (A/V2) and lambda (1/V) from one table point:
# k' = gm^2 / (2 (W/L) ID) = (gm/ID)^2 (ID/W) L / 2 and lambda = gds / ID
proc zantrim::predict::fit {gm_id id_w gm_gds length} {
    return [dict create \
        kprime [expr {$gm_id ** 2 * $id_w * $length / 2.0}] \
        lambda [expr {double($gm_id) / $gm_gds}]]
}

# Fit of one table at the fit point
proc zantrim::predict::fit_table {table} {
    variable fit_point
    set length [dict get $fit_point length]
    set vds [dict get $fit_point vds]
    set gm_id [dict get $fit_point gm_id]
    return [fit $gm_id \
        [zantrim::lookup::value $table id_w $length $vds $gm_id] \
        [zantrim::lookup::value $table gm_gds $length $vds $gm_id] \
        $length]
}

# Fits of both polarities from the kit's tables (build/KIT/tables by default)
proc zantrim::predict::fit_kit {kit_name {folder {}}} {
    variable fit_point
    set fits {}
    foreach kind {nfet pfet} {
        set table [zantrim::lookup::table $kit_name [dict get $fit_point corner] $kind $folder]
        dict set fits $kind [fit_table $table]
    }
    return $fits
}

# nfet or pfet, from the first topology instance with that size key
proc zantrim::predict::kind {key} {
    foreach instance [zantrim::topology::ota] {
        if {[dict get $instance size] eq $key && [dict get $instance kind] in {nfet pfet}} {
            return [dict get $instance kind]
        }
    }
    error "the topology has no transistor of size key $key"
}

# Square-law figures of the sizes at the given drain currents (A, by
# size key) and temperature (C). fits holds k' and lambda by polarity.
proc zantrim::predict::square_law {fits sizes currents temp} {
    variable devices
    variable gamma
    variable boltzmann
    foreach key $devices {
        if {![dict exists $currents $key]} {
            error "no current for $key"
        }
        set current [dict get $currents $key]
        if {$current <= 0} {
            error "the current of $key is not positive ($current A)"
        }
        set fit [dict get $fits [kind $key]]
        set device [dict get $sizes devices $key]

        # gm = sqrt(2 k' (W/L) ID), gds = lambda ID
        dict set gm $key [expr {sqrt(2 * [dict get $fit kprime] * [dict get $device W] / [dict get $device L] * $current)}]
        dict set gds $key [expr {[dict get $fit lambda] * $current}]
    }
    if {$temp <= -273.15} {
        error "a temperature of $temp C is below absolute zero"
    }
    lassign [lmap key {M1 M3 M6} {dict get $gm $key}] gm1 gm3 gm6
    lassign [lmap key {M1 M3 M6 M7} {dict get $gds $key}] gds1 gds3 gds6 gds7

    # gain = gm1/(gds1 + gds3) x gm6/(gds6 + gds7 + 1/Rcm)
    set gain [expr {$gm1 / ($gds1 + $gds3) * $gm6 / ($gds6 + $gds7 + 1.0 / [dict get $sizes rcm])}]

    # UGF = gm1 / (2 pi Cc)
    set ugf [expr {$gm1 / (2 * acos(-1) * [dict get $sizes cc])}]

    # vn = sqrt(2 x 4kT gamma / gm1 x (1 + gm3/gm1)), thermal only
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set noise [expr {sqrt(2 * 4 * $kt * $gamma / $gm1 * (1 + $gm3 / $gm1))}]

    return [dict create gm $gm gds $gds gain $gain \
        gain_db [expr {20 * log10($gain)}] ugf_mhz [expr {$ugf / 1e6}] noise_nv [expr {$noise * 1e9}]]
}

# How far a figure is off ngspice: dB for the gain, deg for the phase
# margin, the ratio less one for the others
proc zantrim::predict::error_of {figure value simulated} {
    if {$figure in {gain pm}} {
        return [expr {$value - $simulated}]
    }
    if {$simulated <= 0} {
        error "ngspice gives $figure = $simulated"
    }
    return [expr {double($value) / $simulated - 1}]
}

# ok or miss for the sizer's figure
proc zantrim::predict::verdict {figure predicted simulated} {
    variable gain_limit_db
    variable pm_limit_deg
    variable ratio_limit
    variable rounding
    set error [error_of $figure $predicted $simulated]
    switch -- $figure {
        gain {set limit $gain_limit_db}
        pm {set limit $pm_limit_deg}
        default {set limit $ratio_limit}
    }
    return [expr {abs($error) > $limit + $rounding ? "miss" : "ok"}]
}

# Drain currents in A by size key, from the id_ua rows of a corner
proc zantrim::predict::currents {predictions corner} {
    variable devices
    set currents {}
    foreach key $devices {
        dict set currents $key [expr {[value $predictions $corner id_ua.$key uA] * 1e-6}]
    }
    return $currents
}

# Rows of the comparison: corner, figure, predicted, square law, ngspice,
# the two errors and the verdict, corner by corner in the order given.
# simulated holds corner -> figure -> value. A figure without a square
# law has an empty square law and error.
proc zantrim::predict::compare {predictions square simulated corners} {
    variable figures
    set rows {}
    foreach corner $corners {
        dict for {figure spec} $figures {
            set predicted [value $predictions $corner [dict get $spec column] [dict get $spec unit]]
            if {![dict exists $simulated $corner $figure]} {
                error "no ngspice $figure at $corner"
            }
            set measured [dict get $simulated $corner $figure]
            set law ""
            set law_error ""
            if {[dict get $spec square]} {
                set law [dict get $square $corner [dict get $spec column]]
                set law_error [error_of $figure $law $measured]
            }
            lappend rows [dict create corner $corner figure $figure unit [dict get $spec unit] \
                predicted $predicted square $law ngspice $measured \
                predicted_error [error_of $figure $predicted $measured] \
                square_error $law_error verdict [verdict $figure $predicted $measured]]
        }
    }
    return $rows
}

# Error as printed: dB for the gain, deg for the phase margin, % for
# the others, and - for none
proc zantrim::predict::shown_error {figure error} {
    if {$error eq ""} {
        return -
    }
    switch -- $figure {
        gain {return [format "%+.2f dB" $error]}
        pm {return [format "%+.2f deg" $error]}
    }
    return [format "%+.1f %%" [expr {100 * $error}]]
}

# Pending row of a miss
proc zantrim::predict::miss_line {kit_name row} {
    dict with row {
        return [format "zantrim:predict:%s:%s:%s  predicted %.4g %s, ngspice %.4g %s (zantrim predict --kit %s)" \
            $kit_name $figure $corner $predicted $unit $ngspice $unit $kit_name]
    }
}

# Report of a result of run
proc zantrim::predict::report {result} {
    variable fit_point
    variable gain_limit_db
    variable pm_limit_deg
    variable ratio_limit
    dict with result {}
    set lines [list "prediction check of ota on $kit: $predictions_path against ngspice on $netlist_path"]
    lappend lines [format "square law fitted on the %s tables at L %g um, VDS %g V, gm/ID %g S/A:" \
        {*}[lmap key {corner length vds gm_id} {dict get $fit_point $key}]]
    dict for {kind fit} $fits {
        lappend lines [format "  %s  k' = %.1f uA/V2, lambda = %.4f 1/V" \
            $kind [expr {[dict get $fit kprime] * 1e6}] [dict get $fit lambda]]
    }
    lappend lines ""
    set format "%-15s %-6s %-8s %10s %11s %9s %15s %16s  %s"
    lappend lines [format $format corner figure unit predicted square-law ngspice \
        "predicted off" "square-law off" verdict]
    foreach row $rows {
        dict with row {
            set law -
            if {$square ne ""} {
                set law [format %.2f $square]
            }
            lappend lines [format $format $corner $figure $unit \
                [format %.2f $predicted] $law [format %.2f $ngspice] \
                [shown_error $figure $predicted_error] [shown_error $figure $square_error] $verdict]
        }
    }
    lappend lines "a miss is a gain more than [format %g $gain_limit_db] dB off ngspice,\
        a phase margin more than [format %g $pm_limit_deg] deg off,\
        or a UGF or noise more than [format %g [expr {100 * $ratio_limit}]] % off"
    if {[llength $unrun]} {
        lappend lines "rows of corners not run here: [join $unrun {, }]"
    }
    set misses [lmap row $rows {
        if {[dict get $row verdict] ne "miss"} continue
        miss_line $kit $row
    }]
    lappend lines ""
    if {[llength $misses]} {
        lappend lines {*}$misses
    } else {
        lappend lines "no misses"
    }
    return [join $lines \n]
}

# Corners compared: those of the specification, then the crossings.
# root holds signoff/ (the project by default).
proc zantrim::predict::corners {kit_name {root {}}} {
    set crossings [zantrim::spec::crossings $kit_name $root]
    foreach corner $crossings {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a crossing of $kit_name has no '$key'"
            }
        }
    }
    set corners [concat [dict get [zantrim::spec::limits $kit_name $root] corner] $crossings]
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            error "corner $name of $kit_name is given twice"
        }
        lappend names $name
    }
    return $corners
}

# The kit with those corners as its runs' corners, mapped as the sizer
# maps them
proc zantrim::predict::with_corners {kit corners} {
    set runs_corners {}
    foreach corner $corners {
        dict set runs_corners [dict get $corner name] [zantrim::sim::from_spec $corner]
    }
    dict set kit sim_corners $runs_corners
    return $kit
}

# Benches of the figures, in the order of the figures
proc zantrim::predict::benches {} {
    variable figures
    set benches {}
    dict for {figure spec} $figures {
        if {[dict get $spec bench] ni $benches} {
            lappend benches [dict get $spec bench]
        }
    }
    return $benches
}

# The schematic netlist and the benches in build; a missing one fails
proc zantrim::predict::views {kit_name build {hint {}}} {
    if {$hint eq ""} {
        set hint "make views KIT=$kit_name"
    }
    set paths [list [file join $build ota.spice]]
    foreach bench [benches] {
        lappend paths [file join $build bench $bench.sp]
    }
    foreach path $paths {
        if {![file isfile $path]} {
            error "[zantrim::writer::display_path $path] does not exist ($hint)"
        }
    }
    return $paths
}

# ngspice figures of the schematic in build at one corner, figure ->
# value, from one run per bench in runs/BENCH_CORNER. names picks some
# of the figures (all by default), and only their benches run.
proc zantrim::predict::simulate {kit build corner runs {names {}}} {
    variable figures
    if {![llength $names]} {
        set names [dict keys $figures]
    }
    foreach figure $names {
        if {![dict exists $figures $figure]} {
            error "no figure $figure (known: [join [dict keys $figures] {, }])"
        }
    }
    set netlist [lindex [views [dict get $kit name] $build] 0]
    set simulated {}
    foreach bench [benches] {
        set wanted [dict create]
        foreach figure $names {
            if {[dict get $figures $figure bench] eq $bench} {
                dict set wanted $figure [dict get $figures $figure measure]
            }
        }
        if {![dict size $wanted]} continue
        set measured [zantrim::sim::run $kit [file join $build bench $bench.sp] $netlist $corner \
            ${bench}_$corner [dict values $wanted] $runs]
        dict for {figure name} $wanted {
            dict set simulated $figure [dict get $measured $name]
        }
    }
    return $simulated
}

# Read, fit, run the benches and compare. build holds the tables
# (build/KIT by default), views the netlist and the benches (build),
# runs the run folders (build/runs/predict), predicted the sizer's file
# (build/predicted.csv), sizes_path the sizes of the square law
# (designs/KIT/ota.sizes.tcl), which must be those of the views, and
# root the specification and crossings (the project).
proc zantrim::predict::run {kit_name {runs {}} {predicted {}} {build {}} {views {}} {sizes_path {}} {root {}}} {
    variable figures
    set kit [zantrim::kit::load $kit_name]
    set entries [corners $kit_name $root]
    set corners [lmap corner $entries {dict get $corner name}]
    set kit [with_corners $kit $entries]
    if {$build eq ""} {
        set build [file join $zantrim::root build $kit_name]
    }
    set hint "make views KIT=$kit_name"
    if {$views eq ""} {
        set views $build
    } else {
        set hint "zantrim write --kit $kit_name --out [zantrim::writer::display_path $views]"
    }
    if {$sizes_path eq ""} {
        set sizes_path [file join $zantrim::root designs $kit_name ota.sizes.tcl]
    }
    if {$runs eq ""} {
        set runs [file join $build runs predict]
    }
    if {$predicted eq ""} {
        set predicted [file join $build predicted.csv]
    }

    # every prediction needed, before anything else
    set predictions [read $predicted]
    foreach corner $corners {
        dict for {figure spec} $figures {
            value $predictions $corner [dict get $spec column] [dict get $spec unit]
        }
        value $predictions $corner temp_c C
        currents $predictions $corner
    }
    set netlist [lindex [views $kit_name $views $hint] 0]

    # square-law figures
    set sizes [zantrim::sizes::read $sizes_path]
    if {[dict get $sizes kit] ne $kit_name} {
        error "[zantrim::writer::display_path $sizes_path] is for kit '[dict get $sizes kit]', not '$kit_name'"
    }
    set fits [fit_kit $kit_name [file join $build tables]]
    set square {}
    foreach corner $corners {
        set temp [value $predictions $corner temp_c C]
        if {[catch {square_law $fits $sizes [currents $predictions $corner] $temp} law]} {
            error "square law at $corner: $law"
        }
        dict set square $corner $law
    }
    set unrun [lsort [lmap corner [dict keys $predictions] {
        if {$corner in $corners} continue
        set corner
    }]]

    set simulated {}
    foreach corner $corners {
        dict set simulated $corner [simulate $kit $views $corner $runs]
    }

    return [dict create kit $kit_name fits $fits unrun $unrun \
        predictions_path [zantrim::writer::display_path $predicted] \
        netlist_path [zantrim::writer::display_path $netlist] \
        rows [compare $predictions $square $simulated $corners]]
}
