# The trim step: 2 Iu / gm1 from the operating point against the change
# of the output offset from code 15 to code 16 in unity-gain feedback,
# and the sizer's predicted step for the committed sizes at tt

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set kit [zantrim::kit::load sky130]
set runs [zantrim::writer::scratch_folder]
set deck [zantrim::writer::read_file [file join $root designs sky130 checks op_show.sp]]
set netlist [file join $root designs sky130 ota.spice]
set tables [file join $root build sky130 tables]
testConstraint tables [file exists [file join $tables index.csv]]

# The op_show check at a trim code, with the DAC unit's current printed
proc at_code {code} {
    global deck runs kit netlist
    set pins {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend pins [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    set text [regsub -line {^xdut .*$} $deck \
        "xdut inp inn outp outn outp outn vcm ibias [join $pins] 0 vdd 0 ota"]
    set text [string map [list {echo "pair_gm = $&pair_gm"} \
        "let unit_id = abs(@m.xdut.xmu0.msky130_fd_pr__pfet_01v8\[id\])\necho \"unit_id = \$&unit_id\"\necho \"pair_gm = \$&pair_gm\""] $text]
    set path [file join $runs code$code.sp]
    zantrim::writer::write_file $path $text
    return [zantrim::sim::run $kit $path $netlist tt code$code {unit_id pair_gm vod_mv} $runs]
}

proc within {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) <= $tolerance}]
}

set code15 [at_code 15]
set code16 [at_code 16]
set bench [expr {[dict get $code15 vod_mv] - [dict get $code16 vod_mv]}]
set hand [expr {2 * [dict get $code16 unit_id] / [dict get $code16 pair_gm] * 1e3}]

# the sizer's figures at tt for the committed sizes
if {[testConstraint tables]} {
    set setup [zantrim::sizer::setup sky130 $tables]
    set sizes [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]]
    set at_tt [dict get [zantrim::sizer::assess $setup $sizes] tt]
    set predicted [dict get $at_tt figures trim_step_mv]
    puts [format "trim step at tt: bench %.4f mV (code 15 to 16), hand 2 Iu / gm1 = %.4f mV, sizer %.4f mV" \
        $bench $hand $predicted]
} else {
    puts [format "trim step at tt: bench %.4f mV (code 15 to 16), hand 2 Iu / gm1 = %.4f mV" $bench $hand]
}

test trimstep-1.1 {the step from code 15 to 16 is 2 Iu / gm1 within 5 %; 5.1 % over or under is not} -body {
    list [within $bench $hand 0.05] [within [expr {1.051 * $hand}] $hand 0.05] [within [expr {0.949 * $hand}] $hand 0.05]
} -result {1 0 0}

# Iu is the DAC's common-mode current over its 31 units, gm1 the pair's
test trimstep-1.2 {the sizer's step at tt is 2 Iu / gm1 of its own operating point within 0.1 %} -constraints tables -body {
    set op [dict get $at_tt op]
    within $predicted [expr {2 * [dict get $op dac] / 31 / [dict get $op points M1 gm] * 1e3}] 0.001
} -result 1

test trimstep-1.4 {the step from code 15 to 16 is the sizer's predicted step at tt within 5 %} -constraints tables -body {
    within $bench $predicted 0.05
} -result 1

test trimstep-1.3 {a higher code lowers outp - outn} -body {
    expr {$bench > 0}
} -result 1

file delete -force $runs
cleanupTests
