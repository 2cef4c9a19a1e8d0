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

cleanupTests
