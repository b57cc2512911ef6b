# guard_ring_tc layout

package require kusel

# p-channel pair in its n-well, inside an n+ ring and then a p+ ring
set pair [kusel::diff_pair -type pfetlvt -w 5 -l 2 -nf 2]
set well_ring [kusel::guard_ring -type ntap -box [dict get $pair bbox] -clearance 0.6]
set substrate_ring [kusel::guard_ring -type ptap -box [dict get $well_ring bbox] -clearance 0.6]

# label the ports
foreach {net port} {ga g1 gb g2 da d1 db d2 s s} {
    set layer [expr {$net in {ga gb} ? "metal1" : "metal3"}]
    kusel::pin $port $layer [dict get $pair pins $net]
}
kusel::pin vnw metal1 [dict get $well_ring pin]
kusel::pin vss metal1 [dict get $substrate_ring pin]
