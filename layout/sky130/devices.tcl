# Device cells for the SKY130 ota layout, drawn with the kit's Magic generators

namespace eval layout {
    # internal units per um (Magic's internal grid is 5 nm here)
    variable scale 200
    variable cells {}
}

proc layout::u {um} {
    variable scale
    return [expr {int(round($um * $scale))}]
}

proc layout::um {units} {
    variable scale
    return [format %.3f [expr {double($units) / $scale}]]
}

proc layout::paint_rect {layer rect} {
    box values {*}$rect
    paint $layer
}

proc layout::union {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
        [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

# Bounding box of some layers in the cell being edited, in internal units
proc layout::layer_bbox {layers} {
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set bbox [select bbox]
    select clear
    return $bbox
}

# Start a new cell, or return 0 when it was drawn before
proc layout::new_cell {name} {
    variable cells
    if {[dict exists $cells $name]} {
        return 0
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    return 1
}

# MOS unit: w = finger_w, gates contacted on top. The drains run down on
# metal1 to a drain bar; the sources run down on local interconnect under
# the drain bar to a source bar, so no metal2 is needed inside the device.
proc layout::mos_cell {kind w l nf} {
    variable cells
    set name [format "ota_%s_w%s_l%s_nf%d" $kind \
        [string map {. p} $w] [string map {. p} $l] $nf]
    if {![new_cell $name]} {
        return [dict get $cells $name]
    }

    # Under L 0.26 um the kit contacts the gates of a multi-finger device
    # alternately on top and below, where the drain and source bars run.
    # Such a device is drawn as single fingers side by side, each on its
    # own diffusion, which LVS takes as one device in parallel.
    set diffusion [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    set split [expr {$nf > 1 && $l < 0.26}]
    set drawn [expr {$split ? 1 : $nf}]
    set params [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
        [dict create w $w l $l nf $drawn guard 0 topc 1 botc 0 \
             viagate 100 viasrc 100 viadrn 100]]
    sky130::sky130_fd_pr__${kind}_01v8_draw $params
    if {$split} {
        set single [layer_bbox $diffusion]
        set width [expr {[lindex $single 2] - [lindex $single 0]}]
        set step [expr {$width + 60}]
        # the kit draws at the origin, so what is there moves east first
        for {set finger 1} {$finger < $nf} {incr finger} {
            box values -1000000 -1000000 1000000 1000000
            select clear
            select area
            move e [um $step]um
            select clear
            box values 0 0 0 0
            sky130::sky130_fd_pr__${kind}_01v8_draw $params
        }
    }

    if {$kind eq "nfet"} {
        set to_gate_contact 55
    } else {
        set to_gate_contact 64
    }
    set diff [layer_bbox $diffusion]
    lassign $diff dx0 dy0 dx1 dy1

    # The kit spaces the contact stripes L + 0.29 um apart at long
    # gates but wider at the shortest, so the pitch is read off the
    # diffusion: the outer stripes sit 29 in from its edges. Even stripes
    # are drains, odd ones sources.
    set stripes {}
    if {$split} {
        for {set finger 0} {$finger < $nf} {incr finger} {
            set left [expr {$dx0 + $finger * $step}]
            lappend stripes [expr {$left + 29}] [expr {$left + $width - 29}]
        }
    } else {
        set span [expr {$dx1 - $dx0 - 58}]
        if {$span % $nf} {
            error "$name: the contact stripes of the kit's device are not evenly spaced ($span over $nf fingers)"
        }
        set pitch [expr {$span / $nf}]
        for {set j 0} {$j <= $nf} {incr j} {
            lappend stripes [expr {$dx0 + 29 + $j * $pitch}]
        }
    }

    # Offsets are in 5 nm units: the kit's source and drain stripes are 46
    # wide and start 29 in from the diffusion edge, and 28 is the metal1
    # spacing. The bars below the diffusion are drain, then source.

    # gate bar over the gate contact pads
    set gate_y [expr {$dy1 + $to_gate_contact}]
    set gate [list $dx0 [expr {$gate_y - 23}] $dx1 [expr {$gate_y + 37}]]
    paint_rect metal1 $gate

    # drain and source bars
    set drain [list $dx0 [expr {$dy0 - 88}] $dx1 [expr {$dy0 - 28}]]
    set source [list $dx0 [expr {$dy0 - 176}] $dx1 [expr {$dy0 - 116}]]
    paint_rect metal1 $drain
    paint_rect metal1 $source
    set j 0
    foreach x $stripes {
        if {[incr j] % 2} {
            paint_rect metal1 [list [expr {$x - 23}] [lindex $drain 1] [expr {$x + 23}] $dy0]
        } else {
            paint_rect locali [list [expr {$x - 17}] [lindex $source 1] [expr {$x + 17}] [expr {$dy0 - 4}]]
            paint_rect mcon [list [expr {$x - 17}] [expr {[lindex $source 1] + 13}] \
                                 [expr {$x + 17}] [expr {[lindex $source 1] + 47}]]
        }
    }

    # the kit's own well around each device is left out, since the row
    # paints one well per segment
    set extent [list $dx0 [lindex $source 1] $dx1 [lindex $gate 3]]
    foreach layer {poly locali metal1} {
        set extent [union $extent [layer_bbox $layer]]
    }
    set well_top [lindex $diff 3]
    if {$kind eq "pfet"} {
        set well_top [lindex [layer_bbox nwell] 3]
    }
    set info [dict create name $name extent $extent diff $diff well_top $well_top \
        terminals [dict create g [list metal1 $gate up] d [list metal1 $drain down] \
                       s [list metal1 $source down]] \
        lo_reach [lindex $drain 3] hi_reach [lindex $gate 1]]
    dict set cells $name $info
    return $info
}

# Poly resistor of one or more straight segments in series. The segments
# stand side by side and are joined at alternate ends on metal1.
proc layout::res_cell {kind device lengths} {
    variable cells
    set name [format "ota_%s_%s" $kind [string map {. p} [join $lengths _]]]
    if {![new_cell $name]} {
        return [dict get $cells $name]
    }

    set pitch 180
    set heads {}
    set index 0
    foreach length $lengths {
        set segment [format "ota_%s_segment_%s" $kind [string map {. p} $length]]
        if {![dict exists $cells $segment]} {
            cellname create $segment
            load $segment
            box values 0 0 0 0
            set params [dict merge [sky130::${device}_defaults] \
                [dict create l $length guard 0]]
            sky130::${device}_draw $params
            dict set cells $segment [layer_bbox metal1]
            load $name
        }
        set x [expr {$index * $pitch}]
        box values 0 0 0 0
        getcell $segment child 0 0 parent $x 0
        lassign [dict get $cells $segment] mx0 my0 mx1 my1
        lappend heads [list [expr {$x + $mx0}] $my0 [expr {$x + $mx1}] $my1]
        incr index
    }

    # series joints, alternately at the top and the bottom
    set count [llength $lengths]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $heads $i] ax0 ay0 ax1 ay1
        lassign [lindex $heads [expr {$i + 1}]] bx0 by0 bx1 by1
        if {$i % 2 == 0} {
            set top [expr {min($ay1, $by1)}]
            paint_rect metal1 [list $ax0 [expr {$top - 60}] $bx1 [expr {max($ay1, $by1)}]]
        } else {
            set bottom [expr {max($ay0, $by0)}]
            paint_rect metal1 [list $ax0 [expr {min($ay0, $by0)}] $bx1 [expr {$bottom + 60}]]
        }
    }

    # terminal bars reach outwards from the first and the last segment
    lassign [lindex $heads 0] ax0 ay0 ax1 ay1
    set first [list [expr {$ax0 - 150}] $ay0 $ax1 [expr {$ay0 + 60}]]
    paint_rect metal1 $first
    lassign [lindex $heads end] bx0 by0 bx1 by1
    if {$count % 2 == 1} {
        set last [list $bx0 [expr {$by1 - 60}] [expr {$bx1 + 150}] $by1]
        set side up
        set hi_reach [lindex $last 1]
    } else {
        set last [list $bx0 $by0 [expr {$bx1 + 150}] [expr {$by0 + 60}]]
        set side down
        set hi_reach $by1
    }
    paint_rect metal1 $last

    set extent [layer_bbox *]
    set info [dict create name $name extent $extent \
        terminals [dict create r0 [list metal1 $first down] r1 [list metal1 $last $side]] \
        lo_reach [expr {min([lindex $first 3], [lindex $last 3])}] hi_reach $hi_reach]
    dict set cells $name $info
    return $info
}

# MIM capacitor. The bottom plate is reached through a metal3 tab below
# the plate; the top plate through a metal4 tab, via3 and a metal3 pad
# above the plate. Other metal3 keeps 1.2 um from the plate and 1.34 um
# from capm (capm.2b, capm.11).
proc layout::mim_cell {side} {
    variable cells
    set name [format "ota_mim_%s" [string map {. p} $side]]
    if {![new_cell $name]} {
        return [dict get $cells $name]
    }

    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $side l $side bconnect 0 tconnect 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    lassign [layer_bbox metal3] px0 py0 px1 py1
    lassign [layer_bbox mimcap] cx0 cy0 cx1 cy1

    set bottom [list $px0 [expr {$py0 - 100}] $px1 $py0]
    paint_rect metal3 $bottom

    # top plate tab at the left end of the pad, terminal right of it
    set pad [list $px0 [expr {$py1 + 260}] $px1 [expr {$py1 + 360}]]
    set tab [list [expr {$cx0 + 40}] [expr {$cy1 - 200}] [expr {$cx0 + 240}] [lindex $pad 3]]
    paint_rect metal4 $tab
    paint_rect metal3 $pad
    paint_rect via3 [list [expr {$cx0 + 58}] [expr {$py1 + 278}] [expr {$cx0 + 222}] [expr {$py1 + 342}]]
    set top [list [expr {[lindex $tab 2] + 60}] [lindex $pad 1] $px1 [lindex $pad 3]]

    set extent [layer_bbox *]
    set info [dict create name $name extent $extent \
        terminals [dict create c1 [list metal3 $bottom down] c0 [list metal3 $top up]] \
        lo_reach [expr {[lindex $extent 1] - 260}] hi_reach [expr {[lindex $extent 3] + 80}]]
    dict set cells $name $info
    return $info
}
