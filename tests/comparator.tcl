# Comparator schematic writer, delay bench and offset bench tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis figures.tcl]
set folder [file join $root build tests comparator]
file delete -force $folder
file mkdir $folder
file copy [file join $root benches lib spiceinit] [file join $folder .spiceinit]

# Check that the committed schematic and symbol are the writer's output
puts "  writing the comparator schematic into $folder"
if {[catch {exec tclsh [file join $root cells comparator schematic.tcl] $folder} message]} {
    puts "fail schematic_written: $message"
} else {
    foreach view {comparator.sch comparator.sym} {
        set channel [open [file join $root cells comparator $view]]
        set committed [read $channel]
        close $channel
        set channel [open [file join $folder $view]]
        set written [read $channel]
        close $channel
        set name "schematic_[file extension $view]"
        set name [string map {. {}} $name]
        if {$committed eq $written} {
            puts "pass $name: the committed $view is the writer's output"
        } else {
            puts "fail $name: the committed $view differs from the writer's output"
        }
    }
}

# Refuse two output folders
if {[catch {exec tclsh [file join $root cells comparator schematic.tcl] $folder $folder} message]} {
    puts "pass schematic_refuses_arguments"
} else {
    puts "fail schematic_refuses_arguments: the writer took two folders"
}

# Write a deck of the given lines under a title, run it in the test folder,
# and return the output and the exit status
proc run_deck {name lines} {
    global folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join [list "* $name" {*}$lines .end] \n]
    close $channel
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b '$name.sp'" 2>@1} output]
    return [list $output $status]
}

# Run the delay bench on the stand-in with its edge delays, and return the
# output and the exit status
proc delay_run {name first second edges still {draw 100u} {back_still 0}} {
    global root
    return [run_deck $name [list \
        ".param vdd=1.2 case_first=$first case_second=$second case_edges=$edges case_still=$still case_draw=$draw" \
        ".param case_back=0.5n case_back_still=$back_still" \
        ".include [file join $root tests cases comparator_skewed.sp]" \
        ".include [file join $root benches delay.sp]"]]
}

# Expect every delay of the bench at the worse edge's delay, and the back
# end's at that less the 0.5 ns by which the stand-in's back-end input lags
proc expect_delays {name first second edges expected} {
    puts "  running $name"
    lassign [delay_run $name $first $second $edges 0] output status
    foreach figure_name {delay_ns delay_kick_ns delay_ramp14_ns delay_ramp50_ns delay_back_kick_ns} {
        set expected_here [expr {$figure_name eq "delay_back_kick_ns" ? $expected - 0.5 : $expected}]
        if {[catch {figure $output $figure_name} value]} {
            puts "fail ${name}_$figure_name: $value"
        } elseif {abs($value - $expected_here) > 0.02} {
            puts "fail ${name}_$figure_name: $value ns, expected $expected_here ns"
        } else {
            puts "pass ${name}_$figure_name: $value ns"
        }
    }
}

# rise slower than fall, then fall slower than rise
expect_delays delay_rise_worse 1n 2n 1 2.0
expect_delays delay_fall_worse 1n 2n 0 2.0
expect_delays delay_close_edges 1n 1.2n 1 1.2

# The supply current is the planted draw and the 10 uA of IBIAS, in uA
foreach {name draw expected} {supply_small 123.4u 133.4 supply_large 687.6u 697.6} {
    puts "  running $name"
    lassign [delay_run $name 1n 2n 1 0 $draw] output status
    if {[catch {figure $output supply_ua} value]} {
        puts "fail $name: $value"
    } elseif {abs($value - $expected) > 0.01} {
        puts "fail $name: $value uA, expected $expected uA"
    } else {
        puts "pass $name: $value uA"
    }
}

# A comparator that never switches must give no delay
puts "  running delay_still"
lassign [delay_run delay_still 1n 2n 1 1] output status
if {[catch {figure $output delay_ns} value]} {
    puts "pass delay_still: no delay printed"
} else {
    puts "fail delay_still: printed $value ns"
}

# A back end whose input never moves must give no back-end delay, and the
# bench must not end cleanly
puts "  running delay_back_still"
lassign [delay_run delay_back_still 1n 2n 1 0 100u 1] output status
if {[catch {figure $output delay_back_kick_ns} value]} {
    puts "pass delay_back_still: no back-end delay printed"
} else {
    puts "fail delay_back_still: printed $value ns"
}

# Plant the first stage's nets at one bias, with the pair's gates 20 mV
# apart so that a swapped gate shows
set first_stage {plus 1.2 minus 1.18 d1 1.0 d2 1.0 tail1 0.5 ibias 0.67}

# Run the offset bench on a stand-in with a planted trip, the first stage's
# nets with some replaced, and leaks from XA (PH high, SWAP low first, then
# both high, then PH low with SWAP high, then both low), at tt with
# signoff's ngspice settings, and return the output
proc offset_run {name trip still {nets {}} {leaks {0 0 0 0}} {stand_in {}}} {
    global root first_stage
    if {$stand_in eq ""} {
        set stand_in [file join $root tests cases comparator_offset.sp]
    }
    set planted ""
    dict for {net level} [dict merge $first_stage $nets] {
        append planted " case_$net=$level"
    }
    lassign $leaks hl hh lh ll
    return [lindex [run_deck $name [list \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        ".param vdd=1.2 case_trip=$trip case_still=$still$planted" \
        ".param case_leak_hl=$hl case_leak_hh=$hh case_leak_lh=$lh case_leak_ll=$ll" \
        ".include $stand_in" \
        ".include [file join $root benches offset.sp]"]] 0]
}

# Expect the planted trip as the offset, within 5 uV
proc expect_offset {name trip_mv} {
    puts "  running $name"
    set output [offset_run $name ${trip_mv}m 0]
    if {[catch {figure $output offset_mv} value]} {
        puts "fail $name: $value"
    } elseif {abs($value - $trip_mv) > 0.005} {
        puts "fail $name: $value mV, planted $trip_mv mV"
    } else {
        puts "pass $name: $value mV for $trip_mv mV"
    }
}
expect_offset offset_positive 2.345
expect_offset offset_negative -3.21

# A comparator that never switches must give no offset
puts "  running offset_still"
set output [offset_run offset_still 1m 1]
if {[catch {figure $output offset_mv} value]} {
    puts "pass offset_still: no offset printed"
} else {
    puts "fail offset_still: printed $value mV"
}

# Return the margins (VDS less VDSAT, in mV) of bare kit devices at each
# case's nets, sized and drawn as the offset bench's copies, as a dict of
# case and device
proc reference_margins {cases} {
    global first_stage
    set geometry [join {
        "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
        "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'"
        "nrd='0.14 / W' nrs='0.14 / W'"}]
    set lines [list \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27"]
    set reads {}
    dict for {name nets} $cases {
        dict for {net level} [dict merge $first_stage $nets] {
            lappend lines "V${name}_$net ${name}_$net 0 $level"
        }
        foreach {device drain gate source size} {
            ina d1 plus tail1 {L=1 W=128 nf=16}
            inb d2 minus tail1 {L=1 W=128 nf=16}
            tail tail1 ibias {} {L=0.5 W=128 nf=32}
        } {
            set source [expr {$source eq "" ? 0 : "${name}_$source"}]
            lappend lines "X${name}_$device ${name}_$drain ${name}_$gate $source 0 sky130_fd_pr__nfet_01v8_lvt $size $geometry"
            set model @m.x${name}_$device.msky130_fd_pr__nfet_01v8_lvt
            lappend reads \
                "let ${name}_$device = 1000*(abs($model\[vds\]) - abs($model\[vdsat\]))" \
                "print ${name}_$device"
        }
    }
    lassign [run_deck headroom_reference [list {*}$lines .control op {*}$reads .endc]] output
    set margins {}
    dict for {name nets} $cases {
        foreach device {ina inb tail} {
            dict set margins $name $device [figure $output ${name}_$device]
        }
    }
    return $margins
}

# The headroom is the least of the three margins: each device holds it in
# turn, the other two in both orders, and once just past the 50 mV row.
# Each case names its devices from the least margin up.
set headroom_cases {
    headroom_first_least {ina tail inb} {d1 0.86 d2 1.2}
    headroom_second_least {inb ina tail} {d1 0.92 d2 0.80}
    headroom_tail_least {tail inb ina} {d1 1.2 d2 1.1}
    headroom_past_limit {ina tail inb} {d1 0.697 d2 1.2}
}
set cases {}
set headroom {}
foreach {name order nets} $headroom_cases {
    dict set cases $name $nets
}
puts "  running headroom_reference"
if {[catch {reference_margins $cases} margins]} {
    puts "fail headroom_reference: $margins"
    set margins {}
}
foreach {name order nets} $headroom_cases {
    if {![dict exists $margins $name]} {
        puts "fail $name: no reference margins"
        continue
    }
    set values [dict get $margins $name]
    set shown [join [lmap device $order {format "%s %.3f" $device [dict get $values $device]}] ", "]

    # Check that the planted nets still give the intended order, 10 mV apart
    set apart 1
    foreach lower [lrange $order 0 end-1] higher [lrange $order 1 end] {
        if {[dict get $values $higher] - [dict get $values $lower] < 10} {
            set apart 0
        }
    }
    if {!$apart} {
        puts "fail $name: the planted nets give $shown mV, not the order [join $order {, }] 10 mV apart"
        continue
    }

    # Run the bench and compare with the least reference margin
    puts "  running $name"
    set least [dict get $values [lindex $order 0]]
    set output [offset_run $name 0 0 $nets]
    if {[catch {figure $output headroom_mv} value]} {
        puts "fail $name: $value"
    } elseif {abs($value - $least) > 0.01} {
        puts "fail $name: $value mV, expected the least of $shown mV"
    } else {
        puts "pass $name: $value mV, the least of $shown mV"
        dict set headroom $name $value
    }
}

# Expect the past-limit case just below the row
if {![dict exists $headroom headroom_past_limit]} {
    puts "fail headroom_past_limit_caught: no figure from headroom_past_limit"
} else {
    set value [dict get $headroom headroom_past_limit]
    if {$value < 45 || $value >= 50} {
        puts "fail headroom_past_limit_caught: $value mV, expected from 45 mV to just below the 50 mV row"
    } else {
        puts "pass headroom_past_limit_caught: $value mV, past the 50 mV row"
    }
}

# Rename TAIL1 in the stand-in, as an extraction that lost its label would.
# Signoff voids a run with any ngspice error, so expect either no headroom or
# an error at the lost net.
puts "  running headroom_lost_net"
set channel [open [file join $root tests cases comparator_offset.sp]]
set text [read $channel]
close $channel
set renamed [string map {" tail1 " " net17 "} $text]
if {$renamed eq $text} {
    puts "fail headroom_lost_net: the stand-in has no tail1 net to rename"
} else {
    set lost [file join $folder comparator_lost_net.sp]
    set channel [open $lost w]
    puts -nonewline $channel $renamed
    close $channel
    set output [offset_run headroom_lost_net 0 0 {} {0 0 0 0} $lost]
    if {[catch {figure $output headroom_mv} value]} {
        puts "pass headroom_lost_net: no headroom printed"
    } elseif {[regexp -line {^Error:} $output] && [regexp {singular matrix:\s+check node xdut\.tail1} $output]} {
        puts "pass headroom_lost_net: ngspice errors at the lost xdut.tail1, which voids the run"
    } else {
        puts "fail headroom_lost_net: printed $value mV without a tail1 net and with no ngspice error"
    }
}

# The leak is the largest drop across 979 ohm over the four states, whichever
# state holds it, and a current into XA counts as much as one out of it
set sense_ohm 979
foreach {name leaks expected} {
    leak_ph_high_worst {50n 20n 10n 30n} 50n
    leak_both_high_worst {20n 50n 30n 10n} 50n
    leak_swap_only_worst {10n 30n 50n 20n} 50n
    leak_both_low_worst {30n 10n 20n 50n} 50n
    leak_into_node {20n 10n -60n 30n} 60n
    leak_near_limit {103n 0 0 0} 103n
} {
    puts "  running $name"
    set output [offset_run $name 0 0 {} $leaks]
    set planted [expr {1000 * $sense_ohm * [string map {n e-9} $expected]}]
    if {[catch {figure $output leak_mv} value]} {
        puts "fail $name: $value"
    } elseif {abs($value - $planted) > 0.0005} {
        puts "fail $name: $value mV, planted [format %.4f $planted] mV"
    } else {
        puts "pass $name: $value mV for [format %.4f $planted] mV"
    }
}

# Compare the leak of the single-switch matrix at ff, 85 C, 1.3 V with a hand
# figure: one of its off switches, alone with the whole supply across it,
# leaks the current that flows through the sense resistance
puts "  running leak_single_switch"
set single_switch [file join $root tests cases comparator_single_switch.sp]
set corner [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ff" ".temp 85" ".param vdd=1.3"]
lassign [run_deck leak_single_switch [list {*}$corner \
    ".include $single_switch" \
    ".include [file join $root benches offset.sp]"]] output
lassign [run_deck leak_off_switch [list {*}$corner \
    ".include $single_switch" \
    "Vsupply vdd 0 {vdd}" \
    "Vdrain drain 0 0" \
    "Xoff vdd vdd drain vdd switch40" \
    ".control" "op" "let off_ua = 1e6*i(vdrain)" "print off_ua" ".endc"]] device
if {[catch {figure $output leak_mv} value]} {
    puts "fail leak_single_switch: $value"
} elseif {[catch {figure $device off_ua} off_ua]} {
    puts "fail leak_single_switch: $off_ua"
} else {
    set hand [expr {$off_ua * $sense_ohm / 1000.0}]
    set ratio [expr {$value / $hand}]
    if {$ratio < 0.7 || $ratio > 1.1} {
        puts "fail leak_single_switch: $value mV against [format %.3f $hand] mV by hand ($off_ua uA through $sense_ohm ohm)"
    } else {
        puts "pass leak_single_switch: $value mV against [format %.3f $hand] mV by hand ($off_ua uA through $sense_ohm ohm)"
    }
    if {$value > 0.1} {
        puts "pass leak_single_switch_caught: $value mV, past the 0.1 mV row"
    } else {
        puts "fail leak_single_switch_caught: $value mV, inside the 0.1 mV row"
    }
}
