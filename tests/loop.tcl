# Behavioural start-up loop tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib figures.tcl]
set cases [lsort [glob -nocomplain -directory [file join $root tests cases] loop_*.sp]]

# Run as many cases at once as there are cores
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    set cores 1
}

# Start the next waiting case
proc start_next {} {
    global waiting running outputs started
    set path [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set name [file rootname [file tail $path]]
    set channel [open |[list ngspice -b $path 2>@1] r]
    fconfigure $channel -blocking 0
    set outputs($name) ""
    set started($name) [clock milliseconds]
    incr running
    fileevent $channel readable [list collect $channel $name]
    puts "  started $name"
}

# Collect the output of a case and judge it when the run ends
proc collect {channel name} {
    global outputs running waiting finished started
    append outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - $started($name))/1000.0}]
    puts "  $name ended after [format %.1f $seconds] s"
    judge $name $outputs($name) $status
    incr running -1
    if {[llength $waiting]} {
        start_next
    } elseif {$running == 0} {
        set finished 1
    }
}

# Judge the growth and the period of one run
proc judge {name output status} {
    if {[catch {
        set growth [figure $output growth_pct]
        set period [figure $output period_err_pct]
        set energy [figure $output energy_nj]
    } message]} {
        set reasons {}
        foreach line [split $output \n] {
            if {[regexp {^(error: |Error: )} $line] && ![string match "*measure*" $line]} {
                lappend reasons [string trim $line]
            }
        }
        if {[llength $reasons]} {
            append message ", [join $reasons {, }]"
        }
        puts "fail $name: $message"
        return
    }
    set detail "growth [format %.1f $growth] %, period [format %.3f $period] %"
    if {$status} {
        puts "fail $name: ngspice ended with an error after $detail"
    } elseif {$growth >= 40 && $period <= 0.5} {
        puts "pass $name: $detail, energy [format %.2f $energy] nJ"
    } else {
        puts "fail $name: $detail"
    }
}

if {![llength $cases]} {
    puts "fail loop_cases: no tests/cases/loop_*.sp found"
    exit 1
}
puts "  [llength $cases] loop cases, $cores at a time"
set waiting $cases
set running 0
set finished 0
while {$running < $cores && [llength $waiting]} {
    start_next
}
vwait finished
