# Sizer: OTA sizes from the gm/ID tables and the specification, and the
# figures that the tables predict for any sizes

namespace eval zantrim::sizer {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23

    # pins of the architecture
    variable ibias 10e-6
    variable dac_units 31

    # the analogue devices whose drain-source margin is reported
    variable analog {
        MB1 MB2 MB3 MB4 MDR M5 M1 M2 M3 M4 M6 M6B M7 M7B
        MET1 MET2 MCR1 MCR2 ME1 ME2 MD1 MD2 MU0 MU1 MU2 MU3 MU4
    }

    # command that takes one line of progress, none for silence
    variable report zantrim::sizer::say

    # size key and kind of every instance of the block, in order
    variable valued {}

    # devices, operating points and figures worked out so far
    variable devices {}
    variable cache {}
    variable known_figures {}
    variable known_contexts {}
}

# A line on stdout at once, also when stdout is a pipe or a file
proc zantrim::sizer::say {text} {
    puts stdout $text
    flush stdout
}

# One line of progress: a step of the sizing and what it gave
proc zantrim::sizer::progress {text} {
    variable report
    if {[llength $report]} {
        {*}$report $text
    }
}

# Small complex arithmetic on {re im}
proc zantrim::sizer::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc zantrim::sizer::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc zantrim::sizer::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc zantrim::sizer::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}
proc zantrim::sizer::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc zantrim::sizer::carg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])}
}

# Table corner of a corner: process and the nearest stored temperature
proc zantrim::sizer::table_corner {kit corner} {
    set temp [dict get $corner temp]
    set best ""
    dict for {name entry} [dict get $kit corners] {
        if {[dict get $entry process] ne [dict get $corner process]} continue
        if {abs([dict get $entry temp] - $temp) > 0.5} continue
        set best $name
    }
    if {$best eq ""} {
        error "kit [dict get $kit name] has no table at [dict get $corner process], $temp C (corner [dict get $corner name])"
    }
    return $best
}

# Table of one kind (nfet, pfet) at a corner
proc zantrim::sizer::table {context kind} {
    set kit [dict get $context kit]
    return [zantrim::lookup::table [dict get $kit name] [dict get $context table_corner] $kind \
        [dict get $context tables]]
}

# One device at a current or a gate voltage and a drain voltage, all
# magnitudes. A drain voltage outside the table is read at the table's
# edge, and below it the current scales with VDS, as in the linear region.
proc zantrim::sizer::device {context kind length fingers by value vds} {
    variable devices
    set memo [list [dict get $context kit name] [dict get $context tables] [dict get $context table_corner] \
        [dict get $context finger_w] $kind $length $fingers $by $value $vds]
    if {[dict exists $devices $memo]} {
        return [dict get $devices $memo]
    }
    set table [table $context $kind]
    set finger [dict get $context finger_w]
    set drains [dict get $table drains]
    set low [lindex $drains 0]
    set high [lindex $drains end]
    set read [expr {min(max($vds, $low), $high)}]
    set scale [expr {$vds < $low ? max($vds, 0.01) / $low : 1.0}]
    if {$by eq "id"} {
        set point [zantrim::lookup::point $table $length $read id_w [expr {$value / ($fingers * $finger * $scale)}]]
    } else {
        set point [zantrim::lookup::point $table $length $read vgs $value]
    }
    set id [expr {[dict get $point id_w] * $fingers * $finger * $scale}]
    set gm [expr {[dict get $point gm_id] * $id}]
    dict set point id $id
    dict set point vds $vds
    dict set point gm $gm
    dict set point gds [expr {$gm / [dict get $point gm_gds]}]
    dict set point cgg [expr {$gm / (2 * $zantrim::sizer::pi * [dict get $point ft])}]
    dict set point margin [expr {$vds - [dict get $point vdsat]}]
    dict set point fingers $fingers
    dict set point length $length
    dict set devices $memo $point
    return $point
}

# Diode-connected device at a current
proc zantrim::sizer::diode {context kind length fingers current} {
    set vgs 0.7
    for {set step 0} {$step < 30} {incr step} {
        set point [device $context $kind $length $fingers id $current $vgs]
        set next [dict get $point vgs]
        if {abs($next - $vgs) < 1e-6} {
            return $point
        }
        set change [expr {$next - $vgs}]
        set vgs $next
    }
    error [format "the diode-connected %s (L %g um, ng %d) at %.4g A did not settle in 30 rounds: its gate still moves by %.4g mV a round" \
        $kind $length $fingers $current [expr {abs($change) * 1e3}]]
}

# Error of a loop in operate that ran out of rounds
proc zantrim::sizer::unsettled {loop rounds change} {
    error [format "the %s loop did not settle in %d rounds: it still moves by %.4g mV a round" $loop $rounds [expr {abs($change) * 1e3}]]
}

# Closed trim switch at a drain voltage: the nk device with its gate at
# the far rail and its source on n1. Below the table's lowest VDS the
# switch is read as a resistor, its current in proportion to VDS.
proc zantrim::sizer::switch_at {context kind length fingers vgs vds} {
    set low [lindex [dict get [table $context $kind] drains] 0]
    set point [device $context $kind $length $fingers vgs $vgs [expr {max($vds, $low)}]]
    if {$vds < $low} {
        set full [dict get $point id]
        set id [expr {$full * $vds / $low}]
        dict set point id $id
        dict set point gm [expr {[dict get $point gm] * $vds / $low}]
        dict set point gds [expr {$full / $low}]
        dict set point vds $vds
        dict set point linear 1
    } else {
        dict set point linear 0
    }
    return $point
}

# Threshold shift of a switch whose source sits at vsb over its bulk
proc zantrim::sizer::body_shift {context vsb} {
    dict with context kit sizer body {}
    return [expr {$gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
}

# A DAC unit and its closed switch: the switch's drop where the two
# carry the same current. A switch too weak for its unit pushes the
# unit's drain up towards the rail, so the drop is found by halving.
proc zantrim::sizer::steer {context pk nk unit_length unit_fingers switch_length switch_fingers vsg vdd n1} {
    set room [expr {$vdd - $n1}]
    set gate [expr {$room - [body_shift $context $n1]}]
    set low [lindex [dict get [table $context $nk] drains] 0]
    set full [dict get [device $context $nk $switch_length $switch_fingers vgs $gate $low] id]
    set drop 0.0
    set settled 0
    for {set step 0} {$step < 20} {incr step} {
        set unit [device $context $pk $unit_length $unit_fingers vgs $vsg [expr {$room - $drop}]]
        set next [expr {[dict get $unit id] / $full * $low}]
        if {$next >= $low} break
        if {abs($next - $drop) < 1e-7} {
            set settled 1
            set drop $next
            break
        }
        set drop $next
    }
    if {!$settled} {
        set bottom 0.0
        set top $room
        for {set step 0} {$step < 40} {incr step} {
            set drop [expr {0.5 * ($bottom + $top)}]
            set unit [device $context $pk $unit_length $unit_fingers vgs $vsg [expr {$room - $drop}]]
            set passed [dict get [switch_at $context $nk $switch_length $switch_fingers $gate $drop] id]
            if {$passed > [dict get $unit id]} {
                set top $drop
            } else {
                set bottom $drop
            }
        }
    }
    set unit [device $context $pk $unit_length $unit_fingers vgs $vsg [expr {$room - $drop}]]
    set switch [switch_at $context $nk $switch_length $switch_fingers $gate $drop]
    dict set switch id [dict get $unit id]
    return [list $unit $switch]
}

# Context of one corner: the kit, its tables and the corner's supply
proc zantrim::sizer::context {kit corner tables cload} {
    return [dict create kit $kit corner $corner tables $tables cload $cload \
        table_corner [table_corner $kit $corner] finger_w [dict get $kit finger_w] \
        vdd [dict get $corner vdd] temp [dict get $corner temp]]
}

# Kinds of the pair and of the other polarity
proc zantrim::sizer::kinds {polarity} {
    switch -- $polarity {
        pfet {return {pfet nfet}}
        nfet {return {nfet pfet}}
    }
    error "unknown pair polarity '$polarity'"
}

# Operating point of the whole block at one corner. Voltages are taken
# from the pair's rail (vdd for a PMOS pair), so one set of equations
# serves both polarities. Returns every device's point and the nodes.
proc zantrim::sizer::operate {context sizes polarity} {
    variable ibias
    lassign [kinds $polarity] pk nk
    set vdd [dict get $context vdd]
    set vcm [dict get $sizes vcm]
    if {$polarity eq "nfet"} {
        set vcm [expr {$vdd - $vcm}]
    }
    set devices [dict get $sizes devices]
    foreach name [dict keys $devices] {
        set L($name) [dict get $devices $name L]
        set N($name) [dict get $devices $name ng]
    }
    set reference [dict get $sizes ibias]

    # bias diodes
    set p(MB1) [diode $context $nk $L(MB1) $N(MB1) $reference]
    set vgs_b1 [dict get $p(MB1) vgs]
    set vsg_b3 0.7
    set vsg_dr 0.7
    for {set step 0} {1} {incr step} {
        set p(MB2) [device $context $nk $L(MB2) $N(MB2) vgs $vgs_b1 [expr {$vdd - $vsg_b3}]]
        set p(MB3) [diode $context $pk $L(MB3) $N(MB3) [dict get $p(MB2) id]]
        set p(MB4) [device $context $nk $L(MB4) $N(MB4) vgs $vgs_b1 [expr {$vdd - $vsg_dr}]]
        set p(MDR) [diode $context $pk $L(MDR) $N(MDR) [dict get $p(MB4) id]]
        set change [expr {max(abs([dict get $p(MB3) vgs] - $vsg_b3), abs([dict get $p(MDR) vgs] - $vsg_dr))}]
        set vsg_b3 [dict get $p(MB3) vgs]
        set vsg_dr [dict get $p(MDR) vgs]
        if {$change < 1e-9} break
        if {$step == 19} {
            unsettled bias 20 $change
        }
    }

    # second stage sets the first-stage nodes
    set p(M7) [device $context $pk $L(M7) $N(M7) vgs $vsg_b3 [expr {$vdd - $vcm}]]
    set p(M7B) $p(M7)
    set p(M6) [device $context $nk $L(M6) $N(M6) id [dict get $p(M7) id] $vcm]
    set p(M6B) $p(M6)
    set n1 [dict get $p(M6) vgs]

    # pair and tail
    set tail [expr {$vcm + 0.8}]
    for {set step 0} {1} {incr step} {
        set p(M5) [device $context $pk $L(M5) $N(M5) vgs $vsg_b3 [expr {$vdd - $tail}]]
        set p(M1) [device $context $pk $L(M1) $N(M1) id [expr {[dict get $p(M5) id] / 2}] [expr {$tail - $n1}]]
        set next [expr {$vcm + [dict get $p(M1) vgs]}]
        if {abs($next - $tail) < 1e-6} break
        if {$step == 29} {
            unsettled tail 30 [expr {$next - $tail}]
        }
        set tail [expr {0.5 * ($tail + $next)}]
    }
    set p(M2) $p(M1)

    # trim DAC, each unit through its closed switch into n1, its
    # common-mode current split evenly
    set dac 0.0
    foreach bit {0 1 2 3 4} {
        lassign [steer $context $pk $nk $L(MU$bit) $N(MU$bit) $L(MSW) $N(MSW) $vsg_dr $vdd $n1] p(MU$bit) p(MSW$bit)
        set dac [expr {$dac + [dict get $p(MU$bit) id]}]
    }

    # loads and the diode that they mirror
    set load [expr {[dict get $p(M1) id] + $dac / 2}]
    set p(M3) [device $context $nk $L(M3) $N(M3) id $load $n1]
    set p(M4) $p(M3)
    set cmc [dict get $p(M3) vgs]
    set p(MD1) [device $context $nk $L(MD1) $N(MD1) vgs $cmc $cmc]

    # error amplifier, sensed side
    set sensed [dict get $p(MD1) id]
    set et1 [expr {$vcm + 0.8}]
    for {set step 0} {1} {incr step} {
        set p(MET1) [device $context $pk $L(MET1) $N(MET1) vgs $vsg_b3 [expr {$vdd - $et1}]]
        set p(MCR1) [device $context $pk $L(MCR1) $N(MCR1) vgs $vsg_dr [expr {$vdd - $et1}]]
        set p(ME1) [device $context $pk $L(ME1) $N(ME1) id $sensed [expr {$et1 - $cmc}]]
        set next [expr {$vcm + [dict get $p(ME1) vgs]}]
        if {abs($next - $et1) < 1e-6} break
        if {$step == 29} {
            unsettled "error amplifier's sensed tail" 30 [expr {$next - $et1}]
        }
        set et1 [expr {0.5 * ($et1 + $next)}]
    }
    set through [expr {[dict get $p(MET1) id] + [dict get $p(MCR1) id] - $sensed}]

    # reference side takes its tails and what Rdeg carries over
    set et2 $et1
    for {set step 0} {1} {incr step} {
        set p(MET2) [device $context $pk $L(MET2) $N(MET2) vgs $vsg_b3 [expr {$vdd - $et2}]]
        set p(MCR2) [device $context $pk $L(MCR2) $N(MCR2) vgs $vsg_dr [expr {$vdd - $et2}]]
        set reference_side [expr {[dict get $p(MET2) id] + [dict get $p(MCR2) id] + $through}]
        set p(MD2) [diode $context $nk $L(MD2) $N(MD2) $reference_side]
        set cmr [dict get $p(MD2) vgs]
        set p(ME2) [device $context $pk $L(ME2) $N(ME2) id $reference_side [expr {$et2 - $cmr}]]
        set next [expr {$vcm + [dict get $p(ME2) vgs]}]
        if {abs($next - $et2) < 1e-6} break
        if {$step == 29} {
            unsettled "error amplifier's reference tail" 30 [expr {$next - $et2}]
        }
        set et2 [expr {0.5 * ($et2 + $next)}]
    }
    set vocm_offset [expr {[dict get $p(ME2) vgs] - [dict get $p(ME1) vgs]}]

    # supply current, the reference included
    set idd $reference
    foreach name {MB3 MDR M5 M7 M7B MET1 MET2 MCR1 MCR2} {
        set idd [expr {$idd + [dict get $p($name) id]}]
    }
    set idd [expr {$idd + $dac}]

    set points {}
    foreach name [array names p] {
        dict set points $name $p($name)
    }
    return [dict create points $points n1 $n1 tail $tail cmc $cmc et1 $et1 et2 $et2 \
        dac $dac load $load through $through vocm_offset $vocm_offset idd $idd vsg_b3 $vsg_b3 vsg_dr $vsg_dr vgs_b1 $vgs_b1]
}

# Open-loop transfer of the two-stage Miller amplifier at one frequency:
# gm1 into node 1 (admittance y1), gm6 from node 1 into the output (y2),
# Cc in series with Rz between them. inject gives the transimpedance
# from a current at node 1 instead.
proc zantrim::sizer::miller {stage omega {inject 0}} {
    dict update stage g1 g1 g2 g2 c1 c1 c2 c2 cc cc rz rz gm1 gm1 gm6 gm6 {}
    set cdg [expr {[dict exists $stage cdg] ? [dict get $stage cdg] : 0.0}]
    set cdg6 [expr {[dict exists $stage cdg6] ? [dict get $stage cdg6] : 0.0}]

    # The complex arithmetic is written out on real and imaginary parts,
    # in the order of cadd, cmul and cdiv, because a sizing calls this
    # over a million times and a call per operation costs more than the
    # arithmetic.
    set y1_re $g1
    set y1_im [expr {$omega * $c1}]
    if {[dict exists $stage branches]} {
        lassign [dac_admittance [dict get $stage branches] $omega] dac_re dac_im
        set y1_re [expr {$y1_re + $dac_re / 2}]
        set y1_im [expr {$y1_im + $dac_im / 2}]
    }
    set y2_re $g2
    set y2_im [expr {$omega * $c2}]
    set yc_im [expr {$omega * $cc}]
    set gz_re [expr {1.0 / $rz}]

    # Rz in series with Cc: ys = gz yc / (gz + yc)
    set product_re [expr {$gz_re * 0.0 - 0.0 * $yc_im}]
    set product_im [expr {$gz_re * $yc_im + 0.0 * 0.0}]
    set sum_re [expr {$gz_re + 0.0}]
    set sum_im [expr {0.0 + $yc_im}]
    set norm [expr {$sum_re * $sum_re + $sum_im * $sum_im}]
    set ys_re [expr {($product_re * $sum_re + $product_im * $sum_im) / $norm}]
    set ys_im [expr {($product_im * $sum_re - $product_re * $sum_im) / $norm}]

    # (gm6 - ys) / ((y1 + ys)(y2 + ys) - ys (ys - gm6)), M6's gate-drain
    # charge feeding n1 to the output past gm6
    set gm6_im [expr {-$omega * $cdg6}]
    set numerator_re [expr {$gm6 - $ys_re}]
    set numerator_im [expr {$gm6_im - $ys_im}]
    set a_re [expr {$y1_re + $ys_re}]
    set a_im [expr {$y1_im + $ys_im}]
    set b_re [expr {$y2_re + $ys_re}]
    set b_im [expr {$y2_im + $ys_im}]
    set back_re [expr {$ys_re - $gm6}]
    set back_im [expr {$ys_im - $gm6_im}]
    set denominator_re [expr {($a_re * $b_re - $a_im * $b_im) - ($ys_re * $back_re - $ys_im * $back_im)}]
    set denominator_im [expr {($a_re * $b_im + $a_im * $b_re) - ($ys_re * $back_im + $ys_im * $back_re)}]
    set norm [expr {$denominator_re * $denominator_re + $denominator_im * $denominator_im}]
    set transfer_re [expr {($numerator_re * $denominator_re + $numerator_im * $denominator_im) / $norm}]
    set transfer_im [expr {($numerator_im * $denominator_re - $numerator_re * $denominator_im) / $norm}]
    if {$inject} {
        return [list $transfer_re $transfer_im]
    }

    # the pair's gate-drain charge feeds the input past gm1
    set gm1_im [expr {-$omega * $cdg}]
    return [list [expr {$transfer_re * $gm1 - $transfer_im * $gm1_im}] [expr {$transfer_re * $gm1_im + $transfer_im * $gm1}]]
}

# Admittance into the sources of closed switches, each a common-gate
# branch {gm gds gL cd}: the switch's gm and gds, and the unit's gds and
# the drain node's capacitance as its load. The sum over the branches.
proc zantrim::sizer::dac_admittance {branches omega} {
    set total_re 0.0
    set total_im 0.0
    foreach branch $branches {
        lassign $branch gm gds load cd

        # (gm + gds) yl / (yl + gds), yl = load + j omega cd, written out
        set yl_im [expr {$omega * $cd}]
        set through [expr {$gm + $gds}]
        set sum_re [expr {$load + $gds}]
        set norm [expr {$sum_re * $sum_re + $yl_im * $yl_im}]
        set total_re [expr {$total_re + $through * ($load * $sum_re + $yl_im * $yl_im) / $norm}]
        set total_im [expr {$total_im + $through * ($yl_im * $sum_re - $load * $yl_im) / $norm}]
    }
    return [list $total_re $total_im]
}

# Crossing of a loop gain with unity and the phase margin there. The
# loop is given as a command that takes omega and returns {re im}; it
# must be real and positive at DC. The loop is swept from 1 Hz with the
# phase followed along the sweep so that it does not wrap, and the step
# where the gain falls below one is then narrowed down on ln|L| against
# ln f. Each step of the sweep is sized for about 15 degrees of turn from
# the one before, between a tenth of a decade and a decade and at most
# twice as long as the last, and a step that turns the phase by more than
# 30 degrees is taken again at half the length. A real pole or zero turns
# the phase by 6.6 degrees at most in a tenth of a decade.
proc zantrim::sizer::crossing {loop} {
    variable pi
    set start [{*}$loop [expr {2 * $pi}]]
    if {[lindex $start 0] <= 0} {
        error "the loop gain is not positive at low frequency"
    }
    set phase [carg $start]
    set previous_magnitude [cabs $start]
    if {$previous_magnitude < 1} {
        error "the loop gain is below one at low frequency"
    }
    set previous_hz 1.0
    set decade 0.0
    set step 0.2
    while {$decade < 10} {
        set next [expr {min($decade + $step, 10.0)}]
        set hz [expr {10 ** $next}]
        set value [{*}$loop [expr {2 * $pi * $hz}]]
        lassign $value re im

        # turn and cabs, written out
        set turn [expr {atan2($im, $re) - fmod($phase, 2 * $pi)}]
        while {$turn > $pi} {set turn [expr {$turn - 2 * $pi}]}
        while {$turn < -$pi} {set turn [expr {$turn + 2 * $pi}]}
        if {$step > 0.1 && abs($turn) > $pi / 6} {
            set step [expr {max(0.1, $step / 2)}]
            continue
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude < 1} {
            lassign [unity $loop $previous_hz $previous_magnitude $hz $magnitude] crossing_hz value
            set crossing_phase [expr {$phase + [turn $value $phase]}]
            return [list $crossing_hz [expr {180 + $crossing_phase * 180 / $pi}]]
        }
        set phase [expr {$phase + $turn}]
        set step [expr {min(1.0, max(0.1, $step * min(2.0, $pi / 12 / max(abs($turn), 1e-9))))}]
        set decade $next
        set previous_magnitude $magnitude
        set previous_hz $hz
    }
    error "the loop gain does not cross unity below 10 GHz"
}

# Angle from a followed phase to a loop value, within half a turn
proc zantrim::sizer::turn {value phase} {
    variable pi
    set turn [expr {[carg $value] - fmod($phase, 2 * $pi)}]
    while {$turn > $pi} {set turn [expr {$turn - 2 * $pi}]}
    while {$turn < -$pi} {set turn [expr {$turn + 2 * $pi}]}
    return $turn
}

# Frequency where |L| = 1 between a point at or above one and a point
# below, by regula falsi on ln|L| against ln f (the Illinois variant,
# which halves a stale end so that both ends move). Returns the frequency
# and the loop's value there.
proc zantrim::sizer::unity {loop low_hz low_magnitude high_hz high_magnitude} {
    variable pi
    set low [expr {log($low_hz)}]
    set low_gain [expr {log($low_magnitude)}]
    set high [expr {log($high_hz)}]
    set high_gain [expr {log($high_magnitude)}]
    set moved ""
    for {set round 0} {$round < 100} {incr round} {
        set x [expr {$low + $low_gain * ($high - $low) / ($low_gain - $high_gain)}]
        set value [{*}$loop [expr {2 * $pi * exp($x)}]]
        set gain [expr {log([cabs $value])}]
        if {abs($gain) < 1e-10 || $high - $low < 1e-12} {
            return [list [expr {exp($x)}] $value]
        }
        if {$gain < 0} {
            set high $x
            set high_gain $gain
            if {$moved eq "high"} {
                set low_gain [expr {$low_gain / 2}]
            }
            set moved high
        } else {
            set low $x
            set low_gain $gain
            if {$moved eq "low"} {
                set high_gain [expr {$high_gain / 2}]
            }
            set moved low
        }
    }
    error [format "the unity crossing between %.6g and %.6g Hz did not settle in 100 rounds" $low_hz $high_hz]
}

proc zantrim::sizer::differential_loop {stage omega} {
    return [miller $stage $omega]
}

# Common-mode loop: error amplifier, sense network, diode pole, the
# loads' mirror and the Miller stage's transimpedance
proc zantrim::sizer::common_loop {loop omega} {
    dict update loop stage stage rcm rcm ccm ccm c_sense c_sense diode_omega diode_omega g_ea g_ea mirror mirror {}

    # written out as in miller
    set sense_re [expr {2.0 / $rcm}]
    set sense_im [expr {2 * $omega * $ccm}]
    set sum_re [expr {$sense_re + 0.0}]
    set sum_im [expr {$sense_im + $omega * $c_sense}]
    set norm [expr {$sum_re * $sum_re + $sum_im * $sum_im}]
    set divider_re [expr {($sense_re * $sum_re + $sense_im * $sum_im) / $norm}]
    set divider_im [expr {($sense_im * $sum_re - $sense_re * $sum_im) / $norm}]
    set pole_im [expr {$omega / $diode_omega}]
    set norm [expr {1.0 * 1.0 + $pole_im * $pole_im}]
    set pole_re [expr {(1.0 * 1.0 + 0.0 * $pole_im) / $norm}]
    set pole_im [expr {(0.0 * 1.0 - 1.0 * $pole_im) / $norm}]
    set gain [expr {$g_ea * $mirror}]
    lassign [miller $stage $omega 1] stage_re stage_im

    set first_re [expr {$gain * $divider_re - 0.0 * $divider_im}]
    set first_im [expr {$gain * $divider_im + 0.0 * $divider_re}]
    set second_re [expr {$first_re * $pole_re - $first_im * $pole_im}]
    set second_im [expr {$first_re * $pole_im + $first_im * $pole_re}]
    return [list [expr {$second_re * $stage_re - $second_im * $stage_im}] [expr {$second_re * $stage_im + $second_im * $stage_re}]]
}

# Figures of one corner from its operating point
proc zantrim::sizer::figures {context sizes polarity op {only {}}} {
    variable pi
    variable boltzmann
    variable dac_units
    lassign [kinds $polarity] pk nk
    set kit [dict get $context kit]
    set sizer [dict get $kit sizer]
    set points [dict get $op points]
    foreach name [dict keys $points] {
        set p($name) [dict get $points $name]
    }
    set cload [dict get $context cload]
    set drain [dict get $sizer drain_cap]
    set wiring [dict get $sizer wiring]
    set width [dict get $context finger_w]

    # gain path
    set gm1 [dict get $p(M1) gm]
    set gm3 [dict get $p(M3) gm]
    set gm6 [dict get $p(M6) gm]
    # The DAC units reach n1 through their closed switches, bit 4 on one
    # side and bits 0 to 3 on the other at mid code; the half circuit
    # takes half of every branch.
    # A closed switch's gate is at the rail, and half of its channel is
    # on n1, half on the unit's drain node.
    set switch [dict get $sizes devices MSW ng]
    set branches {}
    set closed_gates 0.0
    foreach bit {0 1 2 3 4} {
        set unit $p(MU$bit)
        set closed $p(MSW$bit)
        set node [expr {[drain_cap $context $unit $pk] + 2 * $switch * $width * [dict get $drain $nk]
            + [dict get $closed cgg] / 2}]
        lappend branches [list [dict get $closed gm] [dict get $closed gds] [dict get $unit gds] $node]
        set closed_gates [expr {$closed_gates + [dict get $closed cgg]}]
    }
    set g_first [expr {[dict get $p(M1) gds] + [dict get $p(M3) gds]}]
    set g1 [expr {$g_first + [lindex [dac_admittance $branches 0.0] 0] / 2}]
    set g2 [expr {[dict get $p(M6) gds] + [dict get $p(M7) gds] + 1.0 / [dict get $sizes rcm]}]
    set gain [expr {$gm1 / $g1 * $gm6 / $g2}]

    # node capacitances; the half circuit takes half of the closed
    # switches' share of n1
    set c1 [expr {[dict get $p(M6) cgg] + [drain_cap $context $p(M1) $pk] + [drain_cap $context $p(M3) $nk]
        + 5 * $switch * $width * [dict get $drain $nk] + $closed_gates / 4 + [dict get $wiring n1]}]
    set c2 [expr {$cload + [dict get $p(M1) cgg] + [drain_cap $context $p(M6) $nk] + [drain_cap $context $p(M7) $pk]
        + [dict get $sizes ccm] + [dict get $wiring out]}]
    set cdg [expr {[dict get $p(M1) fingers] * $width * [dict get $sizer gate_drain $pk]}]
    set cdg6 [expr {[dict get $p(M6) fingers] * $width * [dict get $sizer gate_drain $nk]}]
    set stage [dict create gm1 $gm1 gm6 $gm6 g1 $g_first g2 $g2 c1 $c1 c2 $c2 \
        cc [dict get $sizes cc] rz [dict get $sizes rz] cdg $cdg cdg6 $cdg6 branches $branches]
    lassign [crossing [list zantrim::sizer::differential_loop $stage]] ugf pm
    if {$only eq "pm"} {
        return [dict create pm_deg $pm ugf_mhz [expr {$ugf / 1e6}]]
    }

    # common-mode loop
    set g_ea [expr {1.0 / ([dict get $sizes rdeg] + 1.0 / [dict get $p(ME1) gm] + 1.0 / [dict get $p(ME2) gm])}]
    set c_cmc [expr {[dict get $p(MD1) cgg] + 2 * [dict get $p(M3) cgg] + [drain_cap $context $p(MD1) $nk] + [drain_cap $context $p(ME1) $pk]}]
    set diode_omega [expr {[dict get $p(MD1) gm] / $c_cmc}]
    set common_stage [dict merge $stage [dict create \
        g1 [dict get $p(M3) gds] \
        g2 [expr {[dict get $p(M6) gds] + [dict get $p(M7) gds]}] \
        c2 [expr {$c2 - [dict get $p(M1) cgg] - [dict get $sizes ccm]}]]]
    set loop [dict create stage $common_stage rcm [dict get $sizes rcm] ccm [dict get $sizes ccm] \
        c_sense [dict get $p(ME1) cgg] diode_omega $diode_omega g_ea $g_ea \
        mirror [expr {$gm3 / [dict get $p(MD1) gm]}]]
    lassign [crossing [list zantrim::sizer::common_loop $loop]] cm_crossover cm_pm

    # noise at the tables' frequency
    set noise [expr {2 * [noise_density $p(M1)] ** 2 + 2 * ($gm3 * [noise_density $p(M3)] / $gm1) ** 2}]
    foreach bit {0 1 2 3 4} {
        set noise [expr {$noise + ([dict get $p(MU$bit) gm] * [noise_density $p(MU$bit)] / $gm1) ** 2}]
    }

    # trim
    set unit [expr {[dict get $op dac] / $dac_units}]
    set step [expr {2 * $unit / $gm1}]
    set range [expr {$dac_units * $unit / $gm1}]

    set result [dict create \
        gain_db [expr {20 * log10($gain)}] \
        ugf_mhz [expr {$ugf / 1e6}] \
        pm_deg $pm \
        cm_pm_deg $cm_pm \
        noise_nv [expr {sqrt($noise) * 1e9}] \
        idd_ma [expr {[dict get $op idd] * 1e3}] \
        cm_crossover_mhz [expr {$cm_crossover / 1e6}] \
        diode_pole_mhz [expr {$diode_omega / (2 * $pi) / 1e6}] \
        trim_step_mv [expr {$step * 1e3}] \
        trim_range_mv [expr {$range * 1e3}] \
        vocm_error_mv [expr {([dict get $op through] * [dict get $sizes rdeg] + [dict get $op vocm_offset]) * 1e3}] \
        gm1_us [expr {$gm1 * 1e6}] \
        g_ea_us [expr {$g_ea * 1e6}] \
        c1_ff [expr {$c1 * 1e15}] \
        c2_ff [expr {$c2 * 1e15}] \
        temp_c [dict get $context temp]]
    return $result
}

# Drain capacitance of a device: junction and overlap per um of width
proc zantrim::sizer::drain_cap {context point kind} {
    set drain [dict get $context kit sizer drain_cap $kind]
    return [expr {[dict get $point fingers] * [dict get $context finger_w] * $drain}]
}

# Input-referred noise density of a device from its table point
proc zantrim::sizer::noise_density {point} {
    return [expr {hypot([dict get $point vn_thermal], [dict get $point vn_flicker]) / sqrt([dict get $point fingers])}]
}

# Threshold mismatch sigma of one device (V), from the kit's constant per
# device and the gate area
proc zantrim::sizer::sigma_vt {context kind point} {
    set constant [dict get $context kit sizer mismatch $kind]
    set area [expr {[dict get $point fingers] * [dict get $context finger_w] * [dict get $point length]}]
    return [expr {$constant / sqrt($area)}]
}

# Relative current mismatch sigma of a device: gm/ID x sigma(VT)
proc zantrim::sizer::sigma_current {context kind point} {
    return [expr {[dict get $point gm_id] * [sigma_vt $context $kind $point]}]
}

# Mismatch figures at one corner: input offset, the major-carry step
# error of the trim DAC, and the output common-mode error
proc zantrim::sizer::mismatch {context sizes polarity op figures} {
    variable dac_units
    lassign [kinds $polarity] pk nk
    set points [dict get $op points]
    foreach name [dict keys $points] {
        set p($name) [dict get $points $name]
    }
    set gm1 [dict get $p(M1) gm]
    set ratio [expr {[dict get $p(M3) gm] / $gm1}]

    # input offset: pair and loads
    set offset [expr {sqrt(2 * [sigma_vt $context $pk $p(M1)] ** 2
        + 2 * ($ratio * [sigma_vt $context $nk $p(M3)]) ** 2)}]

    # major carry: MU4 against MU0 to MU3, each unit of MU0's area
    set unit [sigma_current $context $pk $p(MU0)]
    set carry [expr {sqrt($dac_units) * $unit * [dict get $figures trim_step_mv] * 1e-3}]

    # common mode: current errors at the sensed input of the error
    # amplifier, over its transconductance, and the pair's own mismatch
    set mirror [expr {[dict get $p(M3) id] / [dict get $p(MD1) id]}]
    set dac [dict get $op dac]
    set terms [list \
        [expr {[dict get $p(MET1) id] * [sigma_current $context $pk $p(MET1)]}] \
        [expr {[dict get $p(MCR1) id] * [sigma_current $context $pk $p(MCR1)]}] \
        [expr {[dict get $p(M5) id] / 2 * [sigma_current $context $pk $p(M5)] / $mirror}] \
        [expr {[dict get $p(MD1) id] * [dict get $p(M3) gm_id] * sqrt([sigma_vt $context $nk $p(M3)] ** 2 / 2 + [sigma_vt $context $nk $p(MD1)] ** 2)}] \
        [expr {sqrt($dac_units) * $dac / $dac_units * $unit / 2 / $mirror}]]
    set current 0.0
    foreach term $terms {
        set current [expr {$current + $term ** 2}]
    }
    set g_ea [expr {[dict get $figures g_ea_us] * 1e-6}]
    set other [expr {[dict get $p(MET2) id] * [sigma_current $context $pk $p(MET2)] / [dict get $p(ME2) gm]}]
    set vocm [expr {sqrt($current / $g_ea ** 2 + [sigma_vt $context $pk $p(ME1)] ** 2
        + [sigma_vt $context $pk $p(ME2)] ** 2 + $other ** 2)}]

    return [dict create \
        offset_sigma_mv [expr {$offset * 1e3}] \
        carry_sigma_mv [expr {$carry * 1e3}] \
        vocm_sigma_mv [expr {$vocm * 1e3}] \
        vocm_terms_ua [lmap term $terms {expr {$term * 1e6}}]]
}

# Every corner of a set of sizes: operating point, figures and mismatch.
# wired adds the kit's wiring allowance to the node capacitances.
# Least or greatest of a figure over evaluated corners, and the corner
proc zantrim::sizer::extreme {results figure which} {
    set best ""
    set where ""
    foreach name [lsort [dict keys $results]] {
        set value [dict get $results $name figures $figure]
        if {$best eq "" || ($which eq "least" ? $value < $best : $value > $best)} {
            set best $value
            set where $name
        }
    }
    return [list $best $where]
}

namespace eval zantrim::sizer {
    # design margins against the specification
    variable noise_share 0.8
    variable other_share 0.05
    variable ugf_margin 1.3
    variable pm_margin 12
    variable cm_pm_margin 5
    variable crossing_pm_margin 5
    variable gain_margin 2
    variable vds_margin 0.05
    variable pair_ft_ratio 5
    variable dac_error 0.1e-3
    variable offset_sigmas 4
    variable vocm_sigmas 3
    variable area_margin 0.97
    variable attempts 8

    # the pair's shares of the noise budget, highest first
    variable pair_shares {0.8 0.75 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2}

    # inversion levels by role (gm/ID in S/A)
    variable levels {source 12 second 12 error 16 bias 17}
    variable bias_length 2
    variable most_switch_fingers 16
}

# Current density (A/um) of a kind at a gm/ID, length and drain voltage
proc zantrim::sizer::density {context kind length vds gm_id} {
    set table [table $context $kind]
    return [zantrim::lookup::value $table id_w $length $vds $gm_id]
}

# Whole fingers for a current at a density, at least a minimum and a
# multiple of a step
proc zantrim::sizer::fingers {current density finger {least 1} {multiple 1}} {
    set count [expr {round($current / ($density * $finger))}]
    set count [expr {max($count, $least)}]
    return [expr {int(ceil($count / double($multiple))) * $multiple}]
}

proc zantrim::sizer::set_device {sizes name fingers length finger} {
    dict set sizes devices $name [dict create W [zantrim::writer::number [expr {$fingers * $finger}]] \
        L [zantrim::writer::number $length] ng $fingers]
    return $sizes
}

# The input pair: length and gm/ID that keep within its share of the
# noise budget at every corner with the least current, with its fT well
# above the UGF and the tail's headroom kept
proc zantrim::sizer::pair {setup polarity vcm share} {
    return [pick_pair $setup $polarity [pair_candidates $setup $polarity $vcm] $share]
}

# Every pair length and gm/ID whose fT and tail headroom pass at every
# corner, with its worst noise and the gate area that the trim needs.
# None of it depends on the pair's share of the noise budget.
proc zantrim::sizer::pair_candidates {setup polarity vcm} {
    variable dac_units
    variable dac_error
    variable offset_sigmas
    variable pair_ft_ratio
    variable vds_margin
    lassign [kinds $polarity] pk nk
    set kit [dict get $setup kit]
    set finger [dict get $kit finger_w]
    set least_ft [expr {$pair_ft_ratio * [dict get $setup limits ugf] * 1e6}]
    set limit [expr {[dict get $setup limits offset] * 1e-3}]
    set typical [dict get $setup contexts [dict get $setup typical]]
    set candidates {}
    set tried 0
    foreach length [dict get $kit lengths] {
        for {set level 8} {$level <= 26} {incr level} {
            if {[catch {density $typical $pk $length 0.5 $level} per_um]} continue
            incr tried
            set noise_power 0
            set ft Inf
            set fits 1
            set levels_seen {}
            foreach corner [dict get $setup corners] {
                set context [dict get $setup contexts [dict get $corner name]]
                if {[catch {zantrim::lookup::point [table $context $pk] $length 0.5 id_w $per_um} point]} {
                    set fits 0
                    break
                }
                set noise [expr {hypot([dict get $point vn_thermal], [dict get $point vn_flicker])}]
                set noise_power [expr {max($noise_power, $noise ** 2)}]
                set ft [expr {min($ft, [dict get $point ft])}]
                lappend levels_seen [dict get $point gm_id]
                set vdd [dict get $corner vdd]
                set rail [expr {$polarity eq "pfet" ? $vdd - $vcm : $vcm}]
                if {$rail - [dict get $point vgs] < 0.1 + $vds_margin} {
                    set fits 0
                }
            }
            if {!$fits || $ft < $least_ft} continue

            # Enough area that a trim unit exists: the range covers the
            # offset sigmas at the highest gm1 with a step that leaves the
            # DAC's error at the lowest, with 10 % to spare.
            set spread [expr {[tcl::mathfunc::min {*}$levels_seen] / [tcl::mathfunc::max {*}$levels_seen]}]
            set sigma [expr {($limit - $dac_error) * $dac_units / (2 * $offset_sigmas * 1.1) * $spread}]
            set matched [expr {(1.05 * sqrt(2) * [dict get $kit sizer mismatch $pk] / $sigma) ** 2 / ($finger * $length)}]
            lappend candidates [dict create length $length level $level per_um $per_um \
                noise_power $noise_power ft $ft matched $matched]
        }
    }
    return [dict create tried $tried least_ft $least_ft candidates $candidates]
}

# The pair of least current among the candidates at a share of the noise
# budget, the smaller area between equal currents
proc zantrim::sizer::pick_pair {setup polarity candidates share} {
    variable noise_share
    lassign [kinds $polarity] pk
    set finger [dict get $setup kit finger_w]
    set target [expr {$noise_share * [dict get $setup limits noise] * 1e-9}]
    set supply [expr {[dict get $setup limits idd] * 1e-3}]
    set best {}
    foreach candidate [dict get $candidates candidates] {
        dict with candidate {}
        set needed [expr {max(2 * $noise_power / ($share * $target ** 2), $matched)}]
        set count [expr {max(4, int(ceil($needed / 4.0)) * 4)}]
        set current [expr {$count * $finger * $per_um}]
        if {2 * $current > $supply} continue
        set area [expr {$count * $finger * $length}]
        if {![llength $best] || $current < [dict get $best current] - 1e-9
                || (abs($current - [dict get $best current]) <= 1e-9 && $area < [dict get $best area])} {
            set best [dict create length $length level $level fingers $count current $current \
                area $area ft $ft polarity $polarity]
        }
    }
    if {![llength $best]} {
        error "no $pk input pair keeps within [format %.2f $share] of [format %.3g [expr {$target * 1e9}]] nV/rtHz with its fT above [format %.3g [expr {[dict get $candidates least_ft] / 1e6}]] MHz, the tail's headroom and a tail within the [format %.3g [expr {$supply * 1e3}]] mA supply limit (tried [dict get $candidates tried] lengths and gm/ID)"
    }
    return $best
}

# Pair and loads' offset sigma at one corner (V), for a pair of given
# fingers and length at a density, and loads as given (or none yet)
proc zantrim::sizer::pair_gm {setup polarity pair corner_name vds} {
    set context [dict get $setup contexts $corner_name]
    lassign [kinds $polarity] pk
    set per_um [expr {[dict get $pair current] / ([dict get $pair fingers] * [dict get $context finger_w])}]
    set point [zantrim::lookup::point [table $context $pk] [dict get $pair length] $vds id_w $per_um]
    return [expr {[dict get $point gm_id] * [dict get $pair current]}]
}

# Noise density of one pair device at a corner (V/rtHz)
proc zantrim::sizer::pair_noise {setup polarity pair corner_name} {
    set context [dict get $setup contexts $corner_name]
    lassign [kinds $polarity] pk
    set per_um [expr {[dict get $pair current] / ([dict get $pair fingers] * [dict get $context finger_w])}]
    set point [zantrim::lookup::point [table $context $pk] [dict get $pair length] 0.5 id_w $per_um]
    return [expr {hypot([dict get $point vn_thermal], [dict get $point vn_flicker]) / sqrt([dict get $pair fingers])}]
}

# Trim DAC: the unit current from the range and step rules, the bias
# fingers that give it, and the unit length from the major-carry error
proc zantrim::sizer::dac {setup polarity pair offset {gm1s {}}} {
    variable dac_units
    variable dac_error
    variable offset_sigmas
    variable ibias
    variable bias_length
    variable levels
    lassign [kinds $polarity] pk nk
    set kit [dict get $setup kit]
    set finger [dict get $kit finger_w]
    set limit [expr {[dict get $setup limits offset] * 1e-3}]

    # gm1 over the corners, from the amplifier's operating point once a
    # pass has given one
    set gms {}
    foreach corner [dict get $setup corners] {
        set name [dict get $corner name]
        if {[dict exists $gm1s $name]} {
            lappend gms [dict get $gm1s $name]
        } else {
            lappend gms [pair_gm $setup $polarity $pair $name 0.5]
        }
    }
    set least [tcl::mathfunc::min {*}$gms]
    set most [tcl::mathfunc::max {*}$gms]
    set lowest_unit [expr {$offset_sigmas * $offset * $most / $dac_units}]
    set highest_unit [expr {($limit - $dac_error) * $least / 2}]
    if {$lowest_unit > $highest_unit * (1 - 1e-9)} {
        error "no trim unit covers $offset_sigmas offset sigmas ([format %.3g [expr {$offset * 1e3}]] mV) at the highest gm1 with a step under [format %.3g [expr {($limit - $dac_error) * 1e3}]] mV at the lowest"
    }

    # bias fingers: reference diode at the bias level, then the tap and
    # the DAC diode that divide ibias down to the unit
    set typical [dict get $setup contexts [dict get $setup typical]]
    set reference [fingers $ibias [density $typical $nk $bias_length 0.6 [dict get $levels bias]] $finger 2]
    # the fewest bias fingers for a unit in the window, the unit nearest
    # the window's middle between equals
    set best {}
    set middle [expr {0.5 * ($lowest_unit + $highest_unit)}]
    for {set tap 1} {$tap <= $reference} {incr tap} {
        for {set diode 2} {$diode <= 64} {incr diode} {
            set unit [expr {$ibias * $tap / double($reference) / $diode}]
            if {$unit < $lowest_unit || $unit > $highest_unit} continue
            set count [expr {$tap + $diode}]
            set previous [expr {[llength $best] ? [dict get $best tap] + [dict get $best diode] : 0}]
            if {![llength $best] || $count < $previous
                    || ($count == $previous && abs($unit - $middle) < abs([dict get $best unit] - $middle))} {
                set best [dict create unit $unit tap $tap diode $diode]
            }
        }
    }
    if {![llength $best]} {
        error "no whole fingers of the bias give a trim unit between [format %.3g $lowest_unit] and [format %.3g $highest_unit] A"
    }
    dict set best reference $reference
    dict set best least_gm1 $least
    dict set best most_gm1 $most
    return $best
}

# Sizes from the design choices
proc zantrim::sizer::compose {kit choices} {
    variable bias_length
    set finger [dict get $kit finger_w]
    set minimum [lindex [dict get $kit lengths] 0]
    set sizes [dict create kit [dict get $kit name] finger_w [zantrim::writer::number $finger] \
        vcm [dict get $choices vcm] ibias [dict get $choices ibias] devices {}]
    foreach {name fingers length} [list \
        MB1 [dict get $choices reference] $bias_length \
        MB2 [dict get $choices reference] $bias_length \
        MB3 [dict get $choices source_diode] [dict get $choices source_length] \
        MB4 [dict get $choices tap] $bias_length \
        MDR [dict get $choices dac_diode] [dict get $choices unit_length] \
        M1 [dict get $choices pair_fingers] [dict get $choices pair_length] \
        M2 [dict get $choices pair_fingers] [dict get $choices pair_length] \
        M5 [dict get $choices tail_fingers] [dict get $choices source_length] \
        M3 [dict get $choices load_fingers] [dict get $choices load_length] \
        M4 [dict get $choices load_fingers] [dict get $choices load_length] \
        M6 [dict get $choices second_fingers] [dict get $choices second_length] \
        M6B [dict get $choices second_fingers] [dict get $choices second_length] \
        M7 [dict get $choices top_fingers] [dict get $choices source_length] \
        M7B [dict get $choices top_fingers] [dict get $choices source_length] \
        ME1 [dict get $choices error_fingers] [dict get $choices error_length] \
        ME2 [dict get $choices error_fingers] [dict get $choices error_length] \
        MET1 [dict get $choices error_tail_fingers] [dict get $choices source_length] \
        MET2 [dict get $choices error_tail_fingers] [dict get $choices source_length] \
        MD1 [dict get $choices diode_fingers] [dict get $choices load_length] \
        MD2 [dict get $choices diode_fingers] [dict get $choices load_length] \
        MCR1 [dict get $choices replica_fingers] [dict get $choices unit_length] \
        MCR2 [dict get $choices replica_fingers] [dict get $choices unit_length] \
        MU0 [dict get $choices unit_fingers] [dict get $choices unit_length] \
        MU1 [expr {2 * [dict get $choices unit_fingers]}] [dict get $choices unit_length] \
        MU2 [expr {4 * [dict get $choices unit_fingers]}] [dict get $choices unit_length] \
        MU3 [expr {8 * [dict get $choices unit_fingers]}] [dict get $choices unit_length] \
        MU4 [expr {16 * [dict get $choices unit_fingers]}] [dict get $choices unit_length] \
        MSW [dict get $choices switch_fingers] $minimum \
        MINV 1 $minimum \
        MCAL 1 $minimum] {
        set sizes [set_device $sizes $name $fingers $length $finger]
    }
    foreach key {cc rz rcm ccm rdeg} {
        dict set sizes $key [dict get $choices $key]
    }
    dict set sizes iu [expr {[dict get $choices ibias] * [dict get $choices tap]
        / double([dict get $choices reference]) / [dict get $choices dac_diode]}]
    return $sizes
}

# Operating points are cached by what they depend on, so trying other
# passives costs only the small-signal figures, and the figures by their
# corner's context, the sizes at the corner and the operating point
proc zantrim::sizer::assess {setup sizes {wired 1} {corners {}} {only {}}} {
    variable cache
    variable known_figures
    variable known_contexts
    if {![llength $corners]} {
        set corners [dict get $setup corners]
    }
    set polarity [dict get $setup polarity]
    set key [list [dict get $sizes vcm] [dict get $sizes devices] $polarity]
    set results {}
    foreach corner $corners {
        set name [dict get $corner name]
        set context [dict get $setup contexts $name]
        if {!$wired} {
            dict set context kit sizer wiring {n1 0.0 out 0.0}
        }

        # operate reads only the tables, the finger width and the supply
        set solve [list [dict get $context kit name] [dict get $context tables] [dict get $context table_corner] \
            [dict get $context finger_w] [dict get $context vdd] {*}$key]
        if {![dict exists $cache $solve]} {
            dict set cache $solve [operate $context $sizes $polarity]
        }
        set op [dict get $cache $solve]

        # a context is kept as a short serial in the key
        if {![dict exists $known_contexts $context]} {
            dict set known_contexts $context [dict size $known_contexts]
        }
        set scaled [at_corner $context $sizes]
        set memo [list [dict get $known_contexts $context] $scaled $solve $only]
        if {![dict exists $known_figures $memo]} {
            set figures [figures $context $scaled $polarity $op $only]
            if {$only eq ""} {
                set figures [dict merge $figures [mismatch $context $scaled $polarity $op $figures]]
            }
            dict set known_figures $memo $figures
        }
        dict set results $name [dict create op $op figures [dict get $known_figures $memo]]
    }
    return $results
}

proc zantrim::sizer::least {results figure} {
    return [lindex [extreme $results $figure least] 0]
}

proc zantrim::sizer::greatest {results figure} {
    return [lindex [extreme $results $figure greatest] 0]
}

# Unit length: the shortest whose major-carry error (three sigmas) stays
# within the DAC's error budget at every corner, else the longest
proc zantrim::sizer::unit_length {setup polarity pair unit fingers} {
    variable dac_units
    variable dac_error
    lassign [kinds $polarity] pk
    set kit [dict get $setup kit]
    set finger [dict get $kit finger_w]
    set chosen ""
    foreach length [dict get $kit lengths] {
        if {$length > [dict get $kit sizer longest unit]} break
        set worst 0.0
        foreach corner [dict get $setup corners] {
            set context [dict get $setup contexts [dict get $corner name]]
            set point [zantrim::lookup::point [table $context $pk] $length 0.8 id_w [expr {$unit / ($fingers * $finger)}]]
            set sigma [expr {[dict get $point gm_id] * [dict get $kit sizer mismatch $pk] / sqrt($fingers * $finger * $length)}]
            set step [expr {2 * $unit / [pair_gm $setup $polarity $pair [dict get $corner name] 0.5]}]
            set worst [expr {max($worst, 3 * sqrt($dac_units) * $sigma * $step)}]
        }
        set chosen $length
        if {$worst <= $dac_error} break
    }
    return [list $chosen $worst]
}

# Loads: the length and gm/ID that keep their noise within their part of
# the budget with the highest fT, which sets the diode pole
proc zantrim::sizer::loads {setup polarity pair current n1 vcm error_length} {
    variable levels
    variable vds_margin
    variable noise_share
    variable other_share
    lassign [kinds $polarity] pk nk
    set kit [dict get $setup kit]
    set finger [dict get $kit finger_w]
    set target [expr {$noise_share * [dict get $setup limits noise] * 1e-9}]
    set typical [dict get $setup contexts [dict get $setup typical]]

    # What the pair and the error amplifier set at each corner: gm1, the
    # room that the pair leaves, and the highest gate the diode may have
    # with the error amplifier's input saturated
    set error_density [density $typical $pk $error_length 0.4 [dict get $levels error]]
    foreach corner [dict get $setup corners] {
        set name [dict get $corner name]
        set context [dict get $setup contexts $name]
        dict set gm1 $name [pair_gm $setup $polarity $pair $name 0.5]
        dict set room $name [expr {(1 - $other_share) * $target ** 2 - 2 * [pair_noise $setup $polarity $pair $name] ** 2}]
        set error_point [zantrim::lookup::point [table $context $pk] $error_length 0.4 id_w $error_density]
        set rail [expr {$polarity eq "pfet" ? $vcm : [dict get $context vdd] - $vcm}]
        dict set highest_gate $name [expr {$rail + [dict get $error_point vgs] - [dict get $error_point vdsat] - $vds_margin}]
    }

    set best {}
    foreach length [dict get $kit lengths] {
        foreach level {3 4 5 6 8} {
            if {[catch {density $typical $nk $length $n1 $level} per_um]} continue
            # three rows of the layout take a third of each load
            set count [fingers $current $per_um $finger 3]
            set per_um [expr {$current / ($count * $finger)}]
            set fits 1
            set ft Inf
            foreach corner [dict get $setup corners] {
                set name [dict get $corner name]
                set context [dict get $setup contexts $name]
                if {[catch {zantrim::lookup::point [table $context $nk] $length $n1 id_w $per_um} point]} {
                    set fits 0
                    break
                }
                set gm3 [expr {[dict get $point gm_id] * $current}]
                set noise [expr {hypot([dict get $point vn_thermal], [dict get $point vn_flicker]) / sqrt($count)}]
                if {2 * ($gm3 * $noise / [dict get $gm1 $name]) ** 2 > [dict get $room $name]} {
                    set fits 0
                }
                set ft [expr {min($ft, [dict get $point ft])}]
                if {[dict get $point vgs] > [dict get $highest_gate $name]} {
                    set fits 0
                }
            }
            if {!$fits} continue
            set area [expr {$count * $finger * $length}]
            if {![llength $best] || $ft > [dict get $best ft] * 1.02
                    || ($ft > [dict get $best ft] * 0.98 && $area < [dict get $best area])} {
                set best [dict create length $length level $level fingers $count ft $ft area $area]
            }
        }
    }
    if {![llength $best]} {
        error "no load keeps the noise within [format %.3g [expr {$target * 1e9}]] nV/rtHz beside the pair with its gate below the error amplifier's headroom"
    }
    return $best
}

# Second stage: Cc from the UGF, then the least M6 current, with its Rz,
# that gives the phase margin at every corner
proc zantrim::sizer::second_stage {setup choices} {
    variable pm_margin
    set failures {}
    foreach margin [list $pm_margin [expr {$pm_margin / 2.0}] [expr {$pm_margin / 4.0}]] {
        if {![catch {second_stage_at $setup $choices [expr {[dict get $setup limits pm] + $margin}]} found]} {
            dict set found pm_margin $margin
            return $found
        }
        lappend failures $found
    }
    error [join $failures {; }]
}

# Second stage for a phase-margin target: the least mirror fingers that
# reach it, the best Rz with them, and Cc for the UGF target
proc zantrim::sizer::second_stage_at {setup choices pm_target} {
    variable ugf_margin
    variable levels
    set kit [dict get $setup kit]
    set finger [dict get $kit finger_w]
    lassign [kinds [dict get $setup polarity]] pk nk
    set typical [dict get $setup contexts [dict get $setup typical]]
    set ugf_target [expr {$ugf_margin * [dict get $setup limits ugf] * 1e6}]
    set vcm [dict get $choices vcm]
    set vds [expr {[dict get $setup polarity] eq "pfet" ? $vcm : [dict get $typical vdd] - $vcm}]
    set per_um [density $typical $nk [dict get $choices second_length] $vds [dict get $levels second]]
    set diode [dict get $choices source_diode]

    # at most 0.8 of the supply limit in the two second-stage branches
    set most [expr {max(2, int(0.4 * [dict get $setup limits idd] * 1e-3 / [dict get $choices source_current] * $diode))}]

    set previous 0
    for {set pass 0} {$pass < 4} {incr pass} {
        # least mirror fingers that reach the margin: doubling, then
        # halving. A change of Cc moves them little, so the last pass's
        # count is tried first as the edge, with one finger less.
        set low [expr {max(1, [dict get $choices tail_fingers] / 2)}]
        set high $low
        set edge [expr {$previous > $low
            && [lindex [phase_margin $setup $choices $previous $per_um $pm_target $pm_target] 1] >= $pm_target
            && [lindex [phase_margin $setup $choices [expr {$previous - 1}] $per_um $pm_target $pm_target] 1] < $pm_target}]
        if {$edge} {
            set low [expr {$previous - 1}]
            set high $previous
        }
        while {!$edge} {
            set tried [phase_margin $setup $choices $high $per_um $pm_target $pm_target]
            if {[lindex $tried 1] >= $pm_target} break
            if {$high >= $most} {
                error "no second-stage current up to $most mirror fingers gives [format %.0f $pm_target] deg of phase margin"
            }
            set low $high
            set high [expr {min(2 * $high, $most)}]
        }
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            set tried [phase_margin $setup $choices $middle $per_um $pm_target $pm_target]
            if {[lindex $tried 1] >= $pm_target} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set previous $high
        dict set choices top_fingers $high
        dict set choices second_fingers [fingers [expr {$high / double($diode) * [dict get $choices source_current]}] $per_um $finger]
        # the search stops at the first Rz that reaches the target, and
        # the chosen fingers get the best one
        set found [phase_margin $setup $choices $high $per_um $pm_target]
        dict set choices rz [lindex $found 0]

        # Cc to the UGF target at the slowest corner
        set ugf [expr {[least [assess $setup [compose $kit $choices]] ugf_mhz] * 1e6}]
        set cc [expr {round([dict get $choices cc] * $ugf / $ugf_target * 1e14) / 1e14}]
        if {[dict exists $choices cc_most]} {
            set cc [expr {min($cc, [dict get $choices cc_most])}]
        }
        if {abs($cc - [dict get $choices cc]) < 0.011e-12} {
            break
        }
        dict set choices cc $cc
    }
    return $choices
}

# Best Rz for a second stage of the given mirror fingers, and the least
# phase margin over the corners with it. The crossings need less margin
# than the corners; their shortfall is counted against the corners'.
proc zantrim::sizer::phase_margin {setup choices top per_um pm_target {enough Inf}} {
    variable crossing_pm_margin
    set kit [dict get $setup kit]
    set crossing_target [expr {min($pm_target, [dict get $setup limits pm] + $crossing_pm_margin)}]
    set current [expr {$top / double([dict get $choices source_diode]) * [dict get $choices source_current]}]
    dict set choices top_fingers $top
    dict set choices second_fingers [fingers $current $per_um [dict get $kit finger_w]]
    set sizes [compose $kit $choices]
    set gm6 [dict get [assess $setup $sizes 1 {} pm] [dict get $setup typical] op points M6 gm]
    set best {}
    foreach factor {0.5 0.75 1 1.25 1.5 1.75 2 2.25 2.5 2.75 3 3.5 4 5} {
        dict set sizes rz [expr {round($factor / $gm6 / 10.0) * 10.0}]
        set margin [least [assess $setup $sizes 1 {} pm] pm_deg]

        # the crossings can only lower the margin, so an Rz already
        # beaten at the corners is not read there
        if {[llength $best] && $margin <= [lindex $best 1]} continue
        if {[llength [dict get $setup crossings]]} {
            set crossing [least [assess $setup $sizes 1 [dict get $setup crossings] pm] pm_deg]
            set margin [expr {min($margin, $crossing + $pm_target - $crossing_target)}]
        }
        if {![llength $best] || $margin > [lindex $best 1]} {
            set best [list [dict get $sizes rz] $margin]
        }
        if {$margin >= $enough} break
    }
    return $best
}

# Least common-mode phase margin over the corners and the crossings
proc zantrim::sizer::common_margin {setup sizes} {
    set all [concat [dict get $setup corners] [dict get $setup crossings]]
    return [least [assess $setup $sizes 1 $all] cm_pm_deg]
}

# Common-mode loop: error amplifier and diode at the ratio given, Rdeg
# for the mismatch target, and the largest error-amplifier gm that the
# common-mode margin allows where the target cannot be kept
proc zantrim::sizer::common_mode {setup choices} {
    variable cm_pm_margin
    variable vocm_sigmas
    set kit [dict get $setup kit]
    set target [expr {[dict get $setup limits cm_pm] + $cm_pm_margin}]
    set sigma_target [expr {[dict get $setup limits vocm] / $vocm_sigmas * 1e-3}]

    # Rdeg that meets the mismatch target, from the current terms
    set sizes [compose $kit $choices]
    set results [assess $setup $sizes]
    set rdeg 0.0
    foreach name [dict keys $results] {
        set figures [dict get $results $name figures]
        set op [dict get $results $name op]
        set terms [dict get $figures vocm_terms_ua]
        set current 0.0
        foreach term $terms {
            set current [expr {$current + ($term * 1e-6) ** 2}]
        }
        set rest [expr {([dict get $figures vocm_sigma_mv] * 1e-3) ** 2 - $current * ([dict get $figures g_ea_us] * 1e-6) ** -2}]
        set room [expr {$sigma_target ** 2 - $rest}]
        set gm_sum [expr {1.0 / [dict get $op points ME1 gm] + 1.0 / [dict get $op points ME2 gm]}]
        if {$room <= 0} {
            set needed 0.0
        } else {
            set needed [expr {sqrt($room / $current) - $gm_sum}]
        }
        set rdeg [expr {$name eq [lindex [dict keys $results] 0] ? $needed : min($rdeg, $needed)}]
    }
    set rdeg [expr {max($rdeg, 1e3)}]
    dict set choices rdeg [expr {round($rdeg / 100.0) * 100.0}]
    set margin [common_margin $setup [compose $kit $choices]]
    if {$margin >= $target} {
        return [list $choices 1]
    }

    # otherwise the least Rdeg that keeps the margin
    set low [dict get $choices rdeg]
    set high 400e3
    dict set choices rdeg $high
    if {[common_margin $setup [compose $kit $choices]] < $target} {
        return [list $choices 0]
    }
    for {set step 0} {$step < 14} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        dict set choices rdeg $middle
        if {[common_margin $setup [compose $kit $choices]] >= $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    dict set choices rdeg [expr {ceil($high / 100.0) * 100.0}]
    return [list $choices 0]
}

# Replica fingers that give the error amplifier's sensed side exactly
# the diode's current, so that Rdeg carries none at the typical corner.
# The replica is kept between one finger and one finger more than an
# error-tail finger's worth, by moving the tail; that band always has a
# landing place, so the balance cannot swing between two tails.
proc zantrim::sizer::balance {setup choices} {
    set kit [dict get $setup kit]
    set typical [dict get $setup typical]
    foreach corner [dict get $setup corners] {
        if {[dict get $corner name] eq $typical} break
    }
    for {set step 0} {$step < 8} {incr step} {
        set op [dict get [assess $setup [compose $kit $choices] 1 [list $corner] pm] $typical op]
        set unit [dict get $op points MU0 id]
        set tail [dict get $choices error_tail_fingers]
        set per_finger [expr {[dict get $op points MET1 id] / $tail / $unit}]
        set most [expr {int(ceil($per_finger)) + 1}]
        set change [expr {round(-[dict get $op through] / $unit)}]
        set replica [expr {[dict get $choices replica_fingers] + $change}]
        if {$replica > $most} {
            dict set choices error_tail_fingers [expr {$tail + 1}]
        } elseif {$replica < 1 && $tail > 1} {
            dict set choices error_tail_fingers [expr {$tail - 1}]
        } elseif {$change == 0} {
            break
        } else {
            dict set choices replica_fingers [expr {max(1, $replica)}]
        }
    }
    return $choices
}

# Trim switches: the fewest fingers that leave every unit saturated by
# the VDS margin at every corner and crossing. A switch too weak for the
# MSB unit pushes that unit into triode at a low supply, and the unit then
# loads n1. A switch in saturation with its unit saturated is a cascode
# and does no harm.
proc zantrim::sizer::switches {setup choices} {
    variable vds_margin
    variable most_switch_fingers
    set kit [dict get $setup kit]
    set all [concat [dict get $setup corners] [dict get $setup crossings]]
    for {set fingers 1} {$fingers <= $most_switch_fingers} {incr fingers} {
        dict set choices switch_fingers $fingers
        set results [assess $setup [compose $kit $choices] 1 $all]
        set held 1
        dict for {name result} $results {
            foreach bit {0 1 2 3 4} {
                if {[dict get $result op points MU$bit margin] < $vds_margin} {
                    set held 0
                }
            }
        }
        if {$held} {
            return $choices
        }
    }
    error "no trim switch up to $most_switch_fingers fingers leaves the MSB unit saturated at every corner and crossing"
}

# Length on the kit's list nearest a wanted one
proc zantrim::sizer::nearest {kit wanted} {
    set best ""
    foreach length [dict get $kit lengths] {
        if {$best eq "" || abs($length - $wanted) < abs($best - $wanted)} {
            set best $length
        }
    }
    return $best
}

# The whole sizing, forward from the specification. Returns the sizes and
# a log of the choices.
proc zantrim::sizer::design {setup {options {}}} {
    variable gain_margin
    set kit [dict get $setup kit]
    set typical [dict get $setup contexts [dict get $setup typical]]
    set vdd [dict get $typical vdd]
    set notes {}

    # Pair polarity from the tables, each pair at the top share of the
    # noise budget. A pair that fails there fails at every lower share.
    set share [lindex $zantrim::sizer::pair_shares 0]
    set pairs {}
    foreach polarity {pfet nfet} {
        set vcm [expr {$polarity eq "pfet" ? 0.25 * $vdd : 0.75 * $vdd}]
        if {[catch {pair $setup $polarity $vcm $share} found]} {
            lappend notes "$polarity pair: $found"
            progress "$polarity pair: none meets the noise, fT, headroom and supply rules"
            continue
        }
        lappend notes [format "%s pair at %.2f of the noise budget: L %g um, gm/ID %g S/A, %d fingers, %.1f uA each" \
            $polarity $share [dict get $found length] [dict get $found level] [dict get $found fingers] \
            [expr {[dict get $found current] * 1e6}]]
        progress [lindex $notes end]
        dict set pairs $polarity $found
    }
    if {![dict size $pairs]} {
        error "neither pair polarity meets the specification: [join $notes {; }]"
    }
    set order [lmap entry [lsort -real -index 1 [lmap {name found} $pairs {list $name [dict get $found current]}]] {lindex $entry 0}]

    # the pair of least current first; a longer second stage where the
    # gain falls short, the other polarity where a design cannot be made
    set failures {}
    set best {}
    foreach polarity $order {
        dict set setup polarity $polarity
        foreach second_length [dict get $kit lengths] {
            if {$second_length < [nearest $kit 0.5] || $second_length > [dict get $kit sizer longest second]} continue
            if {[catch {design_polarity $setup $polarity $options $second_length} result]} {
                lappend failures "$polarity pair with the second stage at L $second_length um: $result"
                progress "$polarity pair, second stage at L $second_length um: no design"
                break
            }
            set gain [least [dict get $result results] gain_db]
            progress [format "%s pair, second stage at L %g um: least gain %.1f dB against a target of %.1f dB" \
                $polarity $second_length $gain [expr {[dict get $setup limits gain] + $gain_margin}]]
            dict set result notes [linsert [dict get $result notes] 0 \
                "$polarity pair chosen[expr {$polarity eq [lindex $order 0] ? ", the least current" : ""}]"]
            if {$gain >= [dict get $setup limits gain] + $gain_margin} {
                dict set result notes [concat $notes $failures [dict get $result notes]]
                return $result
            }
            lappend failures [format "%s pair with the second stage at L %g um: gain %.1f dB under its target" \
                $polarity $second_length $gain]
            if {![llength $best] || $gain > [least [dict get $best results] gain_db]} {
                set best $result
            }
        }
        if {[llength $best]} {
            dict set best notes [concat $notes $failures [dict get $best notes] \
                [list [format "gain %.1f dB misses its target" [least [dict get $best results] gain_db]]]]
            return $best
        }
    }
    error "no design: [join [concat $notes $failures] {; }]"
}

# The noise split: the pair's share of the budget from the top down,
# and at each share the pair, its trim DAC and the loads. The first share
# that gives all three wins. The pair's current falls as its share rises,
# so that is also the pair of least current.
proc zantrim::sizer::noise_split {setup polarity vcm n1 gm1s} {
    variable pair_shares
    variable dac_units
    set kit [dict get $setup kit]
    set finger [dict get $kit finger_w]
    lassign [kinds $polarity] pk
    set candidates [pair_candidates $setup $polarity $vcm]
    set failures {}
    foreach share [lsort -real -decreasing $pair_shares] {
        if {[catch {
            set pair [pick_pair $setup $polarity $candidates $share]

            # four more pair fingers at a time where no trim unit fits the rules
            for {set more 0} {1} {incr more} {
                set area [expr {[dict get $pair fingers] * $finger * [dict get $pair length]}]
                set offset [expr {1.05 * sqrt(2) * [dict get $kit sizer mismatch $pk] / sqrt($area)}]
                if {![catch {dac $setup $polarity $pair $offset $gm1s} dac]} break
                if {$more >= 4} {
                    error $dac
                }
                set per_finger [expr {[dict get $pair current] / [dict get $pair fingers]}]
                dict incr pair fingers 4
                dict set pair current [expr {$per_finger * [dict get $pair fingers]}]
            }
            set unit [dict get $dac unit]
            lassign [unit_length $setup $polarity $pair $unit 1] unit_length carry
            set load_current [expr {[dict get $pair current] + $dac_units / 2.0 * $unit}]
            set loads [loads $setup $polarity $pair $load_current $n1 $vcm [nearest $kit 0.5]]
        } message]} {
            lappend failures $share $message
            continue
        }
        set notes {}
        if {[llength $failures]} {
            lassign [lrange $failures end-1 end] above reason
            lappend notes [format "noise split: %.2f of the budget to the pair (at %.2f, %s)" $share $above $reason]
        }
        return [dict create share $share pair $pair dac $dac unit_length $unit_length carry $carry \
            load_current $load_current loads $loads notes $notes]
    }
    set reasons [list [format "at %.2f, %s" {*}[lrange $failures 0 1]]]
    if {[lindex $failures end] ne [lindex $failures 1]} {
        lappend reasons [format "at %.2f, %s" {*}[lrange $failures end-1 end]]
    }
    error "no share of the noise budget leaves room for both the pair and the loads: [join $reasons {; }]"
}

# The first stage, the trim DAC, the sources and the error amplifier of
# one pass, and the trim switches
proc zantrim::sizer::first_stage {setup polarity options vcm n1 second_length gm1s} {
    variable most_switch_fingers
    variable levels
    variable ibias
    variable vds_margin
    set kit [dict get $setup kit]
    set finger [dict get $kit finger_w]
    set typical [dict get $setup contexts [dict get $setup typical]]
    set vdd [dict get $typical vdd]
    lassign [kinds $polarity] pk nk
    set second_vds [expr {$polarity eq "pfet" ? $vcm : $vdd - $vcm}]
    set notes {}

    set split [noise_split $setup $polarity $vcm $n1 $gm1s]
    foreach key {share pair dac unit_length carry load_current loads} {
        set $key [dict get $split $key]
    }
    set unit [dict get $dac unit]
    lappend notes {*}[dict get $split notes]

    set choices [dict create vcm $vcm ibias $ibias \
        reference [dict get $dac reference] tap [dict get $dac tap] dac_diode [dict get $dac diode] \
        unit_length $unit_length unit_fingers 1 replica_fingers 16 switch_fingers $most_switch_fingers \
        pair_fingers [dict get $pair fingers] pair_length [dict get $pair length] \
        load_fingers [dict get $loads fingers] load_length [dict get $loads length] \
        second_length $second_length error_length [nearest $kit 0.5] \
        cc 1.5e-12 rz 3e3 rcm 500e3 ccm 0.2e-12 rdeg 50e3 source_current $ibias]

    # The trim switches are at their largest until the sources are
    # chosen, so that every unit carries its full current meanwhile.

    # current sources, error amplifier and diodes at a ratio. The
    # sources take the lowest gm/ID that keeps the tails saturated,
    # which matches them best for their area.
    set outcome {}
    set tried_options {}
    set second_current [expr {3 * [dict get $pair current]}]
    set longest [dict get $kit sizer longest source]
    if {[dict exists $options longest_source]} {
        set longest [dict get $options longest_source]
    }
    foreach source_length [dict get $kit lengths] {
        if {$source_length < [nearest $kit 0.5] || $source_length > $longest} continue
        foreach level {6 8 10 12} {
            foreach ratio {1} {
                set diode_current [expr {$ratio * $load_current}]
                if {[catch {density $typical $pk $source_length 0.8 $level} per_um]} continue
                set source_diode [fingers $ibias $per_um $finger]
                dict set choices source_length $source_length
                dict set choices source_diode $source_diode
                dict set choices tail_fingers [expr {max(1, round(2 * [dict get $pair current] / $ibias * $source_diode))}]
                dict set choices diode_fingers [expr {$ratio * [dict get $loads fingers]}]
                dict set choices error_fingers [fingers $diode_current \
                    [density $typical $pk [dict get $choices error_length] 0.4 [dict get $levels error]] $finger]
                set replica [expr {16 * $unit}]
                dict set choices error_tail_fingers [expr {max(1, round(($diode_current - $replica) / $ibias * $source_diode))}]
                dict set choices top_fingers [expr {max(1, round($second_current / $ibias * $source_diode))}]
                dict set choices second_fingers [fingers $second_current \
                    [density $typical $nk [dict get $choices second_length] $second_vds [dict get $levels second]] $finger]
                dict set choices replica_fingers 16
                # tails saturated at the corners with the margin, and at
                # the crossings, where the supply is low, at least just so
                set choices [balance $setup $choices]
                set results [assess $setup [compose $kit $choices] 1 \
                    [concat [dict get $setup corners] [dict get $setup crossings]]]
                set saturated 1
                foreach name [dict keys $results] {
                    set least [expr {[dict exists $setup contexts $name crossing] ? 0.0 : $vds_margin}]
                    foreach device {M5 MET1 MET2} {
                        if {[dict get $results $name op points $device margin] < $least} {
                            set saturated 0
                        }
                    }
                }
                if {!$saturated} continue
                lassign [common_mode $setup $choices] tried met
                set results [assess $setup [compose $kit $tried]]
                set sigma [greatest $results vocm_sigma_mv]
                set margin [least $results cm_pm_deg]
                lappend tried_options [format "sources at L %g um and gm/ID %g, diode ratio %d: common-mode sigma %.1f mV, margin %.1f deg, Rdeg %.0f kohm" \
                    $source_length $level $ratio $sigma $margin [expr {[dict get $tried rdeg] / 1e3}]]
                if {$outcome eq "" || ($met && ![lindex $outcome 1]) || (!$met && ![lindex $outcome 1] && $sigma < [lindex $outcome 4])} {
                    set outcome [list $tried $met $source_length $ratio $sigma $level]
                }
            }
        }
        if {[llength $outcome] && [lindex $outcome 1]} break
    }
    if {![llength $outcome]} {
        error "no current-source length and gm/ID keeps the tails saturated"
    }
    lassign $outcome choices met source_length ratio
    if {!$met} {
        lappend notes "no source length and diode ratio keeps the common-mode error sigma within its target with the margin"
    }
    set choices [switches $setup $choices]
    return [dict create choices $choices notes $notes tried_options $tried_options unit_length $unit_length \
        carry $carry source_length $source_length ratio $ratio met $met share $share pair $pair loads $loads]
}

# One pass of the sizing at a common mode: the pair, the DAC, the loads,
# the sources and the error amplifier, the second stage and the loops.
# Returns the choices and the common mode that the second stage needs.
proc zantrim::sizer::one_pass {setup polarity options vcm n1 second_length {gm1s {}}} {
    variable vds_margin
    variable first_stages
    set kit [dict get $setup kit]
    set vdd [dict get $setup contexts [dict get $setup typical] vdd]
    set swing [expr {[dict get $setup limits swing] / 4.0}]

    # The first stage and the sources do not depend on Cc, so the area
    # loop's candidates share them.
    set key [list [dict get $setup kit name] [dict get $setup limits] [dict get $setup corners] \
        [dict get $setup crossings] [dict get [dict get $setup contexts [dict get $setup typical]] tables] \
        $polarity $vcm $n1 $second_length $gm1s [expr {[dict exists $options longest_source] ? [dict get $options longest_source] : ""}]]
    if {![info exists first_stages] || ![dict exists $first_stages $key]} {
        set failed [catch {first_stage $setup $polarity $options $vcm $n1 $second_length $gm1s} found]
        dict set first_stages $key [list $failed $found]
    }
    lassign [dict get $first_stages $key] failed found
    if {$failed} {
        error $found
    }
    dict with found {}
    if {[dict exists $options cc_most]} {
        dict set choices cc_most [dict get $options cc_most]
    }

    # second stage, then the loop again with it
    set choices [balance $setup [second_stage $setup $choices]]
    lassign [common_mode $setup $choices] choices met

    # sense network: about 1 dB of gain, zero below the crossover
    set results [assess $setup [compose $kit $choices]]
    set points [dict get $results [dict get $setup typical] op points]
    set output [expr {[dict get $points M6 gds] + [dict get $points M7 gds]}]
    dict set choices rcm [expr {ceil(1.0 / (0.135 * $output) / 50e3) * 50e3}]
    set crossover [expr {[least $results cm_crossover_mhz] * 1e6}]
    dict set choices ccm [expr {max(0.1e-12, ceil(1e14 / (2 * $zantrim::sizer::pi * [dict get $choices rcm] * $crossover)) / 1e14)}]
    set choices [balance $setup [second_stage $setup $choices]]
    lassign [common_mode $setup $choices] choices met

    # common mode from the second stage's saturation at the lowest swing
    set results [assess $setup [compose $kit $choices]]
    set needed 0.0
    foreach name [dict keys $results] {
        set needed [expr {max($needed, [dict get $results $name op points M6 vdsat] + $swing + $vds_margin)}]
    }
    set needed [expr {ceil($needed * 100 - 1e-6) / 100.0}]
    if {$polarity eq "nfet"} {
        set needed [expr {$vdd - $needed}]
    }
    set n1 [dict get $results [dict get $setup typical] op n1]
    set gm1s {}
    foreach name [dict keys $results] {
        dict set gm1s $name [dict get $results $name op points M1 gm]
    }
    return [dict create choices $choices needed $needed n1 $n1 gm1s $gm1s notes [concat $notes $tried_options] \
        unit_length $unit_length carry $carry source_length $source_length ratio $ratio met $met \
        share $share pair $pair loads $loads]
}

# The trim rules at every corner: step plus the DAC's error within the
# offset limit, range over the offset sigmas
proc zantrim::sizer::trim_rules {setup results} {
    variable dac_error
    variable offset_sigmas
    set limit [dict get $setup limits offset]
    dict for {name result} $results {
        set figures [dict get $result figures]
        if {[dict get $figures trim_step_mv] + $dac_error * 1e3 > $limit + 1e-9} {
            return 0
        }
        if {[dict get $figures trim_range_mv] < $offset_sigmas * [dict get $figures offset_sigma_mv]} {
            return 0
        }
    }
    return 1
}

# The whole design at one pair polarity and second-stage length. The
# common mode follows what the second stage needs until it settles; a
# common mode that the input side cannot take keeps the last one.
proc zantrim::sizer::design_polarity {setup polarity options second_length} {
    variable levels
    set kit [dict get $setup kit]
    set typical [dict get $setup contexts [dict get $setup typical]]
    set vdd [dict get $typical vdd]
    lassign [kinds $polarity] pk nk
    set vcm [expr {$polarity eq "pfet" ? 0.25 * $vdd : 0.75 * $vdd}]
    set rail [expr {$polarity eq "pfet" ? $vcm : $vdd - $vcm}]

    # first guess of n1: the second stage's gate at its level
    set per_um [density $typical $nk $second_length $rail [dict get $levels second]]
    set n1 [dict get [zantrim::lookup::point [table $typical $nk] $second_length $rail id_w $per_um] vgs]

    set notes {}
    set last {}
    set refused ""
    set gm1s {}
    set lowered 0
    set count 0
    set label [format "%s pair, second stage at L %g um" $polarity $second_length]
    for {set pass 0} {$pass < 3} {incr pass} {
        incr count
        if {[catch {one_pass $setup $polarity $options $vcm $n1 $second_length $gm1s} found]} {
            progress [format "pass %d: %s, common mode %.2f V: no design" $count $label $vcm]
            if {[llength $last]} {
                set refused [list $vcm $found]
                break
            }

            # first pass: 30 mV more headroom for the input side, a few times
            if {$lowered >= 4} {
                error $found
            }
            incr lowered
            set vcm [expr {$vcm + ($polarity eq "pfet" ? -0.03 : 0.03)}]
            incr pass -1
            continue
        }
        progress [format "pass %d: %s, common mode %.2f V, pair at %.2f of the noise budget: the second stage wants %.2f V" \
            $count $label $vcm [dict get $found share] [dict get $found needed]]
        set last $found
        dict set last vcm $vcm
        set n1 [dict get $found n1]
        set gm1s [dict get $found gm1s]
        if {abs([dict get $found needed] - $vcm) < 0.005} break
        set vcm [dict get $found needed]
    }

    # the highest common mode that the input side takes, by halving
    if {[llength $refused]} {
        set high [lindex $refused 0]
        for {set step 0} {$step < 4 && $high - [dict get $last vcm] > 0.015} {incr step} {
            set middle [expr {round(([dict get $last vcm] + $high) * 50) / 100.0}]
            incr count
            if {[catch {one_pass $setup $polarity $options $middle [dict get $last n1] $second_length [dict get $last gm1s]} found]} {
                progress [format "pass %d: %s, common mode %.2f V: no design" $count $label $middle]
                set high $middle
                set refused [list $middle $found]
                continue
            }
            progress [format "pass %d: %s, common mode %.2f V, pair at %.2f of the noise budget: held" \
                $count $label $middle [dict get $found share]]
            set last $found
            dict set last vcm $middle
        }
        lappend notes [format "common mode held at %.2f V under the %.2f V that the swing wants: at %.2f V, %s" \
            [dict get $last vcm] [dict get $last needed] {*}$refused]
    }
    set vcm [dict get $last vcm]

    # the trim rules on the amplifier's own gm1: the DAC once more where
    # the pair's table point was off
    if {![trim_rules $setup [assess $setup [compose $kit [dict get $last choices]]]]} {
        incr count
        set found [one_pass $setup $polarity $options $vcm [dict get $last n1] $second_length [dict get $last gm1s]]
        foreach key [dict keys $found] {
            dict set last $key [dict get $found $key]
        }
        set kept [trim_rules $setup [assess $setup [compose $kit [dict get $last choices]]]]
        progress [format "pass %d: %s, common mode %.2f V, pair at %.2f of the noise budget, the DAC on the amplifier's gm1: trim rules %s" \
            $count $label $vcm [dict get $found share] [expr {$kept ? "kept" : "missed"}]]
        if {!$kept} {
            lappend notes "the trim step or range misses its rule at some corner"
        }
    }
    set choices [dict get $last choices]

    set unique {}
    foreach note [concat [dict get $last notes] $notes] {
        if {$note ni $unique} {
            lappend unique $note
        }
    }
    set sizes [compose $kit $choices]
    set results [assess $setup $sizes]
    set carry [dict get $last carry]
    if {[dict get $choices pm_margin] < $zantrim::sizer::pm_margin} {
        lappend unique [format "phase margin target cut to %.0f deg over the limit: no second-stage current within the supply limit reaches %.0f deg" \
            [dict get $choices pm_margin] $zantrim::sizer::pm_margin]
    }
    set pair [dict get $last pair]
    set loads [dict get $last loads]
    lappend unique [format "noise split: the pair at %.2f of the budget (L %g um, gm/ID %g S/A, %d fingers, %.1f uA each), the loads at L %g um and gm/ID %g S/A (%d fingers)" \
        [dict get $last share] [dict get $pair length] [dict get $pair level] [dict get $pair fingers] \
        [expr {[dict get $pair current] * 1e6}] [dict get $loads length] [dict get $loads level] [dict get $loads fingers]]
    lappend unique [format "common mode %.2f V, unit %.1f nA at L %g um (major carry 3 sigma %.3f mV), source length %g um, second stage at L %g um, diode ratio %d" \
        $vcm [expr {[dict get $sizes iu] * 1e9}] [dict get $last unit_length] [expr {$carry * 1e3}] \
        [dict get $last source_length] $second_length [dict get $last ratio]]
    return [dict create sizes $sizes results $results notes $unique polarity $polarity \
        carry_met [expr {$carry <= $zantrim::sizer::dac_error}] vocm_met [dict get $last met]]
}

# Passive values at a corner: each resistor and capacitor scaled by its
# kind's factor from the passives runs
proc zantrim::sizer::at_corner {context sizes} {
    variable valued
    if {![dict exists $context passives]} {
        return $sizes
    }
    if {![llength $valued]} {
        set valued [lmap instance [zantrim::topology::ota] {list [dict get $instance size] [dict get $instance kind]}]
    }
    set factors [dict get $context passives]
    set done {}
    foreach pair $valued {
        lassign $pair key kind
        if {![dict exists $factors $kind] || $key in $done} continue
        lappend done $key
        dict set sizes $key [expr {[dict get $sizes $key] * [dict get $factors $kind]}]
    }
    return $sizes
}

# Factors of the passive kinds at every corner against tt, 27 C, from
# designs/KIT/sizing/passives.sp; the poly resistors follow the MOS
# process corner as well as their own, so each corner gets its own run
proc zantrim::sizer::passive_factors {kit corners root runs} {
    set deck [file join $root designs [dict get $kit name] sizing passives.sp]
    if {![file exists $deck]} {
        return {}
    }
    set kinds {}
    foreach instance [zantrim::topology::ota] {
        set kind [dict get $instance kind]
        if {$kind ni {nfet pfet} && $kind ni $kinds} {
            lappend kinds $kind
        }
    }
    set typical [lindex $corners 0]
    set runs_corners [dict create reference [list process tt res nom cap nom temp 27 vdd [dict get $typical vdd]]]
    foreach corner $corners {
        dict set runs_corners [dict get $corner name] [zantrim::sim::from_spec $corner]
    }
    dict set kit sim_corners $runs_corners
    file mkdir $runs
    set netlist [file join $runs empty.spice]
    zantrim::writer::write_file $netlist "* no circuit: the passives deck holds its own devices\n"
    set values {}
    dict for {name entry} $runs_corners {
        dict set values $name [zantrim::sim::run $kit $deck $netlist $name passives_$name $kinds $runs]
    }
    set factors {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach kind $kinds {
            dict set factors $name $kind [expr {[dict get $values $name $kind] / [dict get $values reference $kind]}]
        }
    }
    return $factors
}

# Setup of a kit: specification, corners with their tables, crossings.
# limits_file names a limits file other than the root's own.
proc zantrim::sizer::setup {kit_name {tables {}} {root {}} {limits_file {}}} {
    set kit [zantrim::kit::load $kit_name]
    if {![dict exists $kit sizer]} {
        error "kit $kit_name has no sizer constants"
    }
    set built [file join build $kit_name tables]
    set shown $tables
    if {$tables eq ""} {
        set tables [file join $zantrim::root $built]
        set shown $built
    }
    if {![llength [glob -nocomplain -types f -directory $tables */*.csv]]} {
        error "no tables in $shown: `make tables` builds them in $built"
    }
    set spec [zantrim::spec::limits $kit_name $root $limits_file]
    set limits {}
    foreach {row bound} {gain min ugf min pm min cm_pm min noise max offset max vocm_error max swing min idd max area max} {
        dict set limits [expr {$row eq "vocm_error" ? "vocm" : $row}] [zantrim::spec::limit $spec $row $bound]
    }
    set cload ""
    foreach entry [dict get $spec spec] {
        if {[dict get $entry name] eq "ugf" && [dict exists $entry at cload]} {
            set cload [zantrim::spec::farads [dict get $entry at cload]]
        }
    }
    if {$cload eq ""} {
        error "the specification gives no load capacitance for the ugf row"
    }
    set corners [dict get $spec corner]
    set crossings [zantrim::spec::crossings $kit_name $root]

    # every table that the corners read, so that a missing or garbled
    # one fails here with its file and line
    foreach corner [concat $corners $crossings] {
        foreach kind {nfet pfet} {
            zantrim::lookup::table $kit_name [table_corner $kit $corner] $kind $tables
        }
    }

    # A folder of this process's own, so that two sizings in one checkout
    # never share a run; it stays behind only when a run fails.
    set runs [file join $zantrim::root build $kit_name runs sizer-[pid]]
    set factors [passive_factors $kit [concat $corners $crossings] $zantrim::root $runs]
    file delete -force $runs
    set contexts {}
    foreach corner [concat $corners $crossings] {
        set name [dict get $corner name]
        dict set contexts $name [context $kit $corner $tables $cload]
        if {$corner in $crossings} {
            dict set contexts $name crossing 1
        }
        if {[dict exists $factors $name]} {
            dict set contexts $name passives [dict get $factors $name]
        }
    }
    set typical ""
    foreach corner $corners {
        if {[dict get $corner process] eq "tt"} {
            set typical [dict get $corner name]
            break
        }
    }
    if {$typical eq ""} {
        error "the specification has no typical corner"
    }
    return [dict create kit $kit limits $limits corners $corners crossings $crossings \
        contexts $contexts typical $typical cload $cload polarity pfet passives [dict size $factors]]
}

# The sizes file, in the form that zantrim::sizes::read takes
proc zantrim::sizer::sizes_text {sizes limits_path} {
    set lines [list "# written by zantrim size from the tables and $limits_path; do not edit" \
        "# W and L in um, W = ng x finger_w; passives in F, ohm and A."]
    lappend lines "kit [dict get $sizes kit]"
    foreach key {finger_w vcm ibias} {
        lappend lines "$key [zantrim::writer::number [dict get $sizes $key]]"
    }
    lappend lines "devices \{"
    dict for {name device} [dict get $sizes devices] {
        lappend lines [format "    %-4s \{W %-4s L %-4s ng %s\}" $name [dict get $device W] [dict get $device L] [dict get $device ng]]
    }
    lappend lines "\}"
    foreach key {cc rz rcm ccm rdeg iu} {
        lappend lines "$key [format %.6g [dict get $sizes $key]]"
    }
    return "[join $lines \n]\n"
}

# Predicted figures at every corner and crossing, as CSV. Gain, UGF and
# noise are given with the ac and noise benches' loading on the
# schematic; the margins with the wiring allowance, as after layout.
proc zantrim::sizer::predicted_text {setup sizes limits_path} {
    variable analog
    set all [concat [dict get $setup corners] [dict get $setup crossings]]
    set bare [assess $setup $sizes 0 $all]
    set wired [assess $setup $sizes 1 $all]
    set lines [list "# written by zantrim size from the [dict get $setup kit name] tables and $limits_path" \
        "corner,figure,value,unit"]
    set units {gain_db dB ugf_mhz MHz pm_deg deg noise_nv nV/rtHz idd_ma mA temp_c C}
    set wired_units {pm_deg deg cm_pm_deg deg ugf_mhz MHz cm_crossover_mhz MHz diode_pole_mhz MHz
        trim_step_mv mV trim_range_mv mV vocm_error_mv mV offset_sigma_mv mV carry_sigma_mv mV vocm_sigma_mv mV}
    foreach corner $all {
        set name [dict get $corner name]
        dict for {figure unit} $units {
            set label [expr {$figure eq "pm_deg" ? "pm_bare_deg" : $figure}]
            lappend lines [format "%s,%s,%.6g,%s" $name $label [dict get $bare $name figures $figure] $unit]
        }
        dict for {figure unit} $wired_units {
            set label [expr {$figure eq "ugf_mhz" ? "ugf_wired_mhz" : $figure}]
            lappend lines [format "%s,%s,%.6g,%s" $name $label [dict get $wired $name figures $figure] $unit]
        }
        set points [dict get $bare $name op points]
        foreach device $analog {
            set point [dict get $points $device]
            lappend lines [format "%s,id_ua.%s,%.6g,uA" $name $device [expr {[dict get $point id] * 1e6}]]
            lappend lines [format "%s,gm_us.%s,%.6g,uS" $name $device [expr {[dict get $point gm] * 1e6}]]
            lappend lines [format "%s,vds_margin_mv.%s,%.6g,mV" $name $device [expr {[dict get $point margin] * 1e3}]]
        }
        foreach bit {0 1 2 3 4} {
            lappend lines [format "%s,vds_mv.MSW%d,%.6g,mV" $name $bit [expr {[dict get $points MSW$bit vds] * 1e3}]]
        }
    }
    return "[join $lines \n]\n"
}

# Block drawn by the kit's layout generator from candidate sizes: width,
# height and area in um, or an empty list for a kit that has none yet
proc zantrim::sizer::drawn {setup sizes folder} {
    set kit [dict get $setup kit]
    if {![dict exists $kit layout]} {
        return {}
    }
    file mkdir $folder
    set path [file join $folder ota.sizes.tcl]
    zantrim::writer::write_file $path [sizes_text $sizes "the specification (candidate)"]
    set pdk [zantrim::kit::pdk_path $kit]
    set arguments [string map [list pdk/ $pdk/] [dict get $kit layout arguments]]
    set saved [array get ::env ZANTRIM_*]
    set ::env(ZANTRIM_SIZES) $path
    set ::env(ZANTRIM_OUT) $folder
    set here [pwd]
    cd $zantrim::root
    set failed [catch {exec [dict get $kit layout tool] {*}$arguments 2>@1} output]
    cd $here
    unset ::env(ZANTRIM_SIZES) ::env(ZANTRIM_OUT)
    array set ::env $saved
    zantrim::writer::write_file [file join $folder layout.txt] "$output\n"
    if {$failed} {
        error "the layout generator failed on candidate sizes ([file join $folder layout.txt]): [lindex [split $output \n] end]"
    }
    if {![regexp -line {^ota: ([0-9.]+) x ([0-9.]+) um, ([0-9]+) um2} $output -> width height area]} {
        error "the layout generator printed no area line ([file join $folder layout.txt])"
    }
    set rows {}
    foreach {-> name row_width} [regexp -all -inline -line {^(\S+)\s+y\s+\S+\s+width\s+([0-9.]+)\s} $output] {
        dict set rows $name $row_width
    }
    return [dict create width $width height $height area $area rows $rows]
}

# Next try after a drawn block over the area budget: sources one length
# shorter, then a smaller Miller capacitor. The two plates sit side by
# side in one row, so a side shorter by d takes 2 d off the width and d
# off the height at most; d is solved for the budget from that, which
# never cuts more than needed.
proc zantrim::sizer::shrink {setup design block budget options} {
    set kit [dict get $setup kit]
    set sizes [dict get $design sizes]
    set source [dict get $sizes devices M5 L]
    set shorter ""
    foreach length [dict get $kit lengths] {
        if {$length < $source - 1e-9 && $length >= [nearest $kit 0.5]} {
            set shorter $length
        }
    }
    if {$shorter ne ""} {
        dict set options longest_source $shorter
        return $options
    }
    set mim [dict get $kit passives mim]
    set width [dict get $block width]
    set height [dict get $block height]
    set widest [lindex [lsort -real -decreasing -stride 2 -index 1 [dict get $block rows]] 0]
    if {$widest ne "passives"} {
        error [format "the block is %.2f um wide in row %s, which a smaller Cc does not change" $width $widest]
    }
    set sum [expr {$width + 2 * $height}]
    set cut [expr {($sum - sqrt($sum ** 2 - 8 * ($width * $height - $budget))) / 4}]
    set side [expr {[zantrim::kit::mim_side $kit [dict get $sizes cc]] - $cut}]
    if {$side <= [dict get $mim min_side]} {
        return {}
    }
    set cc [expr {floor([dict get $mim ca] * ($side + [dict get $mim dw]) ** 2 * 1e14) / 1e14}]
    if {[dict exists $options cc_most] && $cc >= [dict get $options cc_most]} {
        set cc [expr {[dict get $options cc_most] - 0.05e-12}]
    }
    dict set options cc_most $cc
    return $options
}

# A drawn block within the area budget
proc zantrim::sizer::fits {block budget} {
    return [expr {[dict get $block area] <= $budget}]
}

# Candidates from the designer (zantrim::sizer::design, called with the
# setup and the options) drawn until one fits the area budget, each
# smaller than the last. Returns the design with the block drawn and
# the notes of the drawing.
proc zantrim::sizer::fit {setup budget folder {designer zantrim::sizer::design}} {
    variable attempts
    set kit_name [dict get $setup kit name]
    set options {}
    set drawn_notes {}
    for {set attempt 1} {1} {incr attempt} {
        set shown [lmap {key value} $options {
            expr {$key eq "cc_most" ? [format "Cc at most %.2f pF" [expr {$value * 1e12}]] : "sources at most L $value um"}
        }]
        progress [format "candidate %d: sizing%s" $attempt [expr {[llength $shown] ? " with [join $shown {, }]" : ""}]]
        set design [{*}$designer $setup $options]
        set block [drawn $setup [dict get $design sizes] [file join $folder attempt$attempt]]
        if {![llength $block]} {
            lappend drawn_notes "area not checked: kit $kit_name has no layout generator yet"
            progress "candidate $attempt: not drawn, kit $kit_name has no layout generator yet"
            break
        }
        lappend drawn_notes [format "drawn %d: %.2f x %.2f um, %d um2 against a budget of %.0f um2 (source length %s um, Cc %.2f pF)" \
            $attempt [dict get $block width] [dict get $block height] [dict get $block area] $budget \
            [dict get $design sizes devices M5 L] [expr {[dict get $design sizes cc] * 1e12}]]
        progress "[lindex $drawn_notes end]: [expr {[fits $block $budget] ? "fits" : "over"}]"
        if {[fits $block $budget]} break
        if {[catch {shrink $setup $design $block $budget $options} options]} {
            lappend drawn_notes $options
            set options {}
        }
        if {![llength $options] || $attempt >= $attempts} {
            error "no sizes fit the area row: [join $drawn_notes {; }]"
        }
    }
    dict set design block $block
    dict set design drawn_notes $drawn_notes
    return $design
}

# zantrim size: the sizes file and the predicted figures. Candidates are
# drawn until one fits the area row with its margin; nothing is written
# unless the whole sizing succeeds.
proc zantrim::sizer::run {kit_name sizes_path predicted_path {tables {}} {root {}} {limits_file {}}} {
    variable area_margin
    set setup [setup $kit_name $tables $root $limits_file]
    set limits_path signoff/ota_$kit_name.limits.toml
    if {$limits_file ne ""} {
        set limits_path [zantrim::writer::display_path $limits_file]
    }
    progress [format "size %s to %s: %d corners and %d crossings" $kit_name $limits_path \
        [llength [dict get $setup corners]] [llength [dict get $setup crossings]]]
    set budget [expr {$area_margin * [dict get $setup limits area]}]
    set folder [file join [file dirname $predicted_path] sizer]
    file delete -force $folder
    set design [fit $setup $budget $folder]
    set drawn_notes [dict get $design drawn_notes]
    dict unset design drawn_notes
    if {![dict get $setup passives]} {
        lappend drawn_notes "passives at their nominal values at every corner: kit $kit_name has no designs/$kit_name/sizing/passives.sp"
    }
    dict set design notes [concat [dict get $design notes] $drawn_notes]

    set sizes [dict get $design sizes]
    dict set setup polarity [dict get $design polarity]
    zantrim::sizes::check $sizes "the sizer's result"
    set sizes_text [sizes_text $sizes $limits_path]
    set predicted_text [predicted_text $setup $sizes $limits_path]
    file mkdir [file dirname $sizes_path] [file dirname $predicted_path]
    zantrim::writer::write_file $sizes_path $sizes_text
    zantrim::writer::write_file $predicted_path $predicted_text
    return $design
}
