# Behavioural start-up loop tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis loop.tcl]
set folder [file join $root build tests loop]

# run the matrix at the ends of the tracked spread
lassign $loop::tracked_spread low high

# Judge one run against the loop's margins. A case that says "expect:
# toggling" must only keep PH toggling after the first microsecond.
proc judge {path output status seconds} {
    set name [file rootname [file tail $path]]
    puts "  $name ended after [format %.0f $seconds] s"
    if {[catch {loop::figures $output $status} figures]} {
        puts "fail $name: $figures"
        return
    }
    set growth [dict get $figures growth_pct]
    set period [dict get $figures period_err_pct]
    set detail [format "growth %.1f %%, period %.3f %%, energy %.2f nJ" $growth $period [dict get $figures energy_nj]]
    set channel [open $path]
    set toggling [regexp -line {^\* expect: toggling$} [read $channel]]
    close $channel
    if {$toggling} {
        puts "pass $name: PH still toggles after 1 us, $detail"
    } elseif {[loop::keeps_margins $figures]} {
        puts "pass $name: $detail"
    } else {
        puts "fail $name: $detail"
    }
}

# write the matrix, and add the cases of their own
file delete -force $folder
set paths {}
foreach {case parameters} [loop::matrix $low $high] {
    lappend paths [loop::write_deck $folder $case $parameters]
}
set own [lsort [glob -nocomplain -directory [file join $root tests cases] loop_*.sp]]
if {![llength $own]} {
    puts "fail loop_cases: no tests/cases/loop_*.sp found"
}
set paths [concat $paths $own]

puts "  [llength $paths] loop cases, [loop::cores] at a time"
loop::run_decks $paths [loop::cores] judge
