# kusel layout rules

namespace eval kusel::rules {
    # drawing grid
    variable grid 0.005

    # devices that the generators draw
    variable devices {nfetlvt pfetlvt}
    variable l_min 0.35
    variable w_min 0.42

    # poly
    variable poly_width 0.15
    variable poly_space 0.21
    variable poly_endcap 0.13
    variable poly_diff_space 0.075

    # diffusion and taps
    variable sd_min 0.25
    variable diff_tap_space 0.27
    variable island_space 0.3
    variable tap_licon 0.12

    # local interconnect contacts
    variable licon 0.17
    variable licon_space 0.17
    variable licon_gate 0.06
    variable diff_licon 0.06
    variable poly_licon 0.1
    variable pc_diff_space 0.19
    # shortest gate bar, which keeps its metal 1 over the minimum area
    variable bar_min 0.45
    variable li_width 0.17
    variable li_space 0.17
    variable li_licon 0.08

    # metal 1 and its contacts
    variable mcon 0.17
    variable mcon_space 0.19
    variable m1_mcon 0.03
    variable m1_mcon_end 0.06
    variable m1_width 0.14
    variable m1_space 0.14

    # via 1 and metal 2 (Magic draws a via with its metal surround)
    variable via1 0.26
    variable via1_space 0.06
    variable via1_end 0.03
    variable m2_width 0.14
    variable m2_space 0.14

    # via 2 and metal 3
    variable via2 0.28
    variable via2_space 0.12
    variable via2_end 0.045
    variable m3_width 0.3
    variable m3_space 0.3

    variable m3_area 0.24

    # rails over a row and the columns that join them
    variable rail_height 0.5
    variable rail_space 0.3
    variable column_pitch 0.8
    variable column_width 0.4

    # n-well
    variable nwell_pdiff 0.18
    variable nwell_ntap 0.18
    variable nwell_width 0.84
    variable nwell_space 1.27
    variable nwell_ndiff 0.34

    # P+ poly resistor (res_high_po)
    variable res_widths {0.35 0.69 1.41 2.85 5.73}
    # Magic extracts L as the drawn body plus 0.08 um into each head
    variable res_l_extra 0.16
    # L 0.5 would draw a 0.34 um body, under the 0.35 um xhrpoly width rule
    variable res_l_min 0.51
    variable res_head 2.16
    # leaves a 0.17 um mcon across the narrowest head
    variable res_mcon_inset 0.09

    # resistor spacing
    variable res_space 0.21
    variable res_diff_space 0.48
    # The RPM implant of a narrow resistor grows to 1.27 um wide, so N+
    # diffusion and other poly keep further off than poly.9's 0.48 um.
    variable res_ndiff_space 0.785
    variable res_poly_space 0.66
}

# Return a rule value by name
proc kusel::rule {name} {
    return [set kusel::rules::$name]
}
