# Two-stage Miller OTA: instances, their size keys and their nets

namespace eval zantrim::topology {
    namespace export ota pins

    # pin order of the ota subcircuit
    variable pins {
        inp inn outp outn senp senn vcm ibias
        trim[4] trim[3] trim[2] trim[1] trim[0] cal vdd vss
    }
    # the two halves of each differential circuit: the signal path, and
    # the common-mode error amplifier that compares cms with vcm
    variable halves {
        {inp inn n1p n1n outp outn zp zn senp senn}
        {et1 et2 cmc cmr cms vcm}
    }
    variable directions {
        inp in inn in outp out outn out senp inout senn inout vcm in ibias inout
        trim[4] in trim[3] in trim[2] in trim[1] in trim[0] in cal in
        vdd inout vss inout
    }
}

proc zantrim::topology::pins {} {
    variable pins
    return $pins
}

proc zantrim::topology::direction {pin} {
    variable directions
    return [dict get $directions $pin]
}

# Each instance: name kind size-key net-list. MOS nets are d g s b,
# resistors r0 r1 body, MIM c0 (top plate) c1.
proc zantrim::topology::ota {} {
    set rows {
        MB1  nfet MB1  {ibias ibias vss vss}
        MB2  nfet MB2  {pb ibias vss vss}
        MB3  pfet MB3  {pb pb vdd vdd}
        MB4  nfet MB4  {pdac ibias vss vss}
        MDR  pfet MDR  {pdac pdac vdd vdd}

        M5   pfet M5   {tail pb vdd vdd}
        M1   pfet M1   {n1p inp tail tail}
        M2   pfet M2   {n1n inn tail tail}
        M3   nfet M3   {n1p cmc vss vss}
        M4   nfet M4   {n1n cmc vss vss}

        M6   nfet M6   {outp n1p vss vss}
        M6B  nfet M6B  {outn n1n vss vss}
        M7   pfet M7   {outp pb vdd vdd}
        M7B  pfet M7B  {outn pb vdd vdd}
        CC1  mim  cc   {zp outp}
        CC2  mim  cc   {zn outn}
        RZ1  rhigh rz  {zp n1p vss}
        RZ2  rhigh rz  {zn n1n vss}

        RCM1 rxhigh rcm {senp cms vss}
        RCM2 rxhigh rcm {senn cms vss}
        CCM1 mim  ccm  {cms senp}
        CCM2 mim  ccm  {cms senn}
        MET1 pfet MET1 {et1 pb vdd vdd}
        MET2 pfet MET2 {et2 pb vdd vdd}
        RDEG rhigh rdeg {et1 et2 vss}
        MCR1 pfet MCR1 {et1 pdac vdd vdd}
        MCR2 pfet MCR2 {et2 pdac vdd vdd}
        ME1  pfet ME1  {cmc cms et1 et1}
        ME2  pfet ME2  {cmr vcm et2 et2}
        MD1  nfet MD1  {cmc cmc vss vss}
        MD2  nfet MD2  {cmr cmr vss vss}

        MCN  nfet MCAL {inp cal inn vss}
        MCP  pfet MCAL {inp calb inn vdd}
        MCIP pfet MCAL {calb cal vdd vdd}
        MCIN nfet MCAL {calb cal vss vss}
    }

    # trim DAC: bit k steers 2^k unit currents into n1p when trim[k] is high
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend rows \
            MU$bit  pfet MU$bit [list d$bit pdac vdd vdd] \
            MSP$bit nfet MSW    [list d$bit trim\[$bit\] n1p vss] \
            MSN$bit nfet MSW    [list d$bit tb$bit n1n vss] \
            MIP$bit pfet MINV   [list tb$bit trim\[$bit\] vdd vdd] \
            MIN$bit nfet MINV   [list tb$bit trim\[$bit\] vss vss]
    }

    set instances {}
    foreach {name kind size nets} $rows {
        lappend instances [dict create name $name kind $kind size $size nets $nets]
    }
    return $instances
}

# Transistors that must be sized alike, in pairs of size keys: an
# instance and the one on its nets with the halves of a differential
# circuit swapped. Instances that share a size key need no check.
proc zantrim::topology::matched {} {
    variable halves
    set transistors [lmap instance [ota] {
        if {[dict get $instance kind] ni {nfet pfet}} continue
        set instance
    }]
    set pairs {}
    foreach half $halves {
        set swap {}
        foreach {one other} $half {
            dict set swap $one $other
            dict set swap $other $one
        }
        foreach instance $transistors {
            set nets [dict get $instance nets]
            set mirrored [lmap net $nets {expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}}]
            if {$mirrored eq $nets} continue
            foreach other $transistors {
                if {[dict get $other nets] ne $mirrored || [dict get $other kind] ne [dict get $instance kind]} continue
                set pair [lsort [list [dict get $instance size] [dict get $other size]]]
                if {[lindex $pair 0] ne [lindex $pair 1] && $pair ni $pairs} {
                    lappend pairs $pair
                }
            }
        }
    }
    return $pairs
}
