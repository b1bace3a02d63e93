# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurement script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "measure.py")
CASES = os.path.join(HERE, "cases")


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Synthetic regulation waveform
# ----------------------------------------------------------------------------

def regulation(overshoot=0, cycles=6):
    """Start-up ramp, then sawtooth cycles of 2 us: 0.5 us pumping up,
    1.5 us falling. stop is high while falling, so its rising edge marks
    each cycle start. One overshoot to 1.95 V, in cycle number overshoot."""
    period, rise = 2e-6, 0.5e-6
    low, high = 1.78, 1.82
    start = 10e-6
    time = [0.0, 1e-6, start - rise]
    vout = [0.0, 0.0, low]
    for k in range(cycles):
        t0 = start - rise + k * period
        peak = 1.95 if k == overshoot else high
        time += [t0 + rise, t0 + period]
        vout += [peak, low]
    time = np.array(time)
    vout = np.array(vout)
    grid = np.linspace(0, time[-1], 40001)
    vout = np.interp(grid, time, vout)
    slope = np.gradient(vout, grid)
    stop = np.where((slope < 0) & (grid > start - rise), vout, 0.0)
    vin = np.full_like(grid, 0.30)
    iin = np.full_like(grid, 20e-6)
    iload = np.full_like(grid, 1e-6)
    return {"time": grid, "vout": vout, "stop": stop, "vin": vin, "iin": iin, "iload": iload}


def test_reg_known_answer():
    figures = measure.measure_reg(regulation())
    assert figures["vout_max"] == pytest.approx(1.95, abs=1e-3)
    assert figures["vout_min"] == pytest.approx(1.78, abs=1e-3)
    assert figures["vout_avg"] == pytest.approx(1.80, abs=2e-3)
    # 1 uA at 1.80 V out of 6 uW in
    assert figures["pce_pct"] == pytest.approx(30.0, rel=0.01)
    assert figures["pin_uw"] == pytest.approx(6.0, rel=1e-3)
    assert figures["cycles"] == 4


def test_reg_overshoot_in_either_order():
    early = measure.measure_reg(regulation(overshoot=0))
    late = measure.measure_reg(regulation(overshoot=3))
    assert early["vout_max"] == pytest.approx(1.95, abs=1e-3)
    assert late["vout_max"] == pytest.approx(1.95, abs=1e-3)
    # only the late overshoot lies in the settled cycles, which raises the mean
    assert late["vout_avg"] > early["vout_avg"] + 0.005


def test_reg_first_cycle_excluded_from_minimum():
    table = regulation()
    dip = (table["time"] > 9.6e-6) & (table["time"] < 9.7e-6)
    table["vout"][dip] = 1.60
    assert measure.measure_reg(table)["vout_min"] == pytest.approx(1.78, abs=1e-3)


def test_reg_counts_rising_edges_of_stop():
    table = regulation()
    inverted = dict(table)
    inverted["stop"] = np.where(table["stop"] > 0, 0.0, table["vout"])
    # the falling-edge phase starts cycles at the bottom of the ramp, not the top
    right = measure.measure_reg(table)
    wrong = measure.measure_reg(inverted)
    assert right["vout_avg"] != pytest.approx(wrong["vout_avg"], abs=1e-4) or \
        right["cycles"] != wrong["cycles"]


def test_reg_ignores_stop_glitch_at_low_vout():
    table = regulation()
    glitch = (table["time"] > 2e-6) & (table["time"] < 2.5e-6)
    table["vout"][glitch] = 0.2
    table["stop"][glitch] = 0.3
    clean = measure.measure_reg(regulation())
    assert measure.measure_reg(table)["vout_avg"] == pytest.approx(clean["vout_avg"], abs=1e-6)
    assert measure.measure_reg(table)["cycles"] == clean["cycles"]


def test_reg_too_few_cycles():
    with pytest.raises(measure.MeasureError):
        measure.measure_reg(regulation(cycles=4))


def test_reg_needs_positive_input_power():
    table = regulation()
    table["iin"] = -table["iin"]
    with pytest.raises(measure.MeasureError):
        measure.measure_reg(table)


# ----------------------------------------------------------------------------
# Synthetic open-loop waveform
# ----------------------------------------------------------------------------

def test_openloop_known_answer():
    time = np.linspace(0, 10e-6, 200001)
    phase = 0.6 * np.sin(2 * np.pi * 8e6 * time)
    vout = 2.0 + 0.01 * np.sin(2 * np.pi * 16e6 * time)
    iin = np.full_like(time, 25e-6)
    figures = measure.measure_openloop({"time": time, "vout": vout, "phase": phase, "iin": iin})
    assert figures["fosc_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert figures["vout"] == pytest.approx(2.0, abs=1e-3)
    assert figures["iin_ua"] == pytest.approx(25.0, rel=1e-3)


def test_openloop_averages_the_end():
    time = np.linspace(0, 10e-6, 200001)
    phase = np.sin(2 * np.pi * 10e6 * time)
    vout = np.where(time < 5e-6, 1.0, 2.0)
    figures = measure.measure_openloop({"time": time, "vout": vout, "phase": phase,
                                        "iin": np.ones_like(time) * 1e-6})
    assert figures["vout"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vout_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_openloop_drift_sign():
    time = np.linspace(0, 10e-6, 200001)
    phase = np.sin(2 * np.pi * 10e6 * time)
    for slope in (+1e4, -1e4):
        vout = 1.8 + slope * time
        figures = measure.measure_openloop({"time": time, "vout": vout, "phase": phase,
                                            "iin": np.ones_like(time) * 1e-6})
        # 20 cycles of 100 ns at 10 mV/us move the average by 20 mV
        assert figures["vout_drift_mv"] == pytest.approx(slope * 2e-6 * 1e3, rel=1e-3)


def test_openloop_needs_whole_cycles():
    time = np.linspace(0, 1e-6, 1001)
    phase = np.sin(2 * np.pi * 5e6 * time)
    table = {"time": time, "vout": time, "phase": phase, "iin": time}
    with pytest.raises(measure.MeasureError):
        measure.measure_openloop(table)


# ----------------------------------------------------------------------------
# Synthetic start-up waveform
# ----------------------------------------------------------------------------

def test_startup_known_answer():
    time = np.linspace(0, 70e-6, 70001)
    # EN at 1 us, then 0.1 V/us: 1.62 V at 17.2 us after EN
    vout = np.clip((time - 1e-6) * 1e5, 0, 1.80)
    figures = measure.measure_startup({"time": time, "vout": vout})
    assert figures["t90_us"] == pytest.approx(16.2, abs=0.01)
    assert figures["vout_end"] == pytest.approx(1.80)


def test_startup_not_reached_gives_no_time():
    time = np.linspace(0, 70e-6, 7001)
    vout = np.clip(time * 1e4, 0, 0.9)
    figures = measure.measure_startup({"time": time, "vout": vout})
    assert "t90_us" not in figures
    assert figures["vout_end"] == pytest.approx(0.7, abs=1e-3)


def test_startup_ignores_time_before_enable():
    time = np.linspace(0, 20e-6, 20001)
    vout = np.where(time < 0.5e-6, 1.7, np.clip((time - 2e-6) * 2e5, 0, 1.8))
    figures = measure.measure_startup({"time": time, "vout": vout})
    assert figures["t90_us"] == pytest.approx(1.0 + 8.1, abs=0.01)


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_command_line_prints_figures(tmp_path):
    table = regulation()
    path = tmp_path / "reg.dat"
    write_table(path, table)
    result = run_script("reg", str(path))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["vout_max"]) == pytest.approx(1.95, abs=1e-3)
    assert set(lines) == {"vout_avg", "vout_min", "vout_max", "pce_pct", "pin_uw"}


def test_missing_file_fails(tmp_path):
    result = run_script("reg", str(tmp_path / "absent.dat"))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["garbled_reg.dat", "short_row_reg.dat", "no_stop_column_reg.dat"])
def test_garbled_tables_fail(case):
    result = run_script("reg", os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_mode_fails():
    assert run_script("ripple").returncode != 0
