# Array on-resistance against a hand figure

# The hand figure scales the on-resistance of a 1 um wide device, from a plain
# ngspice run, to 31 units of the test cell's width. The extracted array adds
# its wiring and contact resistance, so the two may differ by some percent,
# but not by a factor of 2.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis figures.tcl]
set folder [file join $root build tests array_hand]
file mkdir $folder
cd $folder

# the test cell's unit
set unit_w 5.8
set unit_l 0.7
set tolerance 0.25

# on-resistance of 1 um of width at the bench's drop
puts "  plain run of one device"
set channel [open [file join $folder unit.sp] w]
puts $channel [join [list \
    "* on-resistance per um" \
    ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".temp 27" \
    "Vsource s 0 1.2" \
    "Vgate g 0 0" \
    "Vdrain d 0 1.19" \
    "XM1 d g s s sky130_fd_pr__pfet_01v8_lvt L=$unit_l W=1 nf=1" \
    ".control" \
    "set num_threads=1" \
    "op" \
    "let ohm_um = 0.01/i(Vdrain)" \
    "print ohm_um" \
    ".endc" \
    ".end"] \n]
close $channel
if {[catch {exec ngspice -b unit.sp 2>@1} output] || [catch {figure $output ohm_um} ohm_um]} {
    puts "fail array_hand_unit: the plain run gave no on-resistance"
    exit 1
}
set hand [expr {$ohm_um / (31 * $unit_w)}]

# code 31 of the extracted array at tt
puts "  extracted array bench at tt"
cd $root
catch {exec signoff sim signoff/primitives.toml array --corner tt --samples 0 2>@1} output
if {![regexp {r31_ohm=([-0-9.eE+]+)} $output -> extracted]} {
    puts "fail array_hand_r31: the array bench printed no r31_ohm"
    exit 1
}
set ratio [expr {$extracted / $hand}]
set message [format "hand %.1f ohm, extracted %.1f ohm, ratio %.3f" $hand $extracted $ratio]
if {abs($ratio - 1) > $tolerance} {
    puts "fail array_hand_r31: $message"
} else {
    puts "pass array_hand_r31: $message"
}
