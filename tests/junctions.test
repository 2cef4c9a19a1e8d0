# Junction and rating margin script
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts junctions.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test junctions-known {a known table gives its forward voltage and margin} -body {
    set checks [junctions::read_checks $cases/junctions_checks.tsv]
    set values [junctions::read_probes $cases/junctions_probes.txt]
    lassign [junctions::evaluate $checks $values] forward name margin where
    list [format %.3f $forward] $name [format %.3f $margin] $where
} -result {0.120 xdut.xcore.xml2:db 0.130 {xdut.xcore.xml2:db (pforward)}}

test junctions-order-forward {the worst forward junction wins in either order} -body {
    set first [list {a:db pforward 0.25 probe0} {b:db pforward 0.25 probe1}]
    set second [lreverse $first]
    set values [dict create probe0 0.05 probe1 0.2]
    list [lrange [junctions::evaluate $first $values] 0 1] [lrange [junctions::evaluate $second $values] 0 1]
} -result {{0.2 b:db} {0.2 b:db}}

test junctions-order-margin {the least margin wins in either order} -body {
    set first [list {a:gs gate 5.5 {probe0 probe1}} {b:ds ds 1.98 probe2} {c:db pforward 0.25 probe3}]
    set second [lreverse $first]
    set values [dict create probe0 4.0 probe1 -1.0 probe2 2.1 probe3 0.0]
    list [format %.2f [lindex [junctions::evaluate $first $values] 2]] [format %.2f [lindex [junctions::evaluate $second $values] 2]]
} -result {-0.12 -0.12}

test junctions-two-sided {a two-sided check takes the larger difference} -body {
    set checks [list {a:gs gate 1.98 {probe0 probe1}} {c:db pforward 0.25 probe2}]
    set values [dict create probe0 -2.0 probe1 1.0 probe2 0.0]
    format %.2f [lindex [junctions::evaluate $checks $values] 2]
} -result 0.25

test junctions-factor {a forward voltage twice as large is not taken as the same} -body {
    set checks [list {a:db pforward 0.25 probe0}]
    expr {[lindex [junctions::evaluate $checks [dict create probe0 0.2]] 0] != [lindex [junctions::evaluate $checks [dict create probe0 0.1]] 0]}
} -result 1

test junctions-missing-file {a missing probe file fails} -body {
    junctions::read_probes $cases/no_such_file.txt
} -returnCodes error -match glob -result {no probe values*}

test junctions-garbled {a garbled probe line fails} -body {
    junctions::read_probes $cases/junctions_garbled.txt
} -returnCodes error -match glob -result {*can't read the line*}

test junctions-missing-value {a check without its probe value fails} -body {
    junctions::evaluate [list {a:db pforward 0.25 probe9}] [dict create probe0 0.1]
} -returnCodes error -match glob -result {no value for probe9*}

test junctions-no-pfet {a table without a pFET junction fails} -body {
    junctions::evaluate [list {a:ds ds 1.98 probe0}] [dict create probe0 0.1]
} -returnCodes error -match glob -result {no pFET junction*}

# Windows beside the judged figures
set script [file join [file dirname [file dirname [file normalize [info script]]]] scripts junctions.tcl]

test junctions-windows-declared {the table's windows are read in their order} -body {
    junctions::read_windows $cases/junctions_windows.tsv
} -result {ramp run}

test junctions-windows-known {a known table gives the worst junction under each window} -body {
    set checks [junctions::read_checks $cases/junctions_windows.tsv]
    set values [junctions::read_probes $cases/junctions_windows.txt]
    lmap window {ramp run} {
        lassign [junctions::evaluate_window $checks $values $window] peak name open
        list $window [format %.3f $peak] $name [format %.2f $open]
    }
} -result {{ramp 0.340 xdut.xcore.xmr2:db 2.00} {run 0.130 xdut.xcore.xmr2:sb 1.25}}

test junctions-windows-script {the script prints the judged figures as before and each window after them} -body {
    exec tclsh $script $cases/junctions_windows.tsv $cases/junctions_windows.txt
} -result {worst forward junction: xdut.xcore.xml2:db
least rating margin: xdut.xcore.xml2:db (pforward)
least own rating margin: xdut.xcore.xml2:db (pforward)
forward_v = 0.1200
rating_margin_v = 0.1300
own_rating_margin_v = 0.1300
worst ramp forward junction: xdut.xcore.xmr2:db
ramp window open for 2.000 us
ramp_forward_v = 0.3400
worst run forward junction: xdut.xcore.xmr2:sb
run window open for 1.250 us
run_forward_v = 0.1300}

test junctions-windows-judged-unchanged {window values leave forward_v and the margin as they were} -body {
    set checks [junctions::read_checks $cases/junctions_windows.tsv]
    set values [junctions::read_probes $cases/junctions_windows.txt]
    set plain [dict filter $values key probe*]
    expr {[junctions::evaluate $checks $values] eq [junctions::evaluate $checks $plain]}
} -result 1

test junctions-window-order-checks {the worst junction under a window wins in either order} -body {
    set first [list {a:db pforward 0.25 probe0} {b:db pforward 0.25 probe1} {c:ds ds 1.98 probe2}]
    set second [lreverse $first]
    set values [dict create ramp_open_us 1.0 ramp_probe0 0.05 ramp_probe1 0.2 ramp_probe2 3.0]
    list [lrange [junctions::evaluate_window $first $values ramp] 0 1] [lrange [junctions::evaluate_window $second $values ramp] 0 1]
} -result {{0.2 b:db} {0.2 b:db}}

test junctions-window-order-ids {the larger of a check's differences wins in either order} -body {
    set values [dict create run_open_us 1.0 run_probe0 -0.4 run_probe1 0.07]
    list [lindex [junctions::evaluate_window [list {a:sb pforward 0.25 {probe0 probe1}}] $values run] 0] \
        [lindex [junctions::evaluate_window [list {a:sb pforward 0.25 {probe1 probe0}}] $values run] 0]
} -result {0.07 0.07}

test junctions-window-negative {a window where every junction is reverse-biased gives its negative peak} -body {
    set values [dict create run_open_us 1.0 run_probe0 -0.4 run_probe1 -0.3]
    lrange [junctions::evaluate_window [list {a:db pforward 0.25 probe0} {b:db pforward 0.25 probe1}] $values run] 0 1
} -result {-0.3 b:db}

test junctions-window-missing-value {a pFET check without its window value fails} -body {
    set checks [junctions::read_checks $cases/junctions_windows.tsv]
    junctions::evaluate_window $checks [junctions::read_probes $cases/junctions_windows_missing.txt] run
} -returnCodes error -result {no run value for probe6 of xdut.xcore.xmr2:sb}

test junctions-window-missing-script {the script fails and prints no figure when a window value is missing} -body {
    list [catch {exec tclsh $script $cases/junctions_windows.tsv $cases/junctions_windows_missing.txt} output] $output
} -result {1 {junctions: no run value for probe6 of xdut.xcore.xmr2:sb}}

test junctions-window-garbled {a garbled window line fails} -body {
    junctions::read_probes $cases/junctions_windows_garbled.txt
} -returnCodes error -match glob -result {*can't read the line 'ramp_probe5 = 0.34 V'}

test junctions-window-garbled-table {a garbled window line in the table fails} -body {
    junctions::read_checks $cases/junctions_window_table_garbled.tsv
} -returnCodes error -match glob -result {*can't read the line 'window*}

test junctions-window-no-open-time {a window without its open time fails} -body {
    junctions::evaluate_window [list {a:db pforward 0.25 probe0}] [dict create ramp_probe0 0.1] ramp
} -returnCodes error -result {no open time of the ramp window}

test junctions-window-empty {a window that never opens fails} -body {
    junctions::evaluate_window [list {a:db pforward 0.25 probe0}] [dict create ramp_open_us 0 ramp_probe0 -99.9] ramp
} -returnCodes error -result {the ramp window never opens}

test junctions-window-stray {window values that the table does not declare are found} -body {
    junctions::stray_windows [dict create probe0 0.1 ramp_probe0 0.1 ramp_open_us 1 load_probe0 0.2] {ramp run}
} -result {load}

# Rating margin of the project's own devices, the sequencer's kit cells left out
test junctions-own-known {a known table gives the least margin over its own devices} -body {
    set checks [junctions::read_checks $cases/junctions_own.tsv]
    set values [junctions::read_probes $cases/junctions_own.txt]
    lassign [junctions::evaluate_own $checks $values] margin name
    list [format %.3f $margin] $name [format %.3f [lindex [junctions::evaluate $checks $values] 2]]
} -result {-0.065 {xdut.xcore.xdl2n:gd (gate)} -0.122}

test junctions-own-script {the script prints the own figure beside the figures it printed before} -body {
    exec tclsh $script $cases/junctions_own.tsv $cases/junctions_own.txt
} -result {worst forward junction: xdut.xcore.xml2:db
least rating margin: xdut.xseq.xq_mainb:x (supply)
least own rating margin: xdut.xcore.xdl2n:gd (gate)
forward_v = 0.1200
rating_margin_v = -0.1220
own_rating_margin_v = -0.0650}

test junctions-own-order {the least own margin wins in either order} -body {
    set first [list {xdut.xseq.x1:x supply 1.98 probe0} {xdut.xcore.xa:ds ds 1.98 probe1} \
        {xdut.xcore.xb:gd gate 1.98 {probe2 probe3}} {xdut.xcore.xc:db pforward 0.25 probe4}]
    set second [lreverse $first]
    set values [dict create probe0 2.5 probe1 2.0 probe2 -1.0 probe3 2.03 probe4 0.1]
    lmap checks [list $first $second] {
        lassign [junctions::evaluate_own $checks $values] margin name
        list [format %.3f $margin] $name
    }
} -result {{-0.050 {xdut.xcore.xb:gd (gate)}} {-0.050 {xdut.xcore.xb:gd (gate)}}}

test junctions-own-positive {a margin above zero is kept with its sign} -body {
    lindex [junctions::evaluate_own [list {xdut.xcore.xa:ds ds 1.98 probe0}] [dict create probe0 1.5]] 0
} -result 0.48

test junctions-own-prefix {only devices under the sequencer instance are left out} -body {
    lmap name {xdut.xseq:x xdut.xseq.xq_main:x xdut.xseqbuf.xn:ds xdut.xcore.xseq:gd xdut.xsup.xmpd:gs} {
        junctions::own_device $name
    }
} -result {0 0 1 1 1}

test junctions-own-none {a table without a device of the project's own fails} -body {
    set checks [junctions::read_checks $cases/junctions_own_none.tsv]
    junctions::evaluate_own $checks [junctions::read_probes $cases/junctions_own.txt]
} -returnCodes error -result {no device of the project's own among the checks}

test junctions-own-none-script {the script fails and prints no figure without an own device} -body {
    list [catch {exec tclsh $script $cases/junctions_own_none.tsv $cases/junctions_own.txt} output] $output
} -result {1 {junctions: no device of the project's own among the checks}}

test junctions-own-garbled {a check that names no device fails} -body {
    list [catch {exec tclsh $script $cases/junctions_own_garbled.tsv $cases/junctions_own.txt} output] $output
} -result {1 {junctions: can't tell the device of the check 'xdut.xcore.xdl2n gd'}}

test junctions-own-missing-value {an own check without its probe value fails} -body {
    junctions::evaluate_own [list {xdut.xcore.xa:ds ds 1.98 probe9}] [dict create probe0 0.1]
} -returnCodes error -result {no value for probe9 of xdut.xcore.xa:ds}

cleanupTests
