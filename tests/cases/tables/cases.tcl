#!/usr/bin/env tclsh
# Writes linear.csv and reversed.csv beside it: tclsh tests/cases/tables/cases.tcl

# Every column is linear in L and in gm/ID along each sweep. Along VDS
# every column is linear except gm/gds, whose log is linear, because the
# lookup reads ln(gm/gds) across VDS. gm/ID peaks at 24 S/A at VGS 0.3 V.
set folder [file dirname [file normalize [info script]]]
set sweep {0.2 22 0.3 24 0.4 20 0.5 15 0.6 10 0.7 6}

proc row {length vds vgs gm_id} {
    set base [expr {$gm_id + 16 + 20 * $length}]
    set linear [expr {$base + 30 * ($vds - 0.2)}]
    set columns [list $length $vds $vgs]
    lappend columns [format %.6g [expr {$linear * 1e-7}]] $gm_id \
        [format %.6g [expr {$base * 2 ** (($vds - 0.2) / 0.4)}]] \
        [format %.6g [expr {(1 + $length + $vds) * 1e9}]] \
        [format %.6g [expr {0.05 + 0.1 * $vds}]] \
        [format %.6g [expr {($gm_id + 1 + $length + $vds) * 1e-9}]] \
        [format %.6g [expr {(10 * $length + 10 * $vds) * 1e-9}]]
    return [join $columns ,]
}

proc write {path first rows} {
    set lines [list $first "# kit: sky130" "# corner: tt_027" "# device: nfet sky130_fd_pr__nfet_01v8" \
        "# temperature: 27 C" "# finger width: 2.0 um" l,vds,vgs,id_w,gm_id,gm_gds,ft,vdsat,vn_thermal,vn_flicker]
    set channel [open $path w]
    puts $channel [join [concat $lines $rows] \n]
    close $channel
}

set rows {}
foreach length {0.5 1 2} {
    foreach vds {0.2 0.6 1.0} {
        foreach {vgs gm_id} $sweep {
            lappend rows [row $length $vds $vgs $gm_id]
        }
    }
}
write [file join $folder linear.csv] \
    "# lookup test case written by tests/cases/tables/cases.tcl: sweeps in ascending order" $rows
write [file join $folder reversed.csv] \
    "# lookup test case written by tests/cases/tables/cases.tcl: the rows of linear.csv with L, VDS and VGS in descending order" \
    [lreverse $rows]
