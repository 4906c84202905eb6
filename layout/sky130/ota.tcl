# SKY130 layout of the ota block; run by Magic from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sky130/ota.tcl
# ZANTRIM_SIZES names another sizes file and ZANTRIM_OUT another output
# folder; zantrim size draws its candidates that way.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
lappend auto_path [file join $root lib]

proc layout_main {root here} {
    # no stale GDS is left behind by a failed run
    set folder [file join $root build sky130]
    set sizes [file join $root designs sky130 ota.sizes.tcl]
    if {[info exists ::env(ZANTRIM_OUT)]} {
        set folder [file normalize $::env(ZANTRIM_OUT)]
    }
    if {[info exists ::env(ZANTRIM_SIZES)]} {
        set sizes [file normalize $::env(ZANTRIM_SIZES)]
    }
    set gds [file join $folder ota.gds]
    file delete $gds

    package require zantrim
    foreach part {devices router floorplan} {
        source [file join $here $part.tcl]
    }
    units internal
    snap internal

    layout::load_design $sizes
    lassign [layout::floorplan] rows rings pins

    cellname create ota
    load ota
    box values 0 0 0 0
    set result [layout::route $rows $rings $pins]

    # Pin labels on the metal2 ends of the trunks. The port commands act on
    # the label under the box, whatever name they are given.
    set order [zantrim::topology::pins]
    foreach pin [dict get $result pins] {
        lassign $pin name rect
        box values {*}$rect
        label $name n metal2
        port make [expr {[lsearch -exact $order $name] + 1}]
        port class [dict get {in input out output inout bidirectional} \
            [zantrim::topology::direction $name]]
        port use [expr {[dict exists {vdd power vss ground} $name] ?
            [dict get {vdd power vss ground} $name] : "signal"}]
    }

    set row_y [dict get $result row_y]
    set row_lines {}
    set index 0
    foreach row $rows {
        set names {}
        foreach item [dict get $row items] {
            set name [dict get $item name]
            if {$name ni $names} {lappend names $name}
        }
        if {![llength $names]} {
            foreach terminal [dict get $row terminals] {
                set net [lindex $terminal 0]
                if {$net ni $names} {lappend names $net}
            }
        }
        set y [layout::um [lindex $row_y $index]]
        set row_width [layout::um [expr {[dict get $row x1] - [dict get $row x0]}]]
        set row_height [layout::um [dict get $row height]]
        puts [format "%-12s y %7s  width %7s  height %6s um  %s" [dict get $row name] \
            $y $row_width $row_height $names]
        if {[llength $names]} {
            lappend row_lines [list [dict get $row name] $y $row_width $row_height [join $names {, }]]
        }
        incr index
    }

    lassign [dict get $result extent] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    puts [format "ota: %.2f x %.2f um, %.0f um2, tracks per channel %s, %d trunks" \
        $width $height [expr {$width * $height}] [dict get $result channels] [dict get $result trunks]]

    file mkdir $folder
    floorplan_table [file join $folder ota.floorplan.md] $row_lines [dict get $result pins] \
        $y1 [format %.2f $width] [format %.2f $height]

    # Magic reports a failed write without raising an error
    gds write $gds
    if {![file exists $gds]} {
        error "Magic did not write $gds"
    }
}

# Row and pin positions of the drawn block, from the numbers the layout
# was drawn with, so the documentation never goes stale
proc floorplan_table {path rows pins top width height} {
    set lines [list \
        "<!-- written by layout/sky130/ota.tcl from designs/sky130/ota.sizes.tcl; make layout-commit copies it -->" \
        "# ota on SKY130: rows and pins" "" \
        "The block is $width um wide and $height um high. The x axis of mirror symmetry is x = 0, and y" \
        "runs up from the bottom edge. Row y is the bottom of the row." "" \
        "| row | y (um) | width (um) | height (um) | devices or nets |" "|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }

    set edges {}
    set xs {}
    foreach pin $pins {
        lassign $pin name rect
        lassign $rect px0 py0 px1 py1
        dict set edges $name [expr {$py1 == $top ? "top" : "bottom"}]
        dict lappend xs $name [layout::um [expr {($px0 + $px1) / 2}]]
    }
    lappend lines "" "| pin | edge | x (um) |" "|---|---|---|"
    foreach name [zantrim::topology::pins] {
        if {![dict exists $edges $name]} {
            error "pin $name was not drawn"
        }
        set places [lsort -real [dict get $xs $name]]
        lappend lines "| $name | [dict get $edges $name] | [join $places {, }] |"
    }
    zantrim::writer::write_file $path "[join $lines \n]\n"
}

if {[catch {layout_main $root $here} message]} {
    puts stderr "layout/sky130/ota.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
