# Model bench measures

namespace eval model {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Read rows of numbers, time first, with exactly the given count of columns
proc model::read_samples {path columns} {
    variable number
    if {![file exists $path]} { error "no samples in $path" }
    set handle [open $path]
    set rows {}
    set last ""
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set good [expr {[llength $fields] == $columns}]
        foreach field $fields {
            if {![regexp $number $field]} { set good 0 }
        }
        if {!$good} {
            close $handle
            error "$path: can't read the line '$line'"
        }
        set time [lindex $fields 0]
        if {$last ne "" && $time < $last} {
            close $handle
            error "$path: time runs backwards at $time"
        }
        set last $time
        lappend rows $fields
    }
    close $handle
    if {[llength $rows] < 2} { error "$path holds fewer than two samples" }
    return $rows
}

# Value of one column at a time, by straight interpolation
proc model::value_at {rows column time} {
    set previous ""
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $time} {
            if {$previous eq "" || $t == $time} { return [lindex $row $column] }
            lassign [list [lindex $previous 0] [lindex $previous $column]] t0 v0
            set v1 [lindex $row $column]
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    error "no sample at $time"
}

# Check that the samples cover a window
proc model::covers {rows from to} {
    if {$to <= $from} { error "empty window from $from to $to" }
    if {[lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "the samples do not cover $from to $to"
    }
}

# Pieces of a record inside a window, each {t0 v0 t1 v1} and clipped to it
# A step, two rows at one time, has no length and drops out, so a window that starts on a step
# sees the value after it.
proc model::pieces {rows column from to} {
    covers $rows $from $to
    set pieces {}
    set previous ""
    foreach row $rows {
        set t1 [lindex $row 0]
        if {$previous ne ""} {
            set t0 [lindex $previous 0]
            if {$t0 >= $to} break
            if {$t1 > $from && $t1 > $t0} {
                set v0 [lindex $previous $column]
                set v1 [lindex $row $column]
                set start [expr {max($t0, $from)}]
                set stop [expr {min($t1, $to)}]
                set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
                lappend pieces [list $start [expr {$v0 + $slope * ($start - $t0)}] $stop [expr {$v0 + $slope * ($stop - $t0)}]]
            }
        }
        set previous $row
    }
    return $pieces
}

# Time average of one column over a window
proc model::mean {rows column from to} {
    set area 0.0
    foreach piece [pieces $rows $column $from $to] {
        lassign $piece t0 v0 t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Peak-to-peak swing of one column over a window
proc model::peak_to_peak {rows column from to} {
    set low ""
    foreach piece [pieces $rows $column $from $to] {
        lassign $piece t0 v0 t1 v1
        if {$low eq ""} { set low $v0; set high $v0 }
        set low [expr {min($low, $v0, $v1)}]
        set high [expr {max($high, $v0, $v1)}]
    }
    return [expr {$high - $low}]
}

# Means over consecutive windows of one length from a start
proc model::window_means {rows column start length count} {
    set means {}
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$start + $index * $length}]
        lappend means [mean $rows $column $from [expr {$from + $length}]]
    }
    return $means
}

# Time of the last crossing of a level, in either direction
proc model::last_crossing {rows column level} {
    set found ""
    set previous ""
    foreach row $rows {
        if {$previous ne ""} {
            set v0 [expr {[lindex $previous $column] - $level}]
            set v1 [expr {[lindex $row $column] - $level}]
            if {($v0 < 0 && $v1 >= 0) || ($v0 > 0 && $v1 <= 0)} {
                set t0 [lindex $previous 0]
                set t1 [lindex $row 0]
                set found [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
            }
        }
        set previous $row
    }
    if {$found eq ""} { error "never crosses $level" }
    return $found
}

# Settling time: the last crossing of a band below the final level, counted from a start
proc model::settle_time {rows column final fraction start} {
    set level [expr {(1.0 - $fraction) * $final}]
    set time [last_crossing $rows $column $level]
    if {$time < $start} { error "settled at $time, before the start at $start" }
    return [expr {$time - $start}]
}

# Time of the first crossing of a level in one direction, at or after a time
proc model::first_edge {rows column level direction after} {
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] >= $after} {
            set v0 [expr {[lindex $previous $column] - $level}]
            set v1 [expr {[lindex $row $column] - $level}]
            if {($direction eq "rise" && $v0 < 0 && $v1 >= 0) || ($direction eq "fall" && $v0 > 0 && $v1 <= 0)} {
                set t0 [lindex $previous 0]
                set t1 [lindex $row 0]
                return [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
            }
        }
        set previous $row
    }
    error "no $direction through $level"
}

# Rising and falling trips: the input where the output first rises through a level, and where it next falls
proc model::trip_points {rows input output level} {
    set rise [first_edge $rows $output $level rise [lindex $rows 0 0]]
    set fall [first_edge $rows $output $level fall $rise]
    return [list [value_at $rows $input $rise] [value_at $rows $input $fall]]
}
