# Comparator design netlist

set folder [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $folder]]

proc stop {message} {
    puts stderr "design: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh design.tcl SCHEMATIC_NETLIST OUT ?TABLES?"
    exit 2
}
lassign $argv input output tables_file

# Remove an old netlist first, so that a run that stops leaves none behind
file delete $output

# rules and grid
# kusel/draw.tcl gives the row tables kusel::snap. It paints nothing until
# one of its drawing procs is called, so it loads without Magic.
source [file join $root kusel rules.tcl]
source [file join $root kusel draw.tcl]

set region [expr {2 * [kusel::rule licon_gate] + [kusel::rule licon]}]
set models {nfetlvt sky130_fd_pr__nfet_01v8_lvt pfetlvt sky130_fd_pr__pfet_01v8_lvt}
set wiring_names {first_stage_nets first_stage_wiring chain_nets chain_wiring}
set table_names {tails pair stages loads logic_n logic_p matrix}

# Format a length, area or perimeter for the netlist
proc number {value} {
    return [format %.6g $value]
}

# Return whether two lengths are equal to well within the grid
proc same {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

# Return the wiring and the row tables by name. The files are read here, in
# a scope of their own, because the tables leave their loop variables behind.
proc read_tables {files} {
    global wiring_names table_names
    foreach file $files {
        source $file
    }
    set tables {}
    foreach name [concat $wiring_names $table_names] {
        if {![info exists $name]} {
            error "[join $files { and }] set no $name"
        }
        dict set tables $name [set $name]
    }
    dict set tables tails [concat {*}[lmap group $tails {dict get $group -devices}]]
    dict set tables loads [concat {*}[lmap {stage ring net devices} $loads {set devices}]]
    return $tables
}

# Return the fingers of one row as kusel::mos_row draws them, from the left.
# Each is a dict of its gate, its left and right diffusion nets, whether it
# is a dummy, and the area and perimeter that it takes of each diffusion.
proc row_fingers {w nf gates sd dummies} {
    global region
    set count [expr {$nf + 2 * $dummies}]
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {
        set left [lindex $sd [expr {min(max($k - $dummies, 0), $nf)}]]
        set right [lindex $sd [expr {min(max($k + 1 - $dummies, 0), $nf)}]]
        set dummy [expr {$dummies && ($k == 0 || $k == $count - 1)}]
        if {$dummy} {
            set gate [lindex $sd [expr {$k == 0 ? 0 : $nf}]]
        } else {
            set gate [lindex $gates [expr {$k - $dummies}]]
        }
        set finger [dict create gate $gate left $left right $right dummy $dummy]

        # Split a diffusion between its two gates, or give an end one whole
        # to its gate. Its perimeter is its two edges across the row and its
        # two edges along the row: both gates', or one gate's and the end's.
        foreach side {left right} end [list [expr {$k == 0}] [expr {$k == $count - 1}]] {
            set share [expr {$end ? 1.0 : 0.5}]
            dict set finger ${side}_area [expr {$share * $w * $region}]
            dict set finger ${side}_perimeter [expr {$share * (2 * $region + 2 * $w)}]
        }
        lappend fingers $finger
    }
    return $fingers
}

# Return the rows of one device entry of the row tables, each a dict of its
# type, finger width, length and fingers
proc entry_rows {entry} {
    set kind [lindex $entry 0]
    set options [lrange $entry 1 end]
    if {[llength $options] % 2} {
        error "options do not come in pairs"
    }
    switch -- $kind {
        mos {
            set o [dict merge {-type nfetlvt -w 1 -l 0.35 -nf 1 -gate g -sd {} -dummies 1} $options]
            set nf [dict get $o -nf]
            set sd [dict get $o -sd]
            if {[llength $sd] != $nf + 1} {
                error "-sd names [llength $sd] diffusion nets for $nf fingers"
            }
            set fingers [row_fingers [dict get $o -w] $nf [lrepeat $nf [dict get $o -gate]] $sd [dict get $o -dummies]]
            return [list [dict create type [dict get $o -type] w [dict get $o -w] l [dict get $o -l] fingers $fingers]]
        }
        pair {
            # Set out the two rows as kusel::diff_pair does: units of nf
            # fingers in ABBA over BAAB, each unit sharing its drains, all
            # of them sharing the source
            set o [dict merge {-type nfetlvt -w 4 -l 2 -nf 4 -nets {}} $options]
            set nf [dict get $o -nf]
            set nets [dict get $o -nets]
            foreach terminal {ga gb da db s} {
                if {![dict exists $nets $terminal]} {
                    error "-nets gives no net for $terminal"
                }
            }
            set source [dict get $nets s]
            set rows {}
            foreach pattern {{A B B A} {B A A B}} {
                set gates {}
                set sd [list $source]
                foreach unit $pattern {
                    set gate [dict get $nets [expr {$unit eq "A" ? "ga" : "gb"}]]
                    set drain [dict get $nets [expr {$unit eq "A" ? "da" : "db"}]]
                    for {set i 0} {$i < $nf} {incr i} {
                        lappend gates $gate
                    }
                    for {set i 0} {$i < $nf / 2} {incr i} {
                        lappend sd $drain $source
                    }
                }
                set fingers [row_fingers [dict get $o -w] [expr {4 * $nf}] $gates $sd 1]
                lappend rows [dict create type [dict get $o -type] w [dict get $o -w] l [dict get $o -l] fingers $fingers]
            }
            return $rows
        }
        res {
            set o [dict merge {-w 1 -l 1 -nets {}} $options]
            set nets [dict get $o -nets]
            foreach terminal {r0 r1} {
                if {![dict exists $nets $terminal]} {
                    error "-nets gives no net for $terminal"
                }
            }
            return [list [dict create type res w [dict get $o -w] l [dict get $o -l] ends [list [dict get $nets r0] [dict get $nets r1]]]]
        }
        default {
            error "kind \"$kind\" is neither mos, pair nor res"
        }
    }
}

# Read the tables
if {$tables_file eq ""} {
    set files [list [file join $folder devices.tcl] [file join $folder rows.tcl]]
} else {
    set files [list $tables_file]
}
if {[catch {read_tables $files} tables]} {
    stop "cannot read the tables: $tables"
}

# Read the schematic netlist
if {[catch {open $input} channel]} {
    stop "cannot read the schematic netlist: $channel"
}
set lines [split [read $channel] \n]
close $channel
if {[lindex $lines end] eq ""} {
    set lines [lrange $lines 0 end-1]
}

# Gather each statement with the numbers of its lines
set statements {}
foreach line $lines number [kusel::range [llength $lines]] {
    if {[string index $line 0] eq "+"} {
        if {![llength $statements] || [lindex $statements end 0] ne "device"} {
            stop "$input line [expr {$number + 1}]: a continuation of no device: $line"
        }
        lset statements end 1 [concat [lindex $statements end 1] $number]
        continue
    }
    if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
        set kind comment
    } elseif {[regexp -nocase {^\.subckt\s} $line]} {
        set kind subckt
    } elseif {[regexp -nocase {^\.ends(\s|$)} $line]} {
        set kind ends
    } elseif {[regexp -nocase {^x} $line]} {
        set kind device
    } else {
        stop "$input line [expr {$number + 1}]: cannot read: $line"
    }
    lappend statements [list $kind $number]
}
foreach kind {subckt ends} {
    set found [llength [lsearch -all -index 0 $statements $kind]]
    if {$found != 1} {
        stop "$input holds $found .$kind lines, not one"
    }
}

# Read each device's nets, model and parameters
set devices {}
set resistors {}
set candidates {}
set nets {}
foreach statement $statements {
    lassign $statement kind numbers
    if {$kind ne "device"} {
        continue
    }
    set first [lindex $numbers 0]
    set where "$input line [expr {$first + 1}]"
    set text [join [lmap number $numbers {string trim [string range [lindex $lines $number] [expr {$number == $first ? 0 : 1}] end]}] " "]
    set tokens [regexp -all -inline {[^\s=']+='[^']*'|\S+} $text]

    # Keep a resistor as it is, because its model carries its own
    # capacitance, and note its width, length and ends for the check against
    # the drawn bodies
    if {[regexp {^sky130_fd_pr__res_high_po_(\d)p(\d+)$} [lindex $tokens 4] -> units decimals]} {
        lassign $tokens name end0 end1 body model
        set length ""
        foreach parameter [lrange $tokens 5 end] {
            regexp {^L=(.+)$} $parameter -> length
        }
        if {![string is double -strict $length] || $length <= 0} {
            stop "$where: $name gives no length L"
        }
        if {[dict exists $resistors $name] || [dict exists $devices $name]} {
            stop "$where: a second device named $name"
        }
        dict set resistors $name [dict create w $units.$decimals l $length ends [list $end0 $end1] drawn 0]
        lappend nets $end0 $end1 $body
        continue
    }
    lassign $tokens name drain gate source bulk model
    if {[llength $tokens] < 6 || [string first = [join [lrange $tokens 0 5]]] >= 0} {
        stop "$where: $name does not give four nets and a model: $text"
    }
    set type ""
    dict for {kusel_type kit_model} $models {
        if {$model eq $kit_model} {
            set type $kusel_type
        }
    }
    if {$type eq ""} {
        stop "$where: $name is a $model, which kusel does not draw"
    }
    set values {}
    foreach parameter [lrange $tokens 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $parameter -> key value]
                || ([string index $value 0] eq "'" && ([string length $value] < 2 || [string index $value end] ne "'"))} {
            stop "$where: $name has a parameter that does not read as NAME=VALUE: $parameter"
        }
        if {[dict exists $values $key]} {
            stop "$where: $name gives $key twice"
        }
        dict set values $key $value
    }
    foreach key {L W nf ad as pd ps} {
        if {![dict exists $values $key]} {
            stop "$where: $name gives no $key"
        }
    }
    foreach key {L W} {
        if {![string is double -strict [dict get $values $key]] || [dict get $values $key] <= 0} {
            stop "$where: $name has $key=[dict get $values $key], which is not a length"
        }
    }
    if {![string is integer -strict [dict get $values nf]] || [dict get $values nf] < 1} {
        stop "$where: $name has nf=[dict get $values nf], which is not a finger count"
    }
    foreach key {m mult} {
        if {[dict exists $values $key] && [dict get $values $key] ne "1"} {
            stop "$where: $name has $key=[dict get $values $key], and the layout draws every device once"
        }
    }
    if {[dict exists $devices $name]} {
        stop "$where: a second device named $name"
    }
    dict set devices $name [dict create lines $numbers drain $drain gate $gate source $source bulk $bulk \
        type $type values $values fingers 0 width 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    dict lappend candidates "$type $gate" $name
    lappend nets $drain $gate $source $bulk
}
puts "design: read [dict size $devices] transistors and [dict size $resistors] resistors from $input"

# Match each drawn finger to its device
set dummies {}
set finger_count 0
foreach table $table_names {
    set entries [dict get $tables $table]
    foreach entry $entries index [kusel::range [llength $entries]] {
        if {[catch {entry_rows $entry} rows]} {
            stop "$table entry [expr {$index + 1}]: $rows"
        }
        foreach row $rows row_index [kusel::range [llength $rows]] {
            set where "$table entry [expr {$index + 1}]"
            if {[llength $rows] > 1} {
                append where " row [expr {$row_index + 1}]"
            }
            set type [dict get $row type]
            set w [dict get $row w]
            set l [dict get $row l]

            # Find the one schematic resistor of this body, either way round
            if {$type eq "res"} {
                lassign [dict get $row ends] end0 end1
                set matches {}
                dict for {name resistor} $resistors {
                    lassign [dict get $resistor ends] a b
                    if {[same [dict get $resistor w] $w] && [same [dict get $resistor l] $l]
                            && (($a eq $end0 && $b eq $end1) || ($a eq $end1 && $b eq $end0))} {
                        lappend matches $name
                    }
                }
                set described "$where (resistor W $w, L $l, ends $end0 and $end1)"
                if {[llength $matches] != 1} {
                    stop "$described matches [expr {[llength $matches] ? [join $matches { and }] : {no resistor of the schematic}}]"
                }
                dict set resistors [lindex $matches 0] drawn [expr {[dict get $resistors [lindex $matches 0] drawn] + 1}]
                continue
            }
            set fingers [dict get $row fingers]
            set owners {}
            foreach finger $fingers k [kusel::range [llength $fingers]] {
                if {[dict get $finger dummy]} {
                    lappend owners ""
                    continue
                }
                incr finger_count
                set gate [dict get $finger gate]
                set left [dict get $finger left]
                set right [dict get $finger right]

                # Find the one device of this type, length and gate on the
                # finger's two diffusions, either way round
                set matches {}
                if {[dict exists $candidates "$type $gate"]} {
                    foreach name [dict get $candidates "$type $gate"] {
                        set drain [dict get $devices $name drain]
                        set source [dict get $devices $name source]
                        if {[same [dict get $devices $name values L] $l]
                                && (($drain eq $left && $source eq $right) || ($drain eq $right && $source eq $left))} {
                            lappend matches $name
                        }
                    }
                }
                set described "$where finger [expr {$k + 1}] ($type, L $l, gate $gate, diffusions $left and $right)"
                if {![llength $matches]} {
                    stop "$described matches no device of the schematic"
                }
                if {[llength $matches] > 1} {
                    stop "$described matches [join $matches { and }]"
                }
                set name [lindex $matches 0]
                lappend owners $name

                # Add the finger to its device, the left diffusion to the
                # drain when drain and source are one net
                set device [dict get $devices $name]
                if {[dict get $device drain] eq $left} {
                    set sides {ad left pd left as right ps right}
                } else {
                    set sides {ad right pd right as left ps left}
                }
                dict incr device fingers
                dict set device width [expr {[dict get $device width] + $w}]
                foreach {key side} $sides {
                    set kind [expr {[string index $key 0] eq "a" ? "area" : "perimeter"}]
                    dict set device $key [expr {[dict get $device $key] + [dict get $finger ${side}_$kind]}]
                }
                dict set devices $name $device
            }

            # Give the row's dummies the bulk of the devices drawn in it
            set row_devices [lsort -unique [lsearch -all -inline -not -exact $owners ""]]
            set bulks [lsort -unique [lmap name $row_devices {dict get $devices $name bulk}]]
            if {[llength $bulks] > 1} {
                stop "$where holds fingers of [join $row_devices {, }] on the bulks [join $bulks { and }]"
            }
            foreach finger $fingers k [kusel::range [llength $fingers]] {
                if {![dict get $finger dummy]} {
                    continue
                }
                set neighbour [lindex $owners [expr {$k == 0 ? 1 : $k - 1}]]
                lappend dummies [dict create neighbour $neighbour type $type w $w l $l \
                    net [dict get $finger gate] bulk [lindex $bulks 0] \
                    ad [dict get $finger left_area] pd [dict get $finger left_perimeter] \
                    as [dict get $finger right_area] ps [dict get $finger right_perimeter]]
            }
        }
    }
}
puts "design: matched $finger_count fingers to their devices, beside [llength $dummies] dummies"

# Check that every device is drawn whole
dict for {name device} $devices {
    set drawn [dict get $device fingers]
    set nf [dict get $device values nf]
    set w [dict get $device values W]
    if {$drawn == 0} {
        stop "$name has no fingers in the row tables"
    }
    if {$drawn != $nf} {
        stop "$name has $drawn fingers in the row tables and nf=$nf in the schematic"
    }
    if {![same [dict get $device width] $w]} {
        stop "$name has fingers [number [dict get $device width]] um wide in all in the row tables and W=$w in the schematic"
    }
}

dict for {name resistor} $resistors {
    if {[dict get $resistor drawn] != 1} {
        stop "$name is drawn [dict get $resistor drawn] times in the row tables"
    }
}

# Check the nets that get wiring
foreach name $wiring_names {
    set $name [dict get $tables $name]
}
foreach net [concat $first_stage_nets $chain_nets] {
    if {$net ni $nets} {
        stop "the wiring net $net is on no device of the schematic"
    }
}

# Put the diffusions into the schematic's device lines
dict for {name device} $devices {
    foreach key {ad as pd ps} {
        set placed 0
        foreach number [dict get $device lines] {
            set line [lindex $lines $number]
            if {[regsub "(^|\\s)$key=('\[^'\]*'|\\S+)" $line "\\1$key=[number [dict get $device $key]]" line]} {
                lset lines $number $line
                incr placed
            }
        }
        if {$placed != 1} {
            stop "$name: $key is not on one line of its own"
        }
    }
}

# Write the dummies, named after the device next to them
set added {}
set counts {}
foreach dummy $dummies {
    dict with dummy {}
    dict incr counts $neighbour
    set name ${neighbour}_dummy[dict get $counts $neighbour]
    if {[dict exists $devices $name]} {
        stop "the dummy $name has the name of a schematic device"
    }
    set text "$name $net $net $net $bulk [dict get $models $type] L=[number $l] W=[number $w] nf=1"
    append text " ad=[number $ad] as=[number $as] pd=[number $pd] ps=[number $ps]"
    dict for {key value} [dict remove [dict get $devices $neighbour values] L W nf ad as pd ps] {
        append text " $key=$value"
    }
    lappend added $text
}

# Write the wiring
set capacitors {}
foreach net $first_stage_nets {
    lappend capacitors "Cwire_$net $net vss $first_stage_wiring"
}
foreach net $chain_nets {
    lappend capacitors "Cwire_$net $net vss $chain_wiring"
}

# Write the netlist
set ends [lindex [lsearch -inline -index 0 $statements ends] 1 0]
set text "* design netlist, generated by cells/comparator/design.tcl from $input\n"
append text [join [lrange $lines 0 [expr {$ends - 1}]] \n] \n
foreach {title group} [list "dummies drawn in the layout" $added "wiring of the layout, stood in for" $capacitors] {
    if {[llength $group]} {
        append text "* $title\n" [join $group \n] \n
    }
}
append text [join [lrange $lines $ends end] \n] \n
if {[catch {
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    stop "cannot write $output: $message"
}
puts "design: wrote $output with [dict size $devices] transistors, [dict size $resistors] resistors, [llength $added] dummies and [llength $capacitors] capacitors"
