# bin/zantrim: help on stdout with exit 0, usage on stderr with exit 1

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set output_folder [zantrim::writer::scratch_folder]

# Run bin/zantrim; returns the exit code, stdout and stderr
proc zantrim {args} {
    global root output_folder
    set output [file join $output_folder stdout]
    set errors [file join $output_folder stderr]
    set code [catch {
        exec [info nameofexecutable] [file join $root bin zantrim] {*}$args > $output 2> $errors
    }]
    return [list $code [string trim [zantrim::writer::read_file $output]] \
        [string trim [zantrim::writer::read_file $errors]]]
}

set commands {write check size predict tables}

# what a help text must hold: a purpose line naming the command, the
# options with --kit among them, and an example of the command
proc help_parts {name text} {
    set lines [split $text \n]
    list [string match "zantrim $name: *" [lindex $lines 0]] \
        [expr {[lsearch -exact $lines options:] >= 0}] \
        [expr {[lsearch -glob $lines "  --kit <kit>*"] >= 0}] \
        [expr {[lsearch -exact $lines example:] >= 0}] \
        [string match "  zantrim $name *" [lindex $lines end]]
}

test cli-1.1 {zantrim --help and zantrim help print every command and an example on stdout} -body {
    set results {}
    foreach arguments {--help help -h} {
        lassign [zantrim $arguments] code output errors
        set listed {}
        foreach name [concat $commands help] {
            lappend listed [expr {[lsearch -regexp [split $output \n] "^  $name +\\S"] >= 0}]
        }
        lappend results $code $errors $listed [string match "*example:\n  zantrim write --kit sky130" $output]
    }
    set results
} -result [lrepeat 3 0 {} {1 1 1 1 1 1} 1]

test cli-1.2 {zantrim CMD --help prints its purpose, options and an example on stdout} -body {
    set results {}
    foreach name $commands {
        lassign [zantrim $name --help] code output errors
        lappend results $name $code $errors [help_parts $name $output]
    }
    set results
} -result {write 0 {} {1 1 1 1 1} check 0 {} {1 1 1 1 1} size 0 {} {1 1 1 1 1} predict 0 {} {1 1 1 1 1} tables 0 {} {1 1 1 1 1}}

test cli-1.3 {--help wins over other arguments and -h is the same} -body {
    set results {}
    foreach arguments {{check noise --help} {write --kit nokit --help} {tables -h} {size --kit sky130 --out x -h}} {
        lassign [zantrim {*}$arguments] code output errors
        set name [lindex $arguments 0]
        lappend results $code $errors [expr {$output eq [lindex [zantrim $name --help] 1]}]
    }
    set results
} -result [lrepeat 4 0 {} 1]

test cli-1.4 {zantrim help CMD is zantrim CMD --help} -body {
    set results {}
    foreach name $commands {
        lassign [zantrim help $name] code output errors
        lappend results $code [expr {$output eq [lindex [zantrim $name --help] 1]}]
    }
    set results
} -result [lrepeat 5 0 1]

test cli-1.5 {each command's usage line is in the usage} -body {
    lassign [zantrim help] code output
    set missing {}
    foreach name $commands {
        if {[lsearch -glob [split $output \n] "  zantrim $name --kit <kit>*"] < 0
                && [lsearch -glob [split $output \n] "  zantrim $name *--kit <kit>*"] < 0} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test cli-2.1 {no command prints the usage on stderr and exits 1} -body {
    lassign [zantrim] code output errors
    list $code $output [string match "zantrim: usage:\n  zantrim write --kit <kit>*" $errors]
} -result {1 {} 1}

test cli-2.2 {an unknown command prints the usage on stderr and exits 1} -body {
    set results {}
    foreach arguments {frob {help frob} --frob} {
        lassign [zantrim {*}$arguments] code output errors
        lappend results $code $output [string match "zantrim: usage:\n*" $errors] \
            [lindex [split $errors \n] end]
    }
    set results
} -result {1 {} 1 {unknown command 'frob'} 1 {} 1 {unknown command 'frob'} 1 {} 1 {unknown command '--frob'}}

test cli-2.3 {help of something that is not a command is not help} -body {
    lassign [zantrim zantrim --help] code output errors
    list $code $output [lindex [split $errors \n] end]
} -result {1 {} {unknown command 'zantrim'}}

test cli-2.4 {an error other than the usage stays one line} -body {
    lassign [zantrim write] code output errors
    list $code $output $errors
} -result {1 {} {zantrim: write needs --kit}}

file delete -force $output_folder
cleanupTests
