# gm/ID tables of the kit's transistors

namespace eval zantrim::tables {
    variable kinds {nfet pfet}
    variable columns {l vds vgs id_w gm_id gm_gds ft vdsat vn_thermal vn_flicker}
    variable units {
        l um vds V vgs V id_w A/um gm_id S/A gm_gds 1 ft Hz vdsat V
        vn_thermal V/rtHz vn_flicker V/rtHz
    }
    variable noise_hz 100e3

    # Cgg comes from an AC run at the gate, which sees the overlap
    # capacitance that the models' operating-point cgg leaves out. At
    # 1 MHz the gate resistance and the gate leakage add nothing visible.
    variable cgg_hz 1e6
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable settings_keys {family library instance transistor vds vgs_step}

    # Each noise analysis makes and frees a few thousand vectors, and
    # glibc hands that memory back to the system every time, which costs
    # the SKY130 runs about a sixth of their CPU time in page faults. These
    # keep it in the process.
    variable malloc {MALLOC_TRIM_THRESHOLD_ 1073741824 MALLOC_TOP_PAD_ 268435456 MALLOC_MMAP_THRESHOLD_ 1073741824}

    # Operating-point names of each model family. BSIM4 gives its noise
    # only through a noise analysis. PSP103 reports the drain current noise
    # at op: sid (white) and sfl (flicker at 1 Hz, falling as 1/f^ef).
    variable families {
        bsim4 {id id gm gm gds gds vdsat vdsat}
        psp103 {id ids gm gm gds gds vdsat vdss sid sid sfl sfl ef lp_ef}
    }
}

# Table settings of a kit, checked
proc zantrim::tables::settings {kit} {
    variable settings_keys
    variable families
    set name [dict get $kit name]
    foreach key {vdd finger_w corners lengths tables} {
        if {![dict exists $kit $key]} {
            error "kit $name has no '$key'"
        }
    }
    set settings [dict get $kit tables]
    foreach key $settings_keys {
        if {![dict exists $settings $key]} {
            error "kit $name has no tables '$key'"
        }
    }
    if {![dict exists $families [dict get $settings family]]} {
        error "kit $name: unknown model family '[dict get $settings family]'"
    }
    return $settings
}

# Runs of a build, each a dict of name and corners. The corners of one
# process section share a run, because loading the SKY130 library takes
# longer than the sweeps of one temperature. A corner named alone gets a
# run of its own.
proc zantrim::tables::runs {kit {only {}}} {
    set corners [dict get $kit corners]
    if {$only ne ""} {
        if {![dict exists $corners $only]} {
            error "kit [dict get $kit name] has no corner '$only' (known: [join [dict keys $corners] {, }])"
        }
        return [list [dict create name $only corners [list $only]]]
    }
    set groups {}
    dict for {name corner} $corners {
        dict lappend groups [dict get $corner process] $name
    }
    set runs {}
    dict for {process names} $groups {
        lappend runs [dict create name $process corners $names]
    }
    return $runs
}

# Number of VGS points from 0 to VDD
proc zantrim::tables::points {kit} {
    return [expr {int(round([dict get $kit vdd] / [dict get $kit tables vgs_step])) + 1}]
}

proc zantrim::tables::instance {kind length_index vds_index} {
    return x${kind}_${length_index}_$vds_index
}

# ngspice name of the transistor inside the kit device of an instance
proc zantrim::tables::transistor {kit instance kind} {
    set format [dict get $kit tables transistor]
    return [string tolower [format $format $instance [dict get $kit devices $kind]]]
}

# Instance parameters of n fingers at length l
proc zantrim::tables::parameters {kit length {fingers 1}} {
    set width [expr {$fingers * [dict get $kit finger_w]}]
    return [string map [list @W@ [format %g $width] @L@ $length @NG@ $fingers] \
        [dict get $kit tables instance]]
}

# Model lines of a process section: library and options
proc zantrim::tables::models {kit process} {
    set lines [list [string map [list @PROCESS@ $process] [dict get $kit tables library]]]
    if {[dict exists $kit tables options]} {
        lappend lines ".option [join [dict get $kit tables options]]"
    }
    return $lines
}

# Deck of the corners of one process section. Every kind, length and VDS
# gets its own finger, all gates on one swept source (the PMOS gates
# through a gain of -1), so one DC sweep gives every operating point of a
# temperature. An AC run at each VGS then gives every finger's Cgg from
# the current in a sense source at its gate. For BSIM4 a noise analysis
# runs at each VGS as well. Each drain current drives its own CCVS of
# 1 V/A, and the CCVS are in series, so that one output carries every
# drain's noise and the per-device summary splits it by source.
proc zantrim::tables::deck {kit corner_names} {
    variable kinds
    variable families
    variable noise_hz
    variable cgg_hz
    set settings [settings $kit]
    set family [dict get $settings family]
    set quantities [dict get $families $family]
    set step [dict get $settings vgs_step]
    set count [points $kit]
    set processes [lsort -unique [lmap name $corner_names {dict get $kit corners $name process}]]
    if {[llength $processes] != 1} {
        error "one run cannot take the process sections [join $processes {, }]"
    }

    set lines [list "* [dict get $kit name] tables at [join $corner_names {, }], written by zantrim tables"]
    lappend lines {*}[models $kit [lindex $processes 0]] ""

    # bias
    lappend lines "vgate gn 0 dc 0 ac 1" "egate gp 0 gn 0 -1"
    foreach vds [dict get $settings vds] vds_index [range [llength [dict get $settings vds]]] {
        lappend lines "vdn$vds_index dn$vds_index 0 dc $vds" "vdp$vds_index dp$vds_index 0 dc -$vds"
    }
    lappend lines ""

    # one finger per kind, length and VDS
    set saves {v(gn)}
    set prints {}
    set noises {}
    set capacitances {}
    set sense 0
    foreach kind $kinds {
        set letter [string index $kind 0]
        set drive [expr {$kind eq "pfet" ? -1 : 1}]
        foreach length [dict get $kit lengths] length_index [range [llength [dict get $kit lengths]]] {
            foreach vds_index [range [llength [dict get $settings vds]]] {
                set name [instance $kind $length_index $vds_index]
                set device [transistor $kit $name $kind]
                incr sense
                lappend lines "vsense$sense d$letter$vds_index drain$sense dc 0"
                lappend lines "vgsense$sense g$letter gate$sense dc 0"
                lappend lines "$name drain$sense gate$sense 0 0 [dict get $kit devices $kind] [parameters $kit $length]"
                if {$family eq "bsim4"} {
                    set previous [expr {$sense > 1 ? "sense[expr {$sense - 1}]" : 0}]
                    lappend lines "hsense$sense sense$sense $previous vsense$sense 1"
                }
                dict for {quantity parameter} $quantities {
                    lappend saves "@$device\[$parameter\]"
                    lappend prints "echo op @CORNER@ $kind $length_index $vds_index $quantity \$&@$device\[$parameter\]"
                }
                lappend noises "echo noise @CORNER@ $kind $length_index $vds_index \$&point \$&onoise.$device.id \$&onoise.$device.1overf"
                lappend capacitances "let cgg = $drive * imag(vgsense$sense#branch) / (2 * pi * $cgg_hz)" \
                    "echo cgg @CORNER@ $kind $length_index $vds_index \$&point \$&cgg"
            }
        }
    }

    # The saves hold for the DC sweep only; with them the noise analysis
    # would leave out its per-device summary. Each noise analysis leaves
    # two plots, and lookups slow down as they pile up, so every plot goes
    # once its values are printed. The AC runs save the gate currents
    # alone, because each vector lookup walks the whole plot.
    lappend lines "" .control
    foreach corner_name $corner_names {
        set map [list @CORNER@ $corner_name]
        lappend lines "option temp=[dict get $kit corners $corner_name temp]"
        foreach save $saves {
            lappend lines "save $save"
        }
        lappend lines "dc vgate 0 [format %g [expr {($count - 1) * $step}]] $step"
        lappend lines "echo vgs $corner_name \$&v(gn)"
        lappend lines {*}[string map $map $prints]
        lappend lines "delete all" "destroy all"
        if {$family eq "bsim4"} {
            lappend lines "let point = 0" "while point < $count" \
                "let vgs = point * $step" {alter vgate dc = $&vgs} \
                "noise v(sense$sense) vgate lin 1 $noise_hz $noise_hz 1" \
                {*}[string map $map $noises] "destroy all" "let point = point + 1" "end"
        }
        for {set index 1} {$index <= $sense} {incr index} {
            lappend lines "save vgsense$index#branch"
        }
        lappend lines "let point = 0" "while point < $count" \
            "let vgs = point * $step" {alter vgate dc = $&vgs} \
            "ac lin 1 $cgg_hz $cgg_hz" {*}[string map $map $capacitances] \
            "destroy all" "let point = point + 1" "end" "delete all"
    }
    lappend lines "echo tables done" .endc .end
    return "[join $lines \n]\n"
}

proc zantrim::tables::range {count} {
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Operating points, Cgg and noise of a run log, for each of its corners
# a dict of vgs (the sweep), op ({kind length_index vds_index quantity}
# -> values), cgg ({kind length_index vds_index} -> values) and noise
# ({kind length_index vds_index} -> {thermal flicker} pairs). Anything
# missing, short or unreadable fails.
proc zantrim::tables::parse {kit corner_names text} {
    variable kinds
    variable families
    set family [dict get $kit tables family]
    set quantities [dict keys [dict get $families $family]]
    set count [points $kit]

    zantrim::sim::check_log $text
    set sweeps {}
    set op {}
    set per_point {}
    set done 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        set corner [lindex $words 1]
        if {$keyword in {vgs op noise cgg} && $corner ni $corner_names} {
            error "line $number: unknown corner in '[string range $line 0 60]'"
        }
        switch -- $keyword {
            vgs {
                dict set sweeps $corner [numbers [lrange $words 2 end] $number]
            }
            op {
                dict set op [lrange $words 1 5] [numbers [lrange $words 6 end] $number]
            }
            noise - cgg {
                if {[llength $words] != ($keyword eq "noise" ? 8 : 7)} {
                    error "line $number: garbled $keyword line '$line'"
                }
                set values [numbers [lrange $words 5 end] $number]
                set key [lrange $words 0 4]
                set have [expr {[dict exists $per_point $key] ? [llength [dict get $per_point $key]] : 0}]
                if {[lindex $values 0] != $have} {
                    error "line $number: $keyword point [lindex $values 0] of [join [lrange $key 1 end] { }] out of order"
                }
                dict lappend per_point $key [lrange $values 1 end]
            }
            tables {
                if {$line eq "tables done"} {
                    set done 1
                }
            }
        }
    }
    if {!$done} {
        error "the run did not finish"
    }

    set results {}
    foreach corner $corner_names {
        if {![dict exists $sweeps $corner] || [llength [dict get $sweeps $corner]] != $count} {
            error "the sweep at $corner is missing or does not have $count VGS points"
        }
        dict set results $corner vgs [dict get $sweeps $corner]
        foreach kind $kinds {
            foreach length_index [range [llength [dict get $kit lengths]]] {
                foreach vds_index [range [llength [dict get $kit tables vds]]] {
                    set device [list $kind $length_index $vds_index]
                    set name "[instance {*}$device] at $corner"
                    foreach quantity $quantities {
                        set key [list $corner {*}$device $quantity]
                        if {![dict exists $op $key] || [llength [dict get $op $key]] != $count} {
                            error "$quantity of $name is missing or does not have $count points"
                        }
                        dict set results $corner op [list {*}$device $quantity] [dict get $op $key]
                    }
                    set wanted [expr {$family eq "bsim4" ? {cgg noise} : {cgg}}]
                    foreach keyword $wanted {
                        set key [list $keyword $corner {*}$device]
                        if {![dict exists $per_point $key] || [llength [dict get $per_point $key]] != $count} {
                            error "$keyword of $name is missing or does not have $count points"
                        }
                        set values [dict get $per_point $key]
                        if {$keyword eq "cgg"} {
                            set values [concat {*}$values]
                        }
                        dict set results $corner $keyword $device $values
                    }
                }
            }
        }
    }
    return $results
}

# Words of a log line that must all be finite decimal numbers
proc zantrim::tables::numbers {words number} {
    variable number_pattern
    foreach word $words {
        if {![regexp $number_pattern $word]} {
            error "line $number: '$word' is not a number"
        }
    }
    return $words
}

# Table rows of one kind at one corner, as lists in column order.
# Currents and voltages of the PMOS are magnitudes. At the bottom of a
# sweep the current can be so small that gm comes out zero or slightly
# negative (the SG13G2 pfet at VGS = 0 and -40 C), so the rows before the
# first point from which ID, gm, gds and Cgg stay positive are left out.
# Such a stretch must be the lower part of the sweep at most.
proc zantrim::tables::rows {kit kind result} {
    variable noise_hz
    variable families
    set family [dict get $kit tables family]
    set width [dict get $kit finger_w]
    set pi [expr {acos(-1)}]
    set sweep [dict get $result vgs]
    set count [llength $sweep]
    set rows {}
    foreach length [dict get $kit lengths] length_index [range [llength [dict get $kit lengths]]] {
        foreach vds [dict get $kit tables vds] vds_index [range [llength [dict get $kit tables vds]]] {
            array unset op
            foreach quantity [dict keys [dict get $families $family]] {
                set op($quantity) [dict get $result op [list $kind $length_index $vds_index $quantity]]
            }
            set capacitance [dict get $result cgg [list $kind $length_index $vds_index]]
            if {$family eq "bsim4"} {
                set noise [dict get $result noise [list $kind $length_index $vds_index]]
            }

            set first 0
            for {set point 0} {$point < $count} {incr point} {
                if {[lindex $op(id) $point] == 0 || [lindex $op(gm) $point] <= 0 ||
                        [lindex $op(gds) $point] <= 0 || [lindex $capacitance $point] <= 0} {
                    set first [expr {$point + 1}]
                }
            }
            if {$first > $count / 2} {
                error "[instance $kind $length_index $vds_index] has a gm, gds or Cgg that is not positive up to VGS = [lindex $sweep $first-1] V"
            }

            for {set point $first} {$point < $count} {incr point} {
                set drain [expr {abs(double([lindex $op(id) $point]))}]
                set transconductance [expr {double([lindex $op(gm) $point])}]
                if {$family eq "bsim4"} {
                    lassign [lindex $noise $point] thermal flicker
                } else {
                    set thermal [expr {sqrt([lindex $op(sid) $point])}]
                    set flicker [expr {sqrt([lindex $op(sfl) $point] / pow($noise_hz, [lindex $op(ef) $point]))}]
                }
                lappend rows [list $length $vds [format %.4g [lindex $sweep $point]] \
                    [format %.6g [expr {$drain / $width}]] \
                    [format %.6g [expr {$transconductance / $drain}]] \
                    [format %.6g [expr {$transconductance / [lindex $op(gds) $point]}]] \
                    [format %.6g [expr {$transconductance / (2 * $pi * [lindex $capacitance $point])}]] \
                    [format %.6g [expr {abs([lindex $op(vdsat) $point])}]] \
                    [format %.6g [expr {$thermal / $transconductance}]] \
                    [format %.6g [expr {$flicker / $transconductance}]]]
            }
        }
    }
    return $rows
}

# Text of one table
proc zantrim::tables::csv {kit corner_name kind rows} {
    variable columns
    variable units
    variable noise_hz
    set corner [dict get $kit corners $corner_name]
    set name [dict get $kit name]
    set lines [list \
        "# $name $kind table at $corner_name, written by zantrim tables" \
        "# kit: $name" \
        "# corner: $corner_name" \
        "# device: $kind [dict get $kit devices $kind]" \
        "# process: [dict get $corner process]" \
        "# temperature: [dict get $corner temp] C" \
        "# vdd: [dict get $kit vdd] V" \
        "# finger width: [dict get $kit finger_w] um" \
        "# noise frequency: [format %g [expr {$noise_hz / 1e3}]] kHz" \
        "# units: [join [lmap {column unit} $units {list $column $unit}] {, }]"]
    if {$kind eq "pfet"} {
        lappend lines "# vgs, vds, id_w and vdsat are magnitudes"
    }
    lappend lines [join $columns ,]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    return "[join $lines \n]\n"
}

# Run folder with a deck and a .spiceinit that holds the kit's own
# first, where it has one
proc zantrim::tables::prepare {kit folder deck} {
    set pdk [file normalize [zantrim::kit::pdk_path $kit]]
    set init "* written by zantrim tables\n"
    if {[dict exists $kit tables spiceinit]} {
        set source [file join $pdk [dict get $kit tables spiceinit]]
        if {![file isfile $source]} {
            error "kit file $source does not exist"
        }
        set init "* the kit's [dict get $kit tables spiceinit] and one thread, written by zantrim tables\n"
        append init [string trimright [zantrim::writer::read_file $source] \n] \n
    }
    zantrim::sim::folder $kit $folder $init
    zantrim::writer::write_file [file join $folder deck.sp] $deck
}

# Start ngspice in a run folder with the kit's environment; returns the
# channel of its output. Its messages go to stderr.log, because stderr
# is not buffered and would land inside the lines of the output.
proc zantrim::tables::launch {kit folder} {
    variable malloc
    set environment $malloc
    if {[dict exists $kit tables environment]} {
        set environment [dict merge $environment [dict get $kit tables environment]]
    }
    set saved {}
    dict for {name value} $environment {
        dict set saved $name [array get ::env $name]
        set ::env($name) $value
    }
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b deck.sp << "" 2> stderr.log] r]
    } finally {
        cd $here
        dict for {name old} $saved {
            unset -nocomplain ::env($name)
            array set ::env $old
        }
    }
    fconfigure $channel -blocking 0 -translation binary
    return $channel
}

# Build the tables of a kit. Options: -corner (one corner instead of
# all), -jobs (runs at a time), -out (folder of tables/ and runs/,
# build/KIT by default), -report (command prefix that takes each line of
# progress). Every run goes to its end even when another fails, and the
# error at the end names each failed run. Returns the tables written.
proc zantrim::tables::build {kit_name args} {
    variable state
    set options [dict merge [dict create -corner {} -jobs {} -out {} -report puts] $args]
    set kit [zantrim::kit::load $kit_name]
    settings $kit
    zantrim::kit::pdk_path $kit
    if {![on_path ngspice]} {
        error "ngspice is not on PATH"
    }
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [default_jobs]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "--jobs must be a positive whole number, not '$jobs'"
    }
    set runs [runs $kit [dict get $options -corner]]
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [file join $zantrim::root build $kit_name]
    }
    set out [file normalize $out]
    set index [file join $out tables index.csv]
    file delete $index

    set state [dict create kit $kit out $out queue $runs running 0 done 0 \
        total [llength $runs] failures {} written {} report [dict get $options -report]]
    while {[dict get $state running] < $jobs && [llength [dict get $state queue]]} {
        next
    }
    while {[dict get $state running] > 0} {
        vwait zantrim::tables::state
    }

    set failures [dict get $state failures]
    if {[llength $failures]} {
        error "tables of $kit_name failed in [llength $failures] of [llength $runs] runs ([join $failures {, }])"
    }
    set written [dict get $state written]
    if {[dict get $options -corner] eq ""} {
        write_index $kit $index $written
    }
    return $written
}

# Start the next queued run after removing the tables it will replace.
# A run folder that cannot be prepared counts as a failed run.
proc zantrim::tables::next {} {
    variable state
    set kit [dict get $state kit]
    set queue [dict get $state queue]
    set run [lindex $queue 0]
    dict set state queue [lrange $queue 1 end]
    set folder [file join [dict get $state out] runs tables_[dict get $run name]]
    foreach corner [dict get $run corners] {
        file delete -force [file join [dict get $state out] tables $corner]
    }
    dict incr state running
    if {[catch {
        prepare $kit $folder [deck $kit [dict get $run corners]]
        set channel [launch $kit $folder]
    } message]} {
        after idle [list zantrim::tables::finish $run $folder $message]
        return
    }
    set log [open [file join $folder run.log] w]
    fconfigure $log -translation binary
    fileevent $channel readable [list zantrim::tables::collect $channel $log $run $folder]
}

# Copy ngspice's output to the log; at the end, the exit status
proc zantrim::tables::collect {channel log run folder} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    close $log
    fconfigure $channel -blocking 1
    set shown [zantrim::writer::display_path [file join $folder run.log]]
    set message {}
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set message "ngspice exited with [lindex $code 2] (log $shown)"}
            CHILDKILLED {set message "ngspice was killed by [lindex $code 2] (log $shown)"}
            default {set message "ngspice failed: $message (log $shown)"}
        }
    }
    finish $run $folder $message
}

# Parse a finished run and write its tables, each first in the run
# folder and then renamed into place, so that a table is there only when
# its run finished and parsed completely. A run that failed (message
# not empty) writes nothing.
proc zantrim::tables::finish {run folder message} {
    variable state
    variable kinds
    set kit [dict get $state kit]
    if {$message eq ""} {
        set log [file join $folder run.log]
        if {[catch {
            messages $folder
            set results [parse $kit [dict get $run corners] [zantrim::writer::read_file $log]]
            set staged {}
            foreach corner [dict get $run corners] {
                foreach kind $kinds {
                    set text [csv $kit $corner $kind [rows $kit $kind [dict get $results $corner]]]
                    set path [file join $folder $corner.$kind.csv]
                    zantrim::writer::write_file $path $text
                    lappend staged $path [file join [dict get $state out] tables $corner $kind.csv]
                }
            }
            set paths {}
            foreach {path target} $staged {
                file mkdir [file dirname $target]
                file rename -force $path $target
                lappend paths $target
            }
            set paths
        } result]} {
            set message "$result (log [zantrim::writer::display_path $log])"
        }
    }
    dict incr state running -1
    dict incr state done
    set line "\[[dict get $state done]/[dict get $state total]\] [dict get $kit name] [dict get $run name]"
    if {$message ne ""} {
        dict lappend state failures [dict get $run name]
        {*}[dict get $state report] "$line failed: $message"
    } else {
        dict lappend state written {*}$result
        {*}[dict get $state report] "$line: [llength $result] tables at [join [dict get $run corners] {, }]"
    }
    if {[llength [dict get $state queue]]} {
        next
    }
}

proc zantrim::tables::messages {folder} {
    zantrim::sim::check_log [zantrim::writer::read_file [file join $folder stderr.log]]
}

# Whether PATH holds an executable of that name. Tcl's auto_execok
# keeps its first answer, which would hide a PATH changed since.
proc zantrim::tables::on_path {name} {
    foreach folder [split [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}] $::tcl_platform(pathSeparator)] {
        set path [file join $folder $name]
        if {$folder ne "" && [file isfile $path] && [file executable $path]} {
            return 1
        }
    }
    return 0
}

# Runs at a time when none is given: the cores nproc reports, at most 8
proc zantrim::tables::default_jobs {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        error "nproc did not give the number of cores; give --jobs"
    }
    return [expr {min($cores, 8)}]
}

# Index of a complete build: one line per table
proc zantrim::tables::write_index {kit path written} {
    set lines [list "# [dict get $kit name] tables of every corner, written by zantrim tables" corner,device,temperature,file]
    foreach table [lsort $written] {
        set corner [file tail [file dirname $table]]
        set kind [file rootname [file tail $table]]
        lappend lines [join [list $corner $kind [dict get $kit corners $corner temp] $corner/$kind.csv] ,]
    }
    zantrim::writer::write_file $path "[join $lines \n]\n"
}

# Run a deck of one's own in a run folder and wait for it; returns the
# output, which must end with "tables done"
proc zantrim::tables::run_deck {kit folder deck} {
    prepare $kit $folder $deck
    set channel [launch $kit $folder]
    fconfigure $channel -blocking 1
    set text [::read $channel]
    set log [file join $folder run.log]
    zantrim::writer::write_file $log $text
    set shown [zantrim::writer::display_path $log]
    if {[catch {close $channel}]} {
        error "ngspice failed (log $shown)"
    }
    messages $folder
    zantrim::sim::check_log $text
    if {"tables done" ni [split $text \n]} {
        error "the run did not finish (log $shown)"
    }
    return $text
}

# Operating point of n fingers at one length, VGS and VDS (magnitudes),
# source and bulk grounded: a dict of the model family's quantities (id,
# gm, gds, vdsat and for PSP103 sid, sfl and ef), the model's own cgg
# (cgg_model) and Cgg from an AC run at the gate (cgg). With noise set it
# also holds the drain current noise at the table's frequency (noise) and
# ten times that (noise_decade), in A/rtHz, and for BSIM4 the channel
# thermal (thermal) and flicker (flicker) parts at the table's frequency.
# The run goes in folder.
proc zantrim::tables::device_op {kit corner_name kind length vgs vds fingers folder {noise 0}} {
    variable families
    variable noise_hz
    variable cgg_hz
    set corner [dict get $kit corners $corner_name]
    set family [dict get $kit tables family]
    set sign [expr {$kind eq "pfet" ? -1 : 1}]
    set device [transistor $kit xdevice $kind]
    set lines [list "* [dict get $kit name] $kind operating point at $corner_name, written by zantrim tables"]
    lappend lines {*}[models $kit [dict get $corner process]] ".temp [dict get $corner temp]" \
        "vgate input 0 dc [format %.6g [expr {$sign * $vgs}]] ac 1" \
        "vgsense input gate dc 0" \
        "vdrain supply 0 dc [format %.6g [expr {$sign * $vds}]]" \
        "vsense supply drain dc 0" \
        "xdevice drain gate 0 0 [dict get $kit devices $kind] [parameters $kit $length $fingers]" \
        "hsense sense 0 vsense 1" \
        .control op
    set quantities [dict get $families $family]
    dict set quantities cgg_model cgg
    dict for {quantity parameter} $quantities {
        lappend lines "echo op $quantity \$&@$device\[$parameter\]"
    }
    lappend lines "ac lin 1 $cgg_hz $cgg_hz" "let cgg = imag(vgsense#branch) / (2 * pi * $cgg_hz)" \
        {echo op cgg $&cgg}
    dict set quantities cgg {}
    if {$noise} {
        lappend lines "noise v(sense) vgate lin 2 $noise_hz [expr {10 * $noise_hz}]" \
            "let noise = noise1.onoise_spectrum\[0\]" "let noise_decade = noise1.onoise_spectrum\[1\]" \
            {echo op noise $&noise} {echo op noise_decade $&noise_decade} "destroy all"
        lappend quantities noise {} noise_decade {}

        # per-source summary at one frequency
        if {$family eq "bsim4"} {
            lappend lines "noise v(sense) vgate lin 1 $noise_hz $noise_hz 1" \
                "echo op thermal \$&onoise.$device.id" "echo op flicker \$&onoise.$device.1overf"
            lappend quantities thermal {} flicker {}
        }
    }
    lappend lines "echo tables done" .endc .end
    set text [run_deck $kit $folder "[join $lines \n]\n"]

    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "op" && [llength $words] == 3} {
            dict set result [lindex $words 1] [lindex [numbers [lrange $words 2 2] 0] 0]
        }
    }
    foreach quantity [dict keys $quantities] {
        if {![dict exists $result $quantity]} {
            error "the single-device run did not print $quantity (log [zantrim::writer::display_path [file join $folder run.log]])"
        }
    }
    dict set result id [expr {abs([dict get $result id])}]
    return $result
}

# A table point read at (L, VDS, gm/ID) and the operating point of one
# finger at that point's VGS, each as vgs, gm_id, gm_gds, id_w, ft and
# vdsat. The measured fT takes Cgg from the run's own AC analysis.
proc zantrim::tables::check_point {kit corner_name kind length vds gm_id tables folder} {
    set table [zantrim::lookup::table [dict get $kit name] $corner_name $kind $tables]
    set expected [dict create gm_id $gm_id]
    foreach column {vgs gm_gds id_w ft vdsat} {
        dict set expected $column [zantrim::lookup::value $table $column $length $vds $gm_id]
    }
    set op [device_op $kit $corner_name $kind $length [dict get $expected vgs] $vds 1 $folder]
    set measured [dict create \
        vgs [dict get $expected vgs] \
        gm_id [expr {[dict get $op gm] / [dict get $op id]}] \
        gm_gds [expr {[dict get $op gm] / [dict get $op gds]}] \
        id_w [expr {[dict get $op id] / [dict get $kit finger_w]}] \
        ft [expr {[dict get $op gm] / (2 * acos(-1) * [dict get $op cgg])}] \
        vdsat [expr {abs([dict get $op vdsat])}]]
    return [list $expected $measured]
}

# Relative differences of an operating point from a table point in each
# quantity of the table point but its VGS, and a failure for each beyond
# tolerance (a fraction). A quantity the operating point lacks fails.
proc zantrim::tables::compare {expected measured tolerance} {
    set differences {}
    set failures {}
    foreach quantity [dict keys $expected] {
        if {$quantity eq "vgs"} {
            continue
        }
        if {![dict exists $measured $quantity]} {
            error "the operating point has no $quantity"
        }
        set difference [expr {[dict get $measured $quantity] / double([dict get $expected $quantity]) - 1}]
        dict set differences $quantity $difference
        if {abs($difference) > $tolerance} {
            lappend failures [format "%s is %.2f %% off the table (limit %.2f %%)" \
                $quantity [expr {100 * $difference}] [expr {100 * $tolerance}]]
        }
    }
    if {![dict size $differences]} {
        error "the table point holds no quantity to compare"
    }
    return [dict create differences $differences failures $failures]
}
