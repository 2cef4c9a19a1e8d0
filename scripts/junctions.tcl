#!/usr/bin/env tclsh
# Worst junction and rating margin
#
# Usage: tclsh scripts/junctions.tcl CHECKS.tsv PROBES.txt

namespace eval junctions {}

# Read "probeN = value" lines into a dict
proc junctions::read_probes {path} {
    if {![file exists $path]} { error "no probe values in $path" }
    set handle [open $path]
    set values [dict create]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(probe\d+)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)$} $line -> name value]} {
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

# Worst pFET forward voltage and least rating margin
proc junctions::evaluate {checks values} {
    set forward -1e9
    set forward_name ""
    set margin 1e9
    set margin_name ""
    foreach check $checks {
        lassign $check name kind limit ids
        set peak -1e9
        foreach id $ids {
            if {![dict exists $values $id]} { error "no value for $id of $name" }
            set peak [expr {max($peak, [dict get $values $id])}]
        }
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/junctions.tcl CHECKS.tsv PROBES.txt"
        exit 2
    }
    if {[catch {
        lassign $argv table probes
        lassign [junctions::evaluate [junctions::read_checks $table] [junctions::read_probes $probes]] \
            forward forward_name margin margin_name
        puts "worst forward junction: $forward_name"
        puts "least rating margin: $margin_name"
        puts [format "forward_v = %.4f" $forward]
        puts [format "rating_margin_v = %.4f" $margin]
    } message]} {
        puts stderr "junctions: $message"
        exit 1
    }
}
