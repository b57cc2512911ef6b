# Pair bench servo tests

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

# Run the pair bench on the planted netlist and return the simulator output
proc run_bench {name planted_mv bench_text} {
    global root folder
    set body [join [lrange [split $bench_text \n] 1 end] \n]
    set deck [join [list \
        "* servo test $name" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        ".param vdd=1.2" \
        [slurp [file join $root tests cases pair_planted.spice]] \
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

set bench [slurp [file join $root benches pair.sp]]

# planted offsets of each sign and none
foreach {name planted} {plus_1mv 1 minus_1mv -1 zero 0} {
    puts "  servo with $planted mV planted"
    if {[catch {figure [run_bench $name $planted $bench] offset_mv} value]} {
        puts "fail servo_$name: $value"
    } elseif {abs($value - $planted) > 0.05} {
        puts "fail servo_$name: read $value mV for $planted mV"
    } else {
        puts "pass servo_$name: read [format %.4f $value] mV"
    }
}

# a bench without its servo output must not give a figure
puts "  bench with the offset print removed"
regsub -line {^print offset_mv$} $bench {} muted
if {$muted eq $bench} {
    puts "fail servo_output_missing: the bench has no line 'print offset_mv' to remove"
} elseif {[catch {figure [run_bench muted 1 $muted] offset_mv} value]} {
    puts "pass servo_output_missing: $value"
} else {
    puts "fail servo_output_missing: read $value from a bench that prints nothing"
}
