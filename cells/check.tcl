# Layout check driver

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root kusel]
package require kusel
cd $root

# Each entry is a cell and the two drain nets whose centroids must agree
if {![info exists ::env(CHECKS)] || $::env(CHECKS) eq ""} {
    puts stderr "check: set CHECKS to entries of the form cell:net_a:net_b"
    exit 1
}

set failures 0
foreach entry $::env(CHECKS) {
    lassign [split $entry :] cell net_a net_b
    puts "check $cell"
    foreach call [list [list kusel::check_guard_ring $cell] [list kusel::check_centroid $cell $net_a $net_b]] {
        if {[catch $call message]} {
            puts "check $cell: FAIL [lindex $call 0]: $message"
            incr failures
        } else {
            puts "check $cell: pass [lindex $call 0]"
        }
    }
}
puts "check: $failures failures"
exit [expr {$failures > 0}]
