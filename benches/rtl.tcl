#!/usr/bin/env tclsh
# ==========================================================================================
# rtl.tcl  sequencer RTL bench and reset test in Icarus
# ==========================================================================================
# tclsh benches/rtl.tcl [RTL_SOURCE]   from the project's root; default rtl/daub_seq.sv

set root [file normalize [file join [file dirname [info script]] ..]]

# The count on a summary line 'name = N'. The line must appear exactly once, and N must be a
# whole number, so that a bench that stopped early or printed garbage never reads as zero.
proc summary_count {log name} {
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $log]
    set lines [expr {[llength $found] / 2}]
    if {$lines != 1} {
        error "expected one '$name = N' line, found $lines"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp {^[0-9]+$} $value]} {
        error "'$name = $value' is not a count"
    }
    return [scan $value %d]
}

# Compiles and runs one bench; returns what it printed
proc run_bench {top sources work} {
    set image [file join $work $top.vvp]
    set log   [file join $work $top.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -o $image -s $top {*}$sources 2>@1} text]} {
        error "$top does not compile:\n$text"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        error "$top stopped:\n$text"
    }
    set channel [open $log w]
    puts $channel $text
    close $channel
    return $text
}

proc main {root arguments} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    }
    set rtl [file join $root rtl daub_seq.sv]
    if {[llength $arguments] > 0} { set rtl [file normalize [lindex $arguments 0]] }
    if {![file readable $rtl]} { error "no RTL source $rtl" }

    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build rtl]
    }
    file mkdir $work

    # ---- self-checking bench ----
    set log      [run_bench daub_seq_tb [list $rtl [file join $root tb daub_seq_tb.sv]] $work]
    set checks   [summary_count $log checks]
    set failures [summary_count $log failures]
    set clocks   [summary_count $log search_clocks]
    if {$checks == 0} { error "daub_seq_tb made no check" }

    # ---- reset test ----
    set log     [run_bench daub_seq_reset_tb [list $rtl [file join $root tb daub_seq_reset_tb.sv]] $work]
    set samples [summary_count $log samples]
    set unknown [summary_count $log unknown_outputs]
    if {$samples == 0} { error "daub_seq_reset_tb took no sample" }

    puts "checks = $checks"
    puts "failures = $failures"
    puts "search_clocks = $clocks"
    puts "samples = $samples"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $root $argv} message]} {
        puts stderr "rtl: $message"
        exit 1
    }
}
