# Written netlist, symbol and benches against the topology, the sizes and the kit

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require zantrim

set cases [file join $root tests cases]
set kit [zantrim::kit::load sky130]
set sizes [zantrim::sizes::read [file join $root designs sky130 ota.sizes.tcl]]
set kit_models [dict values [dict get $kit devices]]
set pins [lrange [zantrim::topology::pins] 0 end]

interp alias {} read_text {} zantrim::writer::read_file

# Pins and devices (name -> kind and nets) of a connectivity case
proc read_connectivity {text} {
    set terminals {nfet 4 pfet 4 rhigh 3 rxhigh 3 mim 2}
    lassign [zantrim::spice::parse $text] -> records
    set subckt [lindex $records 0]
    if {[dict get $subckt card] ne ".subckt" || [lindex [dict get $subckt words] 1] ne "ota"
            || [dict get [lindex $records end] card] ne ".ends"} {
        error "connectivity case is no subcircuit ota"
    }
    set devices {}
    foreach record [lrange $records 1 end-1] {
        if {[dict get $record card] ne "instance"} {
            error "connectivity case holds a [dict get $record card] card at line [dict get $record line]"
        }
        set name [dict get $record name]
        set kind [dict get $record model]
        set nets [dict get $record nodes]
        if {![dict exists $terminals $kind]} {
            error "connectivity case: $name has an unknown kind '$kind'"
        }
        if {[llength $nets] != [dict get $terminals $kind]} {
            error "connectivity case: $name ($kind) has [llength $nets] nets, not [dict get $terminals $kind]"
        }
        if {[dict exists $devices $name]} {
            error "connectivity case: $name is there twice"
        }
        dict set devices $name [list $kind $nets]
    }
    return [list [lrange [dict get $subckt words] 2 end] $devices]
}

# Every difference between a netlist and a connectivity case, one line each
proc connectivity_faults {kit text case} {
    set labels {nfet {d g s b} pfet {d g s b} rhigh {end end body} rxhigh {end end body} mim {top bottom}}
    lassign $case pins devices
    lassign [zantrim::spice::parse $text] -> records
    set faults {}
    set subckt [lindex $records 0]
    if {[dict get $subckt card] ne ".subckt" || [lindex [dict get $subckt words] 1] ne "ota"} {
        lappend faults "no subcircuit ota"
    } elseif {[lrange [dict get $subckt words] 2 end] ne $pins} {
        lappend faults "pins [join [lrange [dict get $subckt words] 2 end]]"
    }
    set seen {}
    foreach record $records {
        if {[dict get $record card] ne "instance"} continue
        set name [dict get $record name]
        if {![dict exists $devices $name]} {
            lappend faults "$name is extra"
            continue
        }
        if {[dict exists $seen $name]} {
            lappend faults "$name is there twice"
            continue
        }
        dict set seen $name 1
        lassign [dict get $devices $name] kind nets
        set model [dict get $kit devices $kind]
        if {[dict get $record model] ne $model} {
            lappend faults "$name is [dict get $record model], not $model"
        }
        set nodes [dict get $record nodes]
        if {[llength $nodes] != [llength $nets]} {
            lappend faults "$name has [llength $nodes] terminals, not [llength $nets]"
            continue
        }
        foreach label [dict get $labels $kind] node $nodes net $nets {
            if {$node ne $net} {
                lappend faults "$name $label on $node, not $net"
            }
        }
    }
    foreach name [dict keys $devices] {
        if {![dict exists $seen $name]} {
            lappend faults "$name is missing"
        }
    }
    return $faults
}

# one fresh write
set scratch [zantrim::writer::scratch_folder]
set out [file join $scratch sky130]
set saved_home [array get ::env HOME]

# A failed write or parse ends this file, so the scratch folder goes first.
try {
    file mkdir [file join $scratch home]
    set ::env(HOME) [file join $scratch home]
    try {
        exec [info nameofexecutable] [file join $root bin zantrim] write --kit sky130 --out $out
    } finally {
        unset -nocomplain ::env(HOME)
        array set ::env $saved_home
    }

    set netlist_text [read_text [file join $out ota.spice]]
    lassign [zantrim::spice::parse $netlist_text] -> netlist
    set instances {}
    foreach record $netlist {
        if {[dict get $record card] eq "instance"} {
            dict set instances [dict get $record name] $record
        }
    }
    set benches {}
    foreach path [lsort [glob -directory [file join $out bench] *.sp]] {
        dict set benches [file tail $path] [lindex [zantrim::spice::parse [read_text $path] -title] 1]
    }

    # connectivity case, written from the circuit description and not
    # from the topology
    set case_text [read_text [file join $cases ota_connectivity.spice]]
    set case [read_connectivity $case_text]
    set committed_text [read_text [file join $root designs sky130 ota.spice]]
} on error {message options} {
    file delete -force $scratch
    return -options $options $message
}

# Within one part in a million
proc same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

# pins
test netlist-1.1 {the subcircuit has every pin of the pin table, in order} -body {
    set subckt [lindex $netlist 0]
    list [dict get $subckt card] [lindex [dict get $subckt words] 1] \
        [expr {[lrange [dict get $subckt words] 2 end] eq $pins}]
} -result {.subckt ota 1}

test netlist-1.2 {the symbol has every pin of the pin table, in order} -body {
    set order {}
    foreach line [split [read_text [file join $out ota.sym]] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) dir=(\S+)\}$} $line -> name direction]} {
            lappend order $name
            if {$direction ne [zantrim::topology::direction $name]} {
                lappend order "($direction)"
            }
        }
    }
    expr {$order eq $pins}
} -result 1

test netlist-1.3 {an instance of the symbol netlists with the pins in order} -body {
    set folder [file join $scratch instance]
    file mkdir $folder
    set lines {"v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"}
    lappend lines "C \{[file join $out ota.sym]\} 0 0 0 0 {name=x1}"
    set index 0
    foreach pin [zantrim::writer::symbol_pins [file join $out ota.sym]] {
        lassign $pin name x y
        lappend lines "C {lab_pin.sym} $x $y 0 0 \{name=l[incr index] lab=$name\}"
    }
    zantrim::writer::write_file [file join $folder top.sch] "[join $lines \n]\n"
    # xschem exits with 10 whenever the top level holds an instance of a
    # subcircuit symbol, though it writes the netlist, so the test reads
    # the netlist and not the exit status.
    set rcfile [file join [zantrim::kit::pdk_path $kit] [dict get $kit xschemrc]]
    file mkdir [file join $folder home .xschem]
    set ::env(HOME) [file join $folder home]
    catch {exec xschem -x -q --rcfile $rcfile -n -s -o $folder -N top.spice [file join $folder top.sch] 2>@1}
    unset ::env(HOME)
    array set ::env $saved_home
    lsearch -inline -regexp [split [read_text [file join $folder top.spice]] \n] {^x1 }
} -result "x1 [join $pins] ota"

# instances
test netlist-2.1 {the netlist holds exactly the topology's instances} -body {
    set expected {}
    foreach instance [zantrim::topology::ota] {
        lappend expected X[dict get $instance name]
    }
    list [dict size $instances] [expr {[lsort [dict keys $instances]] eq [lsort $expected]}]
} -result {60 1}

test netlist-2.2 {every instance is the kit's device on the topology's nets} -body {
    set wrong {}
    foreach instance [zantrim::topology::ota] {
        set record [dict get $instances X[dict get $instance name]]
        if {[dict get $record model] ne [dict get $kit devices [dict get $instance kind]]
                || [dict get $record nodes] ne [dict get $instance nets]} {
            lappend wrong [dict get $record name]
        }
    }
    set wrong
} -result {}

test netlist-2.3 {every transistor has the W, L and nf of the sizes} -body {
    set wrong {}
    set count 0
    foreach instance [zantrim::topology::ota] {
        if {[dict get $instance kind] ni {nfet pfet}} continue
        set record [dict get $instances X[dict get $instance name]]
        set device [dict get $sizes devices [dict get $instance size]]
        foreach {key sizes_key} {w W l L nf ng} {
            if {![same [zantrim::spice::parameter $record $key] [dict get $device $sizes_key]]} {
                lappend wrong "[dict get $record name] $key"
            }
        }
        incr count
    }
    list $count $wrong
} -result {51 {}}

test netlist-2.4 {every MIM side and resistor length follows from the sizes} -body {
    set wrong {}
    set count 0
    foreach instance [zantrim::topology::ota] {
        set kind [dict get $instance kind]
        if {$kind in {nfet pfet}} continue
        set record [dict get $instances X[dict get $instance name]]
        set value [dict get $sizes [dict get $instance size]]
        if {$kind eq "mim"} {
            set side [zantrim::kit::mim_side $kit $value]
            set ok [expr {[same [zantrim::spice::parameter $record w] $side]
                && [same [zantrim::spice::parameter $record l] $side]}]
        } else {
            set ok [same [zantrim::spice::parameter $record l] [zantrim::kit::res_length $kit $kind $value]]
        }
        if {!$ok} {
            lappend wrong [dict get $record name]
        }
        incr count
    }
    list $count $wrong
} -result {9 {}}

test netlist-2.5 {the netlist holds no card besides the subcircuit and its instances} -body {
    set cards {}
    foreach record $netlist {
        dict incr cards [dict get $record card]
    }
    set cards
} -result {.subckt 1 instance 60 .ends 1}

# multipliers
test netlist-3.1 {kit devices in the netlist carry m=1 only} -body {
    set missing {}
    dict for {name record} $instances {
        if {![dict exists $record params m]} {
            lappend missing $name
        }
    }
    list $missing [zantrim::spice::multiplier_faults $netlist $kit_models]
} -result {{} {}}

test netlist-3.2 {no instance in a bench carries a multiplier} -body {
    set faults {}
    dict for {name records} $benches {
        lappend faults $name [zantrim::spice::multiplier_faults $records $kit_models]
    }
    set faults
} -result {ac.sp {} noise.sp {} op.sp {} start.sp {} stb.sp {} swing.sp {} tia.sp {} trim.sp {}}

test netlist-3.3 {the checker flags m on own subcircuits and m or mult other than 1 on kit devices} -body {
    lassign [zantrim::spice::parse [read_text [file join $cases multiplier.spice]]] -> records
    zantrim::spice::multiplier_faults $records $kit_models
} -result {{XM2 (sky130_fd_pr__nfet_01v8) carries m=2} {XR2 (sky130_fd_pr__res_high_po_0p35) carries mult=2} {xown1 (cell) carries m=1} {xown2 (cell) carries mult=1}}

# benches
# The stb bench puts the probe between the outputs and the sense pins, the
# swing and tia benches close their loops through resistors and the trim
# bench through switches, so none of them has the direct unity-gain wiring
# of the others.
test netlist-4.1 {each bench calls ota once, in unity-gain feedback, sense pins on the outputs} -body {
    set report {}
    dict for {name records} $benches {
        set calls {}
        set sources {}
        foreach record $records {
            if {[dict get $record card] ne "instance"} continue
            if {[dict get $record model] eq "ota"} {
                lappend calls [dict get $record nodes]
            } elseif {[string match -nocase v* [dict get $record name]]} {
                lappend sources [lrange [dict get $record nodes] 0 1]
            }
        }
        set nodes [lindex $calls 0]
        set net {}
        foreach pin $pins node $nodes {
            dict set net $pin $node
        }
        lappend report $name [llength $calls] [llength $nodes] \
            [expr {[dict get $net senp] eq [dict get $net outp] && [dict get $net senn] eq [dict get $net outn]}] \
            [expr {[list [dict get $net inn] [dict get $net outp]] in $sources
                && [list [dict get $net inp] [dict get $net outn]] in $sources}] \
            [lmap pin {trim[4] trim[3] trim[2] trim[1] trim[0] cal vss} {dict get $net $pin}]
    }
    set report
} -result {ac.sp 1 16 1 1 {vdd 0 0 0 0 0 0} noise.sp 1 16 1 1 {vdd 0 0 0 0 0 0} op.sp 1 16 1 1 {vdd 0 0 0 0 0 0} start.sp 1 16 1 1 {trim4 0 0 0 0 0 0} stb.sp 1 16 0 0 {vdd 0 0 0 0 0 0} swing.sp 1 16 1 0 {vdd 0 0 0 0 0 0} tia.sp 1 16 1 0 {vdd 0 0 0 0 0 0} trim.sp 1 16 1 0 {trim4 trim3 trim2 trim1 trim0 cal 0}}

test netlist-4.3 {the stb probe sits between the outputs and the sense pins, feedback and loads} -body {
    set records [dict get $benches stb.sp]
    set net {}
    set sources {}
    set loads {}
    foreach record $records {
        if {[dict get $record card] ne "instance"} continue
        set nodes [dict get $record nodes]
        if {[dict get $record model] eq "ota"} {
            foreach pin $pins node $nodes {
                dict set net $pin $node
            }
        } elseif {[string match -nocase v* [dict get $record name]]} {
            lappend sources [lrange $nodes 0 1]
        } elseif {[string match -nocase c* [dict get $record name]]} {
            lappend loads [lindex $nodes 0]
        }
    }
    set far_p [dict get $net senp]
    set far_n [dict get $net senn]
    list \
        [expr {[list $far_p [dict get $net outp]] in $sources && [list $far_n [dict get $net outn]] in $sources}] \
        [expr {[list [dict get $net inn] $far_p] in $sources && [list [dict get $net inp] $far_n] in $sources}] \
        [expr {$far_p in $loads && $far_n in $loads}]
} -result {1 1 1}

# Port groups of a code-model instance, brackets dropped: [a b] c -> {a b} c
proc port_groups {nodes} {
    lmap group [regexp -all -inline {\[[^\]]*\]|[^\s\[\]]+} [join $nodes]] {
        string trim $group {[]}
    }
}

test netlist-4.4 {the trim bench wires the controller, its comparator and its loop switches} -body {
    set net {}
    set coded {}
    set switches {}
    set models {}
    foreach record [dict get $benches trim.sp] {
        set card [dict get $record card]
        if {$card eq ".model"} {
            dict set models [lindex [dict get $record words] 1] [lindex [dict get $record words] 2]
            continue
        }
        if {$card ne "instance"} continue
        set name [string tolower [dict get $record name]]
        set nodes [dict get $record nodes]
        if {[dict get $record model] eq "ota"} {
            foreach pin $pins node $nodes {
                dict set net $pin $node
            }
        } elseif {[string match s* $name]} {
            dict set switches [lrange $nodes 0 1] [lindex $nodes 2]
        } elseif {[string match a* $name]} {
            lassign [port_groups $nodes] inputs outputs model
            dict set coded $model [list $inputs $outputs]
        }
    }
    lassign [dict get $coded sar] sar_in sar_out
    lassign [dict get $coded sign] sign_in sign_out
    lassign [dict get $coded logic_out] bridge_in bridge_out
    lassign [dict get $coded both] hold_in hold_out
    lassign [dict get $coded flip] loop_in loop_out
    set pin_nodes [lmap pin {trim[4] trim[3] trim[2] trim[1] trim[0] cal} {dict get $net $pin}]
    set loop [lindex $bridge_out [lsearch -exact $bridge_in $loop_out]]
    list \
        [dict get $models sar] \
        [list $sign_in $sign_out [lindex $sar_in 3]] \
        [expr {[lrange $bridge_in 0 5] eq [lrange $sar_out 0 5] && [lrange $bridge_out 0 5] eq $pin_nodes}] \
        [list $hold_in $loop_in] \
        [expr {[dict get $switches [list [dict get $net inn] [dict get $net outp]]] eq $loop
            && [dict get $switches [list [dict get $net inp] [dict get $net outn]]] eq $loop}]
} -result {{d_cosim(simulation="$ROOT/build/controller/ota_trim_sar.so")} {{%vd(outp outn)} comp comp} 1 {{cal_d ~done_d} hold_d} 1}

# The code that a trim bench reads back from its trim pins, run in ngspice
# with the pins held at the bits of code (trim[k] at vdd for bit k)
proc read_back {bench code name} {
    global scratch
    set text [read_text $bench]
    set lines {}
    foreach vector {half last code} {
        if {![regexp -line "^let $vector = .*\$" $text line]} {
            error "[file tail $bench] has no 'let $vector' line"
        }
        lappend lines $line
    }
    set deck [list "* code read back by $name" "vdd vdd 0 1.8"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend deck "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? 1.8 : 0}]"
    }
    lappend deck .control "tran 1n 10n" {*}$lines {echo "code = $&code"} .endc .end
    set folder [file join $scratch read_back $name]
    file mkdir $folder
    set path [file join $folder code$code.sp]
    zantrim::writer::write_file $path "[join $deck \n]\n"
    set log [exec ngspice -b $path 2>@1]
    return [expr {int([dict get [zantrim::sim::figures $log code] code])}]
}

test netlist-4.6 {the written and the committed trim bench weigh trim bit k by 2^k when they read the code back} -body {
    set codes {1 2 4 8 16 21 10 31 0}
    list [lmap code $codes {read_back [file join $out bench trim.sp] $code written}] \
        [lmap code $codes {read_back [file join $root designs sky130 bench trim.sp] $code committed}]
} -result {{1 2 4 8 16 21 10 31 0} {1 2 4 8 16 21 10 31 0}}

# The TIA as design review R1 has it: inp on vcm, Rf and Cf from each
# output to the input on its side, and the sample from the stimulus to inn
# (rser to el, then cpar and rpar from el to inn)
test netlist-4.5 {the tia bench ties inp to vcm and puts the feedback and the sample where R1 wants them} -body {
    set net {}
    set parts {}
    foreach record [dict get $benches tia.sp] {
        if {[dict get $record card] ne "instance"} continue
        set name [string tolower [dict get $record name]]
        set nodes [dict get $record nodes]
        if {[dict get $record model] eq "ota"} {
            foreach pin $pins node $nodes {
                dict set net $pin $node
            }
        } elseif {[string index $name 0] in {r c v}} {
            lappend parts [list [string index $name 0] [lrange $nodes 0 1] [lrange [dict get $record words] 3 end]]
        }
    }
    set wanted [list \
        [list v [list [dict get $net inp] [dict get $net vcm]] {dc 0}] \
        [list r [list [dict get $net outp] [dict get $net inn]] {{{rf}}}] \
        [list c [list [dict get $net outp] [dict get $net inn]] {{{cf}}}] \
        [list r [list [dict get $net outn] [dict get $net inp]] {{{rf}}}] \
        [list c [list [dict get $net outn] [dict get $net inp]] {{{cf}}}] \
        [list r {stim el} {{{rser}}}] \
        [list c [list el [dict get $net inn]] {{{cpar}}}] \
        [list r [list el [dict get $net inn]] {{{rpar}}}] \
        {v {stim 0} {{sin({vcmref} {vstim} {freq})}}}]
    set found [lmap part $wanted {expr {$part in $parts}}]
    set params [regexp -all -inline -line {^\.param (?:rf|freq|rser)=.*$} [read_text [file join $out bench tia.sp]]]
    list $found [list [dict get $net senp] [dict get $net senn]] $params
} -result {{1 1 1 1 1 1 1 1 1} {outp outn} {{.param rf=13.5k cf=1p} {.param freq=100k vstim=0.2} {.param rser=27k cpar=1n rpar=1Meg}}}

test netlist-4.2 {no bench holds models or a netlist} -body {
    set found {}
    dict for {name records} $benches {
        foreach record $records {
            if {[dict get $record card] in {.lib .include .inc .subckt}} {
                lappend found "$name [dict get $record card]"
            }
        }
    }
    set found
} -result {}

# reader
test netlist-5.1 {parameters may be expressions of the instance's own parameters} -body {
    lassign [zantrim::spice::parse "XM1 d g s b model L=0.5 W={2*96}\n+ nf=96 as='int((nf+2)/2) * W/nf * 0.29'"] -> records
    set record [lindex $records 0]
    list [zantrim::spice::parameter $record w] [format %.6g [zantrim::spice::parameter $record as]]
} -result {192.0 28.42}

test netlist-5.2 {an unreadable card fails} -body {
    zantrim::spice::parse [read_text [file join $cases unreadable.spice]]
} -returnCodes error -result {line 3: unbalanced quote or bracket in 'XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W='4*2'}

test netlist-5.3 {an unknown name in a value fails} -body {
    zantrim::spice::value {2*wide} {w 2}
} -returnCodes error -result {unknown name 'wide' in '2*wide'}

# the writer's own netlist check
test netlist-6.1 {the written netlist passes the writer's check} -body {
    zantrim::writer::check_netlist $kit $netlist_text
} -result {}

test netlist-6.2 {one instance fewer fails the check} -body {
    set lines [split $netlist_text \n]
    set first [lsearch -regexp $lines {^XMIN4 }]
    zantrim::writer::check_netlist $kit [join [lreplace $lines $first $first+1] \n]
} -returnCodes error -result {xschem netlist holds 59 of the 60 instances}

test netlist-6.3 {one instance more fails the check} -body {
    set lines [split $netlist_text \n]
    set first [lsearch -regexp $lines {^XMIN4 }]
    set copy [lrange $lines $first $first+1]
    lset copy 0 [regsub {^XMIN4 } [lindex $copy 0] {XMIN5 }]
    zantrim::writer::check_netlist $kit [join [linsert $lines $first {*}$copy] \n]
} -returnCodes error -result {xschem netlist holds an unexpected instance XMIN5}

test netlist-6.4 {two pins out of order fail the check} -body {
    zantrim::writer::check_netlist $kit [string map {".subckt ota inp inn " ".subckt ota inn inp "} $netlist_text]
} -returnCodes error -match glob -result {xschem netlist has the pins inn inp outp *}

test netlist-6.5 {a kit device with m=2 fails the check} -body {
    set lines [split $netlist_text \n]
    set first [lsearch -regexp $lines {^XM1 }]
    lset lines $first+1 [regsub { m=1$} [lindex $lines $first+1] { m=2}]
    zantrim::writer::check_netlist $kit [join $lines \n]
} -returnCodes error -result {xschem netlist: XM1 (sky130_fd_pr__pfet_01v8) carries m=2}

# connectivity
test netlist-7.1 {the written netlist has the connectivity of the circuit description} -body {
    connectivity_faults $kit $netlist_text $case
} -result {}

test netlist-7.2 {the committed netlist has the connectivity of the circuit description} -body {
    connectivity_faults $kit $committed_text $case
} -result {}

test netlist-7.3 {a missing device is caught} -body {
    set lines [split $netlist_text \n]
    set first [lsearch -regexp $lines {^XMIN4 }]
    connectivity_faults $kit [join [lreplace $lines $first $first+1] \n] $case
} -result {{XMIN4 is missing}}

test netlist-7.4 {an extra device is caught} -body {
    set lines [split $netlist_text \n]
    set first [lsearch -regexp $lines {^XMIN4 }]
    set copy [lrange $lines $first $first+1]
    lset copy 0 [regsub {^XMIN4 } [lindex $copy 0] {XMIN5 }]
    connectivity_faults $kit [join [linsert $lines $first {*}$copy] \n] $case
} -result {{XMIN5 is extra}}

test netlist-7.5 {a trim switch on the other first-stage node is caught} -body {
    connectivity_faults $kit [string map {"XMSN2 d2 tb2 n1n vss" "XMSN2 d2 tb2 n1p vss"} $netlist_text] $case
} -result {{XMSN2 s on n1p, not n1n}}

test netlist-7.6 {swapped ends of a resistor, a wrong device and a wrong bulk are caught} -body {
    connectivity_faults $kit [string map {
        "XRZ1 zp n1p vss" "XRZ1 n1p zp vss"
        "XM3 n1p cmc vss vss sky130_fd_pr__nfet_01v8" "XM3 n1p cmc vss vss sky130_fd_pr__pfet_01v8"
        "XM1 n1p inp tail tail" "XM1 n1p inp tail vdd"
    } $netlist_text] $case
} -result {{XM1 b on vdd, not tail} {XM3 is sky130_fd_pr__pfet_01v8, not sky130_fd_pr__nfet_01v8} {XRZ1 end on n1p, not zp} {XRZ1 end on zp, not n1p}}

test netlist-7.7 {two pins out of order are caught} -body {
    connectivity_faults $kit [string map {".subckt ota inp inn " ".subckt ota inn inp "} $netlist_text] $case
} -result {{pins inn inp outp outn senp senn vcm ibias trim[4] trim[3] trim[2] trim[1] trim[0] cal vdd vss}}

test netlist-7.8 {a case device with a net too few fails} -body {
    read_connectivity [string map {"XM1 n1p inp tail tail pfet" "XM1 n1p inp tail pfet"} $case_text]
} -returnCodes error -result {connectivity case: XM1 (pfet) has 3 nets, not 4}

test netlist-7.9 {a case device of an unknown kind fails} -body {
    read_connectivity [string map {"XCC1 zp outp mim" "XCC1 zp outp cap"} $case_text]
} -returnCodes error -result {connectivity case: XCC1 has an unknown kind 'cap'}

test netlist-7.10 {a case without its subcircuit line fails} -body {
    read_connectivity [regsub -line {^\.subckt .*$} $case_text {}]
} -returnCodes error -result {connectivity case is no subcircuit ota}

# trim offset at mid code
proc under_one_step {vod step} {
    expr {abs($vod) < $step ? "under one step" : "vod_mv $vod against a step of [format %.3f $step] mV"}
}

test netlist-8.1 {at trim code 16 the differential output in unity-gain feedback at tt is under one step} -body {
    set figures [zantrim::sim::run $kit [file join $out checks op_show.sp] [file join $out ota.spice] tt \
        op_show_tt {vod_mv pair_gm} [file join $scratch runs]]
    set vod [dict get $figures vod_mv]
    set step [expr {2e3 * [dict get $sizes iu] / [dict get $figures pair_gm]}]
    under_one_step $vod $step
} -result {under one step}

test netlist-8.2 {an output just under one step either way passes, just past it fails} -body {
    lmap vod {0.3186 0.3188 -0.3186 -0.3188} {under_one_step $vod 0.3187}
} -result {{under one step} {vod_mv 0.3188 against a step of 0.319 mV} {under one step} {vod_mv -0.3188 against a step of 0.319 mV}}

file delete -force $scratch
cleanupTests
