# kusel guard rings

# Draw a contacted tap ring whose inner edge lies a clearance outside a box:
# p+ in the substrate (ptap) or n+ in an n-well that also covers the inside (ntap).
proc kusel::guard_ring {args} {
    set o [kusel::options guard_ring {-type ptap -box {0 0 1 1} -clearance 0.5} $args]
    dict with o {}

    # check the parameters
    if {$type ni {ptap ntap}} {
        kusel::fail guard_ring "-type $type is not a ring that kusel draws (ptap, ntap)"
    }
    if {[llength $box] != 4} {
        kusel::fail guard_ring "-box \"$box\" is not four numbers"
    }
    foreach value $box {
        kusel::check_length guard_ring -box $value
    }
    kusel::check_length guard_ring -clearance $clearance
    if {$clearance < [kusel::rule diff_tap_space] - 1e-9} {
        kusel::fail guard_ring "-clearance $clearance um is under the diffusion to tap spacing of [kusel::rule diff_tap_space] um"
    }
    lassign $box b0 b1 b2 b3
    if {$b2 <= $b0 || $b3 <= $b1} {
        kusel::fail guard_ring "-box \"$box\" has no area"
    }

    # set out the ring
    set licon [kusel::rule licon]
    set edge [kusel::rule tap_licon]
    set width [expr {$licon + 2 * $edge}]
    lassign [kusel::grow $box $clearance] i0 i1 i2 i3
    lassign [kusel::grow $box [expr {$clearance + $width}]] o0 o1 o2 o3
    if {$type eq "ptap"} {
        set tap psubdiff
        set contact psc
    } else {
        set tap nsubdiff
        set contact nsc
    }

    # tap diffusion and local interconnect on four sides
    set sides [list \
        [list $o0 $o1 $o2 $i1] [list $o0 $i3 $o2 $o3] \
        [list $o0 $i1 $i0 $i3] [list $i2 $i1 $o2 $i3]]
    foreach side $sides {
        kusel::paint $tap {*}$side
    }
    set c0 [expr {$o0 + $edge}]
    set c1 [expr {$o1 + $edge}]
    set c2 [expr {$o2 - $edge}]
    set c3 [expr {$o3 - $edge}]
    kusel::paint locali $c0 $c1 $c2 [expr {$c1 + $licon}]
    kusel::paint locali $c0 [expr {$c3 - $licon}] $c2 $c3
    kusel::paint locali $c0 $c1 [expr {$c0 + $licon}] $c3
    kusel::paint locali [expr {$c2 - $licon}] $c1 $c2 $c3

    # contacts, kept a contact space apart at the corners and inside the ends of the local interconnect
    set corner [expr {$licon + [kusel::rule mcon_space]}]
    set inset [kusel::rule li_licon]
    set cuts [list \
        [list [expr {$c0 + $inset}] $c1 [expr {$c2 - $inset}] [expr {$c1 + $licon}]] \
        [list [expr {$c0 + $inset}] [expr {$c3 - $licon}] [expr {$c2 - $inset}] $c3] \
        [list $c0 [expr {$c1 + $corner}] [expr {$c0 + $licon}] [expr {$c3 - $corner}]] \
        [list [expr {$c2 - $licon}] [expr {$c1 + $corner}] $c2 [expr {$c3 - $corner}]]]
    foreach cut $cuts {
        kusel::paint $contact {*}$cut
    }

    # metal 1 ring over the contacts
    set m [kusel::rule m1_mcon_end]
    foreach cut $cuts {
        lassign $cut a0 a1 a2 a3
        kusel::paint mcon $a0 $a1 $a2 $a3
    }
    kusel::paint metal1 [expr {$c0 - $m}] [expr {$c1 - $m}] [expr {$c2 + $m}] [expr {$c1 + $licon + $m}]
    kusel::paint metal1 [expr {$c0 - $m}] [expr {$c3 - $licon - $m}] [expr {$c2 + $m}] [expr {$c3 + $m}]
    kusel::paint metal1 [expr {$c0 - $m}] [expr {$c1 - $m}] [expr {$c0 + $licon + $m}] [expr {$c3 + $m}]
    kusel::paint metal1 [expr {$c2 - $licon - $m}] [expr {$c1 - $m}] [expr {$c2 + $m}] [expr {$c3 + $m}]

    # n-well under an n+ ring and everything inside it
    set bbox [list $o0 $o1 $o2 $o3]
    if {$type eq "ntap"} {
        set bbox [kusel::grow $bbox [kusel::rule nwell_ntap]]
        kusel::paint nwell {*}$bbox
    }
    set pin [list [expr {$c0 - $m}] [expr {$c1 - $m}] [expr {$c2 + $m}] [expr {$c1 + $licon + $m}]]
    set top [list [expr {$c0 - $m}] [expr {$c3 - $licon - $m}] [expr {$c2 + $m}] [expr {$c3 + $m}]]
    return [dict create pin $pin top $top bbox $bbox]
}
