# Datasheet run readers

namespace eval datasheet {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# The crossings' reader of a run log, for figures that signoff sim counts without printing
source [file join [file dirname [file normalize [info script]]] crossings.tcl]

proc datasheet::slurp {path} {
    if {![file exists $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Exit status that make left beside a run
proc datasheet::read_status {path} {
    set status [string trim [slurp $path]]
    if {![string is integer -strict $status]} { error "$path: can't read the exit status '$status'" }
    return $status
}

# Commit that a run ran on, as scripts/datasheet_commit.tcl wrote it: {commit changed sources}
proc datasheet::read_commit {path} {
    set text [string trim [slurp $path]]
    if {![regexp {^([0-9a-f]{7,40})(?: with uncommitted changes, sources ([0-9a-f]{7}))?$} $text -> commit sources]} {
        error "$path: can't read the commit '$text'"
    }
    return [list $commit [expr {$sources ne ""}] $sources]
}

# The line that read_commit reads
proc datasheet::commit_text {commit changed sources} {
    if {![regexp {^[0-9a-f]{7,40}$} $commit]} { error "can't use the commit '$commit'" }
    if {!$changed} { return $commit }
    if {![regexp {^[0-9a-f]{7}$} $sources]} { error "can't use the sources digest '$sources'" }
    return "$commit with uncommitted changes, sources $sources"
}

# Digest of the uncommitted circuit sources, the diff against the commit and every new file, or
# nothing where there are none. Runs with the same digest saw the same benches, netlists, logic
# and configurations.
proc datasheet::sources_digest {folders} {
    package require sha1
    set text [exec git diff HEAD -- {*}$folders]
    set names [lsort [split [exec git ls-files --others --exclude-standard -- {*}$folders] "\n"]]
    foreach name $names {
        if {$name eq ""} continue
        append text "\n$name\n" [slurp $name]
    }
    if {$text eq ""} { return "" }
    return [string range [sha1::sha1 -hex $text] 0 6]
}

# What signoff sim printed for one run: state ran, failed or crashed, figures and message
# A status other than 0 or 1 means signoff did not finish, so its output may stop anywhere.
proc datasheet::parse_output {text status bench corner} {
    variable number
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {$line ne ""} { lappend lines $line }
    }
    if {$status ni {0 1}} {
        set last [expr {[llength $lines] ? [lindex $lines end] : "no output"}]
        return [dict create state crashed status $status message $last figures {}]
    }
    if {![llength $lines]} { error "$bench at $corner: no output" }

    # Figures or what went wrong, the spread of mismatch samples, rows, notes, then the closing line
    set name [string map {. \\.} $bench]
    set rest ""
    set ranges ""
    set closing 0
    foreach line $lines {
        if {$closing} { error "$bench at $corner: a line after the closing line, '$line'" }
        if {[regexp "^$name ${corner} mismatch: (.*)\$" $line -> spread] && $ranges eq ""} {
            set ranges $spread
        } elseif {[regexp "^$name ${corner}(?: \\S+=\\S+)?: (.*)\$" $line -> text] && $rest eq ""} {
            set rest $text
        } elseif {[regexp {^Not a sign-off\. } $line]} {
            set closing 1
        } elseif {![regexp {^(row |note: )} $line]} {
            error "$bench at $corner: can't read the line '$line'"
        }
    }
    if {!$closing} { error "$bench at $corner: the output ends before its closing line" }
    if {$rest eq "" && $ranges eq ""} { error "$bench at $corner: no figures and no message" }

    # Split the figures from a failure, and count those that signoff sim left out
    set more 0
    regexp {^(.*) and (\d+) more$} $rest -> rest more
    set figures {}
    set unread 0
    foreach item [expr {$rest eq "" ? {} : [split $rest ","]}] {
        if {[regexp "^\\s*(\\w+)=($number)\\s*\$" $item -> figure value]} {
            dict set figures $figure $value
        } else {
            incr unread
        }
    }
    if {$unread && [dict size $figures]} { error "$bench at $corner: can't read the figures '$rest'" }
    if {$unread} {
        return [dict create state failed status $status message $rest figures {}]
    }
    if {$status != 0} { error "$bench at $corner: exit status $status with every figure read" }
    return [dict create state ran status $status message "" figures $figures ranges $ranges more $more]
}

# One run: its output, status and commit, from the files make left beside its folder
proc datasheet::read_run {base bench corner} {
    set status [read_status $base.status]
    set run [parse_output [slurp $base.out] $status $bench $corner]
    if {[dict exists $run more] && [dict get $run more]} {
        # The post script's figures follow the deck's own
        set folder [file join $base spec $bench $corner]
        set text [slurp [file join $folder run.log]]
        if {[file exists [file join $folder post.log]]} { append text \n [slurp [file join $folder post.log]] }
        dict set run figures [crossings::log_figures $text [dict get $run figures] [dict get $run more] $bench $corner]
    }
    dict set run commit [read_commit $base.commit]
    return $run
}

# Whether the run's core came from its layout or its schematic
proc datasheet::core_view {cells} {
    set text [slurp $cells]
    if {[regexp -line {^\* pump_core, extracted\M} $text]} { return extracted }
    if {[regexp -line {^\.subckt\s+pump_core\s} $text]} { return schematic }
    error "$cells holds no pump_core"
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames
proc datasheet::read_trace {path names} {
    variable number
    set lines [split [string trim [slurp $path]] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} { error "$path: no time column in the header '[lindex $lines 0]'" }
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} { error "$path: no column $name" }
        lappend indices $index
    }
    set columns [dict create time {}]
    foreach name $names { dict set columns $name {} }
    set count 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: [llength $fields] fields where the header has [llength $header], '$line'"
        }
        foreach field $fields {
            if {![regexp "^$number$" $field]} { error "$path: can't read the value '$field'" }
        }
        dict lappend columns time [lindex $fields 0]
        foreach name $names index $indices { dict lappend columns $name [lindex $fields $index] }
        incr count
    }
    if {$count < 2} { error "$path holds fewer than two time steps" }
    return $columns
}

# Figures that a run's log printed as "name = value"
proc datasheet::log_figures {path names} {
    variable number
    set figures [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {[regexp "^\\s*(\\w+)\\s*=\\s*(\\S+)" $line -> name value] && $name in $names} {
            if {![regexp "^$number$" $value]} { error "$path: $name is '$value'" }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "$path: no $name" }
    }
    return $figures
}

# Rising and falling trips of every mismatch sample of a run
proc datasheet::read_samples {folder corner count} {
    set samples {}
    for {set index 1} {$index <= $count} {incr index} {
        set log [file join $folder ${corner}_sample_$index run.log]
        set figures [log_figures $log {trip_rise_v trip_fall_v}]
        lappend samples [list $index [dict get $figures trip_rise_v] [dict get $figures trip_fall_v]]
    }
    set extra [file join $folder ${corner}_sample_[expr {$count + 1}]]
    if {[file exists $extra]} { error "$folder holds more than $count samples" }
    return $samples
}

# Least and greatest of a list, with their positions
proc datasheet::extremes {values} {
    if {![llength $values]} { error "no values" }
    set least 0
    set greatest 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {$value < [lindex $values $least]} { set least $index }
        if {$value > [lindex $values $greatest]} { set greatest $index }
    }
    return [list [lindex $values $least] $least [lindex $values $greatest] $greatest]
}

# Last time a trace crosses a level, linearly interpolated
proc datasheet::last_crossing {times values level} {
    set found ""
    for {set index 1} {$index < [llength $values]} {incr index} {
        set before [expr {[lindex $values $index-1] - $level}]
        set after [expr {[lindex $values $index] - $level}]
        if {($before < 0 && $after >= 0) || ($before > 0 && $after <= 0)} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            set found [expr {$t0 + ($t1 - $t0) * double($before) / ($before - $after)}]
        }
    }
    if {$found eq ""} { error "the trace never crosses $level" }
    return $found
}

# Peak of a trace where its window is 1: {peak time}
proc datasheet::window_peak {times values window} {
    set peak ""
    set when ""
    foreach time $times value $values flag $window {
        if {$flag < 0.5} continue
        if {$peak eq "" || $value > $peak} {
            set peak $value
            set when $time
        }
    }
    if {$peak eq ""} { error "the window never opens" }
    return [list $peak $when]
}

# Stretches in which a 0/1 window is open: {{start end} ...}
proc datasheet::intervals {times window} {
    set result {}
    set start ""
    foreach time $times flag $window {
        if {$flag >= 0.5 && $start eq ""} {
            set start $time
        } elseif {$flag < 0.5 && $start ne ""} {
            lappend result [list $start $last]
            set start ""
        }
        set last $time
    }
    if {$start ne ""} { lappend result [list $start $last] }
    return $result
}

# Load as written in a run name, in uA
proc datasheet::load_ua {load} {
    if {[regexp {^([0-9]+(?:\.[0-9]+)?)u$} $load -> value]} { return $value }
    if {[regexp {^([0-9]+(?:\.[0-9]+)?)m$} $load -> value]} { return [expr {$value * 1000}] }
    if {$load eq "0"} { return 0 }
    error "can't read the load '$load'"
}

# Junctions that the post script named, by window: {all NAME ramp NAME run NAME}
proc datasheet::post_junctions {path} {
    set names [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^worst forward junction: (\S+)$} $line -> name]} {
            dict set names all $name
        } elseif {[regexp {^worst (\w+) forward junction: (\S+)$} $line -> window name]} {
            dict set names $window $name
        }
    }
    if {![dict exists $names all]} { error "$path names no worst forward junction" }
    return $names
}

# The one run folder of a bench that matches a pattern
# signoff names a swept run by the value as it read it (0 becomes 0.0), so it is found by pattern.
proc datasheet::run_folder {folder pattern} {
    set found [glob -nocomplain -type d -directory $folder $pattern]
    if {[llength $found] != 1} { error "$folder holds [llength $found] run folders $pattern" }
    return [lindex $found 0]
}

# Every datasheet run in a folder, as make datasheet-runs leaves it
proc datasheet::collect {folder corners loads start_loads samples} {
    set runs [dict create load {} start {} trace {} trips {}]

    # Load sweep and start-up into a load at every corner
    foreach {bench list figures} [list \
            load $loads {vout settled wake_us load_vout load_ripple_mv load_efficiency_pct} \
            start $start_loads {vout ripple_mv settled wake_us efficiency_pct}] {
        foreach corner $corners {
            foreach load $list {
                set name ${bench}_${corner}_$load
                set run [read_run [file join $folder $name] $bench $corner]
                dict set run name $name
                dict set run load_ua [load_ua $load]
                if {[dict get $run state] eq "ran"} {
                    set dir [run_folder [file join $folder $name spec $bench] ${corner}_iload_*]
                    dict set run dir $dir
                    dict set run view [core_view [file join $dir cells.spice]]
                    foreach figure $figures {
                        if {![dict exists $run figures $figure]} { error "$name printed no $figure" }
                    }
                }
                dict set runs $bench $corner $load $run
            }
        }
    }

    # Sequence trace at the typical corner
    set run [read_run [file join $folder trace_tt] trace tt]
    set dir [file join $folder trace_tt spec trace tt]
    dict set run name trace_tt
    dict set run dir $dir
    if {[dict get $run state] eq "ran"} {
        dict set run view [core_view [file join $dir cells.spice]]
        dict set run junctions [post_junctions [file join $dir post.log]]
        foreach figure {forward_v ramp_forward_v run_forward_v} {
            if {![dict exists $run figures $figure]} { error "trace_tt printed no $figure" }
        }
    }
    dict set runs trace tt $run

    # Detector samples at every corner
    foreach corner $corners {
        set name trips_$corner
        set run [read_run [file join $folder $name] trips $corner]
        set dir [file join $folder $name spec trips]
        dict set run name $name
        dict set run dir $dir
        if {[dict get $run state] eq "ran"} {
            dict set run samples [read_samples $dir $corner $samples]
        }
        dict set runs trips $corner $run
    }
    return $runs
}

# Every run of a collection, as one list
proc datasheet::all_runs {runs} {
    set result {}
    dict for {bench corners} $runs {
        dict for {corner entry} $corners {
            if {$bench in {load start}} {
                lappend result {*}[dict values $entry]
            } else {
                lappend result $entry
            }
        }
    }
    return $result
}

# Words for the commits that a list of runs ran on
proc datasheet::commit_words {list} {
    set commits {}
    set sources {}
    foreach run $list {
        lassign [dict get $run commit] commit changed digest
        if {$commit ni $commits} { lappend commits $commit }
        if {$changed && $digest ni $sources} { lappend sources $digest }
    }
    if {![llength $commits]} { error "no runs" }
    set words "commit [join $commits { and }]"
    if {[llength $sources] == 1} {
        append words " with uncommitted changes (sources $sources)"
    } elseif {[llength $sources] > 1 && [llength $sources] <= 3} {
        append words " with uncommitted changes that differ between runs (sources [join $sources {, }])"
    } elseif {[llength $sources] > 3} {
        append words " with uncommitted changes, in [llength $sources] source states"
    }
    return $words
}

# Words for the core views of a list of runs that ran
proc datasheet::view_words {list} {
    set views {}
    foreach run $list {
        if {[dict get $run state] ne "ran"} continue
        set view [dict get $run view]
        if {$view ni $views} { lappend views $view }
    }
    switch -- [lsort $views] {
        extracted { return "extracted core" }
        schematic { return "core from its schematic" }
        {extracted schematic} { return "extracted core in some runs, schematic core in others" }
    }
    return "no run finished"
}

# Options given as -name value pairs, every one of them required
proc datasheet::options {arguments names} {
    if {[llength $arguments] % 2} { error "options come in pairs: $arguments" }
    set result [dict create]
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $names} { error "unknown option $key" }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} { error "no -$name given" }
    }
    return $result
}
