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

removeDirectory probes_scratch
cleanupTests
