# Injector control tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis figures.tcl]
set folder [file join $root build tests control]
file mkdir $folder

# Convert a SPICE number with a scale suffix to a plain number
proc spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "cannot read the value $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number*[dict get $scales [string tolower $suffix]]}]
}

# Read a .param value of the control library
proc library_param {text name} {
    if {![regexp -line "^\\.param $name=(\\S+)\\s*$" $text -> value]} {
        error "no .param $name in inj_ctrl.cir"
    }
    return [spice_value $value]
}

# Run the control deck with CMP held at one level during OFS, after a start
# that left PH at last_ph
proc run_case {level {last_ph 0}} {
    global root folder
    set path [file join $folder control_${level}_$last_ph.sp]
    set channel [open $path w]
    puts $channel "* control with CMP $level during OFS"
    puts $channel ".include [file join $root tests cases control_delay.sp]"
    puts $channel ".param cmp_at_ofs=[expr {$level eq "high"}] last_ph=$last_ph"
    puts $channel ".end"
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice ended with an error: [lindex [split [string trim $output] \n] end]"
    }
    if {[regexp -line {^\s*(?:Error|error)\M.*$} $output line]} {
        error "ngspice reported [string trim $line]"
    }
    return $output
}

# Compare sampled bits with the expected ones
proc check_bits {name output signal expected} {
    set wrong {}
    foreach {sample bit} $expected {
        if {[catch {figure $output bit_${signal}_$sample} value]} {
            lappend wrong "$sample ns missing"
        } elseif {$value != $bit} {
            lappend wrong "$value at $sample ns for $bit"
        }
    }
    if {[llength $wrong]} {
        puts "fail $name: $signal [join $wrong {, }]"
    } else {
        puts "pass $name: $signal [dict values $expected]"
    }
}

# Check a figure against a range
proc check_range {name output figure low high unit} {
    if {[catch {figure $output $figure} value]} {
        puts "fail $name: $value"
    } elseif {$value <= $low || $value > $high} {
        puts "fail $name: $figure = $value $unit, outside ([format %.4g $low], [format %.4g $high]\]"
    } else {
        puts "pass $name: $figure = [format %.4g $value] $unit"
    }
}

# Read a figure, or a value that fails every later range
proc figure_or_far {output name} {
    if {[catch {figure $output $name} value]} {
        return 1e9
    }
    return $value
}

# read the delay budget
set channel [open [file join $root benches lib inj_ctrl.cir]]
set library [read $channel]
close $channel
if {[catch {
    set budget [library_param $library control_budget]
    set path_delay [expr {[library_param $library t_adc] + [library_param $library t_xor] \
        + [library_param $library t_and] + [library_param $library t_ff] + [library_param $library t_dac]/2}]
} message]} {
    puts "fail control_budget: $message"
    set budget 0
} elseif {$path_delay > $budget} {
    puts "fail control_budget: the decision path adds up to [format %.0f [expr {$path_delay*1e12}]] ps against [format %.0f [expr {$budget*1e12}]] ps"
} else {
    puts "pass control_budget: the decision path adds up to [format %.0f [expr {$path_delay*1e12}]] ps of [format %.0f [expr {$budget*1e12}]] ps"
}

# Run both latch states, CMP high during OFS leaves SWAP low
foreach {level swap} {high 0 low 1} {
    puts "  control deck with CMP $level during OFS"
    if {[catch {run_case $level} output]} {
        puts "fail control_run_$level: $output"
        continue
    }

    # delay from the CMP edge to the PH edge
    check_range control_delay_$level $output delay_ps 0 [expr {$budget*1e12}] ps

    # sequence timing
    check_range control_ofs_$level $output ofs_fall_ns 79.9 80.1 ns
    set ofs_fall [figure_or_far $output ofs_fall_ns]
    check_range control_en_rise_$level $output en_rise_ns $ofs_fall [expr {$ofs_fall + 10}] ns
    set en_rise [figure_or_far $output en_rise_ns]
    check_range control_en_fall_$level $output en_fall_ns [expr {$en_rise + 99.9}] [expr {$en_rise + 100.1}] ns
    set en_fall [figure_or_far $output en_fall_ns]
    check_range control_qen_$level $output qen_fall_ns [expr {$en_fall - 0.05}] [expr {$en_fall + 0.05}] ns

    # levels through the sequence
    check_bits control_ofs_bits_$level $output ofs {60 1 85 0 135 0 199 0}
    check_bits control_en_bits_$level $output en {60 0 85 1 160 1 185 0 199 0}
    check_bits control_qen_bits_$level $output qen {60 0 85 1 160 1 185 0 199 0}
    check_bits control_swap_$level $output swap [list 85 $swap 111 $swap 160 $swap 199 $swap]
    check_bits control_decisions_$level $output ph {60 1 85 1 105 0 111 1 135 1 160 0}
    check_bits control_held_once_$level $output ph {153 0 160 0}

    # A detection that ends inside the blanking is dropped, and one that is
    # still asserted when the blanking ends toggles PH then
    check_bits control_blank_pulse_$level $output ph {105 0}
    check_bits control_blank_held_$level $output ph {111 1 113 0 115 0}
    check_range control_blank_end_$level $output held_ns 2.0 2.3 ns
    check_bits control_frozen_$level $output ph {185 1 199 1}

    # start, middle and run codes
    foreach {sample code} {125 5 140 12 160 26} {
        if {[catch {figure $output code_$sample} value]} {
            puts "fail control_code_${sample}_$level: $value"
        } elseif {$value != $code} {
            puts "fail control_code_${sample}_$level: SEL = $value at $sample ns for $code"
        } else {
            puts "pass control_code_${sample}_$level: SEL = $code at $sample ns"
        }
    }
}

# A start after one that left PH high begins with PH low
puts "  control deck after a start that left PH high"
if {[catch {run_case high 1} output]} {
    puts "fail control_restart: $output"
} else {
    check_bits control_restart $output ph {60 0 85 0 185 0}
}
