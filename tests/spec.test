# Specification reader: limits and crossings files, capacitance suffixes

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set scratch_folders {}
set limits [zantrim::writer::read_file [file join $root signoff ota_sky130.limits.toml]]

# A project root holding the locked specification with one text replaced
proc project {old new} {
    global limits scratch_folders
    if {[string first $old $limits] < 0} {
        error "the specification has no '$old'"
    }
    set folder [zantrim::writer::scratch_folder]
    lappend scratch_folders $folder
    file mkdir [file join $folder signoff]
    zantrim::writer::write_file [file join $folder signoff ota_sky130.limits.toml] [string map [list $old $new] $limits]
    return $folder
}

# the locked rows, each with its name first, so a case can change one
proc row_text {name} {
    global limits
    if {![regexp "\\\[\\\[spec\\\]\\\]\nname = \"$name\"\n\[^\\\[\]*" $limits text]} {
        error "the specification has no row $name"
    }
    return $text
}

# Within one part in a million
proc same {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# capacitance suffixes
test spec-1.1 {each suffix scales by its own power of ten} -body {
    lmap {text farads} {1 1.0 1f 1e-15 1p 1e-12 1n 1e-9 1u 1e-6 2.2p 2.2e-12 1P 1e-12 0.5e1n 5e-9} {
        same [zantrim::spec::farads $text] $farads
    }
} -result {1 1 1 1 1 1 1 1}

test spec-1.2 {every load of the locked limits is 1 pF, with a suffix of spec-1.1} -body {
    set loads {}
    foreach entry [dict get [zantrim::spec::limits sky130] spec] {
        if {![dict exists $entry at]} continue
        dict for {key text} [dict get $entry at] {
            regexp {[a-zA-Z]*$} $text suffix
            lappend loads [dict get $entry name] $key [expr {[string tolower $suffix] in {"" f p n u}}] \
                [same [zantrim::spec::farads $text] 1e-12]
        }
    }
    set loads
} -result {gain cload 1 1 ugf cload 1 1 pm cload 1 1 cm_pm cload 1 1 start cload 1 1}

test spec-1.3 {an unknown suffix, a unit after the suffix and a bare suffix fail} -body {
    lmap text {1m 1pF p 1e-12x} {
        catch {zantrim::spec::farads $text} message
        set message
    }
} -result {{cannot read the capacitance '1m'} {cannot read the capacitance '1pF'} {cannot read the capacitance 'p'} {cannot read the capacitance '1e-12x'}}

# numbers in the limits
test spec-2.1 {the locked limits read, with each bound a number} -body {
    set spec [zantrim::spec::limits sky130]
    list [zantrim::spec::limit $spec noise max] [zantrim::spec::limit $spec gain min] \
        [lmap corner [dict get $spec corner] {dict get $corner vdd}]
} -result {20 60 {1.8 1.62 1.98}}

test spec-2.2 {a quoted bound fails and names the row and its line} -body {
    set noise [row_text noise]
    zantrim::spec::limits sky130 [project $noise [string map {{max = 20} {max = "20"}} $noise]]
} -returnCodes error -result {ota_sky130.limits.toml, line 62: row noise: 'max' must be a number, not "20"}

test spec-2.3 {a quoted or boolean number fails in a corner and in each bound} -body {
    set messages {}
    foreach {old new} {
        "vdd = 1.62" "vdd = \"1.62\""
        "temp = -40" "temp = \"-40\""
        "min = 60\nunit = \"dB\"" "min = \"60\"\nunit = \"dB\""
        "samples = 40\nabout = \"magnitude" "samples = true\nabout = \"magnitude"
    } {
        catch {zantrim::spec::limits sky130 [project $old $new]} message
        lappend messages $message
    }
    set messages
} -result {{ota_sky130.limits.toml, line 14: corner ss_hot: 'vdd' must be a number, not "1.62"} {ota_sky130.limits.toml, line 23: corner ff_cold: 'temp' must be a number, not "-40"} {ota_sky130.limits.toml, line 30: row gain: 'min' must be a number, not "60"} {ota_sky130.limits.toml, line 71: row offset: 'samples' must be a number, not true}}

test spec-2.4 {a bound before the row's name still names its line} -body {
    set noise [row_text noise]
    set moved [string map {"name = \"noise\"\n" "" "max = 20\n" "max = \"20\"\nname = \"noise\"\n"} $noise]
    zantrim::spec::limits sky130 [project $noise $moved]
} -returnCodes error -result {ota_sky130.limits.toml, line 61: 'max' must be a number, not "20"}

# crossings
test spec-3.1 {the SKY130 crossings are the four corners of the crossings file, by name} -body {
    lmap corner [zantrim::spec::crossings sky130] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{ss_cold_low ss 1.62 -40} {ff_hot_low ff 1.62 125} {ff_cold_slow_rc ff 1.98 -40} {ss_hot_fast_rc ss 1.62 125}}

test spec-3.2 {a crossings file without corners fails, and a kit without one has none} -body {
    set folder [zantrim::writer::scratch_folder]
    lappend scratch_folders $folder
    file mkdir [file join $folder signoff crossings]
    zantrim::writer::write_file [file join $folder signoff crossings ota_sky130.toml] \
        "include = \"signoff/ota_sky130.toml\"\n\n\[\[crossing\]\]\nname = \"ss_cold_low\"\n"
    list [catch {zantrim::spec::crossings sky130 $folder} message] $message \
        [zantrim::spec::crossings nokit $folder]
} -result {1 {crossings file ota_sky130.toml has no [[corner]]} {}}

file delete -force {*}$scratch_folders
cleanupTests
