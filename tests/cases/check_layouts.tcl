# Layouts for the layout-check tests

# Start a fresh cell
proc case_cell {name} {
    load $name
    select top cell
    erase
}

# Save the current cell where the checks read it
proc case_save {name} {
    set here [pwd]
    file mkdir $kusel::check::layouts
    cd $kusel::check::layouts
    save $name
    cd $here
}

# A row inside a ring: n-channel in p+ and p-channel in n+ unless told otherwise
proc ring_case {name type {gap 0} {device ""}} {
    case_cell $name
    if {$device eq ""} {
        set device [expr {$type eq "ptap" ? "nfetlvt" : "pfetlvt"}]
    }
    set row [kusel::mos_row -type $device -w 2 -l 0.5 -nf 2]
    set ring [kusel::guard_ring -type $type -box [dict get $row bbox] -clearance 0.5]
    lassign [dict get $row bbox] x0 y0 x1 y1

    # cut the left side of the ring open over the given width
    if {$gap > 0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        box values [expr {$x0 - 2.0}]um [expr {$middle - $gap / 2.0}]um [expr {$x0 - 0.2}]um [expr {$middle + $gap / 2.0}]um
        erase
    }
    case_save $name
}

# An n-channel row with nothing around it
proc bare_case {name} {
    case_cell $name
    kusel::mos_row -w 2 -l 0.5 -nf 2
    case_save $name
}

# One row of device A between two rows of device B, with the upper B row
# moved by shift_x and shift_y, so that the B centroid moves by half of that
proc centroid_case {name shift_x shift_y {short_dummy 1} {bare_row 0}} {
    case_cell $name

    # a row of another net with no dummies, which the check must pass over
    if {$bare_row} {
        set row [kusel::mos_row -w 2 -l 0.5 -nf 2 -x 0 -y 12.0 -gates {gc gc} -sd {s dc s} -dummies 0]
        lassign [dict get $row diff] d0 d1 d2 d3
        kusel::rail s [expr {$d0 - 0.1}] [expr {$d1 + 0.3}] [expr {$d2 + 0.1}] [expr {$d1 + 0.8}] [dict get $row straps]
        kusel::rail dc [expr {$d0 - 0.1}] [expr {$d1 + 1.1}] [expr {$d2 + 0.1}] [expr {$d1 + 1.6}] [dict get $row straps]
    }
    set pitch 4.0
    set rows {}
    foreach net {da db db} x [list 0 $shift_x 0] y [list 0 [expr {$pitch + $shift_y}] [expr {-$pitch}]] {
        set gate [string map {d g} $net]
        lappend rows [list $net [kusel::mos_row -w 2 -l 0.5 -nf 2 -x $x -y $y -gates [list $gate $gate] -sd [list s $net s]]]
    }

    # join the sources of each row, so that its dummies are shorted
    set column_x 6.0
    foreach entry $rows {
        lassign $entry net row
        lassign [dict get $row diff] d0 d1 d2 d3
        set start [expr {$short_dummy ? $d0 - 0.1 : $d0 + 0.8}]
        kusel::rail s $start [expr {$d1 + 0.3}] [expr {$d2 + 0.1}] [expr {$d1 + 0.8}] [dict get $row straps]
        dict lappend drains $net [kusel::rail $net [expr {$d0 - 0.1}] [expr {$d1 + 1.1}] [expr {$column_x + 0.5}] [expr {$d1 + 1.6}] [dict get $row straps]]
    }

    # join the two B rows with a metal 3 column and label both drains
    lassign [dict get $drains db] upper lower
    kusel::paint metal3 $column_x [lindex $lower 1] [expr {$column_x + 0.4}] [lindex $upper 3]
    foreach rail [list $upper $lower] {
        kusel::via2 [expr {$column_x + 0.2}] [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}]
    }
    kusel::pin db metal3 [list $column_x [lindex $lower 1] [expr {$column_x + 0.4}] [lindex $upper 3]]
    kusel::pin da metal2 [lindex [dict get $drains da] 0]
    case_save $name
}
