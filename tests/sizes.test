# Sizes reader and kit geometry limits

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set cases [file join $root tests cases]
source [file join $root tests variants.tcl]

# reader inputs
test sizes-1.1 {the base case reads} -body {
    set sizes [zantrim::sizes::read [file join $cases sizes_base.tcl]]
    list [dict get $sizes kit] [dict size [dict get $sizes devices]]
} -result {sky130 30}

test sizes-1.2 {a missing file fails} -body {
    zantrim::sizes::read [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes file */no_such_sizes.tcl does not exist}

test sizes-1.3 {a garbled dict fails} -body {
    zantrim::sizes::read [sizes_garbled]
} -returnCodes error -match glob -result {sizes file */sizes_garbled.tcl is not a Tcl dict}

test sizes-1.4 {a missing device fails} -body {
    zantrim::sizes::read [sizes_no_device]
} -returnCodes error -match glob -result {sizes file */sizes_no_device.tcl has no device 'M3'}

test sizes-1.5 {a device without a length fails} -body {
    zantrim::sizes::read [sizes_no_length]
} -returnCodes error -match glob -result {*device 'M1' has no 'L'}

test sizes-1.6 {a missing top-level key fails} -body {
    zantrim::sizes::read [sizes_variant sizes_no_key.tcl "rdeg 40e3\n" ""]
} -returnCodes error -match glob -result {sizes file */sizes_no_key.tcl has no 'rdeg'}

test sizes-1.7 {an unknown top-level key fails} -body {
    zantrim::sizes::read [sizes_variant sizes_unknown_key.tcl "rdeg 40e3\n" "rdeg 40e3\nrdegen 40e3\n"]
} -returnCodes error -match glob -result {sizes file */sizes_unknown_key.tcl has an unknown key 'rdegen'}

# reader limits
test sizes-2.1 {W one finger over ng x finger fails} -body {
    zantrim::sizes::read [sizes_variant sizes_limit.tcl {M1   {W 192  L 0.5  ng 96}} {M1   {W 194  L 0.5  ng 96}}]
} -returnCodes error -match glob -result {*device 'M1' has W = 194, not ng x 2.0}

test sizes-2.2 {W one finger under ng x finger fails} -body {
    zantrim::sizes::read [sizes_variant sizes_limit.tcl {M1   {W 192  L 0.5  ng 96}} {M1   {W 190  L 0.5  ng 96}}]
} -returnCodes error -match glob -result {*device 'M1' has W = 190, not ng x 2.0}

test sizes-2.3 {a fractional finger count fails} -body {
    zantrim::sizes::read [sizes_variant sizes_limit.tcl {M1   {W 192  L 0.5  ng 96}} {M1   {W 193  L 0.5  ng 96.5}}]
} -returnCodes error -match glob -result {*device 'M1' has a fractional finger count (96.5)}

test sizes-2.4 {a zero capacitance fails} -body {
    zantrim::sizes::read [sizes_variant sizes_limit.tcl {cc 1.6e-12} {cc 0}]
} -returnCodes error -match glob -result {*'cc' is not a positive number (0)}

test sizes-2.5 {iu 0.98 % over the bias fingers reads} -body {
    dict get [zantrim::sizes::read [sizes_variant sizes_limit.tcl {iu 62.5e-9} {iu 63.11e-9}]] iu
} -result 63.11e-9

test sizes-2.6 {iu 1.02 % over the bias fingers fails} -body {
    zantrim::sizes::read [sizes_variant sizes_limit.tcl {iu 62.5e-9} {iu 63.14e-9}]
} -returnCodes error -match glob -result {*iu is 63.14e-9 but the bias fingers give 6.25e-08}

test sizes-2.7 {iu 0.98 % under the bias fingers reads} -body {
    dict get [zantrim::sizes::read [sizes_variant sizes_limit.tcl {iu 62.5e-9} {iu 61.89e-9}]] iu
} -result 61.89e-9

test sizes-2.8 {iu 1.02 % under the bias fingers fails} -body {
    zantrim::sizes::read [sizes_variant sizes_limit.tcl {iu 62.5e-9} {iu 61.86e-9}]
} -returnCodes error -match glob -result {*iu is 61.86e-9 but the bias fingers give 6.25e-08}

# duplicates and numbers
test sizes-3.1 {a second rz line fails} -body {
    zantrim::sizes::read [sizes_variant sizes_twice.tcl "rz 2.2e3\n" "rz 2.2e3\nrz 2.7e3\n"]
} -returnCodes error -match glob -result {sizes file */sizes_twice.tcl: 'rz' is given twice}

test sizes-3.2 {a device given twice, and a key given twice in a device, fail} -body {
    set line "    M3   \{W 12   L 10   ng 6\}\n"
    list [catch {zantrim::sizes::read [sizes_variant sizes_twice.tcl $line "$line    M3   \{W 16   L 10   ng 8\}\n"]} first] \
        [string range $first [string first : $first] end] \
        [catch {zantrim::sizes::read [sizes_variant sizes_twice.tcl "M1   \{W 192  L 0.5  ng 96\}" "M1   \{W 192  L 0.5  ng 96  L 1\}"]} second] \
        [string range $second [string first : $second] end]
} -result {1 {: device 'M3' is given twice} 1 {: device 'M1': 'L' is given twice}}

test sizes-3.3 {a letter in a number fails, in a passive and in a device} -body {
    set messages {}
    foreach {from to} {
        {rz 2.2e3} {rz 22O0}
        {rz 2.2e3} {rz 2.2k}
        {rz 2.2e3} {rz 0x898}
        {cc 1.6e-12} {cc Inf}
        {M1   {W 192  L 0.5  ng 96}} {M1   {W 192  L O.5  ng 96}}
        {M1   {W 192  L 0.5  ng 96}} {M1   {W 192  L 0.5  ng 0x60}}
    } {
        catch {zantrim::sizes::read [sizes_variant sizes_letter.tcl $from $to]} message
        lappend messages [string range $message [string first : $message] end]
    }
    set messages
} -result {{: 'rz' is not a number (22O0)} {: 'rz' is not a number (2.2k)} {: 'rz' is not a number (0x898)} {: 'cc' is not a number (Inf)} {: device 'M1' has 'L' O.5, not a number} {: device 'M1' has 'ng' 0x60, not a number}}

test sizes-3.4 {the committed SKY130 sizes read} -body {
    set sizes [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]]
    list [dict get $sizes devices M1 ng] [dict get $sizes devices M2 ng] [dict get $sizes rz]
} -result {92 92 3010}

# M1 and M2 of the base case
set pair_lines "M1   \{W 192  L 0.5  ng 96\}\n    M2   \{W 192  L 0.5  ng 96\}"

test sizes-3.5 {zantrim write fails on each bad sizes file with the reader's message and writes nothing} -body {
    set results {}
    foreach {name from to} [list \
        twice.tcl "rz 2.2e3\n" "rz 2.2e3\nrz 2.7e3\n" \
        letter.tcl {rz 2.2e3} {rz 22O0} \
        unequal.tcl $pair_lines "M1   \{W 186  L 0.5  ng 93\}\n    M2   \{W 184  L 0.5  ng 92\}" \
        pair.tcl $pair_lines "M1   \{W 188  L 0.5  ng 94\}\n    M2   \{W 188  L 0.5  ng 94\}"] {
        set path [sizes_variant $name $from $to]
        set out [file join [file dirname $path] out]
        set code [catch {exec [info nameofexecutable] [file join $root bin zantrim] write --kit sky130 --sizes $path --out $out} message]
        lappend results $code [string match "zantrim: sizes file *$name*" $message] [file exists $out]
    }
    set results
} -result {1 1 0 1 1 0 1 1 0 1 1 0}

# Each transistor and its mirror image in the circuit description, across
# the signal path (inp, n1p, outp against inn, n1n, outn) and across the
# common-mode error amplifier (et1, cmc against et2, cmr)
set halves {
    {M1 M2} {M3 M4} {M6 M6B} {M7 M7B}
    {ME1 ME2} {MD1 MD2} {MET1 MET2} {MCR1 MCR2}
}

test sizes-4.1 {the matched devices are the two halves of each differential circuit} -body {
    expr {[lsort [zantrim::topology::matched]] eq [lsort $halves]}
} -result 1

test sizes-4.2 {M1 of 93 fingers beside M2 of 92 fails, and the other way round} -body {
    set messages {}
    foreach {one two} {93 92 92 93} {
        set to "M1   \{W [expr {2 * $one}]  L 0.5  ng $one\}\n    M2   \{W [expr {2 * $two}]  L 0.5  ng $two\}"
        catch {zantrim::sizes::read [sizes_variant sizes_unequal.tcl $pair_lines $to]} message
        lappend messages [string range $message [string first : $message] end]
    }
    set messages
} -result {{: matched devices 'M1' and 'M2' are unequal (ng 93 and 92)} {: matched devices 'M1' and 'M2' are unequal (ng 92 and 93)}}

test sizes-4.3 {the second device of each matched pair at twice the length fails} -body {
    set base [zantrim::writer::read_file [file join $cases sizes_base.tcl]]
    set failed {}
    foreach pair $halves {
        lassign $pair first second
        regexp -line "^    $second +\\{.*\\}\$" $base line
        regexp {L (\S+)} $line -> length
        set longer [string map [list "L $length " "L [expr {2 * $length}] "] $line]
        catch {zantrim::sizes::read [sizes_variant sizes_longer.tcl $line $longer]} message
        lappend failed [string match "*: matched devices '$first' and '$second' are unequal (L $length and *)" $message]
    }
    set failed
} -result {1 1 1 1 1 1 1 1}

test sizes-4.4 {an input pair of 93, 94 or 95 fingers each fails, 92 reads} -body {
    set results {}
    foreach ng {93 94 95 92} {
        set to "M1   \{W [expr {2 * $ng}]  L 0.5  ng $ng\}\n    M2   \{W [expr {2 * $ng}]  L 0.5  ng $ng\}"
        if {[catch {zantrim::sizes::read [sizes_variant sizes_pair.tcl $pair_lines $to]} message]} {
            lappend results [string range $message [string first : $message] end]
        } else {
            lappend results [dict get $message devices M1 ng]
        }
    }
    set results
} -result {{: the input pair M1 and M2 has 93 fingers each, not a multiple of 4} {: the input pair M1 and M2 has 94 fingers each, not a multiple of 4} {: the input pair M1 and M2 has 95 fingers each, not a multiple of 4} 92}

# kit
test kit-1.1 {an unknown kit fails} -body {
    zantrim::kit::load nokit
} -returnCodes error -match glob -result {unknown kit 'nokit' (known: *sky130*)}

test kit-2.1 {MIM just above the minimum side} -body {
    zantrim::kit::mim_side [zantrim::kit::load sky130] 9.3e-15
} -result 2.010

test kit-2.2 {MIM just below the minimum side fails} -body {
    zantrim::kit::mim_side [zantrim::kit::load sky130] 9.2e-15
} -returnCodes error -result {MIM of 9.2e-15 F is below the minimum side}

test kit-2.3 {rhigh just above the minimum length} -body {
    zantrim::kit::res_length [zantrim::kit::load sky130] rhigh 1465
} -result 0.505

test kit-2.4 {rhigh just below the minimum length fails} -body {
    zantrim::kit::res_length [zantrim::kit::load sky130] rhigh 1455
} -returnCodes error -result {rhigh resistor of 1455 ohm is below the minimum length}

test kit-2.5 {rxhigh just above the minimum length} -body {
    zantrim::kit::res_length [zantrim::kit::load sky130] rxhigh 3490
} -result 0.505

test kit-2.6 {rxhigh just below the minimum length fails} -body {
    zantrim::kit::res_length [zantrim::kit::load sky130] rxhigh 3470
} -returnCodes error -result {rxhigh resistor of 3470 ohm is below the minimum length}

remove_variants
cleanupTests
