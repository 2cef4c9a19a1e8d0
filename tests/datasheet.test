# Datasheet runs, decks and record
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_decks.tcl]
source [file join $root scripts sweeps.tcl]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory datasheet_scratch]

proc case_text {name} {
    global cases
    return [datasheet::slurp [file join $cases $name]]
}

# Lay out one corner and load as make datasheet-runs leaves them
# Run logs are kept under other names, because the project ignores *.log files.
proc lay_out_runs {folder} {
    global cases
    file delete -force $folder
    file mkdir $folder
    foreach run {load_tt_200u start_tt_700u trace_tt trips_tt} out {datasheet_load_out.txt datasheet_start_out.txt datasheet_load_out.txt datasheet_trips_out.txt} {
        file copy $cases/$out $folder/$run.out
        file copy $cases/datasheet_commit.txt $folder/$run.commit
        set handle [open $folder/$run.status w]
        puts $handle 0
        close $handle
    }
    foreach {run bench dir} {load_tt_200u load tt_iload_200u start_tt_700u start tt_iload_700u} {
        file mkdir $folder/$run/spec/$bench/$dir
        file copy $cases/datasheet_cells_extracted.spice $folder/$run/spec/$bench/$dir/cells.spice
    }

    # The trace run prints what its post script added
    set handle [open $folder/trace_tt.out w]
    puts $handle "trace tt: vout_final=3.2934, forward_v=0.1607, rating_margin_v=0.0781, ramp_forward_v=0.4241, run_forward_v=0.1592"
    puts $handle "Not a sign-off. Schematic of supervisor and 4 more; runs in $folder/trace_tt/spec"
    close $handle
    file mkdir $folder/trace_tt/spec/trace/tt
    file copy $cases/datasheet_cells_extracted.spice $folder/trace_tt/spec/trace/tt/cells.spice
    file copy $cases/datasheet_post.txt $folder/trace_tt/spec/trace/tt/post.log

    foreach index {1 2} {
        file mkdir $folder/trips_tt/spec/trips/tt_sample_$index
        file copy $cases/datasheet_sample_$index.txt $folder/trips_tt/spec/trips/tt_sample_$index/run.log
    }
}

# Readers of what signoff sim printed

test datasheet-output {a run's figures are read as printed} -body {
    set run [datasheet::parse_output [case_text datasheet_load_out.txt] 0 load tt]
    list [dict get $run state] [dict get $run figures vout] [dict get $run figures wake_us] [dict get $run figures efficiency_pct]
} -result {ran 3.2921 1.8883 70.824}

test datasheet-output-failed {a run that ngspice failed is read as failed with its message} -body {
    set run [datasheet::parse_output [case_text datasheet_load_failed_out.txt] 1 load ss]
    list [dict get $run state] [dict get $run message] [dict get $run figures]
} -result {failed {ngspice: Error: measure load_vout failed} {}}

test datasheet-output-crashed {a run with another exit status is read as crashed with its last line} -body {
    set run [datasheet::parse_output "load tt iload=50u: vout=3.3\nKilled\n" 137 load tt]
    list [dict get $run state] [dict get $run status] [dict get $run message]
} -result {crashed 137 Killed}

test datasheet-output-garbled {an unknown line in a run's output fails} -body {
    datasheet::parse_output [case_text datasheet_load_garbled_out.txt] 0 load tt
} -returnCodes error -result {load at tt: can't read the line 'the run was cut short here'}

test datasheet-output-other-corner {output of another corner fails} -body {
    datasheet::parse_output [case_text datasheet_load_out.txt] 0 load ss
} -returnCodes error -match glob -result {load at ss: can't read the line 'load tt iload=200u: *}

test datasheet-output-cut {output without its closing line fails} -body {
    datasheet::parse_output "load tt iload=200u: vout=3.2934\n" 0 load tt
} -returnCodes error -result {load at tt: the output ends before its closing line}

test datasheet-output-status {figures read in full under a failing status fail} -body {
    datasheet::parse_output [case_text datasheet_load_out.txt] 1 load tt
} -returnCodes error -result {load at tt: exit status 1 with every figure read}

test datasheet-output-mismatch {a sampled run that prints only its spread is read} -body {
    set run [datasheet::parse_output [case_text datasheet_trips_out.txt] 0 trips tt]
    list [dict get $run state] [dict get $run figures] [string range [dict get $run ranges] 0 25]
} -result {ran {} trip_rise_v=2.6005..2.6265}

# Lay out a trace run whose figures signoff sim only counted
proc lay_out_counted {folder run_lines post_lines} {
    global cases
    file delete -force $folder
    file mkdir $folder/trace_tt/spec/trace/tt
    set handle [open $folder/trace_tt.out w]
    puts $handle "trace tt: vout_final=3.2759, first_main=3.1646e-06 and 2 more"
    puts $handle "Not a sign-off. Schematic of supervisor and 4 more; runs in $folder/trace_tt/spec"
    close $handle
    set handle [open $folder/trace_tt.status w]
    puts $handle 0
    close $handle
    file copy $cases/datasheet_commit.txt $folder/trace_tt.commit
    foreach name {run post} lines [list $run_lines $post_lines] {
        set handle [open $folder/trace_tt/spec/trace/tt/$name.log w]
        puts $handle [join $lines \n]
        close $handle
    }
}

test datasheet-output-counted {figures that signoff sim only counted are read from the run's logs} -body {
    lay_out_counted $scratch/counted {"vout_final          =  3.275900e+00 from=  2.55e-05 to=  2.65e-05" "first_main          =  3.164600e-06" "step_recovery_us = 7.5731e-01"} {"worst forward junction: xdut.xcore.xsbip:db" "forward_v = 0.1426"}
    dict get [datasheet::read_run $scratch/counted/trace_tt trace tt] figures
} -result {vout_final 3.275900e+00 first_main 3.164600e-06 step_recovery_us 7.5731e-01 forward_v 0.1426}

test datasheet-output-counted-short {a run log that holds fewer figures than were counted fails} -body {
    lay_out_counted $scratch/counted_short {"vout_final          =  3.275900e+00" "first_main          =  3.164600e-06"} {"forward_v = 0.1426"}
    datasheet::read_run $scratch/counted_short/trace_tt trace tt
} -returnCodes error -result {trace at tt: the run log does not hold the 4 figures that signoff sim counted}

test datasheet-output-empty {output with only its closing line fails} -body {
    datasheet::parse_output "Not a sign-off. Schematic of power_good; runs in x\n" 0 trips tt
} -returnCodes error -result {trips at tt: no figures and no message}

test datasheet-status-garbled {a garbled exit status fails} -body {
    set path [makeFile "zero\n" datasheet_status_garbled.txt]
    datasheet::read_status $path
} -returnCodes error -match glob -result {*can't read the exit status 'zero'}

test datasheet-commit {a commit is read with its changed flag} -body {
    list [datasheet::read_commit $cases/datasheet_commit.txt] [datasheet::read_commit $cases/datasheet_commit_changed.txt]
} -result {{5e9a6cf 0 {}} {5e9a6cf 1 9416536}}

test datasheet-commit-garbled {a garbled commit fails} -body {
    datasheet::read_commit $cases/datasheet_commit_garbled.txt
} -returnCodes error -match glob -result {*can't read the commit 'HEAD detached'}

test datasheet-commit-missing {a missing commit file fails} -body {
    datasheet::read_commit $cases/datasheet_no_such_commit.txt
} -returnCodes error -match glob -result {no file *datasheet_no_such_commit.txt}

test datasheet-commit-words {commits of several runs are named with any change} -body {
    set runs [list [dict create commit {5e9a6cf 0 {}}] [dict create commit {5e9a6cf 1 9416536}] [dict create commit {1234abc 0 {}}]]
    list [datasheet::commit_words [lrange $runs 0 0]] [datasheet::commit_words [lrange $runs 0 1]] \
        [datasheet::commit_words [linsert $runs end [dict create commit {5e9a6cf 1 0abcdef}]]]
} -result {{commit 5e9a6cf} {commit 5e9a6cf with uncommitted changes (sources 9416536)} {commit 5e9a6cf and 1234abc with uncommitted changes that differ between runs (sources 9416536, 0abcdef)}}

test datasheet-commit-words-many {more than three source states are counted} -body {
    set runs [lmap digest {1111111 2222222 3333333 4444444} { dict create commit [list 5e9a6cf 1 $digest] }]
    datasheet::commit_words $runs
} -result {commit 5e9a6cf with uncommitted changes, in 4 source states}

test datasheet-commit-text {the commit line reads back as written} -body {
    set path [makeFile [datasheet::commit_text 5e9a6cf 1 9416536] datasheet_commit_written.txt]
    list [datasheet::commit_text 5e9a6cf 0 ""] [datasheet::read_commit $path]
} -result {5e9a6cf {5e9a6cf 1 9416536}}

test datasheet-commit-text-garbled {a changed tree without its digest fails} -body {
    datasheet::commit_text 5e9a6cf 1 ""
} -returnCodes error -result {can't use the sources digest ''}

test datasheet-core-view {the core's view is read from the run's cells} -body {
    list [datasheet::core_view $cases/datasheet_cells_extracted.spice] [datasheet::core_view $cases/datasheet_cells_schematic.spice]
} -result {extracted schematic}

test datasheet-core-missing {cells without the core fail} -body {
    datasheet::core_view $cases/datasheet_cells_none.spice
} -returnCodes error -match glob -result {*holds no pump_core}

test datasheet-view-words {mixed views are said so} -body {
    set extracted [dict create state ran view extracted]
    set schematic [dict create state ran view schematic]
    set failed [dict create state failed]
    list [datasheet::view_words [list $extracted $failed]] [datasheet::view_words [list $schematic $extracted]]
} -result {{extracted core} {extracted core in some runs, schematic core in others}}

# Traces

test datasheet-trace {a wrdata file is read by column name} -body {
    set trace [datasheet::read_trace $cases/datasheet_vout.txt {v(en) v(cathode)}]
    list [llength [dict get $trace time]] [lindex [dict get $trace time] 20] [lindex [dict get $trace v(cathode)] 0] [lindex [dict get $trace v(en)] 20]
} -result {81 1.0000000000e-06 4.0000000000e-01 1.8000000000e+00}

test datasheet-trace-settle {an exponential of 0.5 us settles into 2 % of 3 V at 2.885 us} -body {
    set trace [datasheet::read_trace $cases/datasheet_vout.txt v(cathode)]
    set time [datasheet::last_crossing [dict get $trace time] [dict get $trace v(cathode)] [expr {0.98 * 3.0}]]
    format %.3f [expr {$time * 1e6}]
} -result 2.885

test datasheet-last-crossing {the last of several crossings is taken, falling ones too} -body {
    set times {0 1 2 3 4 5}
    list [datasheet::last_crossing $times {0 2 0 2 2 2} 1] [datasheet::last_crossing $times {2 2 2 2 0 0} 1]
} -result {2.5 3.5}

test datasheet-last-crossing-never {a trace that never reaches the level fails} -body {
    datasheet::last_crossing {0 1 2} {0 0.5 0.9} 1
} -returnCodes error -result {the trace never crosses 1}

test datasheet-trace-column {a missing column fails} -body {
    datasheet::read_trace $cases/datasheet_vout.txt v(vbulk)
} -returnCodes error -match glob -result {*no column v(vbulk)}

test datasheet-trace-short-line {a line with a missing field fails} -body {
    datasheet::read_trace $cases/datasheet_vout_garbled.txt v(cathode)
} -returnCodes error -match glob -result {*2 fields where the header has 3*}

test datasheet-trace-nan {a value that is not a number fails} -body {
    datasheet::read_trace $cases/datasheet_vout_nan.txt v(cathode)
} -returnCodes error -match glob -result {*can't read the value 'nan'}

test datasheet-trace-missing {a missing trace fails} -body {
    datasheet::read_trace $cases/datasheet_no_such_trace.txt v(cathode)
} -returnCodes error -match glob -result {no file *}

test datasheet-window-peak {the peak inside the window wins over a larger one outside, in either order} -body {
    set times {0 1 2 3 4}
    set values {0.9 0.1 0.3 0.2 0.8}
    set window {0 1 1 1 0}
    list [datasheet::window_peak $times $values $window] \
        [datasheet::window_peak [lreverse $times] [lreverse $values] [lreverse $window]]
} -result {{0.3 2} {0.3 2}}

test datasheet-window-negative {a negative peak stays negative} -body {
    datasheet::window_peak {0 1 2} {-0.4 -0.2 -0.3} {1 1 1}
} -result {-0.2 1}

test datasheet-window-closed {a window that never opens fails} -body {
    datasheet::window_peak {0 1 2} {0.1 0.2 0.3} {0 0 0}
} -returnCodes error -result {the window never opens}

test datasheet-intervals {open stretches of a window are found, at both ends too} -body {
    list [datasheet::intervals {0 1 2 3 4 5 6} {1 1 0 0 1 1 1}] [datasheet::intervals {0 1 2} {0 0 0}]
} -result {{{0 1} {4 6}} {}}

# Samples and extremes

test datasheet-samples {the trips of every sample are read} -setup {
    file delete -force $scratch/samples
    foreach index {1 2} {
        file mkdir $scratch/samples/tt_sample_$index
        file copy $cases/datasheet_sample_$index.txt $scratch/samples/tt_sample_$index/run.log
    }
} -body {
    datasheet::read_samples $scratch/samples tt 2
} -result {{1 2.614496e+00 2.496882e+00} {2 2.598100e+00 2.480600e+00}}

test datasheet-samples-missing {a missing sample fails} -body {
    datasheet::read_samples $scratch/samples tt 3
} -returnCodes error -match glob -result {no file *tt_sample_3/run.log}

test datasheet-samples-extra {more samples than asked for fail} -body {
    datasheet::read_samples $scratch/samples tt 1
} -returnCodes error -match glob -result {*holds more than 1 samples}

test datasheet-samples-failed {a sample whose measure failed fails} -setup {
    file delete -force $scratch/failed
    file mkdir $scratch/failed/tt_sample_1
    file copy $cases/datasheet_sample_failed.txt $scratch/failed/tt_sample_1/run.log
} -body {
    datasheet::read_samples $scratch/failed tt 1
} -returnCodes error -match glob -result {*: no trip_rise_v}

test datasheet-samples-garbled {a garbled trip fails} -setup {
    file delete -force $scratch/garbled
    file mkdir $scratch/garbled/tt_sample_1
    file copy $cases/datasheet_sample_garbled.txt $scratch/garbled/tt_sample_1/run.log
} -body {
    datasheet::read_samples $scratch/garbled tt 1
} -returnCodes error -match glob -result {*trip_rise_v is '2.59x8e+00'}

test datasheet-extremes {the least and greatest are picked in either order} -body {
    list [datasheet::extremes {2.61 2.58 2.64 2.60}] [datasheet::extremes [lreverse {2.61 2.58 2.64 2.60}]]
} -result {{2.58 1 2.64 2} {2.58 2 2.64 1}}

test datasheet-extremes-empty {no values fail} -body {
    datasheet::extremes {}
} -returnCodes error -result {no values}

test datasheet-post {the post script's junctions are read by window} -body {
    datasheet::post_junctions $cases/datasheet_post.txt
} -result {all xdut.xcore.xml4:db ramp xdut.xboost.xiep:db run xdut.xboost.xpp:db}

test datasheet-post-garbled {a post log without the worst junction fails} -body {
    datasheet::post_junctions $cases/datasheet_post_garbled.txt
} -returnCodes error -match glob -result {*names no worst forward junction}

test datasheet-load {loads are read in uA} -body {
    list [datasheet::load_ua 0] [datasheet::load_ua 50u] [datasheet::load_ua 1000u] [datasheet::load_ua 1m]
} -result {0 50 1000 1000}

test datasheet-load-garbled {a load without its unit fails} -body {
    datasheet::load_ua 200
} -returnCodes error -result {can't read the load '200'}

test datasheet-options {options are read, every one required} -body {
    list [datasheet::options {-runs a -out b} {runs out}] [catch {datasheet::options {-runs a} {runs out}} message] $message
} -result {{runs a out b} 1 {no -out given}}

test datasheet-options-unknown {an unknown option fails} -body {
    datasheet::options {-runs a -colour b} {runs}
} -returnCodes error -result {unknown option -colour}

# Decks

test datasheet-start-deck {the start deck takes the load as a parameter from the start and writes VOUT} -body {
    set text [datasheet::start_deck [case_text datasheet_pump.sp] benches/pump.sp]
    expr {$text eq [case_text datasheet_start_expected.sp] ? "same" : $text}
} -result same

test datasheet-load-deck {the load deck steps to the load at 5 us and measures it before 7 us} -body {
    set text [datasheet::load_deck [case_text datasheet_pump.sp] benches/pump.sp]
    expr {$text eq [case_text datasheet_load_expected.sp] ? "same" : $text}
} -result same

test datasheet-deck-two-loads {a deck with two load sources fails, for either bench} -body {
    set text [case_text datasheet_pump_two_loads.sp]
    list [catch {datasheet::start_deck $text benches/pump.sp} first] $first \
        [catch {datasheet::load_deck $text benches/pump.sp} second] $second
} -result {1 {expected one load source line, found 2} 1 {expected one load source line, found 2}}

test datasheet-load-deck-length {the step follows the pump deck's own stop time} -body {
    set lines [split [datasheet::load_deck [case_text datasheet_pump_long.sp] benches/pump.sp] \n]
    list [lsearch -inline -regexp $lines {^iload}] [lsearch -inline -regexp $lines {^tran}] \
        [lsearch -inline -regexp $lines {^meas tran settled}] [lsearch -inline -regexp $lines {^meas tran load_vout}]
} -result {{iload cathode rx pwl(0 0 0.2u 200u 7u 200u 7.01u {iload})} {tran 0.5n 9u} {meas tran settled when v(cathode)=1 cross=last to=7u} {meas tran load_vout avg v(cathode) from=8u to=9u}}

test datasheet-load-deck-stop {a stop time that is not in microseconds fails} -body {
    datasheet::load_deck [string map {{tran 0.5n 7u} {tran 0.5n 7000n}} [case_text datasheet_pump_long.sp]] benches/pump.sp
} -returnCodes error -result {can't read the stop time of 'tran 0.5n 7000n'}

test datasheet-write-unchanged {a deck is written only where its text changes} -body {
    set path [file join $scratch deck.sp]
    file delete -force $path
    list [datasheet::write_file $path "a\n"] [datasheet::write_file $path "a\n"] [datasheet::write_file $path "b\n"]
} -result {1 0 1}

test datasheet-deck-no-title {a deck without its title line fails} -body {
    datasheet::start_deck "* no title\niload cathode rx pwl(0 0 0.2u 200u)\n.control\nlet pout = v(cathode)*200u\n.endc\n.end\n" benches/pump.sp
} -returnCodes error -result {benches/pump.sp has no title line}

test datasheet-forward-pairs {only pFET junctions are taken, source or drain above the well} -body {
    datasheet::forward_pairs $cases/datasheet_sequence.sp
} -result {{out well} {vdd well}}

test datasheet-trace-lines {the worst of the pairs is kept at each time step} -body {
    datasheet::trace_lines {{out well} {vdd well}}
} -result {{* worst pFET forward voltage at each time step, over 2 differences} {let forward_trace = v(out)-v(well)} {let forward_step = v(vdd)-v(well)} {let forward_trace = forward_trace+(forward_step-forward_trace)*(forward_step gt forward_trace)}}

test datasheet-sequence-deck {the sequence deck writes the trace and its windows before the end of control} -body {
    set text [datasheet::sequence_deck [case_text datasheet_sequence.sp] benches/sequence.sp {{out well} {vdd well}}]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines end-3] [lindex $lines end-2]
} -result {{boapump power-state sequence bench with the forward trace} {.include ../datasheet_block.spice} {wrdata forward.txt forward_trace v(vdd) v(cathode) probe_window ramp_window run_window} .endc}

test datasheet-sequence-deck-window {a sequence deck without its run window fails} -body {
    datasheet::sequence_deck [case_text datasheet_sequence_no_window.sp] benches/sequence.sp {{out well}}
} -returnCodes error -result {benches/sequence.sp defines no run_window}

# Collection and record

proc record_of {folder} {
    global root
    set runs [datasheet::collect $folder tt 200u 700u 2]
    return [sweeps::record $runs tt 200u 700u 2 [file join $root signoff boapump.limits.toml]]
}

proc write_out {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

test datasheet-collect {a laid-out folder is collected with its figures, views and samples} -setup {
    lay_out_runs $scratch/runs
} -body {
    set runs [datasheet::collect $scratch/runs tt 200u 700u 2]
    list [dict get $runs load tt 200u view] [dict get $runs load tt 200u load_ua] [dict get $runs start tt 700u figures vout] \
        [dict get $runs trace tt figures forward_v] [dict get $runs trace tt junctions all] \
        [llength [dict get $runs trips tt samples]] [datasheet::commit_words [datasheet::all_runs $runs]]
} -result {extracted 200 0.26189 0.1607 xdut.xcore.xml4:db 2 {commit 5e9a6cf}}

test datasheet-collect-missing {a run without its status fails} -setup {
    lay_out_runs $scratch/runs
    file delete $scratch/runs/trips_tt.status
} -body {
    datasheet::collect $scratch/runs tt 200u 700u 2
} -returnCodes error -match glob -result {no file *trips_tt.status}

test datasheet-collect-figure {a load run without its figures at the load fails} -setup {
    lay_out_runs $scratch/runs
    write_out $scratch/runs/load_tt_200u.out [list \
        "load tt iload=200u: vout=3.2921, settled=2.8893e-06, wake_us=1.8883" \
        "Not a sign-off. Schematic of supervisor; runs in $scratch/runs/load_tt_200u/spec"]
} -body {
    datasheet::collect $scratch/runs tt 200u 700u 2
} -returnCodes error -result {load_tt_200u printed no load_vout}

test datasheet-record {the record gives the figures and says which run failed} -setup {
    lay_out_runs $scratch/runs
    write_out $scratch/runs/load_tt_200u.out [list \
        "load tt iload=200u: ngspice: Error: measure load_vout failed" \
        "Not a sign-off. Schematic of supervisor; runs in $scratch/runs/load_tt_200u/spec"]
    write_out $scratch/runs/load_tt_200u.status 1
} -body {
    set text [record_of $scratch/runs]
    list [regexp -line {^200\s+tt\s+-\s+-\s+-\s+-\s+failed: ngspice: Error: measure load_vout failed$} $text] \
        [regexp -line {^tt\s+2\.598\s+2\.614\s+2\.481\s+2\.497\s+every sample within$} $text] \
        [regexp -line {^load_tt_200u\s+failed: ngspice} $text] \
        [regexp {on commit 5e9a6cf\.} $text]
} -result {1 1 1 1}

test datasheet-record-figures {each run's figures land in their rows} -setup {
    lay_out_runs $scratch/runs
} -body {
    set text [record_of $scratch/runs]
    list [regexp -line {^tt\s+3\.292\s+1\.89\s+extracted\s+2\.75 V met, 3 us met$} $text] \
        [regexp -line {^200\s+tt\s+3\.292\s+24\.1\s+70\.8\s+extracted\s+60 % met$} $text] \
        [regexp -line {^700\s+tt\s+0\.262\s+68\.8\s+3\.99\s+extracted\s+below 2\.75 V$} $text] \
        [regexp {Every run finished} $text] \
        [regexp -line {^- The peak pFET forward voltage over the supply ramps is 0\.424 V, above the 0\.25 V maximum\.$} $text] \
        [regexp {while VDD is within 90 % of its level is} $text]
} -result {1 1 1 1 1 0}

test datasheet-record-miss {figures at 200 uA that miss their limits are listed} -setup {
    lay_out_runs $scratch/runs
    write_out $scratch/runs/load_tt_200u.out [list \
        "load tt iload=200u: vout=2.7012, settled=4.19e-06, wake_us=3.1892, load_vout=2.7001, load_ripple_mv=25.0, load_efficiency_pct=58.4" \
        "Not a sign-off. Schematic of supervisor; runs in $scratch/runs/load_tt_200u/spec"]
} -body {
    set text [record_of $scratch/runs]
    list [regexp -line {^tt\s+2\.701\s+3\.19\s+extracted\s+2\.75 V missed, 3 us missed$} $text] \
        [regexp -line {^- VOUT at 200 uA at tt is 2\.701 V, below the 2\.75 V minimum\.$} $text] \
        [regexp -line {^- The efficiency at 200 uA at tt is 58\.4 %, below the 60 % minimum\.$} $text] \
        [regexp -line {^- The wake time at tt is 3\.19 us, above the 3 us maximum\.$} $text]
} -result {1 1 1 1}

# Plots

test datasheet-plot-wake-check {a trace that disagrees with the printed settling time fails before plotting} -setup {
    lay_out_runs $scratch/runs
    file copy $cases/datasheet_vout.txt $scratch/runs/load_tt_200u/spec/load/tt_iload_200u/vout.txt
    write_out $scratch/runs/load_tt_200u.out [list \
        "load tt iload=200u: vout=3.0, settled=2.8892e-06, wake_us=1.8892, load_vout=3.0, load_ripple_mv=25.0, load_efficiency_pct=71.1" \
        "Not a sign-off. Schematic of supervisor; runs in $scratch/runs/load_tt_200u/spec"]
} -body {
    set runs [datasheet::collect $scratch/runs tt 200u 700u 2]
    file mkdir $scratch/plots
    plots::wake $runs tt $scratch/plots $scratch/plots/wake.png
} -returnCodes error -match glob -result {load_tt_200u: the trace settles at 2.88499*e-*6 s, the bench printed 2.8892e-06 s}

test datasheet-plot-colour {a corner without a colour fails} -body {
    plots::color nokit_corner
} -returnCodes error -result {no colour for the corner nokit_corner}

cleanupTests
