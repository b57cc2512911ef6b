# Loop cases around the transistor comparator at tt and ss_cold_low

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

# Run tt and ss_cold_low only, because each 50 MHz case takes about five CPU
# minutes and CI must end within an hour on two cores. make loop-comparator
# runs four device corners and one more offset.
file delete -force $folder
if {[catch {write_cases $folder [comparator_cases {tt ss_cold_low} {0.1 3}]} paths]} {
    puts "fail loop_comparator_decks: $paths"
} else {
    puts "  [llength $paths] comparator loop cases, [loop::cores] at a time"
    loop::run_decks $paths [loop::cores] judge
}
