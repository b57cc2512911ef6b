# kusel test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# test scripts and the program that runs each
set scripts [list \
    [list tests/parameters.tcl {*}$magic] \
    [list tests/layout_checks.tcl {*}$magic] \
    [list tests/figures.tcl tclsh] \
    [list tests/benches.tcl tclsh] \
    [list tests/array_hand.tcl tclsh] \
    [list tests/analysis.tcl tclsh] \
    [list tests/analysis_sims.tcl tclsh] \
    [list tests/tracking.tcl tclsh] \
    [list tests/control.tcl tclsh] \
    [list tests/loop_lib.tcl tclsh] \
    [list tests/loop_model.tcl tclsh] \
    [list tests/comparator.tcl tclsh] \
    [list tests/design_netlist.tcl tclsh] \
    [list tests/loop.tcl tclsh] \
    [list tests/loop_comparator.tcl tclsh]]

# Read the misses that the pending list keeps open
proc listed_misses {} {
    set misses {}
    set file [file join $::root signoff pending]
    if {![file exists $file]} {
        return $misses
    }
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^kusel:test:(\S+)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
}

set misses [listed_misses]
set passed 0
set failed 0
set missed 0

# run each script and count its results
foreach entry $scripts {
    set script [lindex $entry 0]
    set command [lrange $entry 1 end]
    puts "== $script"
    set started [clock seconds]
    set status [catch {exec {*}$command $script </dev/null 2>@1} output]
    set took [expr {[clock seconds] - $started}]
    set results 0
    foreach line [split $output \n] {
        if {[regexp {^(pass|fail) (\S+?):?(\s.*)?$} $line -> verdict name rest]} {
            incr results
            if {$verdict eq "pass"} {
                incr passed
                puts $line
            } elseif {$name in $misses} {
                incr missed
                puts "$line (listed miss)"
            } else {
                incr failed
                puts $line
            }
        } elseif {[regexp {^(==|  \S)} $line]} {
            puts $line
        }
    }
    if {$results == 0 || ($status && ![string match "*fail *" $output])} {
        incr failed
        puts "fail $script: the script ended without results or with an error"
        puts [join [lrange [split $output \n] end-10 end] \n]
    }
    puts "  $script took $took s"
}

if {$missed} {
    puts "$missed listed misses (kusel:test rows in signoff/pending)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
