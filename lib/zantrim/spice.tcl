# SPICE deck reader: cards, instances and parameter values

namespace eval zantrim::spice {
    variable functions {int abs sqrt min max pow exp log log10 floor ceil}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Join continuation lines and drop comments. With -title the first line
# is the deck's title and is returned apart.
proc zantrim::spice::cards {text {mode {}}} {
    set lines [split $text \n]
    set title {}
    if {$mode eq "-title"} {
        set title [lindex $lines 0]
        set lines [lrange $lines 1 end]
    }
    set cards {}
    set number 0
    if {$mode eq "-title"} {incr number}
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        regsub {\s+\$\s.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "line $number continues no card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number [string trim $line]]
    }
    return [list $title $cards]
}

# Split a card into words. Quoted and braced expressions stay whole, and
# "name = value" becomes one word.
proc zantrim::spice::words {card} {
    set words {}
    set word {}
    set depth 0
    set quoted 0
    foreach char [split $card {}] {
        if {$quoted} {
            append word $char
            if {$char eq "'"} {set quoted 0}
            continue
        }
        switch -- $char {
            ' {set quoted 1; append word $char}
            \{ - ( {incr depth; append word $char}
            \} - ) {incr depth -1; append word $char}
            default {
                if {[string is space $char] && $depth == 0} {
                    if {$word ne ""} {lappend words $word}
                    set word {}
                } else {
                    append word $char
                }
            }
        }
    }
    if {$quoted || $depth != 0} {
        error "unbalanced quote or bracket in '$card'"
    }
    if {$word ne ""} {lappend words $word}

    set joined {}
    foreach word $words {
        if {[llength $joined] && ([string index $word 0] eq "=" || [string index [lindex $joined end] end] eq "=")} {
            lset joined end [lindex $joined end]$word
        } else {
            lappend joined $word
        }
    }
    if {[string index [lindex $joined end] end] eq "="} {
        error "parameter without a value in '$card'"
    }
    return $joined
}

# Read a netlist or deck into records. Each record is a dict with line,
# card (a dot card in lower case, or "instance"), words, and for an
# instance name, nodes, model and params. Lines between .control and
# .endc are ngspice commands and are kept as card "command".
proc zantrim::spice::parse {text {mode {}}} {
    lassign [cards $text $mode] title cards
    set records {}
    set control 0
    foreach entry $cards {
        lassign $entry number card
        set first [string tolower [lindex [split $card] 0]]
        if {$control} {
            if {$first eq ".endc"} {
                set control 0
            }
            lappend records [dict create line $number card [expr {$control ? "command" : ".endc"}] words [list $card]]
            continue
        }
        if {[catch {words $card} words]} {
            error "line $number: $words"
        }
        if {$first eq ".control"} {
            set control 1
            lappend records [dict create line $number card .control words $words]
            continue
        }
        if {[string index $first 0] eq "."} {
            lappend records [dict create line $number card $first words $words]
            continue
        }
        if {![regexp {^[a-z]} $first]} {
            error "line $number: cannot read '$card'"
        }
        if {[catch {instance $words} record]} {
            error "line $number: $record"
        }
        lappend records [dict merge [dict create line $number card instance] $record]
    }
    if {$control} {
        error ".control block without .endc"
    }
    return [list $title $records]
}

# Nodes, model and parameters of an instance card. Subcircuit calls
# end their positional words with the subcircuit name; other elements
# keep it empty and hold their value among the nodes.
proc zantrim::spice::instance {words} {
    set name [lindex $words 0]
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "positional word '$word' after the parameters of $name"
        } else {
            lappend positional $word
        }
    }
    set model {}
    set nodes $positional
    if {[string tolower [string index $name 0]] eq "x"} {
        if {[llength $positional] < 2} {
            error "subcircuit call $name has no nodes"
        }
        set model [lindex $positional end]
        set nodes [lrange $positional 0 end-1]
    }
    return [dict create name $name words $words nodes $nodes model $model params $params]
}

# Number of a SPICE value or expression. Names are looked up in the
# dict scope (lower-case keys, values themselves SPICE expressions).
proc zantrim::spice::value {text {scope {}} {depth 0}} {
    variable functions
    variable suffixes
    if {$depth > 20} {
        error "parameters refer to each other in a loop at '$text'"
    }
    set text [string trim $text]
    if {[regexp {^'(.*)'$} $text -> inner] || [regexp {^\{(.*)\}$} $text -> inner]} {
        set text $inner
    }

    set tcl {}
    set rest [string tolower $text]
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} continue
        if {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)(.*)$} $rest -> number unit rest]} {
            set scale 1.0
            foreach {suffix factor} $suffixes {
                if {[string match $suffix* $unit]} {
                    set scale $factor
                    break
                }
            }
            append tcl " " [expr {double($number) * $scale}]
            continue
        }
        if {[regexp {^([a-z_][a-z0-9_]*)\s*(\(?)(.*)$} $rest -> word paren rest]} {
            if {$paren ne ""} {
                if {$word ni $functions} {
                    error "unknown function '$word' in '$text'"
                }
                append tcl " " $word (
                continue
            }
            if {![dict exists $scope $word]} {
                error "unknown name '$word' in '$text'"
            }
            append tcl " (" [value [dict get $scope $word] $scope [expr {$depth + 1}]] ")"
            continue
        }
        if {[regexp {^(\*\*|[-+*/(),])(.*)$} $rest -> operator rest]} {
            append tcl " " $operator
            continue
        }
        error "cannot read '$text' as a number"
    }
    if {[string trim $tcl] eq ""} {
        error "empty value"
    }
    if {[catch {expr $tcl} result]} {
        error "cannot evaluate '$text' ($result)"
    }
    return $result
}

# An instance's parameter as a number, with the instance's own
# parameters in scope (xschem writes ad='... W/nf ...').
proc zantrim::spice::parameter {instance key} {
    set params [dict get $instance params]
    if {![dict exists $params $key]} {
        error "[dict get $instance name] has no $key"
    }
    return [value [dict get $params $key] $params]
}

# Multiplier faults: an instance of an own subcircuit (a model that is
# not in the kit list) carries neither m nor mult, any other element
# carries them only as 1.
proc zantrim::spice::multiplier_faults {records kit_models} {
    set faults {}
    foreach record $records {
        if {[dict get $record card] ne "instance"} continue
        set name [dict get $record name]
        set params [dict get $record params]
        set model [dict get $record model]
        set own [expr {$model ne "" && $model ni $kit_models}]
        foreach key {m mult} {
            if {![dict exists $params $key]} continue
            set text [dict get $params $key]
            if {$own || [catch {value $text $params} number] || $number != 1} {
                lappend faults "$name ($model) carries $key=$text"
            }
        }
    }
    return $faults
}
