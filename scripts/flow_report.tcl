#!/usr/bin/env tclsh
# Flow figures of the routed sequencer
#
# Usage: tclsh scripts/flow_report.tcl FLOW_DIR

namespace eval flow_report {
    variable stage sky130hd/sequencer/base
    variable corners {slow fast}
    variable number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    variable supply_v 1.80
}

proc flow_report::read_text {path what} {
    if {![file isfile $path]} { error "no $what in $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Lines of one titled section of the final report, up to the next rule of equals signs
proc flow_report::section {text title} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines $title]
    if {$start < 0} { error "no section '$title'" }
    set body {}
    set first [expr {$start + 1}]
    if {[string match "-----*" [lindex $lines $first]]} { incr first }
    foreach line [lrange $lines $first end] {
        if {[string match "=====*" $line]} break
        lappend body $line
    }
    return $body
}

# Worst slack of a report_checks section, with the corner of its path
proc flow_report::worst_slack {text title} {
    variable corners
    variable number
    set worst {}
    set corner {}
    set paths 0
    foreach line [section $text $title] {
        if {[regexp {^Corner:\s*(\S*)\s*$} $line -> name]} {
            if {$name ni $corners} { error "$title: path at corner '$name', not one of $corners" }
            set corner $name
            continue
        }
        if {![string match "*slack*" $line]} continue
        if {![regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $line -> slack verdict]} {
            error "$title: can't read the line '[string trim $line]'"
        }
        if {$corner eq ""} { error "$title: slack $slack without a corner" }
        if {($verdict eq "VIOLATED") != ($slack < 0)} {
            error "$title: slack $slack marked $verdict"
        }
        if {$worst eq "" || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
        set corner {}
        incr paths
    }
    if {!$paths} { error "$title: no path" }
    return $worst
}

# Setup and hold slack of the final report, checked against its own worst slack line
proc flow_report::read_slack {path} {
    variable corners
    variable number
    set text [read_text $path "final report"]
    set setup [worst_slack $text "finish report_checks -path_delay max"]
    set hold [worst_slack $text "finish report_checks -path_delay min"]

    # Compare the worst setup path with the report's own figure
    set line [lsearch -inline -regexp [section $text "finish report_worst_slack"] {\S}]
    if {![regexp "^worst slack max ($number)\$" [string trim $line] -> figure]} {
        error "finish report_worst_slack: can't read the line '[string trim $line]'"
    }
    if {abs($figure - [lindex $setup 0]) > 0.005} {
        error "worst slack max $figure differs from the worst setup path, [lindex $setup 0]"
    }

    # Check that the session had both corners loaded
    set loaded {}
    foreach line [section $text "finish report_power"] {
        if {[regexp {^Corner:\s*(\S+)\s*$} $line -> name]} { lappend loaded $name }
    }
    foreach name $corners {
        if {$name ni $loaded} { error "the final report has no corner $name" }
    }
    return [list $setup $hold]
}

# The 5 % derates, early and late, of the constraints that the final report read
proc flow_report::check_derate {path} {
    set text [read_text $path "constraints"]
    foreach {kind factor} {early 0.95 late 1.05} {
        set found 0
        foreach line [split $text "\n"] {
            if {[regexp "^set_timing_derate\\s+-$kind\\s+(\\S+)\\s*\$" $line -> value]} {
                if {![string is double -strict $value] || abs($value - $factor) > 1e-6} {
                    error "$path: $kind derate $value, not $factor"
                }
                set found 1
            }
        }
        if {!$found} { error "$path: no $kind derate" }
    }
}

# Violations left by the detailed router, from its log and its DRC report
proc flow_report::read_route {log_path drc_path} {
    set count {}
    set complete 0
    foreach line [split [read_text $log_path "route log"] "\n"] {
        if {[regexp {DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $line -> value]} {
            set count $value
            set complete 0
        } elseif {[string match "*DRT-0199*" $line]} {
            error "$log_path: can't read the line '[string trim $line]'"
        } elseif {[string match "*DRT-0198*Complete detail routing*" $line]} {
            set complete 1
        }
    }
    if {$count eq ""} { error "$log_path: no violation count" }
    if {!$complete} { error "$log_path: detailed routing did not complete" }

    # Count the report's entries
    set entries 0
    set inside 0
    foreach line [split [read_text $drc_path "DRC report"] "\n"] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type:\s*\S} $line]} {
            incr entries
            set inside 1
        } elseif {$inside && [regexp {^\s+\S} $line]} {
            continue
        } else {
            error "$drc_path: can't read the line '[string trim $line]'"
        }
    }
    if {$entries != $count} {
        error "$drc_path holds $entries violations, the log $count"
    }
    return $count
}

# Typical power of the block and of the cells on its port nets
proc flow_report::read_power {path} {
    variable number
    set lines [split [read_text $path "power report"] "\n"]
    set marker [lsearch -exact $lines "power: tt_025C_1v80, 20 MHz, run window"]
    if {$marker < 0} { error "$path: no typical power report" }

    # Every pin must carry the activity of the run window
    set annotated {}
    set unannotated {}
    foreach line [lrange $lines 0 $marker] {
        regexp {^vcd\s+(\d+)\s*$} $line -> annotated
        regexp {^unannotated\s+(\d+)\s*$} $line -> unannotated
    }
    if {$annotated eq "" || $unannotated eq ""} { error "$path: no activity annotation" }
    if {$annotated == 0 || $unannotated != 0} {
        error "$path: $unannotated pins without activity, $annotated from the run window"
    }

    # Read the block's total
    set total {}
    set ports [lsearch -exact $lines "power: cells on port nets"]
    if {$ports < 0} { error "$path: no report of the cells on port nets" }
    foreach line [lrange $lines $marker $ports] {
        if {![string match "Total*" $line]} continue
        if {![regexp "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\\s*\$" $line -> internal switching leakage total]} {
            error "$path: can't read the line '[string trim $line]'"
        }
    }
    if {$total eq ""} { error "$path: no total power" }

    # Sum the cells on port nets
    set port_total 0.0
    set cells 0
    foreach line [lrange $lines [expr {$ports + 1}] end] {
        set line [string trim $line]
        if {$line eq "" || [string match "Internal*" $line] || [string match "Power*" $line]
                || [string match "---*" $line]} continue
        if {![regexp "^($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\S+)\$" $line -> internal switching leakage cell_total name]} {
            error "$path: can't read the line '$line'"
        }
        set port_total [expr {$port_total + $cell_total}]
        incr cells
    }
    if {!$cells} { error "$path: no cell on a port net" }
    if {$port_total > $total} { error "$path: the port cells draw more than the block" }
    return [list $total $port_total]
}

# Read every report of a flow folder and print the figures
proc flow_report::main {flow_dir} {
    variable stage
    variable supply_v
    set reports $flow_dir/reports/$stage
    set results $flow_dir/results/$stage
    set logs $flow_dir/logs/$stage

    puts "flow_report: reading $reports/6_finish.rpt"
    check_derate $results/6_1_fill.sdc
    lassign [read_slack $reports/6_finish.rpt] setup hold
    puts "flow_report: worst setup path at [lindex $setup 1], worst hold path at [lindex $hold 1]"

    puts "flow_report: reading $logs/5_2_route.log"
    set violations [read_route $logs/5_2_route.log $reports/5_route_drc.rpt]

    puts "flow_report: reading $flow_dir/power.rpt"
    lassign [read_power $flow_dir/power.rpt] total port_total

    puts [format "setup_slack_ns = %.2f" [lindex $setup 0]]
    puts [format "hold_slack_ns = %.2f" [lindex $hold 0]]
    puts "route_violations = $violations"
    puts [format "logic_power_uw = %.2f" [expr {$total * 1e6}]]
    puts [format "logic_current_ua = %.2f" [expr {$total * 1e6 / $supply_v}]]
    puts [format "logic_port_cells_uw = %.2f" [expr {$port_total * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/flow_report.tcl FLOW_DIR"
        exit 2
    }
    if {[catch {flow_report::main [lindex $argv 0]} message]} {
        puts stderr "flow_report: $message"
        exit 1
    }
}
