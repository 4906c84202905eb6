# zantrim size: failures that write nothing, hand calculations at one
# point, worst-corner picks in both orders, the pair's noise share and
# the split, the trim unit, the crossings, the area step and the progress
# lines

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set scratch_folders {}

proc scratch {} {
    global scratch_folders
    set path [zantrim::writer::scratch_folder]
    lappend scratch_folders $path
    return $path
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    zantrim::writer::write_file $path $text
    return $path
}

set tables [file join $root build sky130 tables]
testConstraint tables [file exists [file join $tables index.csv]]

# no progress lines but where a test reads them
set zantrim::sizer::report {}
set limits [zantrim::writer::read_file [file join $root signoff ota_sky130.limits.toml]]

# the specification with the noise row at 14 nV/rtHz
set noise14 [file join $root tests cases ota_sky130_noise14.limits.toml]

# A project root whose specification is the locked one with some text
# replaced
proc project {args} {
    global limits
    set folder [scratch]
    set text $limits
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "the specification has no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    write_text [file join $folder signoff ota_sky130.limits.toml] $text
    return $folder
}

# A tables folder with every corner of the built one, one file left out
proc tables_without {corner kind} {
    global tables
    set folder [scratch]
    foreach path [glob -directory $tables -type d *] {
        set name [file tail $path]
        if {$name ne $corner} {
            file link -symbolic [file join $folder $name] $path
            continue
        }
        file mkdir [file join $folder $name]
        foreach table [glob -directory $path *.csv] {
            if {[file tail $table] ne "$kind.csv"} {
                file link -symbolic [file join $folder $name [file tail $table]] $table
            }
        }
    }
    return $folder
}

# A tables folder with every corner of the built one, and the kind's
# table at one corner copied with the last field of its line `line`
# (counted from 1, comments included) left out
proc tables_garbled {corner kind line} {
    global tables
    set folder [tables_without $corner $kind]
    set lines [split [zantrim::writer::read_file [file join $tables $corner $kind.csv]] \n]
    set index [expr {$line - 1}]
    lset lines $index [join [lrange [split [lindex $lines $index] ,] 0 end-1] ,]
    write_text [file join $folder $corner $kind.csv] [join $lines \n]
    return $folder
}

# Message of a sizer run that must fail, and the files it left
proc failed_run {kit {tables {}} {root {}}} {
    set out [scratch]
    if {![catch {zantrim::sizer::run $kit [file join $out ota.sizes.tcl] \
            [file join $out predicted.csv] $tables $root} message]} {
        return [list "ran without error" {}]
    }
    return [list $message [glob -nocomplain -directory $out *]]
}

proc within {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) <= $tolerance}]
}

# failures
test sizer-1.1 {nokit fails and writes nothing} -body {
    failed_run nokit
} -match glob -result {{unknown kit 'nokit'*} {}}

test sizer-1.2 {a missing pfet table at tt fails and writes nothing} -constraints tables -body {
    failed_run sky130 [tables_without tt_027 pfet]
} -match glob -result {{*tt_027/pfet.csv*} {}}

test sizer-1.3 {a corner at a temperature with no table fails and writes nothing} -constraints tables -body {
    failed_run sky130 $tables [project "temp = 125" "temp = 85"]
} -match glob -result {{kit sky130 has no table at ss, 85 C (corner ss_hot)} {}}

test sizer-1.4 {a noise limit of 1 nV/rtHz fails and writes nothing} -constraints tables -body {
    failed_run sky130 $tables [project "max = 20\nunit = \"nV/rtHz\"" "max = 1\nunit = \"nV/rtHz\""]
} -match glob -result {{neither pair polarity meets the specification*0.8 nV/rtHz*} {}}

test sizer-1.5 {a missing tables folder fails with "no tables in" the folder and the make target, and writes nothing} -body {
    set missing [file join [scratch] missing]
    lassign [failed_run sky130 $missing] message left
    list [string first "no tables in $missing: `make tables` builds them in build/sky130/tables" $message] $left
} -result {0 {}}

test sizer-1.6 {an empty tables folder fails the same way} -body {
    set empty [scratch]
    file mkdir [file join $empty tt_027]
    lassign [failed_run sky130 $empty] message left
    list [string first "no tables in $empty:" $message] $left
} -result {0 {}}

test sizer-1.7 {zantrim size --tables on a missing folder exits 1 with "no tables in" it and make tables, and writes nothing} -body {
    set out [scratch]
    set missing [file join $out missing]
    set code [catch {exec [info nameofexecutable] [file join $root bin zantrim] size --kit sky130 --tables $missing \
        --out [file join $out ota.sizes.tcl] --predicted [file join $out predicted.csv]} message]
    list $code [string match "zantrim: no tables in $missing: `make tables` *" $message] \
        [string match "*tried 0 lengths*" $message] [glob -nocomplain -directory $out *]
} -result {1 1 0 {}}

test sizer-1.8 {a table line with a field missing fails with the table, its corner folder and its line, and writes nothing} -constraints tables -body {
    failed_run sky130 [tables_garbled tt_027 nfet 14]
} -result {{table tt_027/nfet.csv, line 14: 9 fields, not 10} {}}

test sizer-1.9 {a garbled line of the limits file fails with the file and line, and writes nothing} -constraints tables -body {
    failed_run sky130 $tables [project "max = 20\nunit = \"nV/rtHz\"" "max = 20 nV\nunit = \"nV/rtHz\""]
} -match glob -result {{*ota_sky130.limits.toml, line *: cannot read the value '20 nV'} {}}

test sizer-1.10 {a limit that is not a number, or a number in quotes, fails naming the row, and writes nothing} -constraints tables -body {
    set results {}
    foreach value {{"twenty"} {"20"}} {
        lappend results {*}[failed_run sky130 $tables [project "max = 20\nunit = \"nV/rtHz\"" "max = $value\nunit = \"nV/rtHz\""]]
    }
    set results
} -match glob -result {{*ota_sky130.limits.toml, line *: row noise: 'max' must be a number, not "twenty"} {} {*ota_sky130.limits.toml, line *: row noise: 'max' must be a number, not "20"} {}}

test sizer-1.11 {zantrim size --limits on a missing or garbled file exits 1 naming it, and writes nothing} -constraints tables -body {
    set missing [file join [scratch] ota_sky130.limits.toml]
    set garbled [write_text [file join [scratch] ota_sky130.limits.toml] \
        [string map [list "max = 14\n" "max = 14 nV\n"] [zantrim::writer::read_file $noise14]]]
    set results {}
    foreach path [list $missing $garbled] {
        set out [scratch]
        set code [catch {exec [info nameofexecutable] [file join $root bin zantrim] size --kit sky130 --limits $path \
            --out [file join $out ota.sizes.tcl] --predicted [file join $out predicted.csv]} message]
        lappend results $code [string map [list $path LIMITS] $message] [glob -nocomplain -directory $out *]
    }
    set results
} -match glob -result {1 {zantrim: specification LIMITS does not exist} {} 1 {zantrim: ota_sky130.limits.toml, line *: cannot read the value '14 nV'} {}}

# hand calculations at one point
test sizer-2.1 {gm1 of the chosen pair is its gm/ID times its current within 0.1 %} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    set pair [zantrim::sizer::pair $setup pfet 0.45 0.6]
    set hand [expr {[dict get $pair level] * [dict get $pair current]}]
    set sizer [zantrim::sizer::pair_gm $setup pfet $pair tt 0.5]
    within $sizer $hand 0.001
} -result 1

# Miller stage with the zero at infinity (Rz = 1/gm6) and a far output
# pole. With Rz = 1/gm6 the transfer is gm1 gm6 / D(s), and to second
# order D = s Cc G + s^2 B, G = gm6 + g1 + g2 = 4.021 mS,
# B = c1 c2 + Cc (c1 + c2) = 0.2e-24 + 1.92e-24 = 2.12e-24 F^2.
# |D| = gm1 gm6 = 1.6e-6 gives w^2 = (sqrt((Cc G)^4 + 4 B^2 (gm1 gm6)^2)
# - (Cc G)^2) / (2 B^2) with Cc G = 6.4336e-15: w = 2.4787e8 rad/s,
# 39.45 MHz, against gm1 / (2 pi Cc) = 39.79 MHz without G and B.
set far_pole {gm1 400e-6 gm6 4e-3 g1 1e-6 g2 20e-6 c1 0.2e-12 c2 1e-12 cc 1.6e-12 rz 250.0}

test sizer-2.2 {the model's UGF of that stage is the two-pole hand value 39.45 MHz within 0.1 %} -body {
    lassign [zantrim::sizer::crossing [list zantrim::sizer::differential_loop $far_pole]] ugf
    within $ugf 39.4496e6 0.001
} -result 1

test sizer-2.3 {the model's UGF of that stage is gm1 / (2 pi Cc) = 39.8 MHz within 1 %} -body {
    lassign [zantrim::sizer::crossing [list zantrim::sizer::differential_loop $far_pole]] ugf
    within $ugf 39.79e6 0.01
} -result 1

# Unity crossings of loops of real poles, A0 / ((1 + s/p1)(1 + s/p2)...),
# poles in Hz, each |L| = 1 solved in closed form:
#   A0 1e4, poles 1 kHz and 10 MHz: (1 + f^2/f1^2)(1 + f^2/f2^2) = A0^2
#     is a quadratic in f^2, f = 7.861514 MHz, and the margin is
#     180 - atan(f/f1) - atan(f/f2) = 51.83458 deg.
#   A0 1000, three poles at 1 MHz: (1 + x^2)^(3/2) = 1000 gives
#     x = sqrt(99), f = 9.949874 MHz, margin 180 - 3 atan(x) = -72.78249
#     deg, so the phase has to be followed past -180 deg.
#   A0 100, one pole at 99 MHz: f = 99 MHz x sqrt(9999) = 9.899505 GHz,
#     just under 10 GHz; at 101 MHz it would be 10.0995 GHz.
#   A0 1.001, one pole at 1 kHz: f = 1 kHz x sqrt(1.001^2 - 1)
#     = 44.73254 Hz, margin 177.4387 deg.
#   A0 1e6, two poles at 1.01 Hz: x = sqrt(1e6 - 1), f = 1009.9995 Hz,
#     margin 0.11459 deg; the phase at 1 Hz is -89.43 deg. With the
#     poles at 0.99 Hz it is -90.58 deg, so the real part is negative.
proc poles {a0 poles omega} {
    set value [list $a0 0.0]
    foreach pole $poles {
        set value [zantrim::sizer::cdiv $value [list 1.0 [expr {$omega / (2 * acos(-1) * $pole)}]]]
    }
    return $value
}

proc crossed {a0 poles} {
    lassign [zantrim::sizer::crossing [list poles $a0 $poles]] hz pm
    return [list [format %.7g $hz] [format %.5f $pm]]
}

test sizer-9.1 {the crossing of two poles is the hand value 7.861514 MHz with 51.83458 deg} -body {
    crossed 1e4 {1e3 10e6}
} -result {7861514 51.83458}

test sizer-9.2 {three poles cross at 9.949874 MHz with the phase followed to -72.78249 deg of margin} -body {
    crossed 1e3 {1e6 1e6 1e6}
} -result {9949874 -72.78249}

test sizer-9.3 {a crossing at 9.8995 GHz is found, one at 10.0995 GHz fails} -body {
    list [crossed 100 99e6] [catch {crossed 100 101e6} message] $message
} -result {{9.899505e+09 90.57297} 1 {the loop gain does not cross unity below 10 GHz}}

test sizer-9.4 {a gain of 1.001 at low frequency crosses at 44.73254 Hz, 0.999 fails} -body {
    list [crossed 1.001 1e3] [catch {crossed 0.999 1e3} message] $message
} -result {{44.73254 177.43872} 1 {the loop gain is below one at low frequency}}

test sizer-9.5 {a loop at -89.43 deg at 1 Hz crosses; one at -90.58 deg, and a negative gain, fail} -body {
    list [crossed 1e6 {1.01 1.01}] [catch {crossed 1e6 {0.99 0.99}} message] $message \
        [catch {crossed -1e3 1e3} negative] $negative
} -result {{1009.999 0.11459} 1 {the loop gain is not positive at low frequency} 1 {the loop gain is not positive at low frequency}}

# Steps in gain between two points of the sweep: from e to 0.5 the
# crossing narrows down onto the step; from e to just under one
# (1 - 1e-9) it does not settle within its 100 rounds.
proc stepped {below above omega} {
    return [list [expr {$omega < 2 * acos(-1) * 1.5e6 ? $below : $above}] 0.0]
}

test sizer-9.6 {a gain step to 0.5 narrows onto 1.5 MHz; one to just under one fails} -body {
    lassign [zantrim::sizer::crossing {stepped 2.718281828 0.5}] hz pm
    list [format %.7g $hz] $pm [catch {zantrim::sizer::crossing {stepped 2.718281828 0.999999999}} message] $message
} -result {1500000 180.0 1 {the unity crossing between 251189 and 2.51189e+06 Hz did not settle in 100 rounds}}

# one pole at 1 kHz on the points of the sweep, no number between them
proc sweep_only {omega} {
    set tenths [expr {10 * log10($omega / (2 * acos(-1)))}]
    if {abs($tenths - round($tenths)) < 1e-6} {
        return [poles 100 1e3 $omega]
    }
    return {NaN NaN}
}

test sizer-9.7 {a loop that gives no number between the points of the sweep fails} -body {
    zantrim::sizer::crossing sweep_only
} -returnCodes error -result {floating point value is Not a Number}

# Loops of the operating point on a stand-in for zantrim::sizer::device
# whose current is linear in its gate and drain voltages,
# id = g vgs + h vds, read by current as vgs = (id - h vds) / g. Every
# device has its own length, and g and h (uS) are given per length, by
# default 100 and 0. vdd is 1.8 V, ibias 10 uA and vcm 0.45 V.
#
# bias: MB1 (L 1) at g 100, h 10 as a diode: vgs = (10 - 10 vgs) / 100,
#   vgs_b1 = 1/11 V. MB2 and MB4 (L 2, 4) at g 100, h 10 feed the diodes
#   MB3 and MDR (L 3, 5) at g 50, h 0: vsg = (100/11 + 10 (1.8 - vsg))
#   / 50, so vsg = 27.0909 / 60 = 0.451515 V, with each round a factor
#   -0.2 nearer. At g 10 the round is vsg' = 2.709 - vsg, which swings
#   between 0.7 and 2.009 V (1309 mV); at g 20 the factor is -0.5, which
#   needs some 28 rounds to settle.
# tail: with the default laws vgs_b1 = vsg_b3 = vsg_dr = n1 = 0.1 V, M5
#   carries 10 uA, and M1 (L 6) at g 100, h 200 gives a tail of
#   t = 0.45 + (5 - 200 (t - 0.1)) / 100, t = 0.233333 V. At h 400 the
#   damped round moves by a factor -1.5 and never settles.
# The trim switches (L 24) have no body effect here and pass their
#   units' 10 uA at a drop of 10 / 170 x 0.1 V, in the linear region.
# error amplifier: the loads carry 5 uA and half the DAC's 50 uA, so
#   cmc = 0.3 V and MD1 senses 30 uA; ME1 (L 12) at h 100 gives
#   et1 = 0.45 + 0.6 - et1 = 0.525 V. The reference side carries
#   10 + 10 - 10 uA, cmr = 0.1 V, and ME2 (L 13) at h 100 gives
#   et2 = 0.45 + 0.2 - et2 = 0.325 V. At h 300 either damped round swings
#   by a factor -1.
proc stand_in_device {context kind length fingers by value vds} {
    global laws
    lassign {100 0} g h
    if {[dict exists $laws $length]} {
        lassign [dict get $laws $length] g h
    }
    set g [expr {$g * 1e-6}]
    set h [expr {$h * 1e-6}]
    if {$by eq "id"} {
        return [dict create id $value vgs [expr {($value - $h * $vds) / $g}] gm $g]
    }
    return [dict create vgs $value id [expr {$g * $value + $h * $vds}] gm $g]
}

set loop_sizes [dict create vcm 0.45 ibias 10e-6 devices {}]
foreach {name length} {MB1 1 MB2 2 MB3 3 MB4 4 MDR 5 M1 6 M5 7 M6 8 M7 9 M3 10 MD1 11 ME1 12 ME2 13
        MET1 14 MET2 15 MCR1 16 MCR2 17 MD2 18 MU0 19 MU1 20 MU2 21 MU3 22 MU4 23 MSW 24} {
    dict set loop_sizes devices $name [dict create L $length ng 1]
}

# operating point on the stand-in with the given laws: the nodes, or
# the error
proc stand_in_point {given} {
    global laws loop_sizes
    set laws $given
    rename zantrim::sizer::device real_device
    rename stand_in_device zantrim::sizer::device
    rename zantrim::sizer::table real_table
    proc zantrim::sizer::table {context kind} {return {drains {0.1 1.0}}}
    try {
        set failed [catch {zantrim::sizer::operate {vdd 1.8 kit {sizer {body {gamma 0.0 phi 0.8}}}} $loop_sizes pfet} op]
    } finally {
        rename zantrim::sizer::device stand_in_device
        rename real_device zantrim::sizer::device
        rename zantrim::sizer::table {}
        rename real_table zantrim::sizer::table
    }
    if {$failed} {
        return $op
    }
    return [lmap node {vgs_b1 vsg_b3 vsg_dr tail et1 et2} {format %.5f [dict get $op $node]}]
}

test sizer-10.1 {the bias loop settles on the hand values 0.090909 and 0.451515 V} -body {
    lrange [stand_in_point {1 {100 10} 2 {100 10} 4 {100 10} 3 {50 0} 5 {50 0}}] 0 2
} -result {0.09091 0.45152 0.45152}

test sizer-10.2 {a bias loop that swings between two points, or settles too slowly, fails} -body {
    list [stand_in_point {1 {100 10} 2 {100 10} 4 {100 10} 3 {10 0} 5 {10 0}}] \
        [string match "the bias loop did not settle in 20 rounds: *" \
            [stand_in_point {1 {100 10} 2 {100 10} 4 {100 10} 3 {20 0} 5 {20 0}}]]
} -result {{the bias loop did not settle in 20 rounds: it still moves by 1309 mV a round} 1}

test sizer-10.3 {a diode whose gate swings fails} -body {
    stand_in_point {1 {100 100}}
} -result {the diode-connected nfet (L 1 um, ng 1) at 1e-05 A did not settle in 30 rounds: its gate still moves by 1300 mV a round}

test sizer-10.4 {the tail settles on the hand value 0.233333 V at h 200 and fails at h 400} -body {
    list [lindex [stand_in_point {6 {100 200}}] 3] [stand_in_point {6 {100 400}}]
} -match glob -result {0.23333 {the tail loop did not settle in 30 rounds: it still moves by * mV a round}}

test sizer-10.5 {the error amplifier's tails settle on 0.525 and 0.325 V at h 100 and fail at h 300} -body {
    list [lrange [stand_in_point {12 {100 100} 13 {100 100}}] 4 5] \
        [stand_in_point {12 {100 300}}] [stand_in_point {13 {100 300}}]
} -match glob -result {{0.52500 0.32500} {the error amplifier's sensed tail loop did not settle in 30 rounds: *} {the error amplifier's reference tail loop did not settle in 30 rounds: *}}

# The figures of a made-up operating point, tests/cases/operating_point.tcl
# (finger 1 um, drain capacitance 1 fF/um, pfet pair):
#
# gain: each DAC unit reaches n1 through its closed switch (gm 2 uS,
#   gds 100 uS), a common-gate branch of (gm + gds) gL / (gL + gds) with
#   the unit's gds as gL: 20.3958, 40.7837, 81.5348, 162.935 and
#   325.319 nS for MU0 to MU4, 631.0 nS in all. g1 = gds1 + gds3 + 631.0
#   / 2 = 1.5 + 0.69 + 0.3155 = 2.5055 uS, g2 = gds6 + gds7 + 1/rcm = 4
#   + 4 + 2 = 10 uS; gm1 / g1 x gm6 / g2 = 159.65 x 200, 90.084 dB (with
#   gm3 for gm6, 64.06 dB).
#
# UGF and pm: c1 = cgg6 329 fF + drains of M1 (100 fF) and M3 (16 fF)
#   + 5 switch sources (5 fF) + a quarter of the closed switches' gates
#   (50 fF) + wiring 50 fF = 550 fF; c2 = cload 1 pF + cgg1 400 fF
#   + drains of M6 (20 fF) and M7 (40 fF) + ccm 200 fF + wiring 140 fF
#   = 1.8 pF; Rz = 500 ohm, Cc = 2 pF. Each DAC drain node holds the
#   unit's drain (2^k fF), two switch drains (2 fF) and half the closed
#   switch's gate (20 fF). The pair's gate-drain charge is 100 fingers x
#   1 fF, so the input current into n1 is -(gm1 - jw 100 fF) vin, and
#   M6's is 20 fingers x 1 fF, so its current is (gm6 - jw 20 fF) v1. The
#   half circuit (n1, the node between Rz and Cc, the output and the five
#   drain nodes, each branch halved) was solved by nodal analysis in
#   complex arithmetic, apart from the sizer's code, and |T| = 1 found by
#   halving: 30.672 MHz and 71.17 deg. Without the pair's gate-drain
#   charge the pm is 73.94 deg; with the drain nodes' capacitance
#   doubled, 70.58 deg.
#
# noise: each device hypot(thermal, flicker) / sqrt(fingers): M1
#   100 nV / 10 = 10 nV, the pair 2 x 10^2 = 200 nV^2; M3 80 nV / 4
#   = 20 nV, times gm3 / gm1 = 0.25 is 5 nV, both 2 x 25 = 50 nV^2;
#   MUk 200 nV / sqrt(2^k) times 2^k x 2 uS / 400 uS gives 2^k nV^2,
#   31 nV^2 for the five. sqrt(200 + 50 + 31) = 16.763 nV/rtHz (the
#   pair once: sqrt(181) = 13.454).
#
# trim: unit 2.48 uA / 31 = 80 nA; step 2 Iu / gm1 = 160 nA / 400 uS
#   = 0.4 mV (Iu / gm1 would be 0.2 mV); range 31 Iu / gm1 = 6.2 mV.
proc made_up {} {
    global root
    set text [zantrim::writer::read_file [file join $root tests cases operating_point.tcl]]
    set case [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    return [zantrim::sizer::figures [dict get $case context] [dict get $case sizes] \
        [dict get $case polarity] [dict get $case op]]
}

test sizer-2.4 {the gain of the made-up point is gm1 / g1 x gm6 / g2 = 90.084 dB within 0.01 dB} -body {
    expr {abs([dict get [made_up] gain_db] - 90.084) <= 0.01}
} -result 1

test sizer-2.5 {the UGF of the made-up point is the hand value 30.672 MHz within 0.1 %} -body {
    within [dict get [made_up] ugf_mhz] 30.672 0.001
} -result 1

test sizer-2.6 {the input noise of the made-up point is sqrt(200 + 50 + 31) = 16.763 nV/rtHz within 0.1 %} -body {
    within [dict get [made_up] noise_nv] 16.763 0.001
} -result 1

test sizer-2.7 {the trim step of the made-up point is 2 Iu / gm1 = 0.4 mV and its range 31 Iu / gm1 = 6.2 mV, within 0.1 %} -body {
    set figures [made_up]
    list [within [dict get $figures trim_step_mv] 0.4 0.001] [within [dict get $figures trim_range_mv] 6.2 0.001]
} -result {1 1}

test sizer-2.8 {the pm of the made-up point is the hand value 71.17 deg within 0.05 deg} -body {
    expr {abs([dict get [made_up] pm_deg] - 71.17) <= 0.05}
} -result 1

test sizer-2.9 {without the pair's gate-drain charge the pm of the made-up point is 73.94 deg, so the zero is in the right half-plane} -body {
    global root
    set text [zantrim::writer::read_file [file join $root tests cases operating_point.tcl]]
    set case [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    dict set case context kit sizer gate_drain pfet 0.0
    set figures [zantrim::sizer::figures [dict get $case context] [dict get $case sizes] \
        [dict get $case polarity] [dict get $case op]]
    expr {abs([dict get $figures pm_deg] - 73.94) <= 0.05}
} -result 1

# The made-up point's pm from a copy of the sizer with a planted bug
proc patched_pm {patch} {
    global root
    set copy [scratch]
    file copy [file join $root lib] [file join $copy lib]
    exec patch -s -p1 -d $copy < [file join $root tests faults $patch]
    set script [write_text [file join $copy pm.tcl] [string map [list @ROOT@ $root @COPY@ $copy] {
        lappend auto_path [file join {@COPY@} lib]
        package require zantrim
        set text [zantrim::writer::read_file [file join {@ROOT@} tests cases operating_point.tcl]]
        set case [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
        set figures [zantrim::sizer::figures [dict get $case context] [dict get $case sizes] \
            [dict get $case polarity] [dict get $case op]]
        puts [dict get $figures pm_deg]
    }]]
    return [exec [info nameofexecutable] $script]
}

test sizer-2.10 {with the DAC drain nodes' capacitance counted twice the made-up point misses the hand pm, at 70.58 deg} -body {
    set pm [patched_pm dac_cap_doubled.patch]
    list [expr {abs($pm - 71.17) <= 0.05}] [expr {abs($pm - 70.58) <= 0.05}]
} -result {0 1}

# The MSB trim switch at the crossing ss_cold_low, on the sizes of
# tests/cases/sizes_weak_switch.tcl with 1, 2 and 4 switch fingers. The
# ngspice figures are the op of the ac bench on those sizes' schematic
# (signoff/crossings/ota_sky130.toml, ss_cold_low), read with show:
# XMSP4 VDS 0.7445, 0.3253 and 0.0634 V, XMU4 VDS 0.0610, 0.4803 and
# 0.7421 V.
proc msb_switch {fingers} {
    global root tables
    set setup [zantrim::sizer::setup sky130 $tables]
    set sizes [zantrim::sizes::read [file join $root tests cases sizes_weak_switch.tcl]]
    dict set sizes devices MSW ng $fingers
    dict set sizes devices MSW W [expr {2 * $fingers}]
    set crossing [lsearch -inline -index 1 [dict get $setup crossings] ss_cold_low]
    set points [dict get [zantrim::sizer::assess $setup $sizes 0 [list $crossing]] ss_cold_low op points]
    return [list [dict get $points MSW4 vds] [dict get $points MSW4 linear] [dict get $points MU4 margin]]
}

test sizer-2.11 {at ss_cold_low one and two switch fingers drop 0.745 and 0.325 V at MU4 as in ngspice, within 6 %, out of the linear region} -constraints tables -body {
    lassign [msb_switch 1] one one_linear
    lassign [msb_switch 2] two two_linear
    list [within $one 0.7445 0.06] [within $two 0.3253 0.06] $one_linear $two_linear
} -result {1 1 0 0}

test sizer-2.12 {at ss_cold_low four switch fingers are in the linear region, as the 63 mV of ngspice, and MU4 keeps the VDS margin} -constraints tables -body {
    lassign [msb_switch 4] drop linear margin
    list [expr {$drop < 0.1}] $linear [expr {$margin >= $zantrim::sizer::vds_margin}]
} -result {1 1 1}

# worst corner
set two {ss_hot {figures {ugf_mhz 30.0 noise_nv 15.7}} ff_cold {figures {ugf_mhz 64.0 noise_nv 11.0}}}
set swapped {ff_cold {figures {ugf_mhz 64.0 noise_nv 11.0}} ss_hot {figures {ugf_mhz 30.0 noise_nv 15.7}}}

test sizer-3.1 {the least UGF is at ss_hot, in both orders} -body {
    list [zantrim::sizer::extreme $two ugf_mhz least] [zantrim::sizer::extreme $swapped ugf_mhz least]
} -result {{30.0 ss_hot} {30.0 ss_hot}}

test sizer-3.2 {the greatest noise is at ss_hot, the least at ff_cold, in both orders} -body {
    list [zantrim::sizer::extreme $two noise_nv greatest] [zantrim::sizer::extreme $swapped noise_nv greatest] \
        [zantrim::sizer::extreme $two noise_nv least] [zantrim::sizer::extreme $swapped noise_nv least]
} -result {{15.7 ss_hot} {15.7 ss_hot} {11.0 ff_cold} {11.0 ff_cold}}

test sizer-3.3 {a figure missing at one corner fails} -body {
    zantrim::sizer::extreme {tt {figures {ugf_mhz 40.0}} ss_hot {figures {}}} ugf_mhz least
} -returnCodes error -match glob -result {*ugf_mhz*}

test sizer-3.4 {the sizes' least UGF is the same with the corners in both orders} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    set sizes [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]]
    set forward [zantrim::sizer::extreme [zantrim::sizer::assess $setup $sizes] ugf_mhz least]
    dict set setup corners [lreverse [dict get $setup corners]]
    set backward [zantrim::sizer::extreme [zantrim::sizer::assess $setup $sizes] ugf_mhz least]
    list [expr {$forward eq $backward}] [lindex $forward 1]
} -result {1 ss_hot}

test sizer-3.5 {least and greatest themselves pick 30.0 and 64.0 MHz, 11.0 and 15.7 nV/rtHz, in both orders} -body {
    list [zantrim::sizer::least $two ugf_mhz] [zantrim::sizer::least $swapped ugf_mhz] \
        [zantrim::sizer::greatest $two ugf_mhz] [zantrim::sizer::greatest $swapped ugf_mhz] \
        [zantrim::sizer::least $two noise_nv] [zantrim::sizer::least $swapped noise_nv] \
        [zantrim::sizer::greatest $two noise_nv] [zantrim::sizer::greatest $swapped noise_nv]
} -result {30.0 30.0 64.0 64.0 11.0 11.0 15.7 15.7}

# the pair's share of the noise: both pair devices within 0.6 of the
# design's noise budget, 0.8 x the 20 nV/rtHz row, in power:
# 2 vn^2 <= 0.6 x (16 nV)^2 = 153.6 nV^2 at every corner
proc pair_share {setup pair} {
    set worst 0.0
    foreach corner [dict get $setup corners] {
        set vn [zantrim::sizer::pair_noise $setup pfet $pair [dict get $corner name]]
        set worst [expr {max($worst, 2 * $vn ** 2 / (0.6 * (0.8 * 20e-9) ** 2))}]
    }
    return $worst
}

proc fewer_fingers {pair} {
    set fingers [dict get $pair fingers]
    dict set pair current [expr {[dict get $pair current] * ($fingers - 4) / double($fingers)}]
    dict set pair fingers [expr {$fingers - 4}]
    return $pair
}

test sizer-3.6 {the chosen pair keeps within its 0.6 share of the noise budget at every corner} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    expr {[pair_share $setup [zantrim::sizer::pair $setup pfet 0.4 0.6]] <= 1}
} -result 1

# With the offset row at 2 mV the pair's area is set by the noise alone
test sizer-3.7 {with the noise binding, the chosen pair keeps its noise share and four fingers fewer do not} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    dict set setup limits offset 2.0
    set pair [zantrim::sizer::pair $setup pfet 0.4 0.6]
    list [expr {[pair_share $setup $pair] <= 1}] [expr {[pair_share $setup [fewer_fingers $pair]] <= 1}]
} -result {1 0}

# The trim unit. gm1 is 400 uS at ss_hot, 500 uS at ff_cold and 450 uS
# at the other corners. The step at the lowest gm1 must stay within the
# 0.5 mV offset row less the DAC's 0.1 mV: 2 Iu / 400 uS <= 0.4 mV, Iu at
# most 80 nA. The range must cover four offset sigmas at the highest:
# 31 Iu / 500 uS >= 4 sigma, Iu at least 4 sigma x 500 uS / 31. The
# two meet at sigma = 80 nA x 31 / (4 x 500 uS) = 1.24 mV.
proc trim_gm1s {setup} {
    set gm1s {}
    foreach corner [dict get $setup corners] {
        set name [dict get $corner name]
        dict set gm1s $name [expr {$name eq "ss_hot" ? 400e-6 : $name eq "ff_cold" ? 500e-6 : 450e-6}]
    }
    return $gm1s
}

test sizer-7.1 {at an offset sigma of 1.178 mV the unit's step at the lowest gm1 is within 0.4 mV and its range covers four sigmas} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    set dac [zantrim::sizer::dac $setup pfet {} 1.178e-3 [trim_gm1s $setup]]
    set unit [dict get $dac unit]
    list [expr {2 * $unit / 400e-6 <= 0.4e-3}] [expr {31 * $unit / 500e-6 >= 4 * 1.178e-3}] \
        [dict get $dac least_gm1] [dict get $dac most_gm1]
} -result {1 1 0.0004 0.0005}

test sizer-7.2 {at 1.253 mV, just past 1.24 mV, no unit keeps the step within 0.4 mV} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    zantrim::sizer::dac $setup pfet {} 1.253e-3 [trim_gm1s $setup]
} -returnCodes error -result {no trim unit covers 4 offset sigmas (1.25 mV) at the highest gm1 with a step under 0.4 mV at the lowest}

# The noise split. With the noise row at 14 nV/rtHz the budget is
# 0.8 x 14 = 11.2 nV/rtHz. The pair and the loads' noise both fall as
# 1 / current, so the split does not move with the row: the loads fit
# beside the pair up to 0.45 of the budget, not at 0.50 nor at the 0.6
# that was once fixed. The pair and the loads are table reads at the
# common mode 0.4 V with n1 at 0.77 V, near the committed design's.
set no_room "no load keeps the noise within 11.2 nV/rtHz beside the pair with its gate below the error amplifier's headroom"

proc split_setup {} {
    global tables noise14
    set setup [zantrim::sizer::setup sky130 $tables {} $noise14]
    dict set setup polarity pfet
    return $setup
}

# the loads beside the pair picked at a share, or their message
proc loads_at {setup share} {
    set pair [zantrim::sizer::pair $setup pfet 0.4 $share]
    catch {zantrim::sizer::loads $setup pfet $pair [dict get $pair current] 0.77 0.4 0.5} result
    return $result
}

test sizer-13.1 {at 14 nV/rtHz the split gives the pair 0.45 of the budget, the highest share with loads beside it} -constraints tables -body {
    set split [zantrim::sizer::noise_split [split_setup] pfet 0.4 0.77 {}]
    list [dict get $split share] [dict get $split notes]
} -result [list 0.45 [list "noise split: 0.45 of the budget to the pair (at 0.50, $no_room)"]]

test sizer-13.2 {at 14 nV/rtHz no loads fit beside the pair at the fixed 0.6 nor at 0.50, and they do at 0.45} -constraints tables -body {
    set setup [split_setup]
    list [loads_at $setup 0.6] [loads_at $setup 0.5] [dict exists [loads_at $setup 0.45] length]
} -result [list $no_room $no_room 1]

test sizer-13.3 {the pair at the chosen 0.45 keeps 2 vn^2 within 0.45 x (11.2 nV)^2 = 56.45 nV^2 at every corner, and above 0.9 of it at the worst} -constraints tables -body {
    set setup [split_setup]
    set pair [dict get [zantrim::sizer::noise_split $setup pfet 0.4 0.77 {}] pair]
    set worst 0.0
    foreach corner [dict get $setup corners] {
        set vn [zantrim::sizer::pair_noise $setup pfet $pair [dict get $corner name]]
        set worst [expr {max($worst, 2 * $vn ** 2)}]
    }
    expr {$worst <= 56.45e-18 && $worst > 0.9 * 56.45e-18}
} -result 1

test sizer-13.4 {the shares are tried from the highest down whatever their order in the list} -constraints tables -body {
    set setup [split_setup]
    set saved $zantrim::sizer::pair_shares
    set results {}
    try {
        foreach shares [list $saved [lreverse $saved] {0.3 0.5 0.45 0.6}] {
            set zantrim::sizer::pair_shares $shares
            lappend results [dict get [zantrim::sizer::noise_split $setup pfet 0.4 0.77 {}] share]
        }
    } finally {
        set zantrim::sizer::pair_shares $saved
    }
    set results
} -result {0.45 0.45 0.45}

test sizer-13.5 {on the locked specification the split gives the pair 0.65, the loads failing at 0.70} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    dict set setup polarity pfet
    set split [zantrim::sizer::noise_split $setup pfet 0.4 0.77 {}]
    list [dict get $split share] [string match "noise split: 0.65 of the budget to the pair (at 0.70, no load keeps*" [lindex [dict get $split notes] 0]]
} -result {0.65 1}

# The pair at 0.45 draws 2 x 56.0 uA, and a supply row just under that
# leaves no share. Above 0.45 the loads fail, below it the pair.
test sizer-13.6 {a supply row 0.1 uA over the pair at 0.45 keeps that share, 0.1 uA under it leaves none} -constraints tables -body {
    set setup [split_setup]
    set tail [expr {2 * [dict get [zantrim::sizer::pair $setup pfet 0.4 0.45] current] * 1e3}]
    dict set setup limits idd [expr {$tail + 0.1e-3}]
    set kept [dict get [zantrim::sizer::noise_split $setup pfet 0.4 0.77 {}] share]
    dict set setup limits idd [expr {$tail - 0.1e-3}]
    catch {zantrim::sizer::noise_split $setup pfet 0.4 0.77 {}} message
    list $kept [format %.1f [expr {$tail * 1e3}]] $message
} -match glob -result [list 0.45 112.0 "no share of the noise budget leaves room for both the pair and the loads: at 0.80, $no_room; at 0.20, no pfet input pair keeps within 0.20 of 11.2 nV/rtHz *supply limit (tried * lengths and gm/ID)"]

test sizer-8.1 {the sky130 setup has the four crossings of signoff/crossings/ota_sky130.toml, marked as crossings} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    set names [lmap corner [dict get $setup crossings] {dict get $corner name}]
    list $names [lmap name $names {dict exists $setup contexts $name crossing}]
} -result {{ss_cold_low ff_hot_low ff_cold_slow_rc ss_hot_fast_rc} {1 1 1 1}}

test sizer-8.2 {a limits file given to setup is read in place of the locked one, and the crossings stay} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables {} $noise14]
    list [dict get $setup limits noise] [dict get $setup limits ugf] [llength [dict get $setup crossings]]
} -result {14 20 4}

# trim rules: step plus 0.1 mV within the 0.5 mV offset row, range over
# four offset sigmas
set limits_only [dict create limits [dict create offset 0.5]]
proc trim_case {step range sigma} {
    return [dict create figures [dict create trim_step_mv $step trim_range_mv $range offset_sigma_mv $sigma]]
}

test sizer-6.1 {a step of 0.399 mV keeps the rule, 0.401 mV misses, at either corner in either order} -body {
    set good [trim_case 0.30 5.0 0.8]
    list [zantrim::sizer::trim_rules $limits_only [dict create tt $good ss_hot [trim_case 0.399 5.0 0.8]]] \
        [zantrim::sizer::trim_rules $limits_only [dict create tt $good ss_hot [trim_case 0.401 5.0 0.8]]] \
        [zantrim::sizer::trim_rules $limits_only [dict create ss_hot [trim_case 0.401 5.0 0.8] tt $good]]
} -result {1 0 0}

test sizer-6.2 {a range of 3.5 mV covers four sigmas of 0.874 mV, 3.49 mV does not, in either order} -body {
    set good [trim_case 0.30 5.0 0.8]
    list [zantrim::sizer::trim_rules $limits_only [dict create tt $good ff_cold [trim_case 0.30 3.5 0.874]]] \
        [zantrim::sizer::trim_rules $limits_only [dict create tt $good ff_cold [trim_case 0.30 3.49 0.874]]] \
        [zantrim::sizer::trim_rules $limits_only [dict create ff_cold [trim_case 0.30 3.49 0.874] tt $good]]
} -result {1 0 0}

test sizer-6.3 {a missing trim figure fails} -body {
    zantrim::sizer::trim_rules $limits_only {tt {figures {trim_step_mv 0.3 offset_sigma_mv 0.8}}}
} -returnCodes error -match glob -result {*trim_range_mv*}

# area step
set kit [zantrim::kit::load sky130]
proc candidate {source cc} {
    return [dict create devices [dict create M5 [dict create W 42 L $source ng 21]] cc $cc]
}

test sizer-4.1 {a block over the budget with 1 um sources tries 0.5 um sources next} -body {
    zantrim::sizer::shrink [dict create kit $kit] [dict create sizes [candidate 1 2.14e-12]] \
        {width 163.81 height 106.64 area 17469 rows {pmos_stage 163.81 passives 94.19}} 9700 {}
} -result {longest_source 0.5}

# Cc 1.6 pF has a 28.135 um plate. A 100 x 102 um block against 9700
# um2: (100 - 2 d) (102 - d) = 9700 gives d = 1.663 um, so the plate is
# 26.472 um and 2 fF/um2 x (26.472 + 0.15) um ^ 2 = 1.417 pF
test sizer-4.2 {with 0.5 um sources the Miller plate loses what the excess takes from width and height} -body {
    zantrim::sizer::shrink [dict create kit $kit] [dict create sizes [candidate 0.5 1.6e-12]] \
        {width 100.0 height 102.0 area 10200 rows {pair_a 80.0 passives 100.0}} 9700 {longest_source 0.5}
} -result {longest_source 0.5 cc_most 1.41e-12}

test sizer-4.4 {a plate that would fall below the kit's least side gives up} -body {
    zantrim::sizer::shrink [dict create kit $kit] [dict create sizes [candidate 0.5 0.02e-12]] \
        {width 100.0 height 100.0 area 10000 rows {passives 100.0}} 9000 {longest_source 0.5}
} -result {}

test sizer-4.5 {a block set by a transistor row is not cut through Cc} -body {
    zantrim::sizer::shrink [dict create kit $kit] [dict create sizes [candidate 0.5 1.6e-12]] \
        {width 148.95 height 110.14 area 16405 rows {pmos_long_d 148.95 passives 101.0}} 9700 {longest_source 0.5}
} -returnCodes error -result {the block is 148.95 um wide in row pmos_long_d, which a smaller Cc does not change}

# A stand-in layout generator: a Tcl script run by tclsh
proc generator {script} {
    global kit
    set path [write_text [file join [scratch] generator.tcl] $script]
    set setup [dict create kit [dict merge $kit [dict create layout \
        [dict create tool [info nameofexecutable] arguments [list $path]]]]]
    return $setup
}

test sizer-5.1 {the area line of the generator is read} -body {
    set setup [generator {
        puts "pair_a       y  42.905  width  82.060  height  4.040 um  dummy M1 M2"
        puts "passives     y  69.710  width  92.970  height 30.840 um  CCM1 CC1"
        puts "ota: 92.02 x 102.93 um, 9472 um2, tracks per channel 4, 40 trunks"
    }]
    zantrim::sizer::drawn $setup [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]] [scratch]
} -result {width 92.02 height 102.93 area 9472 rows {pair_a 82.060 passives 92.970}}

test sizer-5.2 {a generator that prints no area line fails} -body {
    set setup [generator {puts "ota: 92.02 x 102.93 um"}]
    zantrim::sizer::drawn $setup [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]] [scratch]
} -returnCodes error -match glob -result {the layout generator printed no area line*}

test sizer-5.3 {a generator that exits with 1 fails} -body {
    set setup [generator {puts "ota: 92.02 x 102.93 um, 9472 um2"; exit 1}]
    zantrim::sizer::drawn $setup [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]] [scratch]
} -returnCodes error -match glob -result {the layout generator failed on candidate sizes*}

test sizer-5.4 {a kit with no layout generator gives no block} -body {
    zantrim::sizer::drawn [dict create kit [zantrim::kit::load sg13g2]] {} [scratch]
} -result {}

test sizer-5.5 {the generator is handed the candidate's sizes file and folder} -body {
    set setup [generator {puts "$env(ZANTRIM_SIZES) $env(ZANTRIM_OUT)"; puts "ota: 1.00 x 2.00 um, 2 um2"}]
    set folder [scratch]
    zantrim::sizer::drawn $setup [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]] $folder
    set log [zantrim::writer::read_file [file join $folder layout.txt]]
    list [expr {[string first "[file join $folder ota.sizes.tcl] $folder" $log] == 0}] [info exists ::env(ZANTRIM_SIZES)]
} -result {1 0}

# A stand-in designer: the committed sizes with Cc 1.6 pF, or the most
# that the options allow; each call's options are kept in designer_calls
set committed [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]]
proc designer {setup options} {
    global committed designer_calls
    lappend designer_calls $options
    set sizes $committed
    dict set sizes cc [expr {[dict exists $options cc_most] ? [dict get $options cc_most] : 1.6e-12}]
    return [dict create sizes $sizes notes {} polarity pfet]
}

# A stand-in generator that draws 97.01 x 100 um, 9701 um2, with Cc of
# 1.6 pF or more and 90 x 100 um, 9000 um2, with less; the widest row
# is the passives
set shrinking {
    set channel [open $env(ZANTRIM_SIZES)]
    regexp -line {^cc (\S+)} [read $channel] -> cc
    close $channel
    set width [expr {$cc >= 1.6e-12 ? "97.01" : "90.00"}]
    puts "passives     y  69.710  width  $width  height 30.840 um  CCM1 CC1"
    puts "ota: $width x 100.00 um, [expr {round($width * 100)}] um2, tracks per channel 4, 40 trunks"
}

# The candidates drawn against a budget, and the progress lines
proc fitted {budget} {
    global shrinking designer_calls progress_lines
    set designer_calls {}
    set progress_lines {}
    set zantrim::sizer::report {lappend ::progress_lines}
    try {
        set design [zantrim::sizer::fit [generator $shrinking] $budget [scratch] designer]
    } finally {
        set zantrim::sizer::report {}
    }
    return [list $designer_calls [dict get $design block area] $progress_lines]
}

test sizer-4.3 {a block 1 um2 over the budget still shrinks; one at the budget is not tried again} -body {
    set over [zantrim::sizer::shrink [dict create kit $kit] [dict create sizes [candidate 0.5 1.6e-12]] \
        {width 97.01 height 100.0 area 9701 rows {passives 97.01}} 9700 {longest_source 0.5}]
    lassign [fitted 9701] at_calls at_area
    lassign [fitted 9700] over_calls over_area
    list [expr {[dict get $over cc_most] < 1.6e-12}] \
        [zantrim::sizer::fits {area 9700} 9700] [zantrim::sizer::fits {area 9701} 9700] \
        $at_calls $at_area $over_calls $over_area
} -result {1 1 0 {{}} 9701 {{} {cc_most 1.59e-12}} 9000}

test sizer-5.6 {the sizing prints a line for each candidate and each one drawn, with its area} -body {
    lindex [fitted 9700] 2
} -result {{candidate 1: sizing} {drawn 1: 97.01 x 100.00 um, 9701 um2 against a budget of 9700 um2 (source length 0.5 um, Cc 1.60 pF): over} {candidate 2: sizing with Cc at most 1.59 pF} {drawn 2: 90.00 x 100.00 um, 9000 um2 against a budget of 9700 um2 (source length 0.5 um, Cc 1.59 pF): fits}}

foreach folder $scratch_folders {
    file delete -force $folder
}
cleanupTests
