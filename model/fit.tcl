# ==========================================================================================
# fit.tcl  fitting and measurement procedures for the DAUB model
# ==========================================================================================
namespace eval fit {
    # V_fb ramp of the trip decks, V/s
    variable ramp_rate 2e3
    # the model's overdrive at which the integrator's rate saturates, V
    variable v_sat 0.5
    # the model's V_fb current moves from its ok to its fail level over about this overdrive, V
    variable ifb_width 0.02
}

# ---- numbers ----
proc fit::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# ---- figures printed by a deck as 'name = number' ----
proc fit::read_figures {path names} {
    if {![file readable $path]} {
        error "no simulation output at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name missing from [file tail $path]"
        }
        dict set figures $name [fit::number [dict get $found $name] "figure $name in [file tail $path]"]
    }
    return $figures
}

# ---- straight line by least squares: y = offset + gain x ----
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "line fit needs two or more points, and as many x as y"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {abs($det) <= 1e-30 * max(1.0, $sxx * $n)} {
        error "line fit: the x values are all equal"
    }
    set gain   [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $gain * $sx) / $n}]
    return [list $offset $gain]
}

# ---- delay against overdrive: delay = t0 + k / |od| ----
# Three or more distinct overdrives are needed. Without a floor, a delay that does not fall as the
# overdrive grows (k <= 0) is a failed fit. With one, k is held at the floor instead and t0 is the
# mean delay, which is the least-squares answer under k >= floor for such points. A negative t0 is
# a failed fit either way.
proc fit::delay {overdrives delays {floor ""}} {
    if {[llength $overdrives] != [llength $delays]} {
        error "delay fit: as many overdrives as delays are needed"
    }
    set inverse {}
    foreach od $overdrives d $delays {
        if {$od <= 0} {
            error "delay fit: overdrive $od is not above 0"
        }
        if {$d <= 0} {
            error "delay fit: delay $d is not above 0"
        }
        lappend inverse [expr {1.0 / $od}]
    }
    if {[llength [lsort -unique -real $overdrives]] < 3} {
        error "delay fit: three or more distinct overdrives are needed"
    }
    lassign [fit::line $inverse $delays] t0 k
    if {$k <= 0 && $floor eq ""} {
        error "delay fit failed: the delay does not fall as the overdrive grows (k = $k)"
    }
    if {$floor ne "" && $k < $floor} {
        set k $floor
        set sum 0.0
        foreach x $inverse d $delays {
            set sum [expr {$sum + $d - $k * $x}]
        }
        set t0 [expr {$sum / [llength $delays]}]
    }
    if {$t0 < 0} {
        error "delay fit failed: t0 = $t0 is below 0"
    }
    return [list $t0 $k]
}

# ---- worst residual of a delay fit, as a share of the delay ----
proc fit::delay_residual {overdrives delays t0 k} {
    set worst 0.0
    foreach od $overdrives d $delays {
        set worst [expr {max($worst, abs($t0 + $k / $od - $d) / $d)}]
    }
    return $worst
}

# ---- lag of the model's comparator behind a falling ramp ----
# The integrator leaves +1 as the ramp passes the trip and reaches 0 after sqrt(2 k / rate); the
# output stage adds t0.
proc fit::ramp_lag {t0 k rate} {
    return [expr {sqrt(2.0 * $k * $rate) + $rate * $t0}]
}

# ---- linear least squares, small and dense ----
# rows: one list of regressors a point; returns the coefficients.
proc fit::least_squares {rows ys} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n || [llength $rows] != [llength $ys]} {
        error "least squares: [llength $rows] points for $n coefficients"
    }
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach r $rows {
                set sum [expr {$sum + [lindex $r $i] * [lindex $r $j]}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach r $rows y $ys {
            set sum [expr {$sum + [lindex $r $i] * $y}]
        }
        lappend row $sum
        lappend matrix $row
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} {
                set pivot $r
            }
        }
        set scale [expr {abs([lindex $matrix $c $c]) + abs([lindex $matrix $pivot $c])}]
        if {abs([lindex $matrix $pivot $c]) <= 1e-12 * max($scale, 1e-300)} {
            error "least squares: the points do not tell the coefficients apart"
        }
        set swap [lindex $matrix $c]
        lset matrix $c [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set factor [expr {[lindex $matrix $r $c] / [lindex $matrix $c $c]}]
            for {set j $c} {$j <= $n} {incr j} {
                lset matrix $r $j [expr {[lindex $matrix $r $j] - $factor * [lindex $matrix $c $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

# ---- comparator: offset and both edges' delays ----
# taps: code -> unloaded tap (V). trips: code -> chain's trip on the ramp (V). steps: list of
# {edge od delay pre}, edge fall or rise, od the step's distance from the ramp trip (V), delay in
# s, and pre the level before a fall step, above the ramp trip (V).
# The model's static trip lies one ramp lag above the ramp trip, so a fall step overdrives it by
# od + lag and a rise step by od - lag; the lag follows from the fall fit, so the two are
# iterated. A fall starts from the integrator's bound 1 + windup tanh(pre / v_sat), which gives
#   fall delay = t0 + k / od + (k windup) tanh(pre / v_sat) / od,
# linear in t0, k and k windup; one fall from far above the trip (the rail) tells windup from t0.
# The fall edge must speed up with overdrive; the rise edge, a recovery from the fail state that
# hardly depends on it, may fit with k at k_floor.
proc fit::comparator {taps trips steps {rate 2e3} {v_sat 0.5} {k_floor 1e-11}} {
    set lag 0.0
    for {set pass 0} {$pass < 30} {incr pass} {
        set result [dict create]

        # fall edge: t0, k, windup
        set rows {}
        set ds {}
        set ods {}
        set lifts {}
        foreach point $steps {
            lassign $point edge od d pre
            if {$edge ne "fall"} continue
            if {$od <= 0 || $d <= 0} {
                error "comparator fit: fall step of $od V, $d s"
            }
            set static [expr {$od + $lag}]
            set lift [expr {tanh(max($pre - $lag, 0.0) / $v_sat)}]
            lappend rows [list 1.0 [expr {1.0 / $static}] [expr {$lift / $static}]]
            lappend ds $d
            lappend ods $static
            lappend lifts $lift
        }
        if {[llength [lsort -unique -real $ods]] < 3} {
            error "comparator fit: three or more distinct fall overdrives are needed"
        }
        if {[lindex [lsort -real $lifts] end] < 0.5} {
            error "comparator fit: a fall from far above the trip (the rail) is needed"
        }
        lassign [fit::least_squares $rows $ds] t0 k kw
        set windup [expr {$k > 0 ? $kw / $k : 0.0}]
        if {$windup < 0} {
            set windup 0.0
            set rows [lmap r $rows {lrange $r 0 1}]
            lassign [fit::least_squares $rows $ds] t0 k
        }
        if {$k <= 0} {
            error "comparator fit failed: the fall delay does not fall as the overdrive grows (k = $k)"
        }
        if {$t0 < 0} {
            error "comparator fit failed: fall t0 = $t0 is below 0"
        }
        set worst 0.0
        foreach od $ods lift $lifts d $ds {
            set model [expr {$t0 + $k * (1.0 + $windup * $lift) / $od}]
            set worst [expr {max($worst, abs($model - $d) / $d)}]
        }
        dict set result t0_fall $t0
        dict set result k_fall $k
        dict set result windup $windup
        dict set result residual_fall $worst

        # rise edge: t0 from the rise to the rail, where k / od vanishes; k from the others
        set ods {}
        set ds {}
        set far_od 0.0
        foreach point $steps {
            lassign $point edge od d
            if {$edge ne "rise"} continue
            set static [expr {$od - $lag}]
            if {$static <= 0.2 * $od} {
                error "comparator fit failed: a $od V rise step lies within the ramp lag ($lag V)"
            }
            if {$static > $far_od} {
                set far_od $static
                set far_d $d
            }
            lappend ods $static
            lappend ds $d
        }
        if {$far_od < $v_sat} {
            error "comparator fit: a rise to far above the trip (the rail) is needed"
        }
        set near_ods {}
        set near_ds {}
        foreach od $ods d $ds {
            if {$od < $far_od} {
                lappend near_ods $od
                lappend near_ds $d
            }
        }
        if {[llength [lsort -unique -real $near_ods]] < 2} {
            error "comparator fit: two or more distinct small rise overdrives are needed"
        }
        set k 0.0
        for {set turn 0} {$turn < 3} {incr turn} {
            set t0 [expr {$far_d - $k / $far_od}]
            set sxd 0.0
            set sxx 0.0
            foreach od $near_ods d $near_ds {
                set sxd [expr {$sxd + ($d - $t0) / $od}]
                set sxx [expr {$sxx + 1.0 / ($od * $od)}]
            }
            set k [expr {max($k_floor, $sxd / $sxx)}]
        }
        set t0 [expr {$far_d - $k / $far_od}]
        if {$t0 < 0} {
            error "comparator fit failed: rise t0 = $t0 is below 0"
        }
        dict set result t0_rise $t0
        dict set result k_rise $k
        dict set result residual_rise [fit::delay_residual $ods $ds $t0 $k]

        set next [fit::ramp_lag [dict get $result t0_fall] [dict get $result k_fall] $rate]
        set moved [expr {abs($next - $lag)}]
        set lag $next
        if {$moved < 1e-7} break
    }
    if {$moved >= 1e-7} {
        error "comparator fit failed: the ramp lag did not settle"
    }
    if {[dict size $trips] == 0} {
        error "comparator fit: no trips"
    }
    set sum 0.0
    foreach code [dict keys $trips] {
        if {![dict exists $taps $code]} {
            error "comparator fit: no tap for code $code"
        }
        set sum [expr {$sum + [dict get $trips $code] - [dict get $taps $code]}]
    }
    dict set result lag $lag
    dict set result cmp_offset [expr {$sum / [dict size $trips] + $lag}]
    return $result
}

# ---- a delay's slope against the rail, from the same step at two rail levels ----
proc fit::rail_slope {delay1 rail1 delay2 rail2} {
    if {abs($rail1 - $rail2) < 0.1} {
        error "rail slope: the two rails, $rail1 and $rail2 V, are too close"
    }
    return [expr {($delay1 - $delay2) / ($rail1 - $rail2)}]
}

# ---- first-order time constants from two crossings ----
# Charging toward 1 passes x1 at t1 and x2 at t2 (0 < x1 < x2 < 1); clearing toward 0 passes x1
# at t1 and x2 at t2 (1 > x1 > x2 > 0). Levels are fractions of the final swing.
proc fit::tau_charge {t1 x1 t2 x2} {
    if {!(0 < $x1 && $x1 < $x2 && $x2 < 1) || $t2 <= $t1} {
        error "charging time constant: crossings out of order ($x1 at $t1, $x2 at $t2)"
    }
    return [expr {($t2 - $t1) / log((1.0 - $x1) / (1.0 - $x2))}]
}

proc fit::tau_clear {t1 x1 t2 x2} {
    if {!(1 > $x1 && $x1 > $x2 && $x2 > 0) || $t2 <= $t1} {
        error "clearing time constant: crossings out of order ($x1 at $t1, $x2 at $t2)"
    }
    return [expr {($t2 - $t1) / log($x1 / $x2)}]
}

# ---- the kit's root, from a corner header's model library ----
proc fit::kit {header} {
    if {![file readable $header]} {
        error "cannot read $header"
    }
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp {\.lib\s+(\S+)/libs\.tech/ngspice/models/} $text -> kit]} {
        error "no kit model library in $header"
    }
    return $kit
}

# ---- ngspice's start-up file for a run folder: one thread, the kit's compiled devices ----
proc fit::spiceinit {dir kit root} {
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi $kit/libs.tech/ngspice/osdi/$model.osdi"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel
}

# ---- the model as a drop-in subcircuit daub, parameters on the instance ----
proc fit::model_subcircuit {osdi parameters} {
    set ports "vrail vdd vdd_por vss vref vbn vfb atest en test code0 code1 code2 code3 flag por_n"
    set text ".model daub_model daub\n.subckt daub $ports\nN1 $ports daub_model\n"
    dict for {name value} $parameters {
        append text [format "+ %-12s = %.6e\n" $name $value]
    }
    append text ".ends daub\n.control\npre_osdi $osdi\n.endc\n"
    return $text
}

# ---- one ngspice run ----
# The deck is written to dir/name.sp and run there; a non-zero exit, or an output without the
# named figures, is an error carrying the log's last lines.
proc fit::run {dir name text names} {
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$status} {
        error "ngspice $name failed: [fit::tail $log]"
    }
    if {[catch {fit::read_figures $log $names} figures]} {
        error "ngspice $name: $figures: [fit::tail $log]"
    }
    return $figures
}

proc fit::tail {path {count 8}} {
    if {![file readable $path]} {
        return "(no log)"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] " | "]
}
