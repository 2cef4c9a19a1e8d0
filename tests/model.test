# Model bench measures and fits
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts model.tcl]

# Synthetic stepped ramp: one level a half-period, with a zero-mean sawtooth on it
proc stepped_ramp {start final factor ripple count} {
    set rows {}
    set error [expr {$final - $start}]
    for {set stroke 0} {$stroke < $count} {incr stroke} {
        set error [expr {$error * $factor}]
        set level [expr {$final - $error}]
        for {set step 0} {$step <= 25} {incr step} {
            set time [expr {($stroke * 25 + $step) * 1.0e-9}]
            lappend rows [list $time [expr {$level + $ripple * (0.5 - $step / 25.0)}]]
        }
    }
    return $rows
}

# Synthetic wake: each stroke rises by the smaller of a fixed step and a share of the error
proc limited_means {start final factor step count} {
    set means {}
    set level $start
    for {set stroke 0} {$stroke < $count} {incr stroke} {
        set rise [expr {min($step, ($final - $level) * (1.0 - $factor))}]
        set level [expr {$level + $rise}]
        lappend means $level
    }
    return $means
}

# Synthetic exponential approach with a start time, one sample a nanosecond
proc exponential {start final tau delay stop} {
    set rows {}
    for {set step 0} {$step <= $stop} {incr step} {
        set time [expr {$step * 1.0e-9}]
        if {$time < $delay} {
            set value $start
        } else {
            set value [expr {$final - ($final - $start) * exp(-($time - $delay) / $tau)}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

# Reading records
test model-read-known {a record is read row by row} -body {
    set rows [model::read_samples $cases/model_ramp_line.txt 2]
    list [llength $rows] [lindex $rows end]
} -result {3 {1.0e-6 2.0}}

test model-read-missing {a missing record fails} -body {
    model::read_samples $cases/no_such_record.txt 2
} -returnCodes error -match glob -result {no samples in*}

test model-read-garbled {a value that is no number fails} -body {
    model::read_samples $cases/model_garbled.txt 2
} -returnCodes error -match glob -result {*can't read the line '1.0e-9 nan'}

test model-read-short-row {a row with a column missing fails} -body {
    model::read_samples $cases/model_short_row.txt 3
} -returnCodes error -match glob -result {*can't read the line '1.0e-6 2.4'}

test model-read-backwards {a record whose time runs backwards fails} -body {
    model::read_samples $cases/model_backwards.txt 2
} -returnCodes error -match glob -result {*time runs backwards*}

# Means and swings
test model-mean-known {the time average of a ramp over part of it} -body {
    set rows [model::read_samples $cases/model_ramp_line.txt 2]
    list [format %.4f [model::mean $rows 1 0 1.0e-6]] [format %.4f [model::mean $rows 1 0.5e-6 1.0e-6]]
} -result {1.0000 1.5000}

test model-peak-known {the swing of a ramp inside a window} -body {
    set rows [model::read_samples $cases/model_ramp_line.txt 2]
    format %.4f [model::peak_to_peak $rows 1 0.25e-6 0.75e-6]
} -result 1.0000

test model-mean-sawtooth {a sawtooth's mean is its level and its swing the ripple} -body {
    set rows [stepped_ramp 3.0 3.0 0.5 0.025 40]
    list [format %.4f [model::mean $rows 1 100e-9 900e-9]] [format %.4f [model::peak_to_peak $rows 1 100e-9 900e-9]]
} -result {3.0000 0.0250}

test model-mean-uncovered {a window beyond the record fails} -body {
    set rows [model::read_samples $cases/model_ramp_line.txt 2]
    model::mean $rows 1 0.5e-6 2.0e-6
} -returnCodes error -match glob -result {the samples do not cover*}

# Settling
test model-settle-known {an exponential settles into 2 % after tau times ln 20 of its 1.2 V step} -body {
    set rows [exponential 1.8 3.0 200e-9 1.0e-6 3000]
    format %.1f [expr {[model::settle_time $rows 1 3.0 0.02 1.0e-6] * 1e9}]
} -result 599.1

test model-settle-start {the settling time counts from the start it is given} -body {
    set rows [exponential 1.8 3.0 200e-9 1.0e-6 3000]
    format %.1f [expr {[model::settle_time $rows 1 3.0 0.02 0.5e-6] * 1e9}]
} -result 1099.1

test model-settle-last {the last crossing wins, whichever dip is deeper} -body {
    set early {{0 2.0} {1e-6 2.90} {2e-6 3.0} {3e-6 2.93} {4e-6 3.0} {5e-6 3.0}}
    set late {{0 2.0} {1e-6 2.93} {2e-6 3.0} {3e-6 2.90} {4e-6 3.0} {5e-6 3.0}}
    list [format %.3f [expr {[model::settle_time $early 1 3.0 0.02 0] * 1e6}]] \
        [format %.3f [expr {[model::settle_time $late 1 3.0 0.02 0] * 1e6}]]
} -result {3.143 3.400}

test model-settle-never {a record that never reaches the band fails} -body {
    model::settle_time {{0 1.8} {1e-6 2.0} {2e-6 2.1}} 1 3.0 0.02 0
} -returnCodes error -match glob -result {never crosses*}

# Trip points
test model-trips-known {the rising and falling trips of a known detector record} -body {
    set rows [model::read_samples $cases/model_detector.txt 3]
    lmap value [model::trip_points $rows 1 2 0.9] { format %.3f $value }
} -result {2.625 2.525}

test model-trips-no-fall {a record without a falling edge fails} -body {
    set rows [model::read_samples $cases/model_detector_no_fall.txt 3]
    model::trip_points $rows 1 2 0.9
} -returnCodes error -match glob -result {no fall through 0.9}

# Line and ripple fits
test model-line-known {a line of known gain and output resistance} -body {
    set fit [model::fit_line 100e-6 3.09 300e-6 2.79 1.8]
    list [format %.4f [dict get $fit gain]] [format %.1f [dict get $fit rout]]
} -result {0.9000 1500.0}

test model-line-order {the loads give the same line in either order} -body {
    set first [model::fit_line 100e-6 3.09 300e-6 2.79 1.8]
    set second [model::fit_line 300e-6 2.79 100e-6 3.09 1.8]
    list [format %.1f [dict get $first rout]] [format %.1f [dict get $second rout]]
} -result {1500.0 1500.0}

test model-line-factor {twice the droop gives twice the output resistance} -body {
    format %.1f [dict get [model::fit_line 100e-6 3.09 300e-6 2.49 1.8] rout]
} -result 3000.0

test model-line-sign {an output that rises with the load fails} -body {
    model::fit_line 100e-6 2.79 300e-6 3.09 1.8
} -returnCodes error -match glob -result {*not positive}

test model-line-same-load {two runs at one load fail} -body {
    model::fit_line 200e-6 3.0 200e-6 2.9 1.8
} -returnCodes error -match glob -result {both runs have the load*}

test model-line-vout {the fitted line gives VOUT at another supply and load} -body {
    format %.4f [model::line_vout [dict create gain 0.98 rout 1200.0] 1.62 200e-6]
} -result 2.9352

test model-line-vout-resistance {twice the output resistance takes twice the drop} -body {
    set line [dict create gain 1.0 rout 2400.0]
    format %.4f [expr {3.24 - [model::line_vout $line 1.62 200e-6]}]
} -result 0.4800

test model-ripple-known {a ripple of known zero and slope, in either order} -body {
    set first [model::fit_ripple 100e-6 0.015 300e-6 0.035]
    set second [model::fit_ripple 300e-6 0.035 100e-6 0.015]
    lmap fit [list $first $second] { list [format %.4f [dict get $fit zero]] [format %.1f [dict get $fit slope]] }
} -result {{0.0050 100.0} {0.0050 100.0}}

# Ramp factor
test model-ramp-known {a stepped ramp of known factor, through the half-period means} -body {
    set rows [stepped_ramp 1.8 3.2 0.83 0.025 80]
    set means [model::window_means $rows 1 0 25e-9 79]
    format %.4f [model::ramp_factor $means 3.2 0.02]
} -result 0.8300

test model-ramp-factor {a slower ramp gives its own factor} -body {
    set rows [stepped_ramp 1.8 3.2 0.9 0.025 80]
    set means [model::window_means $rows 1 0 25e-9 79]
    format %.4f [model::ramp_factor $means 3.2 0.02]
} -result 0.9000

test model-ramp-overshoot {a ramp that passes its final level fails} -body {
    model::ramp_factor {2.0 2.6 3.3 3.1 3.0} 3.2 0.001
} -returnCodes error -match glob -result {*overshoots*}

test model-ramp-short {a ramp inside the band after two half-periods fails} -body {
    model::ramp_factor {2.0 3.0 3.2 3.2} 3.2 0.02
} -returnCodes error -match glob -result {only 2 half-periods*}

test model-ramp-unsettled {a ramp that never reaches the band fails} -body {
    model::ramp_factor {2.0 2.2 2.4 2.5} 3.2 0.02
} -returnCodes error -match glob -result {*does not reach the band*}

test model-ramp-limited {a wake of known step and factor} -body {
    set fit [model::ramp_fit [limited_means 1.8 3.3 0.85 0.07 120] 3.3 0.02]
    list [format %.4f [dict get $fit step]] [format %.4f [dict get $fit factor]]
} -result {0.0700 0.8500}

test model-ramp-limited-factor {half the step and another factor are told apart} -body {
    set fit [model::ramp_fit [limited_means 1.8 3.3 0.9 0.035 160] 3.3 0.02]
    list [format %.4f [dict get $fit step]] [format %.4f [dict get $fit factor]]
} -result {0.0350 0.9000}

test model-ramp-limited-flat {a wake that never leaves its largest step fails} -body {
    model::ramp_fit {1.8 1.9 2.0 2.1 2.2 2.3} 3.3 0.02
} -returnCodes error -match glob -result {*keeps its largest step*}

test model-ramp-limited-falling {a record that never rises fails} -body {
    model::ramp_fit {2.3 2.2 2.1 2.0 1.9} 3.3 0.02
} -returnCodes error -match glob -result {the ramp never rises}

test model-stroke-charge {a 70 mV rise on 100 pF at 200 uA takes 12 pC} -body {
    format %.2f [expr {[model::stroke_charge 0.07 200e-6 100e-12 25e-9] * 1e12}]
} -result 12.00

test model-hold-known {a 58 mV drop at 200 uA is 290 ohm} -body {
    format %.1f [model::fit_hold 1.8 1.742 200e-6]
} -result 290.0

test model-hold-sign {a held output above the supply fails} -body {
    model::fit_hold 1.8 1.85 200e-6
} -returnCodes error -match glob -result {*not below the supply*}

test model-settled-known {a settled record gives its level and swing} -body {
    set rows [stepped_ramp 3.0 3.0 0.5 0.02 80]
    set figures [model::settled_figures $rows {1.0e-6 2.0e-6} 3e-3]
    list [format %.4f [dict get $figures vout]] [format %.4f [dict get $figures ripple]]
} -result {3.0000 0.0200}

test model-settled-moving {a 1.2 V exponential of 1 us rises 83 mV between the halves of 1.5 to 2.5 us and is unsettled} -body {
    set rows [exponential 1.8 3.0 1.0e-6 0 2500]
    set figures [model::settled_figures $rows {1.5e-6 2.5e-6} 3e-3]
    list [dict get $figures settled] [format %.3f [dict get $figures drift]]
} -result {0 0.083}

test model-settled-falling {a record falling over its window is unsettled with a negative drift} -body {
    set rows [exponential 3.0 1.8 1.0e-6 0 2500]
    set figures [model::settled_figures $rows {1.5e-6 2.5e-6} 3e-3]
    list [dict get $figures settled] [format %.3f [dict get $figures drift]]
} -result {0 -0.083}

test model-settled-flag {a settled record is marked settled} -body {
    set rows [stepped_ramp 3.0 3.0 0.5 0.02 80]
    dict get [model::settled_figures $rows {1.0e-6 2.0e-6} 3e-3] settled
} -result 1

# Deck writing
test model-top-known {the given cells' includes are dropped and the others inlined with the root} -body {
    set text [model::top_netlist $cases/model_top.spice {given} /project]
    list [regexp {given from the bench's netlist} $text] [regexp {sim_args=\["/project/build/rtl/other.vvp"\]} $text] \
        [regexp -line {^\.include} $text] [regexp -line {^r1 A B 1k} $text]
} -result {1 1 0 0}

test model-top-mixed {an include that holds a given cell beside another fails} -body {
    model::top_netlist $cases/model_top_mixed.spice {given} /project
} -returnCodes error -match glob -result {*beside others: given, extra}

test model-top-missing {a missing include fails} -body {
    model::top_netlist $cases/model_top_missing_include.spice {} /project
} -returnCodes error -match glob -result {no file*}

test model-deck-known {the title stays first, then the includes and parameters} -setup {
    set path [file join [makeDirectory model_decks] deck.sp]
} -body {
    model::write_deck $cases/model_deck.sp $path {/a/header.spice /a/cells.spice} {load 100e-6}
    lrange [split [model::slurp $path] "\n"] 0 4
} -cleanup {
    removeDirectory model_decks
} -result {{model deck title} {.include /a/header.spice} {.include /a/cells.spice} {.param load=100e-6} {vdd vdd 0 {vdd}}}

test model-instances {the subcircuits a netlist uses, without the kit's devices} -body {
    model::instances "xa a b sky130_fd_sc_hd__buf_1 w=1\nXdut a b boapump\nxc a b sky130_fd_pr__cap_mim_m3_1 w=100 l=100\n* x comment"
} -result {sky130_fd_sc_hd__buf_1 boapump}

test model-log-error {an error line in an ngspice log is found} -body {
    model::log_errors $cases/model_ngspice_error.txt
} -result {{Error: no such vector cathode}}

test model-log-clean {a clean ngspice log has no error} -body {
    model::log_errors $cases/model_ngspice_clean.txt
} -result {}

# The bench as a whole
test model-script-no-corner {the bench fails outside signoff, where no corner is set} -body {
    set environment [array get ::env]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {exec tclsh [file join $root scripts model.tcl] 2>@1} output]
    array set ::env $environment
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

# The model itself in Icarus with the sequencer
test model-sv-settled {the model settles on GAIN x 2VDD - IOUT x ROUT with its ripple} -setup {
    set dir [makeDirectory model_icarus]
} -body {
    set sources [list $root/benches/model/tb_model.sv $root/rtl/sequencer.sv $root/rtl/boapump_model.sv]
    exec iverilog -g2012 -s tb_model -o $dir/model.vvp -P tb_model.STOP_NS=6000 -P tb_model.GAIN=0.9 -P tb_model.ROUT=2000 \
        -P tb_model.RIPPLE_ZERO=0.005 -P tb_model.RIPPLE_SLOPE=100 {*}$sources
    exec vvp -n $dir/model.vvp +samples=$dir/model.txt
    set rows [model::read_samples $dir/model.txt 3]
    set figures [model::output_figures $rows]
    list [format %.3f [dict get $figures vout]] [format %.1f [expr {[dict get $figures ripple] * 1000}]] \
        [expr {[dict get $figures wake] > 1.0e-6 && [dict get $figures wake] < 3.0e-6}]
} -cleanup {
    removeDirectory model_icarus
} -result {2.840 25.0 1}

test model-sv-wake {the model's own wake gives back its stroke step and ramp factor} -setup {
    set dir [makeDirectory model_icarus_wake]
} -body {
    set sources [list $root/benches/model/tb_model.sv $root/rtl/sequencer.sv $root/rtl/boapump_model.sv]
    exec iverilog -g2012 -s tb_model -o $dir/model.vvp -P tb_model.STOP_NS=6000 -P tb_model.GAIN=0.9 -P tb_model.ROUT=2000 \
        -P tb_model.RAMP_FACTOR=0.8 -P tb_model.STROKE_CHARGE=12e-12 {*}$sources
    exec vvp -n $dir/model.vvp +samples=$dir/model.txt
    set rows [model::read_samples $dir/model.txt 3]

    # Take the half-periods from the first stroke after the hold
    set means [model::window_means $rows 1 2.16e-6 25e-9 60]
    set fit [model::ramp_fit $means 2.84 0.02]
    list [format %.1f [expr {[dict get $fit step] * 1e3}]] [format %.3f [dict get $fit factor]]
} -cleanup {
    removeDirectory model_icarus_wake
} -result {70.0 0.800}

cleanupTests
