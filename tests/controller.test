# Offset trim controller under Icarus Verilog against a model comparator

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set rtl [file join $root rtl ota_trim_sar.v]
set testbench [file join $root tests cases ota_trim_sar_tb.v]
set scratch [file join $root build tests controller]
file delete -force $scratch
file mkdir $scratch

# Run the testbench in build/tests/controller/name on a list of null points,
# in sixteenths of a code. count is the number of result lines it must
# print, one per search unless told.
proc testbench {name offsets {parameters {}} {plusargs {}} {count {}} {sources {}}} {
    global rtl testbench scratch
    if {$sources eq ""} {
        set sources [list $rtl $testbench]
    }
    if {$count eq ""} {
        set count [llength $offsets]
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder offsets.txt]
    zantrim::writer::write_file $path "[join $offsets \n]\n"
    return [zantrim::rtl::run [file join $folder run] ota_trim_sar_tb $sources \
        $parameters [list offsets $path {*}$plusargs] $count]
}

# The model comparator reads 1 while 16 x code is below the null point, so
# the search ends on the highest code under it, within 0 to 31.
proc expected_code {offset} {
    set code [expr {int(ceil($offset / 16.0)) - 1}]
    return [expr {min(max($code, 0), 31)}]
}

# One line per search: offset, code, done, cal and clocks to done
proc searches {results} {
    set lines {}
    foreach result $results {
        if {[dict get $result stage] ne "search"} continue
        lappend lines [format "%d: code %d done %d cal %d cycles %d" {*}[lmap name {
            offset code done cal cycles
        } {dict get $result $name}]]
    }
    return $lines
}

proc expected_searches {offsets settle} {
    set lines {}
    foreach offset $offsets {
        lappend lines [format "%d: code %d done 1 cal 0 cycles %d" \
            $offset [expected_code $offset] [expr {5 * $settle}]]
    }
    return $lines
}

# a null point halfway between each code and the next
set midpoints {}
for {set code 0} {$code < 32} {incr code} {
    lappend midpoints [expr {16 * $code + 8}]
}

proc with_path {path body} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
    }
}

# PATH with a stand-in vvp first, which prints text and exits with code
proc fake_vvp {name text code} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder vvp]
    zantrim::writer::write_file $path \
        "#!/usr/bin/env tclsh\n[list puts -nonewline $text]\n[list exit $code]\n"
    file attributes $path -permissions 0755
    return "$folder$::tcl_platform(pathSeparator)$::env(PATH)"
}

test controller-1.1 {a null point between each pair of codes ends on the lower code} -body {
    searches [testbench every_code $midpoints]
} -result [expected_searches $midpoints 5]

test controller-1.2 {with the opposite sense the search runs to the far end} -body {
    set codes {}
    foreach result [testbench opposite_sense {168 328} {CODE_LOWERS_OUT 0}] {
        lappend codes [dict get $result code]
    }
    set codes
} -result {31 0}

test controller-2.1 {a null point just either side of a code changes only the last decision} -body {
    searches [testbench lsb {175 177 176 15 17 495 497}]
} -result [expected_searches {175 177 176 15 17 495 497} 5]

test controller-2.2 {a null point beyond either end gives the end code} -body {
    searches [testbench ends {-40 0 600}]
} -result [expected_searches {-40 0 600} 5]

test controller-3.1 {reset during a search leaves cal and done low until the next start} -body {
    set lines {}
    foreach at {1 7 24} {
        set results [testbench reset_$at {344} {} [list reset_at $at] 3]
        foreach result [lrange $results 0 1] {
            lappend lines [format "%s at %d: cal %d done %d trim %d" [dict get $result stage] $at \
                {*}[lmap name {cal done trim} {dict get $result $name}]]
        }
        lappend lines {*}[searches $results]
    }
    set lines
} -result [concat \
    {{reset at 1: cal 0 done 0 trim 16} {idle at 1: cal 0 done 0 trim 16}} [expected_searches 344 5] \
    {{reset at 7: cal 0 done 0 trim 16} {idle at 7: cal 0 done 0 trim 16}} [expected_searches 344 5] \
    {{reset at 24: cal 0 done 0 trim 16} {idle at 24: cal 0 done 0 trim 16}} [expected_searches 344 5]]

test controller-3.2 {reset after a search clears done} -body {
    set lines {}
    foreach result [testbench reset_after {344 152} {} {reset_after 1} 3] {
        if {[dict get $result stage] eq "cleared"} {
            lappend lines [format "cleared: cal %d done %d trim %d" \
                {*}[lmap name {cal done trim} {dict get $result $name}]]
        } else {
            lappend lines {*}[searches [list $result]]
        }
    }
    set lines
} -result [concat [expected_searches 344 5] {{cleared: cal 0 done 0 trim 16}} [expected_searches 152 5]]

test controller-4.1 {start during a search is ignored} -body {
    set lines {}
    foreach at {3 12 24} {
        lappend lines {*}[searches [testbench start_$at {152 344} {} [list start_at $at]]]
    }
    set lines
} -result [concat {*}[lrepeat 3 [expected_searches {152 344} 5]]]

test controller-4.2 {start held high past done starts no second search} -body {
    searches [testbench held_start {152 344} {} {hold_start 1}]
} -result [expected_searches {152 344} 5]

test controller-5.1 {a comparator that settles within the bit period gives every code} -body {
    set lines {}
    foreach settle {1 4 7} {
        set parameters [list SETTLE $settle DELAY $settle]
        lappend lines {*}[searches [testbench settle_$settle $midpoints $parameters]]
    }
    set lines
} -result [concat {*}[lmap settle {1 4 7} {expected_searches $midpoints $settle}]]

test controller-5.2 {a comparator that settles one clock late gives no code right} -body {
    set right {}
    foreach result [testbench late $midpoints {SETTLE 4 DELAY 5}] {
        if {[dict get $result code] == [expected_code [dict get $result offset]]} {
            lappend right [dict get $result offset]
        }
    }
    set right
} -result {}

test controller-6.1 {a missing iverilog fails the run} -body {
    set empty [file join $scratch empty_path]
    file mkdir $empty
    with_path $empty {
        testbench no_iverilog {8}
    }
} -returnCodes error -match glob -result {iverilog is not on PATH*}

test controller-6.2 {RTL that does not compile fails the run} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set copy [file join $folder ota_trim_sar.v]
    set text [zantrim::writer::read_file $rtl]
    zantrim::writer::write_file $copy [string map {endmodule {}} $text]
    testbench garbled {8} {} {} {} [list $copy $testbench]
} -returnCodes error -match glob -result {iverilog could not compile ota_trim_sar_tb:*}

test controller-6.3 {a search without its result line fails the run} -body {
    testbench missing {8 24} {} {} 3
} -returnCodes error -result {vvp printed 2 result lines for ota_trim_sar_tb, expected 3}

test controller-6.4 {vvp that prints no result line fails the run} -body {
    with_path [fake_vvp fake_silent "VCD info: nothing\n" 0] {
        testbench silent {8}
    }
} -returnCodes error -result {vvp printed 0 result lines for ota_trim_sar_tb, expected 1}

test controller-6.5 {a garbled result line fails the run} -body {
    with_path [fake_vvp fake_garbled "result stage=search offset=8 code=\n" 0] {
        testbench garbled_line {8}
    }
} -returnCodes error -match glob -result {garbled result line from ota_trim_sar_tb:*}

test controller-6.6 {vvp that stops with an error fails the run} -body {
    with_path [fake_vvp fake_fatal "FATAL: no +offsets= file\n" 1] {
        testbench fatal {8}
    }
} -returnCodes error -match glob -result {vvp stopped on ota_trim_sar_tb with exit code 1:*}

test controller-6.7 {vvp that prints two result lines for one search fails the run} -body {
    set line "result stage=search offset=8 code=0 done=1 cal=0 cycles=25\n"
    with_path [fake_vvp fake_twice "$line$line" 0] {
        testbench twice {8}
    }
} -returnCodes error -result {vvp printed 2 result lines for ota_trim_sar_tb, expected 1}

cleanupTests
