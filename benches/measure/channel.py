"""Scores the whole-channel bench: wrong or late flags of each DAUB channel.

Reads the table that benches/channel.sp writes with wrdata (one time column, then named columns) and
prints `errors`, `expected` and `late_ns` as `name = number` lines.

Rules (DAUB architecture, section Benches, channel row):
- A channel *needs* a flag once the maximum of its V_fb over the last carrier cycle (73.7 ns at
  13.56 MHz) is below vth - 50 mV. Each such interval is one expected event; the flag must be high from
  400 ns after the interval starts until it ends, else one error (late or dropped).
- A flag is *wrong* while the minimum of V_fb over the last carrier cycle has stayed above vth + 50 mV for
  the whole of the last 400 ns (the same 400 ns the flag is given to react, used for release). Each
  interval of wrong flag is one error.
- A flag high while enable is low is one error per interval. A stuck flag is caught by the two rules
  above (it is late where it is needed, or wrong where V_fb is healthy).
- No expected event in the whole run is one error: a bench that tests nothing does not pass.
Inside +/-50 mV of vth either level is accepted. Levels are judged at vdd/2.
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


def score_channel(t, vfb, flag, en, vth, vdd):
    """(errors, expected, worst lateness in s or None) of one channel on a uniform grid."""
    cycle = max(1, int(round(CARRIER_S / STEP_S)))
    react = int(round(DEADLINE_S / STEP_S))
    high = flag > vdd / 2
    enabled = en > vdd / 2
    need = _rolling(vfb, cycle, np.max) < vth - BAND_V
    healthy = _rolling(vfb, cycle, np.min) > vth + BAND_V
    settled_healthy = _rolling(healthy.astype(float), react, np.min) > 0.5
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


def score(table, channels, vdd):
    """Sum over channels: channels maps a suffix ('a') to its vth in volts."""
    t_raw = table["time"]
    t = np.arange(t_raw[0], t_raw[-1], STEP_S)
    def col(name):
        key = f"v({name})"
        if key not in table:
            raise MeasureError(f"column {key} is missing")
        return np.interp(t, t_raw, table[key])
    en = col("en")
    errors, expected, late = 0, 0, None
    for suffix, vth in channels.items():
        e, x, lt = score_channel(t, col(f"vfb_{suffix}"), col(f"flag_{suffix}"), en, vth, vdd)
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
        errors, expected, late = score(table, channels, vdd)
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
