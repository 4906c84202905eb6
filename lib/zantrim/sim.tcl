# ngspice runs of one deck at one corner of a kit

namespace eval zantrim::sim {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Corner of the kit's own runs: process res cap temp vdd
proc zantrim::sim::corner {kit name} {
    if {![dict exists $kit sim_corners]} {
        error "kit [dict get $kit name] has no corners for zantrim's own runs yet"
    }
    set corners [dict get $kit sim_corners]
    if {![dict exists $corners $name]} {
        error "kit [dict get $kit name] has no corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Corner of the kit's own runs from a corner of the specification or of
# the crossings; res and cap are nom unless the corner gives them
proc zantrim::sim::from_spec {corner} {
    set entry [dict create process [dict get $corner process] res nom cap nom \
        temp [dict get $corner temp] vdd [dict get $corner vdd]]
    foreach key {res cap} {
        if {[dict exists $corner $key]} {
            dict set entry $key [dict get $corner $key]
        }
    }
    return $entry
}

# Kind of a topology instance (nfet, pfet, mim, ...)
proc zantrim::sim::kind {instance} {
    foreach entry [zantrim::topology::ota] {
        if {[dict get $entry name] eq $instance} {
            return [dict get $entry kind]
        }
    }
    error "the topology has no instance $instance"
}

# ngspice name of the transistor inside the kit device of a topology
# instance, for the ota called at path (xdut in the benches)
proc zantrim::sim::transistor {kit path instance} {
    if {![dict exists $kit sim_transistor]} {
        error "kit [dict get $kit name] has no sim_transistor"
    }
    set model [dict get $kit devices [kind $instance]]
    return [string tolower [format [dict get $kit sim_transistor] $path.x$instance $model]]
}

# Model header of a run. The models are reached through the link pdk in
# the run folder, so the files hold no path of this machine.
proc zantrim::sim::header {kit corner_name} {
    set corner [corner $kit $corner_name]
    set map [list @PROCESS@ [dict get $corner process] @RES@ [dict get $corner res] @CAP@ [dict get $corner cap]]
    set lines [list "* models of [dict get $kit name] at $corner_name, written by zantrim sim"]
    lappend lines ".param [dict get $kit sim_params]"
    foreach model [dict get $kit sim_models] {
        lappend lines ".include [file join pdk [string map $map $model]]"
    }
    lappend lines ".option [join [dict get $kit spice_options]]"
    lappend lines ".temp [dict get $corner temp]"
    return "[join $lines \n]\n"
}

# The deck with the header and netlist included after its title and its
# supply set to vdd. The runner brings the models and temperature, so a
# deck must not have its own.
proc zantrim::sim::deck {text header netlist vdd} {
    set lines [split [string trimright $text \n] \n]
    set title [lindex $lines 0]
    if {![string match "\\* *" $title]} {
        error "deck has no title line"
    }
    set body {}
    set supplies 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*(\.lib|\.include|\.inc|\.temp)\M} $line -> card]} {
            error "deck holds a [string tolower $card] card"
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            incr supplies
            set line ".param vdd=$vdd"
        } elseif {[regexp -nocase {^\s*\.param\M.*\mvdd\s*=} $line]} {
            error "deck sets vdd in a line the runner cannot rewrite: $line"
        }
        lappend body $line
    }
    if {$supplies > 1} {
        error "deck sets vdd $supplies times"
    }
    return "[join [list $title ".include $header" ".include $netlist" {*}$body] \n]\n"
}

# Run folder with a link pdk to the kit's folder (so that no file names a
# folder of this machine) and a .spiceinit of the given lines that ends
# with one thread
proc zantrim::sim::folder {kit folder init} {
    set pdk [file normalize [zantrim::kit::pdk_path $kit]]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder pdk] $pdk
    append init "set num_threads=1\n"
    zantrim::writer::write_file [file join $folder .spiceinit] $init
    return $pdk
}

# An ngspice error, an aborted analysis or a failed convergence in a log
# fails the run
proc zantrim::sim::check_log {text} {
    if {[regexp -line -nocase {^\s*error\M.*$|^.*(?:aborted|singular matrix|timestep too small).*$} $text line]} {
        error "ngspice: [string trim $line]"
    }
}

# Figures of a run log, in the order printed. Any "name = ..." line must
# hold a number (meas may add at=, from= and to=), and every expected
# name must be there.
proc zantrim::sim::figures {text expected} {
    variable number
    check_log $text
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} continue
        if {![regexp "^\\s*($number)((?:\\s+\[a-z\]+=\\s*$number)*)\\s*\$" $rest -> value]} {
            error "garbled figure line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "figure $name is printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
    }
    return $figures
}

# Run a deck on a netlist at a corner in runs/name (build/KIT/runs by
# default) and return its figures. Every expected figure must be printed.
proc zantrim::sim::run {kit deck_path netlist_path corner_name name expected {runs {}}} {
    set corner [corner $kit $corner_name]
    if {$runs eq ""} {
        set runs [file join $zantrim::root build [dict get $kit name] runs]
    }
    foreach path [list $deck_path $netlist_path] {
        if {![file isfile $path]} {
            error "$path does not exist"
        }
    }
    # run folder
    set folder [file normalize [file join $runs $name]]
    folder $kit $folder "* written by zantrim sim\n"
    zantrim::writer::write_file [file join $folder models.sp] [header $kit $corner_name]
    file copy [file normalize $netlist_path] [file join $folder netlist.spice]
    if {[catch {
        deck [zantrim::writer::read_file $deck_path] models.sp netlist.spice [dict get $corner vdd]
    } text]} {
        error "[zantrim::writer::display_path $deck_path]: $text"
    }
    zantrim::writer::write_file [file join $folder deck.sp] $text

    # ngspice from the run folder, so that it reads that .spiceinit
    set log [file join $folder run.log]
    set shown [zantrim::writer::display_path $log]
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b deck.sp << "" >& run.log} message options]
    } finally {
        cd $here
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {error "ngspice run $name exited with [lindex $code 2] (log $shown)"}
            POSIX {
                if {[lindex $code 1] eq "ENOENT"} {
                    error "ngspice is not on PATH"
                }
            }
        }
        error "ngspice run $name failed: $message (log $shown)"
    }
    if {[catch {figures [zantrim::writer::read_file $log] $expected} result]} {
        error "ngspice run $name: $result (log $shown)"
    }
    return $result
}
