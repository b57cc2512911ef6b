# Comparator schematic writer
#
# Writes comparator.sch and comparator.sym from the device table in
# devices.tcl, beside this script or into the folder given as the one
# argument. Every device terminal gets a short wire and a net label, so the
# sheet reads as a table of devices in columns. Run it with tclsh after a
# change to the table, and commit both outputs with it.

set here [file dirname [file normalize [info script]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh schematic.tcl ?FOLDER?"
    exit 2
}
if {[llength $argv]} {
    set here [lindex $argv 0]
}

# device table
source [file join [file dirname [file normalize [info script]]] devices.tcl]

# Return the xschem attribute block of one device
proc device_attributes {name type w l fingers} {
    if {$type eq "r"} {
        return "\{name=$name\nL=$l\nmodel=[resistor_model $w]\nspiceprefix=X\nmult=1\n\}"
    }
    set model [expr {$type eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
    set lines [list "name=$name" "L=$l" "W=$w" "nf=$fingers"]
    lappend lines {ad="'int((nf+1)/2) * W/nf * 0.29'"}
    lappend lines {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
    lappend lines {as="'int((nf+2)/2) * W/nf * 0.29'"}
    lappend lines {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
    lappend lines {nrd="'0.14 / W'" nrs="'0.14 / W'"}
    lappend lines "sa=0 sb=0 sd=0" "mult=1" "model=$model" "spiceprefix=X"
    return "\{[join $lines \n]\n\}"
}

# Return the kit's model of a res_high_po of one of its widths
proc resistor_model {w} {
    set models {0.35 res_high_po_0p35 0.69 res_high_po_0p69 1.41 res_high_po_1p41 2.85 res_high_po_2p85 5.73 res_high_po_5p73}
    if {![dict exists $models $w]} {
        error "a res_high_po of width $w is not one of the kit's ([join [dict keys $models] {, }] um)"
    }
    return [dict get $models $w]
}

# Return the wires and labels of one terminal: the pin at x y, the label a
# stub away in direction dx dy
proc terminal {x y dx dy net} {
    set x2 [expr {$x + $dx}]
    set y2 [expr {$y + $dy}]
    set rotation [expr {$dx < 0 ? 0 : ($dx > 0 ? 2 : ($dy < 0 ? 1 : 3))}]
    set flip [expr {$dx < 0 ? 0 : 0}]
    set text "N $x $y $x2 $y2 \{lab=$net\}\n"
    append text "C \{devices/lab_pin.sym\} $x2 $y2 $rotation $flip \{name=l[incr ::label] sig_type=std_logic lab=$net\}\n"
    return $text
}

# sheet
set label 0
set sheet "v \{xschem version=3.4.7 file_version=1.2\n\}\nG \{\}\nK \{\}\nV \{\}\nS \{\}\nE \{\}\n"
append sheet "T \{Comparator: input matrix of T-switches, four differential stages with poly resistor loads, the fourth with a lead, and a push-pull stage that drives CMP. Written by schematic.tcl.\} 0 -200 0 0 0.5 0.5 \{\}\n"

# ports
set y 0
set index 0
foreach {port direction} $ports {
    set symbol [dict get {in devices/ipin.sym out devices/opin.sym inout devices/iopin.sym} $direction]
    append sheet "C \{$symbol\} -400 $y 0 0 \{name=p[incr index] lab=$port\}\n"
    incr y 60
}

# devices
set x 0
foreach {title devices} $columns {
    append sheet "T \{$title\} $x -120 0 0 0.4 0.4 \{\}\n"
    set y 0
    foreach {name type w l fingers drain gate source bulk} $devices {
        if {$type eq "r"} {
            append sheet "C \{sky130_fd_pr/[resistor_model $w].sym\} $x $y 0 0 [device_attributes $name $type $w $l $fingers]\n"
            append sheet [terminal $x [expr {$y - 30}] 0 -20 $drain]
            append sheet [terminal $x [expr {$y + 30}] 0 20 $source]
            append sheet [terminal [expr {$x - 20}] $y -20 0 $bulk]
            incr y 160
            continue
        }
        set symbol "sky130_fd_pr/[expr {$type eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}].sym"
        append sheet "C \{$symbol\} $x $y 0 0 [device_attributes $name $type $w $l $fingers]\n"
        set top [expr {$type eq "n" ? $drain : $source}]
        set bottom [expr {$type eq "n" ? $source : $drain}]
        append sheet [terminal [expr {$x + 20}] [expr {$y - 30}] 0 -20 $top]
        append sheet [terminal [expr {$x + 20}] [expr {$y + 30}] 0 20 $bottom]
        append sheet [terminal [expr {$x - 20}] $y -20 0 $gate]
        append sheet [terminal [expr {$x + 20}] $y 40 0 $bulk]
        incr y 160
    }
    incr x 400
}

set channel [open [file join $here comparator.sch] w]
puts -nonewline $channel $sheet
close $channel

# symbol: inputs on the left, CMP on the right, supplies at top and bottom
set inputs {xa xb ka kb ph ofs swap ibias}
set height [expr {20 * [llength $inputs] + 20}]
set symbol "v \{xschem version=3.4.7 file_version=1.2\n\}\nG \{\}\n"
append symbol "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}\nV \{\}\nS \{\}\nE \{\}\n"
append symbol "L 4 -80 -$height 80 -$height \{\}\nL 4 80 -$height 80 $height \{\}\n"
append symbol "L 4 80 $height -80 $height \{\}\nL 4 -80 $height -80 -$height \{\}\n"
set y [expr {20 - $height + 20}]
foreach pin $inputs {
    append symbol "L 4 -100 $y -80 $y \{\}\n"
    append symbol "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] \{name=$pin dir=in\}\n"
    append symbol "T \{$pin\} -75 [expr {$y - 6}] 0 0 0.2 0.2 \{\}\n"
    incr y 20
}
append symbol "L 4 80 0 100 0 \{\}\nB 5 97.5 -2.5 102.5 2.5 \{name=cmp dir=out\}\nT \{cmp\} 75 -6 0 1 0.2 0.2 \{\}\n"
append symbol "L 4 0 -$height 0 -[expr {$height + 20}] \{\}\nB 5 -2.5 -[expr {$height + 22.5}] 2.5 -[expr {$height + 17.5}] \{name=vdd dir=inout\}\n"
append symbol "L 4 0 $height 0 [expr {$height + 20}] \{\}\nB 5 -2.5 [expr {$height + 17.5}] 2.5 [expr {$height + 22.5}] \{name=vss dir=inout\}\n"
append symbol "T \{@symname\} -75 -[expr {$height + 25}] 0 0 0.3 0.3 \{\}\nT \{@name\} 20 -[expr {$height + 25}] 0 0 0.2 0.2 \{\}\n"
set channel [open [file join $here comparator.sym] w]
puts -nonewline $channel $symbol
close $channel
puts "wrote comparator.sch and comparator.sym"
