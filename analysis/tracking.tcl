# Tracking array

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] lib.tcl]

namespace eval tracking {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join $root build analysis tracking]
    variable cores 3

    # present unit and its design resistance at tt
    variable unit_w 5.8
    variable unit_l 0.7
    variable unit_ohm 2500.0
    variable drop 0.01

    # The reference is drawn at 1.41 um, one of the kit's own high_po widths,
    # where the 11 nm poly bias of the ss and ff corners moves it by under
    # 1 %; 40 um then gives about 9.5 kohm, near four units.
    variable resistor_w 1.41
    variable resistor_l 40

    # grids
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 85}
    variable supplies {1.1 1.3}
    variable resistor_temperatures {-40 27 85}
    variable res_corners {low typ high}

    # gate sweep below VSS and flag thresholds
    variable sweep_low -0.3
    variable sweep_step 0.001
    variable overdrive_limit 0.15
    variable match_limit 1e-3
}

# Read the CI corners from the text of a limits file. Res is typ where the
# corner names none.
proc tracking::corners {text} {
    set found {}
    set corner ""
    foreach line [concat [split $text \n] {[end]}] {
        if {[regexp {^\s*\[} $line]} {
            if {$corner ne ""} {
                foreach key {name process vdd temp} {
                    if {![dict exists $corner $key]} {
                        error "a corner has no $key"
                    }
                }
                foreach key {vdd temp} {
                    if {![string is double -strict [dict get $corner $key]]} {
                        error "corner [dict get $corner name] has $key \"[dict get $corner $key]\", not a number"
                    }
                }
                res_section [dict get $corner res]
                lappend found $corner
            }
            set corner [expr {[regexp {^\s*\[\[corner\]\]\s*$} $line] ? {res typ} : ""}]
        } elseif {$corner ne "" && [regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    if {![llength $found]} {
        error "the limits hold no corner"
    }
    return $found
}

# Name the kit's section for a res corner
proc tracking::res_section {res} {
    switch -- $res {
        low {return ll}
        typ {return tt}
        high {return hh}
    }
    error "res corner \"$res\" is none of low, typ and high"
}

# Write a section of the kit's library as signoff composes it: the process
# section with the res and cap files swapped for the corner's own
proc tracking::composed {library process res} {
    if {![file readable $library]} {
        error "no model library at $library"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    set all [split $text \n]
    set start [lsearch -regexp $all "^\\.lib\[ \t\]+$process\[ \t\]*$"]
    set end [lsearch -start [expr {max($start, 0)}] -regexp $all {^\.endl}]
    if {$start < 0 || $end < 0} {
        error "the model library has no section $process"
    }
    set lines {}
    foreach line [lrange $all $start+1 $end-1] {
        if {[string match .lib* $line]} {
            error "section $process calls another section, which is not composed here"
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            lappend lines ".include [file join [file dirname $library] $path]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {$res ne "typ"} {
        set text [join $lines \n]
        if {[string first res_nom $text] < 0} {
            error "section $process names no res corner to replace"
        }
        set lines [split [string map [list res_nom res_$res cap_nom cap_$res \
            res_typical__cap_typical res_${res}__cap_$res] $text] \n]
    }
    return $lines
}

# Name a grid point
proc tracking::point {process temp vdd} {
    return "$process [format %g $temp] C [format %.1f $vdd] V"
}

# Name a deck for a point
proc tracking::deck_name {prefix args} {
    return [string map {- m . p " " _} [join [concat $prefix $args] _]]
}

# Write a deck and return its name
proc tracking::write_deck {name lines} {
    variable folder
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    foreach end {out rc sweep} {
        file delete [file join $folder $name.$end]
    }
    return $name
}

# Write a deck of the reference resistor
proc tracking::resistor_deck {name title models temp} {
    variable resistor_w
    variable resistor_l
    return [write_deck $name [concat [list "* $title"] $models [list \
        ".temp $temp" \
        "Vforce r0 0 0.1" \
        "XR r0 0 0 sky130_fd_pr__res_high_po W=$resistor_w L=$resistor_l" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let res_ohm = -0.1/i(Vforce)" \
        "print res_ohm" \
        ".endc" \
        ".end"]]]
}

# Write a deck of one unit at a gate level, with a gate sweep if asked
proc tracking::unit_deck {name title models temp vdd width gate {sweep 0}} {
    variable unit_l
    variable drop
    variable sweep_low
    variable sweep_step
    set device @m.xp.msky130_fd_pr__pfet_01v8_lvt
    set lines [concat [list "* $title"] $models [list \
        ".temp $temp" \
        "Vsource s 0 $vdd" \
        "Vgate g 0 $gate" \
        "Vdrain d 0 [expr {$vdd - $drop}]" \
        "XP d g s s sky130_fd_pr__pfet_01v8_lvt W=$width L=$unit_l nf=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let unit_ohm = $drop/i(Vdrain)" \
        "let unit_vth = abs($device\[vth\])" \
        "let unit_cgg = abs($device\[cgg\])" \
        "print unit_ohm unit_vth unit_cgg"]]
    if {$sweep} {
        lappend lines "dc Vgate $sweep_low $vdd $sweep_step" "let sweep_ohm = $drop/i(Vdrain)" "wrdata $name.sweep sweep_ohm"
    }
    return [write_deck $name [concat $lines {.endc .end}]]
}

# Run decks side by side and report each as it ends
proc tracking::run {names} {
    variable folder
    variable cores
    puts "  running [llength $names] decks, $cores at a time"
    set script {
        cd "$1" || exit 1
        cores=$2
        shift 2
        printf '%s\n' "$@" | xargs -P "$cores" -I NAME sh -c \
            'ngspice -b NAME.sp > NAME.out 2>&1; status=$?; echo $status > NAME.rc; echo "    NAME ended ($status)"'
    }
    exec sh -c $script sh $folder $cores {*}$names >@ stdout 2>@ stderr
}

# Read positive figures of a run, failing where the run failed or printed none
proc tracking::figures {output status names} {
    if {![string is integer -strict $status] || $status != 0} {
        error "ngspice ended with status \"$status\""
    }
    set found {}
    foreach name $names {
        set value [figure $output $name]
        if {$value <= 0} {
            error "figure $name is $value, not a positive number"
        }
        dict set found $name $value
    }
    return $found
}

# Read the figures of a deck that has run
proc tracking::result {name names} {
    variable folder
    set base [file join $folder $name]
    if {![file exists $base.rc] || ![file exists $base.out]} {
        error "deck $name did not run"
    }
    foreach end {out rc} {
        set channel [open $base.$end]
        set $end [string trim [read $channel]]
        close $channel
    }
    if {[catch {figures $out $rc $names} found]} {
        error "deck $name: $found (see [file tail $base].out)"
    }
    return $found
}

# Read a sweep that ngspice wrote as rows of gate level and resistance
proc tracking::read_table {path} {
    if {![file readable $path]} {
        error "no sweep at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set table {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "sweep line \"$line\" is not two numbers"
        }
        lappend table [list [expr {double([lindex $line 0])}] [expr {double([lindex $line 1])}]]
    }
    if {[llength $table] < 2} {
        error "the sweep at $path holds fewer than two rows"
    }
    return $table
}

# Interpolate a table of rising x linearly
proc tracking::interpolate {table x} {
    if {$x < [lindex $table 0 0] || $x > [lindex $table end 0]} {
        error "$x lies outside the table, [lindex $table 0 0] to [lindex $table end 0]"
    }
    set value ""
    set previous [lindex $table 0]
    foreach row [lrange $table 1 end] {
        lassign $previous x0 y0
        lassign $row x1 y1
        if {$x1 <= $x0} {
            error "the table does not rise at $x1"
        }
        if {$value eq "" && $x <= $x1} {
            set value [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $row
    }
    return $value
}

# Find the gate level at which a swept unit equals its target. The bracket
# is VSS to VDD, and below VSS only where the unit misses the target at VSS.
proc tracking::gate_level {table target vdd} {
    set function [list apply {{table target level} {
        expr {[tracking::interpolate $table $level] - $target}
    }} $table $target]
    if {[{*}$function 0.0] > 0} {
        return [injection::bisect $function [lindex $table 0 0] 0.0 linear]
    }
    return [injection::bisect $function 0.0 $vdd linear]
}

# Return the gate overdrive left at a level
proc tracking::overdrive {vdd level vth} {
    return [expr {$vdd - $level - abs($vth)}]
}

# Flag a gate level below VSS or an overdrive under the limit
proc tracking::flags {level overdrive} {
    variable overdrive_limit
    set found {}
    if {$level < 0} {
        lappend found "below VSS"
    }
    if {$overdrive < $overdrive_limit} {
        lappend found [format "overdrive under %.0f mV" [expr {$overdrive_limit * 1e3}]]
    }
    return $found
}

# Return the gate-drive energy of one switching from VDD down to the gate level
proc tracking::energy {cgg vdd level} {
    if {$cgg <= 0 || $level >= $vdd} {
        error "no gate energy for $cgg F swung from $vdd V to $level V"
    }
    return [expr {$cgg * $vdd * ($vdd - $level)}]
}

# Pick the point of the least or greatest value from a dict of points
proc tracking::pick {which values} {
    if {![dict size $values]} {
        error "no values to pick from"
    }
    set best ""
    dict for {point value} $values {
        if {![string is double -strict $value]} {
            error "value \"$value\" of $point is not a number"
        }
        if {$best eq "" || ($which eq "least" ? $value < $best : $value > $best)} {
            set best $value
            set chosen $point
        }
    }
    return [list $chosen $best]
}

proc tracking::least {values} {
    return [pick least $values]
}

proc tracking::greatest {values} {
    return [pick greatest $values]
}

# Round a width up to the 10 nm grid
proc tracking::round_width {width} {
    return [expr {ceil($width * 100 - 1e-9) / 100.0}]
}

# Print a line to the terminal and keep it for the report
proc tracking::say {{line ""}} {
    variable report
    puts $line
    lappend report $line
}

proc tracking::main {} {
    variable root
    variable folder
    variable unit_w
    variable unit_ohm
    variable resistor_w
    variable resistor_l
    variable processes
    variable temperatures
    variable supplies
    variable resistor_temperatures
    variable res_corners
    variable match_limit
    variable report

    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open [file join $root signoff injector.limits.toml]]
    set ci_corners [corners [read $channel]]
    close $channel
    file mkdir $folder
    set report {}

    # write the resistor and raw unit decks
    puts "Reference resistor and raw unit"
    set decks {}
    foreach res $res_corners {
        set section [res_section $res]
        foreach temp $resistor_temperatures {
            lappend decks [resistor_deck [deck_name res $section $temp] "high_po reference, $section at $temp C" \
                [list ".lib $library $section"] $temp]
        }
    }
    foreach corner $ci_corners {
        dict with corner {
            set models [composed $library $process $res]
            lappend decks [resistor_deck [deck_name res_ci $name] "high_po reference at $name" $models $temp]
            lappend decks [unit_deck [deck_name unit_ci $name] "pfet_01v8_lvt unit at $name" $models $temp $vdd $unit_w 0]
        }
    }
    set grid [list [list tt 27 1.2]]
    foreach process $processes {
        foreach temp $temperatures {
            foreach vdd $supplies {
                lappend grid [list $process $temp $vdd]
            }
        }
    }
    foreach entry $grid {
        lassign $entry process temp vdd
        lappend decks [unit_deck [deck_name unit {*}$entry] "pfet_01v8_lvt unit, [point {*}$entry]" \
            [list ".lib $library $process"] $temp $vdd $unit_w 0]
    }
    run $decks

    # tabulate the reference resistor
    foreach res $res_corners {
        foreach temp $resistor_temperatures {
            dict set resistor $res $temp [dict get [result [deck_name res [res_section $res] $temp] res_ohm] res_ohm]
        }
    }
    set resistor_tt [dict get $resistor typ 27]
    say "Reference resistor, res_high_po W=$resistor_w um L=$resistor_l um, plain ngspice"
    say [format "  %-12s %18s %18s %18s" "res corner" {*}[lmap temp $resistor_temperatures {format "%s C" $temp}]]
    set ratios {}
    foreach res $res_corners {
        set line [format "  %-12s" "$res ([res_section $res])"]
        foreach temp $resistor_temperatures {
            set ohm [dict get $resistor $res $temp]
            dict set reference $res $temp [expr {$ohm / $resistor_tt}]
            dict set ratios "$res $temp C" [expr {$ohm / $resistor_tt}]
            append line [format " %9.1f x%7.3f" $ohm [expr {$ohm / $resistor_tt}]]
        }
        say $line
    }
    lassign [least $ratios] low_point low
    lassign [greatest $ratios] high_point high
    say [format "  full grid: x%.3f (%s) to x%.3f (%s) of tt at 27 C" $low $low_point $high $high_point]

    # compare the CI corners with the sections
    say "  CI corners (models as signoff composes them, against the ll/tt/hh section at the same res and temperature)"
    say [format "  %-14s %6s %6s %10s %8s %10s %8s" corner res temp ohm "x tt" "section x" "differs"]
    set ratios {}
    foreach corner $ci_corners {
        dict with corner {
            set ohm [dict get [result [deck_name res_ci $name] res_ohm] res_ohm]
            set ratio [expr {$ohm / $resistor_tt}]
            dict set ci_reference $name $ratio
            dict set ratios $name $ratio
            set section_ratio [dict get $reference $res [expr {int($temp)}]]
            say [format "  %-14s %6s %6s %10.1f %8.3f %10.3f %7.2f %%" $name $res $temp $ohm $ratio $section_ratio \
                [expr {($ratio / $section_ratio - 1) * 100}]]
        }
    }
    lassign [least $ratios] low_point low
    lassign [greatest $ratios] high_point high
    say [format "  CI corners: x%.3f (%s) to x%.3f (%s)" $low $low_point $high $high_point]
    say

    # tabulate the raw unit
    set tt_unit [result [deck_name unit tt 27 1.2] {unit_ohm unit_vth unit_cgg}]
    set tt_ohm [dict get $tt_unit unit_ohm]
    say [format "Raw unit, pfet_01v8_lvt W=%s um L=0.7 um, gate at VSS, 10 mV drop, against tt at 1.2 V and 27 C (%.1f ohm)" $unit_w $tt_ohm]
    say "  injection.tcl takes tt at the tt corner's own 1.2 V and 27 C, the same point."
    say [format "  %-14s %10s %8s %8s %9s" corner ohm "x tt" "vth mV" "cgg fF"]
    set ratios {}
    foreach corner $ci_corners {
        set name [dict get $corner name]
        set figures [result [deck_name unit_ci $name] {unit_ohm unit_vth unit_cgg}]
        dict set raw_ci $name $figures
        set ratio [expr {[dict get $figures unit_ohm] / $tt_ohm}]
        dict set ratios $name $ratio
        say [format "  %-14s %10.1f %8.3f %8.1f %9.2f" $name [dict get $figures unit_ohm] $ratio \
            [expr {[dict get $figures unit_vth] * 1e3}] [expr {[dict get $figures unit_cgg] * 1e15}]]
    }
    lassign [least $ratios] low_point low
    lassign [greatest $ratios] high_point high
    say [format "  CI corners: x%.3f (%s) to x%.3f (%s)" $low $low_point $high $high_point]
    say [format "  %-16s %10s %8s" point ohm "x tt"]
    set ratios {}
    foreach entry [lrange $grid 1 end] {
        set ohm [dict get [result [deck_name unit {*}$entry] unit_ohm] unit_ohm]
        dict set raw_grid $entry $ohm
        dict set ratios [point {*}$entry] [expr {$ohm / $tt_ohm}]
        say [format "  %-16s %10.1f %8.3f" [point {*}$entry] $ohm [expr {$ohm / $tt_ohm}]]
    }
    lassign [least $ratios] low_point low
    lassign [greatest $ratios] high_point high
    say [format "  full grid: x%.3f (%s) to x%.3f (%s)" $low $low_point $high $high_point]
    say

    # size the unit for its targets
    say [format "Width for the unit to reach its target with its gate at VSS (target %.0f ohm times the reference's ratio)" $unit_ohm]
    say [format "  %-16s %10s %10s %8s" point target raw scale]
    set scales {}
    foreach corner $ci_corners {
        set name [dict get $corner name]
        set target [expr {$unit_ohm * [dict get $ci_reference $name]}]
        dict set targets $name $target
        set ohm [dict get $raw_ci $name unit_ohm]
        dict set scales $name [expr {$ohm / $target}]
        say [format "  %-16s %10.1f %10.1f %8.3f" $name $target $ohm [expr {$ohm / $target}]]
    }
    lassign [greatest $scales] ci_point ci_scale
    say [format "  CI corners need x%.3f (set by %s)" $ci_scale $ci_point]
    say "  full grid, each point with the reference at res low at its temperature, the lowest target"
    set scales {}
    foreach entry [lrange $grid 1 end] {
        set target [expr {$unit_ohm * [dict get $reference low [lindex $entry 1]]}]
        dict set grid_targets $entry $target
        set ohm [dict get $raw_grid $entry]
        dict set scales [point {*}$entry] [expr {$ohm / $target}]
        say [format "  %-16s %10.1f %10.1f %8.3f" [point {*}$entry] $target $ohm [expr {$ohm / $target}]]
    }
    lassign [greatest $scales] grid_point grid_scale
    say [format "  full grid needs x%.3f (set by %s, res low)" $grid_scale $grid_point]
    set width [round_width [expr {$unit_w * max($ci_scale, $grid_scale)}]]

    # check the upsized unit at VSS, and sweep its gate at the CI corners
    for {set attempt 1} {1} {incr attempt} {
        say [format "  upsized unit: W=%.2f um (x%.3f)" $width [expr {$width / $unit_w}]]
        puts "Upsized unit at VSS, with the gate swept at the CI corners"
        set decks {}
        foreach corner $ci_corners {
            dict with corner {
                lappend decks [unit_deck [deck_name up_ci $name] "upsized unit at $name" [composed $library $process $res] \
                    $temp $vdd $width 0 1]
            }
        }
        foreach entry [lrange $grid 1 end] {
            lassign $entry process temp vdd
            lappend decks [unit_deck [deck_name up {*}$entry] "upsized unit, [point {*}$entry]" \
                [list ".lib $library $process"] $temp $vdd $width 0]
        }
        run $decks
        set misses {}
        foreach corner $ci_corners {
            set name [dict get $corner name]
            set ohm [dict get [result [deck_name up_ci $name] unit_ohm] unit_ohm]
            dict set misses $name [expr {$ohm / [dict get $targets $name]}]
        }
        foreach entry [lrange $grid 1 end] {
            set ohm [dict get [result [deck_name up {*}$entry] unit_ohm] unit_ohm]
            dict set up_grid $entry $ohm
            dict set misses [point {*}$entry] [expr {$ohm / [dict get $grid_targets $entry]}]
        }
        lassign [greatest $misses] worst_point worst
        say [format "  at VSS the upsized unit is at most x%.4f of its target (%s)" $worst $worst_point]
        if {$worst <= 1} {
            break
        }
        if {$attempt == 3} {
            error "the upsized unit still misses its target at $worst_point after three widths"
        }
        set width [round_width [expr {$width * $worst}]]
    }

    # Estimate the exact width at the setting point from a power law through
    # its two runs, because the on-resistance falls faster than 1/W here.
    foreach entry [lrange $grid 1 end] {
        if {[point {*}$entry] eq $grid_point} {
            set raw [dict get $raw_grid $entry]
            set exponent [expr {log($raw / [dict get $up_grid $entry]) / log($width / $unit_w)}]
            set exact [expr {$unit_w * pow($raw / [dict get $grid_targets $entry], 1.0 / $exponent)}]
            say [format "  R goes as W to the power -%.3f at %s, so %.2f um would meet its target exactly" $exponent $grid_point $exact]
        }
    }
    say

    # find the gate levels and confirm them with a run at each
    set decks {}
    foreach corner $ci_corners {
        dict with corner {
            set table [read_table [file join $folder [deck_name up_ci $name].sweep]]
            set level [gate_level $table [dict get $targets $name] $vdd]
            dict set levels $name $level
            lappend decks [unit_deck [deck_name level_ci $name] "upsized unit at its gate level at $name" \
                [composed $library $process $res] $temp $vdd $width [format %.6f $level]]
        }
    }
    puts "Upsized unit at its gate level"
    run $decks
    say [format "Gate-low level of the upsized unit (W=%.2f um) at its target, by bisection on a 1 mV gate sweep, confirmed by a run at the level" $width]
    say [format "  %-14s %10s %10s %9s %8s %10s  %s" corner target ohm "level mV" "vth mV" "overdrive" flags]
    set flagged 0
    foreach corner $ci_corners {
        dict with corner {
            set level [dict get $levels $name]
            set figures [result [deck_name level_ci $name] {unit_ohm unit_vth unit_cgg}]
            set ohm [dict get $figures unit_ohm]
            set target [dict get $targets $name]
            if {abs($ohm / $target - 1) > $match_limit} {
                error [format "at %s the run at the level gives %.1f ohm against the target %.1f ohm" $name $ohm $target]
            }
            set drive [overdrive $vdd $level [dict get $figures unit_vth]]
            set found [flags $level $drive]
            if {[llength $found]} {
                incr flagged
            }
            dict set upsized $name [dict merge $figures [dict create level $level]]
            say [format "  %-14s %10.1f %10.1f %9.1f %8.1f %7.1f mV  %s" $name $target $ohm [expr {$level * 1e3}] \
                [expr {[dict get $figures unit_vth] * 1e3}] [expr {$drive * 1e3}] [expr {[llength $found] ? [join $found ", "] : "none"}]]
        }
    }
    say "  overdrive is VDD minus the level minus |vth|, vth as the model prints it at that bias"
    say

    # compare the gate-drive energy
    say "Gate-drive energy of one switching, C_gate VDD (VDD - gate level), cgg from the model at the on bias"
    say [format "  %-14s %12s %12s %12s %12s %8s" corner "present fF" "present fJ" "upsized fF" "upsized fJ" ratio]
    set ratios {}
    foreach corner $ci_corners {
        dict with corner {
            set present_cgg [dict get $raw_ci $name unit_cgg]
            set present [energy $present_cgg $vdd 0.0]
            set cgg [dict get $upsized $name unit_cgg]
            set energy [energy $cgg $vdd [dict get $upsized $name level]]
            dict set ratios $name [expr {$energy / $present}]
            say [format "  %-14s %12.2f %12.2f %12.2f %12.2f %8.3f" $name [expr {$present_cgg * 1e15}] [expr {$present * 1e15}] \
                [expr {$cgg * 1e15}] [expr {$energy * 1e15}] [expr {$energy / $present}]]
        }
    }
    lassign [least $ratios] low_point low
    lassign [greatest $ratios] high_point high
    say [format "  ratio x%.3f (%s) to x%.3f (%s)" $low $low_point $high $high_point]

    # write the report only once every run has given its figures
    set channel [open [file join $root build analysis tracking.txt] w]
    puts $channel [join $report \n]
    close $channel
    puts "wrote build/analysis/tracking.txt"
    if {$flagged} {
        puts "$flagged CI corners are flagged"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    tracking::main
}
