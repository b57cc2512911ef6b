# kusel poly resistors

# Map a box given along and across a resistor onto the layout, the resistor
# starting at a corner and running along x or y
proc kusel::res_box {dir x y along0 across0 along1 across1} {
    if {$dir eq "x"} {
        return [list [expr {$x + $along0}] [expr {$y + $across0}] [expr {$x + $along1}] [expr {$y + $across1}]]
    }
    return [list [expr {$x + $across0}] [expr {$y + $along0}] [expr {$x + $across1}] [expr {$y + $along1}]]
}

# Draw one straight P+ poly resistor (res_high_po) of a kit width with its
# lower left corner at x y: a body whose length is the L that Magic
# extracts, and a contact head with a metal 1 pad at each end. The body runs
# along y, or along x with -dir x. Return the bounding box, the body, and
# the pads as pins r0 and r1, r0 being the end at the lower y or lower x.
proc kusel::poly_resistor {args} {
    set o [kusel::options poly_resistor {-w 0.35 -l 1 -x 0 -y 0 -dir y} $args]
    dict with o {}

    # check the parameters
    if {![string is double -strict $w]} {
        kusel::fail poly_resistor "-w \"$w\" is not a number"
    }
    set kit_width 0
    foreach width [kusel::rule res_widths] {
        if {abs($w - $width) < 1e-6} {
            set kit_width 1
        }
    }
    if {!$kit_width} {
        kusel::fail poly_resistor "-w $w um is not a kit width of the resistor ([join [kusel::rule res_widths] {, }] um)"
    }
    kusel::check_length poly_resistor -l $l
    if {$l < [kusel::rule res_l_min] - 1e-9} {
        kusel::fail poly_resistor "-l $l um is under the minimum body length of [kusel::rule res_l_min] um"
    }
    kusel::check_length poly_resistor -x $x
    kusel::check_length poly_resistor -y $y
    if {$dir ni {x y}} {
        kusel::fail poly_resistor "-dir $dir is neither x nor y"
    }

    # set out the body and the heads along the resistor
    set head [kusel::rule res_head]
    set length [expr {$l - [kusel::rule res_l_extra]}]
    set top [expr {2 * $head + $length}]
    set inset [kusel::rule res_mcon_inset]
    set m1_across [kusel::rule m1_mcon]
    set m1_along [kusel::rule m1_mcon_end]

    # Magic's GDS output adds the RPM, PSDM, NPC and POLYRES layers around
    # xhrpoly and xpc, so nothing else is painted for them.
    set body [kusel::res_box $dir $x $y $head 0 [expr {$head + $length}] $w]
    kusel::paint xhrpoly {*}$body

    # contact heads with their metal 1 pads
    set pins {}
    foreach terminal {r0 r1} start [list 0 [expr {$head + $length}]] {
        set end [expr {$start + $head}]
        kusel::paint xpc {*}[kusel::res_box $dir $x $y $start 0 $end $w]
        kusel::paint mcon {*}[kusel::res_box $dir $x $y [expr {$start + $inset}] $inset [expr {$end - $inset}] [expr {$w - $inset}]]
        set pad [kusel::res_box $dir $x $y [expr {$start + $inset - $m1_along}] [expr {$inset - $m1_across}] \
            [expr {$end - $inset + $m1_along}] [expr {$w - $inset + $m1_across}]]
        kusel::paint metal1 {*}$pad
        dict set pins $terminal $pad
    }

    set bbox [kusel::res_box $dir $x $y 0 0 $top $w]
    return [dict create bbox $bbox body $body pins $pins]
}
