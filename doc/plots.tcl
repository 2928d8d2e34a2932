#!/usr/bin/env tclsh
# ==========================================================================================
# plots.tcl  datasheet plots from a signoff run folder
# ==========================================================================================

namespace eval ds {
    variable ideal_base_mv  150.0
    variable ideal_step_mv  20.0
    variable trip_limit_mv  25.0
    variable release_min_v  0.80
    variable release_max_v  1.05
    variable reassert_min_v 0.75
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ds::fail {message} {
    return -code error -errorcode {DATASHEET INPUT} "plots: $message"
}

# ==========================================================================================
# Readers
# ==========================================================================================

proc ds::number {text where} {
    variable number_re
    if {![regexp $number_re $text]} {
        fail "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc ds::words {line} {
    return [regexp -all -inline {\S+} $line]
}

proc ds::slurp {path what} {
    if {![file isfile $path]} {
        fail "missing $what: $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Figures a bench printed as "name = number", each exactly once.
proc ds::log_figures {path names} {
    set text [slurp $path "run log"]
    set found [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "$path:$lineno: $name printed twice"
        }
        dict set found $name [number $value "$path:$lineno: $name"]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$path: no figure $name"
        }
    }
    return $found
}

# One CSV record a line; quoted fields may hold commas and doubled quotes.
proc ds::csv_fields {line where} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        fail "$where: unterminated quote"
    }
    lappend fields $field
    return $fields
}

# spec/values.csv as a list of dicts with the keys row, where, value, unit, netlist.
proc ds::read_values {run_dir} {
    set path [file join $run_dir spec values.csv]
    set lines [split [string trimright [slurp $path "values table"] \n] \n]
    set header [csv_fields [lindex $lines 0] "$path:1"]
    set keys {row where value unit netlist}
    if {$header ne $keys} {
        fail "$path:1: header is '[join $header ,]', not '[join $keys ,]'"
    }
    set records {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [csv_fields $line "$path:$lineno"]
        if {[llength $fields] != 5} {
            fail "$path:$lineno: [llength $fields] fields, not 5"
        }
        set record [dict create]
        foreach key $keys field $fields {
            dict set record $key $field
        }
        dict set record value [number [dict get $record value] "$path:$lineno: value"]
        lappend records $record
    }
    return $records
}

# Columns of a wrdata file (wr_singlescale, wr_vecnames), in the order asked.
proc ds::read_table {path columns} {
    set lines [split [string trim [slurp $path "waveform file"]] \n]
    set header [words [lindex $lines 0]]
    set index {}
    foreach column $columns {
        set i [lsearch -exact $header $column]
        if {$i < 0} {
            fail "$path: no column $column in header '$header'"
        }
        lappend index $i
    }
    set rows {}
    set lineno 1
    set width [llength $header]
    foreach line [lrange $lines 1 end] {
        incr lineno
        set line [words $line]
        if {[llength $line] != $width} {
            fail "$path:$lineno: [llength $line] fields, not $width"
        }
        set row {}
        foreach i $index {
            lappend row [number [lindex $line $i] "$path:$lineno"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        fail "$path: fewer than two rows of data"
    }
    return $rows
}

# ==========================================================================================
# Figures from the run folder
# ==========================================================================================

# Trip points of the 16 codes: corner -> rail -> list of trip mV.
proc ds::trip_codes {run_dir corners} {
    set names {}
    for {set k 0} {$k < 16} {incr k} {
        lappend names trip${k}_mv
    }
    set result [dict create]
    foreach folder [lsort [glob -nocomplain -type d [file join $run_dir spec trip *]]] {
        if {![regexp {^(.+)_vrail_([0-9.]+)$} [file tail $folder] -> corner rail]} {
            continue
        }
        if {$corner ni $corners} {
            continue
        }
        set figures [log_figures [file join $folder run.log] $names]
        set trips {}
        foreach name $names {
            lappend trips [dict get $figures $name]
        }
        dict set result $corner $rail $trips
    }
    foreach corner $corners {
        if {![dict exists $result $corner]} {
            fail "no trip bench run at corner $corner in [file join $run_dir spec trip]"
        }
    }
    return $result
}

# Trip point error of each code, trip - (150 + 20k) mV.
proc ds::trip_errors {trips} {
    variable ideal_base_mv
    variable ideal_step_mv
    set errors {}
    set k 0
    foreach trip $trips {
        lappend errors [expr {$trip - ($ideal_base_mv + $ideal_step_mv*$k)}]
        incr k
    }
    return $errors
}

# Largest |error| over every corner and rail: {error_mv corner rail code}.
proc ds::worst_trip {codes} {
    set worst {}
    dict for {corner rails} $codes {
        dict for {rail trips} $rails {
            set k 0
            foreach error [trip_errors $trips] {
                if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
                    set worst [list $error $corner $rail $k]
                }
                incr k
            }
        }
    }
    return $worst
}

# The 250 mV trip of each mismatch sample, by sample number. values.csv holds only the row's
# statistic, so the samples are read from their runs' logs.
proc ds::trip250_samples {run_dir} {
    set samples [dict create]
    foreach folder [glob -nocomplain -type d [file join $run_dir spec trip250 *_sample_*]] {
        if {![regexp {_sample_([0-9]+)$} [file tail $folder] -> sample]} {
            continue
        }
        set figures [log_figures [file join $folder run.log] trip_mv]
        dict set samples $sample [dict get $figures trip_mv]
    }
    if {[dict size $samples] == 0} {
        fail "no trip250 mismatch samples in [file join $run_dir spec trip250]"
    }
    set result {}
    foreach sample [lsort -integer [dict keys $samples]] {
        lappend result $sample [dict get $samples $sample]
    }
    return $result
}

# POR thresholds under mismatch from values.csv: ramp (s) -> release|reassert -> {sample value ...}.
proc ds::por_samples {records} {
    set rows {por_release_mc release por_reassert_mc reassert}
    set result [dict create]
    foreach record $records {
        set row [dict get $record row]
        if {![dict exists $rows $row]} {
            continue
        }
        set where [dict get $record where]
        if {![regexp {tramp=(\S+)\s+sample\s+([0-9]+)} $where -> tramp sample]} {
            fail "values.csv: row $row at '$where' names no ramp and sample"
        }
        set tramp [number $tramp "values.csv: row $row ramp"]
        set kind [dict get $rows $row]
        set list {}
        if {[dict exists $result $tramp $kind]} {
            set list [dict get $result $tramp $kind]
        }
        dict set result $tramp $kind [concat $list [list $sample [dict get $record value]]]
    }
    if {[dict size $result] == 0} {
        fail "values.csv holds no samples of por_release_mc or por_reassert_mc"
    }
    dict for {tramp kinds} $result {
        foreach kind {release reassert} {
            if {![dict exists $kinds $kind]} {
                fail "values.csv: no $kind samples on the $tramp s ramp"
            }
        }
    }
    return $result
}

# POR waveforms on both ramps at one corner: ramp (s) -> rows {{time vdd_por por_n} ...}, and the
# bench's release and fall figures.
proc ds::por_waves {run_dir corner} {
    set result [dict create]
    foreach folder [glob -nocomplain -type d [file join $run_dir spec por ${corner}_tramp_*]] {
        if {![regexp {_tramp_([^_]+)$} [file tail $folder] -> tramp]} {
            continue
        }
        set tramp [number $tramp "por run $folder"]
        set figures [log_figures [file join $folder run.log] {rel_v fall_v}]
        dict set result $tramp rows [read_table [file join $folder por.dat] {time v(vdd_por) v(por_n)}]
        dict set result $tramp release [dict get $figures rel_v]
        dict set result $tramp fall [dict get $figures fall_v]
    }
    if {[dict size $result] < 2} {
        fail "fewer than two POR ramps at corner $corner in [file join $run_dir spec por]"
    }
    return $result
}

# Whole-channel waveforms at each corner: corner -> rows in the order of ds::channel_columns.
proc ds::channel_columns {} {
    return {time v(vrail) v(en) v(vfb_a) v(flag_a) v(vfb_b) v(flag_b)}
}

proc ds::channel_waves {run_dir corners} {
    set result [dict create]
    foreach corner $corners {
        set path [file join $run_dir spec channel $corner channel.dat]
        dict set result $corner [read_table $path [channel_columns]]
    }
    return $result
}

# Step delay against overdrive, for the model bench to feed. A text file, '#' starts a comment;
# the first other line is the header 'overdrive_mv delay_ns series', each further line one point.
# series is one word naming the curve (transistors_typ, model_typ, ...); a curve's points may come
# in any order. Returns series -> sorted {overdrive_mv delay_ns ...}.
proc ds::read_step_delay {path} {
    set lines {}
    set lineno 0
    foreach line [split [slurp $path "step delay table"] \n] {
        incr lineno
        set line [words [regsub {#.*} $line ""]]
        if {[llength $line]} {
            lappend lines $lineno $line
        }
    }
    if {[lindex $lines 1] ne {overdrive_mv delay_ns series}} {
        fail "$path: header is not 'overdrive_mv delay_ns series'"
    }
    set points [dict create]
    foreach {lineno line} [lrange $lines 2 end] {
        if {[llength $line] != 3} {
            fail "$path:$lineno: [llength $line] fields, not 3"
        }
        lassign $line overdrive delay series
        set overdrive [number $overdrive "$path:$lineno: overdrive_mv"]
        set delay [number $delay "$path:$lineno: delay_ns"]
        if {$overdrive <= 0 || $delay <= 0} {
            fail "$path:$lineno: overdrive and delay must be positive"
        }
        dict lappend points $series [list $overdrive $delay]
    }
    if {[dict size $points] == 0} {
        fail "$path: no points"
    }
    set result [dict create]
    dict for {series list} $points {
        dict set result $series [concat {*}[lsort -real -index 0 $list]]
    }
    return $result
}

# ==========================================================================================
# Drawing
# ==========================================================================================

proc ds::write_data {path blocks} {
    set handle [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $handle [join $row " "]
        }
        puts $handle "\n"
    }
    close $handle
}

proc ds::gnuplot {work_dir png script} {
    set gp [file join $work_dir [file rootname [file tail $png]].gp]
    set handle [open $gp w]
    puts $handle "set terminal pngcairo size 600,400 font 'DejaVu Sans,9'"
    puts $handle "set output '$png'"
    puts $handle $script
    puts $handle "unset output"
    close $handle
    file delete $png
    if {[catch {exec gnuplot $gp 2>@1} message]} {
        fail "gnuplot failed on $gp: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    puts "plots: $png"
}

proc ds::corner_colour {corner} {
    set colours {typ #1f5fbf slow #c0392b fast #27894a}
    if {[dict exists $colours $corner]} {
        return [dict get $colours $corner]
    }
    return #555555
}

proc ds::plot_trip {codes corners work_dir png} {
    variable trip_limit_mv
    set blocks {}
    set curves {}
    set i 0
    foreach corner $corners {
        set dash 1
        foreach rail [lsort -real [dict keys [dict get $codes $corner]]] {
            set block {}
            set k 0
            foreach error [trip_errors [dict get $codes $corner $rail]] {
                lappend block [list $k $error]
                incr k
            }
            lappend blocks $block
            lappend curves "'\$DATA' index $i with linespoints linecolor '[corner_colour $corner]'\
                dashtype $dash pointtype [expr {$dash == 1 ? 7 : 6}] pointsize 0.6 title '$corner, $rail V'"
            incr dash
            incr i
        }
    }
    set data [file join $work_dir trip_code.dat]
    write_data $data $blocks
    lassign [worst_trip $codes] worst corner rail code
    set script [string map [list \$DATA $data] [join [list \
        "set title 'Trip point error against code (worst [format %+.2f $worst] mV: $corner, $rail V, code $code)'" \
        "set xlabel 'code k'" \
        "set ylabel 'trip point - (150 + 20k) (mV)'" \
        "set xrange \[-0.5:15.5\]" \
        "set yrange \[-30:40\]" \
        "set xtics 1" \
        "set grid" \
        "set key top center horizontal maxrows 2 font ',8'" \
        "plot [join $curves {, }], \\" \
        "  $trip_limit_mv with lines dashtype 2 linecolor 'black' title 'limits', \\" \
        "  -$trip_limit_mv with lines dashtype 2 linecolor 'black' notitle" \
        ] \n]]
    gnuplot $work_dir $png $script
}

proc ds::mean_sigma {values} {
    set n [llength $values]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum/$n}]
    set square 0.0
    foreach v $values {
        set square [expr {$square + ($v - $mean)**2}]
    }
    set sigma [expr {$n > 1 ? sqrt($square/($n - 1)) : 0.0}]
    return [list $mean $sigma]
}

proc ds::ramp_label {tramp} {
    if {$tramp >= 1e-3} {
        return "[format %g [expr {$tramp*1e3}]] ms"
    }
    return "[format %g [expr {$tramp*1e6}]] us"
}

proc ds::plot_mismatch {trip250 por work_dir png} {
    variable release_min_v
    variable release_max_v
    variable reassert_min_v
    set block {}
    foreach {sample trip} $trip250 {
        lappend block [list $sample $trip]
    }
    set data_trip [file join $work_dir mismatch_trip.dat]
    write_data $data_trip [list $block]
    lassign [mean_sigma [dict values $trip250]] mean sigma

    set blocks {}
    set curves {}
    set i 0
    foreach tramp [lsort -real [dict keys $por]] {
        set ramp [ramp_label $tramp]
        foreach {kind label point} {release release 7 reassert re-assert 5} {
            set block {}
            foreach {sample value} [dict get $por $tramp $kind] {
                lappend block [list $sample $value]
            }
            lappend blocks $block
            set point [expr {$point - ($tramp >= 1e-3)}]
            lappend curves "'\$POR' index $i with points pointtype $point pointsize 0.7 title '$label, $ramp'"
            incr i
        }
    }
    set data_por [file join $work_dir mismatch_por.dat]
    write_data $data_por $blocks

    set script [string map [list \$TRIP $data_trip \$POR $data_por] [join [list \
        "set multiplot layout 1,2" \
        "set grid" \
        "set xlabel 'mismatch sample'" \
        "set offsets 0.5, 0.5, 0, 0" \
        "set title sprintf('250 mV trip: mean %.1f mV, sigma %.2f mV', $mean, $sigma)" \
        "set ylabel 'trip point (mV)'" \
        "set yrange \[230:270\]" \
        "set key bottom center horizontal font ',8'" \
        "plot '\$TRIP' with points pointtype 7 pointsize 0.7 title 'sample', \\" \
        "  $mean with lines linecolor 'black' title 'mean', \\" \
        "  [expr {$mean + 3*$sigma}] with lines dashtype 2 linecolor 'black' title '3 sigma', \\" \
        "  [expr {$mean - 3*$sigma}] with lines dashtype 2 linecolor 'black' notitle" \
        "set title 'POR release and re-assert'" \
        "set ylabel 'vdd\\_por (V)'" \
        "set yrange \[0.7:1.3\]" \
        "set key top left Left reverse samplen 1 font ',7'" \
        "plot [join $curves {, }], \\" \
        "  $release_min_v with lines dashtype 2 linecolor 'black' title 'limits', \\" \
        "  $release_max_v with lines dashtype 2 linecolor 'black' notitle, \\" \
        "  $reassert_min_v with lines dashtype 3 linecolor 'black' notitle" \
        "unset multiplot" \
        ] \n]]
    gnuplot $work_dir $png $script
}

proc ds::plot_por {waves corner work_dir png} {
    set script [list \
        "set multiplot layout 1,2 title 'POR on a supply ramp: up, held, down ($corner)'" \
        "set grid" \
        "set ylabel 'V'" \
        "set yrange \[-0.05:1.45\]" \
        "set key bottom center samplen 2 font ',8'"]
    foreach tramp [lsort -real [dict keys $waves]] {
        set unit  [expr {$tramp >= 1e-3 ? 1e3 : 1e6}]
        set label [expr {$tramp >= 1e-3 ? "ms" : "us"}]
        set rows    [dict get $waves $tramp rows]
        set release [dict get $waves $tramp release]
        set fall    [dict get $waves $tramp fall]
        set block {}
        foreach row $rows {
            lassign $row time vdd porn
            lappend block [list [expr {$time*$unit}] $vdd $porn]
        }
        set data [file join $work_dir por_[string map {. p - m} [format %g $tramp]].dat]
        write_data $data [list $block]
        lappend script \
            "set title '[ramp_label $tramp] ramps'" \
            "set xlabel 'time ($label)'" \
            "set label 1 'release [format %.3f $release] V' at graph 0.5, first $release center offset 0, 0.6 font ',8'" \
            "set label 2 're-assert [format %.3f $fall] V' at graph 0.5, first $fall center offset 0, -0.6 font ',8'" \
            "plot '$data' using 1:2 with lines linewidth 2 linecolor '#1f5fbf' title 'vdd\\_por', \\" \
            "  '' using 1:3 with lines linecolor '#c0392b' title 'por\\_n', \\" \
            "  $release with lines dashtype 2 linecolor 'gray40' notitle, \\" \
            "  $fall with lines dashtype 3 linecolor 'gray40' notitle"
    }
    lappend script "unset multiplot"
    gnuplot $work_dir $png [join $script \n]
}

proc ds::plot_channel {waves corners work_dir png} {
    set count [llength $corners]
    set script [list \
        "set multiplot layout $count,1 title 'Whole channel at code 5: channel a 50 kOhm, channel b 30 kOhm'\
            margins 0.09, 0.98, 0.11, 0.85 spacing 0, 0.035" \
        "set grid" \
        "set ylabel 'V'" \
        "set yrange \[-0.1:3.7\]" \
        "set ytics 0, 1, 3" \
        "set xrange \[0:*\]"]
    set first [lindex $corners 0]
    set last  [lindex $corners end]
    foreach corner $corners {
        set block {}
        foreach row [dict get $waves $corner] {
            lappend block [lreplace $row 0 0 [expr {[lindex $row 0]*1e6}]]
        }
        set data [file join $work_dir channel_$corner.dat]
        write_data $data [list $block]
        if {$corner eq $first} {
            lappend script "set key at screen 0.5, screen 0.9 center horizontal font ',8'"
        } else {
            lappend script "unset key"
        }
        if {$corner eq $last} {
            lappend script "set xlabel 'time (us)'" "set format x '%g'"
        } else {
            lappend script "unset xlabel" "set format x ''"
        }
        lappend script \
            "set label 1 '$corner' at graph 0.015, graph 0.84 front" \
            "plot '$data' using 1:2 with lines linecolor 'gray60' title 'vrail', \\" \
            "  '' using 1:3 with lines dashtype 3 linecolor 'black' title 'en', \\" \
            "  '' using 1:4 with lines linecolor '#1f5fbf' title 'vfb\\_a', \\" \
            "  '' using 1:5 with lines dashtype 2 linewidth 1.5 linecolor '#1f5fbf' title 'flag\\_a', \\" \
            "  '' using 1:6 with lines linecolor '#c0392b' title 'vfb\\_b', \\" \
            "  '' using 1:7 with lines dashtype 2 linewidth 1.5 linecolor '#c0392b' title 'flag\\_b'"
    }
    lappend script "unset multiplot"
    gnuplot $work_dir $png [join $script \n]
}

proc ds::plot_step_delay {curves work_dir png} {
    set blocks {}
    set plots {}
    set i 0
    dict for {series points} $curves {
        set block {}
        foreach {overdrive delay} $points {
            lappend block [list $overdrive $delay]
        }
        lappend blocks $block
        lappend plots "'\$DATA' index $i with linespoints title '[string map {_ { }} $series]'"
        incr i
    }
    set data [file join $work_dir step_delay.dat]
    write_data $data $blocks
    set script [string map [list \$DATA $data] [join [list \
        "set title 'Flag delay against overdrive'" \
        "set xlabel 'overdrive past vth (mV)'" \
        "set ylabel 'delay (ns)'" \
        "set logscale x" \
        "set grid" \
        "set key top right font ',8'" \
        "plot [join $plots {, }]" \
        ] \n]]
    gnuplot $work_dir $png $script
}

# ==========================================================================================
# Main
# ==========================================================================================

proc ds::main {argv} {
    set options [dict create -runs build/signoff/daub -out doc/plots -work build/plots \
                     -corners {typ slow fast} -por typ -step ""]
    if {[llength $argv] % 2} {
        fail "usage: plots.tcl ?-runs DIR? ?-out DIR? ?-work DIR? ?-corners LIST? ?-por CORNER? ?-step FILE?"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            fail "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {runs out work corners por step} {
        set $key [dict get $options -$key]
    }
    if {![file isdirectory $runs]} {
        fail "no run folder $runs"
    }
    # ---- read everything first ----
    # Missing or garbled data must stop the script before it draws, so that no plot is left empty
    # and no set is left partly old.
    set codes   [trip_codes $runs $corners]
    set trip250 [trip250_samples $runs]
    set por_mc  [por_samples [read_values $runs]]
    set ramps   [por_waves $runs $por]
    set channel [channel_waves $runs $corners]
    if {$step ne ""} {
        set delays [read_step_delay $step]
    }

    # ---- draw ----
    file mkdir $out $work
    plot_trip     $codes $corners $work [file join $out trip_code.png]
    plot_mismatch $trip250 $por_mc $work [file join $out mismatch.png]
    plot_por      $ramps $por $work [file join $out por_ramps.png]
    plot_channel  $channel $corners $work [file join $out channel.png]
    if {$step ne ""} {
        plot_step_delay $delays $work [file join $out step_delay.png]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ds::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
