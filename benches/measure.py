#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  cycle-averaged figures from RUNT bench waveforms
# ----------------------------------------------------------------------------
"""Reads the table that a bench wrote with wrdata and prints 'name = value'.

    python3 benches/measure.py reg      [FILE]
    python3 benches/measure.py openloop [FILE]
    python3 benches/measure.py startup  [FILE]

FILE defaults to $SIGNOFF_DIR/<mode>.dat. A missing, garbled or short table
exits non-zero, so the run fails rather than reporting a figure.
"""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Table input
# ----------------------------------------------------------------------------

def load_table(path, columns):
    """Return {column: array} from an ngspice wrdata file with vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if not header or not rows:
        raise MeasureError(f"{path}: empty table")

    data = np.array(rows)
    names = [name.lower() for name in header]
    table = {}
    for column in columns:
        if column not in names:
            raise MeasureError(f"{path}: column {column} missing (have {' '.join(names)})")
        table[column] = data[:, names.index(column)]

    time = table[columns[0]]
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is short or not monotonic")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: table holds nan or inf")
    return table


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def rising_crossings(time, signal, level):
    """Times at which signal - level goes from below zero to zero or above."""
    offset = signal - level
    below = offset[:-1] < 0
    above = offset[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop], trapezoidal."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def window_extreme(time, signal, start, stop, pick):
    inside = (time >= start) & (time <= stop)
    edges = np.interp([start, stop], time, signal)
    return pick(np.concatenate((signal[inside], edges)))


# ----------------------------------------------------------------------------
# Regulation bench
# ----------------------------------------------------------------------------

MIN_CYCLES = 3
REGULATING_V = 1.0


def measure_reg(table, enable_time=1e-6):
    """Whole hysteresis cycles start at each rising edge of stop.

    The first cycle holds the start-up overshoot, so the minimum and the
    averages use the cycles after it. The maximum covers the whole run from
    EN rising, first overshoot included. An edge counts only with VOUT above
    1.0 V: while VOUT is still low the unpowered comparator can glitch stop.
    """
    time = table["time"]
    vout = table["vout"]
    edges = rising_crossings(time, table["stop"] - 0.5 * vout, 0.0)
    edges = edges[np.interp(edges, time, vout) > REGULATING_V]
    settled = edges[1:]
    if len(settled) < MIN_CYCLES + 1:
        raise MeasureError(f"{max(len(settled) - 1, 0)} whole hysteresis cycles after the first, "
                           f"{MIN_CYCLES} needed")

    start, stop = settled[0], settled[-1]
    input_power = window_mean(time, table["vin"] * table["iin"], start, stop)
    output_power = window_mean(time, vout * table["iload"], start, stop)
    if input_power <= 0:
        raise MeasureError("input power is not positive")

    return {
        "vout_avg": window_mean(time, vout, start, stop),
        "vout_min": window_extreme(time, vout, start, stop, np.min),
        "vout_max": window_extreme(time, vout, enable_time, time[-1], np.max),
        "pce_pct": 100.0 * output_power / input_power,
        "pin_uw": 1e6 * input_power,
        "cycles": len(settled) - 1,
    }


# ----------------------------------------------------------------------------
# Open-loop bench
# ----------------------------------------------------------------------------

RING_CYCLES = 20


def measure_openloop(table):
    """Averages over the last whole ring cycles, counted on one phase pair.

    vout_drift_mv is the change of that average from the window before, so
    a run that has not settled says so.
    """
    time = table["time"]
    edges = rising_crossings(time, table["phase"], 0.0)
    if len(edges) < RING_CYCLES + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole ring cycles, {RING_CYCLES} needed")

    start, stop = edges[-RING_CYCLES - 1], edges[-1]
    before = edges[-2 * RING_CYCLES - 1] if len(edges) > 2 * RING_CYCLES else edges[0]
    return {
        "vout": window_mean(time, table["vout"], start, stop),
        "vout_drift_mv": 1e3 * (window_mean(time, table["vout"], start, stop)
                                - window_mean(time, table["vout"], before, start)),
        "iin_ua": 1e6 * window_mean(time, table["iin"], start, stop),
        "fosc_mhz": 1e-6 * RING_CYCLES / (stop - start),
    }


# ----------------------------------------------------------------------------
# Start-up bench
# ----------------------------------------------------------------------------

TARGET_V = 0.9 * 1.80


def measure_startup(table, enable_time=1e-6):
    """Time from EN rising to VOUT first at 90 % of 1.80 V, and the last VOUT.

    A run that never gets there gives no t90_us, so its row reads as not
    measured rather than as a time.
    """
    time = table["time"]
    vout = table["vout"]
    figures = {"vout_end": vout[-1]}
    reached = rising_crossings(time, vout, TARGET_V)
    reached = reached[reached > enable_time]
    if len(reached):
        figures["t90_us"] = 1e6 * (reached[0] - enable_time)
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

MODES = {
    "reg": (["time", "vout", "stop", "vin", "iin", "iload"], measure_reg),
    "openloop": (["time", "vout", "phase", "iin"], measure_openloop),
    "startup": (["time", "vout"], measure_startup),
}


def main(argv):
    if len(argv) < 2 or argv[1] not in MODES:
        print(f"usage: measure.py {'|'.join(MODES)} [FILE]", file=sys.stderr)
        return 2
    mode = argv[1]
    if len(argv) > 2:
        path = argv[2]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{mode}.dat")

    columns, measure = MODES[mode]
    try:
        figures = measure(load_table(path, columns))
    except MeasureError as error:
        print(f"measure.py {mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if name == "cycles":
            print(f"measure.py {mode}: {value} whole cycles", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
