# Figure reader tests

source [file join [file dirname [info script]] .. analysis figures.tcl]

# Expect a reading
proc reads {name text figure_name expected} {
    if {[catch {figure $text $figure_name} value]} {
        puts "fail $name: $value"
    } elseif {abs($value - $expected) > 1e-12} {
        puts "fail $name: read $value, expected $expected"
    } else {
        puts "pass $name"
    }
}

# Expect the reader to refuse
proc refuses {name text figure_name} {
    if {[catch {figure $text $figure_name} value]} {
        puts "pass $name"
    } else {
        puts "fail $name: read $value"
    }
}

reads read_positive "offset_mv = 1.000000e+00" offset_mv 1.0
reads read_negative "  offset_mv =  -2.5e-01  " offset_mv -0.25
reads read_among_lines "Doing analysis at TEMP = 27\noffset_mv = 3.0\nNo. of Data Rows : 1" offset_mv 3.0
reads read_repeated_equal "offset_mv = 3.0\noffset_mv = 3.0" offset_mv 3.0
refuses refuse_missing "Doing analysis at TEMP = 27" offset_mv
refuses refuse_prefix_only "offset_mv_sys = 1.0" offset_mv
refuses refuse_nan "offset_mv = nan" offset_mv
refuses refuse_text "offset_mv = servo" offset_mv
refuses refuse_empty "offset_mv =" offset_mv
refuses refuse_two_values "offset_mv = 1.0\noffset_mv = 2.0" offset_mv
