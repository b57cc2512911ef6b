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
# Gates of the first net are strapped by a poly bar above the row, those of a
# second net by a bar below. Each dummy is shorted to the outer diffusion.
proc kusel::mos_row {args} {
    set o [kusel::options mos_row {-type nfetlvt -w 1 -l 0.35 -nf 2 -x 0 -y 0 -gates {} -sd {}} $args]
    dict with o {}
    set type ${-type}
    set w ${-w}
    set l ${-l}
    set nf ${-nf}
    set x ${-x}
    set y ${-y}
    set gates ${-gates}
    set sd ${-sd}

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
    set gate_nets [lsort -unique $gates]
    if {[llength $gate_nets] > 2} {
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
    set count [expr {$nf + 2}]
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
        set net [lindex $sd [expr {min(max($j - 1, 0), $nf)}]]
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
    foreach k [list 0 [expr {$count - 1}]] j [list 0 $count] {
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
                lappend fingers [lindex $gate_x [expr {$i + 1}]]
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
        set gx [lindex $gate_x [expr {$i + 1}]]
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
    return [dict create straps $straps bars $bars fingers $fingers diff $diff bbox $bbox]
}

# Draw a common-centroid differential pair in two rows (ABBA over BAAB).
# Each letter is a unit of -nf fingers that share their drains, and all the
# units share one source. Device A has gate ga and drain da, B has gb and db.
proc kusel::diff_pair {args} {
    set o [kusel::options diff_pair {-type nfetlvt -w 4 -l 2 -nf 4 -x 0 -y 0} $args]
    dict with o {}
    set type ${-type}
    set w ${-w}
    set l ${-l}
    set nf ${-nf}
    set x ${-x}
    set y ${-y}

    # check the parameters
    kusel::check_mos diff_pair $type $w $l
    kusel::check_count diff_pair -nf $nf 2
    if {$nf % 2} {
        kusel::fail diff_pair "-nf $nf is odd, and a unit needs an even finger count to share its drain"
    }
    set rail_height 0.5
    set rail_space 0.3
    set w_rails [expr {3 * $rail_height + 4 * $rail_space}]
    if {$w < $w_rails - 1e-9} {
        kusel::fail diff_pair "-w $w um is under the $w_rails um that the three rails over each row need"
    }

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

    # run three metal 2 rails over each row
    set nets {s da db}
    set column_pitch 0.8
    set column_width 0.4
    set first_column [expr {$right + 1.2}]
    set rail_end [expr {$first_column + 2 * $column_pitch + $column_width}]
    set rails {}
    foreach row $placed {
        lassign [dict get $row diff] d0 d1 d2 d3
        foreach net $nets k {0 1 2} {
            set r0 [expr {$d1 + $rail_space + $k * ($rail_height + $rail_space) + ($w - $w_rails) / 2.0}]
            dict lappend rails $net [kusel::rail $net [expr {$d0 - 0.1}] $r0 $rail_end [expr {$r0 + $rail_height}] [dict get $row straps]]
        }
    }

    # join the rails of both rows with metal 3 columns on the right
    set pins [dict create ga $ga_pin gb $gb_pin]
    foreach net $nets k {0 1 2} {
        set c0 [expr {$first_column + $k * $column_pitch}]
        set c1 [expr {$c0 + $column_width}]
        set middle [expr {($c0 + $c1) / 2.0}]
        lassign [dict get $rails $net] high low
        set column [list $c0 [lindex $low 1] $c1 [lindex $high 3]]
        kusel::paint metal3 {*}$column
        foreach rail [dict get $rails $net] {
            kusel::via2 $middle [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}]
        }
        dict set pins $net $column
    }

    # double each source rail in metal 3, so that the source drop does not favour the outer units
    set column [dict get $pins s]
    foreach rail [dict get $rails s] {
        lassign $rail r0 r1 r2 r3
        kusel::paint metal3 $r0 $r1 [lindex $column 2] $r3
        set half [expr {[kusel::rule via2] / 2.0}]
        set middle [expr {($r1 + $r3) / 2.0}]
        kusel::paint via2 [expr {$r0 + 0.1}] [expr {$middle - $half}] [expr {[lindex $column 0] - 0.1}] [expr {$middle + $half}]
    }

    set bbox [kusel::bounds [list [list $left $bottom $right $top] $ga_pin $gb_pin {*}[dict values $pins]]]
    return [dict create pins $pins bbox $bbox rows $placed]
}
