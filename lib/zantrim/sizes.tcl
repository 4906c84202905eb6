# Sizes file reader

namespace eval zantrim::sizes {
    variable top_keys {kit finger_w vcm ibias devices cc rz rcm ccm rdeg iu}
    variable device_keys {W L ng}

    # The input pair is drawn as ABBA over BAAB, a quarter of each device
    # in each place.
    variable input_pair {M1 M2}
    variable pair_step 4
}

# Read a sizes file: a Tcl dict, full-line comments allowed.
proc zantrim::sizes::read {path} {
    if {![file exists $path]} {
        error "sizes file $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "sizes file $path is not a Tcl dict"
    }
    once $body "sizes file $path:"
    if {![catch {dict get $body devices} devices] && ![catch {dict size $devices}]} {
        once $devices "sizes file $path: device"
        foreach {name device} $devices {
            if {![catch {dict size $device}]} {
                once $device "sizes file $path: device '$name':"
            }
        }
    }
    check $body $path
    return $body
}

# A dict read from text keeps the last of two equal keys, so a key given
# twice is looked for in the list
proc zantrim::sizes::once {pairs where} {
    set seen {}
    foreach {key value} $pairs {
        if {[dict exists $seen $key]} {
            error "$where '$key' is given twice"
        }
        dict set seen $key 1
    }
}

# A number in decimal, as the sizer writes it
proc zantrim::sizes::decimal {value} {
    return [regexp "^$zantrim::spec::number\$" $value]
}

proc zantrim::sizes::check {sizes path} {
    variable top_keys
    variable device_keys
    foreach key $top_keys {
        if {![dict exists $sizes $key]} {
            error "sizes file $path has no '$key'"
        }
    }
    foreach key [dict keys $sizes] {
        if {$key ni $top_keys} {
            error "sizes file $path has an unknown key '$key'"
        }
    }
    foreach key {finger_w vcm ibias cc rz rcm ccm rdeg iu} {
        set value [dict get $sizes $key]
        if {![decimal $value]} {
            error "sizes file $path: '$key' is not a number ($value)"
        }
        if {$value <= 0} {
            error "sizes file $path: '$key' is not a positive number ($value)"
        }
    }
    if {[catch {dict size [dict get $sizes devices]}]} {
        error "sizes file $path: 'devices' is not a dict"
    }

    set finger [dict get $sizes finger_w]
    foreach instance [zantrim::topology::ota] {
        set key [dict get $instance size]
        if {[dict get $instance kind] ni {nfet pfet}} continue
        if {![dict exists $sizes devices $key]} {
            error "sizes file $path has no device '$key'"
        }
    }
    dict for {name device} [dict get $sizes devices] {
        if {[catch {dict size $device}]} {
            error "sizes file $path: device '$name' is not a dict"
        }
        foreach key $device_keys {
            if {![dict exists $device $key]} {
                error "sizes file $path: device '$name' has no '$key'"
            }
            set value [dict get $device $key]
            if {![decimal $value]} {
                error "sizes file $path: device '$name' has '$key' $value, not a number"
            }
            if {$value <= 0} {
                error "sizes file $path: device '$name' has '$key' $value, not a positive number"
            }
        }
        set ng [dict get $device ng]
        if {![string is integer -strict $ng]} {
            error "sizes file $path: device '$name' has a fractional finger count ($ng)"
        }
        if {abs([dict get $device W] - $ng * $finger) > 1e-6} {
            error "sizes file $path: device '$name' has W = [dict get $device W], not ng x $finger"
        }
    }

    matching $sizes $path

    set realised [unit_current $sizes]
    set iu [dict get $sizes iu]
    if {abs($realised - $iu) > 0.01 * $iu} {
        error "sizes file $path: iu is $iu but the bias fingers give [format %.4g $realised]"
    }
}

# Matched devices alike in fingers and length, and the input pair in
# whole quarters
proc zantrim::sizes::matching {sizes path} {
    variable input_pair
    variable pair_step
    foreach pair [zantrim::topology::matched] {
        lassign $pair first second
        foreach key {ng L} {
            set one [dict get $sizes devices $first $key]
            set two [dict get $sizes devices $second $key]
            if {$one != $two} {
                error "sizes file $path: matched devices '$first' and '$second' are unequal ($key $one and $two)"
            }
        }
    }
    set ng [dict get $sizes devices [lindex $input_pair 0] ng]
    if {$ng % $pair_step} {
        error "sizes file $path: the input pair [join $input_pair { and }] has $ng fingers each, not a multiple of $pair_step"
    }
}

# Trim unit current that the bias fingers give: ibias x MB4/MB1 / MDR
proc zantrim::sizes::unit_current {sizes} {
    set ref [dict get $sizes devices MB1 ng]
    set tap [dict get $sizes devices MB4 ng]
    set diode [dict get $sizes devices MDR ng]
    return [expr {[dict get $sizes ibias] * double($tap) / $ref / $diode}]
}
