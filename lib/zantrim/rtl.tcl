# Icarus Verilog runs of the controller's testbenches

namespace eval zantrim::rtl {}

# Compile sources with top as the root and run it in folder, which is
# emptied first. parameters and plusargs are NAME VALUE lists. Returns one
# dict per "result key=value ..." line, and vvp must print exactly count.
proc zantrim::rtl::run {folder top sources parameters plusargs count} {
    foreach tool {iverilog vvp} {
        if {![zantrim::tables::on_path $tool]} {
            error "$tool is not on PATH, and Icarus Verilog runs the controller's unit tests"
        }
    }
    foreach path $sources {
        if {![file isfile $path]} {
            error "$path does not exist"
        }
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder

    # compile
    set program [file join $folder $top.vvp]
    set command [list iverilog -g2012 -Wall -s $top -o $program]
    foreach {name value} $parameters {
        lappend command -P$top.$name=$value
    }
    foreach path $sources {
        lappend command [file normalize $path]
    }
    set failed [catch {exec {*}$command 2>@1} output]
    zantrim::writer::write_file [file join $folder iverilog.log] $output
    if {$failed} {
        set lines [lrange [split [string trim $output] \n] 0 4]
        error "iverilog could not compile $top:\n[join $lines \n]"
    }

    # run in the folder
    set command [list vvp -n $program]
    foreach {name value} $plusargs {
        lappend command +$name=$value
    }
    set saved [pwd]
    cd $folder
    try {
        set code [catch {exec {*}$command 2>@1} output options]
    } finally {
        cd $saved
    }
    zantrim::writer::write_file [file join $folder vvp.log] $output
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "vvp could not run $top: [string trim $output]"
        }
        set lines [lrange [split [string trim $output] \n] end-4 end]
        error "vvp stopped on $top with exit code [lindex $status 2]:\n[join $lines \n]"
    }
    return [results $output $top $count]
}

# The result lines of a vvp log, each as a dict
proc zantrim::rtl::results {text top count} {
    set results {}
    foreach line [split $text \n] {
        if {![regexp {^result\M(.*)$} $line -> rest]} continue
        set fields [regexp -all -inline {\S+} $rest]
        set result {}
        foreach field $fields {
            if {![regexp {^([a-z_]+)=(-?[0-9A-Za-z_]+)$} $field -> name value] || [dict exists $result $name]} {
                error "garbled result line from $top: '$line'"
            }
            dict set result $name $value
        }
        if {![dict size $result]} {
            error "garbled result line from $top: '$line'"
        }
        lappend results $result
    }
    if {[llength $results] != $count} {
        error "vvp printed [llength $results] result lines for $top, expected $count"
    }
    return $results
}
