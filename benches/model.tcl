# ==========================================================================================
# model.tcl  the model's bench: block runs, fit, model against transistors
# ==========================================================================================
# Started by signoff in the project's root, once a corner. Every figure is fitted afresh from the
# corner's own block runs; nothing is kept between runs. Any failed run or fit exits with 1.
set root [pwd]
source [file join $root model fit.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc show {name value {format %.4g}} {
    puts [format "%s = $format" $name $value]
}

# ---- run deck: title, corner, cells, parameters, then a body from benches/model ----
proc deck {title body {params {}} {extra {}}} {
    global root header netlist glue
    set text "* $title\n.include $header\n.include $netlist\n.include $glue\n"
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }
    append text $extra
    append text ".include [file join $root benches model $body.sp]\n.end\n"
    return $text
}

proc bits {code} {
    set params [dict create]
    foreach bit {0 1 2 3} {
        dict set params b$bit [expr {($code >> $bit) & 1}]
    }
    return $params
}

# The kit's glue gate, which the listed cells do not bring along.
proc glue_cell {kit_spice name path} {
    set channel [open $kit_spice r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase "\n(\\.subckt $name .*?\n\\.ends)" $text -> cell]} {
        error "$name not found in $kit_spice"
    }
    set channel [open $path w]
    puts $channel "* $name from the kit\n$cell"
    close $channel
}

# ---- block runs and fit: leaves every figure in ::fitted and the model in daub_model.spice ----
proc fit_model {} {
    global root header netlist glue
    set dir     [need SIGNOFF_DIR]
    set header  [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set corner  [need SIGNOFF_CORNER]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }

    # ---- kit, start-up file and glue gate ----
    set kit [fit::kit $header]
    fit::spiceinit $dir $kit $root
    set glue [file join $dir glue.spice]
    glue_cell $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice sg13g2_and2_1 $glue

    # ---- the model, compiled afresh ----
    # openvaf reports progress on stderr, so only a missing output counts as a failure.
    set osdi [file join $dir daub.osdi]
    file delete -force $osdi
    if {[catch {exec openvaf [file join $root model daub.va] -o $osdi} message] && ![file exists $osdi]} {
        error "openvaf failed: $message"
    }

    # ---- ladder taps ----
    set names {vref_v i_ladder_ua}
    for {set k 0} {$k < 16} {incr k} {
        lappend names tap${k}_v
    }
    set ladder [fit::run $dir ladder [deck "ladder taps, $corner" ladder] $names]
    set vref [dict get $ladder vref_v]
    set xs {}
    set ys {}
    set taps [dict create]
    for {set k 0} {$k < 16} {incr k} {
        set tap [dict get $ladder tap${k}_v]
        dict set taps $k $tap
        lappend xs [expr {0.150 + 0.020 * $k}]
        lappend ys [expr {$tap * 0.6 / $vref}]
    }
    lassign [fit::line $xs $ys] lad_offset lad_gain
    set r_ladder [expr {$vref / ([dict get $ladder i_ladder_ua] * 1e-6)}]

    # ---- chain trips on the ramp ----
    set trips [dict create]
    foreach code {0 5 15} {
        set params [bits $code]
        dict set params vtap [dict get $taps $code]
        set run [fit::run $dir chain_trip$code [deck "chain trip, code $code, $corner" chain_trip $params] trip_v]
        dict set trips $code [dict get $run trip_v]
    }

    # ---- chain delays, ready and V_fb current at code 5 ----
    set names {t_ready_ns ifb_off_pa ifb_ok_na ifb_fail_na}
    foreach od {50 20 10} {
        lappend names fall_od$od rise_od$od
    }
    lappend names fall_rail rise_rail fall_rail2 rise_rail2
    # The rise to the rail is a recovery whose length follows the rail, so it is also taken at a
    # second rail: 1.1 V lower, or 0.7 V higher from the 1.8 V rail.
    set vrail [fit::number [need SIGNOFF_VRAIL] SIGNOFF_VRAIL]
    set rail2 [expr {$vrail > 2.5 ? $vrail - 1.1 : $vrail + 0.7}]
    set params [bits 5]
    dict set params trip [dict get $trips 5]
    dict set params rail2 $rail2
    set delay [fit::run $dir delay [deck "chain delays, code 5, $corner" delay $params] $names]
    set steps {}
    foreach od {50 20 10} {
        foreach edge {fall rise} {
            lappend steps [list $edge [expr {$od * 1e-3}] [expr {[dict get $delay ${edge}_od$od] * 1e-9}] \
                [expr {$od * 1e-3}]]
        }
    }
    set rail_od [expr {$vrail - [dict get $trips 5]}]
    lappend steps [list fall 0.05 [expr {[dict get $delay fall_rail] * 1e-9}] $rail_od]
    lappend steps [list rise $rail_od [expr {[dict get $delay rise_rail] * 1e-9}] 0.05]
    set comparator [fit::comparator $taps $trips $steps $fit::ramp_rate $fit::v_sat]
    set t0_rise_rail [fit::rail_slope [dict get $delay rise_rail] $vrail [dict get $delay rise_rail2] $rail2]

    # V_fb current: ok and fail levels of the model's logistic in the overdrive, from the
    # currents 50 mV either side of the trip
    set near [expr {0.5 * (1.0 + tanh(-0.05 / $fit::ifb_width))}]
    set far  [expr {0.5 * (1.0 + tanh(0.05 / $fit::ifb_width))}]
    set swing [expr {([dict get $delay ifb_fail_na] - [dict get $delay ifb_ok_na]) / ($far - $near)}]
    set ifb_ok [expr {[dict get $delay ifb_ok_na] - $near * $swing}]
    set ifb_fail [expr {$ifb_ok + $swing}]

    # ---- deglitcher, test switch, POR ----
    # The deglitcher's gate delays, on both sides of the RC, are lumped at the model's input: what
    # the RC and the static threshold leave of the assert time.
    set dg [fit::run $dir dg [deck "deglitcher, $corner" dg] {vdd_v t_charge25 t_charge75 \
        t_clear75 t_clear25 th_high th_low assert_ns r_up_kohm r_down_kohm t_blank_ns}]
    set tau_charge [fit::tau_charge [dict get $dg t_charge25] 0.25 [dict get $dg t_charge75] 0.75]
    set th_high [dict get $dg th_high]
    if {!($th_high > [dict get $dg th_low] && $th_high < 1.0 && [dict get $dg th_low] > 0.0)} {
        error "deglitcher fit failed: thresholds [dict get $dg th_low] and $th_high of vdd"
    }
    set dg_delay [expr {[dict get $dg assert_ns] * 1e-9 - $tau_charge * log(1.0 / (1.0 - $th_high))}]
    if {$dg_delay <= 0} {
        error "deglitcher fit failed: the RC alone outlasts the assert time (dg_delay = $dg_delay s)"
    }
    set tau_clear  [fit::tau_clear [dict get $dg t_clear75] 0.75 [dict get $dg t_clear25] 0.25]
    set tsw [fit::run $dir tsw [deck "test switch, $corner" tsw] {r_switch_kohm ioff_switch_pa}]
    set por [fit::run $dir por [deck "POR, $corner" por] {v_release_v v_reassert_v}]

    # ---- parameters, as the model's instance parameters ----
    set model [dict create \
        lad_offset   $lad_offset \
        lad_gain     $lad_gain \
        cmp_offset   [dict get $comparator cmp_offset] \
        t0_fall      [dict get $comparator t0_fall] \
        k_fall       [dict get $comparator k_fall] \
        t0_rise      [dict get $comparator t0_rise] \
        t0_rise_rail [expr {$t0_rise_rail * 1e-9}] \
        vrail_fit    $vrail \
        k_rise       [dict get $comparator k_rise] \
        v_sat        $fit::v_sat \
        windup       [dict get $comparator windup] \
        t_ready      [expr {[dict get $delay t_ready_ns] * 1e-9}] \
        t_blank      [expr {[dict get $dg t_blank_ns] * 1e-9}] \
        dg_delay     $dg_delay \
        tau_charge   $tau_charge \
        tau_clear    $tau_clear \
        th_high      [dict get $dg th_high] \
        th_low       [dict get $dg th_low] \
        r_up         [expr {[dict get $dg r_up_kohm] * 1e3}] \
        r_down       [expr {[dict get $dg r_down_kohm] * 1e3}] \
        ifb_ok       [expr {max(0.0, $ifb_ok) * 1e-9}] \
        ifb_fail     [expr {max(0.0, $ifb_fail) * 1e-9}] \
        ifb_off      [expr {max(0.0, [dict get $delay ifb_off_pa]) * 1e-12}] \
        ifb_width    $fit::ifb_width \
        r_ladder     $r_ladder \
        r_switch     [expr {[dict get $tsw r_switch_kohm] * 1e3}] \
        g_switch_off [expr {[dict get $tsw ioff_switch_pa] * 1e-12 / $vrail}] \
        v_release    [dict get $por v_release_v] \
        v_reassert   [dict get $por v_reassert_v]]

    set wrapper [file join $dir daub_model.spice]
    set channel [open $wrapper w]
    puts $channel "* daub_model.spice  the fitted model as subcircuit daub, $corner"
    puts -nonewline $channel [fit::model_subcircuit $osdi $model]
    close $channel
    foreach name [info locals] {
        set ::fitted($name) [set $name]
    }
}

# ---- the whole monitor, transistors then model, and the figures ----
proc compare {} {
    global root header netlist glue
    foreach {name value} [array get ::fitted] {
        set $name $value
    }

    # ---- the whole monitor: transistors, then the model ----
    # With 20 ns steps the transistors stopped at slow just after enable ("timestep too small" on en,
    # ladder fault planted), so they run with 10 ns steps, and once more with 4 ns if the transient
    # still stops early.
    set figures {step_rail_ns step_near_ns trip_mv}
    set transistors_daub ".include [file join $root top daub.spice]\n"
    set params [dict create trip [dict get $trips 5] tmax 10n]
    if {[catch {fit::run $dir top_transistors \
            [deck "whole monitor, transistors, $corner" top $params $transistors_daub] $figures} transistors]} {
        if {![string match "*transient stopped*" $transistors]} {
            error $transistors
        }
        puts stderr "model: $transistors: again with 4 ns steps"
        dict set params tmax 4n
        set transistors [fit::run $dir top_transistors_4ns \
            [deck "whole monitor, transistors, 4 ns steps, $corner" top $params $transistors_daub] $figures]
    }
    dict set params tmax 1n
    set behaviour [fit::run $dir top_model \
        [deck "whole monitor, model, $corner" top $params ".include $wrapper\n"] $figures]

    # ---- figures ----
    set tran_trip  [dict get $transistors trip_mv]
    set model_trip [dict get $behaviour trip_mv]
    set tran_step  [expr {max([dict get $transistors step_rail_ns], [dict get $transistors step_near_ns])}]
    set model_step [expr {max([dict get $behaviour step_rail_ns], [dict get $behaviour step_near_ns])}]
    show dtrip250_mv      [expr {abs($model_trip - $tran_trip)}]
    show trip250_mv       $model_trip
    show trip250_tran_mv  $tran_trip
    show step_model_ns    $model_step
    show step_tran_ns     $tran_step
    show step_diff_ns     [expr {$model_step - $tran_step}]
    show step_rail_model_ns [dict get $behaviour step_rail_ns]
    show step_rail_tran_ns  [dict get $transistors step_rail_ns]
    show step_near_model_ns [dict get $behaviour step_near_ns]
    show step_near_tran_ns  [dict get $transistors step_near_ns]
    foreach code {0 5 15} {
        show chain_trip${code}_mv [expr {[dict get $trips $code] * 1e3}]
    }
    show lad_offset_mv    [expr {$lad_offset * 1e3}]
    show lad_gain         $lad_gain
    show cmp_offset_mv    [expr {[dict get $comparator cmp_offset] * 1e3}]
    show ramp_lag_mv      [expr {[dict get $comparator lag] * 1e3}]
    show t0_fall_ns       [expr {[dict get $comparator t0_fall] * 1e9}]
    show k_fall_ns_v      [expr {[dict get $comparator k_fall] * 1e9}]
    show t0_rise_ns       [expr {[dict get $comparator t0_rise] * 1e9}]
    show k_rise_ns_v      [expr {[dict get $comparator k_rise] * 1e9}]
    show windup           [dict get $comparator windup]
    show fit_residual_fall [dict get $comparator residual_fall]
    show fit_residual_rise [dict get $comparator residual_rise]
    show fall_rail_ns     [dict get $delay fall_rail]
    show rise_rail_ns     [dict get $delay rise_rail]
    show fall_rail2_ns    [dict get $delay fall_rail2]
    show rise_rail2_ns    [dict get $delay rise_rail2]
    show rail2_v          $rail2
    show t0_rise_rail_ns_per_v $t0_rise_rail
    foreach od {50 20 10} {
        show fall${od}_ns [dict get $delay fall_od$od]
        show rise${od}_ns [dict get $delay rise_od$od]
    }
    show t_ready_ns       [dict get $delay t_ready_ns]
    show t_blank_ns       [dict get $dg t_blank_ns]
    show dg_delay_ns      [expr {$dg_delay * 1e9}]
    show tau_charge_ns    [expr {$tau_charge * 1e9}]
    show tau_clear_ns     [expr {$tau_clear * 1e9}]
    show th_high          [dict get $dg th_high]
    show th_low           [dict get $dg th_low]
    show dg_assert_ns     [dict get $dg assert_ns]
    show r_up_kohm        [dict get $dg r_up_kohm]
    show r_down_kohm      [dict get $dg r_down_kohm]
    show ifb_ok_na        [dict get $delay ifb_ok_na]
    show ifb_fail_na      [dict get $delay ifb_fail_na]
    show ifb_off_pa       [dict get $delay ifb_off_pa]
    show r_ladder_kohm    [expr {$r_ladder * 1e-3}]
    show r_switch_kohm    [dict get $tsw r_switch_kohm]
    show ioff_switch_pa   [dict get $tsw ioff_switch_pa]
    show v_release_v      [dict get $por v_release_v]
    show v_reassert_v     [dict get $por v_reassert_v]
}

proc main {} {
    fit_model
    compare
}

# Run only when started as the bench; benches/seq.tcl sources this file for fit_model.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
