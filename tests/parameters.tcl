# Generator parameter tests

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root kusel]
package require kusel
source [file join $root tests lib expect.tcl]
drc off
cellname rename (UNNAMED) scratch
load scratch

puts "  mos_row"
refuses row_l_under_minimum -l {kusel::mos_row -l 0.345 -w 1}
accepts row_l_at_minimum {kusel::mos_row -l 0.35 -w 1}
refuses row_w_under_minimum -w {kusel::mos_row -l 0.35 -w 0.415}
accepts row_w_at_minimum {kusel::mos_row -l 0.35 -w 0.42 -y 10}
refuses row_l_off_grid -l {kusel::mos_row -l 0.352 -w 1}
refuses row_w_not_number -w {kusel::mos_row -w wide}
refuses row_standard_nfet -type {kusel::mos_row -type nfet}
refuses row_no_fingers -nf {kusel::mos_row -nf 0}
refuses row_fraction_fingers -nf {kusel::mos_row -nf 2.5}
refuses row_three_gate_nets -gates {kusel::mos_row -nf 3 -gates {a b c}}
refuses row_gate_count -gates {kusel::mos_row -nf 3 -gates {a b}}
refuses row_diffusion_count -sd {kusel::mos_row -nf 2 -sd {s d}}
refuses row_unknown_option -fingers {kusel::mos_row -fingers 2}
refuses row_odd_arguments options {kusel::mos_row -nf}

puts "  diff_pair"
refuses pair_odd_unit -nf {kusel::diff_pair -nf 3}
refuses pair_w_under_rails -w {kusel::diff_pair -w 2.695}
accepts pair_w_at_rails {kusel::diff_pair -w 2.7 -l 0.35 -nf 2 -y 20}
refuses pair_l_under_minimum -l {kusel::diff_pair -l 0.345}
refuses pair_pfet_w_under_minimum -w {kusel::diff_pair -type pfetlvt -w 0.4}

puts "  mirror"
refuses mirror_ratio_zero -ratio {kusel::mirror -ratio 0}
refuses mirror_ratio_over -ratio {kusel::mirror -ratio 9}
accepts mirror_ratio_at_largest {kusel::mirror -w 2.7 -l 0.35 -nf 2 -ratio 8 -y 40}
refuses mirror_odd_unit -nf {kusel::mirror -nf 3}
refuses mirror_w_under_rails -w {kusel::mirror -w 2.695}
refuses mirror_l_under_minimum -l {kusel::mirror -l 0.345}

puts "  switch_array"
refuses array_w_under_rails -w {kusel::switch_array -w 1.895}
accepts array_w_at_rails {kusel::switch_array -w 1.9 -l 0.35 -y 60}
refuses array_l_under_minimum -l {kusel::switch_array -l 0.345}
refuses array_unknown_option -nf {kusel::switch_array -nf 2}
refuses row_dummies_flag -dummies {kusel::mos_row -dummies 2}
refuses row_gate_straps -gate_straps {kusel::mos_row -gate_straps rings}

puts "  guard_ring"
refuses ring_type -type {kusel::guard_ring -type nwell}
refuses ring_box_short -box {kusel::guard_ring -box {0 0 1}}
refuses ring_box_empty -box {kusel::guard_ring -box {0 0 0 1}}
refuses ring_clearance_under_spacing -clearance {kusel::guard_ring -box {0 40 2 42} -clearance 0.265}
accepts ring_clearance_at_spacing {kusel::guard_ring -box {0 40 2 42} -clearance 0.27}

puts "  device, group and channel"
refuses device_side -side {kusel::device -side left}
refuses device_two_gates -gate {kusel::device -gate {a b}}
refuses device_diffusion_count -sd {kusel::device -nf 2 -sd {s d}}
accepts device_up {kusel::device -nf 2 -sd {s d s} -y 100}
accepts device_down {kusel::device -type pfetlvt -nf 2 -sd {s d s} -side down -y 110}
refuses group_ring -ring {kusel::group -ring nwell -devices {{mos -nf 1 -sd {s d}}}}
refuses group_empty -devices {kusel::group -devices {}}
refuses group_kind {device kind} {kusel::group -devices {{fet -nf 1 -sd {s d}}} -y 120}
refuses group_pair_down {upwards only} {kusel::group -side down -devices {{pair -nets {ga a gb b da c db d s e}}} -y 130}
refuses pair_nets_missing {no net for gb} {kusel::pair_device -nets {ga a da c db d s e} -y 150}
refuses channel_drops_close {closer than} {kusel::channel -y 170 -stubs {{a 0 169 m2} {b 0.4 169 m2}}}
accepts channel_drops_apart {kusel::channel -y 180 -stubs {{a 0 179 m2} {b 0.42 179 m2}}}
refuses channel_m4_drops_close {closer than} {kusel::channel -y 190 -stubs {{a 0 195 m4d} {b 0.6 195 m4d}}}
exit 0
