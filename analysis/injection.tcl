# Energy-injection analysis

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis lib.tcl]
source [file join $root analysis loop.tcl]
set folder [file join $root build analysis]
file mkdir $folder

# Design inputs. The loop delay budget, the comparator's current and the
# quench's gate are targets that the comparator, drivers and quench must meet.
set crystals [list \
    [injection::crystal {name 50MHz frequency 50e6 lm 1.18e-3 cp 5e-12 ctot 7e-12}] \
    [injection::crystal {name 14MHz frequency 14.318e6 lm 9.076e-3 cp 4e-12 ctot 6e-12}]]
set note_c1 13.613e-12
set supplies {1.1 1.2 1.3}
set motional_resistances {25 125}
set inject_time 3.4e-6
set offset_phase 80e-9
set period_time 1e-6
set period_limit 0.005
set step_limit 0.7e-6
set design_offset 3e-3
set spec_offset 6e-3
set delays {comparator 0.5e-9 control 0.2e-9 nonoverlap 0.1e-9 recycling 0.4e-9 drivers 0.2e-9}
set kick_residual 0.6
set unit_ohm 2500.0
set unit_w 5.8
set unit_l 0.7
set ground_ohm 10.0
set quench_gate_f 60e-15
set taper 1.33
set energy_limit 12e-9
set energy_reserve 1e-9
set recycle_ohm 10.0

# Gate energy of a tracked unit against the present one at ff_hot_high, the
# only CI corner at 1.3 V (analysis/tracking.tcl)
set tracked_gate_factor 1.21
set supply_l 4e-9
set supply_r 0.4
set ripple_limit 1e-3
set ripple_window 2e-9

# Print a line to the terminal and the report
set report [open [file join $folder report.txt] w]
proc say {{line ""}} {
    puts $line
    puts $::report $line
}

# Read the CI corners from the locked limits
proc corners {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] 1 end] {
        set block [lindex [split $block "\["] 0]
        set corner {}
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key = \"?(\[^\"\n\]+)\"?" $block -> value]} {
                error "a corner in $path has no $key"
            }
            dict set corner $key [string trim $value]
        }
        lappend found $corner
    }
    if {![llength $found]} {
        error "$path holds no corner"
    }
    return $found
}

# Measure one corner with a plain ngspice run: the array unit's on-resistance,
# the n-channel on-resistance per um of width, and the unit's gate capacitance
proc measure_corner {corner} {
    global folder unit_w unit_l root
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set deck [file join $folder unit_$name.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "* switch unit at $name" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "Vsource s 0 $vdd" \
        "Vgate g 0 0" \
        "Vdrain d 0 [expr {$vdd - 0.01}]" \
        "XP d g s s sky130_fd_pr__pfet_01v8_lvt W=$unit_w L=$unit_l nf=1" \
        "Vgate_n gn 0 $vdd" \
        "Vdrain_n dn 0 0.01" \
        "XN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let unit_ohm = 0.01/i(Vdrain)" \
        "let nfet_ohm_um = -0.01/i(Vdrain_n)" \
        "let unit_cgg = abs(@m.xp.msky130_fd_pr__pfet_01v8_lvt\[cgg\])" \
        "print unit_ohm nfet_ohm_um unit_cgg" \
        ".endc" \
        ".end"] \n]
    close $channel
    return $deck
}

# Read a printed figure from ngspice output, failing where it is missing
proc read_figure {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# switch spread over the CI corners
say "Switch unit over the CI corners (plain ngspice, $unit_w um by $unit_l um pfet_01v8_lvt, 10 mV drop)"
set ci_corners [corners [file join $root signoff injector.limits.toml]]
set decks [lmap corner $ci_corners {measure_corner $corner}]
set jobs [join [lmap deck $decks {string cat "ngspice -b '[file tail $deck]' > '[file rootname [file tail $deck]].out' 2>&1 &"}] "\n"]
exec sh -c "cd '$folder'\n$jobs\nwait"
set unit_values {}
foreach corner $ci_corners deck $decks {
    set channel [open [file rootname $deck].out]
    set text [read $channel]
    close $channel
    set ohm [read_figure $text unit_ohm]
    dict set measured [dict get $corner name] [list $ohm [read_figure $text nfet_ohm_um] [read_figure $text unit_cgg]]
    lappend unit_values $ohm
}
set tt_ohm [lindex [dict get $measured tt] 0]
lassign [injection::extremes [lmap value $unit_values {expr {$value / $tt_ohm}}]] raw_low raw_high
lassign $loop::tracked_spread spread_low spread_high
say [format "  %-14s %10s %8s %14s %12s" corner "unit ohm" "x tt" "nfet ohm um" "unit cgg fF"]
foreach corner $ci_corners {
    lassign [dict get $measured [dict get $corner name]] ohm nfet cgg
    say [format "  %-14s %10.1f %8.3f %14.1f %12.2f" [dict get $corner name] $ohm [expr {$ohm / $tt_ohm}] $nfet [expr {$cgg * 1e15}]]
}
say [format "  spread x%.3f to x%.3f of tt" $raw_low $raw_high]
say [format "  The array tracks a poly reference, so the windows below take its spread, x%.3f to x%.3f." $spread_low $spread_high]
say

# loop delay
set loop_delay 0.0
foreach {part value} $delays {
    set loop_delay [expr {$loop_delay + $value}]
}
say [format "Loop delay budget: %.2f ns (%s)" [expr {$loop_delay * 1e9}] \
    [join [lmap {part value} $delays {format "%s %.1f ns" $part [expr {$value * 1e9}]}] ", "]]
say

# crystals
say "Crystals (Cm from the series resonance)"
say [format "  %-6s %10s %9s %9s %9s %12s" crystal "f MHz" "Lm mH" "Cm fF" "Ctot pF" "Im(0) uA"]
foreach crystal $crystals {
    say [format "  %-6s %10.3f %9.3f %9.3f %9.1f %12s" [dict get $crystal name] [expr {[dict get $crystal frequency] / 1e6}] \
        [expr {[dict get $crystal lm] * 1e3}] [expr {[dict get $crystal cm] * 1e15}] [expr {[dict get $crystal ctot] * 1e12}] \
        [join [lmap vdd $supplies {format %.2f [expr {[injection::kick_current $crystal $vdd] * 1e6}]}] /]]
}
set x14 [lindex $crystals 1]
set printed_f [expr {1.0 / (2 * $injection::pi * sqrt([dict get $x14 lm] * $note_c1))}]
say [format "  note: the kick-start note's C1 of %.3f pF with Lm = %.3f mH resonates at %.3f MHz, not 14.318 MHz, so Cm is %.2f fF from the resonance" \
    [expr {$note_c1 * 1e12}] [expr {[dict get $x14 lm] * 1e3}] [expr {$printed_f / 1e6}] [expr {[dict get $x14 cm] * 1e15}]]
say "  Im(0) at 1.1/1.2/1.3 V"
say

# ideal growth
say "Ideal motional current after 3.4 us, A t / (2 Lm) with A = 4 VDD / pi, and with the loss of Rm"
foreach crystal $crystals {
    foreach vdd $supplies {
        set ideal [injection::ideal_current $crystal $vdd $inject_time]
        set losses [lmap rm $motional_resistances {format "Rm %d: %.1f uA" $rm [expr {[injection::lossy_current $crystal $vdd $inject_time $rm] * 1e6}]}]
        say [format "  %-6s %.1f V: %.1f uA ideal, %s" [dict get $crystal name] $vdd [expr {$ideal * 1e6}] [join $losses ", "]]
    }
}
say

# Rmax and allowed offset over the comparator delay
say "Rmax from equation (5) on the kick (step VDD, Im(0) at 1.2 V), against the delay before the switch acts"
say [format "  %-6s %8s %14s %14s" crystal "delay ns" "printed ohm" "physical ohm"]
foreach crystal $crystals {
    set im [injection::kick_current $crystal 1.2]
    foreach delay {0 0.5e-9 1e-9 1.5e-9 2e-9 2.5e-9 3e-9} {
        say [format "  %-6s %8.1f %14.1f %14.1f" [dict get $crystal name] [expr {$delay * 1e9}] \
            [injection::rmax $crystal printed $im 1.2 $delay] [injection::rmax $crystal physical $im 1.2 $delay]]
    }
}
say "  The design uses the physical form atan(w Rsw Ctot), the lag of the RC filter of the one-switch model."
say "  note: the reference paper puts Rmax in the order of 1 kohm for typical crystals with negligible delay; this is a comparison, not a pass mark."
say

# allowed offset table and plot data
set plot {}
say "Allowed offset from equation (6) on the kick (physical form, 1.1 V), against Rsw"
foreach crystal $crystals {
    set im [injection::kick_current $crystal 1.1]
    set line [format "  %-6s" [dict get $crystal name]]
    foreach r {50 100 150 200 300 500 700 1000 1500} {
        append line [format " %d:%.1fmV" $r [expr {[injection::allowed_offset $crystal physical $r $im 1.1] * 1e3}]]
    }
    say $line
    set points {}
    for {set r 20.0} {$r <= 3000} {set r [expr {$r * 1.05}]} {
        lappend points [list $r [expr {[injection::allowed_offset $crystal physical $r $im 1.1] * 1e3}]]
    }
    dict set plot [dict get $crystal name] points $points
    dict set plot [dict get $crystal name] rmax [lmap delay {0 1e-9 2e-9} {injection::rmax $crystal physical $im 1.1 $delay}]
}
say

# code window
say [format "Code window at 1.1 V, loop delay %.2f ns, spread x%.3f to x%.3f, unit %.0f ohm (code n gives unit / n), kick from %.1f V below VDD" \
    [expr {$loop_delay * 1e9}] $spread_low $spread_high $unit_ohm $kick_residual]
set chosen {}
foreach crystal $crystals {
    set name [dict get $crystal name]
    set im [injection::kick_current $crystal 1.1]
    set rmax [injection::rmax $crystal physical $im $kick_residual $loop_delay]
    foreach offset [list $design_offset $spec_offset] {
        set rmin [injection::rmin $crystal physical $im $kick_residual $offset]
        set low [expr {$rmin / $spread_low}]
        set high [expr {$rmax / $spread_high}]
        set codes {}
        for {set code 1} {$code <= 31} {incr code} {
            set r [expr {$unit_ohm / $code}]
            if {$r >= $low && $r <= $high} {
                lappend codes $code
            }
        }
        set window [expr {[llength $codes] ? "codes [lindex $codes 0] to [lindex $codes end]" : "empty"}]
        say [format "  %-6s start, %.0f mV offset: Rmin %.0f ohm, Rmax %.0f ohm, nominal %.0f to %.0f ohm, %s" \
            $name [expr {$offset * 1e3}] $rmin $rmax $low $high $window]
        if {$offset == $design_offset} {
            if {![llength $codes]} {
                error "the start window of $name is empty at the design offset"
            }
            set middle [expr {sqrt($low * $high)}]
            set start [lindex [lsort -real -command [list apply {{unit middle a b} {
                expr {abs(log($unit / $a / $middle)) < abs(log($unit / $b / $middle)) ? -1 : 1}
            }} $unit_ohm $middle] $codes] 0]
            dict set chosen $name start $start
        }
    }

    # The run code is the lowest resistance whose low end of the spread allows
    # the specification's offset after a count of decisions that, with half
    # again for margin, still falls within the step limit, and whose high end
    # keeps the period pull within its limit.
    set start [dict get $chosen $name start]
    set start_r [expr {$unit_ohm / $start}]
    set theta_start [injection::loop_phase $crystal [expr {$start_r * $spread_high}] $loop_delay]
    set theta_limit [injection::phase_limit $crystal $period_limit $period_time]
    set half [expr {0.5 * [dict get $crystal period]}]
    set count_limit [expr {2 * int($step_limit / $half / 2)}]
    set reached [injection::grown_current $crystal 1.1 $im $theta_start $count_limit]
    foreach offset [list $design_offset $spec_offset] {
        set codes {}
        for {set code 1} {$code <= 31} {incr code} {
            set r [expr {$unit_ohm / $code}]
            set theta [injection::loop_phase $crystal [expr {$r * $spread_high}] $loop_delay]
            set allowed [injection::allowed_offset $crystal physical [expr {$r * $spread_low}] $reached 0.0]
            if {$theta <= $theta_limit && $allowed >= $offset} {
                lappend codes $code
            }
        }
        set window [expr {[llength $codes] ? "codes [lindex $codes 0] to [lindex $codes end]" : "empty"}]
        say [format "  %-6s run after %d decisions (%.2f us, Im %.1f uA), %.0f mV offset: %s" \
            $name $count_limit [expr {$count_limit * $half * 1e6}] [expr {$reached * 1e6}] [expr {$offset * 1e3}] $window]
        dict set runs $offset $codes
    }
    set codes [dict get $runs $spec_offset]
    if {![llength $codes]} {
        error "the run window of $name is empty at the specification's offset"
    }
    set run ""
    foreach code [lreverse $codes] {
        set low_r [expr {$unit_ohm / $code * $spread_low}]
        for {set first 2} {$first <= $count_limit} {incr first 2} {
            set grown [injection::grown_current $crystal 1.1 $im $theta_start $first]
            if {[injection::allowed_offset $crystal physical $low_r $grown 0.0] >= $spec_offset} {
                break
            }
        }
        set count [expr {2 * int(ceil(1.5 * $first / 2.0))}]
        if {$count <= $count_limit} {
            set run $code
            break
        }
    }
    if {$run eq ""} {
        error "no run code of $name allows the specification's offset with margin on the count"
    }
    set grown [injection::grown_current $crystal 1.1 $im $theta_start $count]
    set theta_run [injection::loop_phase $crystal [expr {$unit_ohm / $run * $spread_high}] $loop_delay]
    dict set chosen $name run $run
    dict set chosen $name count $count
    dict set chosen $name blank [expr {[dict get $crystal period] / 8}]
    say [format "  %-6s run: phase limit %.1f deg for %.1f %% pull at 1 us; run code %d allows %.0f mV from %d decisions" \
        $name [expr {$theta_limit * 180 / $injection::pi}] [expr {$period_limit * 100}] $run [expr {$spec_offset * 1e3}] $first]
    say [format "  %-6s proposal: start code %d (%.0f ohm), run code %d (%.0f ohm), count %d (step at %.2f us), blanking %.2f ns" \
        $name $start $start_r $run [expr {$unit_ohm / $run}] $count [expr {$count * $half * 1e6}] [expr {[dict get $chosen $name blank] * 1e9}]]
    say [format "  %-6s loop phase: start %.1f deg (growth cos %.2f), run %.1f deg (growth cos %.2f, pull %.3f %% at 1 us), high end of the spread" \
        $name [expr {$theta_start * 180 / $injection::pi}] [expr {cos($theta_start)}] [expr {$theta_run * 180 / $injection::pi}] \
        [expr {cos($theta_run)}] [expr {[injection::period_pull $crystal $theta_run $period_time] * 100}]]
    set theta_low [injection::loop_phase $crystal [expr {$unit_ohm / $run * $spread_low}] $loop_delay]
    say [format "  %-6s run phase at the low end of the spread %.1f deg; Im after the count %.2f uA" \
        $name [expr {$theta_low * 180 / $injection::pi}] [expr {$grown * 1e6}]]
}
say

# overdrive that the comparator sees in the loop
set comparator_budget [dict get $delays comparator]
say [format "Comparator overdrive in the loop, %.1f ns after the switch current crosses zero, 1.1 V, nominal resistance" [expr {$comparator_budget * 1e9}]]
foreach crystal $crystals {
    set name [dict get $crystal name]
    set im [injection::kick_current $crystal 1.1]
    set start_r [expr {$unit_ohm / [dict get $chosen $name start]}]
    lassign [injection::overdrive $crystal $start_r $im 1.1 $comparator_budget] crossing start_drive
    set theta [injection::loop_phase $crystal $start_r $loop_delay]
    set grown [injection::grown_current $crystal 1.1 $im $theta [dict get $chosen $name count]]
    set flip_step [expr {1.1 * (1 + [dict get $crystal cp] / [dict get $crystal ctot])}]
    set run_r [expr {$unit_ohm / [dict get $chosen $name run]}]
    lassign [injection::overdrive $crystal $run_r $grown $flip_step $comparator_budget] run_crossing run_drive
    say [format "  %-6s kick with the start code: %.3f mV (crossing at %.2f ns); first run cycle: %.2f mV" \
        $name [expr {$start_drive * 1e3}] [expr {$crossing * 1e9}] [expr {$run_drive * 1e3}]]
    dict set chosen $name overdrive $start_drive
}
say

# energy
say "Energy over 3.4 us at 1.3 V without recycling, term by term, in nJ"
lassign [dict get $measured tt] tt_unit tt_nfet tt_cgg
set gate_per_area [expr {$tt_cgg / ($unit_w * $unit_l)}]
set ground_w [expr {$tt_nfet / $ground_ohm}]
say [format "  from the tt run: unit gate %.2f fF, ground switch %.1f um for %.0f ohm" [expr {$tt_cgg * 1e15}] $ground_w $ground_ohm]
foreach crystal $crystals {
    set name [dict get $crystal name]
    set vdd 1.3
    set flips [expr {2 * [dict get $crystal frequency] * $inject_time}]
    set cp [dict get $crystal cp]
    set node [expr {[dict get $crystal ctot] - $cp}]
    set run [dict get $chosen $name run]
    set gates [expr {$run * $tt_cgg + $ground_w * 0.35 * $gate_per_area}]
    set theta_run [injection::loop_phase $crystal [expr {$unit_ohm / $run}] $loop_delay]
    foreach rm $motional_resistances {
        set final [expr {[injection::lossy_current $crystal $vdd $inject_time $rm] * cos($theta_run)}]
        set terms [dict create \
            "Cp and pads" [expr {$flips * (2 * $cp + $node) * $vdd * $vdd}] \
            "switch gates" [expr {$flips * $taper * $gates * $vdd * $vdd}] \
            "quench and drivers" [expr {$flips * $taper * $quench_gate_f * $vdd * $vdd}] \
            "crystal stored" [expr {0.5 * [dict get $crystal lm] * $final * $final}] \
            "conduction" [expr {($rm + $unit_ohm / $run + $ground_ohm) * $final * $final * $inject_time / 6}]]
        set total 0.0
        set line [format "  %-6s Rm %3d:" $name $rm]
        dict for {term value} $terms {
            set total [expr {$total + $value}]
            append line [format " %s %.2f," $term [expr {$value * 1e9}]]
        }
        say [format "%s total %.2f before the comparator (limit 12)" $line [expr {$total * 1e9}]]
    }
}
say

# Measure the loop's own energy with recycling at 1.3 V, which holds the
# crystal's node charging, its stored energy and the conduction loss
say [format "Energy over 3.4 us at 1.3 V with recycling (%.2f ns, %.0f ohm), and the comparator current that it leaves" \
    [expr {[dict get $delays recycling] * 1e9}] $recycle_ohm]
set energy_folder [file join $folder energy]
set paths {}
foreach crystal_mhz $loop::crystals {
    foreach rm $motional_resistances {
        foreach end {fast slow} spread $loop::tracked_spread {
            lappend paths [loop::write_deck $energy_folder energy_${crystal_mhz}_rm${rm}_$end \
                [dict create crystal $crystal_mhz vdd 1.3 rm $rm spread $spread offset 3m \
                    trecycle [dict get $delays recycling] rrecycle $recycle_ohm]]
        }
    }
}
set loop_energy {}
proc keep_energy {path output status seconds} {
    global loop_energy
    set name [file rootname [file tail $path]]
    if {[catch {loop::figures $output $status} figures]} {
        error "the loop run $name failed: $figures"
    }
    dict set loop_energy $name [dict get $figures energy_nj]
}
loop::run_decks $paths [loop::cores] keep_energy
if {[dict size $loop_energy] != [llength $paths]} {
    error "[expr {[llength $paths] - [dict size $loop_energy]}] loop energy runs gave no figure"
}

# Size the recycling switch at full drive and boost its gate to twice VDD,
# which costs four times a VDD swing, because both of its ends pass through
# mid-rail during the swap, where an n-channel device with its gate at VDD
# hardly conducts
set recycle_w [expr {$tt_nfet / $recycle_ohm}]
say [format "  recycling switch %.0f um of nfet_01v8_lvt for %.0f ohm with its gate boosted to 2 VDD; tracked unit gates x%.2f" $recycle_w $recycle_ohm $tracked_gate_factor]
foreach crystal $crystals crystal_mhz $loop::crystals {
    set name [dict get $crystal name]
    set vdd 1.3
    set flips [expr {2 * [dict get $crystal frequency] * $inject_time}]
    set run [dict get $chosen $name run]
    set gates [expr {$run * $tt_cgg * $tracked_gate_factor + $ground_w * 0.35 * $gate_per_area \
        + 4 * $recycle_w * 0.35 * $gate_per_area}]
    set least_current 1.0
    foreach rm $motional_resistances {
        set loop_nj [tcl::mathfunc::max {*}[lmap end {fast slow} {dict get $loop_energy energy_${crystal_mhz}_rm${rm}_$end}]]
        set terms [dict create \
            "loop" [expr {$loop_nj * 1e-9}] \
            "switch gates" [expr {$flips * $taper * $gates * $vdd * $vdd}] \
            "quench and drivers" [expr {$flips * $taper * $quench_gate_f * $vdd * $vdd}]]
        set total 0.0
        set line [format "  %-6s Rm %3d:" $name $rm]
        dict for {term value} $terms {
            set total [expr {$total + $value}]
            append line [format " %s %.2f," $term [expr {$value * 1e9}]]
        }
        set left [expr {$energy_limit - $energy_reserve - $total}]
        set current [expr {$left / ($vdd * ($inject_time + $offset_phase))}]
        set least_current [expr {min($least_current, $current)}]
        say [format "%s total %.2f nJ; with %.0f nJ in hand, %.2f nJ or %.0f uA is left for the comparator and bias" \
            $line [expr {$total * 1e9}] [expr {$energy_reserve * 1e9}] [expr {$left * 1e9}] [expr {$current * 1e6}]]
    }
    dict set chosen $name comparator_current $least_current
}
say [format "  comparator and bias current that the energy leaves: %.0f uA (the lesser crystal)" \
    [expr {min([dict get $chosen 50MHz comparator_current], [dict get $chosen 14MHz comparator_current]) * 1e6}]]
say

# decoupling
say [format "Decoupling: ripple across the sense switch in the last %.0f ns before a decision, 50 MHz, 1.3 V, start code at the high end of the spread" [expr {$ripple_window * 1e9}]]
set x50 [lindex $crystals 0]
set rsw [expr {$unit_ohm / [dict get $chosen 50MHz start] * $spread_high}]
set charge [expr {(2 * [dict get $x50 cp] + [dict get $x50 ctot] - [dict get $x50 cp]) * 1.3}]
set decoupling ""
foreach cd {0.5e-9 0.75e-9 1e-9 1.5e-9 2e-9 3e-9 5e-9} {
    set rd [expr {sqrt($supply_l / $cd)}]
    set ripple [injection::ripple $x50 $charge 0.3e-9 $rsw $supply_l $supply_r $cd $rd 20 $ripple_window 2000]
    say [format "  %.2f nF with %.2f ohm: %.3f mV" [expr {$cd * 1e9}] $rd [expr {$ripple * 1e3}]]
    if {$decoupling eq "" && $ripple < 0.5 * $ripple_limit} {
        set decoupling [list $cd $rd $ripple]
    }
}
if {$decoupling eq ""} {
    error "no decoupling on the list keeps the ripple under half the limit"
}
lassign $decoupling cd rd ripple
say [format "  chosen: %.2f nF in series with %.2f ohm (sqrt of L/C for %.0f nH), %.3f mV, half the 1 mV limit for margin" \
    [expr {$cd * 1e9}] $rd [expr {$supply_l * 1e9}] [expr {$ripple * 1e3}]]
say

# summary for the control
say "Control parameters that the analysis proposes (the behavioural loop sets the final ones)"
foreach crystal $crystals {
    set name [dict get $crystal name]
    dict with chosen $name {
        say [format "  %-6s start_code %d run_code %d count %d blank %.2fn unit_r %.0f" $name $start $run $count [expr {$blank * 1e9}] $unit_ohm]
    }
}
close $report

# plot of allowed offset against switch resistance
set plot_file [file join $folder allowed_offset.svg]
source [file join $root analysis plot.tcl]
write_plot $plot_file $plot $design_offset $spec_offset
puts "wrote build/analysis/report.txt and build/analysis/allowed_offset.svg"
