# Sizes cases made from tests/cases/sizes_base.tcl with one text replaced

set variant_folders {}

# A scratch file named name (e.g. sizes_garbled.tcl) in a fresh folder,
# so that error messages name the case
proc sizes_variant {name from to} {
    global root variant_folders
    set channel [open [file join $root tests cases sizes_base.tcl] r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "sizes_base.tcl holds no '$from'"
    }
    set folder [zantrim::writer::scratch_folder]
    lappend variant_folders $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc remove_variants {} {
    global variant_folders
    file delete -force {*}$variant_folders
    set variant_folders {}
}

# the reader's failing cases
proc sizes_garbled {} {
    sizes_variant sizes_garbled.tcl "M1   \{W 192  L 0.5  ng 96\}" "M1   \{W 192  L 0.5  ng 96"
}
proc sizes_no_device {} {
    sizes_variant sizes_no_device.tcl "    M3   \{W 12   L 10   ng 6\}\n" ""
}
proc sizes_no_length {} {
    sizes_variant sizes_no_length.tcl "M1   \{W 192  L 0.5  ng 96\}" "M1   \{W 192  ng 96\}"
}
