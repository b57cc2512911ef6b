# Tracking array tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis tracking.tcl]
source [file join $root tests lib expect.tcl]
set folder [file join $root build tests tracking]
file mkdir $folder

# Write a file in the test folder and return its path
proc write_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

puts "  bisection bracket"
set rising {apply {{root x} {expr {$x - $root}}}}
set falling {apply {{root x} {expr {$root - $x}}}}
set level [injection::bisect [list {*}$rising 1.1999] 0.0 1.2 linear]
check bisect_inside [expr {abs($level - 1.1999) < 1e-5}] [format "root 1.1999 V found at %.6f V" $level]
refuses bisect_outside {no sign change} [list injection::bisect [list {*}$rising 1.2001] 0.0 1.2 linear]
set level [injection::bisect [list {*}$falling 0.0001] 0.0 1.2 linear]
check bisect_falling [expr {abs($level - 0.0001) < 1e-5}] [format "falling root 0.1 mV found at %.6f V" $level]
refuses bisect_falling_outside {no sign change} [list injection::bisect [list {*}$falling -0.0001] 0.0 1.2 linear]
check bisect_end [expr {[injection::bisect [list {*}$rising 1.2] 0.0 1.2 linear] == 1.2}] "root on the upper end"
refuses bisect_scale {neither log nor linear} [list injection::bisect [list {*}$rising 0.5] 0.0 1.2 square]

puts "  gate level"
set table {{-0.3 1000.0} {0.0 1600.0} {0.6 2200.0} {1.2 8000.0}}
set level [tracking::gate_level $table 1600.1 1.2]
check level_above_vss [expr {$level >= 0 && $level < 1e-3 && ![llength [tracking::flags $level 0.5]]}] [format "target 0.1 ohm above R(VSS): %.6f V, no flag" $level]
set level [tracking::gate_level $table 1599.9 1.2]
check level_below_vss [expr {$level < 0 && [tracking::flags $level 0.5] eq {{below VSS}}}] [format "target 0.1 ohm below R(VSS): %.6f V, flagged" $level]
set level [tracking::gate_level $table 1900.0 1.2]
check level_middle [expr {abs($level - 0.3) < 1e-5}] [format "target halfway up the second row at %.6f V" $level]
refuses level_below_sweep {no sign change} [list tracking::gate_level $table 999.0 1.2]
refuses level_above_vdd {no sign change} [list tracking::gate_level $table 8001.0 1.2]

puts "  flags"
check overdrive_over_limit [expr {![llength [tracking::flags 0.0 0.1501]]}] "150.1 mV is not flagged"
check overdrive_under_limit [expr {[tracking::flags 0.0 0.1499] eq {{overdrive under 150 mV}}}] "149.9 mV is flagged"
check level_at_vss [expr {![llength [tracking::flags 0.0 0.3]]}] "a level exactly at VSS is not flagged"
check both_flags [expr {[llength [tracking::flags -0.001 0.1]] == 2}] "below VSS with a small overdrive gives two flags"
check overdrive_sign [expr {abs([tracking::overdrive 1.2 0.2 -0.45] - 0.55) < 1e-12}] "vth printed negative counts by its size"

puts "  least and greatest"
check least_first [expr {[tracking::least {a 0.9 b 1.2}] eq {a 0.9}}] "least first"
check least_last [expr {[tracking::least {b 1.2 a 0.9}] eq {a 0.9}}] "least last"
check greatest_first [expr {[tracking::greatest {b 1.2 a 0.9}] eq {b 1.2}}] "greatest first"
check greatest_last [expr {[tracking::greatest {a 0.9 b 1.2}] eq {b 1.2}}] "greatest last"
check greatest_negative [expr {[tracking::greatest {a -2 b -1}] eq {b -1}}] "greatest of negative values"
refuses pick_empty {no values} {tracking::least {}}
refuses pick_garbled {not a number} {tracking::greatest {a 1.0 b fast}}

puts "  interpolation and sweep tables"
check interpolate_middle [expr {abs([tracking::interpolate $table 0.3] - 1900.0) < 1e-9}] "midpoint of a row"
check interpolate_end [expr {[tracking::interpolate $table 1.2] == 8000.0}] "upper end of the table"
refuses interpolate_past {outside the table} [list tracking::interpolate $table 1.2001]
refuses interpolate_before {outside the table} [list tracking::interpolate $table -0.3001]
refuses interpolate_falling {does not rise} {tracking::interpolate {{0.0 1.0} {0.5 2.0} {0.4 3.0} {0.6 4.0}} 0.2}
set path [write_file good.sweep "-3.0e-01  1.0e+03 \n 0.0e+00  1.6e+03 \n 1.2e+00  8.0e+03 \n"]
check sweep_read [expr {[llength [tracking::read_table $path]] == 3}] "three rows read"
refuses sweep_missing {no sweep} [list tracking::read_table [file join $folder missing.sweep]]
refuses sweep_garbled {not two numbers} [list tracking::read_table [write_file garbled.sweep "0.0 1.6e+03\n0.1 nan?\n"]]
refuses sweep_short {fewer than two rows} [list tracking::read_table [write_file short.sweep "0.0 1.6e+03\n"]]

puts "  figures of a run"
accepts figures_good {tracking::figures "unit_ohm = 2.441214e+03\nunit_cgg = 3.13e-14" 0 {unit_ohm unit_cgg}}
refuses figures_status {status} {tracking::figures "unit_ohm = 2.441214e+03" 1 unit_ohm}
refuses figures_missing {no figure} {tracking::figures "unit_ohm = 2.441214e+03" 0 {unit_ohm unit_cgg}}
refuses figures_zero {not a positive number} {tracking::figures "unit_ohm = 0.000000e+00" 0 unit_ohm}
refuses figures_garbled {not a number} {tracking::figures "unit_ohm = nan" 0 unit_ohm}
refuses result_not_run {did not run} {tracking::result missing_deck unit_ohm}

puts "  corners"
set channel [open [file join $root signoff injector.limits.toml]]
set found [tracking::corners [read $channel]]
close $channel
set ss [lsearch -inline -index 3 $found ss_cold_low]
check corners_limits [expr {[llength $found] == 6 && [dict get $ss res] eq "high" && [dict get [lindex $found 0] res] eq "typ"}] \
    "six corners, ss_cold_low at res high, tt at typ"
refuses corners_no_vdd {no vdd} {tracking::corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"}
refuses corners_text_vdd {not a number} {tracking::corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = high\ntemp = 27\n"}
refuses corners_res {none of low} {tracking::corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\nres = \"medium\"\n"}
refuses corners_none {no corner} {tracking::corners "\[\[spec\]\]\nname = \"delay\"\n"}
check res_sections [expr {[lmap res {low typ high} {tracking::res_section $res}] eq {ll tt hh}}] "low, typ and high name ll, tt and hh"

puts "  composed model section"
set library [write_file nokit.lib.spice ".lib tt\n.param corner_factor=1\n.include continuous/parameters_res_nom.spice\n.include continuous/parameters_cap_nom.spice\n.endl tt\n.lib ss\n.include continuous/parameters_fet_ss.spice\n.endl ss\n.lib ff\n.lib other.lib tt\n.endl ff\n"]
set lines [tracking::composed $library tt high]
check composed_swap [expr {[lsearch -glob $lines *parameters_res_high.spice] >= 0 && [lsearch -glob $lines *_nom*] < 0}] "res and cap files swapped for high"
check composed_typ [expr {[lsearch -glob $lines *parameters_res_nom.spice] < 0 && [lsearch -glob [tracking::composed $library tt typ] *parameters_res_nom.spice] >= 0}] "typ keeps the nominal files"
refuses composed_no_res {names no res corner} [list tracking::composed $library ss low]
refuses composed_nested {calls another section} [list tracking::composed $library ff low]
refuses composed_no_section {no section} [list tracking::composed $library sf typ]
refuses composed_no_library {no model library} [list tracking::composed [file join $folder missing.lib.spice] tt typ]

puts "  gate energy and width"
check energy_value [expr {abs([tracking::energy 30e-15 1.2 0.2] - 36e-15) < 1e-24}] "30 fF at 1.2 V from 0.2 V gives 36 fJ"
accepts energy_below_vdd {tracking::energy 30e-15 1.2 1.1999}
refuses energy_at_vdd {no gate energy} {tracking::energy 30e-15 1.2 1.2}
refuses energy_no_cgg {no gate energy} {tracking::energy 0 1.2 0.2}
check width_on_grid [expr {[tracking::round_width 10.56] == 10.56}] "10.56 um stays"
check width_past_grid [expr {[tracking::round_width 10.5601] == 10.57}] "10.5601 um rounds up to 10.57 um"
