# TIA bench: its I/Q arithmetic on an ideal amplifier against a hand
# calculation of the RC network, VI and VQ against ngspice's fourier, and
# the reading of its figure lines

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set kit [zantrim::kit::load sky130]
set sizes_path [file join $root designs sky130 ota.sizes.tcl]
set values [zantrim::benches::values $kit [zantrim::sizes::read $sizes_path] designs/sky130/ota.sizes.tcl]
set scratch [file join $root build tests tia]
file delete -force $scratch
file mkdir $scratch

set runs {std_large large std_small small step}
set names {mag_ohm phase_deg mag_small_ohm phase_small_deg
    mag_err_pct phase_err_deg mag_err_small_pct phase_err_small_deg step_ohm}
foreach run $runs {
    lappend names vi_$run vq_$run
}

# complex numbers as {re im}, with the sizer's helpers
foreach name {cmul cdiv cabs} {
    interp alias {} $name {} zantrim::sizer::$name
}
proc cdeg {a} {
    expr {[zantrim::sizer::carg $a] * 180 / acos(-1)}
}

# Hand calculation. The network is rser + rpar / (1 + j w rpar cpar), and
# an ideal amplifier gives an output of -vstim 2 Zf / Z with
# Zf = Rf / (1 + j w Rf Cf), so VI + j VQ, half the output against the
# stimulus, is -vstim Rf / ((1 + j w Rf Cf) Z). Rf 13.5 kohm and Cf 1 pF are
# the bench's; the standard is 22 kohm with rpar 1 milliohm.
set w [expr {2 * acos(-1) * 100e3}]
proc network {rser cpar rpar} {
    global w
    set parallel [cdiv [list $rpar 0] [list 1 [expr {$w * $rpar * $cpar}]]]
    list [expr {$rser + [lindex $parallel 0]}] [lindex $parallel 1]
}
proc hand_iq {vstim z} {
    global w
    set feedback [list 1 [expr {$w * 13.5e3 * 1e-12}]]
    cdiv [list [expr {-$vstim * 13.5e3}] 0] [cmul $feedback $z]
}
set networks [dict create \
    std_large [list 0.2 [network 22e3 1e-9 1e-3]] \
    large [list 0.2 [network 27e3 1e-9 1e6]] \
    std_small [list 0.01 [network 22e3 1e-9 1e-3]] \
    small [list 0.01 [network 27e3 1e-9 1e6]] \
    step [list 0.01 [network 27.2e3 1e-9 1e6]]]

# Runs of this file whose VI or VQ are more than 0.1 % off the hand values
proc iq_misses {figures} {
    global networks
    set misses {}
    dict for {run entry} $networks {
        lassign [hand_iq {*}$entry] vi vq
        foreach part {vi vq} hand [list $vi $vq] {
            set bench [dict get $figures ${part}_$run]
            if {abs($bench / $hand - 1) > 1e-3} {
                lappend misses [format "%s_%s %.6g against %.6g" $part $run $bench $hand]
            }
        }
    }
    return $misses
}

# The bench from a template on the ideal amplifier at tt. The nodesets
# name nodes of the real block, so they are dropped.
proc ideal_run {name template} {
    global kit values scratch root names
    set deck [zantrim::benches::fill $template $values $kit]
    set deck [regsub -all -line {^\.nodeset .*\n} $deck ""]
    set path [file join $scratch $name.sp]
    zantrim::writer::write_file $path $deck
    zantrim::sim::run $kit $path [file join $root tests cases ideal_ota.spice] tt $name $names $scratch
}

# The template with a patch of tests/faults applied to a copy
proc patched {patch} {
    global root scratch
    set copy [file join $scratch [file rootname $patch]]
    file mkdir [file join $copy templates]
    file copy [file join $root templates tia.sp] [file join $copy templates tia.sp]
    exec patch -s -p1 -d $copy < [file join $root tests faults $patch]
    return [file join $copy templates tia.sp]
}

set ideal [ideal_run ideal [file join $root templates tia.sp]]
puts [format "ideal amplifier: %.3g %% and %.3g deg at 200 mV, %.3g %% and %.3g deg at 10 mV, step %.3f ohm" \
    {*}[lmap name {mag_err_pct phase_err_deg mag_err_small_pct phase_err_small_deg step_ohm} {dict get $ideal $name}]]

test tia-1.1 {hand calculation: the electrode model is 27.05 kohm at -3.37 deg at 100 kHz} -body {
    set z [dict get $networks large]
    format "%.1f %.3f" [cabs [lindex $z 1]] [cdeg [lindex $z 1]]
} -result {27049.4 -3.373}

test tia-1.2 {on the ideal amplifier, VI and VQ of all five runs are within 0.1 % of the hand values} -body {
    iq_misses $ideal
} -result {}

test tia-1.3 {on the ideal amplifier the calibrated readings hold the network within 0.01 % and 0.001 deg} -body {
    set z [lindex [dict get $networks large] 1]
    set step [expr {[cabs [lindex [dict get $networks step] 1]] - [cabs $z]}]
    list \
        [expr {abs([dict get $ideal mag_ohm] / [cabs $z] - 1) < 1e-4}] \
        [expr {abs([dict get $ideal phase_deg] - [cdeg $z]) < 1e-3}] \
        [expr {[dict get $ideal mag_err_pct] < 0.01 && [dict get $ideal mag_err_small_pct] < 0.01}] \
        [expr {[dict get $ideal phase_err_deg] < 1e-3 && [dict get $ideal phase_err_small_deg] < 1e-3}] \
        [expr {abs([dict get $ideal step_ohm] - $step) < 0.5}]
} -result {1 1 1 1 1}

test tia-1.4 {sine and cosine swapped: VI and VQ miss the hand values, and the phase error is over the row} -body {
    set swapped [ideal_run swapped [patched tia_sine_cosine_swapped.patch]]
    list [llength [iq_misses $swapped]] [expr {[dict get $swapped phase_err_deg] > 0.25}]
} -result {10 1}

test tia-1.5 {amplitude doubled: VI and VQ are twice the hand values, though the calibration hides it} -body {
    set doubled [ideal_run doubled [patched tia_amplitude_doubled.patch]]
    lassign [hand_iq {*}[dict get $networks large]] vi
    list [llength [iq_misses $doubled]] \
        [format %.3f [expr {[dict get $doubled vi_large] / $vi}]] \
        [expr {[dict get $doubled mag_err_pct] < 0.01 && [dict get $doubled phase_err_deg] < 1e-3}]
} -result {10 2.000 1}

# One point of the real block: the sample at 200 mV on the schematic at tt.
# fourier takes the last period of the run, which is the last of the five
# that the bench averages, and gives the output as M sin(w t + phi), so
# VI = M cos(phi) / 2 and VQ = M sin(phi) / 2. By default it prints the
# phase to 0.01 deg, which is 0.2 % of VQ here, so numdgt asks for more.
test tia-2.1 {VI and VQ of the sample at 200 mV on the schematic agree with fourier within 0.1 %} -body {
    set deck [zantrim::writer::read_file [file join $root designs sky130 bench tia.sp]]
    set marker "meas tran sum_q_large integ quadrature from=20u to=50u\n"
    if {[string first $marker $deck] < 0} {
        error "the bench has no line '[string trim $marker]'"
    }
    set deck [string map [list $marker "${marker}set numdgt=10\nfourier 100k vd\n"] $deck]
    set path [file join $scratch fourier.sp]
    zantrim::writer::write_file $path $deck
    set figures [zantrim::sim::run $kit $path [file join $root designs sky130 ota.spice] tt fourier $names $scratch]
    set log [zantrim::writer::read_file [file join $scratch fourier run.log]]
    if {![regexp -line {^\s*1\s+100000\s+(\S+)\s+(\S+)} $log -> magnitude phase]} {
        error "no first harmonic in the fourier output"
    }
    set phi [expr {$phase * acos(-1) / 180}]
    set vi [expr {$magnitude * cos($phi) / 2}]
    set vq [expr {$magnitude * sin($phi) / 2}]
    puts [format "fourier of the sample at 200 mV, tt: VI %.6g (bench %.6g), VQ %.6g (bench %.6g)" \
        $vi [dict get $figures vi_large] $vq [dict get $figures vq_large]]
    list [expr {abs([dict get $figures vi_large] / $vi - 1) < 1e-3}] \
        [expr {abs([dict get $figures vq_large] / $vq - 1) < 1e-3}]
} -result {1 1}

# figure lines
set log [zantrim::writer::read_file [file join $scratch ideal run.log]]

test tia-3.1 {the log of the ideal run holds every figure once} -body {
    lsort [dict keys [zantrim::sim::figures $log $names]]
} -result [lsort [concat {*}[lmap run $runs {list sum_i_$run sum_q_$run}] $names]]

test tia-3.2 {a missing figure line fails} -body {
    zantrim::sim::figures [regsub -line {^phase_err_small_deg = .*\n} $log ""] $names
} -returnCodes error -result {figure phase_err_small_deg is missing}

test tia-3.3 {a garbled figure line fails} -body {
    zantrim::sim::figures [regsub -line {^(step_ohm = ).*$} $log {\1nan}] $names
} -returnCodes error -result {garbled figure line 'step_ohm = nan'}

test tia-3.4 {a figure line cut after the equals sign fails} -body {
    zantrim::sim::figures [regsub -line {^(vq_small = ).*$} $log {\1}] $names
} -returnCodes error -result {garbled figure line 'vq_small = '}

file delete -force $scratch
cleanupTests
