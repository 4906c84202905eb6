# Floorplan of the ota block: rows from bottom to top, p side on the left

namespace eval layout {
    variable instances {}
    variable sizes {}
    variable kit {}
    variable fingers_drawn {}
}

proc layout::load_design {path} {
    variable instances
    variable sizes
    variable kit
    variable mirror_nets
    set sizes [zantrim::sizes::read $path]
    set kit [zantrim::kit::load sky130]
    foreach instance [zantrim::topology::ota] {
        dict set instances [dict get $instance name] $instance
    }

    set mirror_nets {}
    set pairs {n1p n1n inp inn outp outn zp zn senp senn et1 et2 cmc cmr cms vcm}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend pairs trim\[$bit\] tb$bit
    }
    foreach {a b} $pairs {
        dict set mirror_nets $a $b
        dict set mirror_nets $b $a
    }
}

proc layout::fingers {name} {
    variable instances
    variable sizes
    return [dict get $sizes devices [dict get $instances $name size] ng]
}

# A whole MOS instance, or unit k of n near-equal units of it
proc layout::mos {name {mirror 0} {unit {0 1}}} {
    variable instances
    variable sizes
    variable kit
    variable fingers_drawn
    lassign $unit index count
    set ng [fingers $name]
    if {$ng < $count} {
        error "$name has $ng fingers, fewer than its $count units"
    }
    set nf [expr {$ng / $count + ($index < $ng % $count ? 1 : 0)}]
    set instance [dict get $instances $name]
    set l [dict get $sizes devices [dict get $instance size] L]
    set info [mos_cell [dict get $instance kind] [dict get $kit finger_w] $l $nf]
    lassign [dict get $instance nets] d g s b
    dict incr fingers_drawn $name $nf
    return [dict create type mos name $name info $info mirror $mirror \
        nets [dict create d $d g $g s $s] bulk $b]
}

# One-finger dummy with every terminal on one net, at the length of a device
proc layout::dummy {like net {mirror 0}} {
    variable instances
    variable sizes
    variable kit
    set instance [dict get $instances $like]
    set l [dict get $sizes devices [dict get $instance size] L]
    set info [mos_cell [dict get $instance kind] [dict get $kit finger_w] $l 1]
    return [dict create type mos name dummy info $info mirror $mirror \
        nets [dict create d $net g $net s $net] bulk $net]
}

# MIM capacitor, or poly resistor in segments no longer than a given length
proc layout::passive {name {mirror 0} {longest 0}} {
    variable instances
    variable sizes
    variable kit
    variable fingers_drawn
    set instance [dict get $instances $name]
    set kind [dict get $instance kind]
    set nets [dict get $instance nets]
    set value [dict get $sizes [dict get $instance size]]
    dict incr fingers_drawn $name 1
    if {$kind eq "mim"} {
        set info [mim_cell [zantrim::kit::mim_side $kit $value]]
        lassign $nets c0 c1
        return [dict create type mim name $name info $info mirror $mirror \
            nets [dict create c0 $c0 c1 $c1]]
    }
    set length [zantrim::kit::res_length $kit $kind $value]
    set count [expr {$longest > 0 ? int(ceil($length / $longest)) : 1}]
    set info [res_cell $kind [dict get $kit devices $kind] [split_length $length $count]]
    lassign $nets r0 r1
    return [dict create type res name $name info $info mirror $mirror \
        nets [dict create r0 $r0 r1 $r1]]
}

# Split a length into segments on the 5 nm grid that add up exactly
proc layout::split_length {length count} {
    set total [u $length]
    set base [expr {$total / $count}]
    set extra [expr {$total % $count}]
    set lengths {}
    for {set i 0} {$i < $count} {incr i} {
        set units [expr {$base + ($i >= $count - $extra ? 1 : 0)}]
        lappend lengths [um $units]
    }
    return $lengths
}

proc layout::segment {well tap items {gap 100} {space 400}} {
    foreach item $items {
        if {[dict get $item type] ne "mos"} continue
        set bulk [dict get $item bulk]
        set expected [expr {$well eq "" ? $tap : $well}]
        if {$bulk ne $expected} {
            error "[dict get $item name] has bulk $bulk but sits on $expected"
        }
    }
    return [dict create well $well tap $tap items $items gap $gap space $space]
}

proc layout::strip {width side} {
    return [list [dict create well "" tap "" space 0 gap 0 \
        items [list [dict create type strip net vss width $width side $side]]]]
}

proc layout::floorplan {} {
    variable sizes
    variable kit

    set rows [list [boundary_row bottom_edge]]

    # second stage NMOS and trim switches at the sides, bias mirror,
    # inverters and cal switch in the middle
    set left [list [mos M6]]
    set right {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend left [mos MSP$bit]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend right [mos MSN$bit 1]
    }
    lappend right [mos M6B 1]
    set centre [list [mos MIN4] [mos MIN3] [mos MIN2] [mos MB1] [mos MB4] \
        [mos MB2] [mos MCN] [mos MCIN] [mos MIN1] [mos MIN0]]
    lappend rows [row_make nmos_bias 0 [list [segment "" vss [concat $left $centre $right]]]]

    # second stage PMOS, tail source and error amplifier tails
    lappend rows [row_make pmos_stage 0 [list [segment vdd vdd \
        [list [mos MET1] [mos M7] [mos M5] [mos M7B 1] [mos MET2 1]]]]]

    # long PMOS: error amplifier sinks, DAC units and the two bias diodes
    foreach part {0 1} name {pmos_long_a pmos_long_b} {
        lappend rows [row_make $name 0 [list [segment vdd vdd \
            [list [mos MCR1 0 [list $part 2]] [mos MU3 0 [list $part 2]] \
                 [mos MCR2 1 [list $part 2]]]]]]
    }
    lappend rows [row_make pmos_long_c 0 [list [segment vdd vdd \
        [list [mos MB3] [mos MU4 0 {0 2}] [mos MU2] [mos MU4 1 {1 2}]]]]]
    lappend rows [row_make pmos_long_d 0 [list [segment vdd vdd \
        [list [mos MIP4] [mos MIP3] [mos MIP2] [mos MDR 0 {0 2}] [mos MU0] [mos MU1] \
             [mos MDR 1 {1 2}] [mos MIP1] [mos MIP0] [mos MCIP] [mos MCP]]]]]

    # error amplifier pair, each half in its own well
    lappend rows [row_make error_pair 0 [list \
        [segment et1 et1 [list [mos ME1]]] [segment et2 et2 [list [mos ME2 1]]]]]

    # input pair: ABBA over BAAB, one dummy at each end of each row. The
    # sizes reader refuses a count that is no multiple of 4. Such a count,
    # which only a patched copy of the reader lets through, is drawn in
    # near-equal quarters and its centroid is then only close.
    foreach name {M1 M2} {
        if {[fingers $name] < 4} {
            error "$name has [fingers $name] fingers; the common centroid needs at least 4"
        }
    }
    set a {M1 M2 M2 M1}
    set b {M2 M1 M1 M2}
    foreach order [list $a $b] row {pair_a pair_b} flip {0 1} {
        set items [list [dummy M1 tail]]
        foreach name $order k {0 1 2 3} {
            lappend items [mos $name [expr {$k >= 2}] [list $k 4]]
        }
        lappend items [dummy M1 tail 1]
        set pair_rows($row) [row_make $row $flip [list [segment tail tail $items]]]
    }
    set ring_width [expr {max([dict get $pair_rows(pair_a) x1] - [dict get $pair_rows(pair_a) x0], \
        [dict get $pair_rows(pair_b) x1] - [dict get $pair_rows(pair_b) x0]) + 2 * 300 + 2 * 74}]
    lappend rows [row_make ring_bottom 0 [strip $ring_width down]]
    lappend rows $pair_rows(pair_a) $pair_rows(pair_b)
    lappend rows [row_make ring_top 0 [strip $ring_width up]]

    # first stage loads and the error amplifier diodes
    for {set k 0} {$k < 3} {incr k} {
        set unit [list $k 3]
        lappend rows [row_make nmos_long_$k 0 [list [segment "" vss \
            [list [mos M3 0 $unit] [mos MD1 0 $unit] [mos MD2 1 $unit] [mos M4 1 $unit]]]]]
    }

    # Miller and common-mode capacitors. The resistors lie under the Miller
    # capacitors in segments that fit their height, which keeps the row no
    # wider than the transistor rows.
    set longest [expr {[zantrim::kit::mim_side $kit [dict get $sizes cc]] - 4.5}]
    set left [passive CC1]
    dict set left under [list [passive RCM1 0 $longest] [passive RZ1 0 $longest]]
    set right [passive CC2 1]
    dict set right under [list [passive RZ2 1 $longest] [passive RCM2 1 $longest]]
    lappend rows [row_make passives 0 [list [segment "" "" \
        [list [passive CCM1] $left [passive RDEG 0 $longest] $right [passive CCM2 1]] 300]]]

    lappend rows [boundary_row top_edge]
    check_fingers

    set pins {}
    foreach pin [zantrim::topology::pins] {
        dict set pins $pin [expr {$pin in {inp inn outp outn senp senn vcm vdd} ? "top" : "bottom"}]
    }
    return [list $rows {{ring_bottom ring_top}} $pins]
}

# Every instance of the topology is drawn with exactly its finger count
proc layout::check_fingers {} {
    variable instances
    variable fingers_drawn
    dict for {name instance} $instances {
        set expected [expr {[dict get $instance kind] in {nfet pfet} ? [fingers $name] : 1}]
        set drawn [expr {[dict exists $fingers_drawn $name] ? [dict get $fingers_drawn $name] : 0}]
        if {$drawn != $expected} {
            error "$name is drawn with $drawn of its $expected fingers"
        }
    }
}
