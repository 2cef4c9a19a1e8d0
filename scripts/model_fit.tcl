# Model parameter fits

namespace eval model {}

# Gain and output resistance from the settled output at two loads
# The model's line is VOUT = GAIN x 2VDD - IOUT x ROUT.
proc model::fit_line {load1 vout1 load2 vout2 vdd} {
    if {$load1 == $load2} { error "both runs have the load $load1" }
    if {$vdd <= 0} { error "the supply $vdd is not positive" }
    set rout [expr {($vout1 - $vout2) / double($load2 - $load1)}]
    if {$rout <= 0} { error "the output rises with the load, so the output resistance $rout is not positive" }
    set gain [expr {($vout1 + $load1 * $rout) / (2.0 * $vdd)}]
    return [dict create gain $gain rout $rout]
}

# Model VOUT on the fitted line at another supply and load
proc model::line_vout {line vdd load} {
    return [expr {[dict get $line gain] * 2.0 * $vdd - $load * [dict get $line rout]}]
}

# Ripple at no load and its slope with the load, in volts and volts per ampere
proc model::fit_ripple {load1 ripple1 load2 ripple2} {
    if {$load1 == $load2} { error "both runs have the load $load1" }
    if {$ripple1 < 0 || $ripple2 < 0} { error "a ripple is negative" }
    set slope [expr {($ripple2 - $ripple1) / double($load2 - $load1)}]
    set zero [expr {$ripple1 - $slope * $load1}]
    return [dict create zero $zero slope $slope]
}

# Share of the error that each stroke leaves, from the means of successive half-periods
# The fit takes the half-periods from the first until the error falls inside the band (a share of
# the final level), and fits a straight line to the logarithm of the error.
proc model::ramp_factor {means final band} {
    set limit [expr {abs($band * $final)}]
    set first [expr {$final - [lindex $means 0]}]
    set points {}
    foreach mean $means {
        set error [expr {$final - $mean}]
        if {abs($error) <= $limit} break
        if {$error * $first <= 0} { error "the ramp overshoots its final level at $mean" }
        lappend points [expr {log(abs($error))}]
    }
    if {[llength $points] == [llength $means]} { error "the ramp does not reach the band of $limit within its half-periods" }
    if {[llength $points] < 3} { error "only [llength $points] half-periods before the band, too few to fit" }

    # Fit the least-squares line through the logarithms
    set count [llength $points]
    set sum_k 0.0
    set sum_y 0.0
    set index 0
    foreach y $points {
        set sum_k [expr {$sum_k + $index}]
        set sum_y [expr {$sum_y + $y}]
        incr index
    }
    set mean_k [expr {$sum_k / $count}]
    set mean_y [expr {$sum_y / $count}]
    set cross 0.0
    set square 0.0
    set index 0
    foreach y $points {
        set cross [expr {$cross + ($index - $mean_k) * ($y - $mean_y)}]
        set square [expr {$square + ($index - $mean_k) ** 2}]
        incr index
    }
    set factor [expr {exp($cross / $square)}]
    if {$factor <= 0 || $factor >= 1} { error "the ramp factor $factor does not lie between 0 and 1" }
    return $factor
}

# Largest rise of one stroke and the ramp factor of the tail, from the half-period means of a wake
# Far from the settled level each stroke gives up all the charge it can, so the mean climbs by a
# fixed step. The tail starts at the first step below 80 % of the largest.
proc model::ramp_fit {means final band} {
    if {[llength $means] < 4} { error "only [llength $means] half-periods, too few to fit" }
    set steps {}
    foreach previous [lrange $means 0 end-1] next [lrange $means 1 end] {
        lappend steps [expr {$next - $previous}]
    }
    set largest [tcl::mathfunc::max {*}$steps]
    if {$largest <= 0} { error "the ramp never rises" }
    set start [lsearch -exact $steps $largest]
    set tail ""
    for {set index $start} {$index < [llength $steps]} {incr index} {
        if {[lindex $steps $index] < 0.8 * $largest} {
            set tail $index
            break
        }
    }
    if {$tail eq ""} { error "the ramp keeps its largest step to the end" }
    set factor [ramp_factor [lrange $means $tail end] $final $band]
    return [dict create step $largest factor $factor]
}

# Charge of one stroke that gives a rise of one step at a load
proc model::stroke_charge {step load cout half_period} {
    if {$cout <= 0 || $half_period <= 0} { error "the capacitance and the half-period must be positive" }
    return [expr {$cout * $step + $load * $half_period}]
}

# Resistance of the hold switch from VOUT held under a load
proc model::fit_hold {vdd held load} {
    if {$load <= 0} { error "the load $load is not positive" }
    set resistance [expr {($vdd - $held) / double($load)}]
    if {$resistance <= 0} { error "the held output $held is not below the supply $vdd" }
    return $resistance
}
