# Analysis solver tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis lib.tcl]
source [file join $root tests lib expect.tcl]

set x50 [injection::crystal {name 50MHz frequency 50e6 lm 1.18e-3 cp 5e-12 ctot 7e-12}]
set x14 [injection::crystal {name 14MHz frequency 14.318e6 lm 9.076e-3 cp 4e-12 ctot 6e-12}]

puts "  equation (5) on each side of Rmax"
foreach crystal [list $x50 $x14] {
    set name [dict get $crystal name]
    set im [injection::kick_current $crystal 1.2]
    foreach form {printed physical} {
        foreach delay {0 1e-9} {
            set rmax [injection::rmax $crystal $form $im 1.2 $delay]
            set below [injection::equation5 $crystal $form $im 1.2 $delay [expr {$rmax * 0.999}]]
            set above [injection::equation5 $crystal $form $im 1.2 $delay [expr {$rmax * 1.001}]]
            check rmax_${name}_${form}_[expr {$delay > 0 ? "1ns" : "0ns"}] [expr {$below < 0 && $above > 0}] \
                [format "Rmax %.1f ohm, %.3g A below, %.3g A above" $rmax $below $above]
        }
    }
}

puts "  equation (6) on each side of the least resistance for an offset"
foreach crystal [list $x50 $x14] {
    set name [dict get $crystal name]
    set im [injection::kick_current $crystal 1.1]
    set rmin [injection::rmin $crystal physical $im 1.1 3e-3]
    set below [injection::allowed_offset $crystal physical [expr {$rmin * 0.999}] $im 1.1]
    set above [injection::allowed_offset $crystal physical [expr {$rmin * 1.001}] $im 1.1]
    check rmin_$name [expr {$below < 3e-3 && $above > 3e-3}] [format "Rmin %.1f ohm, %.4f mV below, %.4f mV above" $rmin [expr {$below * 1e3}] [expr {$above * 1e3}]]
}

puts "  plan figures"
set im [injection::kick_current $x50 1.2]
check plan_rmax_printed [expr {abs([injection::rmax $x50 printed $im 1.2 0] - 265) < 1}] "50 MHz printed form at 0 ns near 265 ohm"
check plan_rmax_physical [expr {abs([injection::rmax $x50 physical $im 1.2 0] - 286) < 1}] "50 MHz physical form at 0 ns near 286 ohm"
check plan_cm_14 [expr {abs([dict get $x14 cm] - 13.61e-15) < 0.01e-15}] "14.318 MHz Cm near 13.61 fF"

puts "  worst of a spread"
check spread_largest_first [expr {[injection::extremes {1.545 1.0 0.854 1.2}] eq {0.854 1.545}}] "least and greatest with the greatest first"
check spread_largest_last [expr {[injection::extremes {0.854 1.0 1.2 1.545}] eq {0.854 1.545}}] "least and greatest with the greatest last"
check spread_least_last [expr {[injection::extremes {1.2 1.545 1.0 0.854}] eq {0.854 1.545}}] "least and greatest with the least last"
refuses spread_empty {no values} {injection::extremes {}}
refuses spread_garbled {not a number} {injection::extremes {1.0 fast 0.9}}

puts "  crystal parameters"
refuses crystal_missing_lm {lm is missing} {injection::crystal {name x frequency 50e6 cp 5e-12 ctot 7e-12}}
refuses crystal_text_frequency {not a positive number} {injection::crystal {name x frequency fifty lm 1e-3 cp 5e-12 ctot 7e-12}}
refuses crystal_negative_ctot {not a positive number} {injection::crystal {name x frequency 50e6 lm 1e-3 cp 5e-12 ctot -7e-12}}
refuses phase_form {neither printed nor physical} {injection::phase sideways 0.5}
