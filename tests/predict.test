# zantrim predict: reading the sizer's figures, the square law, the limits
# and the command, with a stand-in ngspice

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

interp alias {} read_text {} zantrim::writer::read_file

proc write_text {path text} {
    file mkdir [file dirname $path]
    zantrim::writer::write_file $path $text
    return $path
}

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

# Run body with a stand-in ngspice first on PATH, which prints text and
# exits with code
proc with_ngspice {text code body} {
    set folder [scratch]
    set path [file join $folder ngspice]
    write_text $path "#!/usr/bin/env tclsh\n[list puts -nonewline $text]\n[list exit $code]\n"
    file attributes $path -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$folder$::tcl_platform(pathSeparator)$saved"
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
    }
}

set base [read_text [file join $root tests cases predicted_base.csv]]

# The base case with each old line replaced by new (an empty new drops
# it), written into a scratch folder
proc predictions {args} {
    global base
    set text $base
    foreach {old new} $args {
        set lines [split $text \n]
        set index [lsearch -exact $lines $old]
        if {$index < 0} {
            error "the base case has no line '$old'"
        }
        if {$new eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index $new]
        }
        set text [join $lines \n]
    }
    return [write_text [file join [scratch] predicted.csv] $text]
}

# Message of a read of the base case with those changes
proc read_error {args} {
    if {![catch {zantrim::predict::read [predictions {*}$args]} message]} {
        return "read without error"
    }
    return $message
}

# reader
test predict-1.1 {the base case reads, with every corner and crossing and the figures not used} -body {
    set predictions [zantrim::predict::read [predictions]]
    list [dict keys $predictions] \
        [zantrim::predict::value $predictions tt gain_db dB] \
        [zantrim::predict::value $predictions ff_cold temp_c C] \
        [dict get $predictions ff_cold vds_margin_mv.M1] \
        [dict get $predictions ss_cold_low gain_db]
} -result {{tt ss_hot ff_cold ss_cold_low ff_hot_low ff_cold_slow_rc ss_hot_fast_rc} 71.0 -40.0 {212.0 mV} {70.4 dB}}

test predict-1.2 {a missing file fails} -body {
    zantrim::predict::read [file join [scratch] predicted.csv]
} -returnCodes error -result {predictions file predicted.csv does not exist}

test predict-1.3 {a missing or misspelt header fails} -body {
    list [read_error corner,figure,value,unit {}] \
        [read_error corner,figure,value,unit corner,figure,value] \
        [read_error corner,figure,value,unit Corner,Figure,Value,Unit]
} -result {{predicted.csv, line 2: 'tt,gain_db,71,dB' where the header 'corner,figure,value,unit' should be} {predicted.csv, line 2: 'corner,figure,value' where the header 'corner,figure,value,unit' should be} {predicted.csv, line 2: 'Corner,Figure,Value,Unit' where the header 'corner,figure,value,unit' should be}}

test predict-1.4 {an empty file and a header without rows fail} -body {
    set empty [write_text [file join [scratch] predicted.csv] ""]
    set bare [write_text [file join [scratch] predicted.csv] "# no rows\ncorner,figure,value,unit\n"]
    list [catch {zantrim::predict::read $empty} first] $first \
        [catch {zantrim::predict::read $bare} second] $second
} -result {1 {predicted.csv has no header 'corner,figure,value,unit'} 1 {predicted.csv holds no predictions}}

test predict-1.5 {a value that is not a number fails} -body {
    lmap value {73.1x nan inf {} 7..3 { 73.1} 0x10} {
        read_error tt,gain_db,71,dB tt,gain_db,$value,dB
    }
} -result {{predicted.csv, line 3: '73.1x' is not a number} {predicted.csv, line 3: 'nan' is not a number} {predicted.csv, line 3: 'inf' is not a number} {predicted.csv, line 3: '' is not a number} {predicted.csv, line 3: '7..3' is not a number} {predicted.csv, line 3: ' 73.1' is not a number} {predicted.csv, line 3: '0x10' is not a number}}

test predict-1.6 {a duplicate corner and figure fails, also with another value} -body {
    list [read_error tt,temp_c,27,C "tt,temp_c,27,C\ntt,gain_db,71,dB"] \
        [read_error ff_cold,temp_c,-40,C "ff_cold,temp_c,-40,C\nff_cold,ugf_mhz,40,MHz"]
} -result {{predicted.csv, line 12: gain_db at tt again (first at line 3)} {predicted.csv, line 31: ugf_mhz at ff_cold again (first at line 23)}}

test predict-1.7 {three or five fields, an empty line and an empty unit fail} -body {
    list [read_error tt,ugf_mhz,31,MHz tt,ugf_mhz,31] \
        [read_error tt,ugf_mhz,31,MHz tt,ugf_mhz,31,MHz,x] \
        [read_error tt,ugf_mhz,31,MHz tt,ugf_mhz,3,1,MHz] \
        [read_error tt,ugf_mhz,31,MHz "tt,ugf_mhz,31,MHz\n"] \
        [read_error tt,ugf_mhz,31,MHz tt,ugf_mhz,31,]
} -result {{predicted.csv, line 4: 3 fields, not 4} {predicted.csv, line 4: 5 fields, not 4} {predicted.csv, line 4: 5 fields, not 4} {predicted.csv, line 5 is empty} {predicted.csv, line 4: '' is not a unit}}

test predict-1.8 {a garbled corner or figure name fails} -body {
    list [read_error tt,ugf_mhz,31,MHz ,ugf_mhz,31,MHz] \
        [read_error tt,ugf_mhz,31,MHz TT,ugf_mhz,31,MHz] \
        [read_error tt,ugf_mhz,31,MHz "tt,ugf mhz,31,MHz"] \
        [read_error tt,id_ua.M1,23.8,uA tt,id_ua.,23.8,uA]
} -result {{predicted.csv, line 4: '' is not a corner name} {predicted.csv, line 4: 'TT' is not a corner name} {predicted.csv, line 4: 'ugf mhz' is not a figure name} {predicted.csv, line 7: 'id_ua.' is not a figure name}}

test predict-1.9 {a missing figure or one in another unit fails on reading it} -body {
    set predictions [zantrim::predict::read [predictions ss_hot,noise_nv,14.8,nV/rtHz {} tt,gain_db,71,dB tt,gain_db,71,dBm]]
    lmap {corner figure unit} {ss_hot noise_nv nV/rtHz tt gain_db dB} {
        catch {zantrim::predict::value $predictions $corner $figure $unit} message
        set message
    }
} -result {{the predictions have no noise_nv at ss_hot} {the predictions give gain_db at tt in dBm, not dB}}

# limits of the sizer's figures
proc verdicts {figure simulated args} {
    lmap predicted $args {zantrim::predict::verdict $figure $predicted $simulated}
}

test predict-2.1 {a gain 3.01 dB over or under ngspice misses, 2.99 dB is ok} -body {
    verdicts gain 70.0 73.01 66.99 72.99 67.01
} -result {miss miss ok ok}

test predict-2.2 {a UGF 20.1 % over or under ngspice misses, 19.9 % is ok} -body {
    verdicts ugf 30.0 36.03 23.97 35.97 24.03
} -result {miss miss ok ok}

test predict-2.3 {a noise 20.1 % over or under ngspice misses, 19.9 % is ok} -body {
    verdicts noise 13.0 15.613 10.387 15.587 10.413
} -result {miss miss ok ok}

# 65.4 - 62.4 is 3.000000000000007, 64.4 - 62.4 is 2.000000000000007
# and 30.56 / 38.2 - 1 is -0.20000000000000007 in binary
test predict-2.7 {a phase margin 2.01 deg over or under ngspice misses, 1.99 deg is ok} -body {
    verdicts pm 70.0 72.01 67.99 71.99 68.01
} -result {miss miss ok ok}

test predict-2.4 {a figure exactly at the limit is ok, on both sides} -body {
    list [verdicts gain 62.4 65.4 59.4] [verdicts ugf 38.2 45.84 30.56] [verdicts noise 3.0 3.6 2.4] \
        [verdicts pm 62.4 64.4 60.4]
} -result {{ok ok} {ok ok} {ok ok} {ok ok}}

test predict-2.5 {the errors are in dB for the gain and a ratio for the others} -body {
    list [zantrim::predict::error_of gain 72.5 70] [zantrim::predict::error_of ugf 33 30] \
        [zantrim::predict::error_of noise 10.4 13] \
        [zantrim::predict::shown_error gain 2.5] [zantrim::predict::shown_error noise -0.2]
} -result {2.5 0.10000000000000009 -0.19999999999999996 {+2.50 dB} {-20.0 %}}

test predict-2.8 {the phase margin's error is the difference in deg, with its sign} -body {
    list [zantrim::predict::error_of pm 78.5 76] [zantrim::predict::error_of pm 73.5 76] \
        [zantrim::predict::shown_error pm 2.5] [zantrim::predict::shown_error pm -2.5] \
        [zantrim::predict::shown_error pm {}]
} -result {2.5 -2.5 {+2.50 deg} {-2.50 deg} -}

test predict-2.6 {an ngspice UGF or noise of zero or less fails} -body {
    lmap {figure simulated} {ugf 0 ugf -30 noise 0 noise -13} {
        catch {zantrim::predict::verdict $figure 30 $simulated} message
        set message
    }
} -result {{ngspice gives ugf = 0} {ngspice gives ugf = -30} {ngspice gives noise = 0} {ngspice gives noise = -13}}

# square law on made-up numbers, worked out below
set fits {pfet {kprime 50e-6 lambda 0.08} nfet {kprime 200e-6 lambda 0.125}}
set sizes {
    devices {
        M1 {W 200 L 0.5 ng 100}
        M3 {W 5 L 10 ng 3}
        M6 {W 12.5 L 0.5 ng 6}
        M7 {W 60 L 0.5 ng 30}
    }
    cc 2e-12 rcm 200e3
}
set currents {M1 25e-6 M3 50e-6 M6 100e-6 M7 100e-6}

# Whether value is within 1 % of expected
proc near {value expected} {
    expr {abs($value / $expected - 1) <= 0.01}
}

test predict-3.1 {k' and lambda of a made-up point: W 20, L 0.5, ID 80 uA, gm 800 uS, gds 10 uS} -body {
    # k' = gm^2 / (2 (W/L) ID) = 6.4e-7 / (2 x 40 x 80e-6) = 100 uA/V2,
    # lambda = gds / ID = 10 / 80 = 0.125 1/V
    set fit [zantrim::predict::fit 10 [expr {80e-6 / 20}] 80 0.5]
    list [near [dict get $fit kprime] 100e-6] [near [dict get $fit lambda] 0.125] \
        [near [expr {2 * [dict get $fit kprime]}] 100e-6]
} -result {1 1 0}

test predict-3.2 {the fit point of the linear case table: ID/W 4.8 uA/um and gm/gds 72 at L 0.5 um, VDS 0.6 V, gm/ID 10} -body {
    # k' = 10^2 x 4.8e-6 x 0.5 / 2 = 120 uA/V2, lambda = 10 / 72 = 0.1389 1/V
    set table [zantrim::lookup::read [file join $root tests cases tables linear.csv]]
    set fit [zantrim::predict::fit_table $table]
    list [near [dict get $fit kprime] 120e-6] [near [dict get $fit lambda] 0.1389]
} -result {1 1}

# gm1 = sqrt(2 x 50e-6 x 400 x 25e-6) = 1 mS, gm3 = sqrt(2 x 200e-6 x 0.5 x
# 50e-6) = 0.1 mS, gm6 = sqrt(2 x 200e-6 x 25 x 100e-6) = 1 mS. gds1 is
# 2 uS, gds3 6.25 uS, gds6 12.5 uS, gds7 8 uS and 1/Rcm 5 uS. Gain
# 121.21 x 39.216 = 4753.4 (73.54 dB), UGF 1e-3 / (2 pi 2 pF) = 79.58 MHz,
# noise at 27 C sqrt(2 x 4 x 4.1440e-21 x 2/3 / 1e-3 x 1.1) = 4.931 nV/rtHz.
test predict-3.3 {square-law gain, UGF and noise of made-up sizes at 27 C} -body {
    set law [zantrim::predict::square_law $fits $sizes $currents 27]
    list [near [dict get $law gm M1] 1e-3] [near [dict get $law gm M3] 1e-4] [near [dict get $law gm M6] 1e-3] \
        [near [dict get $law gain] 4753.4] [near [dict get $law gain_db] 73.54] \
        [near [dict get $law ugf_mhz] 79.58] [near [dict get $law noise_nv] 4.931]
} -result {1 1 1 1 1 1 1}

test predict-3.4 {at 125 C the noise rises to 5.679 nV/rtHz, the rest stays} -body {
    set law [zantrim::predict::square_law $fits $sizes $currents 125]
    list [near [dict get $law noise_nv] 5.679] [near [dict get $law gain] 4753.4] [near [dict get $law ugf_mhz] 79.58]
} -result {1 1 1}

test predict-3.5 {a k' twice as large misses the same hand figures} -body {
    set doubled [dict map {kind fit} $fits {dict replace $fit kprime [expr {2 * [dict get $fit kprime]}]}]
    set law [zantrim::predict::square_law $doubled $sizes $currents 27]
    list [near [dict get $law gain] 4753.4] [near [dict get $law ugf_mhz] 79.58] [near [dict get $law noise_nv] 4.931]
} -result {0 0 0}

# M3 carries twice the current of M1, so swapped lambdas change the gain
test predict-3.6 {the polarities swapped miss the hand figures} -body {
    set swapped [list pfet [dict get $fits nfet] nfet [dict get $fits pfet]]
    set law [zantrim::predict::square_law $swapped $sizes $currents 27]
    list [near [dict get $law gain] 4753.4] [near [dict get $law ugf_mhz] 79.58]
} -result {0 0}

test predict-3.7 {a missing, zero or negative current fails} -body {
    set messages {}
    foreach change {{M3 0} {M6 -60e-6}} {
        catch {zantrim::predict::square_law $fits $sizes [dict replace $currents {*}$change] 27} message
        lappend messages $message
    }
    catch {zantrim::predict::square_law $fits $sizes [dict remove $currents M7] 27} message
    lappend messages $message
} -result {{the current of M3 is not positive (0 A)} {the current of M6 is not positive (-60e-6 A)} {no current for M7}}

# corners of the specification, then the crossings, as the files list them
set corners {tt ss_hot ff_cold ss_cold_low ff_hot_low ff_cold_slow_rc ss_hot_fast_rc}

test predict-4.0 {the corners are the specification's and the crossings' in order, with their supply, temperature and passives} -body {
    set entries [zantrim::predict::corners sky130]
    set kit [zantrim::predict::with_corners [zantrim::kit::load sky130] $entries]
    list [lmap corner $entries {dict get $corner name}] \
        [dict get $kit sim_corners tt] [dict get $kit sim_corners ss_hot] [dict get $kit sim_corners ff_hot_low]
} -result {{tt ss_hot ff_cold ss_cold_low ff_hot_low ff_cold_slow_rc ss_hot_fast_rc} {process tt res nom cap nom temp 27 vdd 1.8} {process ss res high cap high temp 125 vdd 1.62} {process ff res low cap low temp 125 vdd 1.62}}

# comparison and report
set square_law [dict create gain_db 80.0 ugf_mhz 90.0 noise_nv 5.0]

proc rows {predicted simulated} {
    global square_law corners
    set square {}
    foreach corner $corners {
        dict set square $corner $square_law
    }
    zantrim::predict::compare [zantrim::predict::read $predicted] $square $simulated $corners
}

set simulated {}
foreach corner $corners {
    dict set simulated $corner {gain 70.0 ugf 30.0 noise 13.0 pm 76.0}
}

test predict-4.1 {every corner, crossing and figure gets a row; only those past a limit miss} -body {
    set rows [rows [predictions ss_hot,gain_db,69.5,dB ss_hot,gain_db,73.5,dB \
        ff_cold,noise_nv,11.9,nV/rtHz ff_cold,noise_nv,10.3,nV/rtHz \
        ss_hot_fast_rc,ugf_mhz,26.2,MHz ss_hot_fast_rc,ugf_mhz,23.9,MHz \
        ff_hot_low,pm_bare_deg,74.6,deg ff_hot_low,pm_bare_deg,78.3,deg] $simulated]
    lmap row $rows {list [dict get $row corner] [dict get $row figure] [dict get $row verdict]}
} -result {{tt gain ok} {tt ugf ok} {tt noise ok} {tt pm ok} {ss_hot gain miss} {ss_hot ugf ok} {ss_hot noise ok} {ss_hot pm ok} {ff_cold gain ok} {ff_cold ugf ok} {ff_cold noise miss} {ff_cold pm ok} {ss_cold_low gain ok} {ss_cold_low ugf ok} {ss_cold_low noise ok} {ss_cold_low pm ok} {ff_hot_low gain ok} {ff_hot_low ugf ok} {ff_hot_low noise ok} {ff_hot_low pm miss} {ff_cold_slow_rc gain ok} {ff_cold_slow_rc ugf ok} {ff_cold_slow_rc noise ok} {ff_cold_slow_rc pm ok} {ss_hot_fast_rc gain ok} {ss_hot_fast_rc ugf miss} {ss_hot_fast_rc noise ok} {ss_hot_fast_rc pm ok}}

test predict-4.2 {a miss gives a pending row in its exact form} -body {
    lmap index {4 10 19 25} {zantrim::predict::miss_line sky130 [lindex $rows $index]}
} -result {{zantrim:predict:sky130:gain:ss_hot  predicted 73.5 dB, ngspice 70 dB (zantrim predict --kit sky130)} {zantrim:predict:sky130:noise:ff_cold  predicted 10.3 nV/rtHz, ngspice 13 nV/rtHz (zantrim predict --kit sky130)} {zantrim:predict:sky130:pm:ff_hot_low  predicted 78.3 deg, ngspice 76 deg (zantrim predict --kit sky130)} {zantrim:predict:sky130:ugf:ss_hot_fast_rc  predicted 23.9 MHz, ngspice 30 MHz (zantrim predict --kit sky130)}}

test predict-4.3 {both methods get their error: dB for the gain, a ratio for UGF and noise} -body {
    set row [lindex $rows 0]
    set ugf [lindex $rows 1]
    list [dict get $row predicted_error] [dict get $row square_error] \
        [format %.4f [dict get $ugf predicted_error]] [dict get $ugf square_error]
} -result {1.0 10.0 0.0333 2.0}

test predict-4.4 {a missing ngspice figure fails} -body {
    list [catch {rows [predictions] [dict remove $simulated ss_hot]} message] $message \
        [catch {rows [predictions] [dict remove $simulated ff_hot_low]} message] $message
} -result {1 {no ngspice gain at ss_hot} 1 {no ngspice gain at ff_hot_low}}

test predict-4.5 {the phase margin's row has no square law, and its error is in deg} -body {
    set row [lindex $rows 3]
    list [dict get $row figure] [dict get $row unit] [dict get $row square] [dict get $row square_error] \
        [format %.2f [dict get $row predicted_error]] [format %.2f [dict get [lindex $rows 19] predicted_error]]
} -result {pm deg {} {} -0.60 2.30}

test predict-4.6 {a missing ngspice phase margin fails} -body {
    rows [predictions] [dict set simulated ff_cold_slow_rc {gain 70.0 ugf 30.0 noise 13.0}]
} -returnCodes error -result {no ngspice pm at ff_cold_slow_rc}

# whole runs in a made-up build folder: a one-line netlist and benches,
# the linear case table as both polarities' tables, a stand-in ngspice
set build [scratch]
write_text [file join $build ota.spice] "* stand-in netlist\n"
foreach bench {ac noise stb} {
    write_text [file join $build bench $bench.sp] "* stand-in $bench bench\n.param vdd=1.8\nvdd vdd 0 {vdd}\n.end\n"
}
foreach kind {nfet pfet} {
    file mkdir [file join $build tables tt_027]
    file copy [file join $root tests cases tables linear.csv] [file join $build tables tt_027 $kind.csv]
}
set figures "gain_db = 70\nugf_mhz = 30\nvn_nv = 13\npm_deg = 76\n"

test predict-5.1 {a run compares the base case at every corner and crossing in its own run folders and finds no miss} -body {
    set runs [scratch]
    with_ngspice $figures 0 {
        set result [zantrim::predict::run sky130 $runs [predictions] $build]
    }
    set report [zantrim::predict::report $result]
    list [llength [dict get $result rows]] [lsort [glob -tails -directory $runs *]] \
        [dict get $result unrun] [lindex [split $report \n] end]
} -result {28 {ac_ff_cold ac_ff_cold_slow_rc ac_ff_hot_low ac_ss_cold_low ac_ss_hot ac_ss_hot_fast_rc ac_tt noise_ff_cold noise_ff_cold_slow_rc noise_ff_hot_low noise_ss_cold_low noise_ss_hot noise_ss_hot_fast_rc noise_tt stb_ff_cold stb_ff_cold_slow_rc stb_ff_hot_low stb_ss_cold_low stb_ss_hot stb_ss_hot_fast_rc stb_tt} {} {no misses}}

test predict-5.2 {the report states the fit point and both fits} -body {
    lrange [split $report \n] 1 3
} -result {{square law fitted on the tt_027 tables at L 0.5 um, VDS 0.6 V, gm/ID 10 S/A:} {  nfet  k' = 120.0 uA/V2, lambda = 0.1389 1/V} {  pfet  k' = 120.0 uA/V2, lambda = 0.1389 1/V}}

test predict-5.3 {a run with misses ends with their pending rows; the phase margin has no square law} -body {
    with_ngspice $figures 0 {
        set result [zantrim::predict::run sky130 [scratch] \
            [predictions tt,ugf_mhz,31,MHz tt,ugf_mhz,36.1,MHz ff_cold,gain_db,72.2,dB ff_cold,gain_db,66.9,dB \
                ss_cold_low,pm_bare_deg,76.9,deg ss_cold_low,pm_bare_deg,73.9,deg] $build]
    }
    set report [zantrim::predict::report $result]
    list {*}[lrange [split $report \n] end-2 end] \
        [lsearch -inline -regexp [split $report \n] {^ss_cold_low +pm }] \
        [regexp -line {^tt +gain +dB +71\.00 +[0-9]+\.[0-9]{2} +70\.00 +\+1\.00 dB +[-+][0-9]+\.[0-9]{2} dB +ok$} $report]
} -result {{zantrim:predict:sky130:ugf:tt  predicted 36.1 MHz, ngspice 30 MHz (zantrim predict --kit sky130)} {zantrim:predict:sky130:gain:ff_cold  predicted 66.9 dB, ngspice 70 dB (zantrim predict --kit sky130)} {zantrim:predict:sky130:pm:ss_cold_low  predicted 73.9 deg, ngspice 76 deg (zantrim predict --kit sky130)} {ss_cold_low     pm     deg           73.90           -     76.00       -2.10 deg                -  miss} 1}

test predict-5.4 {a missing figure, temperature or current at a corner fails before any run} -body {
    set messages {}
    foreach line {ss_hot,noise_nv,14.8,nV/rtHz ff_cold,temp_c,-40,C tt,id_ua.M3,24.9,uA ff_cold_slow_rc,pm_bare_deg,75.0,deg} {
        set runs [scratch]
        with_ngspice $figures 0 {
            catch {zantrim::predict::run sky130 $runs [predictions $line {}] $build} message
        }
        lappend messages $message [glob -nocomplain -directory $runs *]
    }
    set messages
} -result {{the predictions have no noise_nv at ss_hot} {} {the predictions have no temp_c at ff_cold} {} {the predictions have no id_ua.M3 at tt} {} {the predictions have no pm_bare_deg at ff_cold_slow_rc} {}}

test predict-5.11 {a phase margin in another unit fails before any run} -body {
    set runs [scratch]
    with_ngspice $figures 0 {
        catch {zantrim::predict::run sky130 $runs [predictions tt,pm_bare_deg,75.4,deg tt,pm_bare_deg,1.316,rad] $build} message
    }
    list $message [glob -nocomplain -directory $runs *]
} -result {{the predictions give pm_bare_deg at tt in rad, not deg} {}}

test predict-5.5 {a failed ngspice run or a missing ngspice figure fails} -body {
    set messages {}
    foreach {text code} [list $figures 3 "gain_db = 70\nugf_mhz = 30\n" 0 "gain_db = 70\nugf_mhz = 30\nvn_nv = 13\n" 0 \
            "gain_db = 70\nugf_mhz = 30\nvn_nv = 13\npm_deg = -\n" 0] {
        with_ngspice $text $code {
            catch {zantrim::predict::run sky130 [scratch] [predictions] $build} message
        }
        lappend messages $message
    }
    set messages
} -match glob -result {{ngspice run ac_tt exited with 3 (log *run.log)} {ngspice run noise_tt: figure vn_nv is missing (log *run.log)} {ngspice run stb_tt: figure pm_deg is missing (log *run.log)} {ngspice run ac_tt: garbled figure line 'pm_deg = -' (log *run.log)}}

test predict-5.6 {a missing bench or table fails before any run} -body {
    set messages {}
    foreach path [list [file join bench noise.sp] [file join bench stb.sp] [file join tables tt_027 pfet.csv]] {
        set copy [scratch]
        file delete $copy
        file copy $build $copy
        file delete [file join $copy $path]
        set runs [scratch]
        with_ngspice $figures 0 {
            catch {zantrim::predict::run sky130 $runs [predictions] $copy} message
        }
        lappend messages [string map [list $copy BUILD] $message] [glob -nocomplain -directory $runs *]
    }
    set messages
} -result {{noise.sp does not exist (make views KIT=sky130)} {} {stb.sp does not exist (make views KIT=sky130)} {} {table BUILD/tables/tt_027/pfet.csv does not exist} {}}

# A made-up root: the specification, and the crossings with one more,
# tt_hot_high, at the upper supply
set made_up [scratch]
file mkdir [file join $made_up signoff crossings]
file copy [file join $root signoff ota_sky130.limits.toml] [file join $made_up signoff]
set crossings_text [read_text [file join $root signoff crossings ota_sky130.toml]]
write_text [file join $made_up signoff crossings ota_sky130.toml] \
    "$crossings_text\n\[\[corner\]\]\nname = \"tt_hot_high\"\nprocess = \"tt\"\nvdd = 1.98\ntemp = 125\nres = \"high\"\n"
set extra {}
foreach line {gain_db,71.3,dB ugf_mhz,29.5,MHz noise_nv,14.2,nV/rtHz pm_bare_deg,76.8,deg temp_c,125,C
        id_ua.M1,24.1,uA id_ua.M3,25.2,uA id_ua.M6,60.3,uA id_ua.M7,60.5,uA} {
    lappend extra tt_hot_high,$line
}

test predict-5.7 {one more crossing in the crossings file gets its rows and its runs at its own supply, temperature and passives} -body {
    set runs [scratch]
    with_ngspice $figures 0 {
        set result [zantrim::predict::run sky130 $runs \
            [write_text [file join [scratch] predicted.csv] "$base[join $extra \n]\n"] $build {} {} $made_up]
    }
    set models [split [read_text [file join $runs ac_tt_hot_high models.sp]] \n]
    list [lmap row [lrange [dict get $result rows] end-3 end] {list [dict get $row corner] [dict get $row figure]}] \
        [llength [dict get $result rows]] \
        [lsearch -all -inline -regexp $models {\.temp|parameters_(fet|res|cap)}] \
        [lsearch -inline [split [read_text [file join $runs noise_tt_hot_high deck.sp]] \n] {.param vdd=*}]
} -result {{{tt_hot_high gain} {tt_hot_high ugf} {tt_hot_high noise} {tt_hot_high pm}} 32 {{.include pdk/libs.tech/combined/continuous/parameters_fet_tt.spice} {.include pdk/libs.tech/combined/continuous/parameters_res_high.spice} {.include pdk/libs.tech/combined/continuous/parameters_cap_nom.spice} {.temp 125}} {.param vdd=1.98}}

test predict-5.8 {a crossing missing from the predictions fails before any run} -body {
    set runs [scratch]
    with_ngspice $figures 0 {
        catch {zantrim::predict::run sky130 $runs [predictions] $build {} {} $made_up} message
    }
    list $message [glob -nocomplain -directory $runs *]
} -result {{the predictions have no gain_db at tt_hot_high} {}}

test predict-5.9 {without a crossings file only the specification's corners run, and the crossings are listed as not run} -body {
    set bare [scratch]
    file mkdir [file join $bare signoff]
    file copy [file join $root signoff ota_sky130.limits.toml] [file join $bare signoff]
    set runs [scratch]
    with_ngspice $figures 0 {
        set result [zantrim::predict::run sky130 $runs [predictions] $build {} {} $bare]
    }
    list [lsort -unique [lmap row [dict get $result rows] {dict get $row corner}]] [dict get $result unrun] \
        [lindex [split [zantrim::predict::report $result] \n] end-2]
} -result {{ff_cold ss_hot tt} {ff_cold_slow_rc ff_hot_low ss_cold_low ss_hot_fast_rc} {rows of corners not run here: ff_cold_slow_rc, ff_hot_low, ss_cold_low, ss_hot_fast_rc}}

test predict-5.10 {a crossing without a supply, or named as a corner of the specification, fails} -body {
    set messages {}
    foreach text [list "\[\[corner\]\]\nname = \"tt_low\"\nprocess = \"tt\"\ntemp = 27\n" \
            "\[\[corner\]\]\nname = \"ss_hot\"\nprocess = \"ss\"\nvdd = 1.62\ntemp = 125\n"] {
        set other [scratch]
        file mkdir [file join $other signoff]
        file copy [file join $root signoff ota_sky130.limits.toml] [file join $other signoff]
        write_text [file join $other signoff crossings ota_sky130.toml] $text
        catch {zantrim::predict::corners sky130 $other} message
        lappend messages $message
    }
    set messages
} -result {{a crossing of sky130 has no 'vdd'} {corner ss_hot of sky130 is given twice}}

test predict-5.12 {a run of some figures runs only their benches, and an unknown figure fails} -body {
    set runs [scratch]
    set kit [zantrim::predict::with_corners [zantrim::kit::load sky130] [zantrim::predict::corners sky130]]
    with_ngspice $figures 0 {
        set measured [zantrim::predict::simulate $kit $build ss_cold_low $runs {noise pm}]
        catch {zantrim::predict::simulate $kit $build ss_cold_low [scratch] {gain phase}} message
    }
    list $measured [lsort [glob -tails -directory $runs *]] $message
} -result {{noise 13.0 pm 76.0} {noise_ss_cold_low stb_ss_cold_low} {no figure phase (known: gain, ugf, noise, pm)}}

# The sizer's figures at the crossing ss_cold_low against ngspice on the
# views that make builds in build/sky130. A missing view or predictions
# file fails the test. The pm_bare_deg column is left out because the
# sizer does not write it yet.
test predict-7.1 {at ss_cold_low the sizer's gain, UGF and noise are within the miss limits of ngspice on build/sky130} -body {
    set views [file join $root build sky130]
    set kit [zantrim::predict::with_corners [zantrim::kit::load sky130] [zantrim::predict::corners sky130]]
    set predictions [zantrim::predict::read [file join $views predicted.csv]]
    set measured [zantrim::predict::simulate $kit $views ss_cold_low [scratch] {gain ugf noise}]
    set misses {}
    foreach figure {gain ugf noise} {
        set spec [dict get $zantrim::predict::figures $figure]
        set predicted [zantrim::predict::value $predictions ss_cold_low [dict get $spec column] [dict get $spec unit]]
        set ngspice [dict get $measured $figure]
        if {[zantrim::predict::verdict $figure $predicted $ngspice] eq "miss"} {
            lappend misses [zantrim::predict::miss_line sky130 [dict create corner ss_cold_low \
                figure $figure unit [dict get $spec unit] predicted $predicted ngspice $ngspice]]
        }
    }
    set misses
} -result {}

# Views in a folder of their own, as for a sizer case: the netlist and
# benches come from there, the tables from the build folder, and the
# square law from the sizes given. Doubling Cc halves the square law's
# UGF = gm1 / (2 pi Cc).
set views [scratch]
write_text [file join $views ota.spice] "* stand-in netlist of a case\n"
foreach bench {ac noise stb} {
    write_text [file join $views bench $bench.sp] "* stand-in $bench bench of a case\n.param vdd=1.8\nvdd vdd 0 {vdd}\n.end\n"
}
set doubled [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]]
dict set doubled cc [expr {2 * [dict get $doubled cc]}]
set doubled_path [write_text [file join [scratch] ota.sizes.tcl] [zantrim::sizer::sizes_text $doubled "a test"]]

proc square_ugf {result} {
    foreach row [dict get $result rows] {
        if {[dict get $row corner] eq "tt" && [dict get $row figure] eq "ugf"} {
            return [dict get $row square]
        }
    }
}

test predict-5.13 {a run on views of their own reads their netlist and benches, and the square law the sizes given} -body {
    set runs [scratch]
    with_ngspice $figures 0 {
        set own [zantrim::predict::run sky130 $runs [predictions] $build $views $doubled_path]
        set committed [zantrim::predict::run sky130 [scratch] [predictions] $build]
    }
    list [string trim [read_text [file join $runs ac_tt netlist.spice]]] \
        [lindex [split [read_text [file join $runs noise_ss_hot deck.sp]] \n] 0] \
        [format %.6f [expr {[square_ugf $own] / [square_ugf $committed]}]]
} -result {{* stand-in netlist of a case} {* stand-in noise bench of a case} 0.500000}

test predict-5.14 {views without a netlist, or a missing sizes file, fail before any run} -body {
    set messages {}
    foreach {folder sizes} [list [scratch] {} $views [file join [scratch] ota.sizes.tcl]] {
        set runs [scratch]
        with_ngspice $figures 0 {
            catch {zantrim::predict::run sky130 $runs [predictions] $build $folder $sizes} message
        }
        lappend messages [string map [list $folder VIEWS $sizes SIZES] $message] [glob -nocomplain -directory $runs *]
    }
    set messages
} -match glob -result {{ota.spice does not exist (zantrim write --kit sky130 --out *)} {} {sizes file SIZES does not exist} {}}

# command line
test predict-6.1 {a missing or garbled predictions file exits 1 with one line} -body {
    set missing [file join [scratch] predicted.csv]
    set garbled [predictions tt,gain_db,71,dB tt,gain_db,high,dB]
    set results {}
    foreach path [list $missing $garbled] {
        lassign [zantrim predict --kit sky130 --runs [scratch] --predicted $path] code output errors
        lappend results $code $output $errors
    }
    set results
} -result {1 {} {zantrim: predictions file predicted.csv does not exist} 1 {} {zantrim: predicted.csv, line 3: 'high' is not a number}}

test predict-6.2 {no kit, an unknown kit or an unknown option exits 1} -body {
    set results {}
    foreach arguments {{} {--kit nokit} {--kit sky130 --corner tt}} {
        lassign [zantrim predict {*}$arguments] code output errors
        lappend results $code [lindex [split $errors \n] 0]
    }
    set results
} -match glob -result {1 {zantrim: predict needs --kit} 1 {zantrim: unknown kit 'nokit' (known: *)} 1 {zantrim: unknown option '--corner'}}

test predict-6.3 {the usage names predict} -body {
    lassign [zantrim] code output errors
    list $code [string match "*zantrim predict --kit <kit> \\\[--runs <folder>\\\] \\\[--predicted <file>\\\]*" $errors]
} -result {1 1}

test predict-6.4 {zantrim predict --views on a folder without the views exits 1 naming zantrim write} -body {
    set empty [scratch]
    lassign [zantrim predict --kit sky130 --runs [scratch] --predicted [predictions] --views $empty] code output errors
    list $code $output [string map [list [file tail $empty] VIEWS] $errors]
} -result {1 {} {zantrim: ota.spice does not exist (zantrim write --kit sky130 --out VIEWS)}}

file delete -force {*}$scratch_folders
cleanupTests
