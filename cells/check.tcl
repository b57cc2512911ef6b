# Layout check driver

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root kusel]
package require kusel
cd $root

# Each entry is a cell, for the guard-ring check, and the two drain nets
# whose centroids must agree where the centroid check applies
if {![info exists ::env(CHECKS)] || $::env(CHECKS) eq ""} {
    puts stderr "check: set CHECKS to entries of the form cell or cell:net_a:net_b"
    exit 1
}

set failures 0
foreach entry $::env(CHECKS) {
    set fields [split $entry :]
    if {[llength $fields] ni {1 3}} {
        puts "check: cannot read the entry $entry"
        incr failures
        continue
    }
    lassign $fields cell net_a net_b
    puts "check $cell"
    set calls [list [list kusel::check_guard_ring $cell]]
    if {[llength $fields] == 3} {
        lappend calls [list kusel::check_centroid $cell $net_a $net_b]
    }
    foreach call $calls {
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
