# The trim step: 2 Iu / gm1 from the operating point against the change
# of the output offset from code 15 to code 16 in unity-gain feedback

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set kit [zantrim::kit::load sky130]
set runs [zantrim::writer::scratch_folder]
set deck [zantrim::writer::read_file [file join $root designs sky130 checks op_show.sp]]
set netlist [file join $root designs sky130 ota.spice]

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
puts [format "trim step at tt: bench %.4f mV (code 15 to 16), hand 2 Iu / gm1 = %.4f mV" $bench $hand]

test trimstep-1.1 {the step from code 15 to 16 is 2 Iu / gm1 within 5 %} -body {
    within $bench $hand 0.05
} -result 1

test trimstep-1.2 {twice the hand step fails the comparison, half of it too} -body {
    list [within $bench [expr {2 * $hand}] 0.05] [within $bench [expr {$hand / 2}] 0.05]
} -result {0 0}

test trimstep-1.3 {a higher code lowers outp - outn} -body {
    expr {$bench > 0}
} -result 1

file delete -force $runs
cleanupTests
