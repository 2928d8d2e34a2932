# ==========================================================================================
# test_model_fit.py  known answers for the model's fit procedures
# ==========================================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIT = ROOT / "model" / "fit.tcl"


def tcl(script):
    """Run a Tcl script after sourcing fit.tcl; return (exit code, stdout, stderr)."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is missing")
    text = f"source {{{FIT}}}\n{script}\n"
    done = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def values(script):
    code, out, err = tcl(script)
    assert code == 0, err
    return [float(x) for x in out.split()]


def fails(script, reason):
    """True when the script raises an error whose message holds reason."""
    code, _, err = tcl(f"if {{[catch {{{script}}} message]}} {{puts stderr $message; exit 3}}")
    return code == 3 and reason in err


# ---- delay against overdrive ----
# Synthetic points from t0 = 118 ns and k = 1.6 ns V, each delay off by up to 1 %.
DELAY = """
set ods {0.05 0.02 0.01}
set ds {}
foreach od $ods skew {1.01 0.99 1.005} {
    lappend ds [expr {(118e-9 + 1.6e-9 / $od) * $skew}]
}
"""


def test_delay_fit_recovers_t0_and_k():
    t0, k = values(DELAY + "puts [fit::delay $ods $ds]")
    assert t0 == pytest.approx(118e-9, rel=0.04)
    assert k == pytest.approx(1.6e-9, rel=0.04)


def test_delay_fit_tells_a_doubled_slope():
    _, k = values(DELAY.replace("1.6e-9", "3.2e-9") + "puts [fit::delay $ods $ds]")
    assert k == pytest.approx(3.2e-9, rel=0.04)
    assert k != pytest.approx(1.6e-9, rel=0.5)


def test_delay_fit_needs_three_overdrives():
    assert fails("fit::delay {0.05 0.01} {150e-9 278e-9}", "three or more")
    assert fails("fit::delay {0.05 0.05 0.01} {150e-9 150e-9 278e-9}", "three or more")


def test_delay_fit_rejects_a_delay_growing_with_overdrive():
    assert fails("fit::delay {0.05 0.02 0.01} {278e-9 200e-9 150e-9}", "does not fall")


def test_delay_fit_floor_holds_k_and_averages_t0():
    # a recovery-like edge: 515, 693 and 515 ns at 50, 20 and 10 mV
    t0, k = values("puts [fit::delay {0.05 0.02 0.01} {515e-9 693e-9 515e-9} 1e-11]")
    assert k == 1e-11
    assert t0 == pytest.approx((515e-9 + 693e-9 + 515e-9) / 3 - 1e-11 * (20 + 50 + 100) / 3, rel=1e-9)
    # a slope above the floor is kept as fitted
    _, k = values(DELAY + "puts [fit::delay $ods $ds 1e-11]")
    assert k == pytest.approx(1.6e-9, rel=0.04)


def test_delay_fit_rejects_negative_inputs():
    assert fails("fit::delay {0.05 -0.02 0.01} {150e-9 190e-9 278e-9}", "not above 0")
    assert fails("fit::delay {0.05 0.02 0.01} {150e-9 -190e-9 278e-9}", "not above 0")


# ---- comparator: both edges, windup and the ramp lag ----
# Steps sit od from the ramp trip, which is one lag below the static trip, so the fall edge sees
# od + lag and the rise edge od - lag. A fall starts from 1 + windup tanh(pre / v_sat).
EDGES = """
set rate 2e3
set lag [fit::ramp_lag 118e-9 1.6e-9 $rate]
proc fall {od pre} {
    global lag
    set lift [expr {tanh(($pre - $lag) / 0.5)}]
    return [list fall $od [expr {118e-9 + 1.6e-9 * (1.0 + 0.4 * $lift) / ($od + $lag)}] $pre]
}
set steps {}
foreach od {0.05 0.02 0.01} {
    lappend steps [fall $od $od]
    lappend steps [list rise $od [expr {520e-9 + 0.2e-9 / ($od - $lag)}] $od]
}
lappend steps [fall 0.05 3.05]
lappend steps [list rise 3.05 [expr {520e-9 + 0.2e-9 / (3.05 - $lag)}] 0.05]
set taps  {0 0.1500 5 0.2502 15 0.4497}
set trips {0 0.1490 5 0.2490 15 0.4485}
"""
KEYS = "foreach key {t0_fall k_fall windup t0_rise k_rise lag cmp_offset} {puts [dict get $r $key]}"


def test_comparator_fit_recovers_both_edges():
    t0_fall, k_fall, windup, t0_rise, k_rise, lag, offset = values(
        EDGES + "set r [fit::comparator $taps $trips $steps $rate 0.5]\n" + KEYS)
    assert t0_fall == pytest.approx(118e-9, rel=0.02)
    assert k_fall == pytest.approx(1.6e-9, rel=0.02)
    assert windup == pytest.approx(0.4, rel=0.02)
    assert t0_rise == pytest.approx(520e-9, rel=0.02)
    assert k_rise == pytest.approx(0.2e-9, rel=0.05)
    assert lag == pytest.approx((2 * 1.6e-9 * 2e3) ** 0.5 + 2e3 * 118e-9, rel=0.01)
    # trips sit 1.0, 1.2 and 1.2 mV under their taps; the static offset is that plus the lag
    assert offset == pytest.approx(-1.1333e-3 + lag, abs=2e-5)


def test_comparator_fit_with_swapped_edges_does_not_pass():
    swapped = EDGES + """
set steps [lmap s $steps {lreplace $s 0 0 [expr {[lindex $s 0] eq "fall" ? "rise" : "fall"}]}]
if {[catch {fit::comparator $taps $trips $steps $rate 0.5} r]} {puts "failed"; exit 0}
""" + KEYS
    code, out, err = tcl(swapped)
    assert code == 0, err
    if out.strip() != "failed":
        t0_fall = float(out.split()[0])
        assert t0_fall != pytest.approx(118e-9, rel=0.1)


def test_comparator_fit_without_a_rail_step_fails():
    script = EDGES + "set steps [lsearch -all -inline -not $steps {fall 0.05 * 3.05}]\n"
    script += "fit::comparator $taps $trips $steps $rate 0.5"
    assert fails(script, "from far above the trip")


def test_comparator_fit_without_a_rise_to_the_rail_fails():
    script = EDGES + "set steps [lrange $steps 0 end-1]\nfit::comparator $taps $trips $steps $rate 0.5"
    assert fails(script, "a rise to far above the trip")


def test_comparator_rise_takes_t0_from_the_rail():
    # a recovery that hardly depends on the overdrive, slower for small steps than from the rail
    script = EDGES + """
set steps [lsearch -all -inline -not $steps {rise *}]
foreach od {0.05 0.02 0.01} d {515e-9 693e-9 515e-9} {lappend steps [list rise $od $d $od]}
lappend steps [list rise 3.05 455e-9 0.05]
set r [fit::comparator $taps $trips $steps $rate 0.5]
puts "[dict get $r t0_rise] [dict get $r k_rise]"
"""
    t0, k = values(script)
    assert t0 == pytest.approx(455e-9, rel=0.01)
    assert 0.3e-9 < k < 3e-9


def test_comparator_fit_offset_sign():
    # trips above their taps give a positive offset, before the lag is added
    script = EDGES + """
set trips {0 0.1520 5 0.2522 15 0.4517}
set r [fit::comparator $taps $trips $steps $rate 0.5]
puts [expr {[dict get $r cmp_offset] - [dict get $r lag]}]
"""
    (offset,) = values(script)
    assert offset == pytest.approx(2.0e-3, abs=2e-5)


def test_least_squares_known_answer():
    a, b, c = values("""
set rows {}; set ys {}
foreach x {1 2 3 4 5} {
    lappend rows [list 1.0 $x [expr {$x * $x}]]
    lappend ys [expr {2.0 - 3.0 * $x + 0.5 * $x * $x}]
}
puts [fit::least_squares $rows $ys]
""")
    assert (a, b, c) == (pytest.approx(2.0), pytest.approx(-3.0), pytest.approx(0.5))


# ---- ladder line ----
def test_line_fit_known_answer():
    offset, gain = values("""
set xs {}; set ys {}
foreach k {0 1 2 3 15} {
    set x [expr {0.15 + 0.02 * $k}]
    lappend xs $x
    lappend ys [expr {0.001 + 1.01 * $x}]
}
puts [fit::line $xs $ys]
""")
    assert offset == pytest.approx(0.001, abs=1e-9)
    assert gain == pytest.approx(1.01, rel=1e-9)
    assert fails("fit::line {0.25 0.25} {0.25 0.26}", "all equal")


# ---- deglitcher time constants ----
def test_rc_time_constants_known_answer():
    charge, clear = values("""
set tau 50e-9
set t25 [expr {-$tau * log(0.75)}]
set t75 [expr {-$tau * log(0.25)}]
puts [fit::tau_charge $t25 0.25 $t75 0.75]
set t75 [expr {2e-9 * log(1 / 0.75)}]
set t25 [expr {2e-9 * log(1 / 0.25)}]
puts [fit::tau_clear $t75 0.75 $t25 0.25]
""")
    assert charge == pytest.approx(50e-9, rel=1e-9)
    assert clear == pytest.approx(2e-9, rel=1e-9)


def test_rc_crossings_out_of_order_fail():
    assert fails("fit::tau_charge 60e-9 0.75 10e-9 0.25", "out of order")
    assert fails("fit::tau_charge 10e-9 0.75 60e-9 0.25", "out of order")
    assert fails("fit::tau_clear 10e-9 0.25 60e-9 0.75", "out of order")


# ---- simulation output ----
def test_figures_are_read():
    t_ready, fall = values(f"""
set f [fit::read_figures {{{CASES / 'model_good.log'}}} {{t_ready_ns fall_od50}}]
puts "[dict get $f t_ready_ns] [dict get $f fall_od50]"
""")
    assert (t_ready, fall) == (410.69, 150.01)


def test_missing_figure_fails():
    assert fails(f"fit::read_figures {{{CASES / 'model_missing.log'}}} {{t_ready_ns rise_od50}}", "rise_od50 missing")


def test_garbled_figure_fails():
    assert fails(f"fit::read_figures {{{CASES / 'model_garbled.log'}}} {{fall_od50}}", "not a number")
    assert fails(f"fit::read_figures {{{CASES / 'model_garbled.log'}}} {{rise_od50}}", "not a number")


def test_missing_output_fails(tmp_path):
    assert fails(f"fit::read_figures {{{tmp_path / 'none.log'}}} {{trip_v}}", "no simulation output")


DECKS = {
    "good": "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"x_v = 1.5\"\n.endc\n.end\n",
    "stops": "* stops\nV1 a 0 1\nR1 a 0 1k\n.control\nquit 1\n.endc\n.end\n",
    "garbled": "* garbled\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"x_v = ****\"\n.endc\n.end\n",
}


def run_deck(tmp_path, name):
    source = tmp_path / f"{name}.txt"
    source.write_text(DECKS[name])
    return f"""
set channel [open {{{source}}} r]
set text [read $channel]
close $channel
set f [fit::run {{{tmp_path}}} {name} $text x_v]
"""


def test_failed_and_garbled_simulations_fail(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    (x,) = values(run_deck(tmp_path, "good") + "puts [dict get $f x_v]")
    assert x == 1.5
    assert fails(run_deck(tmp_path, "stops"), "ngspice stops failed")
    assert fails(run_deck(tmp_path, "garbled"), "not a number")


def test_bench_outside_signoff_exits_non_zero():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run(["tclsh", "benches/model.tcl"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert " = " not in done.stdout


# ---- kit path from a corner header ----
def test_kit_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    code, out, err = tcl(f"puts [fit::kit {{{header}}}]")
    assert code == 0, err
    assert out.strip() == "/opt/pdk/ihp-sg13g2"
    header.write_text("* typ\n.temp 27\n")
    assert fails(f"fit::kit {{{header}}}", "no kit model library")


# ---- rise delay against the rail ----
def test_rail_slope_known_answer_and_sign():
    (slope,) = values("puts [fit::rail_slope 455e-9 3.3 397e-9 2.2]")
    assert slope == pytest.approx(58e-9 / 1.1, rel=1e-9)
    (slope,) = values("puts [fit::rail_slope 397e-9 2.2 455e-9 3.3]")
    assert slope == pytest.approx(58e-9 / 1.1, rel=1e-9)
    assert fails("fit::rail_slope 455e-9 3.3 450e-9 3.25", "too close")
