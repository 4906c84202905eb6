# Rows of devices and the channel router between them

# wire sizes in 5 nm units
namespace eval layout {
    variable wire 60
    variable m2_space 28
    variable via2 56
    variable track_h 66
    variable track_pitch 126
    variable min_track 150
    variable mirror_nets {}
}

# Row geometry in row-local coordinates, drawn upright: y = 0 at the lowest
# shape, before any flip. Items are placed left to right and the row is
# then centred on x = 0, so a row listed symmetrically is mirror symmetric.
proc layout::row_make {name flip segments} {
    set items {}
    set taps {}
    set wells {}
    set cursor 0
    set first_segment 1
    foreach segment $segments {
        if {!$first_segment} {
            incr cursor [dict get $segment space]
        }
        set first_segment 0
        set segment_x0 $cursor
        set first_item 1
        foreach item [dict get $segment items] {
            if {!$first_item} {
                incr cursor [dict get $segment gap]
            }
            set first_item 0
            dict set item tap [dict get $segment tap]
            dict set item segment $segment_x0
            switch [dict get $item type] {
                strip {
                    dict set item x0 $cursor
                    incr cursor [dict get $item width]
                    dict set item x1 $cursor
                }
                default {
                    # an odd width gets one unit of space on its outer side
                    lassign [dict get $item info extent] ex0 ey0 ex1 ey1
                    set width [expr {$ex1 - $ex0}]
                    set pad [expr {$width % 2}]
                    if {[dict get $item mirror]} {
                        dict set item px [expr {$cursor + $pad + $ex1}]
                    } else {
                        dict set item px [expr {$cursor - $ex0}]
                    }
                    set centre [expr {$cursor + ($width + $pad) / 2}]
                    incr cursor [expr {$width + $pad}]
                }
            }
            lappend items $item

            # items drawn underneath this one, centred on it
            if {[dict exists $item under]} {
                set under [dict get $item under]
                set total [expr {([llength $under] - 1) * [dict get $segment gap]}]
                foreach other $under {
                    lassign [dict get $other info extent] ex0 ey0 ex1 ey1
                    incr total [expr {$ex1 - $ex0 + ($ex1 - $ex0) % 2}]
                }
                set x [expr {$centre - $total / 2}]
                foreach other $under {
                    lassign [dict get $other info extent] ex0 ey0 ex1 ey1
                    set width [expr {$ex1 - $ex0}]
                    set pad [expr {$width % 2}]
                    if {[dict get $other mirror]} {
                        dict set other px [expr {$x + $pad + $ex1}]
                    } else {
                        dict set other px [expr {$x - $ex0}]
                    }
                    dict set other tap ""
                    dict set other segment $segment_x0
                    lappend items $other
                    incr x [expr {$width + $pad + [dict get $segment gap]}]
                }
            }
        }
        dict set segment x0 $segment_x0
        dict set segment x1 $cursor
        if {[dict get $segment tap] ne ""} {
            lappend taps [list [dict get $segment tap] $segment_x0 $cursor [dict get $segment well]]
        }
        if {[dict get $segment well] ne ""} {
            lappend wells [list [dict get $segment well] $segment_x0 $cursor]
        }
    }

    # centre, keeping the width even so that mirror images land on the grid
    if {$cursor % 2} {incr cursor}
    set shift [expr {-$cursor / 2}]

    # vertical placement: MOS diffusion bottoms on y = 0, other items on the
    # lowest MOS shape
    set mos_bottom 0
    foreach item $items {
        if {[dict get $item type] eq "mos"} {
            set bottom [expr {[lindex [dict get $item info extent] 1] - [lindex [dict get $item info diff] 1]}]
            set mos_bottom [expr {min($mos_bottom, $bottom)}]
        }
    }
    if {[llength $taps]} {
        set mos_bottom [expr {min($mos_bottom, -271)}]
    }
    if {[llength $wells]} {
        set mos_bottom [expr {min($mos_bottom, -307)}]
    }

    set placed {}
    set terminals {}
    set shapes {}
    set extent ""
    set lo_reach ""
    set hi_reach ""
    foreach item $items {
        set type [dict get $item type]
        if {$type eq "strip"} {
            set x0 [expr {[dict get $item x0] + $shift}]
            set x1 [expr {[dict get $item x1] + $shift}]
            set rect [list $x0 0 $x1 74]
            lappend shapes [list strip $rect]
            lappend terminals [list [dict get $item net] metal1 \
                [list [expr {$x0 + 12}] 7 [expr {$x1 - 12}] 67] [dict get $item side]]
            set extent [union $extent $rect]
            continue
        }
        set info [dict get $item info]
        set mirror [dict get $item mirror]
        set px [expr {[dict get $item px] + $shift}]
        if {$type eq "mos"} {
            set py [expr {-[lindex [dict get $info diff] 1]}]
        } else {
            set py [expr {$mos_bottom - [lindex [dict get $info extent] 1]}]
        }
        dict set item px $px
        dict set item py $py
        lappend placed $item

        set local_extent [place_rect [dict get $info extent] $mirror $px $py]
        set extent [union $extent $local_extent]
        if {$type ne "mos"} {
            dict for {terminal spec} [dict get $info terminals] {
                lassign $spec layer rect side
                set net [dict get $item nets $terminal]
                lappend terminals [list $net $layer [place_rect $rect $mirror $px $py] $side]
            }
        }
        set lo [expr {[dict get $info lo_reach] + $py}]
        set hi [expr {[dict get $info hi_reach] + $py}]
        set lo_reach [expr {$lo_reach eq "" ? $lo : min($lo_reach, $lo)}]
        set hi_reach [expr {$hi_reach eq "" ? $hi : max($hi_reach, $hi)}]
    }

    # MOS terminals, with bars reaching into the gaps between devices
    set count [llength $placed]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $placed $i]
        if {[dict get $item type] ne "mos"} continue
        set previous ""
        set next ""
        if {$i > 0 && [dict get [lindex $placed [expr {$i - 1}]] type] eq "mos" &&
            [dict get [lindex $placed [expr {$i - 1}]] segment] == [dict get $item segment]} {
            set previous [lindex $placed [expr {$i - 1}]]
        }
        if {$i < $count - 1 && [dict get [lindex $placed [expr {$i + 1}]] type] eq "mos" &&
            [dict get [lindex $placed [expr {$i + 1}]] segment] == [dict get $item segment]} {
            set next [lindex $placed [expr {$i + 1}]]
        }
        lassign [mos_terminals $item $previous $next] item_terminals item_shapes
        lappend terminals {*}$item_terminals
        lappend shapes {*}$item_shapes
    }

    # taps and wells of the segments
    foreach tap $taps {
        lassign $tap net x0 x1 well
        set x0 [expr {$x0 + $shift}]
        set x1 [expr {$x1 + $shift}]
        lappend shapes [list tap [list $x0 -271 $x1 -197] [expr {$well ne ""}]]
        lappend terminals [list $net metal1 [list [expr {$x0 + 12}] -264 [expr {$x1 - 12}] -204] down]
        set extent [union $extent [list $x0 -271 $x1 -197]]
    }
    set well_rects {}
    foreach well $wells {
        lassign $well net x0 x1
        set top 0
        foreach item $placed {
            if {[dict get $item type] ne "mos"} continue
            set top [expr {max($top, [dict get $item info well_top] + [dict get $item py])}]
        }
        set rect [list [expr {$x0 + $shift - 40}] -307 [expr {$x1 + $shift + 40}] $top]
        lappend well_rects [list $net $rect]
        set extent [union $extent $rect]
    }

    # normalise so that the row starts at y = 0
    set base [lindex $extent 1]
    set height [expr {[lindex $extent 3] - $base}]
    set row [dict create name $name flip $flip height $height]
    set items {}
    foreach item $placed {
        dict set item py [expr {[dict get $item py] - $base}]
        lappend items $item
    }
    dict set row items $items
    set moved {}
    foreach terminal $terminals {
        lassign $terminal net layer rect side
        lappend moved [list $net $layer [shift_rect $rect 0 [expr {-$base}]] $side]
    }
    dict set row terminals $moved
    set moved {}
    foreach shape $shapes {
        lset shape 1 [shift_rect [lindex $shape 1] 0 [expr {-$base}]]
        lappend moved $shape
    }
    dict set row shapes $moved
    set moved {}
    foreach well $well_rects {
        lassign $well net rect
        lappend moved [list $net [shift_rect $rect 0 [expr {-$base}]]]
    }
    dict set row wells $moved
    dict set row x0 [expr {[lindex $extent 0]}]
    dict set row x1 [expr {[lindex $extent 2]}]
    if {$lo_reach eq ""} {
        set lo_reach $base
        set hi_reach [lindex $extent 3]
    }
    dict set row lo_reach [expr {$lo_reach - $base}]
    dict set row hi_reach [expr {$hi_reach - $base}]
    return $row
}

# Terminals of a placed MOS unit. A source on the tap net of its segment is
# strapped to the tap, and so is a drain when the source is too (dummies).
# Gate bars take half of each gap. A source or drain bar takes the whole gap
# unless the neighbour's bar at the same height reaches into it as well.
proc layout::mos_terminals {item previous next} {
    set info [dict get $item info]
    set tap [dict get $item tap]
    set nets [dict get $item nets]
    set terminals {}
    set shapes {}
    lassign [mos_span $item] x0 x1
    set reach [mos_reach $item]

    set strapped {}
    if {[dict get $nets s] eq $tap} {
        lappend strapped s
        lappend shapes [list metal1 [list $x0 -204 $x1 -176]]
        if {[dict get $nets d] eq $tap} {
            lappend strapped d
            lappend shapes [list metal1 [list $x0 -116 $x1 -88]]
        }
    }

    dict for {terminal spec} [dict get $info terminals] {
        if {$terminal in $strapped} continue
        lassign $spec layer rect side
        set rect [place_rect $rect [dict get $item mirror] [dict get $item px] [dict get $item py]]
        lassign $rect rx0 ry0 rx1 ry1
        if {$terminal eq "g"} {
            if {$previous ne ""} {
                set rx0 [expr {[half [expr {[lindex [mos_span $previous] 1] + $x0}]] + 14}]
            }
            if {$next ne ""} {
                set rx1 [expr {[half [expr {$x1 + [lindex [mos_span $next] 0]}]] - 14}]
            }
        } elseif {[dict get $reach $terminal] eq "left" && $previous ne ""} {
            set other [lindex [mos_span $previous] 1]
            if {[bar_reaches $previous $terminal right]} {
                set rx0 [expr {[half [expr {$other + $x0}]] + 14}]
            } else {
                set rx0 [expr {$other + 28}]
            }
        } elseif {[dict get $reach $terminal] eq "right" && $next ne ""} {
            set other [lindex [mos_span $next] 0]
            if {[bar_reaches $next $terminal left]} {
                set rx1 [expr {[half [expr {$x1 + $other}]] - 14}]
            } else {
                set rx1 [expr {$other - 28}]
            }
        }
        set rect [list $rx0 $ry0 $rx1 $ry1]
        lappend shapes [list metal1 $rect]
        lappend terminals [list [dict get $nets $terminal] $layer $rect $side]
    }
    return [list $terminals $shapes]
}

proc layout::mos_span {item} {
    lassign [place_rect [dict get $item info diff] [dict get $item mirror] \
        [dict get $item px] [dict get $item py]] x0 y0 x1 y1
    return [list $x0 $x1]
}

# Half of an integer, rounded towards zero so that mirror images stay exact
proc layout::half {value} {
    return [expr {$value < 0 ? -((-$value) / 2) : $value / 2}]
}

# Sources reach outwards from the axis and drains inwards. A device centred
# on the axis keeps its bars to itself.
proc layout::mos_reach {item} {
    lassign [mos_span $item] x0 x1
    if {$x0 == -$x1} {
        return {s none d none}
    }
    if {[dict get $item mirror]} {
        return {s right d left}
    }
    return {s left d right}
}

# Whether a neighbour's source or drain bar at the same height as this
# terminal's bar reaches into the shared gap from the given side
proc layout::bar_reaches {item terminal side} {
    if {[dict get $item nets s] eq [dict get $item tap] && $terminal eq "s"} {
        return 0
    }
    if {[dict get $item nets d] eq [dict get $item tap] && [dict get $item nets s] eq [dict get $item tap] && $terminal eq "d"} {
        return 0
    }
    return [expr {[dict get [mos_reach $item] $terminal] eq $side}]
}

# Empty row at the top or the bottom edge, where the pins end
proc layout::boundary_row {name} {
    return [dict create name $name flip 0 height 60 items {} terminals {} shapes {} \
        wells {} x0 0 x1 0 lo_reach 0 hi_reach 60]
}

proc layout::place_rect {rect mirror px py} {
    lassign $rect x0 y0 x1 y1
    if {$mirror} {
        return [list [expr {$px - $x1}] [expr {$py + $y0}] [expr {$px - $x0}] [expr {$py + $y1}]]
    }
    return [list [expr {$px + $x0}] [expr {$py + $y0}] [expr {$px + $x1}] [expr {$py + $y1}]]
}

proc layout::shift_rect {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Flip a row-local rectangle for a row drawn upside down
proc layout::row_rect {row rect} {
    if {![dict get $row flip]} {
        return $rect
    }
    set height [dict get $row height]
    lassign $rect x0 y0 x1 y1
    return [list $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]]
}

proc layout::mirror_net {net} {
    variable mirror_nets
    if {[dict exists $mirror_nets $net]} {
        return [dict get $mirror_nets $net]
    }
    return $net
}

# Whether x range a..b is clear of stubs and trunks. Metal of the same
# net may lie exactly on top, where the vias coincide as well.
proc layout::interval_free {intervals a b net} {
    variable m2_space
    foreach interval $intervals {
        lassign $interval c d other
        if {$other eq $net && $a == $c} continue
        if {$a < $d + $m2_space && $c < $b + $m2_space} {
            return 0
        }
    }
    return 1
}

# Candidate x positions from the preferred one outwards, in 10-unit steps
proc layout::candidates {low high preferred} {
    set preferred [expr {max($low, min($high, $preferred))}]
    set list [list $preferred]
    for {set step 10} {$preferred - $step >= $low || $preferred + $step <= $high} {incr step 10} {
        if {$preferred + $step <= $high} {lappend list [expr {$preferred + $step}]}
        if {$preferred - $step >= $low} {lappend list [expr {$preferred - $step}]}
    }
    return $list
}

# Route the rows. Pins leave at the top or the bottom edge on the end of
# their net's trunk.
proc layout::route {rows rings pins} {
    variable wire
    variable track_h
    variable track_pitch
    variable min_track

    set row_count [llength $rows]
    set channel_count [expr {$row_count - 1}]
    set last_channel [expr {$channel_count - 1}]

    # terminals with their channel
    set terminals {}
    set block_x0 0
    set block_x1 0
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $rows $r]
        set block_x0 [expr {min($block_x0, [dict get $row x0])}]
        set block_x1 [expr {max($block_x1, [dict get $row x1])}]
        foreach terminal [dict get $row terminals] {
            lassign $terminal net layer rect side
            set rect [row_rect $row $rect]
            if {[dict get $row flip]} {
                set side [expr {$side eq "up" ? "down" : "up"}]
            }
            set channel [expr {$side eq "up" ? $r : $r - 1}]
            if {$channel < 0 || $channel >= $channel_count} {
                error "terminal of net $net in row [dict get $row name] faces no channel"
            }
            lappend terminals [dict create net $net layer $layer rect $rect row $r channel $channel]
        }
    }

    # nets of each channel, channels of each net
    set net_channels {}
    foreach terminal $terminals {
        set net [dict get $terminal net]
        set channel [dict get $terminal channel]
        if {![dict exists $net_channels $net] || $channel ni [dict get $net_channels $net]} {
            dict lappend net_channels $net $channel
        }
    }
    dict for {net side} $pins {
        if {![dict exists $net_channels $net]} {
            error "pin $net has no terminal in the block"
        }
    }

    set stubs [place_stubs $terminals $channel_count]
    set occupied [lindex $stubs 1]
    set stubs [lindex $stubs 0]

    # trunks: spans of the nets over channels, stretched to the edge for pins
    set spans {}
    dict for {net channels} $net_channels {
        set low [tcl::mathfunc::min {*}$channels]
        set high [tcl::mathfunc::max {*}$channels]
        if {[dict exists $pins $net]} {
            if {[dict get $pins $net] eq "bottom"} {
                set low 0
            } else {
                set high $last_channel
            }
        } elseif {$low == $high} {
            continue
        }
        dict set spans $net [list $low $high]
    }
    set trunks [place_trunks $terminals $stubs $spans $occupied $block_x0 $block_x1]

    # track extents in each channel
    set tracks [lrepeat $channel_count {}]
    for {set c 0} {$c < $channel_count} {incr c} {
        set points {}
        set index 0
        foreach terminal $terminals {
            if {[dict get $terminal channel] == $c} {
                dict lappend points [dict get $terminal net] [lindex $stubs $index]
            }
            incr index
        }
        set list {}
        dict for {net xs} $points {
            if {[dict exists $trunks $net]} {
                lappend xs {*}[dict get $trunks $net xs]
            }
            if {[llength $xs] < 2} {
                error "net $net has a single terminal"
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 10}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + $wire + 10}]

            # metal3 minimum area (m3.6)
            set short [expr {$min_track - ($x1 - $x0)}]
            if {$short > 0} {
                set x0 [expr {$x0 - ($short + 1) / 2}]
                set x1 [expr {$x1 + ($short + 1) / 2}]
            }
            lappend list [list $net $x0 $x1]
        }
        lset tracks $c $list
    }
    set levels [pack_tracks $tracks]

    # vertical placement of rows and channels
    set row_y [list 0]
    set channel_base {}
    for {set c 0} {$c < $channel_count} {incr c} {
        set below [lindex $rows $c]
        set above [lindex $rows [expr {$c + 1}]]
        set below_h [dict get $below height]
        if {[dict get $below flip]} {
            set below_reach [expr {$below_h - [dict get $below lo_reach]}]
        } else {
            set below_reach [dict get $below hi_reach]
        }
        if {[dict get $above flip]} {
            set above_reach [expr {[dict get $above height] - [dict get $above hi_reach]}]
        } else {
            set above_reach [dict get $above lo_reach]
        }
        set count [lindex $levels $c 1]
        set needed [expr {$count ? $count * $track_pitch - ($track_pitch - $track_h) : 0}]
        set gap [expr {max([row_spacing $below $above], \
            $needed - ($below_h - $below_reach) - $above_reach)}]
        set y_below [lindex $row_y $c]
        set base [expr {$y_below + $below_reach}]
        set room [expr {$y_below + $below_h + $gap + $above_reach - $base}]
        lappend channel_base [expr {$base + ($room - $needed) / 2}]
        lappend row_y [expr {$y_below + $below_h + $gap}]
    }
    set block_y1 [expr {[lindex $row_y end] + [dict get [lindex $rows end] height]}]

    # rows, wells across channels and guard rings
    for {set r 0} {$r < $row_count} {incr r} {
        draw_row [lindex $rows $r] [lindex $row_y $r]
    }
    for {set c 0} {$c < $channel_count} {incr c} {
        bridge_wells [lindex $rows $c] [lindex $row_y $c] \
            [lindex $rows [expr {$c + 1}]] [lindex $row_y [expr {$c + 1}]]
    }
    foreach ring $rings {
        draw_ring $rows $row_y {*}$ring
    }

    # tracks
    set track_y {}
    for {set c 0} {$c < $channel_count} {incr c} {
        foreach track [lindex $levels $c 0] {
            lassign $track net x0 x1 level
            set y0 [expr {[lindex $channel_base $c] + $level * $track_pitch}]
            dict set track_y $c $net [expr {$y0 + $track_h / 2}]
            paint_rect metal3 [list $x0 $y0 $x1 [expr {$y0 + $track_h}]]
        }
    }

    # stubs
    set index 0
    foreach terminal $terminals {
        set x [lindex $stubs $index]
        incr index
        set c [dict get $terminal channel]
        lassign [shift_rect [dict get $terminal rect] 0 [lindex $row_y [dict get $terminal row]]] tx0 ty0 tx1 ty1
        set ty [expr {($ty0 + $ty1) / 2}]
        set cy [dict get $track_y $c [dict get $terminal net]]
        paint_rect metal2 [list $x [expr {min($ty, $cy) - 40}] [expr {$x + $wire}] [expr {max($ty, $cy) + 40}]]
        if {[dict get $terminal layer] eq "metal1"} {
            paint_rect via1 [list $x [expr {$ty - 30}] [expr {$x + $wire}] [expr {$ty + 30}]]
        } else {
            paint_rect via2 [via2_rect $x $ty]
        }
        paint_rect via2 [via2_rect $x $cy]
    }

    # trunks, and the pins on their ends
    set pin_rects {}
    set trunk_count 0
    dict for {net trunk} $trunks {
        set ys {}
        for {set c [dict get $trunk low]} {$c <= [dict get $trunk high]} {incr c} {
            if {[dict exists $track_y $c $net]} {
                lappend ys [dict get $track_y $c $net]
            }
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 40}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 40}]
        set side [expr {[dict exists $pins $net] ? [dict get $pins $net] : ""}]
        if {$side eq "bottom"} {
            set y0 0
        } elseif {$side eq "top"} {
            set y1 $block_y1
        }
        foreach x [dict get $trunk xs] {
            incr trunk_count
            paint_rect metal2 [list $x $y0 [expr {$x + $wire}] $y1]
            foreach y $ys {
                paint_rect via2 [via2_rect $x $y]
            }
            if {$side eq "bottom"} {
                lappend pin_rects [list $net [list $x 0 [expr {$x + $wire}] 60]]
            } elseif {$side eq "top"} {
                lappend pin_rects [list $net [list $x [expr {$y1 - 60}] [expr {$x + $wire}] $y1]]
            }
        }
    }

    set level_counts {}
    foreach channel $levels {
        lappend level_counts [lindex $channel 1]
    }
    return [dict create pins $pin_rects row_y $row_y \
        extent [list $block_x0 0 $block_x1 $block_y1] \
        channels $level_counts trunks $trunk_count]
}

# Stub x for every terminal, narrowest terminals first. A terminal whose
# mirror image carries the mirrored net, or the same net, takes the
# mirrored x as well.
proc layout::place_stubs {terminals channel_count} {
    variable wire
    variable m2_space

    set order {}
    set lookup {}
    set index 0
    foreach terminal $terminals {
        lassign [dict get $terminal rect] x0 y0 x1 y1
        lappend order [list $index [expr {$x1 - $x0}]]
        dict set lookup [list [dict get $terminal net] [dict get $terminal channel] $x0 $y0 $x1 $y1] $index
        incr index
    }
    set order [lsort -integer -index 1 $order]
    set partner {}
    set index 0
    foreach terminal $terminals {
        lassign [dict get $terminal rect] x0 y0 x1 y1
        set net [dict get $terminal net]
        foreach image [list [mirror_net $net] $net] {
            set key [list $image [dict get $terminal channel] [expr {-$x1}] $y0 [expr {-$x0}] $y1]
            if {[dict exists $lookup $key] && [dict get $lookup $key] != $index} {
                dict set partner $index [dict get $lookup $key]
                break
            }
        }
        incr index
    }

    set occupied [lrepeat $channel_count {}]
    set stubs [lrepeat [llength $terminals] ""]
    foreach entry $order {
        set index [lindex $entry 0]
        if {[lindex $stubs $index] ne ""} continue
        set terminal [lindex $terminals $index]
        set channel [dict get $terminal channel]
        lassign [dict get $terminal rect] x0 y0 x1 y1
        set low [expr {$x0 + 10}]
        set high [expr {$x1 - 10 - $wire}]
        if {$high < $low} {
            error "terminal of net [dict get $terminal net] is too narrow for a stub"
        }
        set intervals [lindex $occupied $channel]
        set net [dict get $terminal net]
        set mate ""
        set mate_net $net
        if {[dict exists $partner $index]} {
            set mate [dict get $partner $index]
            set mate_net [dict get [lindex $terminals $mate] net]
        }
        set chosen ""
        foreach x [candidates $low $high [expr {($low + $high) / 2}]] {
            if {![interval_free $intervals $x [expr {$x + $wire}] $net]} continue
            if {$mate ne ""} {
                set mx [expr {-$x - $wire}]
                if {$mate_net ne $net && $mx < $x + $wire + $m2_space && $x < $mx + $wire + $m2_space} continue
                if {![interval_free $intervals $mx [expr {$mx + $wire}] $mate_net]} continue
            }
            set chosen $x
            break
        }
        if {$chosen eq ""} {
            error "no room for a stub of net $net in channel $channel"
        }
        lappend intervals [list $chosen [expr {$chosen + $wire}] $net]
        lset stubs $index $chosen
        if {$mate ne ""} {
            set mx [expr {-$chosen - $wire}]
            lappend intervals [list $mx [expr {$mx + $wire}] $mate_net]
            lset stubs $mate $mx
        }
        lset occupied $channel $intervals
    }
    return [list $stubs $occupied]
}

# Trunks for every net that spans channels, longest spans first, near the
# median of the net's stubs. Mirrored nets with the same span take mirrored
# x. A net that is its own mirror image, with mirrored stubs, gets one trunk
# on the axis or a mirrored pair of trunks.
proc layout::place_trunks {terminals stubs spans occupied block_x0 block_x1} {
    variable wire
    variable m2_space

    set order {}
    dict for {net span} $spans {
        lappend order [list $net [expr {[lindex $span 1] - [lindex $span 0]}]]
    }
    set order [lsort -integer -decreasing -index 1 [lsort -index 0 $order]]
    set trunks {}
    foreach entry $order {
        set net [lindex $entry 0]
        if {[dict exists $trunks $net]} continue
        lassign [dict get $spans $net] low high
        set xs {}
        set index 0
        foreach terminal $terminals {
            if {[dict get $terminal net] eq $net} {
                lappend xs [lindex $stubs $index]
            }
            incr index
        }
        set xs [lsort -integer $xs]
        set preferred [lindex $xs [expr {[llength $xs] / 2}]]
        set mate [mirror_net $net]
        if {$mate eq $net} {
            set paired 1
            foreach x $xs {
                if {[expr {-$x - $wire}] ni $xs} {
                    set paired 0
                    break
                }
            }
        } else {
            set paired [expr {[dict exists $spans $mate] &&
                [dict get $spans $mate] eq [dict get $spans $net]}]
        }
        set chosen ""
        foreach x [candidates $block_x0 [expr {$block_x1 - $wire}] $preferred] {
            set mx [expr {-$x - $wire}]
            if {$paired && $mx != $x && $mx < $x + $wire + $m2_space && $x < $mx + $wire + $m2_space} continue
            set free 1
            for {set c $low} {$c <= $high && $free} {incr c} {
                set intervals [lindex $occupied $c]
                if {![interval_free $intervals $x [expr {$x + $wire}] $net]} {set free 0}
                if {$paired && ![interval_free $intervals $mx [expr {$mx + $wire}] $mate]} {set free 0}
            }
            if {$free} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} {
            error "no room for a trunk of net $net"
        }
        set mx [expr {-$chosen - $wire}]
        if {!$paired} {
            set allocations [list $net $chosen]
        } elseif {$mate ne $net} {
            set allocations [list $net $chosen $mate $mx]
        } elseif {$mx == $chosen} {
            set allocations [list $net $chosen]
        } else {
            set allocations [list $net $chosen $net $mx]
        }
        foreach {trunk_net x} $allocations {
            dict set trunks $trunk_net xs [concat [expr {[dict exists $trunks $trunk_net] ?
                [dict get $trunks $trunk_net xs] : {}}] $x]
            dict set trunks $trunk_net low $low
            dict set trunks $trunk_net high $high
            for {set c $low} {$c <= $high} {incr c} {
                set intervals [lindex $occupied $c]
                lappend intervals [list $x [expr {$x + $wire}] $trunk_net]
                lset occupied $c $intervals
            }
        }
    }
    return $trunks
}

# Pack the tracks of each channel into levels, from the left. A track and
# its mirror image take the same level where they do not overlap.
proc layout::pack_tracks {tracks} {
    set levels {}
    foreach channel $tracks {
        set lookup {}
        foreach track $channel {
            lassign $track net x0 x1
            dict set lookup [list $net $x0 $x1] 1
        }
        set used {}
        set assigned {}
        set done {}
        foreach track [lsort -integer -index 1 $channel] {
            lassign $track net x0 x1
            if {[dict exists $done [list $net $x0 $x1]]} continue
            set group [list [list $net $x0 $x1]]
            set image [list [mirror_net $net] [expr {-$x1}] [expr {-$x0}]]
            if {$image ne [lindex $group 0] && [dict exists $lookup $image] && $x1 + 60 <= -$x1} {
                lappend group $image
            }
            for {set level 0} {1} {incr level} {
                set fits 1
                foreach member $group {
                    lassign $member member_net a b
                    foreach interval [expr {[dict exists $used $level] ? [dict get $used $level] : {}}] {
                        lassign $interval c d
                        if {$a < $d + 60 && $c < $b + 60} {set fits 0}
                    }
                }
                if {$fits} break
            }
            foreach member $group {
                lassign $member member_net a b
                dict lappend used $level [list $a $b]
                dict set done $member 1
                lappend assigned [list $member_net $a $b $level]
            }
        }
        lappend levels [list $assigned [dict size $used]]
    }
    return $levels
}

# Guard ring: the strips of two rows and the sides between them
proc layout::draw_ring {rows row_y bottom_name top_name} {
    set bottom_r [row_index $rows $bottom_name]
    set top_r [row_index $rows $top_name]
    set y0 [lindex $row_y $bottom_r]
    set y1 [expr {[lindex $row_y $top_r] + [dict get [lindex $rows $top_r] height]}]
    foreach shape [dict get [lindex $rows $bottom_r] shapes] {
        if {[lindex $shape 0] ne "strip"} continue
        lassign [lindex $shape 1] x0 sy0 x1 sy1
        draw_ptap_vertical [list $x0 $y0 [expr {$x0 + 74}] $y1]
        draw_ptap_vertical [list [expr {$x1 - 74}] $y0 $x1 $y1]
    }
}

# Via2 of the smallest size centred on a stub or trunk at x, height y
proc layout::via2_rect {x y} {
    variable wire
    variable via2
    set x0 [expr {$x + ($wire - $via2) / 2}]
    set y0 [expr {$y - $via2 / 2}]
    return [list $x0 $y0 [expr {$x0 + $via2}] [expr {$y0 + $via2}]]
}

proc layout::row_index {rows name} {
    set r 0
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $r
        }
        incr r
    }
    error "no row named $name"
}

# Wells of two rows on the same net are joined across the channel. Other
# neighbours keep the well spacing.
proc layout::row_spacing {below above} {
    set below_wells [dict get $below wells]
    set above_wells [dict get $above wells]
    if {![llength $below_wells] && ![llength $above_wells]} {
        return 80
    }
    if {[joined_wells $below $above]} {
        return 80
    }
    return 300
}

proc layout::joined_wells {below above} {
    set below_wells [dict get $below wells]
    set above_wells [dict get $above wells]
    if {[llength $below_wells] != 1 || [llength $above_wells] != 1} {
        return 0
    }
    return [expr {[lindex $below_wells 0 0] eq [lindex $above_wells 0 0]}]
}

proc layout::bridge_wells {below y_below above y_above} {
    if {![joined_wells $below $above]} return
    set a [shift_rect [row_rect $below [lindex [dict get $below wells] 0 1]] 0 $y_below]
    set b [shift_rect [row_rect $above [lindex [dict get $above wells] 0 1]] 0 $y_above]
    set x0 [expr {max([lindex $a 0], [lindex $b 0])}]
    set x1 [expr {min([lindex $a 2], [lindex $b 2])}]
    paint_rect nwell [list $x0 [expr {[lindex $a 3] - 10}] $x1 [expr {[lindex $b 1] + 10}]]
}

proc layout::draw_row {row y} {
    set flip [dict get $row flip]
    foreach item [dict get $row items] {
        set mirror [dict get $item mirror]
        set px [dict get $item px]
        set py [dict get $item py]
        if {$flip} {
            set py [expr {[dict get $row height] - $py}]
        }
        set orient [lindex {0 h v 180} [expr {$mirror + 2 * $flip}]]
        box values 0 0 0 0
        getcell [dict get $item info name] $orient child 0 0 parent $px [expr {$py + $y}]
    }
    foreach shape [dict get $row shapes] {
        set rect [shift_rect [row_rect $row [lindex $shape 1]] 0 $y]
        switch [lindex $shape 0] {
            tap {draw_tap $rect [lindex $shape 2]}
            strip {draw_tap $rect 0}
            metal1 {paint_rect metal1 $rect}
        }
    }
    foreach well [dict get $row wells] {
        paint_rect nwell [shift_rect [row_rect $row [lindex $well 1]] 0 $y]
    }
}

# Horizontal tap strip, 74 units high: n tap in a well, p tap outside
proc layout::draw_tap {rect in_well} {
    lassign $rect x0 y0 x1 y1
    set contact [expr {$in_well ? "nsc" : "psc"}]
    set diff [expr {$in_well ? "nsd" : "psd"}]
    paint_rect $diff $rect
    paint_rect $contact [list [expr {$x0 + 24}] [expr {$y0 + 20}] [expr {$x1 - 24}] [expr {$y0 + 54}]]
    paint_rect locali [list [expr {$x0 + 8}] [expr {$y0 + 20}] [expr {$x1 - 8}] [expr {$y0 + 54}]]
    paint_rect mcon [list [expr {$x0 + 24}] [expr {$y0 + 20}] [expr {$x1 - 24}] [expr {$y0 + 54}]]
    paint_rect metal1 [list [expr {$x0 + 12}] [expr {$y0 + 7}] [expr {$x1 - 12}] [expr {$y0 + 67}]]
}

proc layout::draw_ptap_vertical {rect} {
    lassign $rect x0 y0 x1 y1
    paint_rect psd $rect
    paint_rect psc [list [expr {$x0 + 20}] [expr {$y0 + 24}] [expr {$x0 + 54}] [expr {$y1 - 24}]]
    paint_rect locali [list [expr {$x0 + 20}] [expr {$y0 + 8}] [expr {$x0 + 54}] [expr {$y1 - 8}]]
    paint_rect mcon [list [expr {$x0 + 20}] [expr {$y0 + 24}] [expr {$x0 + 54}] [expr {$y1 - 24}]]
    paint_rect metal1 [list [expr {$x0 + 7}] [expr {$y0 + 12}] [expr {$x0 + 67}] [expr {$y1 - 12}]]
}
