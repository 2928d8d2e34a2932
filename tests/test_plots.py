# ==========================================================================================
# test_plots.py  known answers for the datasheet plots' data reading
# ==========================================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots.tcl"
CASES = ROOT / "tests" / "cases" / "plots"
RUN = CASES / "run"


def tcl(tmp_path, body):
    """Runs body in tclsh after sourcing the plot script; returns (exit code, stdout, stderr)."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is missing")
    script = tmp_path / "case.tcl"
    script.write_text(f"source {{{PLOTS}}}\n{body}\n")
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, cwd=ROOT,
                          timeout=120)
    return done.returncode, done.stdout, done.stderr


def values(tmp_path, body):
    code, out, err = tcl(tmp_path, body)
    assert code == 0, err
    return out.split()


def fails(tmp_path, body):
    code, _, err = tcl(tmp_path, body)
    assert code != 0
    assert "plots:" in err
    return err


# ---- trip bench logs ----
def test_trip_errors_keep_their_sign(tmp_path):
    out = values(tmp_path, f"""
        set codes [ds::trip_codes {{{RUN}}} {{typ slow fast}}]
        puts [lsort [dict keys $codes]]
        puts [lsort [dict keys [dict get $codes typ]]]
        puts [lindex [ds::trip_errors [dict get $codes typ 1.8]] 3]
        puts [lindex [ds::trip_errors [dict get $codes fast 3.3]] 8]
        puts [lindex [dict get $codes slow 1.8] 15]""")
    assert out[:5] == ["fast", "slow", "typ", "1.8", "3.3"]
    assert float(out[5]) == pytest.approx(-2.0, abs=1e-6)
    assert float(out[6]) == pytest.approx(6.5, abs=1e-6)
    assert float(out[7]) == pytest.approx(442.75, abs=1e-6)


def test_worst_trip_is_the_largest_magnitude_in_either_order(tmp_path):
    out = values(tmp_path, """
        set ideal {}
        for {set k 0} {$k < 16} {incr k} { lappend ideal [expr {150 + 20*$k}] }
        set low  [lreplace $ideal 2 2 [expr {190 - 7.5}]]
        set high [lreplace $ideal 9 9 [expr {330 + 5.0}]]
        puts [ds::worst_trip [dict create slow [dict create 1.8 $low] fast [dict create 3.3 $high]]]
        puts [ds::worst_trip [dict create fast [dict create 3.3 $high] slow [dict create 1.8 $low]]]
        set low  [lreplace $ideal 2 2 [expr {190 - 4.0}]]
        puts [ds::worst_trip [dict create slow [dict create 1.8 $low] fast [dict create 3.3 $high]]]
        puts [ds::worst_trip [dict create fast [dict create 3.3 $high] slow [dict create 1.8 $low]]]""")
    assert [float(v) for v in out[0:16:4]] == pytest.approx([-7.5, -7.5, 5.0, 5.0])
    assert out[1:4] == ["slow", "1.8", "2"] and out[5:8] == ["slow", "1.8", "2"]
    assert out[9:12] == ["fast", "3.3", "9"] and out[13:16] == ["fast", "3.3", "9"]


def test_worst_trip_of_the_case_run(tmp_path):
    out = values(tmp_path, f"puts [ds::worst_trip [ds::trip_codes {{{RUN}}} {{typ slow fast}}]]")
    assert float(out[0]) == pytest.approx(-7.25, abs=1e-6)
    assert out[1:] == ["slow", "1.8", "15"]


def test_missing_corner_fails(tmp_path):
    err = fails(tmp_path, f"ds::trip_codes {{{RUN}}} {{typ slow fast ss_cold}}")
    assert "ss_cold" in err


@pytest.mark.parametrize("name, words", [
    ("trip_garbled.log", "'1.66.9' is not a number"),
    ("trip_nan.log", "'nan' is not a number"),
    ("trip_twice.log", "trip4_mv printed twice"),
    ("no_such.log", "missing run log"),
])
def test_bad_trip_log_fails(tmp_path, name, words):
    names = " ".join(f"trip{k}_mv" for k in range(16))
    err = fails(tmp_path, f"ds::log_figures {{{CASES / name}}} {{{names}}}")
    assert words in err


def test_missing_figure_fails(tmp_path):
    err = fails(tmp_path, f"ds::log_figures {{{RUN}/spec/trip250/typ_sample_1/run.log}} {{trip_mv rel_v}}")
    assert "no figure rel_v" in err


# ---- mismatch samples ----
def test_trip250_samples_in_sample_order(tmp_path):
    out = values(tmp_path, f"""
        set samples [ds::trip250_samples {{{RUN}}}]
        puts $samples
        puts [ds::mean_sigma [dict values $samples]]""")
    assert out[:6] == ["1", "248.5", "2", "251.25", "10", "246.0"]
    assert float(out[6]) == pytest.approx(248.5833333, abs=1e-6)
    assert float(out[7]) == pytest.approx(2.6259919, abs=1e-6)


def test_por_samples_by_ramp_and_kind(tmp_path):
    out = values(tmp_path, f"""
        set por [ds::por_samples [ds::read_values {{{RUN}}}]]
        lassign [lsort -real [dict keys $por]] short long
        puts "$short $long"
        puts [dict get $por $short release]
        puts [dict get $por $long reassert]""")
    assert [float(v) for v in out[:2]] == [1e-05, 0.001]
    assert out[2:6] == ["1", "0.931", "2", "0.945"]
    assert out[6:10] == ["1", "0.851", "2", "0.862"]


@pytest.mark.parametrize("name, words", [
    ("values_garbled.csv", "unterminated quote"),
    ("values_header.csv", "header is"),
])
def test_bad_values_table_fails(tmp_path, name, words):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / name, run / "spec" / "values.csv")
    err = fails(tmp_path, f"ds::read_values {{{run}}}")
    assert words in err


def test_missing_values_table_fails(tmp_path):
    err = fails(tmp_path, f"ds::read_values {{{tmp_path}}}")
    assert "missing values table" in err


# ---- waveforms ----
def test_table_columns_by_name(tmp_path):
    out = values(tmp_path, f"puts [concat {{*}}[ds::read_table {{{CASES}/channel_swapped.dat}} {{time v(vfb_a) v(flag_a)}}]]")
    assert [float(v) for v in out] == [0.0, 0.6, 0.0, 1e-6, 0.1, 1.2]


@pytest.mark.parametrize("source, words", [
    (CASES / "channel_short.dat", "no column v(vrail)"),
    (CASES / "channel_text.dat", "no column v(vrail)"),
    (CASES.parent / "channel_garbled.dat", "no column v(vrail)"),
    (CASES / "no_such.dat", "missing waveform file"),
])
def test_bad_table_fails(tmp_path, source, words):
    err = fails(tmp_path, f"ds::read_table {{{source}}} {{time v(vfb_a) v(flag_a) v(vrail)}}")
    assert words in err


@pytest.mark.parametrize("source, words", [
    (CASES / "channel_short.dat", "2 fields, not 3"),
    (CASES / "channel_text.dat", "'high' is not a number"),
    (CASES / "channel_brace.dat", "'{1.2' is not a number"),
])
def test_garbled_rows_fail(tmp_path, source, words):
    err = fails(tmp_path, f"ds::read_table {{{source}}} {{time v(vfb_a) v(flag_a)}}")
    assert words in err


def test_por_waves_need_both_ramps(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    out = values(tmp_path, f"""
        set waves [ds::por_waves {{{run}}} typ]
        foreach tramp [lsort -real [dict keys $waves]] {{
            set rows [dict get $waves $tramp rows]
            puts "$tramp [dict get $waves $tramp release] [dict get $waves $tramp fall]"
            puts "[llength $rows] [lindex $rows 10]"
        }}""")
    assert [float(v) for v in out[:3]] == [1e-05, 0.93, 0.84]
    assert [float(v) for v in out[3:7]] == pytest.approx([31, 1e-05, 1.2, 1.2])
    assert [float(v) for v in out[7:10]] == [0.001, 0.93, 0.85]
    assert [float(v) for v in out[10:14]] == pytest.approx([31, 1e-03, 1.2, 1.2])
    shutil.rmtree(run / "spec" / "por" / "typ_tramp_0.001")
    err = fails(tmp_path, f"ds::por_waves {{{run}}} typ")
    assert "fewer than two POR ramps" in err


# ---- step delay hook ----
def test_step_delay_sorted_by_overdrive(tmp_path):
    out = values(tmp_path, f"""
        set curves [ds::read_step_delay {{{CASES}/step_delay.txt}}]
        puts [lsort [dict keys $curves]]
        puts [dict get $curves transistors_slow]""")
    assert out[:2] == ["model_slow", "transistors_slow"]
    assert [float(v) for v in out[2:]] == [10, 352, 20, 321, 50, 298.5]


@pytest.mark.parametrize("name, words", [
    ("step_delay_header.txt", "header is not"),
    ("step_delay_garbled.txt", "'35O' is not a number"),
    ("no_such.txt", "missing step delay table"),
])
def test_bad_step_delay_fails(tmp_path, name, words):
    err = fails(tmp_path, f"ds::read_step_delay {{{CASES / name}}}")
    assert words in err


# ---- the whole script ----
def test_script_draws_every_plot(tmp_path):
    if shutil.which("gnuplot") is None:
        pytest.fail("gnuplot is missing")
    out = tmp_path / "png"
    done = subprocess.run(["tclsh", str(PLOTS), "-runs", str(RUN), "-out", str(out),
                           "-work", str(tmp_path / "work"), "-step", str(CASES / "step_delay.txt")],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert done.returncode == 0, done.stderr
    names = sorted(p.name for p in out.glob("*.png"))
    assert names == ["channel.png", "mismatch.png", "por_ramps.png", "step_delay.png", "trip_code.png"]
    for png in out.glob("*.png"):
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_script_with_missing_input_draws_nothing(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "channel" / "slow" / "channel.dat").unlink()
    out = tmp_path / "png"
    done = subprocess.run(["tclsh", str(PLOTS), "-runs", str(run), "-out", str(out),
                           "-work", str(tmp_path / "work")],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert done.returncode != 0
    assert "missing waveform file" in done.stderr and "slow" in done.stderr
    assert not out.exists() or not list(out.glob("*.png"))
