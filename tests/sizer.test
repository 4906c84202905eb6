# zantrim size: failures that write nothing, hand calculations at one
# point, worst-corner picks in both orders, the area step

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
set limits [zantrim::writer::read_file [file join $root signoff ota_sky130.limits.toml]]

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

# hand calculations at one point
test sizer-2.1 {gm1 of the chosen pair is its gm/ID times its current within 1 %; twice that is not} -constraints tables -body {
    set setup [zantrim::sizer::setup sky130 $tables]
    set pair [zantrim::sizer::pair $setup pfet 0.45]
    set hand [expr {[dict get $pair level] * [dict get $pair current]}]
    set sizer [zantrim::sizer::pair_gm $setup pfet $pair tt 0.5]
    list [within $sizer $hand 0.01] [within $sizer [expr {2 * $hand}] 0.01]
} -result {1 0}

# Miller stage with the zero at infinity and a far output pole: the
# UGF is gm1 / (2 pi Cc)
set far_pole {gm1 400e-6 gm6 4e-3 g1 1e-6 g2 20e-6 c1 0.2e-12 c2 1e-12 cc 1.6e-12 rz 250.0}

test sizer-2.2 {Cc from gm1 and the model's UGF agrees with the stage's Cc within 1 %; twice that does not} -body {
    lassign [zantrim::sizer::crossing [list zantrim::sizer::differential_loop $far_pole]] ugf
    set hand [expr {[dict get $far_pole gm1] / (2 * acos(-1) * $ugf)}]
    list [within $hand [dict get $far_pole cc] 0.01] [within [expr {2 * $hand}] [dict get $far_pole cc] 0.01]
} -result {1 0}

test sizer-2.3 {the model's UGF of that stage is gm1 / (2 pi Cc) = 39.8 MHz} -body {
    lassign [zantrim::sizer::crossing [list zantrim::sizer::differential_loop $far_pole]] ugf
    within $ugf 39.79e6 0.01
} -result 1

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

test sizer-4.3 {a block 1 um2 over the budget still shrinks; one at the budget is not tried again} -body {
    set over [zantrim::sizer::shrink [dict create kit $kit] [dict create sizes [candidate 0.5 1.6e-12]] \
        {width 97.01 height 100.0 area 9701 rows {passives 97.01}} 9700 {longest_source 0.5}]
    expr {[dict get $over cc_most] < 1.6e-12}
} -result 1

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

foreach folder $scratch_folders {
    file delete -force $folder
}
cleanupTests
