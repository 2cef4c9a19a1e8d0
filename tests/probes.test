# Probe lists of the sequence bench
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts probes.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory probes_scratch]

test probes-cover {every MOS of ip/*.spice and the co-simulation view is probed} -body {
    probes::missing $root/benches/sequence_probes.tsv [concat [glob $root/ip/*.spice] [list $root/rtl/sequencer_cosim.spice]]
} -result {}

test probes-current {the committed probe lists match the netlists} -body {
    probes::write $root/benches/sequence.sp $scratch/sequence_probes
    set same 1
    foreach suffix {.spice .tsv .measure.spice} {
        set fresh [open $scratch/sequence_probes$suffix]
        set committed [open $root/benches/sequence_probes$suffix]
        if {[read $fresh] ne [read $committed]} { set same 0 }
        close $fresh
        close $committed
    }
    set same
} -result 1 -output {*} -match glob

test probes-missing-mos {a MOS left out of the table is reported} -body {
    probes::missing $cases/probes_table.tsv [list $cases/probes_block.spice]
} -result {probes_block.spice:xm2}

test probes-pfet-checks {a pFET gets forward checks from drain and source into its well} -body {
    set checks [probes::checks {x1.xp hv sky130_fd_pr__pfet_g5v0d10v5 {d g s w} {}}]
    lmap check $checks { if {[lindex $check 1] ne "pforward"} continue; list [lindex $check 0] [lindex $check 3] }
} -result {{x1.xp:db {{d w}}} {x1.xp:sb {{s w}}}}

test probes-nfet-checks {an nFET's junction forward check runs from body to drain} -body {
    set checks [probes::checks {x1.xn lv sky130_fd_pr__nfet_01v8 {d g s b} {}}]
    lmap check $checks { if {[lindex $check 1] ne "forward"} continue; list [lindex $check 0] [lindex $check 2] [lindex $check 3] }
} -result {{x1.xn:db 0.25 {{b d}}} {x1.xn:sb 0.25 {{b s}}}}

test probes-ratings {each class takes its own ratings} -body {
    list [lindex [probes::checks {a hv sky130_fd_pr__nfet_g5v0d10v5 {d g s b} {}}] 0 2] \
        [lindex [probes::checks {a lv sky130_fd_pr__nfet_01v8 {d g s b} {}}] 0 2] \
        [lindex [probes::checks {a native sky130_fd_pr__nfet_05v0_nvt {d g s b} {}}] 3 2]
} -result {5.5 1.98 5.5}

test probes-wrong-count {an instance with the wrong number of nodes fails} -body {
    probes::write $cases/probes_wrong_count.sp $scratch/wrong
} -returnCodes error -match glob -result {*takes 2 nodes, given 3}

test probes-missing-include {a missing included file fails} -body {
    probes::write $cases/probes_missing_include.sp $scratch/missing
} -returnCodes error -match glob -result {*is missing}

test probes-unknown-device {a kit device without a rating fails} -body {
    probes::device_class sky130_fd_pr__nfet_20v0
} -returnCodes error -match glob -result {no rating*}

# Extra windows
test probes-windows-sequence {the sequence deck defines the ramp and run windows} -body {
    probes::windows [probes::read_lines $root/benches/sequence.sp]
} -result {ramp run}

test probes-windows-lines {only the pFET forward differences get a peak under each window} -body {
    probes::write $cases/probes_windows.sp $scratch/windows
    set handle [open $scratch/windows.measure.spice]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^let (ramp|run)_(probe\d+|open_us) = (.*)$} $line -> window name expression]} {
            lappend lines [list $window $expression]
        }
    }
    close $handle
    set lines
} -result {{ramp 1e6*vecmax(integ(ramp_window))} {ramp vecmax(v(d)-v(w)-100*(1-ramp_window))} {ramp vecmax(v(s)-v(w)-100*(1-ramp_window))} {run 1e6*vecmax(integ(run_window))} {run vecmax(v(d)-v(w)-100*(1-run_window))} {run vecmax(v(s)-v(w)-100*(1-run_window))}} -output {*} -match glob

test probes-windows-table {the table declares the deck's windows ahead of the checks} -body {
    probes::write $cases/probes_windows.sp $scratch/windows
    set handle [open $scratch/windows.tsv]
    set lines [lrange [split [read $handle] "\n"] 1 2]
    close $handle
    set lines
} -result [list "window\tramp" "window\trun"] -output {*} -match glob

# Run the case's known signals through ngspice and the junction script
# The peaks sit at 0.3, 0.4, 0.7 and 0.9 V on both sides of each window edge, and one drain dips
# 0.8 V below its well, so a factor of 2, a swapped window edge or a swapped sign gives another answer.
test probes-windows-signals {known signals give their peak under each window} -body {
    probes::write $cases/probes_windows.sp $scratch/windows
    file copy -force $cases/probes_windows_signals.sp $scratch/signals.sp
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b signals.sp 2>@1} log]
    cd $here
    if {$status} { error "ngspice failed: [lindex [split $log \n] end]" }
    set output [exec tclsh $root/scripts/junctions.tcl $scratch/windows.tsv $scratch/probes.txt]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { lappend figures $name [format %.3f $value] }
        if {[regexp {^worst (?:(\S+) )?forward junction: (\S+)$} $line -> window name]} { lappend figures [string trim "$window junction"] $name }
        if {[regexp {^(\S+) window open for (\S+) us$} $line -> window open]} { lappend figures "$window open" [format %.2f $open] }
    }
    set figures
} -result {junction xdut.xm1:sb forward_v 0.900 rating_margin_v -0.650 own_rating_margin_v -0.650 {ramp junction} xdut.xm1:sb {ramp open} 1.00 ramp_forward_v 0.400 {run junction} xdut.xm1:db {run open} 1.50 run_forward_v 0.150} -output {*} -match glob

removeDirectory probes_scratch
cleanupTests
