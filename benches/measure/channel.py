# ==========================================================================================
# channel.py  scoring of the whole-channel bench: wrong or late flags
# ==========================================================================================
"""Scores the flags of the whole-channel bench and prints errors, expected and late_ns.

A channel needs a flag once the maximum of its V_fb over the last carrier cycle is below vth - 50 mV.
Each such interval is one expected event, and the flag must be high from 400 ns after its start until
its end. A flag is wrong where the minimum of V_fb over the last carrier cycle has stayed above
vth + 50 mV for the whole of the last 400 ns, and wherever enable is low. Inside +/-50 mV of vth either
level is right. A run with no expected event is one error.

The comparator's rail-good holds the flag at 1 while the rail is below its rising threshold and for its
lag after that, by design. With --rail-good, a flag is therefore never wrong while the maximum of the
rail over the last carrier cycle is below that threshold, nor within --rail-lag after it rises above.
"""
import argparse
import os
import sys

import numpy as np

CARRIER_S = 1.0 / 13.56e6
DEADLINE_S = 400e-9
BAND_V = 0.050
STEP_S = 0.5e-9


class MeasureError(Exception):
    """The input cannot be scored; the caller must fail."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A relative path is taken in $SIGNOFF_DIR (the bench's run folder) when that is set."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not os.path.isabs(path):
        path = os.path.join(run_dir, path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with 'time'")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"{path}: a line is not all numbers ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 100:
        raise MeasureError(f"{path}: expected {len(header)} columns and at least 100 rows")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time is not increasing")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, i] for i, name in enumerate(header)}


def _rolling(values, width, pick):
    """pick (np.max or np.min) over the trailing window of width samples (shorter at the start)."""
    padded = np.concatenate([np.full(width - 1, values[0]), values])
    windows = np.lib.stride_tricks.sliding_window_view(padded, width)
    return pick(windows, axis=1)


def _runs(mask):
    """(start, stop) index pairs of the runs of True in mask, stop exclusive."""
    edges = np.diff(np.concatenate([[0], mask.astype(int), [0]]))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)))


def rail_low(rail, rise_v, lag_s):
    """True where the rail's carrier-cycle maximum is below rise_v, and for lag_s after each such run."""
    cycle = max(1, int(round(CARRIER_S / STEP_S)))
    lag = int(round(lag_s / STEP_S))
    low = _rolling(rail, cycle, np.max) < rise_v
    if lag > 0:
        low = _rolling(low.astype(float), lag + 1, np.max) > 0.5
    return low


def score_channel(t, vfb, flag, en, vth, vdd, excused=None):
    """(errors, expected, worst lateness in s or None) of one channel on a uniform grid.

    excused marks the samples where a flag is right whatever V_fb does (the rail below rail-good)."""
    cycle = max(1, int(round(CARRIER_S / STEP_S)))
    react = int(round(DEADLINE_S / STEP_S))
    high = flag > vdd / 2
    enabled = en > vdd / 2
    need = _rolling(vfb, cycle, np.max) < vth - BAND_V
    healthy = _rolling(vfb, cycle, np.min) > vth + BAND_V
    settled_healthy = _rolling(healthy.astype(float), react, np.min) > 0.5
    if excused is not None:
        settled_healthy &= ~excused
    errors, expected, late = 0, 0, None
    for start, stop in _runs(need & enabled):
        expected += 1
        rise = np.flatnonzero(high[start:stop])
        lateness = (t[start + rise[0]] - t[start]) if rise.size else (t[stop - 1] - t[start])
        late = lateness if late is None else max(late, lateness)
        judged = high[start + react:stop]
        if (not rise.size) or judged.size and not judged.all():
            errors += 1
    errors += len(_runs(high & settled_healthy & enabled))
    errors += len(_runs(high & ~enabled))
    return errors, expected, late


def score(table, channels, vdd, rail_good=None, rail_lag=0.0):
    """Sum over channels: channels maps a suffix ('a') to its vth in volts.

    rail_good is rail-good's rising threshold in volts (None: no rail column is read), rail_lag its lag."""
    t_raw = table["time"]
    t = np.arange(t_raw[0], t_raw[-1], STEP_S)
    def col(name):
        key = f"v({name})"
        if key not in table:
            raise MeasureError(f"column {key} is missing")
        return np.interp(t, t_raw, table[key])
    en = col("en")
    excused = None if rail_good is None else rail_low(col("vrail"), rail_good, rail_lag)
    errors, expected, late = 0, 0, None
    for suffix, vth in channels.items():
        e, x, lt = score_channel(t, col(f"vfb_{suffix}"), col(f"flag_{suffix}"), en, vth, vdd, excused)
        errors, expected = errors + e, expected + x
        if lt is not None:
            late = lt if late is None else max(late, lt)
    if expected == 0:
        errors += 1
    return errors, expected, late


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("--vth", action="append", required=True, metavar="SUFFIX=VOLTS",
                        help="a channel's column suffix and its threshold, e.g. a=0.25")
    parser.add_argument("--vdd", type=float, help="logic supply; default: the maximum of column v(vdd)")
    parser.add_argument("--rail-good", type=float, metavar="VOLTS",
                        help="rail-good's rising threshold; a flag is right while column v(vrail) is below it")
    parser.add_argument("--rail-lag", type=float, default=0.0, metavar="SECONDS",
                        help="rail-good's lag: how long after the rail rises past --rail-good a flag stays right")
    args = parser.parse_args(argv)
    try:
        channels = {}
        for item in args.vth:
            name, _, value = item.partition("=")
            channels[name] = float(value)
        table = read_table(args.table)
        vdd = args.vdd
        if vdd is None:
            if "v(vdd)" not in table:
                raise MeasureError("no --vdd and no column v(vdd)")
            vdd = float(np.max(table["v(vdd)"]))
        if args.rail_lag < 0 or (args.rail_good is not None and args.rail_good <= 0):
            raise MeasureError("--rail-good and --rail-lag must be positive")
        errors, expected, late = score(table, channels, vdd, args.rail_good, args.rail_lag)
    except (MeasureError, ValueError) as exc:
        print(f"channel measure: {exc}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"expected = {expected}")
    if late is not None:
        print(f"late_ns = {late * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
