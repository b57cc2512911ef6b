# Behavioural loop runs

source [file join [file dirname [info script]] figures.tcl]

namespace eval loop {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable model [file join $root benches model loop_ideal.sp]
    variable comparator_model [file join $root benches model loop_comparator.sp]
    variable comparator_netlist [file join $root build netlist comparator.spice]

    # Device corners of the transistor comparator: process, res and cap
    # corner and temperature, as the sign-off configuration sets them. The
    # comparator's loads are poly resistors, so the res corner counts.
    variable device_corners {
        tt {tt typical 27} ss_cold_low {ss high -40} ff_hot_high {ff low 85} tt_hot_res_high {tt high 85}
    }

    # Ends of the sense array's spread. The raw array spreads as its unit does
    # over the CI corners, and the tracked array as the reference resistor
    # does over its res corners and temperature (analysis/tracking.tcl).
    variable raw_spread {0.854 1.545}
    variable tracked_spread {0.829 1.175}

    # margins that every case must keep
    variable growth_least 45
    variable period_most 0.4

    # crystals, motional resistances and offsets in mV
    variable crystals {50 14}
    variable resistances {125 25}
    variable offsets {0.1 1 3}
}

# Name the case of a crystal, Rm, end of the spread and signed offset
proc loop::case_name {crystal rm end offset} {
    set sign [expr {$offset < 0 ? "minus" : "plus"}]
    set size [string map {. p} [format %g [expr {abs($offset)}]]]
    return "loop_${crystal}_rm${rm}_${end}_$sign$size"
}

# Return the case matrix as a list of name and parameter pairs: both
# crystals, both values of Rm, both ends of a spread, and each offset in
# both latch states, at 1.1 V
proc loop::matrix {low high {extra {}}} {
    variable crystals
    variable resistances
    variable offsets
    if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0 || $high < $low} {
        error "spread ends \"$low\" and \"$high\" are not two positive numbers in order"
    }
    set cases {}
    foreach crystal $crystals {
        foreach rm $resistances {
            foreach {end spread} [list fast $low slow $high] {
                foreach size $offsets {
                    foreach sign {1 -1} {
                        set offset [expr {$sign * $size}]
                        lappend cases [case_name $crystal $rm $end $offset] \
                            [dict merge [dict create crystal $crystal vdd 1.1 rm $rm spread $spread offset ${offset}m] $extra]
                    }
                }
            }
        }
    }
    return $cases
}

# Write a deck that sets parameters of the loop model, with lines added
# after them, and return its path
proc loop::write_deck {folder name parameters {lines {}}} {
    variable model
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* $name"
    puts $channel ".include $model"
    dict for {key value} $parameters {
        puts $channel ".param $key=$value"
    }
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".end"
    close $channel
    return $path
}

# Return the instance names, in lower case, of the comparator's + input
# device in a netlist: one name in the schematic's, one for every finger in
# an extracted one. Each has its gate on plus and its diffusions on d1 and
# tail1.
proc loop::input_devices {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set names {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [split [string trim [string tolower $line]]]
        set words [lsearch -all -inline -not -exact $words ""]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "comparator"}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $words 0]] && [llength $words] >= 6} {
            lassign $words instance drain gate source
            if {$gate eq "plus" && [lsort [list $drain $source]] eq {d1 tail1}} {
                lappend names $instance
            }
        }
    }
    if {![llength $names]} {
        error "no + input device (gate plus, diffusions d1 and tail1) in $netlist"
    }
    return $names
}

# Write a deck of the loop around the transistor comparator at a device
# corner, and return its path. The comparator is the schematic's netlist, or
# another one given, such as the extracted comparator. The deck loads the
# kit's models after the loop, which must come first.
proc loop::write_comparator_deck {folder name corner parameters {netlist ""}} {
    variable comparator_model
    variable comparator_netlist
    variable device_corners
    if {$netlist eq ""} {
        set netlist $comparator_netlist
    }
    if {![dict exists $device_corners $corner]} {
        error "unknown device corner \"$corner\""
    }
    if {![file isfile $netlist]} {
        error "no comparator netlist at $netlist"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file exists [file join $library sky130.lib.spice]]} {
        error "no kit models at $library"
    }
    set devices [input_devices $netlist]
    lassign [dict get $device_corners $corner] process resistance temperature
    file mkdir $folder
    # ngspice start-up settings as signoff sets them; without the kit's
    # compatibility mode the comparator's delay moves by up to 0.6 ns at the
    # cold corners
    file copy -force [file join $loop::root benches lib spiceinit] [file join $folder .spiceinit]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* $name at $corner"

    # Shift the + input device, every finger of it, by the offset on top of
    # the threshold shift that the kit sets for the corner, and say so to the
    # loop deck, which voids the run where this failed. The shift goes to
    # alter with six digits, so a read-back within 1 uV counts as taken.
    puts $channel ".control"
    foreach device $devices {
        set instance "@m.xcomparator.$device.msky130_fd_pr__nfet_01v8_lvt\[delvto\]"
        puts $channel "let shift = -1e9"
        puts $channel "let moved = 1e9"
        puts $channel "let shift = $instance - offset_volts"
        puts $channel "if shift gt -1e8"
        puts $channel "  alter $instance = \$&shift"
        puts $channel "  let moved = $instance"
        puts $channel "end"
        puts $channel "if abs(moved - shift) gt 1e-6"
        puts $channel "  set offset_failed"
        puts $channel "end"
    }
    puts $channel "set offset_applied"
    puts $channel ".endc"
    puts $channel ".include [file normalize $netlist]"
    puts $channel ".include $comparator_model"

    # the kit's models at the corner, included as its own corner sections
    # do, with the res and cap corner of the sign-off corner
    set short [dict get {typical nom high high low low} $resistance]
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        puts $channel ".param $parameter"
    }
    foreach file [list \
            continuous/parameters_fet_$process.spice \
            continuous/parameters_res_$short.spice \
            continuous/parameters_cap_$short.spice \
            continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice \
            continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${resistance}__cap_$resistance.spice rescap/res_${resistance}__cap_${resistance}__lin.spice] {
        puts $channel ".include [file join $library $file]"
    }
    puts $channel ".temp $temperature"
    puts $channel ".param comparator_type=3"
    dict for {key value} $parameters {
        puts $channel ".param $key=$value"
    }
    puts $channel ".end"
    close $channel
    return $path
}

# Run decks side by side, a fixed number at a time, calling report with the
# path, the output, the exit status and the run time of each as it ends
proc loop::run_decks {paths cores report} {
    variable waiting $paths
    variable running 0
    variable done 0
    variable callback $report
    if {![llength $paths]} {
        return
    }
    while {$running < $cores && [llength $waiting]} {
        start_next
    }
    vwait [namespace current]::done
}

proc loop::start_next {} {
    variable waiting
    variable running
    variable outputs
    variable started
    set path [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set channel [open |[list sh -c "cd '[file dirname $path]' && exec ngspice -b '[file tail $path]'" 2>@1] r]
    fconfigure $channel -blocking 0
    set outputs($path) ""
    set started($path) [clock milliseconds]
    incr running
    fileevent $channel readable [list [namespace current]::collect $channel $path]
}

proc loop::collect {channel path} {
    variable outputs
    variable running
    variable waiting
    variable done
    variable started
    variable callback
    append outputs($path) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set seconds [expr {([clock milliseconds] - $started($path)) / 1000.0}]
    incr running -1
    if {[catch {{*}$callback $path $outputs($path) $status $seconds} message]} {
        puts "fail [file rootname [file tail $path]]: its report failed with $message"
    }
    unset outputs($path)
    if {[llength $waiting]} {
        start_next
    } elseif {$running == 0} {
        set done 1
    }
}

# Read the figures of one run as a dict, or fail with the reasons that the
# deck printed
proc loop::figures {output status} {
    set found {}
    foreach name {growth_pct period_err_pct energy_nj ramp_kick_mv_ns ramp_1us_mv_ns kick_crossing_ns} {
        if {[catch {figure $output $name} value]} {
            set reasons {}
            foreach line [split $output \n] {
                if {[regexp {^(error: |Error: )} $line] && ![string match "*measure*" $line]} {
                    lappend reasons [string trim $line]
                }
            }
            error [join [concat [list $value] $reasons] ", "]
        }
        dict set found $name $value
    }
    if {$status} {
        error "ngspice ended with an error"
    }
    return $found
}

# Judge a case's figures against the loop's margins, or against the given
# least growth and largest period error
proc loop::keeps_margins {figures {growth_least {}} {period_most {}}} {
    if {$growth_least eq ""} {
        set growth_least $loop::growth_least
    }
    if {$period_most eq ""} {
        set period_most $loop::period_most
    }
    foreach name {growth_pct period_err_pct} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "no $name to judge"
        }
    }
    return [expr {[dict get $figures growth_pct] >= $growth_least && [dict get $figures period_err_pct] <= $period_most}]
}

# Summarize the figures of a set of cases: how many keep the margins, the
# least growth and the largest period error, each with its case, against the
# loop's margins or the given limits. A case that failed to run counts as
# missing both.
proc loop::summary {results {growth_least {}} {period_most {}}} {
    set kept 0
    set least {}
    set largest {}
    dict for {case figures} $results {
        if {![dict exists $figures growth_pct]} {
            set least [list 0.0 $case]
            set largest [list Inf $case]
            continue
        }
        if {[keeps_margins $figures $growth_least $period_most]} {
            incr kept
        }
        set growth [dict get $figures growth_pct]
        set period [dict get $figures period_err_pct]
        if {![llength $least] || $growth < [lindex $least 0]} {
            set least [list $growth $case]
        }
        if {![llength $largest] || $period > [lindex $largest 0]} {
            set largest [list $period $case]
        }
    }
    if {![dict size $results]} {
        error "no cases to summarize"
    }
    return [list $kept $least $largest]
}

# Number of cores to run on
proc loop::cores {} {
    if {[info exists ::env(LOOP_CORES)]} {
        set cores $::env(LOOP_CORES)
    } elseif {[catch {exec nproc} cores]} {
        set cores 1
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "core count \"$cores\" is not a positive integer"
    }
    return $cores
}
