#!/usr/bin/env tclsh
# Corner crossing record

namespace eval crossings {}

# Read the corner and bench tables of a configuration
proc crossings::read_config {path} {
    if {![file exists $path]} { error "no configuration $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set tables [dict create corner {} bench {}]
    set entries {}
    set kind ""
    foreach line [split $text "\n"] {
        set line [string trim [regsub {\s#.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set kind [expr {[regexp {^\[\[(corner|bench)\]\]$} $line -> name] ? $name : ""}]
            if {$kind ne ""} { lappend entries [list $kind {}] }
            continue
        }
        if {$kind ne "" && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            set last [lindex $entries end]
            lset entries end 1 [dict replace [lindex $last 1] $key [string trim $value {"}]]
        }
    }
    foreach pair $entries {
        lassign $pair kind entry
        if {![dict exists $entry name]} { error "$path: a $kind table without a name" }
        dict set tables $kind [dict get $entry name] $entry
    }
    return $tables
}

# Read one run's captured output and exit status
# A run that signoff could not finish (an exit status other than 0 or 1) is recorded as crashed with
# its last line, since its output may stop anywhere. Any other output must read in full.
proc crossings::parse_output {text status bench corner} {
    set status [string trim $status]
    if {![string is integer -strict $status]} { error "$bench at $corner: can't read the exit status '$status'" }
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line ne ""} { lappend lines $line }
    }
    if {$status ni {0 1}} {
        set last [expr {[llength $lines] ? [lindex $lines end] : "no output"}]
        return [dict create state crashed status $status message $last figures {} more 0 rows {} notes {} view ""]
    }
    if {![llength $lines]} { error "$bench at $corner: no output" }

    # Split the first line into figures or a failure
    set prefix "$bench $corner: "
    if {[string first $prefix [lindex $lines 0]] != 0} {
        error "$bench at $corner: can't read the line '[lindex $lines 0]'"
    }
    set rest [string range [lindex $lines 0] [string length $prefix] end]
    set more 0
    regexp {^(.*) and (\d+) more$} $rest -> rest more
    set figures {}
    set unread 0
    foreach item [split $rest ","] {
        if {[regexp {^\s*(\w+)=([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*$} $item -> name value]} {
            lappend figures $name $value
        } else {
            incr unread
        }
    }
    if {($unread && [llength $figures]) || ($unread && $more)} {
        error "$bench at $corner: can't read the figures '$rest'"
    }
    set state [expr {$unread ? "failed" : "ran"}]
    set message [expr {$unread ? $rest : ""}]

    # Read rows, notes and the closing line
    set rows {}
    set notes {}
    set view ""
    foreach line [lrange $lines 1 end] {
        if {$view ne ""} { error "$bench at $corner: a line after the closing line, '$line'" }
        if {[regexp {^row (\S+), ([^:]+?)(?:: (.*))?$} $line -> name verdict detail]} {
            lappend rows [list $name $verdict $detail]
            continue
        }
        if {[regexp {^note: (.*)$} $line -> note]} {
            lappend notes $note
            continue
        }
        if {![regexp {^Not a sign-off\. (.*); runs in \S+$} $line -> view]} {
            error "$bench at $corner: can't read the line '$line'"
        }
    }
    if {$view eq ""} { error "$bench at $corner: the output ends before its closing line" }
    return [dict create state $state status $status message $message figures $figures more $more \
        rows $rows notes $notes view $view]
}

# Every figure that a bench printed, from its run log
# signoff sim prints the first figures of a long list and the count of the others, so the whole list
# is read from the bench's own "name = value" lines. It must begin with the figures that signoff sim
# printed, in their order, and hold as many more as it counted.
proc crossings::log_figures {text shown more bench corner} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(?:\s+\w+=.*)?$} [string trim $line] -> name value]} {
            lappend figures $name $value
        }
    }
    set names [dict keys $figures]
    set shown_names [dict keys $shown]
    if {[lrange $names 0 [llength $shown_names]-1] ne $shown_names
            || [llength $names] != [llength $shown_names] + $more} {
        error "$bench at $corner: the run log does not hold the [expr {[llength $shown_names] + $more}] figures that signoff sim counted"
    }
    return $figures
}

# Collect every run of the listed blocks
proc crossings::collect {runs corners blocks} {
    set results [dict create]
    foreach block $blocks {
        lassign [split $block :] name bench deck
        if {$deck ne "" && ![file exists $deck]} {
            puts "crossings: $name has no bench yet ($deck)"
            continue
        }
        foreach corner $corners {
            set base [file join $runs ${bench}_$corner]
            foreach suffix {.out .status} {
                if {![file exists $base$suffix]} { error "$bench at $corner: no file $base$suffix" }
            }
            set handle [open $base.out]
            set text [read $handle]
            close $handle
            set handle [open $base.status]
            set status [read $handle]
            close $handle
            set run [parse_output $text $status $bench $corner]
            if {[dict get $run more]} {
                set log [file join $base spec $bench $corner run.log]
                if {![file exists $log]} { error "$bench at $corner: no run log $log" }
                set handle [open $log]
                dict set run figures [log_figures [read $handle] [dict get $run figures] [dict get $run more] $bench $corner]
                close $handle
            }
            dict set results $bench $corner $run
            puts "crossings: read $bench at $corner"
        }
    }
    return $results
}

proc crossings::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

# Simple reStructuredText table
proc crossings::table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {![llength $row]} { lappend lines $rule; continue }
        set cells {}
        foreach cell $row width $widths { lappend cells [format "%-*s" $width $cell] }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return "[join $lines \n]\n"
}

# Short summary of one run for the table
proc crossings::summary {run} {
    switch -- [dict get $run state] {
        crashed { return "crashed (exit [dict get $run status])" }
        failed { return "failed" }
    }
    set counts [dict create met 0 missed 0 "not measured" 0]
    foreach row [dict get $run rows] {
        set verdict [lindex $row 1]
        set word [expr {[string match "not measured*" $verdict] ? "not measured" : [lindex $verdict 0]}]
        dict incr counts $word
    }
    set parts {}
    dict for {word count} $counts {
        if {$count} { lappend parts "$count $word" }
    }
    if {![llength $parts]} { return "ran, no rows" }
    return [join $parts ", "]
}

# Fill a paragraph to 100 columns
proc crossings::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

# Write the record
proc crossings::record {config results corners blocks date target} {
    set tables [read_config $config]

    # Name the views, since a drawn block that a run does not list as a schematic ran extracted
    set netlist "the netlists that each run names below, where a listed cell ran from its schematic and\
        the drawn core from its extracted layout"

    set text [heading "Corner crossings" =]
    append text "\n[paragraph "This record was written by ``$target`` on $date, on $netlist. It ran each
        listed bench, a block's own or the whole circuit's pump bench, once at each crossing corner of
        benches/blocks.toml with
        ``signoff sim benches/blocks.toml BENCH --corner CORNER``, one ngspice thread a run and two runs
        at a time. The figures and the row verdicts below are copied from what ``signoff sim`` printed."]"

    # Corners
    append text "\n[heading Corners -]\n"
    set rows {}
    foreach corner $corners {
        if {![dict exists $tables corner $corner]} { error "$config has no corner $corner" }
        set entry [dict get $tables corner $corner]
        set passives [expr {[dict exists $entry res] ? "res [dict get $entry res], cap [dict get $entry cap]" : "typical"}]
        lappend rows [list $corner [dict get $entry process] "[dict get $entry vdd] V" "[dict get $entry temp] C" $passives]
    }
    append text [table {corner process supply temperature passives} $rows]

    # Blocks and the summary of each run
    append text "\n[heading Summary -]\n"
    set rows {}
    set absent {}
    foreach block $blocks {
        lassign [split $block :] name bench deck
        if {![dict exists $results $bench]} {
            lappend absent "$name has no bench yet ($deck does not exist), so it is not in this record."
            continue
        }
        set row [list $name $bench]
        foreach corner $corners { lappend row [summary [dict get $results $bench $corner]] }
        lappend rows $row
    }
    append text [table [concat block bench $corners] $rows]
    foreach line $absent { append text "\n[paragraph $line]" }

    # Figures and rows of every run
    foreach corner $corners {
        append text "\n[heading $corner -]"
        foreach block $blocks {
            lassign [split $block :] name bench deck
            if {![dict exists $results $bench]} continue
            set run [dict get $results $bench $corner]
            append text "\n[heading "$bench ($name)" ~]\n"
            switch -- [dict get $run state] {
                crashed {
                    append text "The run crashed with exit status [dict get $run status]. Its last line was:\n\n"
                    append text "    [dict get $run message]\n"
                }
                failed {
                    append text "The run failed. ``signoff sim`` printed:\n\n    [dict get $run message]\n"
                }
                ran {
                    set items {}
                    foreach {figure value} [dict get $run figures] { lappend items "``$figure = [format %.5g $value]``" }
                    append text "Figures: [join $items {, }].\n"
                }
            }
            if {[dict get $run view] ne ""} {
                append text "\nNetlists: [dict get $run view].\n"
            }
            if {[llength [dict get $run rows]]} {
                append text "\nRows:\n\n"
                foreach row [dict get $run rows] {
                    lassign $row row_name verdict detail
                    append text "- ``$row_name``, $verdict[expr {$detail eq "" ? "" : ": $detail"}]\n"
                }
            }
            foreach note [dict get $run notes] { append text "\nNote: $note\n" }
        }
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh scripts/crossings.tcl -config TOML -runs DIR -record RST -date DATE -target TARGET -corners LIST -blocks LIST"
    if {[llength $argv] % 2} {
        puts stderr $usage
        exit 2
    }
    set options [dict create]
    foreach {key value} $argv { dict set options $key $value }
    foreach key {-config -runs -record -date -target -corners -blocks} {
        if {![dict exists $options $key]} {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch {
        set corners [dict get $options -corners]
        set blocks [dict get $options -blocks]
        set results [crossings::collect [dict get $options -runs] $corners $blocks]
        set text [crossings::record [dict get $options -config] $results $corners $blocks \
            [dict get $options -date] [dict get $options -target]]
        set handle [open [dict get $options -record] w]
        puts -nonewline $handle $text
        close $handle
        puts "crossings: wrote [dict get $options -record]"
    } message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
