# Corner crossing record
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory crossings_scratch]

# Lay out the captured runs as make crossings leaves them
# The run log is kept under another name, because the project ignores *.log files.
proc lay_out_runs {folder} {
    global cases
    file delete -force $folder
    file copy $cases/crossings_runs $folder
    file mkdir $folder/booster_ss/spec/booster/ss
    file copy $cases/crossings_booster_log.txt $folder/booster_ss/spec/booster/ss/run.log
}

set corners {ss ff_low_supply}
set blocks {power_good:detector:benches/detector.sp bulk_booster:booster:benches/blocks/booster.sp pump_core:core:tests/cases/no_such_core.sp}

test crossings-config {the corners of a configuration are read with their settings} -body {
    set tables [crossings::read_config $cases/crossings_blocks.toml]
    list [dict keys [dict get $tables corner]] [dict get $tables corner ff_low_supply] [dict get $tables bench detector deck]
} -result {{tt ss ff_low_supply} {name ff_low_supply process ff vdd 1.62 temp 85 res low cap low} benches/detector.sp}

test crossings-ran {a run's figures and rows are read as printed} -body {
    set handle [open $cases/crossings_runs/detector_ss.out]
    set run [crossings::parse_output [read $handle] 1 detector ss]
    close $handle
    list [dict get $run state] [dict get $run figures] [dict get $run rows] [dict get $run view]
} -result {ran {trip_rise_v 2.6146 trip_fall_v 2.4957 hysteresis_v 0.11883 supply_ua 2.4116} {{pgood_trip {met on the schematic} {2.61456 V (at least 2.5, at most 2.7) at ss}} {detector_supply {missed on the schematic} {2.411641 uA (at most 1) at ss}}} {Schematic of power_good, sky130_fd_sc_hd__buf_2}}

test crossings-failed {a run that ngspice failed is read as failed with its message} -body {
    set handle [open $cases/crossings_runs/detector_ff_low_supply.out]
    set run [crossings::parse_output [read $handle] 1 detector ff_low_supply]
    close $handle
    list [dict get $run state] [string range [dict get $run message] 0 29] [llength [dict get $run rows]]
} -result {failed {ngspice: Error: unknown subckt} 1}

test crossings-crashed {a run with another exit status is read as crashed with its last line} -body {
    set run [crossings::parse_output "partial line\nKilled\n" 137 detector ss]
    list [dict get $run state] [dict get $run status] [dict get $run message]
} -result {crashed 137 Killed}

test crossings-record {captured runs give their known record} -setup {
    lay_out_runs $scratch/runs
    set here [pwd]
    cd $root
} -body {
    set results [crossings::collect $scratch/runs $corners $blocks]
    set text [crossings::record $cases/crossings_blocks.toml $results $corners $blocks 2026-01-02 "make crossings"]
    set handle [open $cases/crossings_record.rst]
    set known [read $handle]
    close $handle
    expr {$text eq $known ? "same" : $text}
} -cleanup {
    cd $here
} -result same -output {*} -match glob

test crossings-script {the script writes the record and reports each run} -setup {
    lay_out_runs $scratch/runs
    set here [pwd]
    cd $root
} -body {
    set output [exec tclsh $root/scripts/crossings.tcl -config $cases/crossings_blocks.toml -runs $scratch/runs \
        -record $scratch/record.rst -date 2026-01-02 -target "make crossings" -corners $corners -blocks $blocks]
    set handle [open $scratch/record.rst]
    set text [read $handle]
    close $handle
    set handle [open $cases/crossings_record.rst]
    set known [read $handle]
    close $handle
    list [llength [lsearch -all [split $output \n] "crossings: read *"]] [expr {$text eq $known}]
} -cleanup {
    cd $here
} -result {4 1}

test crossings-garbled-line {an unknown line in a run's output fails} -body {
    crossings::parse_output "detector ss: trip_rise_v=2.6\nrow pgood_trip met\nNot a sign-off. Schematic of power_good; runs in x\n" 0 detector ss
} -returnCodes error -result {detector at ss: can't read the line 'row pgood_trip met'}

test crossings-garbled-figures {a figure list with an unreadable value fails} -body {
    crossings::parse_output "detector ss: trip_rise_v=2.6, trip_fall_v=low\nNot a sign-off. Schematic of power_good; runs in x\n" 0 detector ss
} -returnCodes error -match glob -result {detector at ss: can't read the figures*}

test crossings-other-bench {output of another bench or corner fails} -body {
    crossings::parse_output "detector ff: trip_rise_v=2.6\nNot a sign-off. Schematic of power_good; runs in x\n" 0 detector ss
} -returnCodes error -match glob -result {detector at ss: can't read the line*}

test crossings-cut-short {output that ends before its closing line fails} -body {
    crossings::parse_output "detector ss: trip_rise_v=2.6\nrow pgood_trip, met on the schematic: 2.6 V at ss\n" 1 detector ss
} -returnCodes error -result {detector at ss: the output ends before its closing line}

test crossings-empty {an empty output fails} -body {
    crossings::parse_output "" 0 detector ss
} -returnCodes error -result {detector at ss: no output}

test crossings-bad-status {an unreadable exit status fails} -body {
    crossings::parse_output "detector ss: trip_rise_v=2.6\n" "" detector ss
} -returnCodes error -match glob -result {detector at ss: can't read the exit status*}

test crossings-missing-output {a run without its output fails} -setup {
    lay_out_runs $scratch/runs
    file delete $scratch/runs/detector_ff_low_supply.out
    set here [pwd]
    cd $root
} -body {
    crossings::collect $scratch/runs $corners $blocks
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {detector at ff_low_supply: no file *detector_ff_low_supply.out} -output {*}

test crossings-missing-log {a long figure list without its run log fails} -setup {
    lay_out_runs $scratch/runs
    file delete $scratch/runs/booster_ss/spec/booster/ss/run.log
    set here [pwd]
    cd $root
} -body {
    crossings::collect $scratch/runs $corners $blocks
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {booster at ss: no run log *} -output {*}

test crossings-log-count {a run log with another count of figures than signoff printed fails} -body {
    crossings::log_figures "a = 1\nb = 2\nc = 3\n" {a 1 b 2} 2 booster ss
} -returnCodes error -result {booster at ss: the run log does not hold the 4 figures that signoff sim counted}

test crossings-log-order {a run log whose figures begin otherwise than signoff printed fails} -body {
    crossings::log_figures "b = 2\na = 1\nc = 3\n" {a 1 b 2} 1 booster ss
} -returnCodes error -result {booster at ss: the run log does not hold the 3 figures that signoff sim counted}

test crossings-log-figures {the run log gives every figure in its order} -body {
    crossings::log_figures "Doing analysis at TEMP = 25.0\na = 1.5e+00\nb = 2 from= 1e-06 to= 2e-06\nc = -3\n" {a 1.5} 2 booster ss
} -result {a 1.5e+00 b 2 c -3}

removeDirectory crossings_scratch
cleanupTests
