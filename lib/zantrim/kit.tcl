# Kit descriptions and passive geometry

namespace eval zantrim::kit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc zantrim::kit::names {} {
    variable root
    set names {}
    foreach path [lsort [glob -nocomplain -directory [file join $root kits] *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}

proc zantrim::kit::load {name} {
    variable root
    set path [file join $root kits $name.tcl]
    if {![file exists $path]} {
        error "unknown kit '$name' (known: [join [names] {, }])"
    }
    set kit {}
    source $path
    return $kit
}

# PDK folder of a kit, from PDK_ROOT
proc zantrim::kit::pdk_path {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) [dict get $kit pdk]]
    if {![file isdirectory $path]} {
        error "kit folder $path does not exist"
    }
    return $path
}

# Round to the 5 nm manufacturing grid, upwards.
proc zantrim::kit::snap {value} {
    return [format %.3f [expr {ceil($value / 0.005 - 1e-6) * 0.005}]]
}

# Square MIM side in um for a capacitance in F
proc zantrim::kit::mim_side {kit farads} {
    set mim [dict get $kit passives mim]
    set area [expr {$farads / [dict get $mim ca]}]
    set side [expr {sqrt($area) - [dict get $mim dw]}]
    if {$side < [dict get $mim min_side]} {
        error "MIM of [format %g $farads] F is below the minimum side"
    }
    return [snap $side]
}

# Body length in um of a poly resistor of the given kind for a value in ohm
proc zantrim::kit::res_length {kit kind ohms} {
    set res [dict get $kit passives $kind]
    set length [expr {($ohms - [dict get $res head]) / [dict get $res per_um]}]
    if {$length < [dict get $res min_length]} {
        error "$kind resistor of [format %g $ohms] ohm is below the minimum length"
    }
    return [snap $length]
}

proc zantrim::kit::res_width {kit kind} {
    return [dict get $kit passives $kind width]
}
