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

puts "  poly_resistor"
refuses res_w_not_kit {-w 1.0 um} {kusel::poly_resistor -w 1.0 -l 5 -y 200}
refuses res_w_off_kit {-w 2.845 um} {kusel::poly_resistor -w 2.845 -l 5 -y 200}
refuses res_w_not_number {-w "wide"} {kusel::poly_resistor -w wide -l 5 -y 200}
foreach w {0.35 0.69 1.41 2.85 5.73} y {200 210 220 230 240} {
    accepts res_w_$w [list kusel::poly_resistor -w $w -l 5 -y $y]
}
refuses res_l_under_minimum {-l 0.505 um} {kusel::poly_resistor -w 0.35 -l 0.505 -y 250}
accepts res_l_at_minimum {kusel::poly_resistor -w 0.35 -l 0.51 -y 250}
refuses res_l_off_grid {-l 5.002 um} {kusel::poly_resistor -w 0.35 -l 5.002 -y 250}
accepts res_along_x {kusel::poly_resistor -w 0.69 -l 5 -dir x -y 256}
refuses res_dir {-dir z} {kusel::poly_resistor -dir z -y 260}
refuses res_unknown_option {unknown option -length} {kusel::poly_resistor -length 5 -y 260}
refuses res_odd_arguments {options come in pairs} {kusel::poly_resistor -w 0.35 -l}

puts "  resistors in groups"
refuses group_res_no_r1 {no net for r1} {kusel::group -devices {{res -w 0.35 -l 5 -nets {r0 a}}} -y 270}
refuses group_res_no_r0 {no net for r0} {kusel::group -devices {{res -w 0.35 -l 5 -nets {r1 b}}} -y 270}
accepts group_res_beside_mos {kusel::group -devices {{mos -nf 1 -sd {s d}} {res -w 0.35 -l 5 -nets {r0 a r1 b}}} -y 270}
accepts group_res_down {kusel::group -ring ntap -net vdd -side down -devices {{res -w 0.69 -l 5 -nets {r0 a r1 b}}} -y 290}
exit 0
