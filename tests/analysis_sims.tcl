# Analysis against second simulations

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis lib.tcl]
source [file join $root analysis figures.tcl]
set folder [file join $root build tests analysis]
file mkdir $folder
set x50 [injection::crystal {name 50MHz frequency 50e6 lm 1.18e-3 cp 5e-12 ctot 7e-12}]

# Run a deck in the test folder and return its output
proc run_deck {name lines} {
    global folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$name.sp' 2>&1"} output] || [regexp -line {^\s*(Error|error:)} $output]} {
        error "ngspice failed on $name: [lindex [split $output \n] end]"
    }
    return $output
}

# One-switch model of Fig. 6: Ctot charged from 0 V through Rsw while the
# motional current leaves the node, so the switch current crosses zero at
# 3T/4 minus the delay when Rsw is Rmax of the physical form
set vdd 1.2
set delay 1e-9
set im [injection::kick_current $x50 $vdd]
set period [dict get $x50 period]
set expected [expr {0.75 * $period - $delay}]
foreach form {physical printed} {
    puts "  one-switch model at the $form Rmax"
    set rmax [injection::rmax $x50 $form $im $vdd $delay]
    set output [run_deck switch_$form [list \
        "* one-switch model" \
        "Vsupply vdd 0 $vdd" \
        "Vsense vdd top 0" \
        "Rswitch top x $rmax" \
        "Cnode x 0 [dict get $x50 ctot] ic=0" \
        "Imotional x 0 SIN(0 $im [dict get $x50 frequency])" \
        ".control" \
        "set num_threads=1" \
        "tran 2p [expr {$period}] uic" \
        "meas tran zero_ns when i(Vsense)=0 fall=1" \
        "let crossing_ns = zero_ns*1e9" \
        "print crossing_ns" \
        ".endc" \
        ".end"]]
    if {[catch {figure $output crossing_ns} crossing]} {
        puts "fail switch_$form: $crossing"
        continue
    }
    set error [expr {($crossing * 1e-9 - $expected) / $expected}]
    set detail [format "Rmax %.1f ohm, zero crossing at %.3f ns against %.3f ns (%+.2f %%)" $rmax $crossing [expr {$expected * 1e9}] [expr {$error * 100}]]
    if {$form eq "physical"} {
        if {abs($error) <= 0.02} {
            puts "pass switch_physical: $detail"
        } else {
            puts "fail switch_physical: $detail"
        }
    } else {
        puts "  printed form, for the record: $detail"
    }
}

# Growth reference: a square wave of amplitude vdd across the motional branch
# at its series resonance, against A t / (2 Lm) with the loss of Rm
puts "  square wave into the 50 MHz motional branch"
set rm 125
set t 3.4e-6
set resonance [expr {1.0 / (2 * $injection::pi * sqrt([dict get $x50 lm] * [dict get $x50 cm]))}]
set half [expr {0.5 / $resonance}]
set output [run_deck square [list \
    "* square wave into the motional branch" \
    "Vdrive a 0 PULSE(-$vdd $vdd 0 1p 1p [expr {$half - 1e-12}] [expr {2 * $half}])" \
    "Rm a b $rm" \
    "Lm b c [dict get $x50 lm]" \
    "Cm c 0 [dict get $x50 cm]" \
    ".control" \
    "set num_threads=1" \
    "tran 20p $t 0 20p" \
    "meas tran peak_a max i(Vdrive) from=[expr {$t - 2 * $half}] to=$t" \
    "meas tran trough_a min i(Vdrive) from=[expr {$t - 2 * $half}] to=$t" \
    "let peak_ua = 1e6*max(abs(peak_a), abs(trough_a))" \
    "print peak_ua" \
    ".endc" \
    ".end"]]
set reference [expr {[injection::lossy_current $x50 $vdd $t $rm] * 1e6}]
if {[catch {figure $output peak_ua} peak]} {
    puts "fail growth_reference: $peak"
} else {
    set error [expr {($peak - $reference) / $reference}]
    set detail [format "%.1f uA simulated against %.1f uA from A t / (2 Lm) with the loss of Rm (%+.2f %%)" $peak $reference [expr {$error * 100}]]
    if {abs($error) <= 0.03} {
        puts "pass growth_reference: $detail"
    } else {
        puts "fail growth_reference: $detail"
    }
}
