# Specification reader: the subset of TOML that the limits files use

namespace eval zantrim::spec {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # keys that take a bare number, by array of tables
    variable numeric {corner {vdd temp} spec {min max samples}}
}

# One value: a string, a number, a boolean, an inline table or an array
proc zantrim::spec::value {text where} {
    variable number
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp "^$number\$" $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table {}
        foreach item [items $body $where] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_-]*)\s*=(.*)$} $item -> key rest]} {
                error "$where: '$item' is not key = value"
            }
            dict set table $key [value $rest $where]
        }
        return $table
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        return [lmap item [items $body $where] {value $item $where}]
    }
    error "$where: cannot read the value '$text'"
}

# Items of an inline table or array, split at commas outside quotes and
# brackets
proc zantrim::spec::items {body where} {
    set items {}
    set depth 0
    set quoted 0
    set current ""
    foreach char [split $body ""] {
        if {$char eq "\"" } {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {\{ \[}} {
            incr depth
        } elseif {!$quoted && $char in {\} \]}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $char eq ","} {
            lappend items $current
            set current ""
            continue
        }
        append current $char
    }
    if {$quoted || $depth != 0} {
        error "$where: unbalanced quotes or brackets"
    }
    if {[string trim $current] ne ""} {
        lappend items $current
    }
    return $items
}

# A line without its trailing comment
proc zantrim::spec::uncomment {text} {
    set quoted 0
    set index 0
    foreach char [split $text ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $text 0 $index-1]
        }
        incr index
    }
    return $text
}

# Read a file into a dict: top-level keys, and each [[name]] array of
# tables as a list of dicts under that name
proc zantrim::spec::read {path} {
    variable numeric
    if {![file isfile $path]} {
        error "specification $path does not exist"
    }
    set shown [zantrim::writer::display_path $path]
    set result {}
    set section ""
    set table {}
    set number 0
    set plain ""
    foreach line [split [zantrim::writer::read_file $path] \n] {
        incr number
        set where "$shown, line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_]*)\]\]$} $line -> name]} {
            if {$section ne ""} {
                dict lappend result $section $table
            }
            set section $name
            set table {}
            continue
        }
        if {[regexp {^\[([A-Za-z_][A-Za-z0-9_.]*)\]$} $line -> name]} {
            if {$section ne ""} {
                dict lappend result $section $table
            }
            set section ""
            set table {}
            set plain $name
            dict set result $name {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*(.+)$} $line -> key rest]} {
            error "$where: cannot read '$line'"
        }
        set rest [uncomment $rest]
        set parsed [value $rest $where]
        if {[dict exists $numeric $section] && $key in [dict get $numeric $section]
                && ![regexp "^$zantrim::spec::number\$" [string trim $rest]]} {
            set owner ""
            if {[dict exists $table name]} {
                set owner "[expr {$section eq "spec" ? "row" : $section}] [dict get $table name]: "
            }
            error "$where: $owner'$key' must be a number, not [string trim $rest]"
        }
        if {$section ne ""} {
            if {[dict exists $table $key]} {
                error "$where: '$key' is given twice"
            }
            dict set table $key $parsed
        } elseif {$plain ne ""} {
            dict set result $plain $key $parsed
        } else {
            if {[dict exists $result $key]} {
                error "$where: '$key' is given twice"
            }
            dict set result $key $parsed
        }
    }
    if {$section ne ""} {
        dict lappend result $section $table
    }
    return $result
}

# The specification of a kit's block: corners and rows of the limits
# file, signoff/ota_KIT.limits.toml under the root unless a path is given
proc zantrim::spec::limits {kit_name {root {}} {path {}}} {
    if {$root eq ""} {
        set root $zantrim::root
    }
    if {$path eq ""} {
        set path [file join $root signoff ota_$kit_name.limits.toml]
    }
    set spec [read $path]
    foreach key {corner spec} {
        if {![dict exists $spec $key]} {
            error "specification [zantrim::writer::display_path $path] has no \[\[$key\]\]"
        }
    }
    foreach corner [dict get $spec corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of [zantrim::writer::display_path $path] has no '$key'"
            }
        }
    }
    return $spec
}

# Limit of a row: min or max
proc zantrim::spec::limit {spec row bound} {
    foreach entry [dict get $spec spec] {
        if {[dict get $entry name] eq $row} {
            if {![dict exists $entry $bound]} {
                error "row $row has no $bound"
            }
            return [dict get $entry $bound]
        }
    }
    error "the specification has no row $row"
}

# Corners of a crossings file (signoff/crossings/ota_KIT.toml), none if
# the kit has no such file; a file without corners fails
proc zantrim::spec::crossings {kit_name {root {}}} {
    if {$root eq ""} {
        set root $zantrim::root
    }
    set path [file join $root signoff crossings ota_$kit_name.toml]
    if {![file exists $path]} {
        return {}
    }
    set crossings [read $path]
    if {![dict exists $crossings corner]} {
        error "crossings file [zantrim::writer::display_path $path] has no \[\[corner\]\]"
    }
    return [dict get $crossings corner]
}

# A capacitance with a SPICE suffix ("1p") in farads
proc zantrim::spec::farads {text} {
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)$} $text -> value suffix]} {
        error "cannot read the capacitance '$text'"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6} [string tolower $suffix]]
    return [expr {$value * $scale}]
}
