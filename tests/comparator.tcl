# Comparator schematic writer and delay bench tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib figures.tcl]
set folder [file join $root build tests comparator]
file delete -force $folder
file mkdir $folder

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

# Run the delay bench on the stand-in with its edge delays, and return the
# output and the exit status
proc delay_run {name first second edges still} {
    global root folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* $name"
    puts $channel ".param vdd=1.2 case_first=$first case_second=$second case_edges=$edges case_still=$still"
    puts $channel ".include [file join $root tests cases comparator_skewed.sp]"
    puts $channel ".include [file join $root benches delay.sp]"
    puts $channel ".end"
    close $channel
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b '$name.sp'" 2>@1} output]
    return [list $output $status]
}

# Expect every delay of the bench at the worse edge's delay
proc expect_delays {name first second edges expected} {
    puts "  running $name"
    lassign [delay_run $name $first $second $edges 0] output status
    foreach figure_name {delay_ns delay_kick_ns delay_ramp14_ns delay_ramp50_ns} {
        if {[catch {figure $output $figure_name} value]} {
            puts "fail ${name}_$figure_name: $value"
        } elseif {abs($value - $expected) > 0.02} {
            puts "fail ${name}_$figure_name: $value ns, expected $expected ns"
        } else {
            puts "pass ${name}_$figure_name: $value ns"
        }
    }
}

# rise slower than fall, then fall slower than rise
expect_delays delay_rise_worse 1n 2n 1 2.0
expect_delays delay_fall_worse 1n 2n 0 2.0
expect_delays delay_close_edges 1n 1.2n 1 1.2

# A comparator that never switches must give no delay
puts "  running delay_still"
lassign [delay_run delay_still 1n 2n 1 1] output status
if {[catch {figure $output delay_ns} value]} {
    puts "pass delay_still: no delay printed"
} else {
    puts "fail delay_still: printed $value ns"
}
