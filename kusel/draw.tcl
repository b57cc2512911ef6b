# kusel drawing helpers

# Stop a generator with a message that names the parameter
proc kusel::fail {procedure message} {
    return -code error -errorcode {KUSEL PARAMETER} "kusel::$procedure: $message"
}

# Merge -name value pairs into the defaults, refusing unknown names, and
# return them keyed by the names without their dash
proc kusel::options {procedure defaults arguments} {
    if {[llength $arguments] % 2} {
        kusel::fail $procedure "options come in pairs, got \"$arguments\""
    }
    set merged $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            kusel::fail $procedure "unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set merged $name $value
    }
    set result {}
    dict for {name value} $merged {
        dict set result [string range $name 1 end] $value
    }
    return $result
}

# Check that a value is a number on the drawing grid
proc kusel::check_length {procedure name value} {
    if {![string is double -strict $value]} {
        kusel::fail $procedure "$name \"$value\" is not a number"
    }
    set steps [expr {$value / [kusel::rule grid]}]
    if {abs($steps - round($steps)) > 1e-6} {
        kusel::fail $procedure "$name $value um is off the [kusel::rule grid] um grid"
    }
}

# Check that a value is a whole number of at least a minimum
proc kusel::check_count {procedure name value minimum} {
    if {![string is integer -strict $value]} {
        kusel::fail $procedure "$name \"$value\" is not a whole number"
    }
    if {$value < $minimum} {
        kusel::fail $procedure "$name $value is under the minimum of $minimum"
    }
}

# Round a length to the drawing grid
proc kusel::snap {value} {
    set grid [kusel::rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint one layer into a box given in um
proc kusel::paint {layer x0 y0 x1 y1} {
    ::magic::box values [kusel::snap $x0]um [kusel::snap $y0]um [kusel::snap $x1]um [kusel::snap $y1]um
    ::magic::paint $layer
}

# Label a box on a layer and make the label a port
proc kusel::pin {name layer box} {
    lassign $box x0 y0 x1 y1
    ::magic::box values [kusel::snap $x0]um [kusel::snap $y0]um [kusel::snap $x1]um [kusel::snap $y1]um
    ::magic::label $name c $layer
    ::magic::port make
}

# Grow a box by a margin on every side
proc kusel::grow {box margin} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

# Return the smallest box that holds all the boxes given
proc kusel::bounds {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach box [lrange $boxes 1 end] {
        lassign $box a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Draw a via 1 centred on a point, moved onto the grid first so that the via
# keeps its full size
proc kusel::via1 {x y} {
    set x [kusel::snap $x]
    set y [kusel::snap $y]
    set half [expr {[kusel::rule via1] / 2.0}]
    kusel::paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via 2 centred on a point, moved onto the grid first
proc kusel::via2 {x y} {
    set x [kusel::snap $x]
    set y [kusel::snap $y]
    set half [expr {[kusel::rule via2] / 2.0}]
    kusel::paint via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a column of via 2 cuts centred on x over the height of a rail
proc kusel::via2_column {x y0 y1} {
    set x [kusel::snap $x]
    set half [expr {[kusel::rule via2] / 2.0}]
    set middle [kusel::snap [expr {($y0 + $y1) / 2.0}]]
    set reach [expr {max($half, ($y1 - $y0) / 2.0 - [kusel::rule via2_end] - 0.03)}]
    kusel::paint via2 [expr {$x - $half}] [expr {$middle - $reach}] [expr {$x + $half}] [expr {$middle + $reach}]
}

# Draw a metal 2 rail and join it to every strap of its net, with as many
# via 1 cuts as the rail's height takes
proc kusel::rail {net x0 y0 x1 y1 straps} {
    kusel::paint metal2 $x0 $y0 $x1 $y1
    set half [expr {[kusel::rule via1] / 2.0}]
    set margin [expr {([kusel::rule via1_end] + 0.03)}]
    set middle [kusel::snap [expr {($y0 + $y1) / 2.0}]]
    set reach [expr {max($half, ($y1 - $y0) / 2.0 - $margin)}]
    foreach strap $straps {
        lassign $strap strap_net a0 b0 a1 b1
        if {$strap_net eq $net && $b0 <= $y0 && $b1 >= $y1} {
            set centre [expr {($a0 + $a1) / 2.0}]
            kusel::paint via1 [expr {$centre - $half}] [expr {$middle - $reach}] [expr {$centre + $half}] [expr {$middle + $reach}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Return the whole numbers from 0 below a count
proc kusel::range {count} {
    set numbers {}
    for {set i 0} {$i < $count} {incr i} {
        lappend numbers $i
    }
    return $numbers
}
