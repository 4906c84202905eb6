# zantrim write: the five views, repeatable output, and failures that write nothing;
# also the run folders of check and predict

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set cases [file join $root tests cases]
source [file join $root tests variants.tcl]
set views {ota.sch ota.sym ota.spice bench/ac.sp bench/op.sp}
set scratch_folders {}

proc scratch {} {
    global scratch_folders
    set path [zantrim::writer::scratch_folder]
    lappend scratch_folders $path
    return $path
}

interp alias {} read_text {} zantrim::writer::read_file

# Run bin/zantrim with the given environment; returns the exit code,
# stdout and stderr
proc zantrim {environment args} {
    global root
    set errors [file join [scratch] stderr]
    set saved {}
    foreach name [dict keys $environment] {
        dict set saved $name [array get ::env $name]
    }
    array set ::env $environment
    set code [catch {
        exec [info nameofexecutable] [file join $root bin zantrim] {*}$args 2> $errors
    } output]
    dict for {name value} $saved {
        unset ::env($name)
        array set ::env $value
    }
    return [list $code [string trim $output] [string trim [read_text $errors]]]
}

# every view from an empty HOME
set home [scratch]
set first [file join [scratch] sky130]
set run [zantrim [list HOME $home] write --kit sky130 --out $first]

test write-1.1 {write succeeds with an empty HOME} -body {
    lindex $run 0
} -result 0

test write-1.2 {write produces the five views} -body {
    set present {}
    foreach view $views {
        lappend present [file isfile [file join $first $view]]
    }
    set present
} -result {1 1 1 1 1}

test write-1.3 {HOME stays empty} -body {
    lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $home * .*] {^\.\.?$}
} -result {}

test write-1.4 {a second run gives byte-identical views} -body {
    set second [file join [scratch] sky130]
    zantrim [list HOME [scratch]] write --kit sky130 --out $second
    set differ {}
    foreach view $views {
        if {[read_text [file join $first $view]] ne [read_text [file join $second $view]]} {
            lappend differ $view
        }
    }
    set differ
} -result {}

test write-1.5 {each view names its generator at the top} -body {
    set source designs/sky130/ota.sizes.tcl
    set missing {}
    foreach view $views {
        set lines [split [read_text [file join $first $view]] \n]
        switch -glob -- $view {
            *.sch - *.sym {
                set ok [expr {[string match "v \{xschem version=*" [lindex $lines 0]]
                    && [lindex $lines 1] eq "* ota, written by zantrim write from $source"}]
            }
            *.spice {
                set ok [expr {[lindex $lines 0] eq "* ota, written by zantrim write from $source"}]
            }
            bench/* {
                set bench [file rootname [file tail $view]]
                set ok [expr {[lindex $lines 0] eq
                    "* $bench bench of ota on sky130, written by zantrim write from templates/$bench.sp and $source"}]
            }
        }
        if {!$ok} {
            lappend missing $view
        }
    }
    set missing
} -result {}

test write-1.6 {no view holds a path of this machine} -body {
    set found {}
    set machine [list $first $home $root]
    if {[info exists ::env(PDK_ROOT)]} {
        lappend machine $::env(PDK_ROOT)
    }
    foreach view $views {
        set text [read_text [file join $first $view]]
        foreach path $machine {
            if {[string first $path $text] >= 0} {
                lappend found "$view: $path"
            }
        }
        if {[regexp {(?:^|[\s=\{"'])/[A-Za-z]} $text match]} {
            lappend found "$view: $match"
        }
    }
    set found
} -result {}

test write-1.7 {the default sizes and an explicit --sizes agree} -body {
    set explicit [file join [scratch] sky130]
    zantrim [list HOME [scratch]] write --kit sky130 \
        --sizes [file join $root designs sky130 ota.sizes.tcl] --out $explicit
    expr {[read_text [file join $first ota.spice]] eq [read_text [file join $explicit ota.spice]]}
} -result 1

# failures
test write-2.1 {an unknown kit fails with one line and writes nothing} -body {
    set out [file join [scratch] nokit]
    lassign [zantrim [list HOME [scratch]] write --kit nokit --out $out] code output errors
    list $code [llength [split $errors \n]] [string match "zantrim: unknown kit 'nokit'*" $errors] \
        [file exists $out]
} -result {1 1 1 0}

test write-2.2 {a garbled sizes file fails and writes nothing} -body {
    set out [file join [scratch] sky130]
    lassign [zantrim [list HOME [scratch]] write --kit sky130 \
        --sizes [sizes_garbled] --out $out] code output errors
    list $code [string match "zantrim: sizes file *sizes_garbled.tcl is not a Tcl dict" $errors] \
        [file exists $out]
} -result {1 1 0}

test write-2.3 {a kit library without the symbols fails after xschem and writes nothing} -body {
    set pdk [scratch]
    set rc [file join $pdk sky130A libs.tech xschem xschemrc]
    file mkdir [file dirname $rc]
    set channel [open $rc w]
    puts $channel "set XSCHEM_LIBRARY_PATH {}"
    close $channel
    set out [file join [scratch] sky130]
    lassign [zantrim [list HOME [scratch] PDK_ROOT $pdk] write --kit sky130 --out $out] code output errors
    list $code [string match "zantrim: symbol sky130_fd_pr/*.sym is not in the kit's xschem library" $errors] \
        [file exists $out]
} -result {1 1 0}

test write-2.4 {a failed run leaves earlier views untouched} -body {
    set out [file join [scratch] sky130]
    zantrim [list HOME [scratch]] write --kit sky130 --out $out
    set before [read_text [file join $out ota.spice]]
    lassign [zantrim [list HOME [scratch]] write --kit sky130 \
        --sizes [sizes_no_device] --out $out] code
    list $code [expr {[read_text [file join $out ota.spice]] eq $before}]
} -result {1 1}

test write-2.5 {an unknown option fails with one line} -body {
    lassign [zantrim {} write --kit sky130 --corner tt] code output errors
    list $code $errors
} -result {1 {zantrim: unknown option '--corner'}}

# bad outputs: each fails with exit 1 before anything is written

# every path below folder, relative to it, with a / after each folder
proc tree {folder} {
    set paths {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        set name [file tail $path]
        if {$name in {. ..}} continue
        if {[file isdirectory $path]} {
            lappend paths $name/
            foreach below [tree $path] {
                lappend paths $name/$below
            }
        } else {
            lappend paths $name
        }
    }
    return [lsort $paths]
}

test write-3.1 {a folder in place of ota.spice fails and writes nothing} -body {
    set out [scratch]
    file mkdir [file join $out ota.spice]
    lassign [zantrim [list HOME [scratch]] write --kit sky130 --out $out] code output errors
    list $code [string map [list $out OUT] $errors] [tree $out]
} -result {1 {zantrim: OUT/ota.spice is a folder, so ota.spice cannot be written there} ota.spice/}

test write-3.2 {a file in place of the checks folder fails and leaves no bench folder} -body {
    set out [scratch]
    close [open [file join $out checks] w]
    lassign [zantrim [list HOME [scratch]] write --kit sky130 --out $out] code output errors
    list $code [string map [list $out OUT] $errors] [tree $out] [file size [file join $out checks]]
} -result {1 {zantrim: OUT/checks is a file, not a folder} checks 0}

test write-3.3 {a file in place of the output folder, or of a folder above it, fails} -body {
    set results {}
    set folder [scratch]
    set file [file join $folder taken]
    close [open $file w]
    foreach out [list $file [file join $file sky130]] {
        lassign [zantrim [list HOME [scratch]] write --kit sky130 --out $out] code output errors
        lappend results $code [string map [list $file FILE] $errors]
    }
    lappend results [tree $folder]
} -result {1 {zantrim: FILE is a file, not a folder} 1 {zantrim: FILE is a file, not a folder} taken}

test write-3.4 {a view that would land on the sizes file it is written from fails} -body {
    set out [scratch]
    set sizes [file join $out ota.sch]
    file copy [file join $root designs sky130 ota.sizes.tcl] $sizes
    lassign [zantrim [list HOME [scratch]] write --kit sky130 --sizes $sizes --out $out] code output errors
    list $code [string map [list $out OUT] $errors] [tree $out] \
        [expr {[read_text $sizes] eq [read_text [file join $root designs sky130 ota.sizes.tcl]]}]
} -result {1 {zantrim: OUT/ota.sch is a file that the views are written from, so ota.sch cannot be written there} ota.sch 1}

# two templates of one name, or of names that differ only in case, in
# place of the bench templates
test write-3.5 {two views on one path fail before anything is written} -setup {
    set copies [scratch]
    rename zantrim::benches::templates real_templates
    proc zantrim::benches::templates {group} {
        set paths [real_templates $group]
        if {$group eq "bench"} {
            lappend paths [file join $::copies $::copy]
        }
        return $paths
    }
} -body {
    set results {}
    foreach copy {ac.sp AC.sp} {
        file copy [file join $root templates ac.sp] [file join $copies $copy]
        set out [file join [scratch] sky130]
        lappend results [catch {
            zantrim::writer::run sky130 [file join $root designs sky130 ota.sizes.tcl] $out
        } message] $message [file exists $out]
    }
    set results
} -cleanup {
    rename zantrim::benches::templates {}
    rename real_templates zantrim::benches::templates
} -result {1 {templates/ac.sp and ac.sp would both be written to bench/ac.sp} 0 1 {templates/ac.sp and AC.sp would both be written to bench/AC.sp} 0}

test write-3.6 {a kit without schematic symbols says that its views are not written yet} -body {
    set results {}
    set sizes [sizes_variant sizes_sg13g2.tcl "\nkit sky130\n" "\nkit sg13g2\n"]
    foreach arguments [list {} [list --sizes $sizes]] {
        set out [file join [scratch] sg13g2]
        lassign [zantrim [list HOME [scratch]] write --kit sg13g2 {*}$arguments --out $out] code output errors
        lappend results $code $errors [file exists $out]
    }
    set results
} -result [lrepeat 2 1 {zantrim: the sg13g2 views are not written yet: kits/sg13g2.tcl gives no xschemrc, sim_transistor, symbols, devices or passives} 0]

test write-3.7 {a run folder that is a file fails with one line and makes nothing} -body {
    set folder [scratch]
    set file [file join $folder runs]
    close [open $file w]
    set results {}
    foreach arguments {{check noise} {check cm-step} predict} {
        foreach runs [list $file [file join $file tt]] {
            lassign [zantrim [list HOME [scratch]] {*}$arguments --kit sky130 --runs $runs] code output errors
            lappend results $code [string map [list $file FILE] $errors]
        }
    }
    lappend results [tree $folder] [file size $file]
} -result [list {*}[lrepeat 3 1 {zantrim: --runs FILE is a file, not a folder} \
    1 {zantrim: --runs FILE/tt: FILE is a file, not a folder}] runs 0]

test write-3.9 {size and tables with an output below a file fail with one line and make nothing} -body {
    set folder [scratch]
    set file [file join $folder taken]
    close [open $file w]
    set results {}
    foreach arguments [list \
            [list size --out [file join $file ota.sizes.tcl]] \
            [list size --predicted [file join $file sub predicted.csv]] \
            [list tables --out $file]] {
        lassign [zantrim [list HOME [scratch]] {*}$arguments --kit sky130] code output errors
        lappend results $code [string map [list $file FILE] $errors]
    }
    lappend results [tree $folder] [file size $file]
} -result [list 1 {zantrim: --out FILE/ota.sizes.tcl: FILE is a file, not a folder} \
    1 {zantrim: --predicted FILE/sub/predicted.csv: FILE is a file, not a folder} \
    1 {zantrim: --out FILE is a file, not a folder} taken 0]

test write-3.8 {a second write into the folder of earlier views succeeds} -body {
    set out [file join [scratch] sky130]
    set codes {}
    foreach run {1 2} {
        lappend codes [lindex [zantrim [list HOME [scratch]] write --kit sky130 --out $out] 0]
    }
    list $codes [expr {[tree $out] eq [tree $first]}]
} -result {{0 0} 1}

file delete -force {*}$scratch_folders
remove_variants
cleanupTests
