# xschem schematic, symbol and netlist of the OTA

namespace eval zantrim::writer {
    variable header {xschem version=3.4.7 file_version=1.2}

    # schematic grid in xschem units
    variable cell_width 340
    variable cell_height 180
    variable group_gap 120
    variable band_gap 160
    variable pin_pitch 40

    # wire from a terminal to its label, by the side the terminal faces
    variable stubs {left 30 right 100 up 20 down 20}
}

# Schematic groups, each a list of rows of instance names
proc zantrim::writer::groups {} {
    set trim {}
    foreach prefix {MU MSP MSN MIP MIN} {
        set row {}
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            lappend row $prefix$bit
        }
        lappend trim $row
    }
    return [list \
        bias {{MB3 MDR} {MB1 MB2 MB4}} \
        "first stage" {{M5} {M1 M2} {M3 M4}} \
        "second stage and compensation" {{M7 M7B} {RZ1 RZ2 CC1 CC2} {M6 M6B}} \
        "common-mode loop" {{MET1 MCR1 MCR2 MET2} {ME1 RDEG ME2} {MD1 MD2} {RCM1 RCM2 CCM1 CCM2}} \
        "trim DAC" $trim \
        cal {{MCP MCIP} {MCN MCIN}}]
}

# Groups of each band of the sheet, left to right
proc zantrim::writer::bands {} {
    return {
        {bias "first stage" "second stage and compensation"}
        {"common-mode loop" "trim DAC" cal}
    }
}

# Path of a file relative to the repository, or its name alone when it
# lies outside, so that no view names a folder of this machine.
proc zantrim::writer::display_path {path} {
    set root [file split $zantrim::root]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] eq $root} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return [file tail $path]
}

proc zantrim::writer::number {value} {
    return [format %g $value]
}

proc zantrim::writer::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc zantrim::writer::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Run xschem with its own HOME, so that it neither reads nor writes the
# user's ~/.xschem (some runs exit 1 without that folder, and CI starts
# with an empty HOME). Undo in memory lets several runs go at once.
proc zantrim::writer::xschem {scratch rcfile setup args} {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    set home [file join $scratch home]
    file mkdir [file join $home .xschem]
    set saved [array get ::env HOME]
    set ::env(HOME) $home
    set failed [catch {
        exec xschem -x -q --rcfile $rcfile --tcl "set undo_type memory\n$setup" {*}$args << "" 2>@1
    } output]
    unset ::env(HOME)
    array set ::env $saved
    if {$failed} {
        set message [lindex [split [string trim $output] \n] end]
        error "xschem failed: $message"
    }
    return $output
}

# Absolute paths of the kit's symbols, as xschem resolves them through
# the library path that the kit's xschemrc sets
proc zantrim::writer::symbol_paths {kit scratch rcfile} {
    set answer [file join $scratch symbols.txt]
    set script "set channel \[open [list $answer] w\]\n"
    dict for {kind symbol} [dict get $kit symbols] {
        append script "puts \$channel \[list [list $kind] \[abs_sym_path [list $symbol]\]\]\n"
    }
    append script "close \$channel"
    xschem $scratch $rcfile {} --command $script
    if {![file exists $answer]} {
        error "xschem did not resolve the kit's symbols"
    }
    set paths [read_file $answer]
    dict for {kind path} $paths {
        if {![file isfile $path]} {
            error "symbol [dict get $kit symbols $kind] is not in the kit's xschem library"
        }
    }
    return $paths
}

# Terminals of a symbol in file order, which is the order of @pinlist:
# name, x and y of each pin box
proc zantrim::writer::symbol_pins {path} {
    set pins {}
    foreach line [split [read_file $path] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attributes]} continue
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} continue
        lappend pins [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {![llength $pins]} {
        error "symbol $path has no pins"
    }
    return $pins
}

# Side of the symbol that a terminal faces
proc zantrim::writer::side {x y} {
    if {abs($y) > abs($x)} {
        return [expr {$y < 0 ? "up" : "down"}]
    }
    return [expr {$x < 0 ? "left" : "right"}]
}

# Instance properties from the sizes
proc zantrim::writer::properties {kit sizes instance} {
    set name [dict get $instance name]
    set size [dict get $instance size]
    set kind [dict get $instance kind]
    switch -- $kind {
        nfet - pfet {
            set device [dict get $sizes devices $size]
            return [list name=$name \
                W=[number [dict get $device W]] L=[number [dict get $device L]] \
                nf=[dict get $device ng] mult=1]
        }
        mim {
            set side [number [zantrim::kit::mim_side $kit [dict get $sizes $size]]]
            return [list name=$name W=$side L=$side MF=1]
        }
        rhigh - rxhigh {
            set length [number [zantrim::kit::res_length $kit $kind [dict get $sizes $size]]]
            return [list name=$name L=$length mult=1]
        }
    }
    error "instance $name has an unknown kind '$kind'"
}

# Cell origins of every instance: name -> {x y}, plus the titles
proc zantrim::writer::placement {} {
    variable cell_width
    variable cell_height
    variable group_gap
    variable band_gap
    set groups [groups]

    set places {}
    set titles {}
    set top 0
    foreach band [bands] {
        set left 200
        set deepest 0
        foreach group $band {
            set rows [dict get $groups $group]
            lappend titles [list $group [expr {$left - 60}] [expr {$top - 20}]]
            set widest 0
            set y [expr {$top + 100}]
            foreach row $rows {
                set x [expr {$left + 60}]
                foreach name $row {
                    if {[dict exists $places $name]} {
                        error "instance $name is placed twice"
                    }
                    dict set places $name [list $x $y]
                    incr x $cell_width
                }
                set widest [expr {max($widest, [llength $row])}]
                incr y $cell_height
            }
            set deepest [expr {max($deepest, [llength $rows])}]
            incr left [expr {$widest * $cell_width + $group_gap}]
        }
        incr top [expr {$deepest * $cell_height + $band_gap}]
    }
    return [list $places $titles]
}

# Text of ota.sch
proc zantrim::writer::schematic {kit sizes symbols source} {
    variable header
    variable stubs
    variable pin_pitch
    lassign [placement] places titles

    set lines {}
    lappend lines "v \{$header" "* ota, written by zantrim write from $source" "\}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"

    foreach title $titles {
        lassign $title text x y
        lappend lines "T \{$text\} $x $y 0 0 0.6 0.6 {}"
    }

    # pins, in the order of the pin table
    set y 100
    set index 0
    lappend lines "T {pins} -200 -20 0 0 0.6 0.6 {}"
    foreach pin [zantrim::topology::pins] {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} [zantrim::topology::direction $pin]]
        lappend lines "C \{$symbol\} -100 $y 0 0 \{name=p[incr index] lab=$pin\}"
        incr y $pin_pitch
    }

    # devices and their labels
    set terminals {}
    dict for {kind path} $symbols {
        dict set terminals $kind [symbol_pins $path]
    }
    set label 0
    set placed {}
    foreach instance [zantrim::topology::ota] {
        set name [dict get $instance name]
        set kind [dict get $instance kind]
        if {![dict exists $places $name]} {
            error "instance $name is in no schematic group"
        }
        dict set placed $name 1
        lassign [dict get $places $name] x0 y0
        set symbol [dict get $kit symbols $kind]
        set pins [dict get $terminals $kind]
        set nets [dict get $instance nets]
        if {[llength $pins] != [llength $nets]} {
            error "instance $name has [llength $nets] nets but $symbol has [llength $pins] pins"
        }
        lappend lines "C \{$symbol\} $x0 $y0 0 0 \{[join [properties $kit $sizes $instance]]\}"
        foreach pin $pins net $nets {
            lassign $pin -> px py
            set x1 [expr {$x0 + round($px)}]
            set y1 [expr {$y0 + round($py)}]
            set side [side $px $py]
            set length [dict get $stubs $side]
            switch -- $side {
                left  {set x2 [expr {$x1 - $length}]; set y2 $y1; set flip 0}
                right {set x2 [expr {$x1 + $length}]; set y2 $y1; set flip 1}
                up    {set x2 $x1; set y2 [expr {$y1 - $length}]; set flip 1}
                down  {set x2 $x1; set y2 [expr {$y1 + $length}]; set flip 1}
            }
            lappend lines "N $x1 $y1 $x2 $y2 \{lab=$net\}"
            lappend lines "C {lab_pin.sym} $x2 $y2 0 $flip \{name=l[incr label] lab=$net\}"
        }
    }
    if {[dict size $placed] != [dict size $places]} {
        error "the schematic groups name instances that the topology does not have"
    }
    return "[join $lines \n]\n"
}

# Text of ota.sym: a box with inputs on the left, outputs on the right
# and the supplies at top and bottom, pins in the order of the pin table
proc zantrim::writer::symbol {source} {
    variable header
    set pins [zantrim::topology::pins]
    set left {}
    set right {}
    foreach pin $pins {
        switch -- $pin {
            vdd - vss {}
            default {
                if {[zantrim::topology::direction $pin] eq "out" || $pin in {senp senn}} {
                    lappend right $pin
                } else {
                    lappend left $pin
                }
            }
        }
    }
    set height [expr {20 * (max([llength $left], [llength $right]) + 1)}]
    set top [expr {-$height / 2}]
    set bottom [expr {$top + $height}]

    set lines {}
    lappend lines "v \{$header" "* ota, written by zantrim write from $source" "\}"
    lappend lines "G {}"
    lappend lines "K \{type=subcircuit" {format="@name @pinlist @symname"} {template="name=x1"} "\}"
    lappend lines "V {}" "S {}" "E {}"
    lappend lines "L 4 -80 $top 80 $top {}" "L 4 80 $top 80 $bottom {}" \
        "L 4 80 $bottom -80 $bottom {}" "L 4 -80 $bottom -80 $top {}"

    set boxes {}
    set y [expr {$top + 20}]
    foreach pin $left {
        dict set boxes $pin [list -100 $y left]
        incr y 20
    }
    set y [expr {$top + 20}]
    foreach pin $right {
        dict set boxes $pin [list 100 $y right]
        incr y 20
    }
    dict set boxes vdd [list 0 [expr {$top - 20}] up]
    dict set boxes vss [list 0 [expr {$bottom + 20}] down]

    foreach pin $pins {
        lassign [dict get $boxes $pin] x y side
        set direction [zantrim::topology::direction $pin]
        lappend lines [format "B 5 %g %g %g %g {name=%s dir=%s}" \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $pin $direction]
        switch -- $side {
            left {
                lappend lines "L 4 $x $y -80 $y {}" "T \{$pin\} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}"
            }
            right {
                lappend lines "L 4 80 $y $x $y {}" "T \{$pin\} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}"
            }
            up {
                lappend lines "L 4 0 $y 0 $top {}" "T \{$pin\} 5 [expr {$top + 4}] 0 0 0.2 0.2 {}"
            }
            down {
                lappend lines "L 4 0 $bottom 0 $y {}" "T \{$pin\} 5 [expr {$bottom - 16}] 0 0 0.2 0.2 {}"
            }
        }
    }
    lappend lines "T {@symname} -75 [expr {$bottom + 5}] 0 0 0.3 0.3 {}"
    lappend lines "T {@name} -75 [expr {$top - 25}] 0 0 0.3 0.3 {}"
    return "[join $lines \n]\n"
}

# Netlist of the schematic as a subcircuit, written by xschem, then given
# our title line and stripped of the schematic's path
proc zantrim::writer::netlist {kit scratch rcfile folder source} {
    set raw [file join $scratch raw]
    file mkdir $raw
    xschem $scratch $rcfile {set top_is_subckt 1} -n -s -o $raw -N ota.spice \
        [file join $folder ota.sch]
    set path [file join $raw ota.spice]
    if {![file exists $path]} {
        error "xschem wrote no netlist"
    }

    set lines [list "* ota, written by zantrim write from $source"]
    foreach line [split [string trimright [read_file $path]] \n] {
        if {[string match "\*\* sch_path:*" $line]} continue
        if {[regexp {(?:^|[\s=])/[A-Za-z]} $line]} {
            error "xschem netlist holds a path: $line"
        }
        lappend lines $line
    }
    set text "[join $lines \n]\n"
    check_netlist $kit $text
    return $text
}

# The netlist must be the subcircuit ota with the pin table's order,
# exactly the topology's instances on the kit's devices, and no other card.
proc zantrim::writer::check_netlist {kit text} {
    lassign [zantrim::spice::parse $text] -> records
    set subckt [lindex $records 0]
    set ends [lindex $records end]
    if {[dict get $subckt card] ne ".subckt" || [lindex [dict get $subckt words] 1] ne "ota"} {
        error "xschem netlist does not begin with .subckt ota"
    }
    if {[lrange [dict get $subckt words] 2 end] ne [lrange [zantrim::topology::pins] 0 end]} {
        error "xschem netlist has the pins [lrange [dict get $subckt words] 2 end]"
    }
    if {[dict get $ends card] ne ".ends"} {
        error "xschem netlist does not end with .ends"
    }

    set expected {}
    foreach instance [zantrim::topology::ota] {
        dict set expected X[dict get $instance name] $instance
    }
    set seen {}
    foreach record [lrange $records 1 end-1] {
        if {[dict get $record card] ne "instance"} {
            error "xschem netlist holds a [dict get $record card] card at line [dict get $record line]"
        }
        set name [dict get $record name]
        if {![dict exists $expected $name] || [dict exists $seen $name]} {
            error "xschem netlist holds an unexpected instance $name"
        }
        dict set seen $name 1
        set instance [dict get $expected $name]
        set device [dict get $kit devices [dict get $instance kind]]
        if {[dict get $record model] ne $device} {
            error "xschem netlists $name as [dict get $record model], not $device"
        }
        if {[dict get $record nodes] ne [dict get $instance nets]} {
            error "xschem netlists $name on [dict get $record nodes], not [dict get $instance nets]"
        }
    }
    if {[dict size $seen] != [dict size $expected]} {
        error "xschem netlist holds [dict size $seen] of the [dict size $expected] instances"
    }
    set faults [zantrim::spice::multiplier_faults $records [dict values [dict get $kit devices]]]
    if {[llength $faults]} {
        error "xschem netlist: [lindex $faults 0]"
    }
}

# Schematic, symbol and netlist into folder; scratch holds xschem's files
proc zantrim::writer::views {kit sizes source folder scratch} {
    set rcfile [file join [zantrim::kit::pdk_path $kit] [dict get $kit xschemrc]]
    if {![file isfile $rcfile]} {
        error "xschemrc $rcfile does not exist"
    }
    set symbols [symbol_paths $kit $scratch $rcfile]
    write_file [file join $folder ota.sch] [schematic $kit $sizes $symbols $source]
    write_file [file join $folder ota.sym] [symbol $source]
    write_file [file join $folder ota.spice] [netlist $kit $scratch $rcfile $folder $source]
}

# Fresh folder in the system's temporary folder
proc zantrim::writer::scratch_folder {} {
    close [file tempfile path zantrim-write]
    file delete $path
    file mkdir $path
    return $path
}

# Kit keys that the views and benches need but the kit file does not
# give, by their first word: a kit without schematic symbols has no views
proc zantrim::writer::missing_keys {kit} {
    set keys {xschemrc sim_transistor}
    foreach instance [zantrim::topology::ota] {
        set kind [dict get $instance kind]
        lappend keys [list symbols $kind] [list devices $kind]
        if {$kind ni {nfet pfet}} {
            lappend keys [list passives $kind]
        }
    }
    set missing {}
    foreach key $keys {
        if {![dict exists $kit {*}$key] && [lindex $key 0] ni $missing} {
            lappend missing [lindex $key 0]
        }
    }
    return $missing
}

# The views relative to the output folder, each with what it is written
# from: the sizes file, or its template for a bench. Two views on one
# path fail, with names compared regardless of case, since a clone on a
# file system that ignores case would keep only one of them.
proc zantrim::writer::outputs {sizes_path} {
    set views {}
    foreach file {ota.sch ota.sym ota.spice} {
        dict set views $file $sizes_path
    }
    foreach group {bench checks} {
        foreach template [zantrim::benches::templates $group] {
            set file [file join $group [file tail $template]]
            dict for {other from} $views {
                if {[string equal -nocase $other $file]} {
                    error "[display_path $from] and [display_path $template] would both be written to $file"
                }
            }
            dict set views $file $template
        }
    }
    return $views
}

# A folder that is there or can be made: the path, or the nearest folder
# above it that exists, is a folder and not a file
proc zantrim::writer::check_folder {path} {
    set part $path
    while {[catch {file lstat $part stat}]} {
        set above [file dirname $part]
        if {$above eq $part} {
            return
        }
        set part $above
    }
    if {[file isfile $part]} {
        error "$part is a file, not a folder"
    }
    if {![file isdirectory $part]} {
        error "$part is not a folder"
    }
}

# Can every view go into out? out and its groups must be folders or be
# free to make, no view's path may be taken by anything but a file, and
# no view may land on a file that it is written from.
proc zantrim::writer::check_out {out views} {
    check_folder $out
    foreach group {bench checks} {
        check_folder [file join $out $group]
    }
    set inputs {}
    dict for {file from} $views {
        dict set inputs [file normalize $from] 1
    }
    dict for {file from} $views {
        set path [file join $out $file]
        if {[file isdirectory $path]} {
            error "$path is a folder, so $file cannot be written there"
        }
        if {[file exists $path] && ![file isfile $path]} {
            error "$path is not a plain file, so $file cannot be written there"
        }
        if {[dict exists $inputs [file normalize $path]]} {
            error "$path is a file that the views are written from, so $file cannot be written there"
        }
    }
}

# Write every view of the kit's OTA into out. Everything is built and
# checked in a scratch folder first, and out is checked before any folder
# is made in it, so a failure leaves out untouched.
proc zantrim::writer::run {kit_name sizes_path out} {
    set kit [zantrim::kit::load $kit_name]
    set missing [missing_keys $kit]
    if {[llength $missing]} {
        set name [dict get $kit name]
        set last [lindex $missing end]
        set listed [expr {[llength $missing] > 1
            ? "[join [lrange $missing 0 end-1] {, }] or $last" : $last}]
        error "the $name views are not written yet: kits/$kit_name.tcl gives no $listed"
    }
    set sizes [zantrim::sizes::read $sizes_path]
    if {[dict get $sizes kit] ne $kit_name} {
        error "sizes file $sizes_path is for kit '[dict get $sizes kit]', not '$kit_name'"
    }
    set source [display_path $sizes_path]
    set views [outputs $sizes_path]
    check_out $out $views

    set scratch [scratch_folder]
    try {
        set stage [file join $scratch views]
        file mkdir $stage
        views $kit $sizes $source $stage $scratch
        zantrim::benches::write $kit $sizes $source $stage

        set files [dict keys $views]
        foreach file $files {
            if {![file isfile [file join $stage $file]]} {
                error "$file was not written"
            }
        }
        foreach group {bench checks} {
            file mkdir [file join $out $group]
        }
        foreach file $files {
            file copy -force [file join $stage $file] [file join $out $file]
        }
    } finally {
        file delete -force $scratch
    }
    return $files
}
