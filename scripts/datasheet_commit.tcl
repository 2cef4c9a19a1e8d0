#!/usr/bin/env tclsh
# Commit of a datasheet run

source [file join [file dirname [file normalize [info script]]] datasheet_runs.tcl]

if {[catch {
    if {[llength $argv] != 1} { error "usage: tclsh scripts/datasheet_commit.tcl FILE" }
    set commit [exec git rev-parse --short HEAD]
    # The decks that the runs read, what they include, and the post script, not their generator
    set sources [datasheet::sources_digest {
        ip rtl layout signoff benches/datasheet.toml benches/datasheet
        benches/sequence_probes.spice benches/sequence_probes.measure.spice benches/sequence_probes.tsv
        benches/detector.sp scripts/probes.tcl scripts/junctions.tcl
    }]
    set handle [open [lindex $argv 0] w]
    puts $handle [datasheet::commit_text $commit [expr {$sources ne ""}] $sources]
    close $handle
} message]} {
    puts stderr "datasheet commit: $message"
    exit 1
}
