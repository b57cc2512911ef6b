# Loop cases around the transistor comparator

source [file join [file dirname [info script]] loop.tcl]

# the specification's growth and period limits, which the comparator's loop
# cases are judged against
set growth_least 40
set period_most 0.5

# Return the comparator's loop cases as name, corner and parameters: both
# crystals, both ends of the tracked spread and each offset, at 1.1 V and
# Rm 125 ohm, at each device corner
proc comparator_cases {corners offsets} {
    lassign $loop::tracked_spread low high
    set cases {}
    foreach corner $corners {
        foreach crystal $loop::crystals {
            foreach {end spread} [list fast $low slow $high] {
                foreach offset $offsets {
                    set name "[loop::case_name $crystal 125 $end $offset]_$corner"
                    lappend cases $name $corner \
                        [dict create crystal $crystal vdd 1.1 rm 125 spread $spread offset ${offset}m]
                }
            }
        }
    }
    return $cases
}

# Write the decks of a set of cases and return their paths
proc write_cases {folder cases {netlist ""}} {
    set paths {}
    foreach {name corner parameters} $cases {
        lappend paths [loop::write_comparator_deck $folder $name $corner $parameters $netlist]
    }
    return $paths
}

# Design run over four device corners on the schematic, or with "extracted"
# over three corners and two offsets of each sign on the extracted comparator,
# because each of its 50 MHz cases takes about 25 CPU minutes, when run as a
# script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argv eq "extracted"} {
        set folder [file join $loop::root build loop_comparator_extracted]
        set corners {tt ss_cold_low ff_hot_high}
        set offsets {0.1 3 -0.1 -3}
        set netlist [file join $loop::root build extracted comparator.spice]
    } elseif {$::argv eq ""} {
        set folder [file join $loop::root build loop_comparator]
        set corners {ff_hot_high tt_hot_res_high tt ss_cold_low}
        set offsets {0.1 1 3 -0.1 -1 -3}
        set netlist ""
    } else {
        puts stderr "usage: tclsh analysis/loop_comparator.tcl ?extracted?"
        exit 2
    }
    file delete -force $folder
    file mkdir $folder

    # keep a copy of the comparator, so that a later build cannot change it
    # under the runs
    if {$netlist ne ""} {
        if {![file isfile $netlist]} {
            puts stderr "no extracted comparator at $netlist"
            exit 1
        }
        file copy $netlist [file join $folder comparator.spice]
        set netlist [file join $folder comparator.spice]
    }
    set cases [comparator_cases $corners $offsets]
    set paths [write_cases $folder $cases $netlist]
    set results {}
    proc record {path output status seconds} {
        global results
        set name [file rootname [file tail $path]]
        if {[catch {loop::figures $output $status} figures]} {
            puts "$name: no figures ($figures), [format %.0f $seconds] s"
            dict set results $name {}
            return
        }
        dict set results $name $figures
        puts [format "%s: growth %.1f %%, period %.3f %%, energy %.2f nJ, %.0f s" $name \
            [dict get $figures growth_pct] [dict get $figures period_err_pct] [dict get $figures energy_nj] $seconds]
    }
    puts "[llength $paths] comparator loop cases, [loop::cores] at a time"
    loop::run_decks $paths [loop::cores] record
    lassign [loop::summary $results $growth_least $period_most] kept least largest
    puts "kept growth $growth_least % and period $period_most %: $kept of [dict size $results]; least growth $least; largest period error $largest"
}
