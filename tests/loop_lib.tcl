# Loop case library tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis loop.tcl]
source [file join $root tests lib expect.tcl]

puts "  margins on each side of their limits"
check margins_met [loop::keeps_margins {growth_pct 45 period_err_pct 0.4}] "45 % and 0.4 % keep the margins"
check growth_short [expr {![loop::keeps_margins {growth_pct 44.99 period_err_pct 0.2}]}] "44.99 % misses"
check period_long [expr {![loop::keeps_margins {growth_pct 70 period_err_pct 0.401}]}] "0.401 % misses"
check margins_given_met [loop::keeps_margins {growth_pct 40 period_err_pct 0.5} 40 0.5] "40 % and 0.5 % keep limits of 40 % and 0.5 %"
check margins_given_growth [expr {![loop::keeps_margins {growth_pct 39.99 period_err_pct 0.2} 40 0.5]}] "39.99 % misses 40 %"
check margins_given_period [expr {![loop::keeps_margins {growth_pct 70 period_err_pct 0.501} 40 0.5]}] "0.501 % misses 0.5 %"
refuses margins_missing {no period_err_pct} {loop::keeps_margins {growth_pct 70}}
refuses margins_garbled {no growth_pct} {loop::keeps_margins {growth_pct fast period_err_pct 0.2}}

puts "  summary of a set of cases"
set low_first {a {growth_pct 50 period_err_pct 0.3} b {growth_pct 60 period_err_pct 0.1}}
set low_last {b {growth_pct 60 period_err_pct 0.1} a {growth_pct 50 period_err_pct 0.3}}
foreach {name results} [list summary_least_first $low_first summary_least_last $low_last] {
    lassign [loop::summary $results] kept least largest
    check $name [expr {$kept == 2 && $least eq {50 a} && $largest eq {0.3 a}}] "kept $kept, least $least, largest $largest"
}
set crossed {a {growth_pct 50 period_err_pct 0.1} b {growth_pct 60 period_err_pct 0.45}}
lassign [loop::summary {a {growth_pct 40 period_err_pct 0.45} b {growth_pct 39.99 period_err_pct 0.2}} 40 0.5] kept least largest
check summary_given_limits [expr {$kept == 1 && $least eq {39.99 b} && $largest eq {0.45 a}}] "kept $kept against 40 % and 0.5 %, least $least, largest $largest"
lassign [loop::summary $crossed] kept least largest
check summary_crossed [expr {$kept == 1 && $least eq {50 a} && $largest eq {0.45 b}}] "kept $kept, least $least, largest $largest"
lassign [loop::summary {a {growth_pct 70 period_err_pct 0.1} b {}}] kept least largest
check summary_failed_run [expr {$kept == 1 && $least eq {0.0 b} && [lindex $largest 1] eq "b"}] "a run without figures counts as missing both"
refuses summary_empty {no cases} {loop::summary {}}

puts "  case matrix"
set matrix [loop::matrix 0.829 1.175]
set names [dict keys $matrix]
check matrix_size [expr {[llength $names] == 48 && [llength [lsort -unique $names]] == 48}] "[llength $names] cases, [llength [lsort -unique $names]] names"
check matrix_case [expr {[dict get $matrix loop_14_rm25_slow_minus0p1] eq {crystal 14 vdd 1.1 rm 25 spread 1.175 offset -0.1m}}] \
    "loop_14_rm25_slow_minus0p1 is [dict get $matrix loop_14_rm25_slow_minus0p1]"
check matrix_extra [expr {[dict get [dict get [loop::matrix 0.83 1.17 {vdd 1.3}] loop_50_rm125_fast_plus3] vdd] == 1.3}] "extra parameters override the matrix's own"
refuses matrix_reversed {not two positive numbers in order} {loop::matrix 1.17 0.83}
refuses matrix_garbled {not two positive numbers in order} {loop::matrix fast 1.17}
refuses matrix_zero {not two positive numbers in order} {loop::matrix 0 1.17}

puts "  comparator decks"
set deck_folder [file join $root build tests loop_lib]
file delete -force $deck_folder
if {[catch {loop::write_comparator_deck $deck_folder case_ss ss_cold_low {crystal 14 offset 3m}} path]} {
    puts "fail comparator_deck: $path"
} else {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set netlist_line [lsearch -regexp [split $text \n] {^\.include .*build/netlist/comparator\.spice$}]
    set include_line [lsearch -regexp [split $text \n] {^\.include .*loop_comparator\.sp$}]
    set library_line [lsearch -regexp [split $text \n] {^\.include .*continuous/parameters_fet_ss\.spice$}]
    set res_line [lsearch -regexp [split $text \n] {^\.include .*continuous/parameters_res_high\.spice$}]
    set rescap_line [lsearch -regexp [split $text \n] {^\.include .*rescap/res_high__cap_high\.spice$}]
    check comparator_deck [expr {$netlist_line >= 0 && $include_line > $netlist_line && $library_line > $include_line
        && $res_line > $include_line && $rescap_line > $include_line
        && [regexp -line {^\.temp -40$} $text] && [regexp -line {^\.param comparator_type=3$} $text]
        && [regexp -line {^\.param offset=3m$} $text]}] "the schematic's netlist and the loop first, then the ss models with res high at -40 C, with the case's parameters"
}
refuses comparator_deck_no_netlist {no comparator netlist} [list loop::write_comparator_deck $deck_folder bad tt {} [file join $deck_folder missing.spice]]
if {[info exists text]} {
    check comparator_deck_offset [expr {[regexp -line {^\s*alter @m\.xcomparator\.xmina\.msky130_fd_pr__nfet_01v8_lvt\[delvto\] = \$&shift$} $text]
        && [regexp -line {^set offset_applied$} $text]}] "the offset shifts xmina and says so"
}
set fingers [file join $deck_folder fingers.spice]
set channel [open $fingers w]
puts $channel ".subckt comparator plus d1 tail1 vss\nX7 d1 plus tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2\nX9 tail1 plus d1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2\nX8 d2 plus tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2\n.ends"
close $channel
check input_devices_fingers [expr {[loop::input_devices $fingers] eq {x7 x9}}] "both fingers on d1 and tail1, in either order, and not the one on d2"
set channel [open $fingers w]
puts $channel ".subckt comparator plus d1 tail1 vss\nX8 d2 plus tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2\n.ends"
close $channel
refuses comparator_deck_no_input_device {no + input device} [list loop::write_comparator_deck $deck_folder bad tt {} $fingers]
refuses comparator_deck_corner {unknown device corner} [list loop::write_comparator_deck $deck_folder bad nokit_cold {}]
set saved_kit $env(PDK_ROOT)
unset env(PDK_ROOT)
refuses comparator_deck_no_kit {PDK_ROOT is not set} [list loop::write_comparator_deck $deck_folder bad tt {}]
set env(PDK_ROOT) [file join $deck_folder nokit]
refuses comparator_deck_missing_kit {no kit models} [list loop::write_comparator_deck $deck_folder bad tt {}]
set env(PDK_ROOT) $saved_kit

puts "  figures of a run"
set output "growth_pct = 70\nperiod_err_pct = 0.2\nenergy_nj = 2.5\nramp_kick_mv_ns = 0.17\nramp_1us_mv_ns = 9.1\nkick_crossing_ns = 10.9"
check figures_read [expr {[dict get [loop::figures $output 0] period_err_pct] == 0.2}] "period_err_pct read as 0.2"
refuses figures_missing {no figure growth_pct} [list loop::figures [string map {growth_pct growth} $output] 0]
refuses figures_withheld {figures withheld} [list loop::figures "error: fewer than four PH periods after the first microsecond\nerror: figures withheld" 0]
refuses figures_garbled {not a number} [list loop::figures [string map {"= 0.2" "= 0.2.1"} $output] 0]
refuses figures_status {ended with an error} [list loop::figures $output 1]

puts "  core count"
set saved [expr {[info exists env(LOOP_CORES)] ? $env(LOOP_CORES) : ""}]
set env(LOOP_CORES) 3
check cores_set [expr {[loop::cores] == 3}] "LOOP_CORES=3 gives 3"
set env(LOOP_CORES) two
refuses cores_garbled {not a positive integer} {loop::cores}
set env(LOOP_CORES) 0
refuses cores_zero {not a positive integer} {loop::cores}
if {$saved eq ""} {
    unset env(LOOP_CORES)
} else {
    set env(LOOP_CORES) $saved
}
