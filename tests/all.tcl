#!/usr/bin/env tclsh
# Project test runner
#
# Runs every tests/*.test in its own tclsh. A case named in tests/known_misses.txt may fail
# without failing the run, and is printed as a listed miss.

set here [file dirname [file normalize [info script]]]
set known {}
if {[file exists $here/known_misses.txt]} {
    set handle [open $here/known_misses.txt]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend known [lindex $line 0]
    }
    close $handle
}

set passed 0
set failed 0
set misses {}
set broken {}
foreach file [lsort [glob $here/*.test]] {
    puts "running [file tail $file]"
    flush stdout
    catch {exec tclsh $file 2>@1} output
    set total ""
    foreach line [split $output "\n"] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name] && $name ni $misses && $name ni $broken} {
            if {$name in $known} { lappend misses $name } else { lappend broken $name }
        }
        regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail
    }
    if {$total eq ""} {
        puts $output
        puts "[file tail $file]: no summary, so it counts as failed"
        lappend broken [file tail $file]
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped cases count as failed"
        incr failed $skip
        lappend broken "[file tail $file]:skipped"
    }
    puts "[file tail $file]: $pass passed, $fail failed"
    incr passed $pass
    incr failed $fail
}

foreach name $misses { puts "listed miss: $name" }
foreach name $broken { puts "failed: $name" }
set unexpected [expr {[llength $broken]}]
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
