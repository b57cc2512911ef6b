# Loop cases around the transistor comparator at tt

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis loop_comparator.tcl]
set folder [file join $root build tests loop_comparator]

proc judge {path output status seconds} {
    global growth_least period_most
    set name [file rootname [file tail $path]]
    puts "  $name ended after [format %.0f $seconds] s"
    if {[catch {loop::figures $output $status} figures]} {
        puts "fail $name: $figures"
        return
    }
    set detail [format "growth %.1f %%, period %.3f %%, energy %.2f nJ" \
        [dict get $figures growth_pct] [dict get $figures period_err_pct] [dict get $figures energy_nj]]
    if {[loop::keeps_margins $figures $growth_least $period_most]} {
        puts "pass $name: $detail"
    } else {
        puts "fail $name: $detail"
    }
}

# Run at tt the 50 MHz fast end with 0.1 mV and the 14.318 MHz fast end
# with 3 mV, each in both latch states, because a 50 MHz case takes five to
# ten CPU minutes and CI must end within 45 minutes on two cores. make
# loop-comparator runs every case at four device corners, the 50 MHz slow
# end that misses among them.
proc ci_cases {cases} {
    set kept {}
    foreach {name corner parameters} $cases {
        if {[regexp {^loop_50_rm125_fast_(plus|minus)0p1_} $name] || [regexp {^loop_14_rm125_fast_(plus|minus)3_} $name]} {
            lappend kept $name $corner $parameters
        }
    }
    return $kept
}
file delete -force $folder
if {[catch {write_cases $folder [ci_cases [comparator_cases {tt} {0.1 3 -0.1 -3}]]} paths]} {
    puts "fail loop_comparator_decks: $paths"
} else {
    puts "  [llength $paths] comparator loop cases, [loop::cores] at a time"
    loop::run_decks $paths [loop::cores] judge
}
