# Flow report script
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts flow_report.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set script [file join [file dirname [file dirname [file normalize [info script]]]] scripts flow_report.tcl]

# Slack
test flow-slack-known {a known report gives its worst setup and hold paths with their corners} -body {
    flow_report::read_slack $cases/flow_finish.rpt
} -result {{1.19 slow} {0.16 fast}}

test flow-slack-fast-worse {the fast corner's paths win where they are worse, listed first or second} -body {
    flow_report::read_slack $cases/flow_finish_fast_worse.rpt
} -result {{-0.08 fast} {0.03 fast}}

test flow-slack-slow-worse {the slow corner's paths win where they are worse, listed second} -body {
    flow_report::read_slack $cases/flow_finish_slow_worse.rpt
} -result {{0.87 slow} {0.12 slow}}

test flow-slack-missing {a missing final report fails} -body {
    flow_report::read_slack $cases/no_such_report.rpt
} -returnCodes error -match glob -result {no final report*}

test flow-slack-garbled {a garbled slack line fails} -body {
    flow_report::read_slack $cases/flow_finish_garbled.rpt
} -returnCodes error -match glob -result {*can't read the line '0.l6   slack (MET)'}

test flow-slack-sign {a negative slack marked as met fails} -body {
    flow_report::read_slack $cases/flow_finish_sign.rpt
} -returnCodes error -match glob -result {*slack -0.45 marked MET}

test flow-slack-corner {a path at a corner other than slow or fast fails} -body {
    flow_report::read_slack $cases/flow_finish_typical.rpt
} -returnCodes error -match glob -result {*path at corner 'typical'*}

test flow-slack-one-corner {a report whose session lacked the fast corner fails} -body {
    flow_report::read_slack $cases/flow_finish_one_corner.rpt
} -returnCodes error -result {the final report has no corner fast}

test flow-slack-mismatch {a worst slack line that disagrees with the paths fails} -body {
    flow_report::read_slack $cases/flow_finish_mismatch.rpt
} -returnCodes error -match glob -result {worst slack max 2.38 differs*}

test flow-slack-no-hold {a report without its hold section fails} -body {
    flow_report::read_slack $cases/flow_finish_no_hold.rpt
} -returnCodes error -result {no section 'finish report_checks -path_delay min'}

# Derates
test flow-derate-known {5 % derates early and late pass} -body {
    flow_report::check_derate $cases/flow_derate.sdc
} -result {}

test flow-derate-missing {constraints without a late derate fail} -body {
    flow_report::check_derate $cases/flow_derate_missing.sdc
} -returnCodes error -match glob -result {*no late derate}

test flow-derate-factor {a 10 % derate is not taken as 5 %} -body {
    flow_report::check_derate $cases/flow_derate_ten.sdc
} -returnCodes error -match glob -result {*early derate 0.9000, not 0.95}

# Routing
test flow-route-clean {a clean last iteration gives no violation} -body {
    flow_report::read_route $cases/flow_route_log.txt $cases/flow_route_drc.rpt
} -result 0

test flow-route-three {three violations left are counted in the log and the report} -body {
    flow_report::read_route $cases/flow_route_three_log.txt $cases/flow_route_three_drc.rpt
} -result 3

test flow-route-disagree {a report that disagrees with the log fails} -body {
    flow_report::read_route $cases/flow_route_three_log.txt $cases/flow_route_drc.rpt
} -returnCodes error -match glob -result {*holds 0 violations, the log 3}

test flow-route-crash {a router that did not complete fails} -body {
    flow_report::read_route $cases/flow_route_crash_log.txt $cases/flow_route_drc.rpt
} -returnCodes error -match glob -result {*detailed routing did not complete}

test flow-route-garbled-log {a garbled violation count fails} -body {
    flow_report::read_route $cases/flow_route_garbled_log.txt $cases/flow_route_drc.rpt
} -returnCodes error -match glob -result {*can't read the line*}

test flow-route-garbled-report {a garbled DRC report fails} -body {
    flow_report::read_route $cases/flow_route_three_log.txt $cases/flow_route_garbled_drc.rpt
} -returnCodes error -match glob -result {*can't read the line 'bbox*}

test flow-route-missing {a missing DRC report fails} -body {
    flow_report::read_route $cases/flow_route_log.txt $cases/no_such_drc.rpt
} -returnCodes error -match glob -result {no DRC report*}

# Power
test flow-power-known {a known report gives the block's total and its port cells} -body {
    lassign [flow_report::read_power $cases/flow_power.rpt] total ports
    list [format %.2f [expr {$total * 1e6}]] [format %.2f [expr {$ports * 1e6}]]
} -result {45.00 5.10}

test flow-power-unannotated {pins without activity from the run window fail} -body {
    flow_report::read_power $cases/flow_power_unannotated.rpt
} -returnCodes error -match glob -result {*12 pins without activity*}

test flow-power-garbled {a garbled total line fails} -body {
    flow_report::read_power $cases/flow_power_garbled.rpt
} -returnCodes error -match glob -result {*can't read the line 'Total*}

test flow-power-no-ports {a report without the port cells fails} -body {
    flow_report::read_power $cases/flow_power_no_ports.rpt
} -returnCodes error -match glob -result {*no report of the cells on port nets}

test flow-power-missing {a missing power report fails} -body {
    flow_report::read_power $cases/no_such_power.rpt
} -returnCodes error -match glob -result {no power report*}

# Whole script on a flow folder laid out from the cases
proc lay_out {root finish} {
    global cases
    set stage sky130hd/sequencer/base
    foreach folder {reports results logs} { file mkdir $root/$folder/$stage }
    file copy -force $cases/$finish $root/reports/$stage/6_finish.rpt
    file copy -force $cases/flow_route_drc.rpt $root/reports/$stage/5_route_drc.rpt
    file copy -force $cases/flow_derate.sdc $root/results/$stage/6_1_fill.sdc
    file copy -force $cases/flow_route_log.txt $root/logs/$stage/5_2_route.log
    file copy -force $cases/flow_power.rpt $root/power.rpt
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_test_[pid]]

test flow-script-known {the script prints every figure of a known flow folder} -setup {
    lay_out $scratch/known flow_finish.rpt
} -body {
    exec tclsh $script $scratch/known
} -cleanup {
    file delete -force $scratch
} -match glob -result {*
setup_slack_ns = 1.19
hold_slack_ns = 0.16
route_violations = 0
logic_power_uw = 45.00
logic_current_ua = 25.00
logic_port_cells_uw = 5.10}

test flow-script-missing {the script exits non-zero on a missing report} -setup {
    lay_out $scratch/missing flow_finish.rpt
    file delete $scratch/missing/power.rpt
} -body {
    list [catch {exec tclsh $script $scratch/missing} message] [lindex [split $message "\n"] end]
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 {flow_report: no power report in *}}

test flow-script-garbled {the script exits non-zero on a garbled report} -setup {
    lay_out $scratch/garbled flow_finish_garbled.rpt
} -body {
    catch {exec tclsh $script $scratch/garbled}
} -cleanup {
    file delete -force $scratch
} -result 1

cleanupTests
