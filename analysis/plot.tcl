# Allowed-offset plot

# Write the allowed offset against switch resistance as an SVG, on log axes
# from 20 ohm to 3 kohm and 0.1 mV to 100 mV, with Rmax of each crystal at
# 0, 1 and 2 ns of loop delay as vertical lines
proc write_plot {path plot design_offset spec_offset} {
    set width 640
    set height 420
    set left 70
    set right 20
    set top 30
    set bottom 50
    set r_low 20.0
    set r_high 3000.0
    set v_low 0.1
    set v_high 100.0
    set colours {50MHz #1f5fa8 14MHz #b8501a}

    # map data to the drawing area
    set x_of [list apply {{r left width right r_low r_high} {
        expr {$left + ($width - $left - $right) * log($r / $r_low) / log($r_high / $r_low)}
    }}]
    set y_of [list apply {{v top height bottom v_low v_high} {
        expr {$height - $bottom - ($height - $top - $bottom) * log(max($v, $v_low) / $v_low) / log($v_high / $v_low)}
    }}]

    set svg {}
    lappend svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend svg "<!-- made by make analysis (tclsh analysis/injection.tcl) -->"
    lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend svg "<text x=\"[expr {$width / 2}]\" y=\"18\" text-anchor=\"middle\">Allowed offset against switch resistance, 1.1 V, equation (6), physical phase</text>"

    # grid and axes
    foreach r {20 50 100 200 500 1000 2000} {
        set x [{*}$x_of $r $left $width $right $r_low $r_high]
        lappend svg [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"#ddd\"/>" $x $top $x [expr {$height - $bottom}]]
        lappend svg [format "<text x=\"%.1f\" y=\"%d\" text-anchor=\"middle\">%d</text>" $x [expr {$height - $bottom + 15}] $r]
    }
    foreach v {0.1 1 10 100} {
        set y [{*}$y_of $v $top $height $bottom $v_low $v_high]
        lappend svg [format "<line x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"#ddd\"/>" $left $y [expr {$width - $right}] $y]
        lappend svg [format "<text x=\"%d\" y=\"%.1f\" text-anchor=\"end\">%s</text>" [expr {$left - 5}] [expr {$y + 4}] $v]
    }
    lappend svg "<text x=\"[expr {$width / 2}]\" y=\"[expr {$height - 12}]\" text-anchor=\"middle\">Rsw (ohm)</text>"
    lappend svg "<text x=\"16\" y=\"[expr {$height / 2}]\" transform=\"rotate(-90 16 [expr {$height / 2}])\" text-anchor=\"middle\">allowed offset (mV)</text>"

    # offset levels
    foreach v [list [expr {$design_offset * 1e3}] [expr {$spec_offset * 1e3}]] dash {4,2 8,4} {
        set y [{*}$y_of $v $top $height $bottom $v_low $v_high]
        lappend svg [format "<line x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"#666\" stroke-dasharray=\"%s\"/>" $left $y [expr {$width - $right}] $y $dash]
        lappend svg [format "<text x=\"%d\" y=\"%.1f\">%g mV</text>" [expr {$left + 4}] [expr {$y - 3}] $v]
    }

    # curves and Rmax lines of each crystal
    set row 0
    dict for {name data} $plot {
        set colour [dict get $colours $name]
        set path_points [lmap point [dict get $data points] {
            lassign $point r v
            format "%.1f,%.1f" [{*}$x_of $r $left $width $right $r_low $r_high] [{*}$y_of $v $top $height $bottom $v_low $v_high]
        }]
        lappend svg "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"2\" points=\"[join $path_points { }]\"/>"
        foreach rmax [dict get $data rmax] delay {0 1 2} {
            set x [{*}$x_of $rmax $left $width $right $r_low $r_high]
            lappend svg [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"%s\" stroke-dasharray=\"2,2\"/>" $x $top $x [expr {$height - $bottom}] $colour]
            lappend svg [format "<text x=\"%.1f\" y=\"%d\" fill=\"%s\" font-size=\"9\">%d ns</text>" [expr {$x + 2}] [expr {$top + 12 + 10 * $delay}] $colour $delay]
        }
        lappend svg [format "<text x=\"%d\" y=\"%d\" fill=\"%s\">%s: allowed offset, Rmax at 0, 1, 2 ns</text>" [expr {$left + 10}] [expr {$top + 60 + 14 * $row}] $colour $name]
        incr row
    }
    lappend svg "</svg>"

    set channel [open $path w]
    puts $channel [join $svg \n]
    close $channel
}
