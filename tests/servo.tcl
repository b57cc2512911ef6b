# Offset bench servo tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib figures.tcl]
set folder [file join $root build tests servo]
file mkdir $folder

# ngspice start-up settings as signoff sets them
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $channel

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run a bench on a planted netlist and return the simulator output
proc run_bench {name planted_mv bench_text netlist} {
    global root folder
    set body [join [lrange [split $bench_text \n] 1 end] \n]
    set deck [join [list \
        "* servo test $name" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        ".param vdd=1.2" \
        [slurp [file join $root tests cases $netlist]] \
        ".param planted_mv=$planted_mv" \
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

# planted offsets of each sign and none, in each offset bench
foreach {bench netlist} {pair pair_planted.spice ring ring_planted.spice} {
    set text [slurp [file join $root benches $bench.sp]]
    foreach {name planted} {plus_1mv 1 minus_1mv -1 zero 0} {
        puts "  $bench bench with $planted mV planted"
        if {[catch {figure [run_bench ${bench}_$name $planted $text $netlist] offset_mv} value]} {
            puts "fail ${bench}_servo_$name: $value"
        } elseif {abs($value - $planted) > 0.05} {
            puts "fail ${bench}_servo_$name: read $value mV for $planted mV"
        } else {
            puts "pass ${bench}_servo_$name: read [format %.4f $value] mV"
        }
    }
}

# a bench without its servo output must not give a figure
puts "  pair bench with the offset print removed"
set text [slurp [file join $root benches pair.sp]]
regsub -line {^print offset_mv$} $text {} muted
if {$muted eq $text} {
    puts "fail servo_output_missing: the bench has no line 'print offset_mv' to remove"
} elseif {[catch {figure [run_bench muted 1 $muted pair_planted.spice] offset_mv} value]} {
    puts "pass servo_output_missing: $value"
} else {
    puts "fail servo_output_missing: read $value from a bench that prints nothing"
}
