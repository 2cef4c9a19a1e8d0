#!/usr/bin/env tclsh
# Worst junction and rating margin
#
# Usage: tclsh scripts/junctions.tcl CHECKS.tsv PROBES.txt

namespace eval junctions {
    # The sequencer's cells come from the kit's library and its routed netlist.
    variable foreign {xdut.xseq}
}

# Read "probeN = value" lines, with WINDOW_probeN and WINDOW_open_us, into a dict
proc junctions::read_probes {path} {
    if {![file exists $path]} { error "no probe values in $path" }
    set handle [open $path]
    set values [dict create]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^((?:[a-z]\w*_)?probe\d+|[a-z]\w*_open_us)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
            close $handle
            error "$path: can't read the line '$line'"
        }
        dict set values $name $value
    }
    close $handle
    if {![dict size $values]} { error "$path holds no probe values" }
    return $values
}

# Read the table of checks
proc junctions::read_checks {path} {
    if {![file exists $path]} { error "no table of checks in $path" }
    set handle [open $path]
    set checks {}
    foreach line [split [read $handle] "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line "\t"]
        if {[lindex $fields 0] eq "window"} {
            if {[llength $fields] != 2 || ![regexp {^[a-z]\w*$} [lindex $fields 1]]} {
                close $handle
                error "$path: can't read the line '$line'"
            }
            continue
        }
        lassign $fields name kind limit ids
        if {[llength $fields] != 4 || ![string is double -strict $limit] || $ids eq ""} {
            close $handle
            error "$path: can't read the line '$line'"
        }
        lappend checks [list $name $kind $limit [split $ids ,]]
    }
    close $handle
    if {![llength $checks]} { error "$path holds no checks" }
    return $checks
}

# Windows that the table declares, in their order
proc junctions::read_windows {path} {
    if {![file exists $path]} { error "no table of checks in $path" }
    set handle [open $path]
    set windows {}
    foreach line [split [read $handle] "\n"] {
        set fields [split $line "\t"]
        if {[lindex $fields 0] eq "window" && [llength $fields] == 2} {
            lappend windows [lindex $fields 1]
        }
    }
    close $handle
    return $windows
}

# Worst pFET forward voltage under one extra window: {peak name open_us}
proc junctions::evaluate_window {checks values window} {
    if {![dict exists $values ${window}_open_us]} { error "no open time of the $window window" }
    set open [dict get $values ${window}_open_us]
    if {$open <= 0} { error "the $window window never opens" }
    set forward -1e9
    set forward_name ""
    foreach check $checks {
        lassign $check name kind limit ids
        if {$kind ne "pforward"} continue
        foreach id $ids {
            if {![dict exists $values ${window}_$id]} { error "no $window value for $id of $name" }
            set value [dict get $values ${window}_$id]
            if {$forward_name eq "" || $value > $forward} {
                set forward $value
                set forward_name $name
            }
        }
    }
    if {$forward_name eq ""} { error "no pFET junction among the checks" }
    return [list $forward $forward_name $open]
}

# Window values in the probe file that the table does not declare
proc junctions::stray_windows {values windows} {
    set stray {}
    foreach name [dict keys $values] {
        if {[regexp {^([a-z]\w*)_(?:probe\d+|open_us)$} $name -> window]
                && $window ni $windows && $window ni $stray} {
            lappend stray $window
        }
    }
    return $stray
}

# Peak of one check over its probes
proc junctions::peak {name ids values} {
    set peak -1e9
    foreach id $ids {
        if {![dict exists $values $id]} { error "no value for $id of $name" }
        set peak [expr {max($peak, [dict get $values $id])}]
    }
    return $peak
}

# Worst pFET forward voltage and least rating margin
proc junctions::evaluate {checks values} {
    set forward -1e9
    set forward_name ""
    set margin 1e9
    set margin_name ""
    foreach check $checks {
        lassign $check name kind limit ids
        set peak [peak $name $ids $values]
        if {$kind eq "pforward" && $peak > $forward} {
            set forward $peak
            set forward_name $name
        }
        if {$limit - $peak < $margin} {
            set margin [expr {$limit - $peak}]
            set margin_name "$name ($kind)"
        }
    }
    if {$forward_name eq ""} { error "no pFET junction among the checks" }
    return [list $forward $forward_name $margin $margin_name]
}

# Tell whether a check's device is the project's own, not a kit cell of the sequencer
proc junctions::own_device {name} {
    if {![regexp {^([a-z][\w.]*):\w+$} $name -> device]} { error "can't tell the device of the check '$name'" }
    foreach foreign $junctions::foreign {
        if {$device eq $foreign || [string match $foreign.* $device]} { return 0 }
    }
    return 1
}

# Least rating margin over the project's own devices: {margin name}
proc junctions::evaluate_own {checks values} {
    set margin 1e9
    set margin_name ""
    foreach check $checks {
        lassign $check name kind limit ids
        if {![own_device $name]} continue
        set peak [peak $name $ids $values]
        if {$margin_name eq "" || $limit - $peak < $margin} {
            set margin [expr {$limit - $peak}]
            set margin_name "$name ($kind)"
        }
    }
    if {$margin_name eq ""} { error "no device of the project's own among the checks" }
    return [list $margin $margin_name]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/junctions.tcl CHECKS.tsv PROBES.txt"
        exit 2
    }
    if {[catch {
        lassign $argv table probes
        set checks [junctions::read_checks $table]
        set windows [junctions::read_windows $table]
        set values [junctions::read_probes $probes]
        lassign [junctions::evaluate $checks $values] forward forward_name margin margin_name
        lassign [junctions::evaluate_own $checks $values] own_margin own_name

        # Evaluate every extra window before printing anything
        set stray [junctions::stray_windows $values $windows]
        if {[llength $stray]} { error "$probes holds the windows [join $stray {, }], which $table does not declare" }
        set results {}
        foreach window $windows {
            lappend results $window [junctions::evaluate_window $checks $values $window]
        }

        puts "worst forward junction: $forward_name"
        puts "least rating margin: $margin_name"
        puts "least own rating margin: $own_name"
        puts [format "forward_v = %.4f" $forward]
        puts [format "rating_margin_v = %.4f" $margin]
        puts [format "own_rating_margin_v = %.4f" $own_margin]
        foreach {window result} $results {
            lassign $result peak name open
            puts "worst $window forward junction: $name"
            puts [format "%s window open for %.3f us" $window $open]
            puts [format "%s_forward_v = %.4f" $window $peak]
        }
    } message]} {
        puts stderr "junctions: $message"
        exit 1
    }
}
