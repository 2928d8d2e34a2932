#!/usr/bin/env tclsh
# ==========================================================================================
# flow.tcl  sequencer through the stock OpenROAD flow
# ==========================================================================================
# tclsh flow/flow.tcl   from the project's root. Works in $SIGNOFF_DIR/flow under signoff, else
# in build/flow, and starts from an empty folder every time.
#
# The stock flow's 'make lvs' fails as installed on this platform, so LVS is left out.

set root [file normalize [file join [file dirname [info script]] ..]]

# ==========================================================================================
# Figures from the flow's reports
# ==========================================================================================
proc read_text {path} {
    if {![file readable $path]} { error "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Detailed router's DRC report: one 'violation type:' line a marker, empty when clean
proc route_violations {path} {
    set text [read_text $path]
    set count [regexp -all -line {^violation type: } $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "no markers in a non-empty route report $path"
    }
    return $count
}

# Detailed routing's log: the net count of its last antenna check
proc antenna_violations {path} {
    set found [regexp -all -inline -line {Found (\d+) net violations} [read_text $path]]
    if {[llength $found] == 0} { error "no antenna net count in $path" }
    return [lindex $found end]
}

# KLayout DRC database: items by rule, split into design rules and density rules. Density rules
# (global density and coverage of 800 um windows) judge a whole chip and are met by its fill,
# so they are counted apart.
proc drc_items {path} {
    set text [read_text $path]
    if {![regexp {<report-database>} $text]} { error "not a KLayout report database: $path" }
    set density_rules {}
    foreach {- name description} [regexp -all -inline \
            {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        if {[regexp -nocase {density|coverage} $description]} { lappend density_rules $name }
    }
    if {[llength $density_rules] == 0} { error "no rule categories in $path" }
    set rules   0
    set density 0
    foreach {- rule} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $text] {
        if {$rule in $density_rules} { incr density } else { incr rules }
    }
    if {[regexp -all {<item>} $text] != $rules + $density} { error "unread items in $path" }
    return [list $rules $density]
}

# A figure 'name = number' printed exactly once
proc printed_figure {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} { error "expected one '$name = ...' line, found [expr {[llength $found] / 2}]" }
    set value [lindex $found 1]
    if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
        error "'$name = $value' is not a number"
    }
    return $value
}

proc worst_slack {setup hold} {
    return [expr {min($setup, $hold)}]
}

# ==========================================================================================
# Flow
# ==========================================================================================
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        error "[lindex $args 0] failed: $message\n[join [lrange $lines end-30 end] \n]"
    }
}

proc main {root} {
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    }
    foreach variable {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($variable)]} { error "$variable is not set" }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file join $::env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work

    # Yosys's abc hangs under a long TMPDIR; Python must not write caches into $FLOW_HOME
    set ::env(TMPDIR)                  /tmp
    set ::env(PYTHONDONTWRITEBYTECODE) 1
    if {![info exists ::env(NUM_CORES)]} { set ::env(NUM_CORES) 2 }

    # ---- stock flow: GDS, then the platform's KLayout DRC ----
    set make [list make -C $work -f $::env(FLOW_HOME)/Makefile \
                  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    run_logged [file join $work make.log] {*}$make
    run_logged [file join $work drc.log]  {*}$make drc

    set reports [file join $work reports ihp-sg13g2 daub_seq base]
    set results [file join $work results ihp-sg13g2 daub_seq base]
    set logs    [file join $work logs    ihp-sg13g2 daub_seq base]
    set route   [route_violations [file join $reports 5_route_drc.rpt]]
    set antenna [antenna_violations [file join $logs 5_2_route.log]]
    lassign [drc_items [file join $reports 6_drc.lyrdb]] rules density

    # ---- timing on the final database, one corner loaded at a time ----
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set libraries [dict create \
        slow [file join $platform sg13g2_stdcell_slow_1p08V_125C.lib] \
        fast [file join $platform sg13g2_stdcell_fast_1p32V_m40C.lib]]
    set ::env(DAUB_ODB)  [file join $results 6_final.odb]
    set ::env(DAUB_SPEF) [file join $results 6_final.spef]
    set ::env(DAUB_SDC)  [file join $root flow daub_seq.sdc]
    set slack [dict create]
    dict for {corner library} $libraries {
        set ::env(DAUB_LIBS) $library
        set log [file join $work slack_$corner.log]
        run_logged $log openroad -no_init -no_splash -exit [file join $root flow slack.tcl]
        set text  [read_text $log]
        set setup [printed_figure $text setup_ns]
        set hold  [printed_figure $text hold_ns]
        dict set slack $corner [list $setup $hold]
    }

    puts "route_violations = $route"
    puts "antenna_violations = $antenna"
    puts "drc_violations = $rules"
    puts "density_items = $density"
    puts "violations = [expr {$route + $antenna + $rules}]"
    dict for {corner pair} $slack {
        lassign $pair setup hold
        puts "setup_${corner}_ns = $setup"
        puts "hold_${corner}_ns = $hold"
        puts "slack_${corner}_ns = [worst_slack $setup $hold]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $root} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
