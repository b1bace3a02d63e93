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

def regulation(overshoot=0, cycles=6, stop_lead=0.0):
    """Start-up ramp, then sawtooth cycles of 2 us: 0.5 us pumping up,
    1.5 us falling. stop is high while falling, so its rising edge marks
    each cycle start, or stop_lead seconds before each peak. One overshoot
    to 1.95 V, in cycle number overshoot."""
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
    falling = (slope < 0) | (np.gradient(np.interp(grid + stop_lead, grid, vout), grid) < 0)
    stop = np.where(falling & (grid > start - rise), vout, 0.0)
    vin = np.full_like(grid, 0.30)
    iin = np.full_like(grid, 20e-6)
    iload = np.full_like(grid, 1e-6)
    return {"time": grid, "vout": vout, "stop": stop, "vin": vin, "iin": iin,
            "ven": np.full_like(grid, 1.80), "ien": np.zeros_like(grid),
            "vrange": np.full_like(grid, 1.80), "irange": np.zeros_like(grid),
            "vref": np.full_like(grid, 0.60), "iref": np.zeros_like(grid), "iload": iload}


def test_reg_known_answer():
    figures = measure.measure_reg(regulation())
    assert figures["vout_max"] == pytest.approx(1.95, abs=1e-3)
    assert figures["vout_min"] == pytest.approx(1.78, abs=1e-3)
    assert figures["vout_avg"] == pytest.approx(1.80, abs=2e-3)
    # 1 uA at 1.80 V out of 6 uW in
    assert figures["pce_pct"] == pytest.approx(30.0, rel=0.01)
    assert figures["pin_uw"] == pytest.approx(6.0, rel=1e-3)
    assert figures["cycles"] == 4


def test_reg_rise_after_stop():
    # 40 mV in 0.5 us, stop 0.1 us early: 8 mV after each stop edge
    assert measure.measure_reg(regulation(overshoot=-1))["after_stop_mv"] == pytest.approx(0.0, abs=0.3)
    figures = measure.measure_reg(regulation(overshoot=-1, stop_lead=0.1e-6))
    assert figures["after_stop_mv"] == pytest.approx(8.0, abs=0.3)
    # the first crossing counts too: 170 mV in 0.5 us gives 34 mV
    figures = measure.measure_reg(regulation(overshoot=0, stop_lead=0.1e-6))
    assert figures["after_stop_mv"] == pytest.approx(34.0, abs=0.5)


def test_reg_rise_after_stop_in_either_order():
    def bump(first, second):
        table = regulation(overshoot=-1, stop_lead=0.1e-6)
        time, vout = table["time"], table["vout"]
        for centre, height in ((14.0e-6, first), (18.0e-6, second)):
            vout += height * np.exp(-((time - centre) / 0.02e-6) ** 2)
        return measure.measure_reg(table)["after_stop_mv"]

    assert bump(0.020, 0.012) == pytest.approx(28.0, abs=0.5)
    assert bump(0.012, 0.020) == pytest.approx(28.0, abs=0.5)


def test_reg_counts_power_of_every_pin():
    table = regulation()
    table["ien"] = np.full_like(table["time"], 1e-6 / 1.80)
    table["iref"] = np.full_like(table["time"], -1e-6)
    figures = measure.measure_reg(table)
    # EN adds 1 uW; VREF takes power back, which counts as zero
    assert figures["pin_uw"] == pytest.approx(7.0, rel=1e-3)
    assert figures["pce_pct"] == pytest.approx(100 * 1.8 / 7.0, rel=1e-3)
    assert figures["ien_na"] == pytest.approx(1e3 / 1.80, rel=1e-3)


def test_reg_en_current_is_a_magnitude():
    table = regulation()
    table["ien"] = np.where(np.arange(len(table["time"])) % 2, 5e-9, -5e-9)
    assert measure.measure_reg(table)["ien_na"] == pytest.approx(5.0, rel=1e-3)


def test_reg_minimum_in_either_order():
    def dips(first, second):
        table = regulation()
        for depth, (low, high) in ((first, (12.2e-6, 12.3e-6)), (second, (16.2e-6, 16.3e-6))):
            window = (table["time"] > low) & (table["time"] < high)
            table["vout"][window] = depth
        return measure.measure_reg(table)["vout_min"]
    assert dips(1.72, 1.76) == pytest.approx(1.72, abs=1e-6)
    assert dips(1.76, 1.72) == pytest.approx(1.72, abs=1e-6)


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
    for slope in (+1e3, -1e3):
        vout = 1.8 + slope * time
        figures = measure.measure_openloop({"time": time, "vout": vout, "phase": phase,
                                            "iin": np.ones_like(time) * 1e-6})
        # 20 cycles of 100 ns at 1 mV/us move the average by 2 mV
        assert figures["vout_drift_mv"] == pytest.approx(slope * 2e-6 * 1e3, rel=1e-3)


def test_openloop_unsettled_gives_nothing():
    time = np.linspace(0, 10e-6, 200001)
    phase = np.sin(2 * np.pi * 10e6 * time)
    for slope in (+4e3, -4e3):
        with pytest.raises(measure.MeasureError):
            measure.measure_openloop({"time": time, "vout": 1.8 + slope * time, "phase": phase,
                                      "iin": np.ones_like(time) * 1e-6})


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


def test_startup_crossing_before_enable_is_ignored():
    time = np.linspace(0, 20e-6, 20001)
    # a glitch through 1.62 V at 0.3 us, before EN, then the real rise
    glitch = np.interp(time, [0, 0.3e-6, 0.6e-6], [0, 1.7, 0])
    vout = glitch + np.clip((time - 2e-6) * 2e5, 0, 1.8)
    figures = measure.measure_startup({"time": time, "vout": vout})
    assert figures["t90_us"] == pytest.approx(1.0 + 8.1, abs=0.01)


# ----------------------------------------------------------------------------
# Synthetic ring waveform
# ----------------------------------------------------------------------------

def ring(residue=0.0, reverse_at=None, packet=0.02):
    """Ring at 1 MHz, VIN 0.30 V, phases -0.3..0.6 V, one switch column pair.

    The bottom plate and N_bn settle exponentially to residue, VOUT steps
    by packet on each edge of pump clock A, and the switch carries 1 uA
    for 0.1 us each cycle, backwards when reverse_at is set."""
    period, vin = 1e-6, 0.30
    time = np.linspace(0, 30e-6, 300001)
    phase = (time / period) % 1.0
    square = np.where(phase < 0.5, 1.0, -1.0)
    p3p = 0.15 + 0.45 * square
    p3n = 0.15 - 0.45 * square
    since = np.where(phase < 0.5, phase, phase - 0.5) * period
    settle = np.exp(-since / 20e-9)
    bot = np.where(phase < 0.5, residue + (vin - residue) * settle, vin + (residue - vin) * settle)
    nbn = np.where(phase < 0.5, -vin + residue, residue + (vin - residue) * settle)
    edges = np.floor(time / (period / 2))
    vout = 1.8 + packet * edges - 2 * packet * (time / period)
    current = np.where((phase > 0.1) & (phase < 0.2), 1e-6, 0.0)
    direction = np.full_like(time, -0.1)
    if reverse_at is not None:
        direction = np.where(phase > reverse_at, 0.1, -0.1)
    return {"time": time, "p3p": p3p, "p3n": p3n, "vina": np.full_like(time, vin), "vout": vout,
            "ca3p": square, "ca3n": -square, "cb3p": -square, "cb3n": square,
            "bot": bot, "nbn": nbn, "sw1_i": current, "sw1_d": direction}


def test_ring_known_answer():
    figures = measure.measure_ring(ring())
    assert figures["fosc_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["swing_vin"] == pytest.approx(3.0, rel=1e-3)
    assert figures["residue_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["packet_mv"] == pytest.approx(20.0, rel=0.05)
    assert figures["qrev_fc"] == pytest.approx(0.0, abs=1e-6)


def test_ring_residue_is_seen():
    assert measure.measure_ring(ring(residue=0.05))["residue_mv"] == pytest.approx(50.0, rel=0.02)


def test_ring_reverse_charge_by_direction():
    # the whole 0.1 us pulse of 1 uA backwards: 100 fC a cycle
    backward = measure.measure_ring(ring(reverse_at=0.0))
    assert backward["qrev_fc"] == pytest.approx(100.0, rel=0.01)
    # backwards only in the second half of the pulse
    half = measure.measure_ring(ring(reverse_at=0.15))
    assert half["qrev_fc"] == pytest.approx(50.0, rel=0.02)
    assert measure.measure_ring(ring())["qrev_fc"] == pytest.approx(0.0, abs=1e-6)


def test_ring_needs_switch_columns():
    table = ring()
    del table["sw1_i"], table["sw1_d"]
    with pytest.raises(measure.MeasureError):
        measure.measure_ring(table)


def test_ring_needs_whole_cycles():
    table = {name: values[:50001] for name, values in ring().items()}
    with pytest.raises(measure.MeasureError):
        measure.measure_ring(table)


# ----------------------------------------------------------------------------
# Synthetic re-enable waveform
# ----------------------------------------------------------------------------

def reenable(held=1.80, peak=1.88, dip=1.74, peak_first=True):
    time = np.linspace(0, 70e-6, 70001)
    en = np.where((time > 1e-6) & ((time < 30e-6) | (time > 50e-6)), 1.8, 0.0)
    vout = np.where(time < 30e-6, 1.8, held)
    first, second = (peak, dip) if peak_first else (dip, peak)
    vout = np.where((time > 52e-6) & (time < 53e-6), first, vout)
    vout = np.where((time > 60e-6) & (time < 61e-6), second, vout)
    # an overshoot before the re-enable must not count
    vout = np.where((time > 10e-6) & (time < 11e-6), 1.95, vout)
    return {"time": time, "vout": vout, "en": en}


def test_reenable_known_answer_in_either_order():
    for order in (True, False):
        figures = measure.measure_reenable(reenable(peak_first=order))
        assert figures["vout_max"] == pytest.approx(1.88)
        assert figures["vout_min"] == pytest.approx(1.74)


def test_reenable_needs_charged_vout():
    with pytest.raises(measure.MeasureError):
        measure.measure_reenable(reenable(held=0.9))


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_command_line_prints_figures(tmp_path):
    table = regulation()
    path = tmp_path / "reg.dat"
    write_table(path, table)
    result = run_script("reg", "21u", str(path))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["vout_max"]) == pytest.approx(1.95, abs=1e-3)
    assert set(lines) == {"vout_avg", "vout_min", "vout_max", "pce_pct", "pin_uw", "ien_na",
                          "after_stop_mv"}


def test_run_that_ended_early_prints_nothing(tmp_path):
    path = tmp_path / "reg.dat"
    write_table(path, regulation())
    # the table ends at 21.5 us
    result = run_script("reg", "100u", str(path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_length_fails(tmp_path):
    path = tmp_path / "reg.dat"
    write_table(path, regulation())
    assert run_script("reg", "long", str(path)).returncode != 0


def test_missing_file_fails(tmp_path):
    result = run_script("reg", "10u", str(tmp_path / "absent.dat"))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", ["garbled_reg.dat", "short_row_reg.dat", "no_stop_column_reg.dat"])
def test_garbled_tables_fail(case):
    result = run_script("reg", "1e-7", os.path.join(CASES, case))
    assert result.returncode != 0
    assert result.stdout == ""


def test_unknown_mode_fails():
    assert run_script("ripple", "10u").returncode != 0
