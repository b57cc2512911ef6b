# mirror_tc layout

package require kusel

# mirror at the size of the comparator's bias, in a p+ ring
set mirror [kusel::mirror -type nfetlvt -w 3 -l 8 -nf 4 -ratio 1]
set ring [kusel::guard_ring -type ptap -box [dict get $mirror bbox] -clearance 0.6]

# label the ports
foreach port {din dout s} {
    kusel::pin $port metal3 [dict get $mirror pins $port]
}
kusel::pin vss metal1 [dict get $ring pin]
