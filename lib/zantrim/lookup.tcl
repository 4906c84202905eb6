# Table reader and interpolation by L, VDS and gm/ID

namespace eval zantrim::lookup {
    variable required {kit corner device temperature {finger width}}
    variable cache {}
    variable paths {}

    # Lookups by table serial and arguments. A sizing asks for the same
    # point many times over, and a table once read never changes.
    variable serial 0
    variable values {}
    variable points {}
    variable samples {}
}

# Read a table into a dict: path, meta (the "# key: value" lines),
# columns, sweeps ({L VDS} -> rows in file order, each a dict by column,
# left out unless rows is set), curves (each sweep ready for lookups),
# and the lengths and drain voltages in order
proc zantrim::lookup::read {path {rows 1}} {
    variable required
    if {![file isfile $path]} {
        error "table $path does not exist"
    }
    set shown [shown $path]
    set meta {}
    set columns {}
    set sweeps {}
    set lines {}
    set number 0

    # A line of plain decimal numbers passes at once; any other line has
    # each field checked, which costs four times as long.
    set decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set numbers "^${decimal}(?:,${decimal})*\$"
    set text [string trimright [zantrim::writer::read_file $path] \n]
    if {[string trim $text] eq ""} {
        error "table $shown is empty"
    }
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*([a-z][a-z ]*):\s*(.*)$} $line -> key value]} {
                dict set meta $key [string trim $value]
            }
            continue
        }
        set fields [split $line ,]
        if {![llength $columns]} {
            if {[string is double -strict [lindex $fields 0]]} {
                error "table $shown, line $number: numbers before the line of column names"
            }
            set columns $fields
            foreach column $zantrim::tables::columns {
                if {$column ni $columns} {
                    error "table $shown has no column $column"
                }
            }
            set at_length [lsearch -exact $columns l]
            set at_vds [lsearch -exact $columns vds]
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "table $shown, line $number: [llength $fields] fields, not [llength $columns]"
        }
        if {![regexp $numbers $line]} {
            foreach field $fields {
                if {![string is double -strict $field] || [regexp -nocase {[a-df-z]} $field]} {
                    error "table $shown, line $number: '$field' is not a number"
                }
            }
        }
        set key [list [expr {double([lindex $fields $at_length])}] [expr {double([lindex $fields $at_vds])}]]
        dict lappend lines $key $fields
        if {$rows} {
            set row {}
            foreach column $columns field $fields {
                dict set row $column $field
            }
            dict lappend sweeps $key $row
        }
    }
    if {![llength $columns]} {
        error "table $shown has no line of column names"
    }
    foreach key $required {
        if {![dict exists $meta $key]} {
            error "table $shown has no '$key' line"
        }
    }
    if {![dict size $lines]} {
        error "table $shown holds no rows"
    }
    set lengths [lsort -unique -real [lmap key [dict keys $lines] {lindex $key 0}]]
    set drains [lsort -unique -real [lmap key [dict keys $lines] {lindex $key 1}]]
    foreach length $lengths {
        foreach vds $drains {
            if {![dict exists $lines [list $length $vds]]} {
                error "table $shown has no sweep at L = $length um, VDS = $vds V"
            }
        }
    }
    set curves [dict map {key fields} $lines {sweep $columns $fields}]
    variable serial
    set table [dict create path $shown meta $meta columns $columns]
    if {$rows} {
        dict set table sweeps $sweeps
    }
    return [dict merge $table [dict create curves $curves lengths $lengths drains $drains serial [incr serial]]]
}

# A table's name in messages. One outside the project keeps its corner
# folder, because every corner holds the same file names.
proc zantrim::lookup::shown {path} {
    set shown [zantrim::writer::display_path $path]
    if {$shown eq [file tail $path]} {
        set shown [file join [file tail [file dirname [file normalize $path]]] $shown]
    }
    return $shown
}

# Table of a device at a corner, read once and without the rows in file
# order, which no lookup reads; folder holds the corner folders
# (build/KIT/tables by default)
proc zantrim::lookup::table {kit_name corner device {folder {}}} {
    variable cache
    variable paths
    set key [list $kit_name $corner $device $folder]
    if {[file pathtype $folder] eq "relative"} {
        lappend key [pwd]
    }

    # file normalize looks at the disk, so each path is worked out once
    if {![dict exists $paths $key]} {
        if {$folder eq ""} {
            set folder [file join $zantrim::root build $kit_name tables]
        }
        dict set paths $key [file normalize [file join $folder $corner $device.csv]]
    }
    set path [dict get $paths $key]
    if {![dict exists $cache $path]} {
        dict set cache $path [read $path 0]
    }
    return [dict get $cache $path]
}

# The two grid values around a value and the weight of the upper one;
# a value on the grid gives that value twice
proc zantrim::lookup::bracket {grid value label unit table} {
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$label = $value $unit is outside table [dict get $table path] ($low to $high $unit)"
    }
    set last [expr {[llength $grid] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set below [lindex $grid $index]
        if {abs($value - $below) <= 1e-9} {
            return [list $below $below 0.0]
        }
        set above [lindex $grid $index+1]
        if {$value < $above - 1e-9} {
            return [list $below $above [expr {($value - $below) / double($above - $below)}]]
        }
    }
    return [list $high $high 0.0]
}

# A sweep ready for lookups from its rows, each a dict by column
proc zantrim::lookup::curve {rows} {
    set columns [dict keys [lindex $rows 0]]
    return [sweep $columns [lmap row $rows {lmap column $columns {dict get $row $column}}]]
}

# A sweep ready for lookups from the columns and its lines of fields:
# each column as a list in rising VGS, the range of gm/ID a lookup can
# read (from gm/ID at the highest VGS up to the sweep's peak), and the
# keys (vgs, id_w) that rise strictly along it
proc zantrim::lookup::sweep {columns lines} {
    set at_vgs [lsearch -exact $columns vgs]
    set order [lreverse [lsort -real -decreasing -indices [lmap fields $lines {lindex $fields $at_vgs}]]]
    set by_column {}
    set position 0
    foreach column $columns {
        dict set by_column $column [lmap index $order {lindex $lines $index $position}]
        incr position
    }
    set values [dict get $by_column gm_id]
    set rising {}
    foreach key {vgs id_w} {
        if {![dict exists $by_column $key]} continue
        set keys [dict get $by_column $key]
        set strict 1
        foreach below [lrange $keys 0 end-1] above [lrange $keys 1 end] {
            if {!($above > $below)} {
                set strict 0
                break
            }
        }
        if {$strict} {
            lappend rising $key
        }
    }
    return [dict create low [lindex $values end] high [tcl::mathfunc::max {*}$values] \
        columns $by_column rising $rising]
}

# A column of one sweep at a gm/ID. Walking down from the highest VGS,
# the first pair of neighbouring rows that holds the gm/ID gives the
# value, linear between them. The SKY130 pfet_01v8 has a dip in gm/ID in
# moderate inversion, so a gm/ID can be reached at more than one VGS,
# and this reads the one of the highest current density.
proc zantrim::lookup::along {table length vds column gm_id} {
    set curve [dict get $table curves [list $length $vds]]
    set low [dict get $curve low]
    set high [dict get $curve high]
    if {$gm_id < $low || $gm_id > $high} {
        error "gm/ID = $gm_id S/A is outside table [dict get $table path] at L = $length um, VDS = $vds V ([format %.4g $low] to [format %.4g $high] S/A)"
    }
    set levels [dict get $curve columns gm_id]
    set values [dict get $curve columns $column]
    for {set upper [expr {[llength $levels] - 1}]} {$upper > 0} {incr upper -1} {
        set lower [expr {$upper - 1}]
        set first [lindex $levels $upper]
        set second [lindex $levels $lower]
        if {$gm_id >= min($first, $second) && $gm_id <= max($first, $second)} {
            set weight [expr {$first == $second ? 0.0 : ($gm_id - $first) / double($second - $first)}]
            return [expr {[lindex $values $upper] + $weight * ([lindex $values $lower] - [lindex $values $upper])}]
        }
    }
    error "gm/ID = $gm_id S/A is not reached in table [dict get $table path] at L = $length um, VDS = $vds V"
}

# A column at (L, VDS, gm/ID), linear in L. Along VDS gm/gds is read in
# log on a monotone cubic (across), the other columns are linear. A point
# outside the table fails rather than extrapolates.
proc zantrim::lookup::value {table column length vds gm_id} {
    variable values
    if {$column ni [dict get $table columns]} {
        error "table [dict get $table path] has no column $column"
    }
    set memo {}
    if {[dict exists $table serial]} {
        set memo [list [dict get $table serial] $column $length $vds $gm_id]
        if {[dict exists $values $memo]} {
            return [dict get $values $memo]
        }
    }
    lassign [bracket [dict get $table lengths] $length L um $table] short long length_weight
    lassign [bracket [dict get $table drains] $vds VDS V $table] low high vds_weight
    set read {}
    foreach grid_length [list $short $long] {
        if {$column eq "gm_gds" && $low != $high} {
            lappend read [across $table $grid_length $vds $low $gm_id]
            continue
        }
        set near [along $table $grid_length $low $column $gm_id]
        set far [along $table $grid_length $high $column $gm_id]
        lappend read [expr {$near + $vds_weight * ($far - $near)}]
    }
    lassign $read first second
    set value [expr {$first + $length_weight * ($second - $first)}]
    if {[llength $memo]} {
        dict set values $memo $value
    }
    return $value
}

# gm/gds between two stored VDS values. gm/gds rises steeply near the
# edge of saturation and then flattens, and a straight line between two
# VDS values overstates it there. ln(gm/gds) is read on a monotone cubic
# (Fritsch and Carlson) through the two stored VDS values around the
# point and one more on each side, where that sweep reaches the gm/ID.
proc zantrim::lookup::across {table length vds low gm_id} {
    return [cubic_across $table $vds $low [list along $table $length] [list gm_gds $gm_id]]
}

# ln(gm/gds) on the monotone cubic through up to four stored VDS values
# around vds; read DRAIN args gives gm/gds at one of them, and the two
# around the point must be readable
proc zantrim::lookup::cubic_across {table vds low read arguments} {
    set drains [dict get $table drains]
    set index [lsearch -exact -real $drains $low]
    set xs {}
    set ys {}
    foreach neighbour [list [expr {$index - 1}] $index [expr {$index + 1}] [expr {$index + 2}]] {
        if {$neighbour < 0 || $neighbour >= [llength $drains]} {
            continue
        }
        set drain [lindex $drains $neighbour]
        if {[catch {{*}$read $drain {*}$arguments} value]} {
            if {$neighbour == $index || $neighbour == $index + 1} {
                error $value
            }
            continue
        }
        lappend xs $drain
        lappend ys [expr {log($value)}]
    }
    return [expr {exp([monotone $xs $ys $vds])}]
}

# Monotone cubic through points (xs ascending) read at x. The slope at an
# inner point is the weighted harmonic mean of the secants on either side,
# or zero where they differ in sign. At the first and the last point it
# is the secant next to it: the three-point end formula overshoots at the
# knee of gm/gds, where the curve bends hard within one interval.
proc zantrim::lookup::monotone {xs ys x} {
    set count [llength $xs]

    # interval that holds x
    for {set point 0} {$point < $count - 2} {incr point} {
        if {$x <= [lindex $xs $point+1]} {
            break
        }
    }

    # Hermite cubic on it, from the slopes at its two ends
    set width [expr {double([lindex $xs $point+1] - [lindex $xs $point])}]
    set left [slope $xs $ys $point]
    set right [slope $xs $ys [expr {$point + 1}]]
    set t [expr {($x - [lindex $xs $point]) / $width}]
    return [expr {(2 * $t**3 - 3 * $t**2 + 1) * [lindex $ys $point]
        + ($t**3 - 2 * $t**2 + $t) * $width * $left
        + (-2 * $t**3 + 3 * $t**2) * [lindex $ys $point+1]
        + ($t**3 - $t**2) * $width * $right}]
}

# Slope of the monotone cubic at one of its points
proc zantrim::lookup::slope {xs ys point} {
    set last [expr {[llength $xs] - 1}]
    if {$point == 0} {
        return [secant $xs $ys 0]
    }
    if {$point == $last} {
        return [secant $xs $ys [expr {$last - 1}]]
    }
    set before [secant $xs $ys [expr {$point - 1}]]
    set after [secant $xs $ys $point]
    if {$before * $after <= 0} {
        return 0.0
    }
    set width [expr {double([lindex $xs $point+1] - [lindex $xs $point])}]
    set previous [expr {double([lindex $xs $point] - [lindex $xs $point-1])}]
    set first [expr {2 * $width + $previous}]
    set second [expr {$width + 2 * $previous}]
    return [expr {($first + $second) / ($first / $before + $second / $after)}]
}

proc zantrim::lookup::secant {xs ys index} {
    return [expr {([lindex $ys $index+1] - [lindex $ys $index]) / double([lindex $xs $index+1] - [lindex $xs $index])}]
}

# Every column of one sweep at a VGS or a current density (id_w), read
# between the two rows around it, linear in VGS and in ln(id_w)
proc zantrim::lookup::sample {table length vds key value} {
    lassign [around $table $length $vds $key $value] columns lower upper weight

    set point {}
    foreach column [dict get $table columns] {
        set values [dict get $columns $column]
        set low [lindex $values $lower]
        set high [lindex $values $upper]
        if {$column eq "id_w" && $low > 0 && $high > 0} {
            dict set point $column [expr {exp(log($low) + $weight * (log($high) - log($low)))}]
        } else {
            dict set point $column [expr {$low + $weight * ($high - $low)}]
        }
    }
    return $point
}

# Column lists of a sweep, the two rows around a VGS or current density
# and the weight of the upper one. The rows are found by bisection, so
# the key must rise strictly with VGS; a sweep where it does not fails
# rather than reads the wrong pair of rows.
proc zantrim::lookup::around {table length vds key value} {
    set curve [dict get $table curves [list $length $vds]]
    set columns [dict get $curve columns]
    set keys [dict get $columns $key]
    set first [lindex $keys 0]
    set last [lindex $keys end]
    if {$value < $first || $value > $last} {
        error "$key = [format %.4g $value] is outside table [dict get $table path] at L = $length um, VDS = $vds V ([format %.4g $first] to [format %.4g $last])"
    }
    if {[llength $keys] < 2} {
        error "$key = $value is not reached in table [dict get $table path] at L = $length um, VDS = $vds V"
    }
    if {$key ni [dict get $curve rising]} {
        error "$key does not rise with VGS in table [dict get $table path] at L = $length um, VDS = $vds V, so no point is read by it"
    }

    # first row at or above the value
    set lower 0
    set upper [expr {[llength $keys] - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[lindex $keys $middle] < $value} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set lower [expr {$upper - 1}]

    set below [lindex $keys $lower]
    set above [lindex $keys $upper]
    if {$key eq "id_w"} {
        set weight [expr {$above == $below ? 0.0 : log($value / $below) / log($above / $below)}]
    } else {
        set weight [expr {$above == $below ? 0.0 : ($value - $below) / double($above - $below)}]
    }
    return [list $columns $lower $upper $weight]
}

# Every column at (L, VDS) for a given VGS or current density. Linear in
# L and VDS, except gm/gds, which is read across VDS as in value.
proc zantrim::lookup::point {table length vds key value} {
    variable points
    if {$key ni {vgs id_w}} {
        error "a point is looked up by vgs or id_w, not $key"
    }
    set memo {}
    if {[dict exists $table serial]} {
        set memo [list [dict get $table serial] $length $vds $key $value]
        if {[dict exists $points $memo]} {
            return [dict get $points $memo]
        }
    }
    lassign [bracket [dict get $table lengths] $length L um $table] short long length_weight
    lassign [bracket [dict get $table drains] $vds VDS V $table] low high vds_weight
    set first [at_length $table $short $vds $low $high $vds_weight $key $value]
    if {$long == $short} {
        set second $first
    } else {
        set second [at_length $table $long $vds $low $high $vds_weight $key $value]
    }
    set point {}
    dict for {column value} $first {
        dict set point $column [expr {$value + $length_weight * ([dict get $second $column] - $value)}]
    }
    if {[llength $memo]} {
        dict set points $memo $point
    }
    return $point
}

# Every column of one stored length between the two stored VDS values
# around vds (low and high, the same on a stored value). gm/gds is read
# on the monotone cubic of across, from the sweeps at low and high and at
# one more VDS on each side where that sweep reaches the point.
proc zantrim::lookup::at_length {table length vds low high weight key value} {
    set near [swept $table $length $low $key $value]
    if {$high == $low} {
        set far $near
    } else {
        set far [swept $table $length $high $key $value]
    }
    set point {}
    dict for {column first} $near {
        dict set point $column [expr {$first + $weight * ([dict get $far $column] - $first)}]
    }
    if {$low != $high} {
        set drains [dict get $table drains]
        set index [lsearch -exact -real $drains $low]
        set ratios [dict create [lindex $drains $index] [dict get $near gm_gds] \
            [lindex $drains $index+1] [dict get $far gm_gds]]
        foreach neighbour [list [expr {$index - 1}] [expr {$index + 2}]] {
            if {$neighbour < 0 || $neighbour >= [llength $drains]} continue
            set drain [lindex $drains $neighbour]
            if {![catch {swept $table $length $drain $key $value} outer]} {
                dict set ratios $drain [dict get $outer gm_gds]
            }
        }
        dict set point gm_gds [cubic_across $table $vds $low [list dict get $ratios] {}]
    }
    return $point
}

# A sample, read once per table and arguments. A loop that moves only the
# drain voltage of a device reads the same stored sweeps every round.
proc zantrim::lookup::swept {table length drain key value} {
    variable samples
    set memo [list [dict get $table serial] $length $drain $key $value]
    if {![dict exists $samples $memo]} {
        dict set samples $memo [sample $table $length $drain $key $value]
    }
    return [dict get $samples $memo]
}
