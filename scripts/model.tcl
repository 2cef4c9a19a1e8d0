#!/usr/bin/env tclsh
# Model fitting bench

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root scripts model_measure.tcl]
source [file join $model_root scripts model_fit.tcl]

namespace eval model {
    # Bench clock: first rising edge at 10 ns, 25 ns half-period
    variable clock_start 10.0e-9
    variable half_period 25.0e-9

    # Loads of the settled core run and of the wake run, which ends at the specification's 200 uA
    # A load above 200 uA is left out because at ss the core alone cannot hold 300 uA.
    variable light_load 100e-6
    variable load 200e-6
    variable cout 100e-12

    # Settled windows, the last 20 cycles of each run
    # The whole circuit runs a microsecond longer than its own bench, because at ss it is still
    # within 2 % of its final level only from 3.9 us on.
    variable core_window {1.5e-6 2.5e-6}
    variable hold_window {0.25e-6 0.5e-6}
    variable wake_window {3.0e-6 4.0e-6}
    variable pump_window {5.0e-6 6.0e-6}
    variable enable_time 1.001e-6
    variable settle_band 0.02

    # Largest change between the two halves of a settled core window
    variable settled_drift 3e-3

    # Lowest supply of the specification, where VOUT must reach 2.75 V at 200 uA
    variable low_supply 1.62
}

# Read one setting that signoff gives
proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

# Names of the subcircuits in a netlist
proc model::subcircuits {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Read a whole file
proc model::slurp {path} {
    if {![file exists $path]} { error "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Analog top for a deck: the includes of given cells dropped, the others inlined with $ROOT set
# The cells come from signoff's netlist, so that the drawn core is its extracted netlist.
proc model::top_netlist {path cells root} {
    set lines {}
    foreach line [split [slurp $path] "\n"] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines $line
            continue
        }
        set file [file join [file dirname $path] $name]
        set text [slurp $file]
        set names [subcircuits $text]
        if {![llength $names]} { error "$file holds no subcircuit" }
        set given [lmap cell $names { expr {$cell in $cells} }]
        if {0 ni $given} {
            lappend lines "* [join $names {, }] from the bench's netlist"
        } elseif {1 ni $given} {
            lappend lines [string map [list {$ROOT} $root] $text]
        } else {
            error "$file holds cells of the bench's netlist beside others: [join $names {, }]"
        }
    }
    set text [join $lines "\n"]
    if {[string tolower [file rootname [file tail $path]]] ni [subcircuits $text]} {
        error "$path does not define [file rootname [file tail $path]]"
    }
    return $text
}

# Subcircuits that a netlist instantiates, the kit's devices left out
proc model::instances {text} {
    set names {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*x\S*\s} $line]} continue
        set tokens [lmap token [regexp -all -inline {\S+} $line] { expr {[string first = $token] < 0 ? $token : [continue]} }]
        set name [string tolower [lindex $tokens end]]
        if {![string match sky130_fd_pr__* $name] && $name ni $names} { lappend names $name }
    }
    return $names
}

# Deck from a bench file: its title line, then the includes and parameters, then the rest
proc model::write_deck {template path includes parameters} {
    set lines [split [slurp $template] "\n"]
    set deck [list [lindex $lines 0]]
    foreach include $includes { lappend deck ".include $include" }
    dict for {name value} $parameters { lappend deck ".param $name=$value" }
    lappend deck {*}[lrange $lines 1 end]
    set handle [open $path w]
    puts $handle [join $deck "\n"]
    close $handle
}

# Errors that ngspice writes into its log while it still exits with 0
proc model::log_errors {path} {
    set found {}
    foreach line [split [slurp $path] "\n"] {
        if {[regexp -nocase {^\s*error|\merror:|timestep too small|aborted|no such vector|fatal} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run one deck in ngspice in the run folder
proc model::run_deck {name} {
    puts "model: running $name.sp"
    flush stdout
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice failed on $name.sp ($message); see $name.log"
    }
    set errors [log_errors $name.log]
    if {[llength $errors]} { error "ngspice reported in $name.log: [lindex $errors 0]" }
    puts [format "model: %s.sp done in %.0f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# CPU time of every finished child of this process, in seconds
proc model::children_cpu {} {
    set stat [slurp /proc/[pid]/stat]
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# Settled level, ripple and drift of a record over a window
# The drift is the change between the window's two halves, and the window counts as settled while
# it stays within the given limit. An unsettled window is still measured, so that a pump too weak
# to settle shows up in the fitted figures rather than as a stopped bench.
proc model::settled_figures {rows window drift} {
    lassign $window from to
    set middle [expr {0.5 * ($from + $to)}]
    set change [expr {[mean $rows 1 $middle $to] - [mean $rows 1 $from $middle]}]
    return [dict create vout [mean $rows 1 $from $to] ripple [peak_to_peak $rows 1 $from $to] \
        drift $change settled [expr {abs($change) <= $drift}]]
}

# Half-period means of a wake from the first stroke to its settled window
proc model::wake_means {rows window} {
    variable clock_start
    variable half_period
    set count [expr {int(([lindex $window 0] - $clock_start) / $half_period)}]
    return [window_means $rows 1 $clock_start $half_period $count]
}

# Settled level, ripple and wake of a VOUT record
proc model::output_figures {rows} {
    variable pump_window
    variable enable_time
    variable settle_band
    lassign $pump_window from to
    set vout [mean $rows 1 $from $to]
    set ripple [peak_to_peak $rows 1 $from $to]
    set wake [settle_time $rows 1 $vout $settle_band $enable_time]
    set middle [expr {0.5 * ($from + $to)}]
    set drift [expr {[mean $rows 1 $middle $to] - [mean $rows 1 $from $middle]}]
    return [dict create vout $vout ripple $ripple wake $wake drift $drift]
}

# Fit the model at the corner that signoff gives, and compare it with the transistors
proc model::main {root} {
    variable light_load
    variable load
    variable cout
    variable half_period
    variable core_window
    variable hold_window
    variable wake_window
    variable settle_band
    variable settled_drift
    variable pump_window
    variable low_supply

    set dir [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set vdd [setting SIGNOFF_VDD]
    puts "model: corner [setting SIGNOFF_CORNER], VDD $vdd V, [setting SIGNOFF_TEMP] C, in $dir"
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on the path" }
    }
    set cosim [file join $root build rtl sequencer.vvp]
    if {![file exists $cosim] || [file mtime $cosim] < [file mtime [file join $root rtl sequencer.sv]]} {
        error "$cosim is missing or older than rtl/sequencer.sv; run make build"
    }
    set cells [subcircuits [slurp $netlist]]
    foreach cell {pump_core flying_caps power_good} {
        if {$cell ni $cells} { error "$netlist has no $cell" }
    }
    cd $dir

    # Run ngspice on one thread, as signoff does
    set handle [open .spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle

    # Write the decks
    set benches [file join $root benches model]
    set includes [list $header $netlist]
    write_deck $benches/core.sp core.sp $includes [dict create load $light_load]
    write_deck $benches/hold.sp hold.sp $includes [dict create load $load]
    write_deck $benches/wake.sp wake.sp $includes [dict create load $load]
    write_deck $benches/detector.sp detector.sp $includes {}
    set handle [open boapump_top.spice w]
    puts $handle [top_netlist [file join $root ip boapump.spice] $cells $root]
    close $handle
    write_deck $benches/pump.sp pump.sp [list {*}$includes [file join $dir boapump_top.spice]] {}

    # Check that the netlist holds every cell that the decks use
    set used {}
    foreach file {core.sp hold.sp wake.sp detector.sp pump.sp boapump_top.spice} { lappend used {*}[instances [slurp $file]] }
    set defined [list {*}$cells {*}[subcircuits [slurp boapump_top.spice]]]
    set missing [lsort -unique [lmap name $used { expr {$name in $defined ? [continue] : $name} }]]
    if {[llength $missing]} { error "the bench's netlist lacks [join $missing {, }]; list them in the model bench's cell" }

    # Run the block runs and the whole circuit, one after another
    foreach {name record} {core core.txt hold hold.txt wake wake.txt detector detector.txt pump pump.txt} {
        file delete $record
        run_deck $name
        if {![file exists $record]} { error "$name.sp wrote no $record" }
        file rename -force $record $name.data
    }

    # Fit the line and the ripple from the ends of both core runs
    set light [settled_figures [read_samples core.data 2] $core_window $settled_drift]
    set rows [read_samples wake.data 2]
    set wake [settled_figures $rows $wake_window $settled_drift]
    set held [settled_figures [read_samples hold.data 2] $hold_window $settled_drift]
    set line [fit_line $light_load [dict get $light vout] $load [dict get $wake vout] $vdd]
    set ripple [fit_ripple $light_load [dict get $light ripple] $load [dict get $wake ripple]]
    set low_vout [line_vout $line $low_supply $load]

    # Print the line before anything that needs a settled wake
    puts [format "core_vout_%dua = %.4f" [expr {round($light_load * 1e6)}] [dict get $light vout]]
    puts [format "core_vout_%dua = %.4f" [expr {round($load * 1e6)}] [dict get $wake vout]]
    foreach {name figures} [list core $light wake $wake hold $held] {
        puts [format "%s_drift_mv = %.2f" $name [expr {[dict get $figures drift] * 1000.0}]]
    }
    set settled [expr {[dict get $light settled] && [dict get $wake settled] && [dict get $held settled]}]
    puts "core_runs_settled = $settled"
    puts [format "model_gain = %.5f" [dict get $line gain]]
    puts [format "model_rout_ohm = %.1f" [dict get $line rout]]
    puts [format "model_vout_low_supply_v = %.4f" $low_vout]
    puts [format "model_ripple_zero_mv = %.2f" [expr {[dict get $ripple zero] * 1000.0}]]
    puts [format "model_ripple_slope_mv_per_ma = %.2f" [dict get $ripple slope]]
    if {!$settled} {
        puts "model: a core run has not settled, so the hold, the ramp and the model run are left out"
        return
    }

    # Fit the hold switch, the stroke's charge and the ramp factor from the hold and the wake
    set hold_resistance [fit_hold $vdd [dict get $held vout] $load]
    set ramp [ramp_fit [wake_means $rows $wake_window] [dict get $wake vout] $settle_band]
    set factor [dict get $ramp factor]
    set charge [stroke_charge [dict get $ramp step] $load $cout $half_period]

    # Take the trips from the detector
    lassign [trip_points [read_samples detector.data 3] 1 2 [expr {$vdd / 2.0}]] trip_rise trip_fall
    if {$trip_fall >= $trip_rise} { error "the falling trip $trip_fall is not below the rising trip $trip_rise" }

    # Run the model with the sequencer at 200 uA
    set parameters [list STOP_NS [expr {[lindex $pump_window 1] * 1e9}] VDD_LEVEL $vdd LOAD $load GAIN [dict get $line gain] ROUT [dict get $line rout] \
        RIPPLE_ZERO [dict get $ripple zero] RIPPLE_SLOPE [dict get $ripple slope] RAMP_FACTOR $factor \
        STROKE_CHARGE $charge HOLD_RESISTANCE $hold_resistance COUT $cout TRIP_RISE $trip_rise TRIP_FALL $trip_fall]
    set command [list iverilog -g2012 -Wall -s tb_model -o model.vvp]
    foreach {name value} $parameters { lappend command -P [format "tb_model.%s=%.9g" $name $value] }
    lappend command $benches/tb_model.sv [file join $root rtl sequencer.sv] [file join $root rtl boapump_model.sv]
    puts "model: running the model in Icarus"
    if {[catch {exec {*}$command > icarus.log 2>@1} message]} { error "iverilog failed ($message); see icarus.log" }
    file delete model.txt
    if {[catch {exec vvp -n model.vvp +samples=model.txt >> icarus.log 2>@1} message]} { error "vvp failed ($message); see icarus.log" }
    file rename model.txt model.data

    # Measure both records the same way
    set transistor [output_figures [read_samples pump.data 2]]
    set model [output_figures [read_samples model.data 3]]
    set error_mv [expr {abs([dict get $model vout] - [dict get $transistor vout]) * 1000.0}]

    puts [format "model_ramp_factor = %.4f" $factor]
    puts [format "model_stroke_charge_pc = %.3f" [expr {$charge * 1e12}]]
    puts [format "model_hold_resistance_ohm = %.1f" $hold_resistance]
    puts [format "model_trip_rise_v = %.4f" $trip_rise]
    puts [format "model_trip_fall_v = %.4f" $trip_fall]
    puts [format "transistor_vout = %.4f" [dict get $transistor vout]]
    puts [format "transistor_ripple_mv = %.2f" [expr {[dict get $transistor ripple] * 1000.0}]]
    puts [format "transistor_wake_us = %.3f" [expr {[dict get $transistor wake] * 1e6}]]
    puts [format "transistor_drift_mv = %.2f" [expr {[dict get $transistor drift] * 1000.0}]]
    puts [format "model_vout = %.4f" [dict get $model vout]]
    puts [format "model_ripple_mv = %.2f" [expr {[dict get $model ripple] * 1000.0}]]
    puts [format "model_wake_us = %.3f" [expr {[dict get $model wake] * 1e6}]]
    puts [format "model_drift_mv = %.2f" [expr {[dict get $model drift] * 1000.0}]]
    puts [format "vout_error_mv = %.2f" $error_mv]
    puts [format "model: CPU time of the simulations %.0f s" [children_cpu]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $model_root} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
