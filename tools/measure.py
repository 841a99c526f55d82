"""Aniro waveform measurements"""

import os
import sys
from pathlib import Path

import numpy as np

GAMMA = 10
SETTLE_TOLERANCE = 0.01
STOP_TOLERANCE = 5e-4
MIN_EDGE_SPACING = 100e-9


class MeasureError(Exception):
    pass


def load_wave(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != columns + 1:
        raise MeasureError(f"{path}: expected {columns + 1} columns and some rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return data


def crossings(time, value, level, edge):
    """Times where value crosses level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    # drop glitches closer than any real half period
    kept = []
    for t in times:
        if not kept or t - kept[-1] > MIN_EDGE_SPACING:
            kept.append(t)
    return np.array(kept)


def stable_period(edges, start, tolerance=STOP_TOLERANCE):
    """First two periods after start; they must agree within tolerance."""
    later = edges[edges >= start]
    if len(later) < 3:
        raise MeasureError(f"only {len(later)} edges after {start * 1e6:.1f} us, need 3")
    first = later[1] - later[0]
    second = later[2] - later[1]
    if abs(first - second) > tolerance * second:
        raise MeasureError(
            f"periods {first * 1e6:.5f} us and {second * 1e6:.5f} us differ by more than {tolerance * 100:g}%")
    return second, later[0], later[2]


def wake_time(edges, release, tolerance=SETTLE_TOLERANCE):
    """Time from release to the first edge after which every period is within tolerance of the last."""
    edges = edges[edges > release]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} edges after release, need 3")
    periods = np.diff(edges)
    final = periods[-1]
    settled = np.abs(periods - final) <= tolerance * final
    first = len(periods) - 1
    while first > 0 and settled[first - 1]:
        first -= 1
    if first > len(periods) - 2:
        raise MeasureError("the oscillation did not settle before the end of the run")
    return edges[first] - release


def relative_fit(resistance, period):
    """Line through (R, T) that minimises the relative residuals; returns slope, offset, worst deviation in %."""
    resistance = np.asarray(resistance, dtype=float)
    period = np.asarray(period, dtype=float)
    if resistance.shape != period.shape or len(resistance) < 3:
        raise MeasureError("a fit needs three or more (R, T) pairs of equal count")
    if np.any(period <= 0) or np.any(resistance <= 0):
        raise MeasureError("resistances and periods must be positive")
    weight = 1.0 / period
    design = np.column_stack([resistance * weight, weight])
    (slope, offset), *_ = np.linalg.lstsq(design, np.ones_like(period), rcond=None)
    deviation = (period - (slope * resistance + offset)) / period * 100.0
    return slope, offset, float(np.max(np.abs(deviation)))


def box_drift(temperature, period, reference=27.0):
    """Box-method drift in ppm/C: span of the periods over (period at reference times temperature span)."""
    temperature = np.asarray(temperature, dtype=float)
    period = np.asarray(period, dtype=float)
    if len(temperature) < 2 or temperature.shape != period.shape:
        raise MeasureError("drift needs two or more temperatures, each with one period")
    at_reference = period[np.isclose(temperature, reference)]
    if len(at_reference) != 1:
        raise MeasureError(f"drift needs exactly one period at {reference} C")
    span = temperature.max() - temperature.min()
    return (period.max() - period.min()) / (at_reference[0] * span) * 1e6


def range_errors(low_line, high_line, points):
    """Error in % of each (R, T) point against the line through two (R, T) points."""
    (r1, t1), (r2, t2) = low_line, high_line
    if r1 == r2:
        raise MeasureError("the reference line needs two different resistances")
    slope = (t2 - t1) / (r2 - r1)
    errors = []
    for resistance, period in points:
        expected = t1 + slope * (resistance - r1)
        errors.append((period - expected) / expected * 100.0)
    return errors


def average(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule."""
    if not stop > start:
        raise MeasureError("an average needs stop after start")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (stop - start))


def osc_edges(data, vdd):
    return crossings(data[:, 0], data[:, 1], vdd / 2.0, "fall")


# post-run commands, one per bench

def post_wake(folder, vdd, release):
    data = load_wave(Path(folder) / "wake.txt", 1)
    edges = osc_edges(data, vdd)
    wake = wake_time(edges, release)
    print(f"edges = {len(edges)}")
    print(f"final_period_us = {(edges[-1] - edges[-2]) * 1e6:.5f}")
    print(f"wake_us = {wake * 1e6:.4f}")


def post_active(folder, vdd, start, resistance):
    data = load_wave(Path(folder) / "active.txt", 3)
    time = data[:, 0]
    edges = osc_edges(data, vdd)
    period, first, last = stable_period(edges, start)
    supply = average(time, -data[:, 2], first, last)
    sensor = average(time, data[:, 3], first, last) / resistance
    active = supply - sensor * (1 + 2.0 / GAMMA)
    print(f"period_us = {period * 1e6:.5f}")
    print(f"isupply_ua = {supply * 1e6:.4f}")
    print(f"isensor_ua = {sensor * 1e6:.4f}")
    print(f"iactive_ua = {active * 1e6:.4f}")


def settled_periods(folder, vdd, start, names):
    periods = []
    for name in names:
        data = load_wave(Path(folder) / f"{name}.txt", 1)
        period, _, _ = stable_period(osc_edges(data, vdd), start)
        periods.append(period)
        print(f"period_{name}_us = {period * 1e6:.6f}")
    return periods


def post_linearity(folder, vdd, start):
    resistance = [10e3, 30e3, 100e3, 300e3, 1e6, 3e6, 10e6]
    names = [f"r{int(r)}" for r in resistance]
    periods = settled_periods(folder, vdd, start, names)
    slope, offset, worst = relative_fit(resistance, periods)
    print(f"slope_ns_per_ohm = {slope * 1e9:.6f}")
    print(f"offset_ns = {offset * 1e9:.3f}")
    print(f"dev_pct = {worst:.4f}")


def post_drift(folder, vdd, start):
    temperature = [-20.0, 27.0, 85.0]
    names = ["tm20", "t27", "t85"]
    periods = settled_periods(folder, vdd, start, names)
    print(f"ppm_per_c = {box_drift(temperature, periods):.3f}")


def post_range(folder, vdd, start):
    names = ["r1k_50mv", "r100k", "r1m", "r33m"]
    low, mid, high, top = settled_periods(folder, vdd, start, names)
    # 1 kOhm at 50 mV carries the current of 10 kOhm at 0.5 V
    for error in range_errors((100e3, mid), (1e6, high), [(10e3, low), (33e6, top)]):
        print(f"error_pct = {abs(error):.4f}")


def post_range_full_bias(folder, vdd, start):
    names = ["r1k_500mv", "r100k", "r1m"]
    low, mid, high = settled_periods(folder, vdd, start, names)
    error, = range_errors((100e3, mid), (1e6, high), [(1e3, low)])
    print(f"error_1k_pct = {abs(error):.4f}")


def post_range_low_bias(folder, vdd, start):
    names = ["r33m_50mv", "r100k", "r1m"]
    low, mid, high = settled_periods(folder, vdd, start, names)
    # 33 MOhm at 50 mV carries the current of 330 MOhm at 0.5 V
    error, = range_errors((100e3, mid), (1e6, high), [(330e6, low)])
    print(f"error_33m_pct = {abs(error):.4f}")


def post_core(folder, vdd, start):
    names = ["50e-6", "5e-6", "500e-9", "50e-9"]
    inverse, periods = [], []
    for name in names:
        data = load_wave(Path(folder) / f"i{name}.txt", 2)
        period, first, last = stable_period(osc_edges(data, vdd), start)
        current = average(data[:, 0], data[:, 2], first, last)
        if not current > 0:
            raise MeasureError(f"input current of run {name} is not positive")
        inverse.append(1.0 / current)
        periods.append(period)
        print(f"period_{name}_us = {period * 1e6:.6f}")
        print(f"input_{name}_ua = {current * 1e6:.6f}")
    _, _, worst = relative_fit(inverse, periods)
    print(f"core_dev_pct = {worst:.4f}")


def post_spread(folder, vdd, start):
    data = load_wave(Path(folder) / "spread.txt", 1)
    period, _, _ = stable_period(osc_edges(data, vdd), start)
    print(f"period_us = {period * 1e6:.6f}")


COMMANDS = {
    "wake": lambda folder, vdd, args: post_wake(folder, vdd, float(args[0])),
    "active": lambda folder, vdd, args: post_active(folder, vdd, float(args[0]), float(args[1])),
    "linearity": lambda folder, vdd, args: post_linearity(folder, vdd, float(args[0])),
    "drift": lambda folder, vdd, args: post_drift(folder, vdd, float(args[0])),
    "range": lambda folder, vdd, args: post_range(folder, vdd, float(args[0])),
    "range_full_bias": lambda folder, vdd, args: post_range_full_bias(folder, vdd, float(args[0])),
    "range_low_bias": lambda folder, vdd, args: post_range_low_bias(folder, vdd, float(args[0])),
    "spread": lambda folder, vdd, args: post_spread(folder, vdd, float(args[0])),
    "core": lambda folder, vdd, args: post_core(folder, vdd, float(args[0])),
}


def main(argv):
    if len(argv) < 2 or argv[1] not in COMMANDS:
        print(f"usage: measure.py {{{'|'.join(COMMANDS)}}} ARGS", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        COMMANDS[argv[1]](folder, vdd, argv[2:])
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
