# kusel layout checks

namespace eval kusel::check {
    # where the built layouts are read and the checks work
    variable layouts build/mag
    variable folder build/check

    # a tap counts as contacted within this distance of a contact, in um
    variable contact_reach 0.5

    # largest centroid difference in x or y, in um
    variable centroid_tolerance 0.01

    # tap layers of each ring kind, and the ring that each device kind needs
    variable tap_layers {ptap {psubdiff psubdiffcont} ntap {nsubdiff nsubdiffcont}}
    variable tap_contacts {ptap psubdiffcont ntap nsubdiffcont}
    variable ring_names {ptap p+ ntap n+}
    variable gate_layers {nmos pmos nmoslvt pmoslvt pmoshvt pmosmvt nnmos mvnmos mvpmos mvnnmos}
}

# Read a whole file, failing where it is missing or unreadable
proc kusel::check::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the rectangles of a flat Magic layout by layer, in its own units.
# Return a dictionary with the unit in um and the rectangles of each layer.
proc kusel::check::read_layout {path} {
    set lines [split [slurp $path layout] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic layout"
    }
    set unit ""
    set layer ""
    set rects {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^magscale (\d+) (\d+)$} $line -> up down]} {
            set unit [expr {0.01 * $up / $down}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[string match "rect *" $line]} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1] || $x1 <= $x0 || $y1 <= $y0} {
                error "$path line $number: cannot read \"$line\""
            }
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        } elseif {[string match "use *" $line]} {
            error "$path holds subcells, and the checks read flat layouts only"
        }
    }
    if {$unit eq ""} {
        error "$path has no magscale line"
    }
    return [dict create unit $unit rects $rects]
}

# Read the devices of a Magic extraction. Each device has its model, the
# point that Magic gives for it, its gate net and its diffusion nets.
proc kusel::check::read_devices {path} {
    set lines [split [slurp $path extraction] \n]
    set unit ""
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^scale \S+ \S+ (\S+)$} $line -> length]} {
            if {![string is double -strict $length] || $length <= 0} {
                error "$path line $number: cannot read the scale \"$line\""
            }
            set unit [expr {$length * 1e-8}]
        } elseif {[regexp {^device rsubckt (\S+) -?\d+ -?\d+ -?\d+ -?\d+ } $line -> model]} {
            # A poly resistor has no gate and no diffusion, so neither
            # check counts it, but its line must still read as one
            if {![string match sky130_fd_pr__res_* $model]} {
                error "$path line $number: cannot read the device (a resistor of model $model)"
            }
        } elseif {[string match "device *" $line] || [string match "fet *" $line]} {
            if {[catch {kusel::check::parse_device $line} device]} {
                error "$path line $number: cannot read the device ($device)"
            }
            lappend devices $device
        }
    }
    if {$unit eq ""} {
        error "$path has no scale line"
    }
    if {![llength $devices]} {
        error "$path holds no device"
    }
    return [dict create unit $unit devices $devices]
}

# Parse one device line of an extraction
proc kusel::check::parse_device {line} {
    if {[catch {llength $line} count] || $count < 9} {
        error "too few fields"
    }
    lassign $line record kind model x0 y0 x1 y1
    if {$record ne "device" || $kind ni {msubckt subckt mosfet}} {
        error "a $record of kind $kind is not a MOS device"
    }
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is integer -strict $value]} {
            error "position \"$value\" is not a whole number"
        }
    }
    set rest [lrange $line 7 end]
    set parameters {}
    while {[llength $rest] && [string first = [lindex $rest 0]] > 0} {
        lassign [split [lindex $rest 0] =] name value
        dict set parameters $name $value
        set rest [lrange $rest 1 end]
    }
    set terminals [lrange $rest 1 end]
    if {[llength $terminals] < 6 || [llength $terminals] % 3} {
        error "[llength $terminals] terminal fields, not a gate and diffusions"
    }
    set diffusions {}
    foreach {net length attributes} [lrange $terminals 3 end] {
        lappend diffusions $net
    }
    return [dict create model $model x $x0 y $y0 gate [lindex $terminals 0] \
        diffusions $diffusions substrate [lindex $rest 0] parameters $parameters]
}

# Flatten a built cell into the check folder, extract it, and return its
# rectangles and devices in the same units
proc kusel::check::extract {cell} {
    variable layouts
    variable folder
    set source [file join $layouts $cell.mag]
    if {![file isfile $source]} {
        error "no built layout $source"
    }
    set work [file normalize [file join $folder $cell]]
    file delete -force $work
    file mkdir $work
    set flat kusel_flat_$cell
    set here [pwd]
    ::magic::load [file rootname $source]
    if {$flat in [::magic::cellname list allcells]} {
        ::magic::cellname delete $flat
    }
    ::magic::select top cell
    ::magic::flatten $flat
    ::magic::load $flat
    cd $work
    set status [catch {
        ::magic::save $flat
        ::magic::extract all
    } message]
    cd $here
    if {$status} {
        error "extraction of $cell failed: $message"
    }
    set layout [read_layout [file join $work $flat.mag]]
    set extraction [read_devices [file join $work $flat.ext]]
    if {abs([dict get $layout unit] - [dict get $extraction unit]) > 1e-12} {
        error "the layout and the extraction of $cell use different units"
    }
    return [dict create unit [dict get $layout unit] rects [dict get $layout rects] devices [dict get $extraction devices]]
}

# Attach to each device its gate rectangles, area and centre, from the layout
proc kusel::check::place_gates {geometry} {
    variable gate_layers
    set gates {}
    dict for {layer rects} [dict get $geometry rects] {
        if {$layer in $gate_layers} {
            lappend gates {*}$rects
        }
    }
    set placed {}
    foreach device [dict get $geometry devices] {
        set x [dict get $device x]
        set y [dict get $device y]
        set found {}
        foreach rect $gates {
            lassign $rect x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                set found $rect
                break
            }
        }
        if {$found eq ""} {
            error "no gate in the layout under the device at [point $geometry $x $y]"
        }
        set gate [connected $found $gates]
        set area 0.0
        set sum_x 0.0
        set sum_y 0.0
        foreach rect $gate {
            lassign $rect x0 y0 x1 y1
            set piece [expr {double($x1 - $x0) * ($y1 - $y0)}]
            set area [expr {$area + $piece}]
            set sum_x [expr {$sum_x + $piece * ($x0 + $x1) / 2.0}]
            set sum_y [expr {$sum_y + $piece * ($y0 + $y1) / 2.0}]
        }
        dict set device area $area
        dict set device cx [expr {$sum_x / $area}]
        dict set device cy [expr {$sum_y / $area}]
        dict set device box [kusel::bounds $gate]
        lappend placed $device
    }
    return $placed
}

# Return the rectangles that touch a start rectangle, directly or through others
proc kusel::check::connected {start rects} {
    set group [list $start]
    set todo [list $start]
    set left [lsearch -all -inline -not -exact $rects $start]
    while {[llength $todo]} {
        lassign [lindex $todo 0] a0 b0 a1 b1
        set todo [lrange $todo 1 end]
        set keep {}
        foreach rect $left {
            lassign $rect x0 y0 x1 y1
            if {$x0 <= $a1 && $x1 >= $a0 && $y0 <= $b1 && $y1 >= $b0} {
                lappend group $rect
                lappend todo $rect
            } else {
                lappend keep $rect
            }
        }
        set left $keep
    }
    return $group
}

# Format a point in um
proc kusel::check::point {geometry x y} {
    set unit [dict get $geometry unit]
    return [format "(%.3f, %.3f) um" [expr {$x * $unit}] [expr {$y * $unit}]]
}

# A dummy has every diffusion on one net, so it carries no current
proc kusel::check::is_dummy {device} {
    return [expr {[llength [lsort -unique [dict get $device diffusions]]] == 1}]
}

# Return the ring kind that a device needs
proc kusel::check::ring_kind {device} {
    set model [dict get $device model]
    if {[string match *nfet* $model]} {
        return ptap
    }
    if {[string match *pfet* $model]} {
        return ntap
    }
    return ""
}

# Return the contacted tap of a ring kind: tap within reach of a contact
proc kusel::check::contacted_tap {geometry kind} {
    variable tap_layers
    variable tap_contacts
    variable contact_reach
    set reach [expr {round($contact_reach / [dict get $geometry unit])}]
    set rects [dict get $geometry rects]
    set taps {}
    foreach layer [dict get $tap_layers $kind] {
        if {[dict exists $rects $layer]} {
            lappend taps {*}[dict get $rects $layer]
        }
    }
    set contacts {}
    if {[dict exists $rects [dict get $tap_contacts $kind]]} {
        set contacts [dict get $rects [dict get $tap_contacts $kind]]
    }
    set band {}
    foreach tap $taps {
        lassign $tap t0 t1 t2 t3
        foreach contact $contacts {
            lassign $contact c0 c1 c2 c3
            set x0 [expr {max($t0, $c0 - $reach)}]
            set y0 [expr {max($t1, $c1 - $reach)}]
            set x1 [expr {min($t2, $c2 + $reach)}]
            set y1 [expr {min($t3, $c3 + $reach)}]
            if {$x1 > $x0 && $y1 > $y0} {
                lappend band [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return $band
}

# Find the devices that no closed band of contacted tap encloses. Return a
# list of problems, each with the point where the way out crosses the band's
# bounding box.
proc kusel::check::enclosure {geometry kind band devices} {
    variable ring_names
    set name [dict get $ring_names $kind]

    # compress the plane to the band's edges and the device centres
    set xs {}
    set ys {}
    foreach rect $band {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    foreach device $devices {
        lappend xs [dict get $device cx]
        lappend ys [dict get $device cy]
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # mark the cells that the band covers
    array set blocked {}
    foreach rect $band {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -exact -real $xs $x0]
        set i1 [lsearch -exact -real $xs $x1]
        set j0 [lsearch -exact -real $ys $y0]
        set j1 [lsearch -exact -real $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # flood the plane from its border
    array set outside {}
    set todo {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend todo [list $i 0] [list $i [expr {$rows - 1}]]
    }
    for {set j 0} {$j < $rows} {incr j} {
        lappend todo [list 0 $j] [list [expr {$columns - 1}] $j]
    }
    while {[llength $todo]} {
        set next {}
        foreach cell $todo {
            lassign $cell i j
            if {$i < 0 || $j < 0 || $i >= $columns || $j >= $rows || [info exists outside($i,$j)] || [info exists blocked($i,$j)]} {
                continue
            }
            set outside($i,$j) 1
            lappend next [list [expr {$i + 1}] $j] [list [expr {$i - 1}] $j] [list $i [expr {$j + 1}]] [list $i [expr {$j - 1}]]
        }
        set todo $next
    }

    # list the devices that the flood reached, with the way out of the first
    set problems {}
    set open {}
    foreach device $devices {
        set i [cell_index $xs [dict get $device cx]]
        set j [cell_index $ys [dict get $device cy]]
        if {[info exists outside($i,$j)]} {
            lappend open [list $device $i $j]
        }
    }
    if {![llength $open]} {
        return $problems
    }
    lassign [lindex $open 0] first i j
    set where [point $geometry [dict get $first cx] [dict get $first cy]]
    if {![llength $band]} {
        lappend problems "no contacted $name tap around [llength $open] devices, the first at $where"
        return $problems
    }
    lassign [kusel::bounds $band] b0 b1 b2 b3
    set path [way_out blocked $columns $rows $i $j]
    set gap ""
    foreach cell $path {
        lassign $cell i j
        set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
        if {$x > $b0 && $x < $b2 && $y > $b1 && $y < $b3} {
            set gap [list $x $y]
        } else {
            break
        }
    }
    if {$gap eq ""} {
        lappend problems "no $name ring encloses [llength $open] devices, the first at $where"
    } else {
        lappend problems "gap in the $name ring near [point $geometry {*}$gap]: [llength $open] devices are not enclosed, the first at $where"
    }
    return $problems
}

# Return the index of the compressed cell that holds a coordinate
proc kusel::check::cell_index {edges value} {
    for {set i 0} {$i < [llength $edges] - 1} {incr i} {
        if {$value >= [lindex $edges $i] && $value < [lindex $edges [expr {$i + 1}]]} {
            return $i
        }
    }
    error "coordinate $value is outside the plane"
}

# Return the shortest chain of free cells from a cell to the border
proc kusel::check::way_out {blocked_name columns rows i j} {
    upvar 1 $blocked_name blocked
    array set from [list $i,$j start]
    set todo [list [list $i $j]]
    while {[llength $todo]} {
        set next {}
        foreach cell $todo {
            lassign $cell a b
            if {$a == 0 || $b == 0 || $a == $columns - 1 || $b == $rows - 1} {
                set path {}
                set key $a,$b
                while {$key ne "start"} {
                    set path [linsert $path 0 [split $key ,]]
                    set key $from($key)
                }
                return $path
            }
            foreach {c d} [list [expr {$a + 1}] $b [expr {$a - 1}] $b $a [expr {$b + 1}] $a [expr {$b - 1}]] {
                if {![info exists from($c,$d)] && ![info exists blocked($c,$d)]} {
                    set from($c,$d) $a,$b
                    lappend next [list $c $d]
                }
            }
        }
        set todo $next
    }
    error "no way out from cell $i,$j"
}

# Check that a closed ring of contacted tap of the right kind encloses every
# device of a cell. Print what is found and return the problems.
proc kusel::guard_ring_problems {cell} {
    set geometry [kusel::check::extract $cell]
    set devices [kusel::check::place_gates $geometry]
    set problems {}
    set kinds {}
    foreach device $devices {
        set kind [kusel::check::ring_kind $device]
        if {$kind eq ""} {
            lappend problems "device [dict get $device model] at [kusel::check::point $geometry [dict get $device x] [dict get $device y]] needs no known ring"
            continue
        }
        dict lappend kinds $kind $device
    }
    dict for {kind members} $kinds {
        set band [kusel::check::contacted_tap $geometry $kind]
        lappend problems {*}[kusel::check::enclosure $geometry $kind $band $members]
        puts "check_guard_ring $cell: [llength $members] devices against the [dict get $kusel::check::ring_names $kind] ring"
    }
    return $problems
}

# Check the gate-area centroids of the devices on two drain nets, and that
# every row that holds them ends in a dummy. Print what is found and return
# the problems.
proc kusel::centroid_problems {cell net_a net_b} {
    set geometry [kusel::check::extract $cell]
    set devices [kusel::check::place_gates $geometry]
    set unit [dict get $geometry unit]
    set tolerance [expr {$kusel::check::centroid_tolerance / $unit}]
    set problems {}

    # centroid of each net
    foreach net [list $net_a $net_b] {
        set area 0.0
        set sum_x 0.0
        set sum_y 0.0
        foreach device $devices {
            if {![kusel::check::is_dummy $device] && $net in [dict get $device diffusions]} {
                set area [expr {$area + [dict get $device area]}]
                set sum_x [expr {$sum_x + [dict get $device area] * [dict get $device cx]}]
                set sum_y [expr {$sum_y + [dict get $device area] * [dict get $device cy]}]
            }
        }
        if {$area == 0} {
            lappend problems "no device has a drain on $net"
            continue
        }
        set centre($net) [list [expr {$sum_x / $area}] [expr {$sum_y / $area}]]
    }
    if {[info exists centre($net_a)] && [info exists centre($net_b)]} {
        lassign $centre($net_a) ax ay
        lassign $centre($net_b) bx by
        set dx [expr {$ax - $bx}]
        set dy [expr {$ay - $by}]
        puts [format "check_centroid %s: %s at %s, %s at %s, difference (%.4f, %.4f) um" $cell \
            $net_a [kusel::check::point $geometry $ax $ay] $net_b [kusel::check::point $geometry $bx $by] \
            [expr {$dx * $unit}] [expr {$dy * $unit}]]
        foreach axis {x y} difference [list $dx $dy] {
            if {abs($difference) > $tolerance + 1e-9} {
                lappend problems [format "centroids of %s and %s differ by %.4f um in %s, more than %.3f um" \
                    $net_a $net_b [expr {$difference * $unit}] $axis $kusel::check::centroid_tolerance]
            }
        }
    }

    # rows of gates that share their vertical span, of which those that hold
    # a device of either net must end in dummies
    set rows {}
    foreach device $devices {
        lassign [dict get $device box] x0 y0 x1 y1
        dict lappend rows "$y0 $y1" $device
    }
    dict for {span members} $rows {
        set matched 0
        foreach device $members {
            if {![kusel::check::is_dummy $device] && ($net_a in [dict get $device diffusions] || $net_b in [dict get $device diffusions])} {
                set matched 1
            }
        }
        if {!$matched} {
            dict unset rows $span
        }
    }
    dict for {span members} $rows {
        set members [lsort -command {apply {{a b} {expr {[dict get $a cx] < [dict get $b cx] ? -1 : [dict get $a cx] > [dict get $b cx]}}}} $members]
        foreach end [list [lindex $members 0] [lindex $members end]] side {left right} {
            if {![kusel::check::is_dummy $end]} {
                lappend problems "the row at y [kusel::check::point $geometry 0 [lindex $span 0]] ends on the $side in a device on [join [dict get $end diffusions] {, }], not in a dummy"
            }
        }
    }
    puts "check_centroid $cell: [dict size $rows] rows"
    return $problems
}

# Run the guard-ring check and fail where it finds a problem
proc kusel::check_guard_ring {cell} {
    set problems [kusel::guard_ring_problems $cell]
    foreach problem $problems {
        puts "check_guard_ring $cell: $problem"
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
}

# Run the centroid check and fail where it finds a problem
proc kusel::check_centroid {cell net_a net_b} {
    set problems [kusel::centroid_problems $cell $net_a $net_b]
    foreach problem $problems {
        puts "check_centroid $cell: $problem"
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
}
