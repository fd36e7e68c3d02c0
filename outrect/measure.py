"""Efficiency, loss and settling measurements on waveforms that the benches write."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CARRIER_HZ = 10e6
RAIL_DRIFT_LIMIT = 5e-3


class MeasureError(ValueError):
    """A waveform that can't give the figure asked of it."""


def _check_trace(t, *signals, name="trace"):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise MeasureError(f"{name}: needs at least 3 samples, got {t.size}")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time is not finite and strictly rising")
    out = [t]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError(f"{name}: a signal has {signal.size} samples against {t.size} times")
        if not np.all(np.isfinite(signal)):
            raise MeasureError(f"{name}: a signal holds NaN or infinity")
        out.append(signal)
    return out


def window(t, start, cycles, frequency=CARRIER_HZ):
    """Start and end of a window of whole carrier cycles, checked against the trace."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"window: cycles must be a whole number of at least 1, got {cycles}")
    end = start + cycles / frequency
    if start < t[0] or end > t[-1] * (1 + 1e-12):
        raise MeasureError(
            f"window: {cycles} cycles from {start:.4g} s end at {end:.4g} s, "
            f"outside the trace ({t[0]:.4g} to {t[-1]:.4g} s)")
    return start, end


def _resample(t, y, start, end, points=20000):
    grid = np.linspace(start, end, points + 1)
    return grid, np.interp(grid, t, y)


def mean_over(t, y, start, end):
    grid, values = _resample(t, y, start, end)
    return np.trapezoid(values, grid) / (end - start)


def mean_power(t, v, i, start, end):
    """Mean of v times i over [start, end], from the product sampled on the trace."""
    t, v, i = _check_trace(t, v, i, name="power")
    return mean_over(t, v * i, start, end)


def cycle_mean(t, y, start, frequency=CARRIER_HZ):
    """Mean of y over the one carrier cycle that begins at start."""
    return mean_over(t, y, start, start + 1 / frequency)


def efficiency(t, v_ac, i_ac, v_rail, i_out, i_hold, v_reservoir, c_reservoir, start, cycles,
               frequency=CARRIER_HZ):
    """Rectifier efficiency over whole carrier cycles, in percent.

    The input is the power into the ac terminals (v_ac times the tank current i_ac). The output is
    the power that the rail delivers to everything but the rectifier's own control supply (i_out)
    and to the bench source that holds it (i_hold), plus the reservoir's change of stored energy.
    The control current is therefore a loss, because it never appears in i_out. The stored energy
    is the mean over the first and over the last cycle of the window, because the ripple's shape
    moves with the code and two point samples would read it as a change of charge.
    """
    t, v_ac, i_ac, v_rail, i_out, i_hold, v_reservoir = _check_trace(
        t, v_ac, i_ac, v_rail, i_out, i_hold, v_reservoir, name="efficiency")
    if c_reservoir <= 0:
        raise MeasureError("efficiency: reservoir capacitance must be positive")
    if cycles < 2:
        raise MeasureError("efficiency: needs at least 2 cycles to average the stored energy")
    start, end = window(t, start, cycles, frequency)
    last = end - 1 / frequency

    drift = cycle_mean(t, v_rail, last, frequency) - cycle_mean(t, v_rail, start, frequency)
    if abs(drift) > RAIL_DRIFT_LIMIT:
        raise MeasureError(f"efficiency: the rail drifts {drift * 1e3:.2f} mV over the window, "
                           f"more than {RAIL_DRIFT_LIMIT * 1e3:.0f} mV")

    p_in = mean_over(t, v_ac * i_ac, start, end)
    if p_in <= 0:
        raise MeasureError(f"efficiency: input power {p_in:.4g} W is not positive "
                           "(tank current sign or terminal order swapped?)")
    p_load = mean_over(t, v_rail * (i_out + i_hold), start, end)
    energy = 0.5 * c_reservoir * v_reservoir ** 2
    p_stored = ((cycle_mean(t, energy, last, frequency) - cycle_mean(t, energy, start, frequency))
                / (last - start))
    return 100.0 * (p_load + p_stored) / p_in


def check_done(t_done, start, frequency=CARRIER_HZ, cycles_before=2):
    """Fail unless the search froze at least cycles_before whole cycles ahead of the window."""
    if not math.isfinite(t_done) or t_done <= 0:
        raise MeasureError("done: the search never froze")
    if t_done > start - cycles_before / frequency:
        raise MeasureError(f"done: the code froze at {t_done:.4g} s, less than {cycles_before} "
                           f"cycles before the window at {start:.4g} s")


def loss_split(t, parts, start, cycles, frequency=CARRIER_HZ):
    """Mean power of each named (voltage, current) pair over whole cycles, in watts."""
    if not parts:
        raise MeasureError("loss_split: no parts given")
    result = {}
    for name, (v, i) in parts.items():
        tt, v, i = _check_trace(t, v, i, name=f"loss {name}")
        start_w, end_w = window(tt, start, cycles, frequency)
        result[name] = mean_over(tt, v * i, start_w, end_w)
    return result


def settling_time(t, y, final, tolerance, after):
    """Time from `after` until y last enters the band final +- tolerance and stays there."""
    t, y = _check_trace(t, y, name="settling")
    if tolerance <= 0:
        raise MeasureError("settling: tolerance must be positive")
    if after < t[0] or after >= t[-1]:
        raise MeasureError(f"settling: start {after:.4g} s is outside the trace")
    keep = t >= after
    tt, yy = t[keep], y[keep]
    outside = np.abs(yy - final) > tolerance
    if outside[-1]:
        raise MeasureError("settling: the signal is outside its band at the end of the trace")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return tt[last + 1] - after


def crossing_time(t, y, level, direction, after=None):
    """First time y crosses level in the given direction ('rise' or 'fall'), interpolated."""
    t, y = _check_trace(t, y, name="crossing")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"crossing: direction must be 'rise' or 'fall', got {direction!r}")
    start = 0 if after is None else np.searchsorted(t, after)
    for k in range(max(start, 1), t.size):
        below, above = y[k - 1] < level, y[k] >= level
        if direction == "fall":
            below, above = y[k - 1] > level, y[k] <= level
        if below and above:
            fraction = (level - y[k - 1]) / (y[k] - y[k - 1])
            return t[k - 1] + fraction * (t[k] - t[k - 1])
    raise MeasureError(f"crossing: no {direction} through {level} found")


def droop(t, v, step_time, span):
    """Drop of v below its level just before step_time, within span after it."""
    t, v = _check_trace(t, v, name="droop")
    if step_time <= t[0] or step_time + span > t[-1]:
        raise MeasureError("droop: the step and its span must lie inside the trace")
    before = np.interp(step_time, t, v)
    inside = (t >= step_time) & (t <= step_time + span)
    return before - np.min(v[inside])


def worst(values, largest=True):
    """Worst of a set of figures: the largest, or the smallest with largest=False."""
    values = [float(x) for x in values]
    if not values:
        raise MeasureError("worst: no values")
    if any(math.isnan(x) for x in values):
        raise MeasureError("worst: a value is NaN")
    return max(values) if largest else min(values)


def read_wrdata(path, names):
    """Read an ngspice wrdata file whose columns are time/value pairs of the named vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


EFFICIENCY_COLUMNS = ["vac", "iac", "vrect", "iout", "ihold", "vres", "ictl",
                      "vpa", "ipa", "vpb", "ipb", "vna", "ina", "vnb", "inb"]
SWITCHES = {"pmos_a": ("vpa", "ipa"), "pmos_b": ("vpb", "ipb"), "nmos_a": ("vna", "ina"), "nmos_b": ("vnb", "inb")}


def efficiency_from_file(path, start, cycles, c_reservoir):
    """Efficiency and loss split from the efficiency bench's wrdata columns."""
    w = read_wrdata(path, EFFICIENCY_COLUMNS)
    t = w["time"]
    eta = efficiency(t, w["vac"], w["iac"], w["vrect"], w["iout"], w["ihold"], w["vres"],
                     c_reservoir, start, cycles)
    parts = {name: (w[v], w[i]) for name, (v, i) in SWITCHES.items()}
    parts["control"] = (w["vrect"], w["ictl"])
    return eta, loss_split(t, parts, start, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    eff = sub.add_parser("efficiency", help="efficiency and loss split from a wrdata file")
    eff.add_argument("file")
    eff.add_argument("--start", type=float, required=True, help="window start, s")
    eff.add_argument("--cycles", type=int, default=20)
    eff.add_argument("--creservoir", type=float, default=4.7e-9)
    eff.add_argument("--prefix", default="", help="prefix of the printed figure names")
    args = parser.parse_args(argv)

    try:
        eta, losses = efficiency_from_file(args.file, args.start, args.cycles, args.creservoir)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}efficiency_pct = {eta:.4f}")
    for name, watts in losses.items():
        print(f"{args.prefix}loss_{name}_uw = {watts * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
