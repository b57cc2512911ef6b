# switch_array_tc layout

package require kusel

# array of 31 units of about 2.5 kohm, long enough that 30 units off leak little at ff and 85 C
set array [kusel::switch_array -w 5.8 -l 0.7]
lassign [dict get $array pins ks] k0 k1 k2 k3

# Kelvin pass switch below the tap, so that the tap reaches its own pin
set switch [kusel::mos_row -type pfetlvt -w 2 -l 0.35 -nf 1 -gates kg -sd {s ks} -x [expr {$k0 - 6.0}] -y [expr {$k1 - 4.0}]]
set switch_right [lindex [dict get $switch bbox] 2]
set routed [kusel::row_rails [list $switch] {s ks} $switch_right]
lassign [dict get $routed pins s] c0 c1 c2 c3
kusel::paint metal3 $c0 $c1 $c2 [expr {$k1 + 0.4}]
kusel::paint metal3 $c0 $k1 $k2 [expr {$k1 + 0.4}]
lassign [dict get $switch bars kg] g0 g1 g2 g3
set kg_pin [list [expr {$g0 - 1.0}] $g1 $g2 $g3]
kusel::paint metal1 {*}$kg_pin

# n+ ring and n-well around both, then a p+ ring
set inside [kusel::bounds [list [dict get $array bbox] [dict get $switch bbox] $kg_pin [dict get $routed pins ks] [list $c0 $c1 $k2 $k3]]]
set well_ring [kusel::guard_ring -type ntap -box $inside -clearance 0.6]
set substrate_ring [kusel::guard_ring -type ptap -box [dict get $well_ring bbox] -clearance 0.6]

# label the ports
foreach port {d s} {
    kusel::pin $port metal3 [dict get $array pins $port]
}
kusel::pin ks metal3 [dict get $routed pins ks]
kusel::pin kg metal1 $kg_pin
foreach port {b0 b1 b2 b3 b4} {
    kusel::pin $port metal2 [dict get $array pins $port]
}
kusel::pin vnw metal1 [dict get $well_ring pin]
kusel::pin vss metal1 [dict get $substrate_ring pin]
