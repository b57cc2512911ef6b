# kusel device groups, routing channels and spines

namespace eval kusel::route {
    # metal 3 tracks and metal 2 drops
    variable track_width 0.4
    variable track_space 0.35
    variable drop_width 0.28
    variable drop_pitch 0.42

    # metal 4 drops and spines
    variable m4_width 0.34
    variable m4_pitch 0.64
    variable spine_space 0.4

    # gaps between the devices of a group and between groups
    variable device_gap 1.2
    variable group_gap 1.6
}

# Return a routing setting by name
proc kusel::route::setting {name} {
    return [set kusel::route::$name]
}

# Draw a via 3 centred on a point, moved onto the grid first
proc kusel::via3 {x y} {
    set x [kusel::snap $x]
    set y [kusel::snap $y]
    kusel::paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Check that a side is up or down
proc kusel::route::check_side {procedure side} {
    if {$side ni {up down}} {
        kusel::fail $procedure "-side $side is neither up nor down"
    }
}

# Start a stub on metal 1 at a point and return it. A stub that goes up
# leaves on metal 2. One that goes down climbs to metal 4 first, so that
# its drop never meets the metal 2 drops that come up into the same channel.
proc kusel::route::stub {net x y side} {
    kusel::via1 $x $y
    if {$side eq "up"} {
        return [list $net $x $y m2]
    }
    kusel::paint metal2 [expr {$x - 0.14}] [expr {$y - 0.25}] [expr {$x + 0.14}] [expr {$y + 0.25}]
    kusel::via2 $x $y
    kusel::paint metal3 [expr {$x - 0.165}] [expr {$y - 0.365}] [expr {$x + 0.165}] [expr {$y + 0.365}]
    kusel::via3 $x $y
    return [list $net $x $y m4d]
}

# Draw one device as a row of fingers with a dummy at each end, or none,
# and its gates strapped above the row. Return its box and its stubs, the
# points where its terminals leave for the channel above or below: one
# halfway up every diffusion strap, and one on the gate bar beyond the right
# end of the row.
proc kusel::device {args} {
    set o [kusel::options device {-type nfetlvt -w 1 -l 0.35 -nf 1 -x 0 -y 0 -gate g -sd {} -side up -dummies 1} $args]
    dict with o {}

    # check the parameters
    kusel::check_count device -nf $nf 1
    kusel::route::check_side device $side
    if {[llength $gate] != 1 || $gate eq ""} {
        kusel::fail device "-gate \"$gate\" is not one net"
    }
    if {[llength $sd] != $nf + 1} {
        kusel::fail device "-sd names [llength $sd] diffusion nets for $nf fingers, which need [expr {$nf + 1}]"
    }
    set row [kusel::mos_row -type $type -w $w -l $l -nf $nf -x $x -y $y -gates [lrepeat $nf $gate] -sd $sd -dummies $dummies]

    # a stub halfway up every strap
    lassign [dict get $row diff] d0 d1 d2 d3
    set middle_y [kusel::snap [expr {($d1 + $d3) / 2.0}]]
    set stubs {}
    foreach strap [dict get $row straps] {
        lassign $strap net a0 a1 a2 a3
        set centre [kusel::snap [expr {($a0 + $a2) / 2.0}]]
        lappend stubs [kusel::route::stub $net $centre $middle_y $side]
    }

    # the gate bar carried past the last strap to a stub of its own
    lassign [dict get $row bars $gate] b0 b1 b2 b3
    set last [lindex $stubs end 1]
    set gate_x [kusel::snap [expr {$last + 0.7}]]
    set gate_y [kusel::snap [expr {($b1 + $b3) / 2.0}]]
    set pad [list [expr {$gate_x - 0.16}] [expr {$gate_y - 0.16}] [expr {$gate_x + 0.16}] [expr {$gate_y + 0.16}]]
    kusel::paint metal1 $b0 $b1 [lindex $pad 2] $b3
    kusel::paint metal1 {*}$pad
    lappend stubs [kusel::route::stub $gate $gate_x $gate_y $side]

    set bbox [kusel::bounds [list [dict get $row bbox] $pad]]
    return [dict create bbox $bbox stubs $stubs row $row]
}

# Draw a common-centroid pair with kusel::diff_pair and take its terminals
# up: each metal 3 column is carried above the pair and handed to a metal 2
# drop, ga leaves from the top of its metal 1 pin, and gb, which is walled
# in by the rails, climbs to metal 4 at the end of its pin. Nets maps the
# pair's terminals ga gb da db s to the block's nets.
proc kusel::pair_device {args} {
    set o [kusel::options pair_device {-type nfetlvt -w 4 -l 2 -nf 4 -x 0 -y 0 -nets {}} $args]
    dict with o {}
    foreach terminal {ga gb da db s} {
        if {![dict exists $nets $terminal]} {
            kusel::fail pair_device "-nets gives no net for $terminal"
        }
    }
    # ga's pin lies 0.9 um left of the rows
    set pair [kusel::diff_pair -type $type -w $w -l $l -nf $nf -x [kusel::snap [expr {$x + 0.95}]] -y $y]
    set pins [dict get $pair pins]
    lassign [dict get $pair bbox] left bottom right top
    set stubs {}

    # columns carried above the pair
    set above [expr {$top + 0.6}]
    foreach terminal {s da db} {
        lassign [dict get $pins $terminal] c0 c1 c2 c3
        set centre [kusel::snap [expr {($c0 + $c2) / 2.0}]]
        kusel::paint metal3 $c0 $c1 $c2 [expr {$above + 0.2}]
        kusel::via2 $centre $above
        kusel::paint metal2 [expr {$centre - 0.14}] [expr {$above - 0.2}] [expr {$centre + 0.14}] [expr {$above + 0.2}]
        lappend stubs [list [dict get $nets $terminal] $centre $above m2]
    }

    # ga from the top of its pin
    lassign [dict get $pins ga] g0 g1 g2 g3
    set centre [kusel::snap [expr {($g0 + $g2) / 2.0}]]
    set high [kusel::snap [expr {$g3 - 0.2}]]
    kusel::via1 $centre $high
    lappend stubs [list [dict get $nets ga] $centre $high m2]

    # gb up through every metal to metal 4
    lassign [dict get $pins gb] g0 g1 g2 g3
    set centre [kusel::snap [expr {$g2 - 0.3}]]
    set middle [kusel::snap [expr {($g1 + $g3) / 2.0}]]
    kusel::via1 $centre $middle
    kusel::paint metal2 [expr {$centre - 0.2}] [expr {$middle - 0.2}] [expr {$centre + 0.2}] [expr {$middle + 0.2}]
    kusel::via2 $centre $middle
    kusel::paint metal3 [expr {$centre - 0.25}] [expr {$middle - 0.25}] [expr {$centre + 0.25}] [expr {$middle + 0.25}]
    kusel::via3 $centre $middle
    lappend stubs [list [dict get $nets gb] $centre $middle m4]

    set columns [dict get $pair bbox]
    set bbox [kusel::bounds [list $columns [list $left $bottom [lindex $columns 2] [expr {$above + 0.2}]]]]
    return [dict create bbox $bbox stubs $stubs pair $pair]
}

# Draw a poly resistor with kusel::poly_resistor, its body along y, and
# give each end a stub. The stubs sit a drop's pitch apart, r0 left of the
# body's centre line and r1 right of it, so that the drop of either end
# passes clear of the other end's stub. A head narrower than that reaches
# its stub through a metal 1 tab. The box reaches half a pitch beyond each
# stub and starts at x, so that the drops of the devices and the ring beside
# the resistor keep their pitch from its drops. Nets maps the ends r0 and
# r1 to the block's nets.
proc kusel::res_device {args} {
    set o [kusel::options res_device {-w 0.35 -l 1 -x 0 -y 0 -nets {} -side up} $args]
    dict with o {}
    kusel::route::check_side res_device $side
    foreach terminal {r0 r1} {
        if {![dict exists $nets $terminal]} {
            kusel::fail res_device "-nets gives no net for $terminal"
        }
    }
    kusel::check_length res_device -w $w
    kusel::check_length res_device -x $x
    set pitch [kusel::route::setting [expr {$side eq "up" ? "drop_pitch" : "m4_pitch"}]]
    set offset [expr {$pitch / 2.0}]
    set drawn [kusel::poly_resistor -w $w -l $l -x [kusel::snap [expr {$x + max(0.0, $pitch - $w / 2.0)}]] -y $y]
    lassign [dict get $drawn bbox] left bottom right top

    # a stub on each head, joined to its pad
    set centre [expr {($left + $right) / 2.0}]
    set boxes [list [dict get $drawn bbox]]
    set stubs {}
    foreach terminal {r0 r1} sign {-1 1} {
        lassign [dict get $drawn pins $terminal] p0 p1 p2 p3
        set stub_x [kusel::snap [expr {$centre + $sign * $offset}]]
        set stub_y [kusel::snap [expr {($p1 + $p3) / 2.0}]]
        set tab [list [expr {min($p0, $stub_x - 0.16)}] [expr {$stub_y - 0.16}] [expr {max($p2, $stub_x + 0.16)}] [expr {$stub_y + 0.16}]]
        kusel::paint metal1 {*}$tab
        lappend boxes $tab [list [expr {$stub_x - $offset}] $stub_y [expr {$stub_x + $offset}] $stub_y]
        lappend stubs [kusel::route::stub [dict get $nets $terminal] $stub_x $stub_y $side]
    }
    return [dict create bbox [kusel::bounds $boxes] stubs $stubs resistor $drawn]
}

# Return how far below its base a device entry reaches
proc kusel::route::depth {entry} {
    set kind [lindex $entry 0]
    if {$kind eq "pair"} {
        set options [dict merge {-w 4} [lrange $entry 1 end]]
        set reach [expr {[kusel::rule poly_endcap] + [kusel::rule poly_space] + [kusel::rule licon] + 2 * [kusel::rule poly_licon]}]
        return [expr {3 * $reach + 0.3 + [dict get $options -w]}]
    }
    if {$kind eq "res"} {
        return 0.0
    }
    return [kusel::rule poly_endcap]
}

# Draw a group of devices side by side inside a tap ring, the ring's outer
# box starting at x and no lower than y. Each device is "mos OPTIONS" for
# kusel::device, "pair OPTIONS" for kusel::pair_device or "res OPTIONS" for
# kusel::res_device. A resistor's substrate terminal is the ring's: the
# substrate in a ptap ring and the n-well in an ntap ring. Return the ring's
# box and the stubs of the devices and of the ring.
proc kusel::group {args} {
    set o [kusel::options group {-ring ptap -net vss -x 0 -y 0 -devices {} -clearance 0.5 -side up} $args]
    dict with o {}
    kusel::route::check_side group $side
    if {$ring ni {ptap ntap}} {
        kusel::fail group "-ring $ring is not a ring that kusel draws (ptap, ntap)"
    }
    if {![llength $devices]} {
        kusel::fail group "-devices is empty"
    }

    # keep the ring and the other devices off any resistor
    set gap [kusel::route::setting device_gap]
    set res_gap $gap
    if {[lsearch -index 0 $devices res] >= 0} {
        set ring_space [kusel::rule [expr {$ring eq "ptap" ? "res_diff_space" : "res_ndiff_space"}]]
        set clearance [expr {max($clearance, $ring_space)}]
        set res_gap [expr {max($gap, [kusel::rule res_ndiff_space], [kusel::rule res_poly_space])}]
    }

    # devices from the left, all on one base
    set well [expr {[kusel::rule nwell_pdiff] + [kusel::rule nwell_ntap]}]
    set width [expr {[kusel::rule licon] + 2 * [kusel::rule tap_licon]}]
    set margin [expr {$clearance + $width + $well + 0.3}]
    set base 0.0
    foreach entry $devices {
        set base [expr {max($base, [kusel::route::depth $entry])}]
    }
    set cursor [kusel::snap [expr {$x + $margin}]]
    set base [kusel::snap [expr {$y + $margin + $base}]]
    set boxes {}
    set stubs {}
    set previous ""
    foreach entry $devices {
        set kind [lindex $entry 0]
        set options [lrange $entry 1 end]
        if {$previous ne ""} {
            set space [expr {"res" in [list $kind $previous] ? $res_gap : $gap}]
            set cursor [kusel::snap [expr {[lindex $boxes end 2] + $space}]]
        }
        switch -- $kind {
            mos {set drawn [kusel::device {*}$options -x $cursor -y $base -side $side]}
            pair {
                if {$side ne "up"} {
                    kusel::fail group "a pair leaves upwards only"
                }
                set drawn [kusel::pair_device {*}$options -x $cursor -y $base]
            }
            res {set drawn [kusel::res_device {*}$options -x $cursor -y $base -side $side]}
            default {kusel::fail group "device kind \"$kind\" is not mos, pair or res"}
        }
        lappend boxes [dict get $drawn bbox]
        lappend stubs {*}[dict get $drawn stubs]
        set previous $kind
    }

    # the ring and its stub near its left corner on the side that it leaves
    set drawn [kusel::guard_ring -type $ring -box [kusel::bounds $boxes] -clearance $clearance]
    lassign [dict get $drawn [expr {$side eq "up" ? "top" : "pin"}]] t0 t1 t2 t3
    set stub_x [kusel::snap [expr {$t0 + 0.4}]]
    set stub_y [kusel::snap [expr {($t1 + $t3) / 2.0}]]
    lappend stubs [kusel::route::stub $net $stub_x $stub_y $side]
    set bbox [dict get $drawn bbox]
    if {[lindex $bbox 1] < $y - 1e-6 || [lindex $bbox 0] < $x - 1e-6} {
        kusel::fail group "the ring $bbox reaches outside the place given at $x $y"
    }
    return [dict create bbox $bbox stubs $stubs devices $boxes]
}

# Draw a band of groups from left to right, its lowest edge at y. Each group
# is a list of kusel::group options, and may hold -at to start no further
# left than a given x. Return the band's box and stubs, and the boxes of its
# devices.
proc kusel::band {x y groups} {
    set boxes {}
    set stubs {}
    set devices {}
    set cursor $x
    foreach options $groups {
        if {[dict exists $options -at]} {
            set cursor [expr {max($cursor, [dict get $options -at])}]
            set options [dict remove $options -at]
        }
        set drawn [kusel::group {*}$options -x $cursor -y $y]
        lappend boxes [dict get $drawn bbox]
        lappend stubs {*}[dict get $drawn stubs]
        lappend devices {*}[dict get $drawn devices]
        set cursor [kusel::snap [expr {[lindex [dict get $drawn bbox] 2] + [kusel::route::setting group_gap]}]]
    }
    return [dict create bbox [kusel::bounds $boxes] stubs $stubs devices $devices]
}

# Place the metal 4 spines near the stubs of their nets. Reach maps each net
# to the first and last channel that it joins, places to the x of its stubs,
# widths to a spine width other than the rule's, and blocked lists metal 4
# already drawn as net, x, width and channel. A spine starts halfway between
# its outermost stubs and moves out in steps until it clears every spine and
# block that shares a channel with it, of its own net too, because shapes of
# one net that do not touch must still keep their spacing. Return each net's
# spine centre.
proc kusel::route::place_spines {reach places widths blocked} {
    set placed {}
    foreach item $blocked {
        lassign $item net x width channel
        lappend placed [list $net $x $width $channel $channel]
    }
    set result {}
    set step 0.4
    foreach net [lsort [dict keys $reach]] {
        lassign [dict get $reach $net] first last
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : [setting m4_width]}]
        set xs [dict get $places $net]
        set start [expr {[tcl::mathfunc::round [expr {([tcl::mathfunc::max {*}$xs] + [tcl::mathfunc::min {*}$xs]) / 2.0 / $step}]] * $step}]
        for {set k 0} {$k < 2000} {incr k} {
            set x [expr {$start + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $step}]
            set clear 1
            foreach other $placed {
                lassign $other other_net other_x other_width low high
                if {$low > $last || $high < $first} {
                    continue
                }
                if {abs($x - $other_x) < ($width + $other_width) / 2.0 + [setting spine_space] - 1e-6} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                break
            }
        }
        if {!$clear} {
            kusel::fail spines "no place for the spine of $net"
        }
        set x [kusel::snap $x]
        lappend placed [list $net $x $width $first $last]
        dict set result $net $x
    }
    return $result
}

# Assign the tracks of a channel. Nets with a spine run to it, and nets
# given a width of their own get a track of their own; the rest share
# tracks by the left-edge rule. Return the tracks from the bottom up, each
# a width and a list of net, left and right.
proc kusel::route::tracks {stubs spines widths} {
    set spans {}
    foreach stub $stubs {
        lassign $stub net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        if {[dict exists $spines $net]} {
            lassign $span a b
            set spine [dict get $spines $net]
            dict set spans $net [list [expr {min($a, $spine)}] [expr {max($b, $spine)}]]
        }
    }

    # shared tracks by the left-edge rule
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net {*}[dict get $spans $net]}]]
    set space [expr {[setting track_space] + 0.7}]
    set shared {}
    set own {}
    foreach item $order {
        lassign $item net a b
        if {[dict exists $widths $net]} {
            lappend own [list [dict get $widths $net] [list $item]]
            continue
        }
        set placed 0
        for {set k 0} {$k < [llength $shared]} {incr k} {
            set members [lindex $shared $k]
            if {[lindex $members end 2] + $space <= $a} {
                lset shared $k [concat $members [list $item]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend shared [list $item]
        }
    }
    set tracks {}
    foreach members $shared {
        lappend tracks [list [setting track_width] $members]
    }
    return [concat $tracks $own]
}

# Return the height of a channel that takes a set of stubs: a space below
# every track and one above the last
proc kusel::route::height {stubs spines widths} {
    set space [setting track_space]
    set height $space
    foreach track [tracks $stubs $spines $widths] {
        set height [expr {$height + [lindex $track 0] + $space}]
    }
    return $height
}

# Draw a channel whose lowest track starts at y: its tracks and the drops
# from every stub to its net's track. Return the channel's top, and each
# net's track as a box.
proc kusel::channel {args} {
    set o [kusel::options channel {-y 0 -stubs {} -spines {} -widths {}} $args]
    dict with o {}
    set tracks [kusel::route::tracks $stubs $spines $widths]

    # tracks from the bottom up
    set space [kusel::route::setting track_space]
    set level [expr {$y + $space}]
    set boxes {}
    foreach track $tracks {
        lassign $track width members
        set low [kusel::snap $level]
        set high [kusel::snap [expr {$level + $width}]]
        foreach member $members {
            lassign $member net a b
            set box [list [expr {$a - 0.35}] $low [expr {$b + 0.35}] $high]
            kusel::paint metal3 {*}$box
            dict set boxes $net $box
        }
        set level [expr {$high + $space}]
    }

    # drops, refusing two nets whose drops would come too close
    set drops {m2 {} m4 {}}
    foreach stub $stubs {
        lassign $stub net x stub_y layer
        lassign [dict get $boxes $net] t0 t1 t2 t3
        set middle [kusel::snap [expr {($t1 + $t3) / 2.0}]]
        if {$layer in {m4 m4d}} {
            set half [expr {[kusel::route::setting m4_width] / 2.0}]
            set low [expr {min($stub_y, $middle) - 0.2}]
            set high [expr {max($stub_y, $middle) + 0.2}]
            kusel::paint metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
            kusel::via3 $x $middle
            dict lappend drops m4 [list $net $x $low $high]
            continue
        }
        set half [expr {[kusel::route::setting drop_width] / 2.0}]
        kusel::paint metal2 [expr {$x - $half}] [expr {$stub_y - 0.16}] [expr {$x + $half}] [expr {$middle + 0.2}]
        kusel::via2 $x $middle
        dict lappend drops m2 [list $net $x [expr {$stub_y - 0.16}] [expr {$middle + 0.2}]]
    }
    foreach {layer pitch} [list m2 [kusel::route::setting drop_pitch] m4 [kusel::route::setting m4_pitch]] {
        set sorted [lsort -real -index 1 [dict get $drops $layer]]
        for {set i 0} {$i < [llength $sorted]} {incr i} {
            lassign [lindex $sorted $i] net x low high
            for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
                lassign [lindex $sorted $j] other other_x other_low other_high
                if {$other_x - $x >= $pitch - 1e-6} {
                    break
                }
                if {$other ne $net && $other_low < $high && $other_high > $low} {
                    kusel::fail channel "$layer drops of $net and $other at x $x and $other_x are closer than $pitch um"
                }
            }
        }
    }
    set top [kusel::snap [expr {$y + [kusel::route::height $stubs $spines $widths]}]]
    return [dict create top $top tracks $boxes]
}

# Draw the metal 4 spines that join a net's tracks in every channel, with a
# via 3 where each track meets its spine. Spines maps each net to its
# column's centre, and widths gives nets a column wider than the rule's.
# Return each spine's box.
proc kusel::spines {spines channels widths} {
    set result {}
    dict for {net centre} $spines {
        set width [kusel::route::setting m4_width]
        if {[dict exists $widths $net]} {
            set width [dict get $widths $net]
        }
        set half [expr {$width / 2.0}]
        set ys {}
        foreach channel $channels {
            if {![dict exists $channel tracks $net]} {
                continue
            }
            lassign [dict get $channel tracks $net] t0 t1 t2 t3
            lappend ys $t1 $t3
            kusel::paint metal3 [expr {min($t0, $centre - $half)}] $t1 [expr {max($t2, $centre + $half)}] $t3
            set inset [expr {min(0.065, ($t3 - $t1 - 0.32) / 2.0)}]
            set side [expr {min(0.065, $half - 0.16)}]
            kusel::paint via3 [expr {$centre - $half + $side}] [expr {$t1 + $inset}] [expr {$centre + $half - $side}] [expr {$t3 - $inset}]
        }
        if {![llength $ys]} {
            kusel::fail spines "$net has a spine and no track"
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.75)}]
        set box [list [expr {$centre - $half}] $low [expr {$centre + $half}] $high]
        kusel::paint metal4 {*}$box
        dict set result $net $box
    }
    return $result
}
