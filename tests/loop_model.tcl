# Loop model against hand figures

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis lib.tcl]
source [file join $root analysis figures.tcl]
source [file join $root tests lib expect.tcl]
set folder [file join $root build tests loop_model]
file mkdir $folder
set model [file join $root benches model loop_ideal.sp]
set step_deck [file join $root tests cases comparator_step.sp]

# comparator 2 of the loop model
set stage {gain 20 swing 0.3 pole1 100e6 pole2 200e6 chain 0.2e-9}
set bandwidths {1 2 4}
set step_bound 0.15

# kick case: 50 MHz at x0.83, start code 12, quench residual 0.6 V
set x50 [injection::crystal {name 50MHz frequency 50e6 lm 1.18e-3 cp 5e-12 ctot 7e-12}]
set kick {vdd 1.1 rm 125 spread 0.83 offset 0.1m unit 2500 code 12 residual 0.6}
set kick_bound 1.5

# Run a deck in the test folder and return its output and run time. Time
# out, so that a stalled transient fails instead of holding the run.
proc run_deck {name path limit} {
    global folder
    puts "  $name started"
    set started [clock milliseconds]
    set status [catch {exec sh -c "cd '$folder' && exec timeout $limit ngspice -b '$path' 2>&1"} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "  $name ended after [format %.1f $seconds] s"
    if {$status} {
        if {[lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
            error "$name timed out after $limit s"
        }
        set lines [split [string trim [string map {"child process exited abnormally" ""} $output]] \n]
        error "ngspice failed on $name: [lindex $lines end]"
    }
    return [list $output $seconds]
}

# Add the errors that a deck printed to a message
proc with_reasons {message output} {
    set reasons {}
    foreach line [split $output \n] {
        if {[regexp {^error: } $line]} {
            lappend reasons [string trim $line]
        }
    }
    return [join [concat [list $message] $reasons] ", "]
}

# Hand step delay of the two stages, from an input of from to one of to (V)
proc step_delay {bandwidth from to} {
    global stage
    dict with stage {}
    set half [expr {$swing / 2.0}]
    set tau1 [expr {1.0 / (2 * $injection::pi * $pole1 * $bandwidth)}]
    set tau2 [expr {1.0 / (2 * $injection::pi * $pole2 * $bandwidth)}]

    # stage 1 settles exponentially toward its new level
    set start1 [expr {$half * tanh($gain * $from / $half)}]
    set final1 [expr {$half * tanh($gain * $to / $half)}]
    if {$start1 * $final1 >= 0} {
        error "the step from $from V to $to V does not cross zero"
    }
    set cross1 [expr {$tau1 * log(($final1 - $start1) / $final1)}]

    # Take stage 2 as stepping when stage 1 crosses zero. Its input sweeps the
    # tanh's linear range in swing / (2 gain slope), about 0.09 ns at x1 and
    # evenly about that crossing, which moves its own crossing by only a few
    # picoseconds.
    set start2 [expr {$half * tanh($gain * $start1 / $half)}]
    set final2 [expr {$half * tanh($gain * $final1 / $half)}]
    set cross2 [expr {$tau2 * log(($final2 - $start2) / $final2)}]

    return [expr {$cross1 + $cross2 + $chain}]
}

# Compare the simulated step delay of one edge with the hand figure
proc compare_step {output bandwidth edge} {
    global step_bound
    switch -- $edge {
        rise {set hand [step_delay $bandwidth -0.1 0.01]}
        fall {set hand [step_delay $bandwidth 0.1 -0.01]}
        default {error "edge \"$edge\" is neither rise nor fall"}
    }
    if {[catch {figure $output ${edge}_ns_bw$bandwidth} deck]} {
        error [with_reasons $deck $output]
    }
    set hand [expr {$hand * 1e9}]
    set error [expr {($deck - $hand) / $hand}]
    return [dict create deck $deck hand $hand error $error pass [expr {abs($error) <= $step_bound}]]
}

# Hand slope of v(across) in mV/ns at a time after the kick. Across the on
# switch lies -R i_sw of the one-switch model.
proc kick_slope {seconds} {
    global x50 kick
    dict with kick {}
    set resistance [expr {$unit * $spread / double($code)}]
    set current [injection::kick_current $x50 $vdd]
    set delta 1e-12
    set later [injection::switch_current $x50 physical $resistance $current $residual [expr {$seconds + $delta}]]
    set earlier [injection::switch_current $x50 physical $resistance $current $residual [expr {$seconds - $delta}]]
    return [expr {-$resistance * ($later - $earlier) / (2 * $delta) * 1e-6}]
}

# Compare the loop's kick ramp with the hand slope at the same time
proc compare_kick {output} {
    global kick_bound
    if {[catch {
        set deck [figure $output ramp_kick_mv_ns]
        set time [figure $output kick_crossing_ns]
    } message]} {
        error [with_reasons $message $output]
    }
    if {$time <= 0} {
        error "kick crossing at $time ns, not after EN rises"
    }
    set hand [kick_slope [expr {$time * 1e-9}]]
    set ratio [expr {$deck / $hand}]
    return [dict create deck $deck hand $hand time $time ratio $ratio \
        pass [expr {$ratio >= 1.0 / $kick_bound && $ratio <= $kick_bound}]]
}

# check the comparisons themselves
refuses step_missing_figure "no figure fall_ns_bw2" {compare_step "rise_ns_bw2 = 1.09" 2 fall}
refuses step_garbled_figure "not a number" {compare_step "rise_ns_bw1 = 1.9.7" 1 rise}
refuses step_no_crossing "does not cross zero" {step_delay 1 -0.1 -0.01}
refuses kick_missing_figure "no figure ramp_kick_mv_ns" {compare_kick "kick_crossing_ns = 10.9\nerror: figures withheld"}
refuses kick_garbled_figure "not a number" {compare_kick "ramp_kick_mv_ns = nan\nkick_crossing_ns = 10.9"}
refuses kick_before_enable "not after EN" {compare_kick "ramp_kick_mv_ns = 0.12\nkick_crossing_ns = -1e9"}
set doubled "rise_ns_bw1 = [expr {2e9 * [step_delay 1 -0.1 0.01]}]"
check step_bound_doubled [expr {![dict get [compare_step $doubled 1 rise] pass]}] "a doubled delay is refused"
set hand [kick_slope 10.9e-9]
set doubled "ramp_kick_mv_ns = [expr {2 * $hand}]\nkick_crossing_ns = 10.9"
check kick_bound_doubled [expr {![dict get [compare_kick $doubled] pass]}] "a doubled ramp is refused"
set reversed "ramp_kick_mv_ns = [expr {-$hand}]\nkick_crossing_ns = 10.9"
check kick_bound_reversed [expr {![dict get [compare_kick $reversed] pass]}] "a ramp of the wrong sign is refused"

# Compare a deck with the loop model's lines that match a pattern, of which
# there must be at least a given number, and return pass or fail with the
# reason
proc copy_verdict {deck pattern least} {
    global model
    if {[catch {
        set channel [open $model]
        set model_lines [split [read $channel] \n]
        close $channel
        set channel [open $deck]
        set deck_lines [split [read $channel] \n]
        close $channel
    } message]} {
        return [list fail $message]
    }
    set copied [lsearch -all -inline -regexp $model_lines $pattern]
    set missing {}
    foreach line $copied {
        if {$line ni $deck_lines} {
            lappend missing $line
        }
    }
    if {[llength $copied] < $least} {
        return [list fail "only [llength $copied] such lines found in loop_ideal.sp"]
    } elseif {[llength $missing]} {
        return [list fail "[file tail $deck] lacks [join $missing {; }]"]
    }
    return [list pass "[llength $copied] lines match loop_ideal.sp"]
}

# Check that a deck carries the loop model's lines unchanged
proc check_copy {name deck pattern least} {
    lassign [copy_verdict $deck $pattern $least] verdict reason
    puts "$verdict $name: $reason"
}

check_copy comparator_copy $step_deck {^([BRC]stage|\.param stage_gain)} 7

# step delay of comparator 2 at 10 mV
if {[catch {run_deck comparator_step $step_deck 120} result]} {
    foreach bandwidth $bandwidths {
        foreach edge {rise fall} {
            puts "fail comparator_step_x${bandwidth}_$edge: $result"
        }
    }
} else {
    set output [lindex $result 0]
    foreach bandwidth $bandwidths {
        foreach edge {rise fall} {
            set name comparator_step_x${bandwidth}_$edge
            if {[catch {compare_step $output $bandwidth $edge} comparison]} {
                puts "fail $name: $comparison"
                continue
            }
            dict with comparison {}
            check $name $pass [format "%.3f ns simulated against %.3f ns by hand (%+.1f %%)" $deck $hand [expr {$error * 100}]]
        }
    }
}

# Check that the lead deck carries the loop model's lead lines unchanged,
# then that the lead advances a slow ramp by tlead, which is how the network
# was sized by hand (zero and pole lead_ratio apart, tlead between them)
set lead_deck [file join $root tests cases lead_network.sp]
set lead_pattern {^([BRC]lead_|\.param tlead)}
check_copy lead_copy $lead_deck $lead_pattern 5

# A deck that lost one of the lead's lines, and one that is not there, must
# both be refused
set channel [open $lead_deck]
set lead_text [read $channel]
close $channel
set short_deck [file join $folder lead_network_short.sp]
set channel [open $short_deck w]
puts -nonewline $channel [regsub -line {^Rlead_shunt .*$} $lead_text {}]
close $channel
foreach {name deck} [list lead_copy_short $short_deck lead_copy_absent [file join $folder no_such_deck.sp]] {
    lassign [copy_verdict $deck $lead_pattern 5] verdict reason
    check $name [expr {$verdict eq "fail"}] "refused: $reason"
}
if {[catch {run_deck lead_network $lead_deck 60} result]} {
    foreach advance {1n 2n} {
        puts "fail lead_advance_$advance: $result"
    }
} else {
    set output [lindex $result 0]
    foreach advance {1n 2n} hand {1.0 2.0} {
        if {![regexp "advance_$advance = (\\S+)" $output -> deck] || ![string is double -strict $deck]} {
            puts "fail lead_advance_$advance: no advance printed"
            continue
        }
        check lead_advance_$advance [expr {abs($deck - $hand) <= 0.02 * $hand}] \
            [format "%.3f ns simulated against %.3f ns by hand" $deck $hand]
    }
}

# kick ramp of the loop at 50 MHz
dict with kick {}
set kick_deck [file join $folder kick.sp]
set channel [open $kick_deck w]
puts $channel "* Loop kick at 50 MHz, x$spread, +$offset"
puts $channel ""
puts $channel ".include $model"
puts $channel ""
puts $channel ".param crystal=50 vdd=$vdd rm=$rm spread=$spread offset=$offset start_code=$code"
puts $channel ""
puts $channel ".end"
close $channel
if {[catch {run_deck kick $kick_deck 600} result]} {
    puts "fail kick_ramp: $result"
} elseif {[catch {compare_kick [lindex $result 0]} comparison]} {
    puts "fail kick_ramp: $comparison"
} else {
    dict with comparison {}
    check kick_ramp $pass [format "%.4f mV/ns in the loop at %.2f ns after EN against %.4f mV/ns from the one-switch model (ratio %.3f)" \
        $deck $time $hand $ratio]
}

# offset of the transistor comparator: a short loop that shifts its + input
# device runs, and one whose device name is lost must say so and give no
# figures
source [file join $root analysis loop.tcl]
set offset_folder [file join $folder offset]
if {[catch {loop::write_comparator_deck $offset_folder shifted tt {crystal 14 offset 3m inject_time 0.1u}} shifted]} {
    puts "fail comparator_offset_decks: $shifted"
} else {
    set channel [open $shifted]
    set text [read $channel]
    close $channel
    set lost [file join $offset_folder lost.sp]
    set channel [open $lost w]
    puts -nonewline $channel [string map {xmina nosuch} $text]
    close $channel
    foreach {name path refused} [list comparator_offset_shifted $shifted 0 comparator_offset_lost $lost 1] {
        if {[catch {run_deck $name $path 600} result]} {
            puts "fail $name: $result"
            continue
        }
        set said [string match "*error: the offset could not be set*" [lindex $result 0]]
        set printed [regexp -line {^growth_pct = } [lindex $result 0]]
        if {$refused} {
            check $name [expr {$said && !$printed}] "the lost device is reported and no figure printed"
        } else {
            check $name [expr {!$said}] "the offset is set on xmina"
        }
    }
}
