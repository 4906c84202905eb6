# gm/ID tables: build, lookup and single-device checks

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set cases [file join $root tests cases tables]
set scratch_folders {}

proc scratch {} {
    global scratch_folders
    set path [zantrim::writer::scratch_folder]
    lappend scratch_folders $path
    return $path
}

interp alias {} read_text {} zantrim::writer::read_file

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run bin/zantrim; returns the exit code, stdout and stderr
proc zantrim {args} {
    global root
    set folder [scratch]
    set code [catch {
        exec [info nameofexecutable] [file join $root bin zantrim] {*}$args \
            > [file join $folder stdout] 2> [file join $folder stderr]
    }]
    return [list $code [string trim [read_text [file join $folder stdout]]] \
        [string trim [read_text [file join $folder stderr]]]]
}

# Run body with an environment variable set, or unset when value is {}
proc with_env {name value body} {
    set saved [array get ::env $name]
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain ::env($name)
        array set ::env $saved
    }
}

# PATH with a stand-in ngspice first. It prints output and messages,
# then exits with code, or kills itself when code is "kill".
proc fake_path {output messages code} {
    set folder [scratch]
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/usr/bin/env tclsh"
    puts $channel [list puts -nonewline stdout $output]
    puts $channel [list puts -nonewline stderr $messages]
    puts $channel "flush stdout"
    if {$code eq "kill"} {
        puts $channel {exec kill -KILL [pid]}
    }
    puts $channel [list exit $code]
    close $channel
    file attributes $path -permissions 0755
    return "$folder$::tcl_platform(pathSeparator)$::env(PATH)"
}

# Build sg13g2 tt_027 into out with a stand-in ngspice; returns the
# error (empty when the build passed), the progress and the tables left
proc fake_build {out output messages code} {
    set ::progress {}
    with_env PATH [fake_path $output $messages $code] {
        set failed [catch {
            zantrim::tables::build sg13g2 -corner tt_027 -jobs 1 -out $out -report {lappend ::progress}
        } message]
    }
    set left [glob -nocomplain -directory [file join $out tables] -type f */*]
    return [list [expr {$failed ? $message : ""}] $::progress $left]
}

# A corner folder tt_027 in a scratch folder, where the tables of a
# case go
proc corner_folder {} {
    set folder [file join [scratch] tt_027]
    file mkdir $folder
    return $folder
}

# linear.csv with one text replaced, as name in a scratch corner folder
proc table_variant {name from to} {
    global cases
    set text [read_text [file join $cases linear.csv]]
    if {[string first $from $text] < 0} {
        error "linear.csv holds no '$from'"
    }
    return [write_text [file join [corner_folder] $name] [string map [list $from $to] $text]]
}

# A table point and the single-device op at it, printed
proc show {label expected measured} {
    set line "$label: VGS [format %.4f [dict get $expected vgs]] V"
    foreach {quantity name format} {gm_id gm/ID %.3f gm_gds gm/gds %.2f id_w ID/W %.4g ft fT %.4g vdsat VDSAT %.4f} {
        append line [format ", %s table $format op $format" $name \
            [dict get $expected $quantity] [dict get $measured $quantity]]
    }
    puts $line
}

# tt tables of both kits, built once
set built {}
foreach kit_name {sky130 sg13g2} {
    set out [file join [scratch] $kit_name]
    set progress {}
    set written [zantrim::tables::build $kit_name -corner tt_027 -jobs 2 -out $out -report {lappend ::progress}]
    dict set built $kit_name [dict create out $out progress $progress written $written]
}

proc tables_of {kit_name} {
    global built
    return [file join [dict get $built $kit_name out] tables]
}

# build
test tables-1.1 {a tt build of each kit writes two tables with one line of progress} -body {
    lmap kit_name {sky130 sg13g2} {
        list [lmap path [dict get $built $kit_name written] {file tail $path}] [dict get $built $kit_name progress]
    }
} -result {{{nfet.csv pfet.csv} {{[1/1] sky130 tt_027: 2 tables at tt_027}}} {{nfet.csv pfet.csv} {{[1/1] sg13g2 tt_027: 2 tables at tt_027}}}}

test tables-1.2 {each table names its generator, kit, corner, device, temperature and finger width} -body {
    set found {}
    foreach kit_name {sky130 sg13g2} {
        set kit [zantrim::kit::load $kit_name]
        foreach kind {nfet pfet} {
            set path [file join [tables_of $kit_name] tt_027 $kind.csv]
            set text [read_text $path]
            if {[lindex [split $text \n] 0] ne "# $kit_name $kind table at tt_027, written by zantrim tables"} {
                lappend found "$kit_name $kind: first line"
            }
            set meta [dict get [zantrim::lookup::read $path] meta]
            set want [list kit $kit_name corner tt_027 device "$kind [dict get $kit devices $kind]" \
                temperature "27 C" "finger width" "[dict get $kit finger_w] um"]
            dict for {key value} $want {
                if {[dict get $meta $key] ne $value} {
                    lappend found "$kit_name $kind: $key"
                }
            }
            if {[regexp {(?:^|[\s=,"'])/[A-Za-z]} $text] || [string first $root $text] >= 0} {
                lappend found "$kit_name $kind: path"
            }
        }
    }
    set found
} -result {}

test tables-1.3 {each table holds every length and VDS, each swept over every VGS step} -body {
    set found {}
    foreach kit_name {sky130 sg13g2} {
        set kit [zantrim::kit::load $kit_name]
        set points [zantrim::tables::points $kit]
        foreach kind {nfet pfet} {
            set table [zantrim::lookup::read [file join [tables_of $kit_name] tt_027 $kind.csv]]
            if {[dict get $table lengths] != [lmap value [dict get $kit lengths] {expr {double($value)}}] ||
                    [dict get $table drains] != [lmap value [dict get $kit tables vds] {expr {double($value)}}]} {
                lappend found "$kit_name $kind: grid"
            }
            dict for {key rows} [dict get $table sweeps] {
                if {[llength $rows] != $points || [dict get [lindex $rows end] vgs] != [dict get $kit vdd]} {
                    lappend found "$kit_name $kind $key: [llength $rows] rows"
                }
            }
        }
    }
    set found
} -result {}

test tables-1.4 {the run folders hold titled decks, one thread and the kit's models, and no folder of this machine} -body {
    set found {}
    foreach kit_name {sky130 sg13g2} expected {
        {".lib pdk/libs.tech/combined/sky130.lib.spice tt" ".option wnflag=1" "option temp=27"}
        {".lib cornerMOSlv.lib mos_tt" "option temp=27"}
    } {
        set folder [file join [dict get $built $kit_name out] runs tables_tt_027]
        set deck [read_text [file join $folder deck.sp]]
        set init [read_text [file join $folder .spiceinit]]
        if {[lindex [split $deck \n] 0] ne "* $kit_name tables at tt_027, written by zantrim tables"} {
            lappend found "$kit_name: title"
        }
        foreach line $expected {
            if {$line ni [split $deck \n]} {
                lappend found "$kit_name: no '$line'"
            }
        }
        if {"set num_threads=1" ni [split $init \n]} {
            lappend found "$kit_name: threads"
        }
        foreach text [list $deck $init] {
            if {[regexp {(?:^|[\s=,"'])/[A-Za-z]} $text] || [string first $root $text] >= 0} {
                lappend found "$kit_name: path"
            }
        }
    }
    if {![string match "*osdi*psp103.osdi*" [read_text [file join [dict get $built sg13g2 out] runs tables_tt_027 .spiceinit]]]} {
        lappend found "sg13g2: no OSDI models"
    }
    set found
} -result {}

test tables-1.9 {every finger has a sense source at its gate, and an AC run follows every VGS step} -body {
    set deck [split [read_text [file join [dict get $built sg13g2 out] runs tables_tt_027 deck.sp]] \n]
    set kit [zantrim::kit::load sg13g2]
    set fingers [expr {2 * [llength [dict get $kit lengths]] * [llength [dict get $kit tables vds]]}]
    list [expr {[llength [lsearch -all -regexp $deck {^vgsense[0-9]+ g[np] gate[0-9]+ dc 0$}]] == $fingers}] \
        [lsearch -inline -regexp $deck {^ac }] [lsearch -inline -regexp $deck {^while point}]
} -result {1 {ac lin 1 1e6 1e6} {while point < 121}}

test tables-1.5 {a full build runs each process section once, with its three temperatures} -body {
    set kit [zantrim::kit::load sky130]
    set runs [lmap run [zantrim::tables::runs $kit] {list [dict get $run name] [dict get $run corners]}]
    set deck [zantrim::tables::deck $kit {ss_m40 ss_027 ss_125}]
    list $runs [lsearch -all -inline -regexp [split $deck \n] {^option temp=}]
} -result {{{tt {tt_027 tt_m40 tt_125}} {ss {ss_m40 ss_027 ss_125}} {ff {ff_m40 ff_027 ff_125}} {sf {sf_m40 sf_027 sf_125}} {fs {fs_m40 fs_027 fs_125}}} {{option temp=-40} {option temp=27} {option temp=125}}}

test tables-1.6 {one run cannot mix process sections} -body {
    zantrim::tables::deck [zantrim::kit::load sky130] {tt_027 ss_027}
} -returnCodes error -result {one run cannot take the process sections ss, tt}

test tables-1.7 {a build of one corner writes no index, so make builds every corner again} -body {
    file exists [file join [tables_of sg13g2] index.csv]
} -result 0

test tables-1.8 {the command prints one line per finished run} -body {
    lassign [zantrim tables --kit sg13g2 --corner tt_m40 --jobs 1 --out [scratch]] code output errors
    list $code $output $errors
} -result {0 {[1/1] sg13g2 tt_m40: 2 tables at tt_m40
wrote 2 tables} {}}

# single-device operating points at a VDS and gm/ID between the stored ones
set checks {}
foreach kit_name {sky130 sg13g2} vds {0.55 0.45} {
    set kit [zantrim::kit::load $kit_name]
    set pair [zantrim::tables::check_point $kit tt_027 pfet 0.5 $vds 15 [tables_of $kit_name] [file join [scratch] op]]
    dict set checks $kit_name $pair
    show "$kit_name pfet L = 0.5 um, VSD = $vds V, gm/ID = 15 S/A" {*}$pair
}

test tables-2.1 {SKY130: the table read at VSD 0.55 V and gm/ID 15 matches a single-device op and AC run within 2 %} -body {
    dict get [zantrim::tables::compare {*}[dict get $checks sky130] 0.02] failures
} -result {}

test tables-2.2 {SG13G2: the table read at VSD 0.45 V and gm/ID 15 matches a single-device op and AC run within 2 %} -body {
    dict get [zantrim::tables::compare {*}[dict get $checks sg13g2] 0.02] failures
} -result {}

test tables-2.3 {the compare fails just past its tolerance and passes just inside it} -body {
    set result {}
    foreach kit_name {sky130 sg13g2} {
        lassign [dict get $checks $kit_name] expected measured
        set largest [tcl::mathfunc::max {*}[lmap value [dict values [dict get [zantrim::tables::compare $expected $measured 1] differences]] {expr {abs($value)}}]]
        foreach tolerance [list [expr {0.99 * $largest}] [expr {1.01 * $largest}]] {
            lappend result [expr {[llength [dict get [zantrim::tables::compare $expected $measured $tolerance] failures]] > 0}]
        }
    }
    set expected {gm_id 15.0 gm_gds 100.0 id_w 1e-6 ft 1e9 vdsat 0.1}
    foreach {quantity value} {
        gm_gds 102.01 gm_gds 101.99 id_w 0.9799e-6 id_w 0.9801e-6 gm_id 15.31 gm_id 15.29
        ft 1.0201e9 ft 1.0199e9 ft 0.9799e9 ft 0.9801e9 vdsat 0.10201 vdsat 0.10199 vdsat 0.09799 vdsat 0.09801
    } {
        lappend result [llength [dict get [zantrim::tables::compare $expected [dict replace $expected $quantity $value] 0.02] failures]]
    }
    set result
} -result {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}

test tables-2.4 {the compare names the quantity and the limit} -body {
    dict get [zantrim::tables::compare {gm_id 15.0 gm_gds 100.0 id_w 1e-6} {gm_id 15.0 gm_gds 103.0 id_w 1e-6} 0.02] failures
} -result {{gm_gds is 3.00 % off the table (limit 2.00 %)}}

test tables-2.5 {a compare with a quantity missing from the op, or with nothing to compare, fails} -body {
    list [catch {zantrim::tables::compare {gm_id 15.0 ft 1e9} {gm_id 15.0} 0.02} first] $first \
        [catch {zantrim::tables::compare {vgs 0.5} {vgs 0.5} 0.02} second] $second
} -result {1 {the operating point has no ft} 1 {the table point holds no quantity to compare}}

# single-device runs between stored VDS values below 0.3 V, where gm/gds
# rises steeply with VDS and a straight line between the stored values
# overstates it by more than 5 %
set midpoints {sky130 pfet 10 0.225 8 sg13g2 pfet 8 0.1125 18}
set midpoint_checks {}
foreach {kit_name kind length vds gm_id} $midpoints {
    set kit [zantrim::kit::load $kit_name]
    set pair [zantrim::tables::check_point $kit tt_027 $kind $length $vds $gm_id [tables_of $kit_name] [file join [scratch] op]]
    dict set midpoint_checks $kit_name $pair
    show "$kit_name $kind L = $length um, VDS = $vds V, gm/ID = $gm_id S/A" {*}$pair
}

test tables-2.6 {SKY130 and SG13G2: gm/gds read between stored VDS values below 0.3 V matches a single-device op within 5 %} -body {
    set found {}
    dict for {kit_name pair} $midpoint_checks {
        lassign $pair expected measured
        set result [zantrim::tables::compare [dict create gm_gds [dict get $expected gm_gds]] $measured 0.05]
        lappend found {*}[lmap failure [dict get $result failures] {list $kit_name $failure}]
    }
    set found
} -result {}

test tables-2.7 {the 5 % compare of gm/gds fails just past 5 % on either side and passes just inside} -body {
    set result {}
    dict for {kit_name pair} $midpoint_checks {
        set expected [dict create gm_gds [dict get [lindex $pair 0] gm_gds]]
        foreach factor {1.0501 1.0499 0.9499 0.9501} {
            set measured [dict create gm_gds [expr {$factor * [dict get $expected gm_gds]}]]
            lappend result [llength [dict get [zantrim::tables::compare $expected $measured 0.05] failures]]
        }
    }
    set result
} -result {1 0 1 0 1 0 1 0}

# SG13G2 fingers (design review R3): an 8-finger current more than 5 %
# off the table's
proc finger_miss {kind ratio} {
    if {abs($ratio - 1) > 0.05} {
        return "$kind: ratio $ratio"
    }
    return ""
}

test tables-3.1 {SG13G2: 8 fingers carry 8 times the table's ID/W x finger width within 5 %} -body {
    set kit [zantrim::kit::load sg13g2]
    set table_path [tables_of sg13g2]
    set found {}
    foreach kind {nfet pfet} {
        set table [zantrim::lookup::table sg13g2 tt_027 $kind $table_path]
        set vgs [zantrim::lookup::value $table vgs 0.5 0.45 15]
        set predicted [expr {8 * [zantrim::lookup::value $table id_w 0.5 0.45 15] * [dict get $kit finger_w]}]
        set op [zantrim::tables::device_op $kit tt_027 $kind 0.5 $vgs 0.45 8 [file join [scratch] op]]
        set ratio [expr {[dict get $op id] / $predicted}]
        puts [format "sg13g2 %s, 8 fingers of 2 um, L = 0.5 um at VGS %.4f V: %.4g A against %.4g A from the table (ratio %.4f)" \
            $kind $vgs [dict get $op id] $predicted $ratio]
        set miss [finger_miss $kind $ratio]
        if {$miss ne ""} {
            lappend found $miss
        }
    }
    set found
} -result {}

test tables-3.3 {the finger comparison fails just past 5 % on either side and passes just inside} -body {
    lmap ratio {1.0499 1.0501 0.9501 0.9499} {expr {[finger_miss pfet $ratio] ne ""}}
} -result {0 1 0 1}

test tables-3.2 {SG13G2: one 40 um PMOS finger carries far less than 20 fingers of 2 um} -body {
    set kit [zantrim::kit::load sg13g2]
    set table [zantrim::lookup::table sg13g2 tt_027 pfet [tables_of sg13g2]]
    set vgs [zantrim::lookup::value $table vgs 0.5 0.45 15]
    set predicted [expr {20 * [zantrim::lookup::value $table id_w 0.5 0.45 15] * [dict get $kit finger_w]}]
    dict set kit tables instance {w=@W@u l=@L@u ng=1}
    set op [zantrim::tables::device_op $kit tt_027 pfet 0.5 $vgs 0.45 20 [file join [scratch] op]]
    expr {[dict get $op id] / $predicted < 0.5}
} -result 1

# Stored table rows (L = 0.5 um, VDS = 0.4 V) and the single-finger run
# at each, with its noise and AC analyses; each run once
set stored_runs {}
proc stored_point {kit_name kind vgs} {
    global stored_runs
    set key [list $kit_name $kind $vgs]
    if {![dict exists $stored_runs $key]} {
        set kit [zantrim::kit::load $kit_name]
        set table [zantrim::lookup::read [file join [tables_of $kit_name] tt_027 $kind.csv]]
        set row [lsearch -inline -exact -index 5 [dict get $table sweeps {0.5 0.4}] $vgs]
        if {$row eq ""} {
            error "$kit_name $kind table has no row at VGS = $vgs V"
        }
        set gm [expr {[dict get $row gm_id] * [dict get $row id_w] * [dict get $kit finger_w]}]
        set op [zantrim::tables::device_op $kit tt_027 $kind 0.5 $vgs 0.4 1 [file join [scratch] op] 1]
        dict set stored_runs $key [dict create row $row gm $gm op $op]
    }
    return [dict get $stored_runs $key]
}

# noise columns against a noise analysis of one finger at a stored point
proc noise_check {kit_name vgs} {
    set point [stored_point $kit_name pfet $vgs]
    set row [dict get $point row]
    set gm [dict get $point gm]
    return [list $gm [expr {$gm * [dict get $row vn_thermal]}] [expr {$gm * [dict get $row vn_flicker]}] [dict get $point op]]
}

test tables-4.1 {SKY130: the noise columns give the drain current noise of a noise analysis within 3 %} -body {
    set found {}
    foreach vgs {0.75 1.2} {
        lassign [noise_check sky130 $vgs] gm thermal flicker op
        set ratio [expr {[dict get $op noise] / hypot($thermal, $flicker)}]
        puts [format "sky130 pfet L = 0.5 um, VSD = 0.4 V, VSG = %s V: noise analysis %.4g A/rtHz, table %.4g A/rtHz (ratio %.4f)" \
            $vgs [dict get $op noise] [expr {hypot($thermal, $flicker)}] $ratio]
        if {$ratio < 1 || $ratio > 1.03} {
            lappend found "$vgs: ratio $ratio"
        }
    }
    set found
} -result {}

# The flicker part falls by 10^ef over the decade, so the two
# frequencies split the analysis into its white and flicker parts.
test tables-4.2 {SG13G2: sid and sfl give the thermal and flicker parts of a noise analysis within 3 %} -body {
    set found {}
    foreach vgs {0.5 0.9} {
        lassign [noise_check sg13g2 $vgs] gm thermal flicker op
        set low [expr {[dict get $op noise] ** 2}]
        set high [expr {[dict get $op noise_decade] ** 2}]
        set analysis_flicker [expr {sqrt(($low - $high) / (1 - 10.0 ** -[dict get $op ef]))}]
        set analysis_thermal [expr {sqrt($low - $analysis_flicker ** 2)}]
        puts [format "sg13g2 pfet L = 0.5 um, VSD = 0.4 V, VSG = %s V: thermal %.4g A/rtHz (table %.4g), flicker %.4g A/rtHz (table %.4g)" \
            $vgs $analysis_thermal $thermal $analysis_flicker $flicker]
        foreach part {thermal flicker} {
            set ratio [expr "\$analysis_$part / \$$part"]
            if {abs($ratio - 1) > 0.03} {
                lappend found "$vgs $part: ratio $ratio"
            }
        }
    }
    set found
} -result {}

# At VSG 0.75 V the thermal part is the larger, at 1.2 V the flicker part.
test tables-4.3 {SKY130: the thermal and the flicker column each match their source in the noise analysis within 2 %} -body {
    set found {}
    foreach vgs {0.75 1.2} {
        lassign [noise_check sky130 $vgs] gm thermal flicker op
        puts [format "sky130 pfet L = 0.5 um, VSD = 0.4 V, VSG = %s V: channel thermal %.4g A/rtHz (table %.4g), flicker %.4g A/rtHz (table %.4g)" \
            $vgs [dict get $op thermal] $thermal [dict get $op flicker] $flicker]
        set result [zantrim::tables::compare [dict create thermal $thermal flicker $flicker] $op 0.02]
        lappend found {*}[lmap failure [dict get $result failures] {list $vgs $failure}]
    }
    set found
} -result {}

test tables-4.4 {SKY130: the per-source compare fails with the two columns swapped} -body {
    lassign [noise_check sky130 1.2] gm thermal flicker op
    llength [dict get [zantrim::tables::compare [dict create thermal $flicker flicker $thermal] $op 0.02] failures]
} -result 2

# fT and VDSAT at stored points against single-finger runs, fT from the
# run's own gm and its AC-measured Cgg
set transit_points {
    sky130 nfet 0.8 sky130 pfet 0.75 sky130 pfet 1.2
    sg13g2 nfet 0.6 sg13g2 pfet 0.5 sg13g2 pfet 0.9
}

proc transit_check {kit_name kind vgs {factor 1}} {
    set point [stored_point $kit_name $kind $vgs]
    set row [dict get $point row]
    set op [dict get $point op]
    set measured [dict create \
        ft [expr {[dict get $op gm] / (2 * acos(-1) * $factor * [dict get $op cgg])}] \
        vdsat [expr {abs([dict get $op vdsat])}]]
    return [list [dict create ft [dict get $row ft] vdsat [dict get $row vdsat]] $measured $op]
}

test tables-4.5 {fT matches gm / (2 pi Cgg) of a single-finger op and AC run, and VDSAT the op, within 2 %} -body {
    set found {}
    foreach {kit_name kind vgs} $transit_points {
        lassign [transit_check $kit_name $kind $vgs] expected measured op
        puts [format "%s %s L = 0.5 um, VDS = 0.4 V, VGS = %s V: fT table %.4g Hz, op %.4g Hz (Cgg from AC %.4g F, model's cgg %.4g F), VDSAT table %.4f V, op %.4f V" \
            $kit_name $kind $vgs [dict get $expected ft] [dict get $measured ft] [dict get $op cgg] [dict get $op cgg_model] \
            [dict get $expected vdsat] [dict get $measured vdsat]]
        lappend found {*}[lmap failure [dict get [zantrim::tables::compare $expected $measured 0.02] failures] {list $kit_name $kind $vgs $failure}]
    }
    set found
} -result {}

test tables-4.6 {with twice the measured Cgg the compare fails on fT alone} -body {
    set found {}
    foreach {kit_name kind vgs} $transit_points {
        lassign [transit_check $kit_name $kind $vgs 2] expected measured
        lappend found [lmap failure [dict get [zantrim::tables::compare $expected $measured 0.02] failures] {lindex $failure 0}]
    }
    set found
} -result {ft ft ft ft ft ft}

# lookup on small tables whose columns are linear in L, VDS and gm/ID,
# but for ln(gm/gds), which is linear in VDS (tests/cases/tables/cases.tcl)
set linear [zantrim::lookup::read [file join $cases linear.csv]]
set reversed [zantrim::lookup::read [file join $cases reversed.csv]]

proc looked_up {table length vds gm_id} {
    lmap column {gm_gds id_w vgs} {format %.6g [zantrim::lookup::value $table $column $length $vds $gm_id]}
}

test tables-5.1 {a point between the stored ones reads the linear values, and gm/gds log-linear in VDS} -body {
    looked_up $linear 0.75 0.4 12.5
} -result {61.5183 4.95e-06 0.55}

test tables-5.2 {a table with L, VDS and VGS in descending order reads the same} -body {
    set differ {}
    foreach point {{0.75 0.4 12.5} {1.5 0.8 20} {1 0.6 15} {2 1.0 6} {0.5 0.2 24} {1.9 0.25 7.5}} {
        if {[looked_up $linear {*}$point] ne [looked_up $reversed {*}$point]} {
            lappend differ $point
        }
    }
    set differ
} -result {}

test tables-5.3 {L and VDS each between the right neighbours, and on a stored point} -body {
    list [looked_up $reversed 1.5 0.8 20] [looked_up $reversed 1 0.6 20] [zantrim::lookup::bracket {0.5 1.0 2.0} 1.5 L um $linear]
} -result {{186.676 8.4e-06 0.4} {112 6.8e-06 0.4} {1.0 2.0 0.5}}

test tables-5.4 {a gm/ID reached twice is read at the higher VGS} -body {
    looked_up $linear 1 0.6 23
} -result {118 7.1e-06 0.325}

test tables-5.5 {a dip in gm/ID is read at the highest VGS that reaches it} -body {
    set rows {}
    foreach vgs {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8} gm_id {30 25 18 17 17.5 16 12 8} {
        lappend rows [dict create vgs $vgs gm_id $gm_id]
    }
    set table [dict create path dip curves [dict create {1.0 0.5} [zantrim::lookup::curve $rows]]]
    lmap gm_id {17.2 17.75 8 30} {format %.4g [zantrim::lookup::along $table 1.0 0.5 vgs $gm_id]}
} -result {0.52 0.325 0.8 0.1}

test tables-5.6 {L just below and just above the table fails} -body {
    list [catch {zantrim::lookup::value $linear gm_gds 0.499 0.6 15} first] $first \
        [catch {zantrim::lookup::value $reversed gm_gds 2.001 0.6 15} second] $second
} -result {1 {L = 0.499 um is outside table tests/cases/tables/linear.csv (0.5 to 2.0 um)} 1 {L = 2.001 um is outside table tests/cases/tables/reversed.csv (0.5 to 2.0 um)}}

test tables-5.7 {VDS just below and just above the table fails} -body {
    list [catch {zantrim::lookup::value $reversed gm_gds 1 0.199 15} first] $first \
        [catch {zantrim::lookup::value $linear gm_gds 1 1.001 15} second] $second
} -result {1 {VDS = 0.199 V is outside table tests/cases/tables/reversed.csv (0.2 to 1.0 V)} 1 {VDS = 1.001 V is outside table tests/cases/tables/linear.csv (0.2 to 1.0 V)}}

test tables-5.8 {gm/ID above the peak or below the top of the sweep fails} -body {
    list [catch {zantrim::lookup::value $linear gm_gds 1 0.6 24.5} first] $first \
        [catch {zantrim::lookup::value $linear gm_gds 1 0.6 5.9} second] $second
} -result {1 {gm/ID = 24.5 S/A is outside table tests/cases/tables/linear.csv at L = 1.0 um, VDS = 0.6 V (6 to 24 S/A)} 1 {gm/ID = 5.9 S/A is outside table tests/cases/tables/linear.csv at L = 1.0 um, VDS = 0.6 V (6 to 24 S/A)}}

test tables-5.9 {an unknown column fails} -body {
    zantrim::lookup::value $linear gain 1 0.6 15
} -returnCodes error -result {table tests/cases/tables/linear.csv has no column gain}

# Points (0, 0), (1, 1), (2, 1), (3, 1). The slopes are 1 at the first
# point (its secant), 0 at the second (the secants 1 and 0 differ in
# sign) and 0 at the third, so the cubic gives 0.625 at 0.5 and stays 1
# on the flat stretch, where a cubic through all four would overshoot.
test tables-5.10 {the monotone cubic follows the hand calculation and holds a flat stretch flat} -body {
    lmap x {0.5 1.5 2.5 3} {format %.6g [zantrim::lookup::monotone {0 1 2 3} {0 1 1 1} $x]}
} -result {0.625 1 1 1}

test tables-5.11 {the monotone cubic is exact on a straight line, with two to four points} -body {
    list [zantrim::lookup::monotone {0 1} {1 3} 0.25] [zantrim::lookup::monotone {0 1 3} {1 3 7} 2.0] \
        [zantrim::lookup::monotone {0 1 2 4} {1 3 5 9} 1.5]
} -result {1.5 5.0 4.0}

# Points (0, 0), (1, 1), (3, 2): widths h0 = 1 and h1 = 2, secants 1 and
# 1/2. The slope at the middle point weighs the secant before it by
# 2 h1 + h0 = 5 and the one after by h1 + 2 h0 = 4, so it is
# (5 + 4) / (5 / 1 + 4 / (1/2)) = 9/13; the end slopes are 1 and 1/2.
# At t = 1/2 the Hermite weights are 1/2 on each value, 1/8 on h d of the
# left end and -1/8 on h d of the right end:
#   x = 0.5: 1/2 + 1/8 - (1/8)(9/13) = 7/13 = 0.538462
#   x = 2:   1/2 + 1 + (1/8)(2)(9/13) - (1/8)(2)(1/2) = 161/104 = 1.54808
# With the two weights swapped the middle slope is 9/14, which gives
# 0.544643 and 1.53571.
test tables-5.13 {the monotone cubic on uneven points follows the hand calculation} -body {
    lmap x {0.5 2} {format %.6g [zantrim::lookup::monotone {0 1 3} {0 1 2} $x]}
} -result {0.538462 1.54808}

test tables-5.12 {L and VDS on each edge of the table read} -body {
    list [looked_up $linear 0.5 0.2 15] [looked_up $reversed 2.0 1.0 15]
} -result {{41 4.1e-06 0.5} {284 9.5e-06 0.5}}

# A sweep read by current density or VGS. In the stand-in the density
# rises fourfold a step from 1e-9 A/um at VGS 0.1 V, so a density read
# between two rows is linear in ln(id_w): 8e-9 is halfway from 4e-9 to
# 16e-9 (VGS 0.25 V, gm/ID halfway from 20 to 12, 16 S/A), 2e-9 halfway
# from 1e-9 to 4e-9 (0.15 V, 22 S/A), and 48e-9 is ln 3 / ln 4 = 0.792481
# of the way from 16e-9 to 64e-9 (0.379248 V, 12 - 6 x 0.792481
# = 7.24511 S/A).
proc stand_in {densities} {
    set rows {}
    foreach vgs {0.1 0.2 0.3 0.4} id_w $densities gm_id {24 20 12 6} {
        lappend rows [dict create vgs $vgs id_w $id_w gm_id $gm_id]
    }
    return [dict create path stand-in columns {vgs id_w gm_id} \
        curves [dict create {1.0 0.5} [zantrim::lookup::curve $rows]]]
}

proc sampled {table key value} {
    lmap {column number} [zantrim::lookup::sample $table 1.0 0.5 $key $value] {format %.6g $number}
}

test tables-5.14 {a current density between two rows reads log-linear, one on a row reads that row} -body {
    set table [stand_in {1e-9 4e-9 16e-9 64e-9}]
    lmap density {8e-9 2e-9 48e-9 1e-9 16e-9 64e-9} {sampled $table id_w $density}
} -result {{0.25 8e-09 16} {0.15 2e-09 22} {0.379248 4.8e-08 7.24511} {0.1 1e-09 24} {0.3 1.6e-08 12} {0.4 6.4e-08 6}}

# In linear.csv at L 1 um and VDS 0.6 V the density is (gm/ID + 48)
# x 1e-7 A/um, so VGS 0.45 V, halfway from 0.4 V (gm/ID 20) to 0.5 V
# (15), gives gm/ID 17.5 and sqrt(68 x 63) x 1e-7 = 6.54523e-6 A/um.
test tables-5.15 {a VGS between two rows reads linear, and the two ends read their rows} -body {
    set read {}
    foreach vgs {0.45 0.2 0.7} {
        set point [zantrim::lookup::sample $linear 1.0 0.6 vgs $vgs]
        lappend read [lmap column {vgs gm_id id_w vdsat} {format %.6g [dict get $point $column]}]
    }
    set read
} -result {{0.45 17.5 6.54523e-06 0.11} {0.2 22 7e-06 0.11} {0.7 6 5.4e-06 0.11}}

test tables-5.16 {a current density just below or just above the sweep fails} -body {
    set table [stand_in {1e-9 4e-9 16e-9 64e-9}]
    list [catch {sampled $table id_w 0.99e-9} low] $low [catch {sampled $table id_w 64.1e-9} high] $high
} -result {1 {id_w = 9.9e-10 is outside table stand-in at L = 1.0 um, VDS = 0.5 V (1e-09 to 6.4e-08)} 1 {id_w = 6.41e-08 is outside table stand-in at L = 1.0 um, VDS = 0.5 V (1e-09 to 6.4e-08)}}

test tables-5.17 {a sweep whose density dips or stays flat is read by no density, even where it rises} -body {
    set read {}
    foreach densities {{1e-9 4e-9 3e-9 64e-9} {1e-9 4e-9 4e-9 64e-9}} {
        foreach density {3.5e-9 2e-9 32e-9} {
            lappend read [catch {sampled [stand_in $densities] id_w $density} message] $message
        }
    }
    lsort -unique $read
} -result {1 {id_w does not rise with VGS in table stand-in at L = 1.0 um, VDS = 0.5 V, so no point is read by it}}

# the lookups by density rely on this
test tables-5.18 {every sweep of the SKY130 tables at the sign-off corners rises strictly in VGS and in id_w} -body {
    set falling {}
    foreach corner {tt_027 ss_125 ff_m40} {
        foreach kind {nfet pfet} {
            set table [zantrim::lookup::read [file join $root build sky130 tables $corner $kind.csv]]
            dict for {sweep curve} [dict get $table curves] {
                if {[dict get $curve rising] ne {vgs id_w}} {
                    lappend falling [list $corner $kind $sweep]
                }
            }
        }
    }
    list [llength $falling] [lrange $falling 0 4]
} -result {0 {}}

# the midpoint study's own reading and report (make midpoints)
source [file join $root tests midpoints.tcl]

proc study_point {kind error} {
    set reference {gm_gds 10.0 id_w 1e-6 vgs 0.5 ft 1e9 vdsat 0.1 vn_thermal 1e-8 vn_flicker 1e-8 gm_id 10.0}
    set lookup [dict map {column value} $reference {expr {$value * (1 + $error)}}]
    dict set point finger [list $kind 1 0.125]
    dict set point target 10
    dict set point reference $reference
    dict set point lookup $lookup
    dict set point error [dict map {column value} $lookup {expr {$error}}]
    return $point
}

test tables-8.1 {the study names the worst point and counts those over 5 %, in either order} -body {
    set kit [zantrim::kit::load sky130]
    set result {}
    foreach order {{-0.0501 0.03} {0.03 -0.0501}} {
        set judged [lmap error $order {study_point [expr {$error < 0 ? "pfet" : "nfet"}] $error}]
        lassign [midpoints::report $kit $judged {} {}] text count
        lappend result $count [regexp {gm_gds +1 over 5 %, worst pfet L 1, VDS 0.125, gm/ID 10: lookup 9.499, reference 10 \(-5.0 %\)} $text] \
            [regexp {worst within 5 %: nfet L 1, VDS 0.125, gm/ID 10: lookup 10.3, reference 10 \(\+3.0 %\)} $text]
    }
    lassign [midpoints::report $kit [list [study_point nfet 0.0499] [study_point pfet -0.0499]] {} {}] text count
    lappend result $count
} -result {7 1 1 7 1 1 0}

test tables-8.2 {the study fails with no point to judge} -body {
    midpoints::report [zantrim::kit::load sky130] {} {} {}
} -returnCodes error -result {sky130: no point could be judged}

# A sweep whose gm/ID (gm over id) is 20, 16, 18, 12 at VGS 0.1 to 0.4 V
# and whose gm/gds is 40, 32, 36, 24. 17 S/A lies between 0.4 and 0.3 V
# (12 and 18) and again between 0.3 and 0.2 V. The first pair from the
# top gives VGS = 0.4 - 5/6 x 0.1 V and gm/gds = 24 + 5/6 x 12 = 34.
test tables-8.3 {the study reads a sweep at the highest VGS that reaches the gm/ID, and misses one out of range} -body {
    set kit [zantrim::kit::load sky130]
    set sweep {id {1e-6 1e-6 1e-6 1e-6} gm {20e-6 16e-6 18e-6 12e-6} gds {0.5e-6 0.5e-6 0.5e-6 0.5e-6}}
    set reading [midpoints::read_at $kit {0.1 0.2 0.3 0.4} $sweep 17]
    list [lmap column {vgs gm_gds id_w} {format %.6g [dict get $reading $column]}] \
        [midpoints::read_at $kit {0.1 0.2 0.3 0.4} $sweep 21] [midpoints::drains $kit]
} -result {{0.316667 34 5e-07} {} {0.1125 0.1375 0.1625 0.1875 0.225 0.275 0.325 0.375 0.45 0.55 0.65 0.75 0.85 0.95 1.1 1.32}}

# errors
test tables-6.1 {tables of an unknown kit fail with one line} -body {
    zantrim tables --kit nokit
} -result {1 {} {zantrim: unknown kit 'nokit' (known: sg13g2, sky130)}}

test tables-6.2 {a missing PDK_ROOT fails and leaves no table} -body {
    set out [scratch]
    with_env PDK_ROOT {} {
        set failed [catch {zantrim::tables::build sg13g2 -corner tt_027 -out $out -report {lappend ::progress}} message]
    }
    list $failed $message [glob -nocomplain -directory $out *]
} -result {1 {PDK_ROOT is not set} {}}

test tables-6.3 {a garbled table fails and names the line} -body {
    zantrim::lookup::read [table_variant garbled.csv "\n1,0.2,0.3,6e-06,24,60," "\n1,0.2,0.3,6e-06,24,6O,"]
} -returnCodes error -result {table tt_027/garbled.csv, line 27: '6O' is not a number}

test tables-6.4 {a table with a missing column fails} -body {
    zantrim::lookup::read [table_variant no_column.csv ,vn_thermal,vn_flicker ,vn_thermal]
} -returnCodes error -result {table tt_027/no_column.csv has no column vn_flicker}

test tables-6.5 {a failing ngspice run fails, names its log and removes the corner's old tables} -body {
    set out [scratch]
    file mkdir [file join $out tables tt_027]
    write_text [file join $out tables tt_027 nfet.csv] "# an earlier table\n"
    lassign [fake_build $out "" "" 3] message progress left
    list $message $progress $left
} -result {{tables of sg13g2 failed in 1 of 1 runs (tt_027)} {{[1/1] sg13g2 tt_027 failed: ngspice exited with 3 (log run.log)}} {}}

set real_log [read_text [file join [dict get $built sg13g2 out] runs tables_tt_027 run.log]]

test tables-6.6 {a run that stops halfway, at the end of a line, leaves no table} -body {
    set half [string last \n $real_log [expr {[string length $real_log] / 2}]]
    lassign [fake_build [scratch] [string range $real_log 0 $half] "" 0] message progress left
    list $message [regexp {failed: the run did not finish \(log .*run.log\)$} [lindex $progress 0]] $left
} -result {{tables of sg13g2 failed in 1 of 1 runs (tt_027)} 1 {}}

test tables-6.20 {a run that stops inside a number leaves no table} -body {
    set cut [string first E $real_log [expr {[string length $real_log] / 2}]]
    lassign [fake_build [scratch] [string range $real_log 0 $cut] "" 0] message progress left
    list $message [regexp {failed: line [0-9]+: '[0-9.]+E' is not a number} [lindex $progress 0]] $left
} -result {{tables of sg13g2 failed in 1 of 1 runs (tt_027)} 1 {}}

test tables-6.7 {a killed run leaves no table} -body {
    lassign [fake_build [scratch] $real_log "" kill] message progress left
    list [regexp {failed: ngspice was killed by SIGKILL} [lindex $progress 0]] $left
} -result {1 {}}

test tables-6.8 {an ngspice error among the messages fails the run} -body {
    lassign [fake_build [scratch] $real_log "Error: unknown model sg13_lv_nmos\n" 0] message progress left
    list [regexp {failed: ngspice: Error: unknown model sg13_lv_nmos \(log } [lindex $progress 0]] $left
} -result {1 {}}

test tables-6.9 {a number that does not read fails the run} -body {
    set broken [regsub {(\nop tt_027 nfet 1 1 gm \S+ )\S+} $real_log {\11.2.3}]
    lassign [fake_build [scratch] $broken "" 0] message progress left
    list [regexp {failed: line [0-9]+: '1.2.3' is not a number} [lindex $progress 0]] $left
} -result {1 {}}

test tables-6.19 {a run without the last Cgg point of one finger fails} -body {
    set broken [regsub {\ncgg tt_027 nfet 1 1 120 [^\n]*} $real_log {}]
    lassign [fake_build [scratch] $broken "" 0] message progress left
    list [regexp {failed: cgg of xnfet_1_1 at tt_027 is missing or does not have 121 points} [lindex $progress 0]] $left
} -result {1 {}}

test tables-6.10 {the full log of the stand-in passes, so the failures above come from their faults} -body {
    lassign [fake_build [scratch] $real_log "" 0] message progress left
    list $message [llength $left]
} -result {{} 2}

test tables-6.11 {no ngspice on PATH fails} -body {
    with_env PATH [scratch] {
        catch {zantrim::tables::build sg13g2 -corner tt_027 -out [scratch]} message
    }
    set message
} -result {ngspice is not on PATH}

test tables-6.12 {an unknown corner and a bad job count fail} -body {
    list [catch {zantrim::tables::build sg13g2 -corner slow -out [scratch]} first] $first \
        [catch {zantrim::tables::build sg13g2 -jobs 0 -out [scratch]} second] $second
} -result {1 {kit sg13g2 has no corner 'slow' (known: tt_027, ss_m40, ss_027, ss_125, ff_m40, ff_027, ff_125, sf_m40, sf_027, sf_125, fs_m40, fs_027, fs_125, tt_m40, tt_125)} 1 {--jobs must be a positive whole number, not '0'}}

test tables-6.13 {the command fails with one line on an unknown corner and writes nothing} -body {
    set out [scratch]
    lassign [zantrim tables --kit sg13g2 --corner nocorner --jobs 1 --out $out] code output errors
    list $code $output $errors [glob -nocomplain -directory $out *]
} -result {1 {} {zantrim: kit sg13g2 has no corner 'nocorner' (known: tt_027, ss_m40, ss_027, ss_125, ff_m40, ff_027, ff_125, sf_m40, sf_027, sf_125, fs_m40, fs_027, fs_125, tt_m40, tt_125)} {}}

test tables-6.14 {a missing table fails} -body {
    zantrim::lookup::read [file join [scratch] tt_027 nfet.csv]
} -returnCodes error -match glob -result {table */tt_027/nfet.csv does not exist}

test tables-6.15 {a table without its corner line or its line of column names fails} -body {
    list [catch {zantrim::lookup::read [table_variant no_corner.csv "# corner: tt_027\n" ""]} first] $first \
        [catch {zantrim::lookup::read [table_variant no_names.csv "l,vds,vgs,id_w,gm_id,gm_gds,ft,vdsat,vn_thermal,vn_flicker\n" ""]} second] $second
} -result {1 {table tt_027/no_corner.csv has no 'corner' line} 1 {table tt_027/no_names.csv, line 7: numbers before the line of column names}}

test tables-6.16 {a row with a field too many or too few fails} -body {
    list [catch {zantrim::lookup::read [table_variant long.csv "\n0.5,0.6,0.4," "\n0.5,0.6,0.4,0,"]} first] $first \
        [catch {zantrim::lookup::read [table_variant short.csv "\n0.5,0.6,0.4," "\n0.5,0.6,"]} second] $second
} -result {1 {table tt_027/long.csv, line 16: 11 fields, not 10} 1 {table tt_027/short.csv, line 16: 9 fields, not 10}}

test tables-6.21 {a row with a field too many, read as the sizer reads a corner, names the table with its corner folder and the line first} -body {
    set folder [scratch]
    file mkdir [file join $folder tt_027]
    set text [read_text [file join $cases linear.csv]]
    write_text [file join $folder tt_027 pfet.csv] [string map [list "\n0.5,0.6,0.4," "\n0.5,0.6,0.4,0,"] $text]
    list [catch {zantrim::lookup::table sky130 tt_027 pfet $folder} message] $message \
        [zantrim::lookup::shown [file join $root build sky130 tables tt_027 pfet.csv]]
} -result {1 {table tt_027/pfet.csv, line 16: 11 fields, not 10} build/sky130/tables/tt_027/pfet.csv}

test tables-6.17 {a table without the sweep at one length and VDS fails} -body {
    set text [read_text [file join $cases linear.csv]]
    set kept [lsearch -all -inline -not -glob [split $text \n] {1,0.6,*}]
    zantrim::lookup::read [write_text [file join [corner_folder] incomplete.csv] [join $kept \n]]
} -returnCodes error -result {table tt_027/incomplete.csv has no sweep at L = 1.0 um, VDS = 0.6 V}

test tables-6.18 {a table with no rows, and an empty file, fail} -body {
    set text [read_text [file join $cases linear.csv]]
    set header [lsearch -all -inline -not -regexp [split $text \n] {^[0-9]}]
    list [catch {zantrim::lookup::read [write_text [file join [corner_folder] no_rows.csv] [join $header \n]]} first] $first \
        [catch {zantrim::lookup::read [write_text [file join [corner_folder] empty.csv] ""]} second] $second
} -result {1 {table tt_027/no_rows.csv holds no rows} 1 {table tt_027/empty.csv is empty}}

file delete -force {*}$scratch_folders
cleanupTests
