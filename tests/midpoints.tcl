#!/usr/bin/env tclsh
# Lookup between stored VDS values against single-finger sweeps at tt_027 (make midpoints)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require zantrim
package require cmdline

namespace eval midpoints {
    variable corner tt_027
    variable targets {4 6 8 10 12 14 16 18 20 22}
    variable lowest 0.1
    variable step 0.001
    variable limit 0.05
    variable columns {gm_gds id_w vgs ft vdsat vn_thermal vn_flicker}
}

# Midpoints between neighbouring stored VDS values, from the lowest up
proc midpoints::drains {kit} {
    variable lowest
    set grid [lsort -real [dict get $kit tables vds]]
    set values {}
    foreach below [lrange $grid 0 end-1] above [lrange $grid 1 end] {
        if {$below >= $lowest - 1e-9} {
            lappend values [format %.6g [expr {($below + $above) / 2.0}]]
        }
    }
    return $values
}

# Every kind, length and midpoint, one finger each
proc midpoints::fingers {kit} {
    set fingers {}
    foreach kind $zantrim::tables::kinds {
        foreach length [dict get $kit lengths] {
            foreach vds [drains $kit] {
                lappend fingers [list $kind $length $vds]
            }
        }
    }
    return $fingers
}

proc midpoints::model_lines {kit} {
    variable corner
    set settings [dict get $kit corners $corner]
    return [list {*}[zantrim::tables::models $kit [dict get $settings process]] ".temp [dict get $settings temp]"]
}

# Fine VGS sweep of every finger at its midpoint VDS: id, gm and gds
proc midpoints::sweep {kit fingers folder} {
    variable step
    set names [dict get $zantrim::tables::families [dict get $kit tables family]]
    set lines [list "* [dict get $kit name] single fingers at VDS midpoints, written by tests/midpoints.tcl"]
    lappend lines {*}[model_lines $kit] "vgate gn 0 dc 0" "egate gp 0 gn 0 -1"
    set prints {}
    foreach finger $fingers index [zantrim::tables::range [llength $fingers]] {
        lassign $finger kind length vds
        set sign [expr {$kind eq "pfet" ? -1 : 1}]
        set letter [string index $kind 0]
        set device [zantrim::tables::transistor $kit xfinger$index $kind]
        lappend lines "vdrain$index drain$index 0 dc [expr {$sign * $vds}]" \
            "xfinger$index drain$index g$letter 0 0 [dict get $kit devices $kind] [zantrim::tables::parameters $kit $length]"
        foreach quantity {id gm gds} {
            lappend prints "echo sweep $index $quantity \$&@$device\[[dict get $names $quantity]\]"
        }
    }
    lappend lines .control
    foreach line $prints {
        lappend lines "save [lindex [regexp -inline {@\S+} $line] 0]"
    }
    lappend lines "save v(gn)" "dc vgate 0 [dict get $kit vdd] $step" {echo vgs $&v(gn)} {*}$prints \
        "echo tables done" .endc .end
    set text [zantrim::tables::run_deck $kit $folder "[join $lines \n]\n"]

    set sweeps {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            vgs {set vgs [zantrim::tables::numbers [lrange $words 1 end] 0]}
            sweep {dict set sweeps [lindex $words 1] [lindex $words 2] [zantrim::tables::numbers [lrange $words 3 end] 0]}
        }
    }
    set count [expr {int(round([dict get $kit vdd] / $step)) + 1}]
    if {![info exists vgs] || [llength $vgs] != $count} {
        error "the sweep has no VGS list of $count points"
    }
    foreach index [zantrim::tables::range [llength $fingers]] {
        foreach quantity {id gm gds} {
            if {![dict exists $sweeps $index $quantity] || [llength [dict get $sweeps $index $quantity]] != $count} {
                error "finger $index has no $quantity sweep of $count points"
            }
        }
    }
    return [list $vgs $sweeps]
}

# A sweep read at a gm/ID: walking down from the highest VGS, the first
# pair of neighbouring points that holds it, linear between them. Gives
# vgs, gm_gds and id_w, or nothing when the sweep does not reach it.
proc midpoints::read_at {kit vgs sweep target} {
    set ids [lmap value [dict get $sweep id] {expr {abs($value)}}]
    set gms [dict get $sweep gm]
    set gdss [dict get $sweep gds]
    for {set point [expr {[llength $vgs] - 1}]} {$point > 0} {incr point -1} {
        set below [expr {$point - 1}]
        if {[lindex $ids $below] <= 0 || [lindex $gms $below] <= 0 || [lindex $gdss $below] <= 0} {
            return {}
        }
        set upper [expr {[lindex $gms $point] / [lindex $ids $point]}]
        set lower [expr {[lindex $gms $below] / [lindex $ids $below]}]
        if {$target >= min($upper, $lower) && $target <= max($upper, $lower)} {
            set weight [expr {$upper == $lower ? 0.0 : ($target - $upper) / ($lower - $upper)}]
            set result {}
            foreach {name value_upper value_lower} [list \
                    vgs [lindex $vgs $point] [lindex $vgs $below] \
                    gm_gds [expr {[lindex $gms $point] / [lindex $gdss $point]}] [expr {[lindex $gms $below] / [lindex $gdss $below]}] \
                    id_w [lindex $ids $point] [lindex $ids $below]] {
                dict set result $name [expr {$value_upper + $weight * ($value_lower - $value_upper)}]
            }
            dict set result id_w [expr {[dict get $result id_w] / [dict get $kit finger_w]}]
            return $result
        }
    }
    return {}
}

# fT, VDSAT, noise and gm/ID of every point from an operating point, an
# AC run and for BSIM4 a noise analysis at its VGS. Each finger has a
# sense source at its gate and one in its drain, and one run steps
# through the gm/ID targets, because a deck of one finger per point takes
# minutes to set up.
proc midpoints::operating {kit fingers points folder} {
    variable targets
    set family [dict get $kit tables family]
    set noise_hz $zantrim::tables::noise_hz
    set cgg_hz $zantrim::tables::cgg_hz
    set lines [list "* [dict get $kit name] single fingers at VDS midpoints and gm/ID targets, written by tests/midpoints.tcl"]
    lappend lines {*}[model_lines $kit]
    set names [dict get $zantrim::tables::families $family]
    set prints {}
    set noises {}
    set capacitances {}
    foreach finger $fingers index [zantrim::tables::range [llength $fingers]] {
        lassign $finger kind length vds
        set sign [expr {$kind eq "pfet" ? -1 : 1}]
        set device [zantrim::tables::transistor $kit xfinger$index $kind]
        set previous [expr {$index > 1 ? "sense[expr {$index - 1}]" : 0}]
        lappend lines "vgate$index input$index 0 dc 0 ac 1" \
            "vsense$index input$index gate$index dc 0" \
            "vdrain$index supply$index 0 dc [expr {$sign * $vds}]" \
            "vdsense$index supply$index drain$index dc 0" \
            "hsense$index sense$index $previous vdsense$index 1" \
            "xfinger$index drain$index gate$index 0 0 [dict get $kit devices $kind] [zantrim::tables::parameters $kit $length]"
        dict for {quantity parameter} $names {
            lappend prints "echo point @TARGET@ $index $quantity \$&@$device\[$parameter\]"
        }
        lappend noises "echo point @TARGET@ $index thermal \$&onoise.$device.id" \
            "echo point @TARGET@ $index flicker \$&onoise.$device.1overf"
        lappend capacitances "let cgg = imag(vsense$index#branch) / (2 * pi * $cgg_hz)" \
            "echo point @TARGET@ $index cgg \$&cgg"
    }
    lappend lines .control
    foreach target $targets {
        foreach point $points {
            if {[dict get $point target] != $target} {
                continue
            }
            set index [lsearch -exact $fingers [dict get $point finger]]
            set sign [expr {[lindex $fingers $index 0] eq "pfet" ? -1 : 1}]
            lappend lines "alter vgate[expr {$index + 1}] dc = [format %.6f [expr {$sign * [dict get $point reference vgs]}]]"
        }
        set map [list @TARGET@ $target]
        lappend lines op {*}[string map $map $prints] "destroy all"
        if {$family eq "bsim4"} {
            lappend lines "noise v(sense[llength $fingers]) vgate1 lin 1 $noise_hz $noise_hz 1" \
                {*}[string map $map $noises] "destroy all"
        }
        foreach index [zantrim::tables::range [llength $fingers]] {
            lappend lines "save vsense$index#branch"
        }
        lappend lines "ac lin 1 $cgg_hz $cgg_hz" {*}[string map $map $capacitances] \
            "destroy all" "delete all"
    }
    lappend lines "echo tables done" .endc .end
    set text [zantrim::tables::run_deck $kit $folder "[join $lines \n]\n"]

    set values {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "point" && [llength $words] == 5} {
            dict set values [lrange $words 1 2] [lindex $words 3] [lindex [zantrim::tables::numbers [lrange $words 4 4] 0] 0]
        }
    }
    set wanted [list {*}[dict keys $names] cgg {*}[expr {$family eq "bsim4" ? {thermal flicker} : {}}]]
    set result {}
    foreach point $points {
        set key [list [dict get $point target] [expr {[lsearch -exact $fingers [dict get $point finger]] + 1}]]
        foreach quantity $wanted {
            if {![dict exists $values $key $quantity]} {
                error "point [join $key { }] has no $quantity (log [zantrim::writer::display_path [file join $folder run.log]])"
            }
        }
        set op [dict get $values $key]
        set gm [dict get $op gm]
        if {$family eq "psp103"} {
            dict set op thermal [expr {sqrt([dict get $op sid])}]
            dict set op flicker [expr {sqrt([dict get $op sfl] / pow($noise_hz, [dict get $op ef]))}]
        }
        dict set point reference gm_id [expr {$gm / abs([dict get $op id])}]
        dict set point reference ft [expr {$gm / (2 * acos(-1) * [dict get $op cgg])}]
        dict set point reference vdsat [expr {abs([dict get $op vdsat])}]
        dict set point reference vn_thermal [expr {[dict get $op thermal] / $gm}]
        dict set point reference vn_flicker [expr {[dict get $op flicker] / $gm}]
        lappend result $point
    }
    return $result
}

# Reference points of a kit: each finger at each gm/ID it reaches
proc midpoints::references {kit folder} {
    variable targets
    set fingers [fingers $kit]
    lassign [sweep $kit $fingers [file join $folder sweep]] vgs sweeps
    set points {}
    set missed {}
    foreach finger $fingers index [zantrim::tables::range [llength $fingers]] {
        foreach target $targets {
            set reference [read_at $kit $vgs [dict get $sweeps $index] $target]
            if {![dict size $reference]} {
                lappend missed [list {*}$finger $target]
                continue
            }
            lappend points [dict create finger $finger target $target reference $reference]
        }
    }
    return [list [operating $kit $fingers $points [file join $folder operating]] $missed]
}

# Lookup at every reference point; a point the lookup cannot read is
# counted apart
proc midpoints::judge {kit points tables} {
    variable corner
    variable columns
    set judged {}
    set unread {}
    foreach point $points {
        lassign [dict get $point finger] kind length vds
        set table [zantrim::lookup::table [dict get $kit name] $corner $kind $tables]
        set looked {}
        if {[catch {
            foreach column $columns {
                dict set looked $column [zantrim::lookup::value $table $column $length $vds [dict get $point target]]
            }
        } message]} {
            lappend unread [list {*}[dict get $point finger] [dict get $point target] $message]
            continue
        }
        dict set point lookup $looked
        foreach column $columns {
            dict set point error $column [expr {[dict get $looked $column] / [dict get $point reference $column] - 1}]
        }
        lappend judged $point
    }
    return [list $judged $unread]
}

proc midpoints::describe {point column} {
    lassign [dict get $point finger] kind length vds
    return [format "%s L %s, VDS %s, gm/ID %s: lookup %.4g, reference %.4g (%+.1f %%)" $kind $length $vds \
        [dict get $point target] [dict get $point lookup $column] [dict get $point reference $column] \
        [expr {100 * [dict get $point error $column]}]]
}

# Report of one kit: per column the count over the limit, the worst and
# every point over the limit, then the points left out. Returns the
# report and the count of points over the limit.
proc midpoints::report {kit judged unread missed} {
    variable columns
    variable limit
    if {![llength $judged]} {
        error "[dict get $kit name]: no point could be judged"
    }
    set lines [list "[dict get $kit name]: [llength $judged] points at [llength [drains $kit]] VDS midpoints,\
        [llength $unread] outside a lookup range, [llength $missed] not reached by the reference sweep"]
    set drift [tcl::mathfunc::max {*}[lmap point $judged {
        expr {abs([dict get $point reference gm_id] / [dict get $point target] - 1)}
    }]]
    lappend lines [format "  reference gm/ID at the VGS read off the sweep: within %.3f %% of the target" [expr {100 * $drift}]]
    set total 0
    foreach column $columns {
        set sorted [lsort -decreasing -command [list apply {{column first second} {
            expr {abs([dict get $first error $column]) < abs([dict get $second error $column]) ? -1 : 1}
        }} $column] $judged]
        set over [lmap point $sorted {expr {abs([dict get $point error $column]) > $limit ? $point : [continue]}}]
        lappend lines [format "  %-10s %3d over %.0f %%, worst %s" $column [llength $over] [expr {100 * $limit}] \
            [describe [lindex $sorted 0] $column]]
        foreach point $over {
            lappend lines "    [describe $point $column]"
        }
        if {[llength $over] && [llength $over] < [llength $sorted]} {
            lappend lines "    worst within [format %.0f [expr {100 * $limit}]] %: [describe [lindex $sorted [llength $over]] $column]"
        }
        incr total [llength $over]
    }
    foreach point $unread {
        lappend lines "  outside a lookup range: [lrange $point 0 3] ([lindex $point 4])"
    }
    foreach point $missed {
        lappend lines "  not reached by the reference sweep: $point"
    }
    return [list [join $lines \n] $total]
}

proc midpoints::write_csv {path judged} {
    variable columns
    set lines [list "# VDS midpoints against single-finger sweeps, written by tests/midpoints.tcl"]
    set header {kind l vds gm_id}
    foreach column $columns {
        lappend header ${column}_lookup ${column}_reference
    }
    lappend lines [join $header ,]
    foreach point $judged {
        set row [list {*}[dict get $point finger] [dict get $point target]]
        foreach column $columns {
            lappend row [format %.6g [dict get $point lookup $column]] [format %.6g [dict get $point reference $column]]
        }
        lappend lines [join $row ,]
    }
    zantrim::writer::write_file $path "[join $lines \n]\n"
}

# Build tt_027 of a kit into out, run the references and judge the lookup
proc midpoints::study {kit_name out} {
    variable corner
    set kit [zantrim::kit::load $kit_name]
    set folder [file join $out $kit_name]
    zantrim::tables::build $kit_name -corner $corner -jobs 1 -out $folder
    lassign [references $kit [file join $folder runs]] points missed
    lassign [judge $kit $points [file join $folder tables]] judged unread
    write_csv [file join $folder midpoints.csv] $judged
    return [report $kit $judged $unread $missed]
}

# The study exits with 1 while any point is over the limit.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options {
        {kit.arg {sky130 sg13g2} "kits"}
        {out.arg build/midpoints "folder of the runs and results"}
    }
    if {[catch {cmdline::getoptions argv $options} values]} {
        puts stderr $values
        exit 2
    }
    set out [file normalize [file join $root [dict get $values out]]]
    set over 0
    foreach kit_name [dict get $values kit] {
        lassign [midpoints::study $kit_name $out] text count
        puts $text
        incr over $count
    }
    puts "midpoints: $over column values over [format %.0f [expr {100 * $midpoints::limit}]] %"
    exit [expr {$over > 0}]
}
