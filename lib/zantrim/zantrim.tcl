# zantrim: sizing, views and benches for the fully differential OTA

package require Tcl 8.6
package provide zantrim 0.1

namespace eval zantrim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {kit topology sizes spice writer benches sim compare tables lookup spec sizer predict rtl} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
