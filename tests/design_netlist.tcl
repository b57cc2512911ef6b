# Comparator design netlist tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder [file join $root build tests design_netlist]
file delete -force $folder
file mkdir $folder
set design [file join $root cells comparator design.tcl]
set cases [file join $root tests cases]

# Run the design script, and return its exit status and its messages
proc design_run {netlist output {tables ""}} {
    global design
    set command [list tclsh $design $netlist $output]
    if {$tables ne ""} {
        lappend command $tables
    }
    set status [catch {exec {*}$command 2>@1} messages]
    regsub {\n?child process exited abnormally$} $messages {} messages
    return [list $status $messages]
}

# Return a number that may carry a SPICE scale suffix
proc spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "\"$text\" is not a number"
    }
    set scales {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Return the lines of a file
proc read_lines {file} {
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# Return the transistors of a netlist, each a dict of its name, its four
# nets, its model and its parameters, with continuation lines joined, or with
# resistors 1 its res_high_po resistors as model, length and sorted ends
proc read_devices {file {resistors 0}} {
    set statements {}
    foreach line [read_lines $file] {
        if {[string index $line 0] eq "+"} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    set devices {}
    foreach statement $statements {
        if {![regexp -nocase {^x} $statement]} {
            continue
        }
        set tokens [regexp -all -inline {[^\s=']+='[^']*'|\S+} $statement]
        if {[string match sky130_fd_pr__res_high_po_* [lindex $tokens 4]]} {
            if {![regexp -nocase {\sl=([0-9.]+)(\s|$)} $statement -> length]} {
                error "$file: cannot read the resistor \"$statement\""
            }
            if {$resistors} {
                lappend devices [list [lindex $tokens 4] [format %g $length] [lsort [lrange $tokens 1 2]]]
            }
            continue
        }
        if {$resistors} {
            continue
        }
        if {[llength $tokens] < 6 || [string first = [join [lrange $tokens 0 5]]] >= 0} {
            error "$file: cannot read the device \"$statement\""
        }
        set parameters {}
        foreach token [lrange $tokens 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $token -> key value]} {
                error "$file: cannot read \"$token\" of [lindex $tokens 0]"
            }
            dict set parameters [string tolower $key] $value
        }
        lappend devices [dict create name [lindex $tokens 0] nets [lrange $tokens 1 4] model [lindex $tokens 5] parameters $parameters]
    }
    return $devices
}

# Return the diffusion area on each net: the drain areas of the devices
# whose drain it is and the source areas of those whose source it is.
# Magic writes a device whose two diffusions are one net, a dummy or a
# device shorted like Mcs4a, with the whole of that net's diffusion of its
# model as its source area, the first time it meets the net, and 0 after,
# while every other device on the net keeps its own share. With lumped,
# such a net and model is summed from those source areas alone, since a
# plain sum counts it twice.
proc net_areas {devices lumped} {
    set shares {}
    set whole {}
    foreach device $devices {
        lassign [dict get $device nets] drain gate source
        set model [dict get $device model]
        set ad [spice_value [dict get $device parameters ad]]
        set as [spice_value [dict get $device parameters as]]
        dict set shares [list $drain $model] [expr {([dict exists $shares [list $drain $model]] ? [dict get $shares [list $drain $model]] : 0.0) + $ad}]
        dict set shares [list $source $model] [expr {([dict exists $shares [list $source $model]] ? [dict get $shares [list $source $model]] : 0.0) + $as}]
        if {$drain eq $source} {
            dict set whole [list $source $model] [expr {([dict exists $whole [list $source $model]] ? [dict get $whole [list $source $model]] : 0.0) + $as}]
        }
    }
    set areas {}
    dict for {key area} $shares {
        lassign $key net model
        if {$lumped && [dict exists $whole $key]} {
            set area [dict get $whole $key]
        }
        dict set areas $net $model $area
    }
    return $areas
}

# Return the total of a net's areas over its models
proc total {areas net} {
    if {![dict exists $areas $net]} {
        return 0.0
    }
    return [tcl::mathop::+ 0.0 {*}[dict values [dict get $areas $net]]]
}

# Hand rows: every diffusion is 0.29 um across (2 * 0.06 + 0.17). A
# diffusion between two gates gives each half of its area and of its
# perimeter, which is its two 0.29 um edges and its two edges along the
# gates; an end diffusion goes whole to its gate, the outer edge in place of
# the second gate's.
#
# XMa, n-channel, two 2 um fingers with dummies, L 0.5:
#   tail |dummy| tail |a| da |a| tail |dummy| tail
#   whole diffusion 2 * 0.29 = 0.58 um^2 and 2 * 0.29 + 2 * 2 = 4.58 um,
#   a half 0.29 um^2 and 2.29 um
#   drain da, two halves: ad = 0.58, pd = 4.58
#   source tail, the halves beside the dummies: as = 0.58, ps = 4.58
#   left dummy: drain the end, 0.58 and 4.58; source a half, 0.29 and 2.29
#   right dummy: drain a half, 0.29 and 2.29; source the end, 0.58 and 4.58
# XMb, p-channel, three 1.5 um fingers without dummies, L 0.35:
#   vdd |b| db |b| vdd |b| db
#   whole diffusion 1.5 * 0.29 = 0.435 um^2 and 2 * 0.29 + 2 * 1.5 = 3.58 um
#   drain db, the inner one in two halves and the right end whole:
#   ad = 0.87, pd = 7.16
#   source vdd, the left end whole and the inner one in two halves:
#   as = 0.87, ps = 7.16
# XMc, p-channel, two 1 um fingers without dummies, L 0.35:
#   vdd |c| dc |c| vdd
#   whole diffusion 0.29 um^2 and 2 * 0.29 + 2 * 1 = 2.58 um
#   drain dc, the middle one in two halves: ad = 0.29, pd = 2.58
#   source vdd, both ends whole: as = 0.58, ps = 5.16
set hand {
    XMa {ad 0.58 as 0.58 pd 4.58 ps 4.58}
    XMb {ad 0.87 as 0.87 pd 7.16 ps 7.16}
    XMc {ad 0.29 as 0.58 pd 2.58 ps 5.16}
    XMa_dummy1 {ad 0.58 as 0.29 pd 4.58 ps 2.29}
    XMa_dummy2 {ad 0.29 as 0.58 pd 2.29 ps 4.58}
}
set hand_dummies {
    XMa_dummy1 {nets {tail tail tail vss} model sky130_fd_pr__nfet_01v8_lvt l 0.5 w 2 nf 1}
    XMa_dummy2 {nets {tail tail tail vss} model sky130_fd_pr__nfet_01v8_lvt l 0.5 w 2 nf 1}
}
set hand_wiring {{Cwire_da da vss 30f} {Cwire_db db vss 4f} {Cwire_dc dc vss 4f}}

puts "  writing the design netlist of the hand rows"
set row_netlist [file join $cases design_row.spice]
set row_tables [file join $cases design_row.tcl]
set row_output [file join $folder design_row.spice]
lassign [design_run $row_netlist $row_output $row_tables] status messages
if {$status || [catch {read_devices $row_output} devices]} {
    set problem [expr {$status ? $messages : $devices}]
    foreach name {hand_areas hand_dummies hand_wiring hand_header} {
        puts "fail design_netlist_$name: the hand rows gave no design netlist: $problem"
    }
} else {
    set lines [read_lines $row_output]

    # Compare every device's diffusions with the hand figures
    set found [dict create]
    foreach device $devices {
        dict set found [dict get $device name] $device
    }
    set wrong {}
    dict for {name figures} $hand {
        if {![dict exists $found $name]} {
            lappend wrong "no $name"
            continue
        }
        dict for {key value} $figures {
            set written [dict get $found $name parameters $key]
            if {[catch {spice_value $written} number] || abs($number - $value) > 1e-9} {
                lappend wrong "$name $key=$written, by hand $value"
            }
        }
    }
    if {[llength $wrong]} {
        puts "fail design_netlist_hand_areas: [join $wrong {; }]"
    } else {
        puts "pass design_netlist_hand_areas: [dict size $hand] devices with the hand figures"
    }

    # Check the dummies' nets, model and size, and that there are no others
    set wrong {}
    dict for {name figures} $hand_dummies {
        if {![dict exists $found $name]} {
            lappend wrong "no $name"
            continue
        }
        set device [dict get $found $name]
        if {[dict get $device nets] ne [dict get $figures nets] || [dict get $device model] ne [dict get $figures model]} {
            lappend wrong "$name on [dict get $device nets] as [dict get $device model]"
        }
        foreach key {l w nf} {
            if {[dict get $device parameters $key] != [dict get $figures $key]} {
                lappend wrong "$name $key=[dict get $device parameters $key], expected [dict get $figures $key]"
            }
        }
    }
    if {[dict size $found] != [dict size $hand]} {
        lappend wrong "[dict size $found] devices, expected [dict size $hand]"
    }
    if {[llength $wrong]} {
        puts "fail design_netlist_hand_dummies: [join $wrong {; }]"
    } else {
        puts "pass design_netlist_hand_dummies: a dummy on tail at each end of XMa's row, none in the rows of XMb and XMc"
    }

    # Check the capacitors, and that they and the dummies come before .ends
    set capacitors [lsearch -all -inline -regexp $lines {^C}]
    set ends [lsearch -regexp $lines {^\.ends}]
    set last [tcl::mathfunc::max {*}[lsearch -all -regexp $lines {^(C|XMa_dummy)}]]
    if {$capacitors ne $hand_wiring} {
        puts "fail design_netlist_hand_wiring: [join $capacitors {; }], expected [join $hand_wiring {; }]"
    } elseif {$ends != [llength $lines] - 1 || $last > $ends} {
        puts "fail design_netlist_hand_wiring: the dummies and capacitors are not all before .ends, the last line"
    } else {
        puts "pass design_netlist_hand_wiring: [join $capacitors {; }], before .ends"
    }

    # Check the first line
    if {[string match "* generated by cells/comparator/design.tcl from *" [lindex $lines 0]]} {
        puts "pass design_netlist_hand_header: [lindex $lines 0]"
    } else {
        puts "fail design_netlist_hand_header: the first line is \"[lindex $lines 0]\""
    }
}

# Each broken input must stop the script with a message that names the
# fault, and leave no netlist. The inputs are the hand rows' netlist with one
# change each.
set broken {
    unmatched_finger {"XMb db gb " "XMb db gx "}
        {logic_p entry 1 finger 1 \(pfetlvt, L 0.35, gate gb, diffusions vdd and db\) matches no device}
    two_matches {"XMc dc" "XMb2 db gb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.5 nf=3 ad=0 as=0 pd=0 ps=0\nXMc dc"}
        {logic_p entry 1 finger 1 .* matches XMb and XMb2}
    device_without_fingers {"XMc dc" "XMd dd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0 as=0 pd=0 ps=0\nXMc dc"}
        {XMd has no fingers}
    width {" L=0.5 W=4 nf=2 " " L=0.5 W=5 nf=2 "}
        {XMa has fingers 4 um wide in all in the row tables and W=5}
    count {" W=4.5 nf=3 " " W=4.5 nf=2 "}
        {XMb has 3 fingers in the row tables and nf=2}
    garbled_nets {"XMc dc gc vdd vdd " "XMc dc gc vdd "}
        {line 7: XMc does not give four nets and a model}
    garbled_line {"XMc dc" "Mc dc"}
        {line 7: cannot read: Mc dc}
    resistor_length {" L=8.84 mult" " L=8.85 mult"}
        {loads entry 1 \(resistor W 0.69, L 8.84, ends da and vdd\) matches no resistor of the schematic}
    resistor_undrawn {"XRa da" "XRb db vdd vss sky130_fd_pr__res_high_po_0p69 L=8.84 mult=1 m=1\nXRa da"}
        {XRb is drawn 0 times in the row tables}
}
set channel [open $row_netlist]
set row_text [read $channel]
close $channel
foreach {name change pattern} $broken {
    puts "  running $name"
    set text [string map $change $row_text]
    if {$text eq $row_text} {
        puts "fail design_netlist_stops_$name: the hand rows' netlist has no \"[lindex $change 0]\" to change"
        continue
    }
    set netlist [file join $folder design_row_$name.spice]
    set output [file join $folder design_row_$name.out.spice]
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    lassign [design_run $netlist $output $row_tables] status messages
    if {!$status} {
        puts "fail design_netlist_stops_$name: the script ended cleanly"
    } elseif {![regexp -- $pattern $messages]} {
        puts "fail design_netlist_stops_$name: the script stopped with \"$messages\""
    } elseif {[file exists $output]} {
        puts "fail design_netlist_stops_$name: the script stopped but wrote $output"
    } else {
        puts "pass design_netlist_stops_$name: [lindex [split $messages \n] end]"
    }
}

# A missing input must stop it
puts "  running missing_input"
set output [file join $folder missing.out.spice]
lassign [design_run [file join $folder missing.spice] $output $row_tables] status messages
if {$status && [string match "*cannot read the schematic netlist*" $messages] && ![file exists $output]} {
    puts "pass design_netlist_stops_missing_input: $messages"
} else {
    puts "fail design_netlist_stops_missing_input: status $status, \"$messages\""
}

# Build the layout and the schematic netlist, extract the layout, and write
# the comparator's design netlist
set ready 1
set comparisons {design_netlist_net_areas design_netlist_fingers design_netlist_dummies}
set extracted [file join $root build extracted comparator.spice]
set output [file join $folder comparator_design.spice]
foreach {step command} [list \
        "building the layouts and netlists" {make -s layouts netlists} \
        "extracting the comparator" {signoff extract signoff/injector.toml comparator} \
        "writing the comparator's design netlist" [list tclsh $design build/netlist/comparator.spice $output]] {
    puts "  $step"
    if {[catch {exec {*}$command 2>@1} messages]} {
        foreach name $comparisons {
            puts "fail $name: [lindex $command 0] failed: [lindex [split $messages \n] end]"
        }
        set ready 0
        break
    }
}
if {$ready && [catch {list [read_devices $output] [read_devices $extracted] \
        [lsort [read_devices $output 1]] [lsort [read_devices $extracted 1]]} netlists]} {
    foreach name $comparisons {
        puts "fail $name: $netlists"
    }
    set ready 0
}

if {$ready} {
    lassign $netlists design_devices extracted_devices design_resistors extracted_resistors

    # Compare the resistors, which the design netlist keeps as drawn
    if {![llength $design_resistors]} {
        puts "fail design_netlist_resistors: the design netlist has no resistor"
    } elseif {$design_resistors eq $extracted_resistors} {
        puts "pass design_netlist_resistors: [llength $design_resistors] resistors of the same model, length and ends as the extraction's"
    } else {
        puts "fail design_netlist_resistors: the design netlist has $design_resistors, the extraction $extracted_resistors"
    }

    # Count every finger and dummy against the extraction's devices
    set fingers 0
    set dummies 0
    foreach device $design_devices {
        incr fingers [dict get $device parameters nf]
        if {[string match *_dummy* [dict get $device name]]} {
            incr dummies
        }
    }
    set extracted_dummies 0
    foreach device $extracted_devices {
        lassign [dict get $device nets] drain gate source
        if {$drain eq $gate && $gate eq $source} {
            incr extracted_dummies
        }
    }
    set described "[llength $design_devices] devices with $fingers fingers, $dummies of them dummies"
    puts "  the design netlist has $described"
    if {$fingers == [llength $extracted_devices]} {
        puts "pass design_netlist_fingers: $fingers fingers and dummies, as many as the extraction's devices"
    } else {
        puts "fail design_netlist_fingers: $fingers fingers and dummies against [llength $extracted_devices] devices in the extraction"
    }
    if {$dummies == $extracted_dummies} {
        puts "pass design_netlist_dummies: $dummies dummies, as many as the extraction's devices with all three terminals on one net"
    } else {
        puts "fail design_netlist_dummies: $dummies dummies against $extracted_dummies devices with all three terminals on one net in the extraction"
    }

    # Compare the area on each net, within 0.5 % or 0.01 um^2
    set design_areas [net_areas $design_devices 0]
    set extracted_areas [net_areas $extracted_devices 1]
    set plain_areas [net_areas $extracted_devices 0]
    set nets [lsort -unique [concat [dict keys $design_areas] [dict keys $extracted_areas]]]
    set plain_differences {}
    foreach net $nets {
        set difference [expr {abs([total $design_areas $net] - [total $plain_areas $net])}]
        if {$difference > max(0.005 * [total $plain_areas $net], 0.01)} {
            lappend plain_differences [list $net $difference]
        }
    }
    if {[llength $plain_differences]} {
        lassign [lindex [lsort -real -decreasing -index 1 $plain_differences] 0] net difference
        puts "  a plain sum over the extraction differs on [llength $plain_differences] nets, the most on $net by [format %.3f $difference] um^2"
    }
    set agreeing 0
    set largest {"" 0.0}
    foreach net $nets {
        set design_total [total $design_areas $net]
        set extracted_total [total $extracted_areas $net]
        set difference [expr {abs($design_total - $extracted_total)}]
        if {$difference <= max(0.005 * $extracted_total, 0.01)} {
            incr agreeing
            if {$difference >= [lindex $largest 1]} {
                set largest [list $net $difference]
            }
            continue
        }
        set parts {}
        set models {}
        foreach areas [list $design_areas $extracted_areas] {
            if {[dict exists $areas $net]} {
                lappend models {*}[dict keys [dict get $areas $net]]
            }
        }
        foreach model [lsort -unique $models] {
            set mine [expr {[dict exists $design_areas $net $model] ? [dict get $design_areas $net $model] : 0.0}]
            set theirs [expr {[dict exists $extracted_areas $net $model] ? [dict get $extracted_areas $net $model] : 0.0}]
            lappend parts [format "%s %.4f against %.4f" [string map {sky130_fd_pr__ {}} $model] $mine $theirs]
        }
        puts [format "fail design_netlist_area_%s: %.4f um^2 in the design netlist, %.4f um^2 in the extraction (%s)" \
            $net $design_total $extracted_total [join $parts {, }]]
    }
    if {$agreeing == 0} {
        puts "fail design_netlist_net_areas: no net agrees with the extraction"
    } else {
        lassign $largest net difference
        puts [format "pass design_netlist_net_areas: %d of %d nets agree with the extraction, the largest difference %.5f um^2 on %s" \
            $agreeing [llength $nets] $difference $net]
    }
}
