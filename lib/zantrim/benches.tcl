# Bench decks from the templates

namespace eval zantrim::benches {}

# Templates of a group: bench (templates/*.sp) or checks (templates/checks/*.sp)
proc zantrim::benches::templates {group} {
    set folder [file join $zantrim::root templates]
    if {$group eq "checks"} {
        set folder [file join $folder checks]
    }
    set paths [lsort [glob -nocomplain -directory $folder *.sp]]
    if {![llength $paths]} {
        error "no $group templates in [zantrim::writer::display_path $folder]"
    }
    return $paths
}

# Fill one template. Every @NAME@ must be known, and the deck must call
# ota with one node per pin, carry no models or netlist of its own, and
# give no multiplier to an own subcircuit.
proc zantrim::benches::fill {path values kit} {
    set text [zantrim::writer::read_file $path]

    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set deck [string map $map $text]
    if {[regexp {@[A-Z_]+@} $deck token]} {
        error "template [file tail $path] has an unknown field $token"
    }

    set name [file tail $path]
    if {[catch {zantrim::spice::parse $deck -title} parsed]} {
        error "bench $name: $parsed"
    }
    lassign $parsed title records
    if {![string match "\\* *" $title]} {
        error "bench $name has no title line"
    }
    set calls 0
    foreach record $records {
        set card [dict get $record card]
        if {$card in {.lib .include .inc .subckt}} {
            error "bench $name holds a $card card at line [dict get $record line]"
        }
        if {$card ne "instance" || [dict get $record model] ne "ota"} continue
        incr calls
        set count [llength [dict get $record nodes]]
        if {$count != [llength [zantrim::topology::pins]]} {
            error "bench $name connects $count nodes to ota, which has [llength [zantrim::topology::pins]] pins"
        }
    }
    if {!$calls} {
        error "bench $name does not call ota"
    }
    set faults [zantrim::spice::multiplier_faults $records [dict values [dict get $kit devices]]]
    if {[llength $faults]} {
        error "bench $name: [lindex $faults 0]"
    }
    return $deck
}

# Fields of the templates for a kit and its sizes (source names the sizes file)
proc zantrim::benches::values {kit sizes source} {
    return [dict create \
        KIT [dict get $kit name] \
        SIZES $source \
        VDD [format %g [dict get $kit vdd]] \
        VCM [format %g [dict get $sizes vcm]] \
        IBIAS_UA [format %g [expr {[dict get $sizes ibias] * 1e6}]] \
        {*}[zantrim::compare::fields $kit]]
}

# Every bench into folder/bench and every check deck into folder/checks
proc zantrim::benches::write {kit sizes source folder} {
    set values [values $kit $sizes $source]
    foreach group {bench checks} {
        file mkdir [file join $folder $group]
        foreach path [templates $group] {
            set deck [fill $path $values $kit]
            zantrim::writer::write_file [file join $folder $group [file tail $path]] $deck
        }
    }
}
