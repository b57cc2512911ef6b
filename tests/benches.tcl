# Bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis figures.tcl]
set folder [file join $root build tests benches]
file mkdir $folder

# ngspice start-up settings as signoff sets them
file copy -force [file join $root benches lib spiceinit] [file join $folder .spiceinit]

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run a bench on a planted netlist with some parameters, at tt, and return
# the simulator output
proc run_bench {name bench_text netlist parameters} {
    global root folder
    set body [join [lrange [split $bench_text \n] 1 end] \n]
    set deck [join [list \
        "* bench test $name" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        ".param vdd=1.2" \
        [slurp [file join $root tests cases $netlist]] \
        ".param $parameters" \
        $body \
        ".end"] \n]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$name.sp' 2>&1"} output]
    if {$status || [regexp -line {^\s*(Error|error:)} $output]} {
        error "ngspice failed on $name: [lindex [split $output \n] end]"
    }
    return $output
}

# Compare a figure of a run with what was planted
proc expect {name output figure expected tolerance} {
    if {[catch {figure $output $figure} value]} {
        puts "fail $name: $value"
    } elseif {abs($value - $expected) > $tolerance} {
        puts "fail $name: read $figure = $value for $expected"
    } else {
        puts "pass $name: read [format %.4f $value] for [format %.4f $expected]"
    }
}

# offsets of each sign and none, planted in series with g1 of each pair
foreach {bench netlist} {pair pair_planted.spice ring ring_planted.spice} {
    set text [slurp [file join $root benches $bench.sp]]
    foreach {name planted} {plus_1mv 1 minus_1mv -1 zero 0} {
        puts "  $bench bench with $planted mV planted"
        if {[catch {run_bench ${bench}_$name $text $netlist "planted_mv=$planted"} output]} {
            puts "fail ${bench}_servo_$name: $output"
        } else {
            expect ${bench}_servo_$name $output offset_mv $planted 0.05
        }
    }
}

# a bench without its servo output must not give a figure
puts "  pair bench with the offset print removed"
set text [slurp [file join $root benches pair.sp]]
regsub -line {^print offset_mv$} $text {} muted
if {$muted eq $text} {
    puts "fail servo_output_missing: the bench has no line 'print offset_mv' to remove"
} elseif {[catch {figure [run_bench muted $muted pair_planted.spice planted_mv=1] offset_mv} value]} {
    puts "pass servo_output_missing: $value"
} else {
    puts "fail servo_output_missing: read $value from a bench that prints nothing"
}

# output devices planted stronger and weaker than the diode device
set text [slurp [file join $root benches mirror.sp]]
foreach {name planted} {plus_1pct 1 minus_1pct -1} {
    puts "  mirror bench with $planted % planted"
    if {[catch {run_bench mirror_$name $text mirror_planted.spice "planted_pct=$planted"} output]} {
        puts "fail mirror_$name: $output"
    } else {
        expect mirror_$name $output error_pct $planted 0.05
    }
}

# Return the ratio errors in % that bit width errors in % give
proc ratio_errors {errors} {
    set total 0.0
    foreach error $errors k {0 1 2 3 4} {
        set total [expr {$total + (1 << $k) * (1 + $error / 100.0)}]
    }
    set unit [expr {$total / 31.0}]
    return [lmap error $errors {expr {100 * ((1 + $error / 100.0) / $unit - 1)}}]
}

# bit errors whose worst lies at a low bit, then at a high bit, and unit errors of each sign
set text [slurp [file join $root benches array.sp]]
foreach {name errors} {
    worst_low_bit {0 3 0 -1 0}
    worst_high_bit {0 -1 0 3 0}
    unit_plus_2pct {2 0 0 0 0}
    unit_minus_2pct {-2 0 0 0 0}
} {
    puts "  array bench with bit errors $errors %"
    set parameters [join [lmap error $errors k {0 1 2 3 4} {string cat error_$k = $error}]]
    set expected [ratio_errors $errors]
    set worst [tcl::mathfunc::max {*}[lmap value $expected {expr {abs($value)}}]]
    if {[catch {run_bench array_$name $text array_planted.spice $parameters} output]} {
        puts "fail array_$name: $output"
        continue
    }
    expect array_${name}_ratio $output ratio_err_pct $worst 0.1
    expect array_${name}_unit $output unit_err_pct [lindex $expected 0] 0.1
}
