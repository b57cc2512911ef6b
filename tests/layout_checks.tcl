# Layout check tests

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root kusel]
package require kusel
cd $root
set kusel::check::layouts build/tests/checks/layouts
set kusel::check::folder build/tests/checks/work
source [file join $root tests cases check_layouts.tcl]
source [file join $root tests lib expect.tcl]
drc off

puts "  guard ring check"
ring_case ring_closed ptap
accepts ring_closed {kusel::check_guard_ring ring_closed}
ring_case ring_gap ptap 0.34
refuses ring_gap {gap in the p+ ring} {kusel::check_guard_ring ring_gap}
ring_case ring_closed_well ntap
accepts ring_closed_well {kusel::check_guard_ring ring_closed_well}
ring_case ring_gap_well ntap 0.34
refuses ring_gap_well {gap in the n+ ring} {kusel::check_guard_ring ring_gap_well}
ring_case ring_wrong_kind ptap 0 pfetlvt
refuses ring_wrong_kind {no contacted n+ tap} {kusel::check_guard_ring ring_wrong_kind}
bare_case ring_missing
refuses ring_missing {no contacted p+ tap} {kusel::check_guard_ring ring_missing}

puts "  centroid check"
centroid_case centroid_equal 0 0
accepts centroid_equal {kusel::check_centroid centroid_equal da db}
foreach {axis shift_x shift_y} {x 0.015 0 x -0.015 0 y 0 0.015 y 0 -0.015} {
    set name centroid_${axis}_under_[expr {$shift_x + $shift_y > 0 ? "b_high" : "a_high"}]
    centroid_case $name $shift_x $shift_y
    accepts $name [list kusel::check_centroid $name da db]
}
foreach {axis shift_x shift_y} {x 0.025 0 x -0.025 0 y 0 0.025 y 0 -0.025} {
    set name centroid_${axis}_over_[expr {$shift_x + $shift_y > 0 ? "b_high" : "a_high"}]
    centroid_case $name $shift_x $shift_y
    refuses $name "differ by" [list kusel::check_centroid $name da db]
}
centroid_case centroid_open_dummy 0 0 0
refuses centroid_open_dummy {not in a dummy} {kusel::check_centroid centroid_open_dummy da db}
centroid_case centroid_bare_other_row 0 0 1 1
accepts centroid_bare_other_row {kusel::check_centroid centroid_bare_other_row da db}
centroid_case centroid_open_dummy_bare_other_row 0 0 0 1
refuses centroid_open_dummy_bare_other_row {not in a dummy} {kusel::check_centroid centroid_open_dummy_bare_other_row da db}
refuses centroid_missing_net {no device has a drain on dc} {kusel::check_centroid centroid_equal da dc}

puts "  unreadable inputs"
refuses layout_missing {no built layout} {kusel::check_centroid no_such_cell da db}
refuses extraction_garbled {cannot read the device} {kusel::check::read_devices tests/cases/garbled.ext}
check extraction_resistor_skipped [expr {![catch {kusel::check::read_devices tests/cases/resistor.ext} read]
    && [llength [dict get $read devices]] == 1}] "a poly resistor's line reads, and only the n-channel device is a device"
refuses extraction_resistor_model {a resistor of model} {kusel::check::read_devices tests/cases/resistor_wrong_model.ext}
refuses extraction_without_scale {no scale line} {kusel::check::read_devices tests/cases/unscaled.ext}
refuses extraction_missing {cannot read the extraction} {kusel::check::read_devices tests/cases/no_such_file.ext}
refuses layout_garbled {cannot read "rect} {kusel::check::read_layout tests/cases/garbled.mag}
exit 0
