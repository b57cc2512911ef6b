# kusel layout primitives

namespace eval kusel {
    variable home [file dirname [file normalize [info script]]]
}

source [file join $kusel::home rules.tcl]
source [file join $kusel::home draw.tcl]
source [file join $kusel::home mos.tcl]
source [file join $kusel::home res.tcl]
source [file join $kusel::home ring.tcl]
source [file join $kusel::home route.tcl]
source [file join $kusel::home check.tcl]

package provide kusel 0.1
