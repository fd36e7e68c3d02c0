"""Known-answer tests of the measurement code."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_cases as cases  # noqa: E402
from outrect import measure  # noqa: E402
from outrect.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
C_RES = 4.7e-9
START = cases.PERIOD          # one cycle in, four cycles measured
CYCLES = 4


def expected_efficiency():
    p_in = cases.V_PEAK * cases.I_PEAK / 2
    v1 = cases.V_RES_START + cases.V_RES_SLOPE * START
    v2 = cases.V_RES_START + cases.V_RES_SLOPE * (START + CYCLES * cases.PERIOD)
    p_stored = 0.5 * C_RES * (v2 ** 2 - v1 ** 2) / (CYCLES * cases.PERIOD)
    p_out = cases.V_RAIL * (cases.I_OUT + cases.I_HOLD)
    return 100 * (p_out + p_stored) / p_in


def efficiency_of(columns, **change):
    """Efficiency of the known case's columns, some of them replaced."""
    w = dict(columns)
    w.update(change)
    return measure.efficiency(w["time"], w["vac"], w["iac"], w["vrect"], w["iout"], w["ihold"],
                              w["vres"], C_RES, START, CYCLES)


# Efficiency

def test_efficiency_known_answer():
    eta, _ = measure.efficiency_from_file(CASES / "rectifier_known.txt", START, CYCLES, C_RES)
    assert eta == pytest.approx(expected_efficiency(), abs=0.02)


def test_efficiency_is_not_peak_power_or_half_cycle():
    eta, _ = measure.efficiency_from_file(CASES / "rectifier_known.txt", START, CYCLES, C_RES)
    peak_product = 100 * cases.V_RAIL * (cases.I_OUT + cases.I_HOLD) / (cases.V_PEAK * cases.I_PEAK)
    assert abs(eta - peak_product) > 10
    assert abs(eta - expected_efficiency() / 2) > 10


def test_reservoir_energy_counts():
    # the ramp adds 23.5 uW to 2 mW out, about 0.8 points
    eta, _ = measure.efficiency_from_file(CASES / "rectifier_known.txt", START, CYCLES, C_RES)
    without = 100 * cases.V_RAIL * (cases.I_OUT + cases.I_HOLD) / (cases.V_PEAK * cases.I_PEAK / 2)
    assert eta - without == pytest.approx(0.78, abs=0.05)


def test_swapped_tank_current_sign_fails():
    w = measure.read_wrdata(CASES / "rectifier_known.txt", measure.EFFICIENCY_COLUMNS)
    with pytest.raises(MeasureError, match="not positive"):
        efficiency_of(w, iac=-w["iac"])


def test_held_rail_current_counts_as_output():
    # 0.2 mA into the holding source at 2.5 V is 0.5 mW of 3 mW, about 16.7 points
    w = measure.read_wrdata(CASES / "rectifier_known.txt", measure.EFFICIENCY_COLUMNS)
    with_hold = efficiency_of(w)
    without = efficiency_of(w, ihold=np.zeros_like(w["ihold"]))
    assert with_hold - without == pytest.approx(16.67, abs=0.05)


def test_stored_energy_averages_whole_cycles():
    # the ripple grows from 2 to 12 mV with its peak on each cycle's first sample, so point
    # samples would read about 7.7 points of stored energy that isn't there
    eta, _ = measure.efficiency_from_file(CASES / "rectifier_ripple.txt", START, CYCLES, C_RES)
    flat = 100 * cases.V_RAIL * (cases.I_OUT + cases.I_HOLD) / (cases.V_PEAK * cases.I_PEAK / 2)
    assert eta == pytest.approx(flat, abs=0.05)
    w = measure.read_wrdata(CASES / "rectifier_ripple.txt", measure.EFFICIENCY_COLUMNS)
    v1, v2 = np.interp([START, START + CYCLES * cases.PERIOD], w["time"], w["vres"])
    point = 0.5 * C_RES * (v2 ** 2 - v1 ** 2) / (CYCLES * cases.PERIOD)
    assert 100 * point / (cases.V_PEAK * cases.I_PEAK / 2) > 5


@pytest.mark.parametrize("drift", [6e-3, -6e-3])
def test_rail_drift_over_the_window_fails(drift):
    w = measure.read_wrdata(CASES / "rectifier_known.txt", measure.EFFICIENCY_COLUMNS)
    ramp = cases.V_RAIL + drift * (w["time"] - START) / ((CYCLES - 1) * cases.PERIOD)
    with pytest.raises(MeasureError, match="drifts"):
        efficiency_of(w, vrect=ramp)
    small = cases.V_RAIL + 0.8 * drift * (w["time"] - START) / ((CYCLES - 1) * cases.PERIOD)
    assert efficiency_of(w, vrect=small) > 0


def test_done_must_come_two_cycles_before_the_window():
    window_start = 5e-6
    measure.check_done(window_start - 2 * cases.PERIOD, window_start)
    with pytest.raises(MeasureError, match="less than 2"):
        measure.check_done(window_start - 1.5 * cases.PERIOD, window_start)
    with pytest.raises(MeasureError, match="never froze"):
        measure.check_done(-1.0, window_start)
    with pytest.raises(MeasureError, match="never froze"):
        measure.check_done(float("nan"), window_start)


def test_window_must_be_whole_cycles_inside_trace():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.window(t, 0.5e-6, 6)
    with pytest.raises(MeasureError):
        measure.window(t, 0.0, 2.5)


# Loss split

def test_loss_split_sides_are_not_swapped():
    _, losses = measure.efficiency_from_file(CASES / "rectifier_known.txt", START, CYCLES, C_RES)
    assert losses["pmos_a"] * 1e6 == pytest.approx(62.5, rel=0.01)
    assert losses["pmos_b"] * 1e6 == pytest.approx(37.5, rel=0.01)
    assert losses["nmos_a"] * 1e6 == pytest.approx(15.0, rel=0.01)
    assert losses["nmos_b"] * 1e6 == pytest.approx(25.0, rel=0.01)
    assert losses["control"] * 1e6 == pytest.approx(250.0, rel=1e-3)


# Bad inputs

def test_short_waveform_fails():
    with pytest.raises(MeasureError, match="outside the trace"):
        measure.efficiency_from_file(CASES / "rectifier_short.txt", START, CYCLES, C_RES)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.efficiency_from_file(CASES / "rectifier_garbled.txt", START, CYCLES, C_RES)


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="no such"):
        measure.efficiency_from_file(CASES / "absent.txt", START, CYCLES, C_RES)


def test_nan_and_backward_time_fail():
    t = np.linspace(0, 1e-6, 50)
    y = np.ones_like(t)
    y[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.settling_time(t, y, 1.0, 0.01, 0.0)
    with pytest.raises(MeasureError, match="rising"):
        measure.settling_time(t[::-1], np.ones_like(t), 1.0, 0.01, 0.0)


def test_command_line(capsys):
    code = measure.main(["efficiency", str(CASES / "rectifier_known.txt"), "--start", str(START),
                         "--cycles", str(CYCLES)])
    assert code == 0
    out = capsys.readouterr().out
    assert "efficiency_pct = " in out and "loss_pmos_a_uw = " in out
    code = measure.main(["efficiency", str(CASES / "rectifier_short.txt"), "--start", str(START),
                         "--cycles", str(CYCLES)])
    assert code == 1


# Settling, crossings and droop

TAU = 1e-6


def exponential(rising):
    t = np.linspace(0, 20 * TAU, 20001)
    y = 1 - np.exp(-t / TAU)
    return t, (y if rising else 1 - y)


def test_settling_time_rising_and_falling():
    t, y = exponential(True)
    assert measure.settling_time(t, y, 1.0, 0.01, 0.0) == pytest.approx(TAU * np.log(100), rel=2e-3)
    t, y = exponential(False)
    assert measure.settling_time(t, y, 0.0, 0.01, 0.0) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_settling_never_settled_fails():
    t, y = exponential(True)
    with pytest.raises(MeasureError, match="outside its band"):
        measure.settling_time(t, y, 0.5, 0.01, 0.0)


def test_crossing_edges_differ():
    t = np.linspace(0, 4e-6, 4001)
    y = np.sin(2 * np.pi * t / 2e-6)
    assert measure.crossing_time(t, y, 0.5, "rise") == pytest.approx(2e-6 / 12, rel=1e-3)
    assert measure.crossing_time(t, y, 0.5, "fall") == pytest.approx(5 * 2e-6 / 12, rel=1e-3)


def test_droop_known_dip():
    t = np.linspace(0, 10e-6, 10001)
    v = np.full_like(t, 1.2)
    dip = (t > 2e-6) & (t < 4e-6)
    v[dip] -= 0.12 * np.sin(np.pi * (t[dip] - 2e-6) / 2e-6)
    assert measure.droop(t, v, 2e-6, 5e-6) == pytest.approx(0.12, rel=1e-3)


# Worst of a set, in both orders

@pytest.mark.parametrize("values", [[0.3, 1.7, -0.4], [-0.4, 1.7, 0.3]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 1.7
    assert measure.worst(values, largest=False) == -0.4


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])
