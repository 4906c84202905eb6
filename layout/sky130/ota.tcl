# SKY130 layout of the ota block; run by Magic from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sky130/ota.tcl

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
lappend auto_path [file join $root lib]

proc layout_main {root here} {
    # no stale GDS is left behind by a failed run
    set folder [file join $root build sky130]
    set gds [file join $folder ota.gds]
    file delete $gds

    package require zantrim
    foreach part {devices router floorplan} {
        source [file join $here $part.tcl]
    }
    units internal
    snap internal

    layout::load_design $root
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
        puts [format "%-12s y %7s  width %7s  height %6s um  %s" [dict get $row name] \
            [layout::um [lindex $row_y $index]] \
            [layout::um [expr {[dict get $row x1] - [dict get $row x0]}]] \
            [layout::um [dict get $row height]] $names]
        incr index
    }

    lassign [dict get $result extent] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    puts [format "ota: %.2f x %.2f um, %.0f um2, tracks per channel %s, %d trunks" \
        $width $height [expr {$width * $height}] [dict get $result channels] [dict get $result trunks]]

    # Magic reports a failed write without raising an error
    file mkdir $folder
    gds write $gds
    if {![file exists $gds]} {
        error "Magic did not write $gds"
    }
}

if {[catch {layout_main $root $here} message]} {
    puts stderr "layout/sky130/ota.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
