# ==========================================================================================
# model_sweeps.tcl  the fitted model's pulse train and 16-code trips
# ==========================================================================================
# Arguments: the model bench's run folder (one subfolder a corner, from signoff sim), the compiled
# model, the results file and, if given, a comma-separated list of corners (default: all three). Each corner's parameters are read from the daub_model.spice that
# the bench fitted there. Any failed run, or a figure past its limit, exits with 1.
set root [pwd]
source [file join $root model fit.tcl]

set corners     {typ slow fast}
set trip_limit  25.0
set dnl_limit   0.3

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- the fitted parameters: the '+ name = value' lines of the bench's subcircuit ----
proc fitted_parameters {path} {
    set parameters [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^\+\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set parameters $name [fit::number $value "$name in $path"]
        }
    }
    if {[dict size $parameters] < 10} {
        error "no fitted parameters in $path"
    }
    return $parameters
}

proc sweep_corner {runs osdi corner} {
    global root trip_limit dnl_limit
    set source [file join $runs $corner]
    set header [file join $source header.spice]
    set kit [fit::kit $header]
    set parameters [fitted_parameters [file join $source daub_model.spice]]

    set dir [file join $root build model sweeps $corner]
    file mkdir $dir
    fit::spiceinit $dir $kit $root
    set wrapper [file join $dir daub_model.spice]
    set channel [open $wrapper w]
    puts $channel "* daub_model.spice  the fitted model as subcircuit daub, $corner"
    puts -nonewline $channel [fit::model_subcircuit [file normalize $osdi] $parameters]
    close $channel

    set lead ".include $header\n.include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
    append lead ".include $wrapper\n"

    # ---- trips of the 16 codes ----
    set names {}
    for {set k 0} {$k < 16} {incr k} {
        lappend names trip_code$k
    }
    set trips [fit::run $dir trips16 \
        "* model trips, 16 codes, $corner\n$lead.include [file join $root benches model trips16.sp]\n.end" $names]
    set worst 0.0
    set smallest 1e9
    set dnl 0.0
    set lines {}
    for {set k 0} {$k < 16} {incr k} {
        set trip [dict get $trips trip_code$k]
        set error [expr {$trip - (150.0 + 20.0 * $k)}]
        set worst [expr {max($worst, abs($error))}]
        if {$k > 0} {
            set stride [expr {$trip - [dict get $trips trip_code[expr {$k - 1}]]}]
            set smallest [expr {min($smallest, $stride)}]
            set dnl [expr {max($dnl, abs($stride - 20.0) / 20.0)}]
        }
        lappend lines [format "  code %2d  trip %8.2f mV  error %+6.2f mV" $k $trip $error]
    }

    # ---- 1 ms pulse train on the whole channel ----
    fit::run $dir train \
        "* model pulse train, $corner\n$lead.include [file join $root benches model train.sp]\n.end" train_done
    set score [file join $dir score.log]
    if {[catch {exec python3 [file join $root benches measure channel.py] [file join $dir train.dat] \
            --vth a=0.25 --vth b=0.25 --rail-good 1.75 --rail-lag 0.4e-6 >& $score}]} {
        error "channel score failed at $corner: [fit::tail $score]"
    }
    set channel_figures [fit::read_figures $score {errors expected late_ns}]

    set report [list "== $corner" {*}$lines]
    lappend report [format "  worst trip error %.2f mV, smallest step %.2f mV, largest |DNL| %.3f LSB" \
        $worst $smallest $dnl]
    lappend report [format "  pulse train: errors %d, expected %d, late_ns %.1f" \
        [expr {int([dict get $channel_figures errors])}] [expr {int([dict get $channel_figures expected])}] \
        [dict get $channel_figures late_ns]]
    set failures {}
    if {$worst > $trip_limit} {
        lappend failures "trip error $worst mV"
    }
    if {$smallest < 0} {
        lappend failures "not monotonic"
    }
    if {$dnl > $dnl_limit} {
        lappend failures "DNL $dnl LSB"
    }
    if {[dict get $channel_figures errors] > 0} {
        lappend failures "[dict get $channel_figures errors] wrong or late flags"
    }
    return [list $report $failures]
}

proc main {arguments} {
    global corners
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error "usage: tclsh benches/model_sweeps.tcl RUNS OSDI RESULTS \[CORNERS\]"
    }
    lassign $arguments runs osdi results chosen
    if {$chosen ne ""} {
        set corners [split $chosen ,]
    }
    if {![file exists $osdi]} {
        error "no compiled model at $osdi (make model)"
    }
    set text {}
    set failed {}
    foreach corner $corners {
        puts "model sweeps: $corner"
        lassign [sweep_corner $runs $osdi $corner] report failures
        lappend text {*}$report
        foreach failure $failures {
            lappend failed "$corner: $failure"
        }
    }
    file mkdir [file dirname $results]
    set channel [open $results w]
    puts $channel [join $text "\n"]
    if {[llength $failed]} {
        puts $channel "FAILED: [join $failed {; }]"
    }
    close $channel
    puts [join $text "\n"]
    if {[llength $failed]} {
        error "[join $failed {; }]"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "model sweeps: $message"
    exit 1
}
