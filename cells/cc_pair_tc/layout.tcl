# cc_pair_tc layout

package require kusel

# pair at the comparator's input size
set pair [kusel::diff_pair -type nfetlvt -w 8 -l 1 -nf 4]
set ring [kusel::guard_ring -type ptap -box [dict get $pair bbox] -clearance 0.6]

# label the ports
foreach {net port} {ga g1 gb g2 da d1 db d2 s s} {
    set layer [expr {$net in {ga gb} ? "metal1" : "metal3"}]
    kusel::pin $port $layer [dict get $pair pins $net]
}
kusel::pin vss metal1 [dict get $ring pin]
