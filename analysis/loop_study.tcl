# Loop architecture study

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis loop.tcl]
set folder [file join $root build loop_study]

# Codes, counts and blanking as they stood before the study, and as chosen
set old_codes {
    start_code {{crystal == 14 ? 4 : 17}} mid_code {{crystal == 14 ? 22 : 31}}
    run_code {{crystal == 14 ? 22 : 31}} count {{crystal == 14 ? 27 : 68}}
    run_count {{crystal == 14 ? 27 : 68}}
}
set new_codes {
    start_code {{crystal == 14 ? 3 : 12}} mid_code {{crystal == 14 ? 22 : 31}}
    run_code {{crystal == 14 ? 22 : 31}} count {{crystal == 14 ? 24 : 40}}
    run_count {{crystal == 14 ? 24 : 40}}
}
set stair_codes {
    start_code {{crystal == 14 ? 3 : 17}} mid_code {{crystal == 14 ? 4 : 24}}
    run_code {{crystal == 14 ? 22 : 31}} count {{crystal == 14 ? 3 : 20}}
    run_count {{crystal == 14 ? 27 : 68}}
}

# Candidates: the spread ends and the parameters that differ from the model
set raw $loop::raw_spread
set tracked $loop::tracked_spread
set candidates [dict create \
    as_it_stood [list {*}$raw [dict merge $old_codes {trecycle 0 tquench 0}]] \
    kick_quench [list {*}$raw [dict merge $old_codes {trecycle 0}]] \
    tracking [list {*}$tracked [dict merge $old_codes {trecycle 0}]] \
    lead [list {*}$raw [dict merge $old_codes {trecycle 0 lead 3.5m}]] \
    staircase [list {*}$raw [dict merge $stair_codes {trecycle 0}]] \
    tracking_lead [list {*}$tracked [dict merge $old_codes {trecycle 0 lead 3.5m}]] \
    recycling [list {*}$raw $new_codes] \
    tracking_recycling [list {*}$tracked $new_codes] \
    two_stage [list {*}$tracked [dict merge $new_codes {comparator_type 2}]] \
    two_stage_2x [list {*}$tracked [dict merge $new_codes {comparator_type 2 bandwidth 2}]] \
    two_stage_4x [list {*}$tracked [dict merge $new_codes {comparator_type 2 bandwidth 4}]]]

# Comparator delays: on every decision, and on the kick alone
foreach delay {0.75 1 1.25 1.5 2} {
    dict set candidates delay_$delay [list {*}$tracked [dict merge $new_codes [list tcomp ${delay}n]]]
}
foreach extra {0.5 1 2 4} {
    dict set candidates kick_$extra [list {*}$tracked [dict merge $new_codes [list kick_extra ${extra}n]]]
}

# A time lead at the fixed-delay comparator's input, so that decisions on a
# ramp come 0 to 2 ns before its crossing: the earliest decision with which
# every case keeps its margins is the lower limit of the ramp-delay rows
foreach advance {0.5 1 1.5 2 2.5} {
    dict set candidates lead_time_$advance [list {*}$tracked [dict merge $new_codes [list tlead ${advance}n]]]
}

# Pick candidates from the command line, or run them all
set chosen [expr {[llength $argv] ? $argv : [dict keys $candidates]}]
foreach name $chosen {
    if {![dict exists $candidates $name]} {
        puts stderr "unknown candidate $name; known: [join [dict keys $candidates] {, }]"
        exit 1
    }
}

# Keep one result line for each case
proc record {path output status seconds} {
    global results
    set case [file rootname [file tail $path]]
    set candidate [file tail [file dirname $path]]
    if {[catch {loop::figures $output $status} figures]} {
        dict set results $candidate $case [list error $figures]
    } else {
        dict set results $candidate $case [list figures $figures]
    }
    puts "  $candidate $case ended after [format %.0f $seconds] s"
}

# write every deck, then run them together
set results {}
set paths {}
foreach name $chosen {
    lassign [dict get $candidates $name] low high extra
    foreach {case parameters} [loop::matrix $low $high $extra] {
        lappend paths [loop::write_deck [file join $folder $name] $case $parameters]
    }
}
puts "  [llength $paths] runs, [loop::cores] at a time"
set started [clock seconds]
loop::run_decks $paths [loop::cores] record

# report each candidate
set report [open [file join $folder report.txt] w]
foreach name $chosen {
    lassign [dict get $candidates $name] low high extra
    set lines {}
    set figures_of {}
    dict for {case result} [dict get $results $name] {
        lassign $result kind value
        if {$kind eq "error"} {
            lappend lines [format "  %-30s failed: %s" $case $value]
            dict set figures_of $case {}
            continue
        }
        dict set figures_of $case $value
        set verdict [expr {[loop::keeps_margins $value] ? "pass" : "miss"}]
        lappend lines [format "  %-30s %s growth %5.1f %% period %6.3f %% energy %5.2f nJ ramps %.3f %.3f mV/ns" \
            $case $verdict [dict get $value growth_pct] [dict get $value period_err_pct] [dict get $value energy_nj] \
            [dict get $value ramp_kick_mv_ns] [dict get $value ramp_1us_mv_ns]]
    }
    lassign [loop::summary $figures_of] kept least largest
    set settings [expr {[dict size $extra] ? [join [lmap {key value} $extra {string cat $key = $value}] " "] : "model defaults"}]
    set head [format "%s: spread x%s to x%s, %s\n  %d of %d cases keep 45 %% and 0.4 %%, least growth %.1f %% (%s), largest period error %.3f %% (%s)" \
        $name $low $high $settings $kept [dict size $figures_of] {*}$least {*}$largest]
    foreach line [concat [list $head] [lsort $lines] [list ""]] {
        puts $line
        puts $report $line
    }
}
close $report
puts "wrote build/loop_study/report.txt after [expr {([clock seconds] - $started) / 60}] min"
