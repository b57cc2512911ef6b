# Energy-injection hand analysis

namespace eval injection {
    variable pi [expr {acos(-1)}]

    # crystal parameters that every calculation needs, with their units
    variable required {name {} frequency Hz lm H cp F ctot F}
}

# Check a crystal's parameters and return them with the motional capacitance
# from the series resonance. A missing or non-numeric parameter fails.
proc injection::crystal {parameters} {
    variable required
    variable pi
    foreach {key unit} $required {
        if {![dict exists $parameters $key]} {
            error "crystal parameter $key is missing"
        }
        set value [dict get $parameters $key]
        if {$key ne "name" && (![string is double -strict $value] || $value <= 0)} {
            error "crystal parameter $key is \"$value\", not a positive number of $unit"
        }
    }
    set omega [expr {2 * $pi * [dict get $parameters frequency]}]
    dict set parameters omega $omega
    dict set parameters cm [expr {1.0 / ($omega * $omega * [dict get $parameters lm])}]
    dict set parameters period [expr {1.0 / [dict get $parameters frequency]}]
    return $parameters
}

# Motional current amplitude after the single kick of height vdd
proc injection::kick_current {crystal vdd} {
    return [expr {$vdd * sqrt([dict get $crystal cm] / [dict get $crystal lm])}]
}

# Ideal motional current after t of square-wave drive: A t / (2 Lm), A = 4 vdd / pi
proc injection::ideal_current {crystal vdd t} {
    variable pi
    return [expr {4 * $vdd / $pi * $t / (2 * [dict get $crystal lm])}]
}

# The same with the loss of Rm: (A / Rm) (1 - exp(-Rm t / (2 Lm)))
proc injection::lossy_current {crystal vdd t rm} {
    variable pi
    set lm [dict get $crystal lm]
    return [expr {4 * $vdd / $pi / $rm * (1 - exp(-$rm * $t / (2 * $lm)))}]
}

# Phase of the switch current against the motional current: as printed in
# equation (3), atan(1 / (w R C)), or the lag of the RC filter, atan(w R C)
proc injection::phase {form x} {
    switch -- $form {
        printed {return [expr {atan(1.0 / $x)}]}
        physical {return [expr {atan($x)}]}
    }
    error "phase form \"$form\" is neither printed nor physical"
}

# Switch current of equation (4) at time t after a switch edge, for a
# charging step of height step (vdd on the kick, as equation (5) prints it)
proc injection::switch_current {crystal form r im step t} {
    set c [dict get $crystal ctot]
    set omega [dict get $crystal omega]
    set x [expr {$omega * $r * $c}]
    set gain [expr {1.0 / sqrt(1 + $x * $x)}]
    set phi [phase $form $x]
    return [expr {$gain * $im * sin($omega * $t - $phi) + $step / $r * exp(-$t / ($r * $c))}]
}

# Left side of equation (5): the switch current at 3T/4 minus the loop delay,
# negative below Rmax. As printed, the sinusoid is taken at 3T/4 with the
# printed phase while the charging term is taken at 3T/4 minus the delay. The
# physical form takes both at 3T/4 minus the delay, with the RC lag.
proc injection::equation5 {crystal form im step delay r} {
    variable pi
    set c [dict get $crystal ctot]
    set omega [dict get $crystal omega]
    set x [expr {$omega * $r * $c}]
    set gain [expr {1.0 / sqrt(1 + $x * $x)}]
    set phi [phase $form $x]
    set late [expr {0.75 * [dict get $crystal period] - $delay}]
    set angle [expr {$form eq "printed" ? 1.5 * $pi : $omega * $late}]
    return [expr {$gain * $im * sin($angle - $phi) + $step / $r * exp(-$late / ($r * $c))}]
}

# Find where a function changes sign between two ends, by bisection on a log
# scale for a resistance or on a linear one for a voltage
proc injection::bisect {function low high {scale log}} {
    if {$scale ni {log linear}} {
        error "bisection scale \"$scale\" is neither log nor linear"
    }
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low == 0} {
        return $low
    }
    if {$f_high == 0} {
        return $high
    }
    if {$f_low * $f_high > 0} {
        error "no sign change between $low and $high"
    }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {$scale eq "log" ? sqrt($low * $high) : 0.5 * ($low + $high)}]
        set f_middle [{*}$function $middle]
        if {$f_middle == 0} {
            return $middle
        }
        if {$f_middle * $f_low < 0} {
            set high $middle
        } else {
            set low $middle
            set f_low $f_middle
        }
        if {$scale eq "log" ? $high / $low - 1 < 1e-9 : $high - $low < 1e-6} {
            break
        }
    }
    return [expr {$scale eq "log" ? sqrt($low * $high) : 0.5 * ($low + $high)}]
}

# Largest switch resistance that equation (5) allows
proc injection::rmax {crystal form im step delay} {
    return [bisect [list injection::equation5 $crystal $form $im $step $delay] 1.0 1e6]
}

# Offset that equation (6) allows: R times the switch current at T/4
proc injection::allowed_offset {crystal form r im step} {
    set quarter [expr {0.25 * [dict get $crystal period]}]
    return [expr {$r * [switch_current $crystal $form $r $im $step $quarter]}]
}

# Smallest switch resistance at which equation (6) allows an offset
proc injection::rmin {crystal form im step offset} {
    set function [list apply {{crystal form im step offset r} {
        expr {[injection::allowed_offset $crystal $form $r $im $step] - $offset}
    }} $crystal $form $im $step $offset]
    return [bisect $function 1.0 1e6]
}

# Loop phase: the RC lag of the sense switch plus the loop delay
proc injection::loop_phase {crystal r delay} {
    set omega [dict get $crystal omega]
    return [expr {atan($omega * $r * [dict get $crystal ctot]) + $omega * $delay}]
}

# Period pull of a loop phase at time t: tan(theta) / (w t)
proc injection::period_pull {crystal theta t} {
    return [expr {tan($theta) / ([dict get $crystal omega] * $t)}]
}

# Largest loop phase at which the period pull at t stays within a fraction
proc injection::phase_limit {crystal pull t} {
    return [expr {atan($pull * [dict get $crystal omega] * $t)}]
}

# Least and greatest of a list of values
proc injection::extremes {values} {
    if {![llength $values]} {
        error "no values to take extremes of"
    }
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    return [list $least $greatest]
}

# Motional current after n decisions of square-wave drive at loop phase theta
proc injection::grown_current {crystal vdd im theta decisions} {
    variable pi
    set t [expr {$decisions * 0.5 * [dict get $crystal period]}]
    return [expr {$im + 4 * $vdd / $pi * cos($theta) * $t / (2 * [dict get $crystal lm])}]
}

# Ripple across the sense switch from the supply network. A charge is drawn at
# every switch edge (every half period) as a pulse of time constant load_tau,
# the supply loop has bond wires of inductance l and resistance r, and the
# decoupling is a capacitor cd in series with rd. The crystal node follows the
# internal supply through the sense switch's RC, and the ripple is the
# difference. Integrates over a number of edges and returns the largest
# ripple in the window before the last decision, in volts.
proc injection::ripple {crystal charge load_tau rsw l r cd rd edges window steps_per_half} {
    set half [expr {0.5 * [dict get $crystal period]}]
    set ctot [dict get $crystal ctot]
    set tau [expr {$rsw * $ctot}]
    set dt [expr {$half / $steps_per_half}]
    set current 0.0
    set vc 0.0
    set vx 0.0
    set worst 0.0
    for {set edge 0} {$edge < $edges} {incr edge} {
        for {set step 0} {$step < $steps_per_half} {incr step} {
            set t [expr {$step * $dt}]
            set load [expr {$charge / $load_tau * exp(-$t / $load_tau)}]

            # supply loop: the inductor current feeds the decoupling and the load
            set capacitor_current [expr {$current - $load}]
            set v [expr {$vc + $rd * $capacitor_current}]
            set current [expr {$current + $dt * (-$v - $r * $current) / $l}]
            set vc [expr {$vc + $dt * $capacitor_current / $cd}]

            # crystal node follows the internal supply through the sense switch
            set vx [expr {$vx + $dt * ($v - $vx) / $tau}]
            if {$edge == $edges - 1 && $t >= $half - $window} {
                set worst [expr {max($worst, abs($v - $vx))}]
            }
        }
    }
    return $worst
}

# Time of the switch current's zero crossing after T/2, and the voltage across
# the switch a given time later: the overdrive that the comparator has by then
proc injection::overdrive {crystal r im step later} {
    set period [dict get $crystal period]
    set steps 20000
    set previous [switch_current $crystal physical $r $im $step [expr {0.5 * $period}]]
    for {set k 1} {$k <= $steps} {incr k} {
        set t [expr {0.5 * $period + 0.5 * $period * $k / $steps}]
        set value [switch_current $crystal physical $r $im $step $t]
        if {$previous > 0 && $value <= 0} {
            set after [switch_current $crystal physical $r $im $step [expr {$t + $later}]]
            return [list $t [expr {-$r * $after}]]
        }
        set previous $value
    }
    error "the switch current does not cross zero in the second half period at $r ohm"
}
