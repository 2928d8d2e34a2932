# ==========================================================================================
# test_model_equations.py  known answers for the model's delay and trip
# ==========================================================================================
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "model_equations.sp"
PORTS = "vrail vdd vdd_por vss vref vbn vfb atest en test code0 code1 code2 code3 flag por_n"

KNOWN = {
    "lad_offset": 0.0, "lad_gain": 1.0, "cmp_offset": 0.0,
    "t0_fall": 100e-9, "k_fall": 2e-9, "t0_rise": 500e-9, "k_rise": 1e-11, "windup": 0.3,
    "dg_delay": 10e-9, "tau_charge": 40e-9, "tau_clear": 2e-9, "th_high": 0.75, "th_low": 0.45,
}


def expected_fall(od, pre):
    """Step delay from V_fb through the trip to flag: comparator, deglitcher input, RC to th_high."""
    bound = 1.0 + KNOWN["windup"] * math.tanh(pre / 0.5)
    comparator = KNOWN["t0_fall"] + bound * KNOWN["k_fall"] / od
    deglitcher = KNOWN["dg_delay"] + KNOWN["tau_charge"] * math.log(1.0 / (1.0 - KNOWN["th_high"]))
    return (comparator + deglitcher) * 1e9


def run_model(tmp_path, parameters):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    osdi = tmp_path / "daub.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "daub.va"), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=120)
    assert osdi.exists(), done.stderr
    lines = ["* model equations", ".model daub_model daub", f".subckt daub {PORTS}",
             f"N1 {PORTS} daub_model"]
    lines += [f"+ {name} = {value!r}" for name, value in parameters.items()]
    lines += [".ends daub", ".control", f"pre_osdi {osdi}", ".endc", f".include {DECK}", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip() in ("rail_ns", "near_ns", "trip_mv"):
            figures[name.strip()] = float(value)
    assert set(figures) == {"rail_ns", "near_ns", "trip_mv"}, done.stdout[-2000:]
    return figures


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_model(tmp_path_factory.mktemp("model"), KNOWN)


def test_step_from_the_rail_follows_the_fitted_form(known):
    assert known["rail_ns"] == pytest.approx(expected_fall(0.05, 3.05), rel=0.03)


def test_small_step_follows_the_fitted_form(known):
    assert known["near_ns"] == pytest.approx(expected_fall(0.01, 0.01), rel=0.03)
    # a doubled k would add 200 ns here
    assert known["near_ns"] < expected_fall(0.01, 0.01) + 50


def ramp_lag_mv():
    """The integrator's and the deglitcher's lag behind the 0.4 mV/us ramp, in mV."""
    rate = 400.0
    deglitcher = KNOWN["dg_delay"] + KNOWN["tau_charge"] * math.log(1.0 / (1.0 - KNOWN["th_high"]))
    return (math.sqrt(2 * KNOWN["k_fall"] * rate) + rate * (KNOWN["t0_fall"] + deglitcher)) * 1e3


def test_ramp_trips_at_the_programmed_level(known):
    assert known["trip_mv"] == pytest.approx(250.0 - ramp_lag_mv(), abs=0.2)


def test_offset_and_gain_move_the_trip(tmp_path):
    # 3 mV + 250 mV x 0.98 + 1.5 mV = 249.5 mV
    moved = dict(KNOWN, lad_offset=0.003, lad_gain=0.98, cmp_offset=0.0015)
    figures = run_model(tmp_path, moved)
    assert figures["trip_mv"] == pytest.approx(249.5 - ramp_lag_mv(), abs=0.2)
