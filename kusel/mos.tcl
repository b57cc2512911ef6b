# kusel MOS rows

# Check the parameters that every MOS generator shares
proc kusel::check_mos {procedure type w l} {
    if {$type ni [kusel::rule devices]} {
        kusel::fail $procedure "-type $type is not a device that kusel draws ([join [kusel::rule devices] {, }])"
    }
    kusel::check_length $procedure -w $w
    kusel::check_length $procedure -l $l
    if {$l < [kusel::rule l_min] - 1e-9} {
        kusel::fail $procedure "-l $l um is under the minimum gate length of [kusel::rule l_min] um"
    }
    if {$w < [kusel::rule w_min] - 1e-9} {
        kusel::fail $procedure "-w $w um is under the minimum finger width of [kusel::rule w_min] um for $type"
    }
}

# Return the layers of a device type
proc kusel::mos_layers {type} {
    if {$type eq "nfetlvt"} {
        return {diff ndiff contact ndc}
    }
    return {diff pdiff contact pdc}
}

# Draw a row of fingers with shared diffusion and a dummy finger at each end.
# With -gate_straps bars, gates of the first net are strapped by a poly bar
# above the row and those of a second net by a bar below. With pads, every
# finger gets its own contacted pad above the row, for any number of nets.
# Each dummy is shorted to the outer diffusion. With -dummies 0 the row has
# no dummies, for units drawn as islands of their own.
proc kusel::mos_row {args} {
    set o [kusel::options mos_row {-type nfetlvt -w 1 -l 0.35 -nf 2 -x 0 -y 0 -gates {} -sd {} -gate_straps bars -dummies 1} $args]
    dict with o {}

    # check the parameters
    kusel::check_mos mos_row $type $w $l
    kusel::check_count mos_row -nf $nf 1
    kusel::check_length mos_row -x $x
    kusel::check_length mos_row -y $y
    if {$gates eq ""} {
        set gates [lrepeat $nf G]
    }
    if {[llength $gates] != $nf} {
        kusel::fail mos_row "-gates names [llength $gates] gates for $nf fingers"
    }
    if {$dummies ni {0 1}} {
        kusel::fail mos_row "-dummies $dummies is neither 0 nor 1"
    }
    if {$gate_straps ni {bars pads}} {
        kusel::fail mos_row "-gate_straps $gate_straps is neither bars nor pads"
    }
    set gate_nets [lsort -unique $gates]
    if {$gate_straps eq "bars" && [llength $gate_nets] > 2} {
        kusel::fail mos_row "-gates names [llength $gate_nets] nets, and a row straps at most two"
    }
    set gate_nets {}
    foreach net $gates {
        if {$net ni $gate_nets} {
            lappend gate_nets $net
        }
    }
    if {$sd eq ""} {
        for {set i 0} {$i <= $nf} {incr i} {
            lappend sd [expr {$i % 2 ? "D" : "S"}]
        }
    }
    if {[llength $sd] != $nf + 1} {
        kusel::fail mos_row "-sd names [llength $sd] diffusion nets for $nf fingers, which need [expr {$nf + 1}]"
    }

    # set out the row
    set layers [kusel::mos_layers $type]
    set licon [kusel::rule licon]
    set gap [kusel::rule licon_gate]
    set region [expr {2 * $gap + $licon}]
    set pitch [expr {$l + $region}]
    set count [expr {$nf + 2 * $dummies}]
    set right [expr {$x + ($count + 1) * $region + $count * $l}]
    set top [expr {$y + $w}]
    set endcap [kusel::rule poly_endcap]
    set bar_gap [expr {$endcap + [kusel::rule poly_space]}]
    set poly_licon [kusel::rule poly_licon]
    set bar_height [expr {$licon + 2 * $poly_licon}]
    set li_licon [kusel::rule li_licon]
    set half_strap [expr {[kusel::rule via1] / 2.0 + [kusel::rule via1_end]}]
    set shapes {}

    # diffusion and gates
    kusel::paint [dict get $layers diff] $x $y $right $top
    for {set k 0} {$k < $count} {incr k} {
        set gx [expr {$x + $region + $k * $pitch}]
        kusel::paint $type $gx $y [expr {$gx + $l}] $top
        kusel::paint poly $gx [expr {$y - $endcap}] [expr {$gx + $l}] $y
        kusel::paint poly $gx $top [expr {$gx + $l}] [expr {$top + $endcap}]
        lappend gate_x $gx
    }

    # contacts and straps on every diffusion region
    set straps {}
    for {set j 0} {$j <= $count} {incr j} {
        set cx0 [expr {$x + $j * $pitch + $gap}]
        set cx1 [expr {$cx0 + $licon}]
        set middle [expr {($cx0 + $cx1) / 2.0}]
        set net [lindex $sd [expr {min(max($j - $dummies, 0), $nf)}]]
        set cy0 [expr {$y + [kusel::rule diff_licon]}]
        set cy1 [expr {$top - [kusel::rule diff_licon]}]
        kusel::paint locali $cx0 [expr {$cy0 - $li_licon}] $cx1 [expr {$cy1 + $li_licon}]
        kusel::paint [dict get $layers contact] $cx0 $cy0 $cx1 $cy1
        kusel::paint mcon $cx0 $cy0 $cx1 $cy1
        set strap [list [expr {$middle - $half_strap}] $y [expr {$middle + $half_strap}] $top]
        kusel::paint metal1 {*}$strap
        lappend straps [list $net {*}$strap]
        lappend contact_x [list $cx0 $cx1]
    }

    # short each dummy gate to the outer diffusion through a poly pad above the row
    set ends [expr {$dummies ? [list 0 0 [expr {$count - 1}] $count] : {}}]
    foreach {k j} $ends {
        lassign [lindex $contact_x $j] cx0 cx1
        set gx [lindex $gate_x $k]
        set py0 [expr {$top + [kusel::rule pc_diff_space] + 0.11}]
        set py1 [expr {$py0 + $licon}]
        kusel::paint poly [expr {min($cx0 - $poly_licon, $gx)}] [expr {$py0 - $poly_licon}] \
            [expr {max($cx1 + $poly_licon, $gx + $l)}] [expr {$py1 + $poly_licon}]
        kusel::paint poly $gx $top [expr {$gx + $l}] $py0
        kusel::paint locali $cx0 $top $cx1 [expr {$py1 + $li_licon}]
        kusel::paint pc $cx0 $py0 $cx1 $py1
        lappend shapes [list [expr {$cx0 - $poly_licon}] $py0 [expr {$cx1 + $poly_licon}] [expr {$py1 + $li_licon}]]
    }

    # give every finger its own contacted pad above the row
    set pads {}
    if {$gate_straps eq "pads"} {
        set gate_nets {}
        set pad_width [expr {max($l, $licon + 2 * $poly_licon)}]
        set py0 [expr {$top + [kusel::rule pc_diff_space] + 0.11}]
        set py1 [expr {$py0 + $licon}]
        for {set i 0} {$i < $nf} {incr i} {
            set gx [lindex $gate_x [expr {$i + $dummies}]]
            set middle [expr {$gx + $l / 2.0}]
            kusel::paint poly $gx $top [expr {$gx + $l}] $py0
            kusel::paint poly [expr {$middle - $pad_width / 2.0}] [expr {$py0 - $poly_licon}] [expr {$middle + $pad_width / 2.0}] [expr {$py1 + $poly_licon}]
            set px0 [expr {$middle - $licon / 2.0}]
            set px1 [expr {$middle + $licon / 2.0}]
            kusel::paint locali $px0 [expr {$py0 - $li_licon}] $px1 [expr {$py1 + $li_licon}]
            kusel::paint pc $px0 $py0 $px1 $py1
            kusel::paint mcon $px0 $py0 $px1 $py1
            set stub [list [expr {$middle - $half_strap}] [expr {$py0 - [kusel::rule m1_mcon_end]}] [expr {$middle + $half_strap}] [expr {$py1 + [kusel::rule m1_mcon_end]}]]
            kusel::paint metal1 {*}$stub
            lappend pads [list [lindex $gates $i] {*}$stub]
            lappend shapes [list [expr {$middle - $pad_width / 2.0}] $py0 [expr {$middle + $pad_width / 2.0}] [expr {$py1 + $poly_licon}]]
        }
    }

    # strap the gates of each net with a contacted poly bar
    set bars {}
    foreach net $gate_nets side {top bottom} {
        if {$net eq ""} {
            continue
        }
        set first ""
        set fingers {}
        for {set i 0} {$i < $nf} {incr i} {
            if {[lindex $gates $i] eq $net} {
                lappend fingers [lindex $gate_x [expr {$i + $dummies}]]
            }
        }
        set bx0 [lindex $fingers 0]
        set bx1 [expr {[lindex $fingers end] + $l}]
        set widen [expr {max(0.0, ([kusel::rule bar_min] - ($bx1 - $bx0)) / 2.0)}]
        set bx0 [expr {$bx0 - $widen}]
        set bx1 [expr {$bx1 + $widen}]
        if {$side eq "top"} {
            set by0 [expr {$top + $bar_gap}]
            foreach gx $fingers {
                kusel::paint poly $gx $top [expr {$gx + $l}] $by0
            }
        } else {
            set by0 [expr {$y - $bar_gap - $bar_height}]
            foreach gx $fingers {
                kusel::paint poly $gx [expr {$by0 + $bar_height}] [expr {$gx + $l}] $y
            }
        }
        set by1 [expr {$by0 + $bar_height}]
        kusel::paint poly $bx0 $by0 $bx1 $by1
        set px0 [expr {$bx0 + $poly_licon}]
        set px1 [expr {$bx1 - $poly_licon}]
        set py0 [expr {$by0 + $poly_licon}]
        set py1 [expr {$py0 + $licon}]
        kusel::paint locali [expr {$px0 - $li_licon}] $py0 [expr {$px1 + $li_licon}] $py1
        kusel::paint pc $px0 $py0 $px1 $py1
        kusel::paint mcon $px0 $py0 $px1 $py1
        set strap [list [expr {$px0 - [kusel::rule m1_mcon_end]}] [expr {$py0 - [kusel::rule m1_mcon]}] \
            [expr {$px1 + [kusel::rule m1_mcon_end]}] [expr {$py1 + [kusel::rule m1_mcon]}]]
        kusel::paint metal1 {*}$strap
        dict set bars $net $strap
        lappend shapes [list $bx0 $by0 $bx1 $by1]
    }

    # fingers for the layout checks
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        set gx [lindex $gate_x [expr {$i + $dummies}]]
        lappend fingers [list [lindex $gates $i] $gx [expr {$gx + $l}]]
    }

    set diff [list $x $y $right $top]
    lappend shapes $diff [list $x [expr {$y - $endcap}] $right [expr {$top + $endcap}]]
    foreach strap $straps {
        lappend shapes [lrange $strap 1 end]
    }
    set bbox [kusel::bounds $shapes]

    # n-well around a p-channel row
    if {$type eq "pfetlvt"} {
        set bbox [kusel::grow $bbox [kusel::rule nwell_pdiff]]
        kusel::paint nwell {*}$bbox
    }
    return [dict create straps $straps bars $bars pads $pads fingers $fingers diff $diff bbox $bbox]
}

# Draw a common-centroid differential pair in two rows (ABBA over BAAB).
# Each letter is a unit of -nf fingers that share their drains, and all the
# units share one source. Device A has gate ga and drain da, B has gb and db.
proc kusel::diff_pair {args} {
    set o [kusel::options diff_pair {-type nfetlvt -w 4 -l 2 -nf 4 -x 0 -y 0} $args]
    dict with o {}

    # check the parameters
    kusel::check_mos diff_pair $type $w $l
    kusel::check_unit diff_pair $nf
    kusel::check_rails diff_pair $w 3

    # set out the rows
    set rows {{A B B A} {B A A B}}
    set bar_reach [expr {[kusel::rule poly_endcap] + [kusel::rule poly_space] + [kusel::rule licon] + 2 * [kusel::rule poly_licon]}]
    set row_gap [expr {2 * $bar_reach + 0.3}]
    set placed {}
    foreach pattern $rows row_y [list $y [expr {$y - $row_gap - $w}]] {
        set gates {}
        set sd {s}
        foreach unit $pattern {
            set drain [expr {$unit eq "A" ? "da" : "db"}]
            for {set i 0} {$i < $nf} {incr i} {
                lappend gates [expr {$unit eq "A" ? "ga" : "gb"}]
            }
            for {set i 0} {$i < $nf / 2} {incr i} {
                lappend sd $drain s
            }
        }
        lappend placed [kusel::mos_row -type $type -w $w -l $l -nf [expr {4 * $nf}] -x $x -y $row_y -gates $gates -sd $sd]
    }
    lassign $placed upper lower
    set boxes {}
    foreach row $placed {
        lappend boxes [dict get $row bbox]
    }
    lassign [kusel::bounds $boxes] left bottom right top

    # join the inner gb bars and bring gb out on the right
    lassign [dict get $upper bars gb] a0 a1 a2 a3
    lassign [dict get $lower bars gb] b0 b1 b2 b3
    kusel::paint metal1 [expr {max($a0, $b0)}] $b1 [expr {min($a2, $b2)}] $a3
    set gb_pin [list [expr {min($a2, $b2) - 0.3}] $b1 [expr {$right + 0.6}] $a3]
    kusel::paint metal1 {*}$gb_pin

    # join the outer ga bars on the left
    lassign [dict get $upper bars ga] a0 a1 a2 a3
    lassign [dict get $lower bars ga] b0 b1 b2 b3
    set ga_x0 [expr {$left - 0.9}]
    set ga_x1 [expr {$ga_x0 + 0.4}]
    kusel::paint metal1 $ga_x0 $a1 $a2 $a3
    kusel::paint metal1 $ga_x0 $b1 $b2 $b3
    set ga_pin [list $ga_x0 $b1 $ga_x1 $a3]
    kusel::paint metal1 {*}$ga_pin

    # rails and columns for the diffusion nets
    set routed [kusel::row_rails $placed {s da db} $right]
    set pins [dict merge [dict create ga $ga_pin gb $gb_pin] [dict get $routed pins]]

    set bbox [kusel::bounds [list [list $left $bottom $right $top] $ga_pin $gb_pin {*}[dict values $pins]]]
    return [dict create pins $pins bbox $bbox rows $placed]
}

# Check the finger count of a unit, which must be even to share its drain
proc kusel::check_unit {procedure nf} {
    kusel::check_count $procedure -nf $nf 2
    if {$nf % 2} {
        kusel::fail $procedure "-nf $nf is odd, and a unit needs an even finger count to share its drain"
    }
}

# Check that a number of rails fits over a row of fingers of a width
proc kusel::check_rails {procedure w count} {
    set needed [expr {$count * [kusel::rule rail_height] + ($count + 1) * [kusel::rule rail_space]}]
    if {$w < $needed - 1e-9} {
        kusel::fail $procedure "-w $w um is under the $needed um that the $count rails over each row need"
    }
}

# Run a metal 2 rail for each net over every row, and join the rails of each
# net with a metal 3 column to the right of the rows. The rails are of a
# given height, or of the rule's, and only the nets listed in columns, or all
# of them, get a column. The first net is the
# source, whose rails are doubled in metal 3 so that the drop along a row
# does not favour the units near the column. Return the columns as pins, the
# rails, and the right edge of the columns.
proc kusel::row_rails {rows nets right {height ""} {columns ""}} {
    if {$height eq ""} {
        set height [kusel::rule rail_height]
    }
    if {$columns eq ""} {
        set columns $nets
    }
    set space [kusel::rule rail_space]
    set pitch [kusel::rule column_pitch]
    set width [kusel::rule column_width]
    set count [llength $nets]
    set first_column [expr {$right + 1.2}]
    set rail_end [expr {$first_column + ($count - 1) * $pitch + $width}]

    # rails, centred over the diffusion of each row
    set rails {}
    foreach row $rows {
        lassign [dict get $row diff] d0 d1 d2 d3
        set spare [expr {($d3 - $d1) - $count * $height - ($count + 1) * $space}]
        for {set k 0} {$k < $count} {incr k} {
            set net [lindex $nets $k]
            set r0 [expr {$d1 + $space + $k * ($height + $space) + $spare / 2.0}]
            dict lappend rails $net [kusel::rail $net [expr {$d0 - 0.1}] $r0 $rail_end [expr {$r0 + $height}] [dict get $row straps]]
        }
    }

    # columns, long enough for the metal 3 minimum area, each joined to its
    # rails by as many via 2 cuts as a rail's height takes
    set pins {}
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $nets $k]
        if {$net ni $columns} {
            continue
        }
        set c0 [expr {$first_column + $k * $pitch}]
        set c1 [expr {$c0 + $width}]
        set ys {}
        foreach rail [dict get $rails $net] {
            lappend ys [lindex $rail 1] [lindex $rail 3]
            kusel::via2_column [expr {($c0 + $c1) / 2.0}] [lindex $rail 1] [lindex $rail 3]
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        set grow [expr {max(0.0, ([kusel::rule m3_area] / $width - ($y1 - $y0)) / 2.0 + 0.05)}]
        set column [list $c0 [expr {$y0 - $grow}] $c1 [expr {$y1 + $grow}]]
        kusel::paint metal3 {*}$column
        dict set pins $net $column
    }

    # source rails doubled in metal 3
    set source [lindex $nets 0]
    set column [dict get $pins $source]
    set half [expr {[kusel::rule via2] / 2.0}]
    foreach rail [dict get $rails $source] {
        lassign $rail r0 r1 r2 r3
        kusel::paint metal3 $r0 $r1 [lindex $column 2] $r3
        set middle [kusel::snap [expr {($r1 + $r3) / 2.0}]]
        kusel::paint via2 [expr {$r0 + 0.1}] [expr {$middle - $half}] [expr {[lindex $column 0] - 0.1}] [expr {$middle + $half}]
    }
    return [dict create pins $pins rails $rails right $rail_end]
}

# Draw a 1:N current mirror in one row: the two units of the diode device in
# the middle and N output units on each side, so that the centroids agree.
# Each unit is -nf fingers sharing their drains. The diode device has drain
# and gate din, the output device dout, and both share the source s.
proc kusel::mirror {args} {
    set o [kusel::options mirror {-type nfetlvt -w 3 -l 8 -nf 4 -ratio 1 -x 0 -y 0} $args]
    dict with o {}

    # check the parameters
    kusel::check_mos mirror $type $w $l
    kusel::check_unit mirror $nf
    kusel::check_count mirror -ratio $ratio 1
    if {$ratio > 8} {
        kusel::fail mirror "-ratio $ratio is over the largest ratio of 8"
    }
    kusel::check_rails mirror $w 3

    # set out the row
    set units [concat [lrepeat $ratio dout] {din din} [lrepeat $ratio dout]]
    set sd {s}
    foreach unit $units {
        for {set i 0} {$i < $nf / 2} {incr i} {
            lappend sd $unit s
        }
    }
    set count [expr {[llength $units] * $nf}]
    set row [kusel::mos_row -type $type -w $w -l $l -nf $count -x $x -y $y -gates [lrepeat $count g] -sd $sd]
    lassign [dict get $row bbox] left bottom right top

    # rails and columns, with din farthest out
    set routed [kusel::row_rails [list $row] {s dout din} $right]
    set pins [dict get $routed pins]

    # tie the gate bar to the din column through a metal 2 pad
    lassign [dict get $row bars g] b0 b1 b2 b3
    lassign [dict get $pins din] c0 c1 c2 c3
    set middle_x [expr {($c0 + $c2) / 2.0}]
    set middle_y [expr {($b1 + $b3) / 2.0}]
    kusel::paint metal1 $b0 $b1 [expr {$c2 + 0.1}] $b3
    foreach layer {metal1 metal2} {
        kusel::paint $layer [expr {$middle_x - 0.25}] [expr {$middle_y - 0.25}] [expr {$middle_x + 0.25}] [expr {$middle_y + 0.25}]
    }
    kusel::via1 $middle_x $middle_y
    kusel::via2 $middle_x $middle_y
    set column [list $c0 $c1 $c2 [expr {max($c3, $middle_y + 0.3)}]]
    kusel::paint metal3 {*}$column
    dict set pins din $column

    set bbox [kusel::bounds [list [dict get $row bbox] {*}[dict values $pins] [list $b0 $b1 [expr {$c2 + 0.1}] $b3]]]
    return [dict create pins $pins bbox $bbox row $row]
}

# Return the bit of each of the 31 unit slots of a switch array. The unit of
# bit 0 takes the middle slot, and every other bit takes pairs of slots placed
# symmetrically about it, spread along the row, so that every bit shares the
# middle as its centroid.
proc kusel::array_bits {} {
    set slots [lrepeat 31 ""]
    lset slots 15 b0
    for {set k 1} {$k <= 15} {incr k} {
        set zeros 0
        while {!(($k >> $zeros) & 1)} {
            incr zeros
        }
        set bit b[expr {4 - $zeros}]
        lset slots [expr {15 - $k}] $bit
        lset slots [expr {15 + $k}] $bit
    }
    return $slots
}

# Draw a binary-weighted array of 31 equal p-channel switch units in one row,
# with a dummy unit at each end. Every unit is an island of diffusion of its
# own, so that no contact resistance is shared between units, which would make
# the conductance depend on the code. Every unit has its source on s and its drain on d,
# and its gate on the bit b0 to b4 that it belongs to. The Kelvin tap ks is a
# metal 3 line on the source net that leaves the middle of the source rail
# and carries no current.
proc kusel::switch_array {args} {
    set o [kusel::options switch_array {-w 4 -l 0.5 -x 0 -y 0} $args]
    dict with o {}

    # check the parameters
    kusel::check_mos switch_array pfetlvt $w $l
    kusel::check_rails switch_array $w 2

    # one island of diffusion for every unit and for a dummy unit at each end
    set region [expr {2 * [kusel::rule licon_gate] + [kusel::rule licon]}]
    set pitch [expr {2 * $region + $l + [kusel::rule island_space]}]
    set slots [concat dummy [kusel::array_bits] dummy]
    set islands {}
    set straps {}
    set pads {}
    set boxes {}
    foreach slot $slots k [kusel::range [llength $slots]] {
        set island_x [expr {$x + $k * $pitch}]
        if {$slot eq "dummy"} {
            set island [kusel::mos_row -type pfetlvt -w $w -l $l -nf 1 -x $island_x -y $y -gates s -sd {s s} -gate_straps pads -dummies 0]
            lassign [lindex [dict get $island pads] 0] net p0 p1 p2 p3
            lassign [lindex [dict get $island straps] 0] net a0 a1 a2 a3
            lassign [lindex [dict get $island straps] 1] net b0 b1 b2 b3
            kusel::paint metal1 $a0 $a3 $b2 $p3
        } else {
            set island [kusel::mos_row -type pfetlvt -w $w -l $l -nf 1 -x $island_x -y $y -gates $slot -sd {s d} -gate_straps pads -dummies 0]
            lappend pads {*}[dict get $island pads]
        }
        lappend straps {*}[dict get $island straps]
        lappend boxes [dict get $island bbox]
        lappend islands $island
    }
    lassign [kusel::bounds $boxes] left bottom right top
    set d0 [lindex [dict get [lindex $islands 0] diff] 0]
    set d2 [lindex [dict get [lindex $islands end] diff] 2]
    set d1 $y
    set d3 [expr {$y + $w}]
    set row [dict create diff [list $d0 $d1 $d2 $d3] straps $straps pads $pads bbox [list $left $bottom $right $top]]

    # wide source and drain rails, doubled in metal 3, with the source column
    # on the right and the drain pin at the left end of its doubled rail
    set space [kusel::rule rail_space]
    set height [expr {floor(($w - 3 * $space) / 2.0 / [kusel::rule grid] + 1e-6) * [kusel::rule grid]}]
    set routed [kusel::row_rails [list $row] {s d} $right $height s]
    set pins [dict get $routed pins]
    set drain [lindex [dict get $routed rails d] 0]
    lassign $drain r0 r1 r2 r3
    set half [expr {[kusel::rule via2] / 2.0}]
    set middle [kusel::snap [expr {($r1 + $r3) / 2.0}]]
    set stop [expr {[lindex [dict get $pins s] 0] - [kusel::rule m3_space]}]
    set start [expr {$d0 - 1.2}]
    kusel::paint metal3 $start $r1 $stop $r3
    kusel::paint via2 [expr {$r0 + 0.1}] [expr {$middle - $half}] [expr {$stop - 0.1}] [expr {$middle + $half}]
    dict set pins d [list $start $r1 [expr {$start + 0.6}] $r3]

    # one metal 2 bus a bit above the pads, each pad joined to its bus
    set bus_height 0.4
    set bus_pitch 0.8
    set pad_top [tcl::mathfunc::max {*}[lmap pad [dict get $row pads] {lindex $pad 4}]]
    set bus_x0 [expr {$d0 - 1.0}]
    set bus_x1 [expr {$d2 + 0.5}]
    set buses {}
    foreach bit {b0 b1 b2 b3 b4} k {0 1 2 3 4} {
        set y0 [expr {$pad_top + 0.4 + $k * $bus_pitch}]
        set bus [list $bus_x0 $y0 $bus_x1 [expr {$y0 + $bus_height}]]
        kusel::paint metal2 {*}$bus
        dict set buses $bit $bus
        dict set pins $bit [list $bus_x0 $y0 [expr {$bus_x0 + 0.6}] [expr {$y0 + $bus_height}]]
    }
    foreach pad [dict get $row pads] {
        lassign $pad bit p0 p1 p2 p3
        lassign [dict get $buses $bit] q0 q1 q2 q3
        kusel::paint metal1 $p0 $p1 $p2 [expr {$q3 + 0.05}]
        kusel::via1 [expr {($p0 + $p2) / 2.0}] [expr {($q1 + $q3) / 2.0}]
    }

    # Kelvin tap from the middle of the source rail, brought out below the row
    set source [lindex [dict get $routed rails s] 0]
    set centre [expr {($d0 + $d2) / 2.0}]
    set tap [list [expr {$centre - 0.2}] [expr {$bottom - 1.5}] [expr {$centre + 0.2}] [lindex $source 3]]
    kusel::paint metal3 {*}$tap
    dict set pins ks [list [lindex $tap 0] [lindex $tap 1] [lindex $tap 2] [expr {[lindex $tap 1] + 0.6}]]

    set bbox [kusel::bounds [list [dict get $row bbox] {*}[dict values $pins] {*}[dict values $buses] [list $start $r1 $stop $r3]]]
    return [dict create pins $pins bbox $bbox row $row]
}
