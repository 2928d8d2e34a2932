# ==========================================================================================
# test_rtl_summary.tcl  RTL bench script: summary lines and failures
# ==========================================================================================
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches rtl.tcl]

# ---- summary lines ----
test count_known {the count on its line} -body {
    summary_count "checks = 120\nfailures = 3\n" failures
} -result 3

test count_zero {a zero is read as zero} -body {
    summary_count "FAIL something\nfailures = 0\n" failures
} -result 0

test count_missing {a bench that stopped early} -body {
    summary_count "checks = 120\n" failures
} -returnCodes error -match glob -result {*found 0*}

test count_prefixed {another name that ends alike} -body {
    summary_count "early_failures = 0\n" failures
} -returnCodes error -match glob -result {*found 0*}

test count_twice {two summary lines} -body {
    summary_count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {*found 2*}

test count_garbled {not a whole number} -body {
    summary_count "failures = 3x\n" failures
} -returnCodes error -match glob -result {*not a count*}

test count_negative {a negative count} -body {
    summary_count "unknown_outputs = -1\n" unknown_outputs
} -returnCodes error -match glob -result {*not a count*}

# ---- search clocks ----
proc bench_log {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test clocks_known {the clock count beside a failed check} -body {
    summary_count [bench_log rtl_bench.log] search_clocks
} -result 4

test clocks_missing {a bench that printed no clock count} -body {
    summary_count [bench_log rtl_bench_noclocks.log] search_clocks
} -returnCodes error -match glob -result {*found 0*}

test clocks_garbled {a clock count with words after it} -body {
    summary_count [bench_log rtl_bench_clocks_garbled.log] search_clocks
} -returnCodes error -match glob -result {*not a count*}

# ---- whole script ----
proc script_clocks {source} {
    set output [exec tclsh [file join $::root benches rtl.tcl] $source]
    if {![regexp -line {^search_clocks = (\d+)$} $output - clocks]} { error "no search_clocks line" }
    return $clocks
}

test script_clocks_one_flop {one decision a clock reads four} -body {
    script_clocks [file join $root rtl daub_seq.sv]
} -result 4

test script_clocks_two_flop {a sequencer of two clocks a decision reads eight} -body {
    script_clocks [file join $root tests cases daub_seq_two_flop.sv]
} -result 8

test script_no_compile {a source that does not compile fails and prints no figure} -body {
    set status [catch {exec tclsh [file join $root benches rtl.tcl] \
                           [file join $root tests cases daub_seq_syntax_error.sv]} output]
    list $status [regexp -line {^failures = } $output]
} -result {1 0}

test script_no_source {a missing source fails} -body {
    catch {exec tclsh [file join $root benches rtl.tcl] [file join $root tests cases none.sv]}
} -result 1

cleanupTests
