# ==========================================================================================
# test_channel_measure.py  known answers for the whole-channel score
# ==========================================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import channel  # noqa: E402

VDD = 1.2
VTH = 0.25
T = np.arange(0, 10e-6, 1e-9)


def step(t_edge, before, after, rise_s=5e-9):
    """A level that moves from before to after with a linear edge at t_edge."""
    frac = np.clip((T - t_edge) / rise_s, 0, 1)
    return before + (after - before) * frac


def table(**cols):
    out = {"time": T, "v(en)": step(1e-6, 0, VDD)}
    out.update({f"v({k})": v for k, v in cols.items()})
    return out


def test_timely_flag_scores_clean_with_known_lateness():
    # V_fb drops 0.5 -> 0.1 V at 5 us; the carrier-cycle max falls below 0.2 V one cycle later.
    vfb = step(5e-6, 0.5, 0.1)
    flag = step(5.2e-6, 0, VDD)
    errors, expected, late = channel.score(table(vfb_a=vfb, flag_a=flag), {"a": VTH}, VDD)
    assert (errors, expected) == (0, 1)
    need = 5e-6 + 3.75e-9 + channel.CARRIER_S   # V_fb edge crosses 0.2 V 3.75 ns in
    assert late == pytest.approx(5.2e-6 + 2.5e-9 - need, abs=3e-9)


def test_late_flag_is_an_error():
    vfb = step(5e-6, 0.5, 0.1)
    flag = step(5.6e-6, 0, VDD)          # 526 ns after the need: past 400 ns
    errors, expected, late = channel.score(table(vfb_a=vfb, flag_a=flag), {"a": VTH}, VDD)
    assert errors == 1 and expected == 1 and late > 400e-9


def test_swapped_edge_is_caught():
    vfb = step(5e-6, 0.5, 0.1)
    flag = step(5.2e-6, VDD, 0)          # high while healthy, falls when it should rise
    errors, _, _ = channel.score(table(vfb_a=vfb, flag_a=flag), {"a": VTH}, VDD)
    assert errors >= 2


def test_false_flag_while_healthy_and_release_allowance():
    vfb = np.full_like(T, 0.5)
    ok_pulse = step(3e-6, 0, VDD) - step(3.3e-6, 0, VDD)
    errors, expected, _ = channel.score(
        table(vfb_a=vfb, flag_a=ok_pulse, vfb_b=step(5e-6, 0.5, 0.1), flag_b=step(5.1e-6, 0, VDD)),
        {"a": VTH, "b": VTH}, VDD)
    assert errors == 1 and expected == 1
    # A flag that falls within 400 ns of V_fb recovering is not wrong.
    vfb = step(5e-6, 0.5, 0.1) - step(7e-6, 0, -0.4)
    flag = step(5.1e-6, 0, VDD) - step(7.3e-6, 0, VDD)
    errors, expected, _ = channel.score(table(vfb_a=vfb, flag_a=flag), {"a": VTH}, VDD)
    assert (errors, expected) == (0, 1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_lateness_in_both_orders(order):
    cols = {"vfb_a": step(5e-6, 0.5, 0.1), "flag_a": step(5.1e-6, 0, VDD),
            "vfb_b": step(5e-6, 0.5, 0.1), "flag_b": step(5.35e-6, 0, VDD)}
    channels = {name: VTH for name in order}
    errors, expected, late = channel.score(table(**cols), channels, VDD)
    assert (errors, expected) == (0, 2)
    assert late == pytest.approx(5.35e-6 + 2.5e-9 - 5e-6 - 3.75e-9 - channel.CARRIER_S, abs=3e-9)


def test_no_event_is_an_error():
    errors, expected, late = channel.score(
        table(vfb_a=np.full_like(T, 0.5), flag_a=np.zeros_like(T)), {"a": VTH}, VDD)
    assert (errors, expected, late) == (1, 0, None)


def test_flag_while_disabled_and_stuck():
    vfb = step(5e-6, 0.5, 0.1) - step(7e-6, 0, -0.4)
    flag = step(0.2e-6, 0, VDD)          # high from before enable to the end: stuck
    errors, expected, _ = channel.score(table(vfb_a=vfb, flag_a=flag), {"a": VTH}, VDD)
    assert expected == 1 and errors == 3   # while disabled, while healthy before and after the dip


RISE = 1.75
LAG = 0.4e-6


def rail_table(rail, flag_a, vfb_a=None):
    """Channel a healthy unless given, channel b with one timely event, and the rail column."""
    return table(vfb_a=np.full_like(T, 0.5) if vfb_a is None else vfb_a, flag_a=flag_a,
                 vfb_b=step(5e-6, 0.5, 0.1), flag_b=step(5.1e-6, 0, VDD), vrail=rail)


@pytest.mark.parametrize("fall_s, errors", [(0.36e-6, 0), (0.46e-6, 1)])
def test_flag_right_for_the_lag_after_the_rail_recovers(fall_s, errors):
    # The rail comes back from 1.5 to 2.0 V at 5 us (past 1.75 V 2.5 ns in); the flag, high since 2 us
    # on a healthy V_fb, falls 0.9 or 1.15 lags later.
    rail = step(5e-6, 1.5, 2.0)
    flag = step(2e-6, 0, VDD) - step(5e-6 + fall_s, 0, VDD)
    result = channel.score(rail_table(rail, flag), {"a": VTH, "b": VTH}, VDD, RISE, LAG)
    assert result[:2] == (errors, 1)


@pytest.mark.parametrize("level, errors", [(1.70, 0), (1.80, 1)])
def test_rail_level_against_the_threshold(level, errors):
    flag = step(3e-6, 0, VDD) - step(3.5e-6, 0, VDD)
    rail = np.full_like(T, level)
    assert channel.score(rail_table(rail, flag), {"a": VTH, "b": VTH}, VDD, RISE, LAG)[0] == errors


def test_rail_judged_on_its_carrier_cycle_maximum():
    # Ripple peaks at 1.755 V: above the threshold once a cycle, so the rail is not low.
    rail = 1.735 + 0.02 * np.sin(2 * np.pi * 13.56e6 * T)
    flag = step(3e-6, 0, VDD) - step(3.5e-6, 0, VDD)
    assert channel.score(rail_table(rail, flag), {"a": VTH, "b": VTH}, VDD, RISE, LAG)[0] == 1


def test_low_rail_excuses_no_missing_flag():
    rail = np.full_like(T, 1.5)
    errors, expected, _ = channel.score(
        rail_table(rail, np.zeros_like(T), vfb_a=step(5e-6, 0.5, 0.1)), {"a": VTH, "b": VTH}, VDD,
        RISE, LAG)
    assert (errors, expected) == (1, 2)


def test_without_rail_good_a_low_rail_excuses_nothing():
    flag = step(3e-6, 0, VDD) - step(3.5e-6, 0, VDD)
    rail = np.full_like(T, 1.5)
    assert channel.score(rail_table(rail, flag), {"a": VTH, "b": VTH}, VDD)[0] == 1


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches/measure/channel.py"), *args],
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", ["channel_garbled.dat", "channel_noheader.dat", "missing.dat"])
def test_bad_input_fails(name):
    result = run_cli(str(ROOT / "tests/cases" / name), "--vth", "a=0.25", "--vdd", "1.2")
    assert result.returncode != 0 and "errors" not in result.stdout


@pytest.mark.parametrize("extra", [["--rail-good", "1.75"], ["--rail-good", "1.75", "--rail-lag", "-4e-7"]])
def test_rail_good_without_rail_column_or_with_bad_lag_fails(extra):
    result = run_cli(str(ROOT / "tests/cases/channel_norail.dat"), "--vth", "a=0.25", "--vdd", "1.2", *extra)
    assert result.returncode != 0 and "errors" not in result.stdout


def test_rail_good_cli_known_answer():
    result = run_cli(str(ROOT / "tests/cases/channel_norail.dat"), "--vth", "a=0.25", "--vdd", "1.2")
    assert result.returncode == 0 and "errors = 0" in result.stdout and "expected = 1" in result.stdout


def test_missing_column_fails(tmp_path):
    path = tmp_path / "t.dat"
    rows = "\n".join(f"{i * 1e-9} 0 0.5" for i in range(200))
    path.write_text("time v(en) v(vfb_a)\n" + rows + "\n")
    result = run_cli(str(path), "--vth", "a=0.25", "--vdd", "1.2")
    assert result.returncode != 0
