# ==========================================================================================
# test_flow_figures.tcl  flow script: violations and slack from reports
# ==========================================================================================
package require tcltest
namespace import tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root flow flow.tcl]

# ---- detailed router's DRC report ----
test route_markers {three markers} -body {
    route_violations [file join $cases flow_route_drc.rpt]
} -result 3

test route_clean {an empty report is clean} -body {
    route_violations [file join $cases flow_route_clean.rpt]
} -result 0

test route_garbled {a report cut before its first marker} -body {
    route_violations [file join $cases flow_route_garbled.rpt]
} -returnCodes error -match glob -result {no markers*}

test route_missing {no report} -body {
    route_violations [file join $cases none.rpt]
} -returnCodes error -match glob -result {missing report*}

# ---- antennas ----
test antenna_last {the last check counts, not the first} -body {
    antenna_violations [file join $cases flow_route.log]
} -result 2

test antenna_missing {a log without an antenna check} -body {
    antenna_violations [file join $cases flow_route_noantenna.log]
} -returnCodes error -match glob -result {no antenna*}

# ---- KLayout DRC ----
test drc_split {design rules apart from density rules} -body {
    drc_items [file join $cases flow_drc.lyrdb]
} -result {2 1}

test drc_garbled {an item without its rule} -body {
    drc_items [file join $cases flow_drc_garbled.lyrdb]
} -returnCodes error -match glob -result {unread items*}

test drc_not_database {a file that is not a report database} -body {
    drc_items [file join $cases flow_route_drc.rpt]
} -returnCodes error -match glob -result {not a KLayout*}

# ---- slack ----
test figure_known {a printed figure} -body {
    printed_figure "setup_ns = 798.7358\nhold_ns = 0.3691\n" hold_ns
} -result 0.3691

test figure_missing {no such line} -body {
    printed_figure "setup_ns = 798.7358\n" hold_ns
} -returnCodes error -match glob -result {*found 0*}

test figure_garbled {not a number} -body {
    printed_figure "hold_ns = NaN\n" hold_ns
} -returnCodes error -match glob -result {*not a number*}

test worst_hold {hold worse than setup} -body {
    worst_slack 1.25 -0.5
} -result -0.5

test worst_setup {setup worse than hold} -body {
    worst_slack -0.5 1.25
} -result -0.5

cleanupTests
