# Second opinions on cm_pm_deg and vn_nv, and the ngspice runner behind them

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set kit [zantrim::kit::load sky130]
set scratch_folders {}

proc scratch {} {
    global scratch_folders
    set path [zantrim::writer::scratch_folder]
    lappend scratch_folders $path
    return $path
}

interp alias {} read_text {} zantrim::writer::read_file

# Run bin/zantrim; returns the exit code, stdout and stderr
proc zantrim {args} {
    global root
    set errors [file join [scratch] stderr]
    set code [catch {
        exec [info nameofexecutable] [file join $root bin zantrim] {*}$args 2> $errors
    } output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output] [string trim [read_text $errors]]]
}

# Run body with PATH set to path
proc with_path {path body} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
    }
}

# PATH with a stand-in ngspice first, which prints text and exits with code
proc fake_path {text code} {
    return "[fake_ngspice $text $code]$::tcl_platform(pathSeparator)$::env(PATH)"
}

proc fake_ngspice {text code} {
    set folder [scratch]
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/usr/bin/env tclsh"
    puts $channel [list puts -nonewline $text]
    puts $channel [list exit $code]
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a deck and a netlist for the stand-in
set fake_folder [scratch]
set fake_deck [write_text [file join $fake_folder deck.sp] \
    "* fake deck\n.param vdd=1.8\nvdd vdd 0 {vdd}\n.end\n"]
set fake_netlist [write_text [file join $fake_folder ota.spice] "* fake netlist\n"]

# both comparisons on the schematic netlist at tt; a failed run ends this
# file, so the scratch folders go first
set runs [scratch]
try {
    set cm_result [zantrim::compare::run_cm_step sky130 tt $runs]
    set noise_result [zantrim::compare::run_noise sky130 tt $runs]
} on error {message options} {
    file delete -force {*}$scratch_folders
    return -options $options $message
}

test compare-1.1 {the step and the stb bench agree on the common-mode margin at tt} -body {
    list [dict get $cm_result failures] \
        [expr {abs([dict get $cm_result difference_deg]) <= $zantrim::compare::pm_limit_deg}]
} -result {{} 1}

# With the committed sizes `zantrim check cm-step --kit sky130` reads an
# overshoot of 0.825 % and a step of 9.82 mV at the outputs for the 10 mV
# at vcm. The overshoot is held within a fifth of 0.825 %, so one read at
# half or twice its size fails, the drift over the last microsecond within
# a tenth of the check's limit, and the step within 5 % of 10 mV.
test compare-1.2 {the 10 mV step overshoots by about 0.825 % and has settled} -body {
    set overshoot [dict get $cm_result overshoot_pct]
    list [expr {abs($overshoot / 0.825 - 1) <= 0.2}] \
        [expr {abs([dict get $cm_result drift_pct]) < 0.1 * $zantrim::compare::drift_limit_pct}] \
        [expr {abs([dict get $cm_result step_mv] / 10 - 1) <= 0.05}]
} -result {1 1 1}

test compare-1.3 {the hand estimate and the noise bench agree at tt} -body {
    set ratio [dict get $noise_result ratio]
    list [dict get $noise_result failures] \
        [expr {$ratio <= $zantrim::compare::noise_factor && $ratio >= 1.0 / $zantrim::compare::noise_factor}]
} -result {{} 1}

# the drain current of each single-device run and of its device in the op
# run, read from the logs
proc run_currents {} {
    global runs
    set op [zantrim::sim::figures [read_text [file join $runs op_show_tt run.log]] {pair_id load_id}]
    set currents {}
    foreach {role instance} $zantrim::compare::devices {
        set log [read_text [file join $runs device_[string tolower $instance]_tt run.log]]
        lappend currents $role [dict get [zantrim::sim::figures $log id] id] [dict get $op ${role}_id]
    }
    return $currents
}

test compare-1.4 {the single-device runs carry the amplifier's currents within 1 %} -body {
    set off {}
    foreach {role alone amplifier} [run_currents] {
        if {$amplifier < 1e-6 || abs($alone / $amplifier - 1) > 0.01} {
            lappend off [format "%s: %.4g A alone, %.4g A in the amplifier" $role $alone $amplifier]
        }
    }
    set off
} -result {}

test compare-1.5 {check noise passes, exits 0 and runs in the folder given} -body {
    set folder [scratch]
    lassign [zantrim check noise --kit sky130 --runs $folder] code output errors
    list $code [lindex [split $output \n] end] $errors \
        [lsort [glob -nocomplain -tails -directory $folder *]]
} -result {0 PASS {} {device_decks_tt device_m1_tt device_m3_tt noise_tt op_show_tt}}

proc under_one_step {vod step} {
    expr {abs($vod) < $step ? "under one step" : "vod_mv $vod against a step of [format %.3f $step] mV"}
}

test compare-1.6 {at trim code 16 the differential output in unity-gain feedback at tt is under one step} -body {
    set figures [zantrim::sim::figures [read_text [file join $runs op_show_tt run.log]] {vod_mv pair_gm}]
    set iu [dict get [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]] iu]
    set vod [dict get $figures vod_mv]
    set step [expr {2e3 * $iu / [dict get $figures pair_gm]}]
    under_one_step $vod $step
} -result {under one step}

test compare-1.7 {an output just under one step either way passes, just past it fails} -body {
    lmap vod {0.3186 0.3188 -0.3186 -0.3188} {under_one_step $vod 0.3187}
} -result {{under one step} {vod_mv 0.3188 against a step of 0.319 mV} {under one step} {vod_mv -0.3188 against a step of 0.319 mV}}

# common-mode margin: limits on both sides
set step {step_mv 9.9 overshoot_pct 1.2 drift_pct 0.0}
set step_margin [zantrim::compare::phase_margin [zantrim::compare::zeta 1.2]]

proc cm_failures {step probe} {
    llength [dict get [zantrim::compare::cm_step $step [list cm_pm_deg $probe]] failures]
}

test compare-2.1 {a probe 4.99 deg under the step passes, 5.01 deg fails} -body {
    list [cm_failures $step [expr {$step_margin - 4.99}]] [cm_failures $step [expr {$step_margin - 5.01}]]
} -result {0 1}

test compare-2.2 {a probe 4.99 deg over the step passes, 5.01 deg fails} -body {
    list [cm_failures $step [expr {$step_margin + 4.99}]] [cm_failures $step [expr {$step_margin + 5.01}]]
} -result {0 1}

test compare-2.3 {a drift of 0.099 % passes, 0.101 % either way fails} -body {
    set probe $step_margin
    list [cm_failures [dict replace $step drift_pct 0.099] $probe] \
        [cm_failures [dict replace $step drift_pct 0.101] $probe] \
        [cm_failures [dict replace $step drift_pct -0.101] $probe]
} -result {0 1 1}

test compare-2.4 {a step without overshoot gives no margin} -body {
    zantrim::compare::cm_step [dict replace $step overshoot_pct 0] {cm_pm_deg 72}
} -returnCodes error -match glob -result {the step shows no overshoot*}

test compare-2.5 {a missing stb figure fails} -body {
    zantrim::compare::cm_step $step {pm_deg 72}
} -returnCodes error -result {figure cm_pm_deg is missing}

test compare-2.6 {each missing step figure fails} -body {
    set messages {}
    foreach name {step_mv overshoot_pct drift_pct} {
        catch {zantrim::compare::cm_step [dict remove $step $name] {cm_pm_deg 72}} message
        lappend messages $message
    }
    set messages
} -result {{figure step_mv is missing} {figure overshoot_pct is missing} {figure drift_pct is missing}}

test compare-2.7 {an overshoot of 99.9 % gives a margin, 100 % and 150 % fail} -body {
    set messages [list [format %.3f [dict get [zantrim::compare::cm_step \
        [dict replace $step overshoot_pct 99.9] {cm_pm_deg 72}] step_pm_deg]]]
    foreach overshoot {100 150} {
        catch {zantrim::compare::cm_step [dict replace $step overshoot_pct $overshoot] {cm_pm_deg 72}} message
        lappend messages $message
    }
    set messages
} -result {0.036 {an overshoot of 100 % is no second-order response} {an overshoot of 150 % is no second-order response}}

# second-order relations
test compare-3.1 {zeta 0.5 gives a margin of 51.8 deg} -body {
    format %.1f [zantrim::compare::phase_margin 0.5]
} -result 51.8

test compare-3.2 {16.3 % overshoot gives zeta 0.50 and 51.8 deg} -body {
    set zeta [zantrim::compare::zeta 16.3]
    list [format %.2f $zeta] [format %.1f [zantrim::compare::phase_margin $zeta]]
} -result {0.50 51.8}

test compare-3.3 {4.6 % overshoot gives zeta 0.70 and 65.2 deg} -body {
    set zeta [zantrim::compare::zeta 4.6]
    list [format %.2f $zeta] [format %.1f [zantrim::compare::phase_margin $zeta]]
} -result {0.70 65.2}

test compare-3.4 {less overshoot reads as more margin} -body {
    expr {[zantrim::compare::phase_margin [zantrim::compare::zeta 0.5]] >
          [zantrim::compare::phase_margin [zantrim::compare::zeta 1.5]]}
} -result 1

# noise estimate
set op {
    pair_gm 387.9e-6 pair_id 22.71e-6 pair_vgs 0.906 pair_vds 0.580
    load_gm 105.8e-6 load_id 23.72e-6 load_vgs 0.961 load_vds 0.767
}
set pair_alone {id 22.68e-6 gm 387.5e-6 flicker 1.5247e-12 thermal 1.9968e-12}
set load_alone {id 23.69e-6 gm 105.8e-6 flicker 1.7411e-12 thermal 1.8717e-12}
set estimate [zantrim::compare::noise_estimate $op $pair_alone $load_alone 27]
set hand [dict get $estimate vn_nv]

proc noise_failures {estimate bench} {
    llength [dict get [zantrim::compare::noise $estimate [list vn_nv $bench]] failures]
}

test compare-4.1 {thermal noise alone: gm1 1 mS and gm3 0.5 mS give 5.758 nV/rtHz} -body {
    set quiet {id 1e-5 gm 1e-3 flicker 0 thermal 0}
    set values {pair_gm 1e-3 pair_id 1e-5 pair_vgs 1 pair_vds 1 load_gm 0.5e-3 load_id 1e-5 load_vgs 1 load_vds 1}
    format %.3f [dict get [zantrim::compare::noise_estimate $values $quiet $quiet 27] vn_nv]
} -result 5.758

test compare-4.2 {the figures of tt give 9.37 (pair), 7.47 (loads) and 11.99 nV/rtHz} -body {
    list [format %.2f [dict get $estimate pair_nv]] [format %.2f [dict get $estimate loads_nv]] \
        [format %.2f $hand]
} -result {9.37 7.47 11.99}

test compare-4.3 {an estimate 1.19 times the bench passes, 1.21 times fails} -body {
    list [noise_failures $estimate [expr {$hand / 1.19}]] [noise_failures $estimate [expr {$hand / 1.21}]]
} -result {0 1}

test compare-4.4 {an estimate 1/1.19 of the bench passes, 1/1.21 fails} -body {
    list [noise_failures $estimate [expr {$hand * 1.19}]] [noise_failures $estimate [expr {$hand * 1.21}]]
} -result {0 1}

test compare-4.5 {a single-device run 5 % off the amplifier's current fails} -body {
    zantrim::compare::noise_estimate $op [dict replace $pair_alone id 23.85e-6] $load_alone 27
} -returnCodes error -match glob -result {the pair device alone carries 23.85 uA*}

test compare-4.6 {a missing op figure fails} -body {
    zantrim::compare::noise_estimate [dict remove $op load_gm] $pair_alone $load_alone 27
} -returnCodes error -result {figure load_gm is missing}

# Whether the estimate goes on or stops on the device currents: the
# single-device run of role at factor times the amplifier's current, or
# the given amplifier and single-device currents
proc current_check {role factor {amplifier {}} {alone {}}} {
    global op pair_alone load_alone
    set values $op
    set devices [dict create pair $pair_alone load $load_alone]
    if {$amplifier eq ""} {
        set amplifier [dict get $op ${role}_id]
        set alone [expr {$amplifier * $factor}]
    }
    dict set values ${role}_id $amplifier
    dict set devices $role id $alone
    if {[catch {
        zantrim::compare::noise_estimate $values [dict get $devices pair] [dict get $devices load] 27
    } message]} {
        if {[string match "the $role device alone carries *" $message]} {
            return stops
        }
        return $message
    }
    return goes
}

test compare-4.7 {the pair device alone 0.99 % over or under the amplifier's current passes, 1.01 % fails} -body {
    lmap factor {1.0099 1.0101 0.9901 0.9899} {current_check pair $factor}
} -result {goes stops goes stops}

test compare-4.8 {the load device alone 0.99 % over or under the amplifier's current passes, 1.01 % fails} -body {
    lmap factor {1.0099 1.0101 0.9901 0.9899} {current_check load $factor}
} -result {goes stops goes stops}

test compare-4.9 {an amplifier current of zero or a negative one fails} -body {
    list [current_check pair {} 0 22.68e-6] [current_check pair {} -22.71e-6 -22.68e-6] \
        [current_check load {} 0 23.69e-6] [current_check load {} -23.72e-6 -23.69e-6]
} -result {stops stops stops stops}

test compare-4.10 {a single-device current of zero or a negative one fails} -body {
    list [current_check pair {} 22.71e-6 0] [current_check pair {} 22.71e-6 -22.68e-6] \
        [current_check load {} 23.72e-6 0] [current_check load {} 23.72e-6 -23.69e-6]
} -result {stops stops stops stops}

test compare-4.11 {a bench noise of zero or less fails} -body {
    set messages {}
    foreach bench {0 -13.2} {
        catch {zantrim::compare::noise $estimate [list vn_nv $bench]} message
        lappend messages $message
    }
    set messages
} -result {{the noise bench gives vn_nv = 0} {the noise bench gives vn_nv = -13.2}}

test compare-4.12 {a missing bench noise fails} -body {
    zantrim::compare::noise $estimate {noise_nv 13.2}
} -returnCodes error -result {figure vn_nv is missing}

# log parser
set good_log {Circuit: * noise bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
crossing_hz         =  3.557789e+07
peak                =  4.512830e-01 at=  4.839000e-07
vn_nv = 13.1983
output_noise_nv = 13.1952
Note: Simulation executed from .control section
}

test compare-5.1 {a clean log gives every figure in the order printed} -body {
    zantrim::sim::figures $good_log {vn_nv crossing_hz}
} -result {crossing_hz 35577890.0 peak 0.451283 vn_nv 13.1983 output_noise_nv 13.1952}

test compare-5.2 {a missing figure fails} -body {
    zantrim::sim::figures [string map {"vn_nv = 13.1983\n" ""} $good_log] {vn_nv}
} -returnCodes error -result {figure vn_nv is missing}

test compare-5.3 {a garbled figure line fails} -body {
    zantrim::sim::figures [string map {"vn_nv = 13.1983" "vn_nv = 13.19.83"} $good_log] {vn_nv}
} -returnCodes error -result {garbled figure line 'vn_nv = 13.19.83'}

test compare-5.4 {a figure of nan fails} -body {
    zantrim::sim::figures [string map {"vn_nv = 13.1983" "vn_nv = nan"} $good_log] {vn_nv}
} -returnCodes error -result {garbled figure line 'vn_nv = nan'}

test compare-5.5 {an ngspice error fails even with every figure there} -body {
    zantrim::sim::figures "Error: no such vector flicker\n$good_log" {vn_nv}
} -returnCodes error -result {ngspice: Error: no such vector flicker}

test compare-5.6 {an aborted analysis fails} -body {
    zantrim::sim::figures "$good_log\ntran simulation(s) aborted\n" {vn_nv}
} -returnCodes error -result {ngspice: tran simulation(s) aborted}

test compare-5.7 {a figure printed twice fails} -body {
    zantrim::sim::figures "$good_log\nvn_nv = 13.2\n" {vn_nv}
} -returnCodes error -result {figure vn_nv is printed twice}

# runner, with a stand-in ngspice
test compare-6.1 {a run at ss_hot sets that supply, temperature, models and one thread} -body {
    set folder [scratch]
    with_path [fake_path "x = 1\n" 0] {
        set figures [zantrim::sim::run $kit $fake_deck $fake_netlist ss_hot probe {x} $folder]
    }
    set deck [read_text [file join $folder probe deck.sp]]
    set models [read_text [file join $folder probe models.sp]]
    list $figures \
        [string match "*\n.param vdd=1.62\n*" $deck] \
        [string match "*parameters_fet_ss.spice*parameters_res_high.spice*parameters_cap_high.spice*" $models] \
        [string match "*\n.temp 125\n*" $models] \
        [string match "*\nset num_threads=1\n*" [read_text [file join $folder probe .spiceinit]]]
} -result {{x 1.0} 1 1 1 1}

test compare-6.2 {a non-zero exit fails and names the log} -body {
    set folder [scratch]
    with_path [fake_path "x = 1\n" 3] {
        zantrim::sim::run $kit $fake_deck $fake_netlist tt probe {x} $folder
    }
} -returnCodes error -match glob -result {ngspice run probe exited with 3 (log *run.log)}

test compare-6.3 {a missing figure in the run log fails and names the log} -body {
    set folder [scratch]
    with_path [fake_path "y = 1\n" 0] {
        zantrim::sim::run $kit $fake_deck $fake_netlist tt probe {x} $folder
    }
} -returnCodes error -match glob -result {ngspice run probe: figure x is missing (log *run.log)}

test compare-6.4 {no ngspice on PATH fails} -body {
    with_path [scratch] {
        zantrim::sim::run $kit $fake_deck $fake_netlist tt probe {x} [scratch]
    }
} -returnCodes error -result {ngspice is not on PATH}

test compare-6.5 {a deck with its own models fails} -body {
    set deck [write_text [file join [scratch] deck.sp] "* own models\n.lib models.spice tt\n.end\n"]
    zantrim::sim::run $kit $deck $fake_netlist tt probe {x} [scratch]
} -returnCodes error -match glob -result {*deck.sp: deck holds a .lib card}

test compare-6.6 {an unknown corner fails and names the known ones} -body {
    zantrim::sim::run $kit $fake_deck $fake_netlist slow probe {x} [scratch]
} -returnCodes error -result {kit sky130 has no corner 'slow' (known: tt, ss_hot, ff_cold)}

# command line and written decks
test compare-7.1 {check on an unknown kit fails with one line} -body {
    lassign [zantrim check cm-step --kit nokit] code output errors
    list $code [llength [split $errors \n]] [string match "zantrim: unknown kit 'nokit'*" $errors]
} -result {1 1 1}

test compare-7.2 {an unknown check fails} -body {
    lassign [zantrim check gain --kit sky130] code output errors
    list $code [string match "zantrim: usage:*" $errors]
} -result {1 1}

test compare-7.3 {the check decks name their generator and hold no path of this machine} -body {
    set out [file join [scratch] sky130]
    set saved_home [array get ::env HOME]
    set ::env(HOME) [scratch]
    exec [info nameofexecutable] [file join $root bin zantrim] write --kit sky130 --out $out
    unset ::env(HOME)
    array set ::env $saved_home
    set found {}
    foreach name {cm_step op_show} {
        set text [read_text [file join $out checks $name.sp]]
        if {[lindex [split $text \n] 0] ne "* $name check of ota on sky130, written by zantrim write from templates/checks/$name.sp and designs/sky130/ota.sizes.tcl"} {
            lappend found "$name: title"
        }
        if {[regexp {(?:^|[\s=\{"'])/[A-Za-z]} $text match] || [string first $root $text] >= 0} {
            lappend found "$name: path"
        }
    }
    set found
} -result {}

test compare-7.4 {the committed check decks are those the writer gives} -body {
    set differ {}
    foreach name {cm_step op_show} {
        if {[read_text [file join $out checks $name.sp]] ne [read_text [file join $root designs sky130 checks $name.sp]]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

# exit status of a failing check, with a stand-in ngspice
test compare-7.5 {a failing cm-step check exits 1} -body {
    set folder [scratch]
    with_path [fake_path "step_mv = 9.9\novershoot_pct = 1.2\ndrift_pct = 0.5\ncm_pm_deg = 70.5\n" 0] {
        lassign [zantrim check cm-step --kit sky130 --runs $folder] code output errors
    }
    list $code [lrange [split $output \n] end-1 end] $errors [file isdirectory [file join $folder stb_tt]]
} -result {1 {{  the step has not settled (drift 0.5 %, limit 0.1 %)} FAIL} {} 1}

test compare-7.6 {a failing noise check exits 1} -body {
    set figures {
        pair_gm = 3.879e-4
        pair_id = 2.271e-5
        pair_vgs = 0.906
        pair_vds = 0.580
        load_gm = 1.058e-4
        load_id = 2.271e-5
        load_vgs = 0.961
        load_vds = 0.767
        id = 2.271e-5
        gm = 3.879e-4
        flicker = 1.5e-12
        thermal = 2.0e-12
        vn_nv = 40
    }
    set text [join [lmap line [split [string trim $figures] \n] {string trim $line}] \n]
    with_path [fake_path "$text\n" 0] {
        lassign [zantrim check noise --kit sky130 --runs [scratch]] code output errors
    }
    list $code [lindex [split $output \n] end] $errors
} -result {1 FAIL {}}

file delete -force {*}$scratch_folders
cleanupTests
