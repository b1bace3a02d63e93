#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  cycle-averaged figures from RUNT bench waveforms
# ----------------------------------------------------------------------------
"""Reads the table that a bench wrote with wrdata and prints 'name = value'.

    python3 benches/measure.py MODE LENGTH [FILE]

MODE is reg, openloop, startup, ring or reenable, LENGTH the simulated
length that the deck asked for (100u, 2e-4), and FILE defaults to
$SIGNOFF_DIR/<mode>.dat. A missing, garbled or short table, or a run that
ended before LENGTH, exits non-zero, so the run prints no figure.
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
    for column in columns:
        if column not in names:
            raise MeasureError(f"{path}: column {column} missing (have {' '.join(names)})")
    table = {name: data[:, index] for index, name in enumerate(names)}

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
PINS = ("in", "en", "range", "ref")


def measure_reg(table, enable_time=1e-6):
    """Whole hysteresis cycles start at each rising edge of stop.

    The first cycle holds the start-up overshoot, so the minimum and the
    averages use the cycles after it. The maximum covers the whole run from
    EN rising, first overshoot included. An edge counts only with VOUT above
    1.0 V: while VOUT is still low the unpowered comparator can glitch stop.
    Input power counts every pin that delivers it (VIN, EN, RANGE, VREF);
    a pin that takes power back counts as zero. after_stop_mv is the largest
    rise of VOUT from a rising edge of stop to its next falling edge, over
    every cycle with VOUT above 1.0 V, the first included.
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
    input_power = 0.0
    for pin in PINS:
        power = window_mean(time, table["v" + pin] * table["i" + pin], start, stop)
        input_power += max(power, 0.0)
    output_power = window_mean(time, vout * table["iload"], start, stop)
    if window_mean(time, table["vin"] * table["iin"], start, stop) <= 0:
        raise MeasureError("VIN delivers no power")

    # rise of VOUT after each stop edge, while stop stays high
    falls = rising_crossings(time, 0.5 * vout - table["stop"], 0.0)
    after_stop = []
    for edge in edges:
        later = falls[falls > edge]
        if len(later):
            peak = window_extreme(time, vout, edge, later[0], np.max)
            after_stop.append(peak - np.interp(edge, time, vout))

    return {
        "vout_avg": window_mean(time, vout, start, stop),
        "after_stop_mv": 1000.0 * max(after_stop),
        "vout_min": window_extreme(time, vout, start, stop, np.min),
        "vout_max": window_extreme(time, vout, enable_time, time[-1], np.max),
        "pce_pct": 100.0 * output_power / input_power,
        "pin_uw": 1e6 * input_power,
        "ien_na": 1e9 * window_mean(time, np.abs(table["ien"]), start, stop),
        "cycles": len(settled) - 1,
    }


# ----------------------------------------------------------------------------
# Open-loop bench
# ----------------------------------------------------------------------------

RING_CYCLES = 20
DRIFT_MV = 5.0


def measure_openloop(table):
    """Averages over the last whole ring cycles, counted on one phase pair.

    The change of that average from the window before must stay within
    DRIFT_MV, or the run has not settled and gives no figure.
    """
    time = table["time"]
    edges = rising_crossings(time, table["phase"], 0.0)
    if len(edges) < RING_CYCLES + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole ring cycles, {RING_CYCLES} needed")

    start, stop = edges[-RING_CYCLES - 1], edges[-1]
    if len(edges) < 2 * RING_CYCLES + 1:
        raise MeasureError(f"{len(edges) - 1} whole ring cycles, {2 * RING_CYCLES} needed to judge drift")
    before = edges[-2 * RING_CYCLES - 1]
    vout = window_mean(time, table["vout"], start, stop)
    drift = 1e3 * (vout - window_mean(time, table["vout"], before, start))
    if abs(drift) > DRIFT_MV:
        raise MeasureError(f"VOUT moved {drift:.1f} mV between the last two windows, not settled")
    return {
        "vout": vout,
        "vout_drift_mv": drift,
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
# Ring bench
# ----------------------------------------------------------------------------

def interval_ends(time, signal, level, start, stop, above):
    """Settled value of each whole interval in [start, stop] that signal
    spends above (or below) level, read at 80 % of the interval, late
    enough for the edge to have settled and before the next one starts."""
    crossings = np.sort(np.concatenate((rising_crossings(time, signal, level),
                                        rising_crossings(time, -signal, -level))))
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    values = []
    for first, last in zip(crossings[:-1], crossings[1:]):
        middle = np.interp(0.5 * (first + last), time, signal)
        if (middle > level) == above:
            values.append(np.interp(first + 0.8 * (last - first), time, signal))
    return np.array(values)


def measure_ring(table):
    """Ring figures over the last RING_CYCLES whole cycles of P3.

    swing_vin is half the peak-to-peak of P3+ - P3-, over VIN_A (3 for an
    ideal tripler). residue_mv is the worst level that the bottom plate
    (low phase) or N_bn (precharge phase) holds once its edge has settled,
    where both should sit at 0. packet_mv is the largest rise of VOUT from its
    lowest point near an edge of a last-stage pump clock to its highest
    within a quarter period after it. qrev_fc is the
    charge per cycle that flows through the precharge switches against
    the boost: each switch column pair holds the channel current magnitude
    (_i) and a voltage that is positive when that current flows backwards
    (_d), since channel current always flows from the higher terminal.
    """
    time = table["time"]
    edges = rising_crossings(time, table["p3p"] - table["p3n"], 0.0)
    if len(edges) < RING_CYCLES + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole ring cycles, {RING_CYCLES} needed")
    start, stop = edges[-RING_CYCLES - 1], edges[-1]
    period = (stop - start) / RING_CYCLES
    vin = window_mean(time, table["vina"], start, stop)
    if vin <= 0:
        raise MeasureError("VIN_A is not positive")

    inside = (time >= start) & (time <= stop)
    difference = (table["p3p"] - table["p3n"])[inside]
    swing = (difference.max() - difference.min()) / 2 / vin

    bottom = interval_ends(time, table["bot"], vin / 2, start, stop, above=False)
    rail = interval_ends(time, table["nbn"], -vin / 2, start, stop, above=True)
    if len(bottom) < RING_CYCLES // 2 or len(rail) < RING_CYCLES // 2:
        raise MeasureError("bottom plate or N_bn does not switch in every cycle")
    residue = max(np.abs(bottom).max(), np.abs(rail).max())

    packet = 0.0
    for clock in ("a", "b"):
        line = table[f"c{clock}3p"] - table[f"c{clock}3n"]
        for edge in np.concatenate((rising_crossings(time, line, 0.0), rising_crossings(time, -line, 0.0))):
            if start + period / 12 <= edge <= stop - period / 4:
                low = window_extreme(time, table["vout"], edge - period / 12, edge + period / 4, np.min)
                high = window_extreme(time, table["vout"], edge, edge + period / 4, np.max)
                packet = max(packet, high - low)

    switches = sorted(name[:-2] for name in table if name.startswith("sw") and name.endswith("_i"))
    if not switches:
        raise MeasureError("no precharge switch columns")
    reverse = 0.0
    for switch in switches:
        backward = np.where(table[switch + "_d"] > 0, table[switch + "_i"], 0.0)
        reverse += window_mean(time, backward, start, stop) * (stop - start)

    return {
        "fosc_mhz": 1e-6 / period,
        "swing_vin": swing,
        "residue_mv": 1e3 * residue,
        "packet_mv": 1e3 * packet,
        "qrev_fc": 1e15 * reverse / RING_CYCLES,
    }


# ----------------------------------------------------------------------------
# Re-enable bench
# ----------------------------------------------------------------------------

CHARGED_V = 1.70


def measure_reenable(table):
    """VOUT extremes after EN rises again, only from a charged VOUT.

    EN's last falling edge must find VOUT at CHARGED_V or more; the maximum
    and minimum run from EN's next rising edge to the end.
    """
    time = table["time"]
    enable = table["en"] - 0.5 * table["en"].max()
    falls = rising_crossings(time, -enable, 0.0)
    rises = rising_crossings(time, enable, 0.0)
    if not len(falls):
        raise MeasureError("EN never falls")
    fall = falls[-1]
    later = rises[rises > fall]
    if not len(later):
        raise MeasureError("EN does not rise again")
    held = np.interp(fall, time, table["vout"])
    if held < CHARGED_V:
        raise MeasureError(f"VOUT is {held:.3f} V when EN falls, under {CHARGED_V} V")
    return {
        "vout_max": window_extreme(time, table["vout"], later[0], time[-1], np.max),
        "vout_min": window_extreme(time, table["vout"], later[0], time[-1], np.min),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

MODES = {
    "reg": (["time", "vout", "stop", "vin", "iin", "ven", "ien", "vrange", "irange",
             "vref", "iref", "iload"], measure_reg),
    "openloop": (["time", "vout", "phase", "iin"], measure_openloop),
    "startup": (["time", "vout"], measure_startup),
    "ring": (["time", "p3p", "p3n", "vina", "vout", "ca3p", "ca3n", "cb3p", "cb3n", "bot", "nbn"],
             measure_ring),
    "reenable": (["time", "vout", "en"], measure_reenable),
}

UNITS = {"u": 1e-6, "n": 1e-9, "m": 1e-3}


def parse_length(text):
    try:
        if text[-1] in UNITS:
            return float(text[:-1]) * UNITS[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise MeasureError(f"simulated length {text!r} is not a time")


def main(argv):
    if len(argv) < 3 or argv[1] not in MODES:
        print(f"usage: measure.py {'|'.join(MODES)} LENGTH [FILE]", file=sys.stderr)
        return 2
    mode = argv[1]
    if len(argv) > 3:
        path = argv[3]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{mode}.dat")

    columns, measure = MODES[mode]
    try:
        length = parse_length(argv[2])
        table = load_table(path, columns)
        if table["time"][-1] < length * (1 - 1e-6):
            raise MeasureError(f"run ended at {table['time'][-1] * 1e6:.3f} us of {length * 1e6:.3f} us")
        figures = measure(table)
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
