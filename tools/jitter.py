"""Aniro period jitter from .noise spectra"""

import os
import sys
from pathlib import Path

import numpy as np

import measure

POINTS_PER_DECADE = 200
STEPS_PER_RAMP = 32
GAIN_FLATNESS = 0.01

SPECTRA = {
    "charge": ("jitter_charge.txt", 1),
    "sink": ("jitter_sink.txt", 1),
    "discharge": ("jitter_down.txt", 1),
    "high": ("jitter_high.txt", 2),
    "low": ("jitter_low.txt", 2),
}
RAMP_FILE = "jitter_ramp.txt"
VALUES_FILE = "jitter_values.txt"
VALUE_NAMES = ("capacitance", "threshold_high", "threshold_low")


class JitterError(Exception):
    pass


# input files

def load_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        data = measure.load_wave(path, columns)
    except measure.MeasureError as error:
        raise JitterError(str(error)) from None
    if np.any(np.diff(data[:, 0]) <= 0):
        raise JitterError(f"{path}: the first column does not increase")
    return data


def load_spectrum(path, columns=1):
    data = load_table(path, columns)
    if data[0, 0] <= 0:
        raise JitterError(f"{path}: frequencies must be positive")
    if np.any(data[:, 1:] <= 0):
        raise JitterError(f"{path}: noise densities must be positive")
    return data


def load_values(path, names=VALUE_NAMES):
    """Read 'name = number' lines; every name must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = float("nan")
        if not equals or not np.isfinite(value):
            raise JitterError(f"{path}: garbled line {line!r}")
        if name in values:
            raise JitterError(f"{path}: {name} given twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise JitterError(f"{path}: missing {', '.join(missing)}")
    return values


# integration

def fine_grid(low, high, step=None):
    """Log grid, joined to a linear grid of the given step where a window oscillates."""
    points = max(int(np.log10(high / low) * POINTS_PER_DECADE), 2)
    grid = np.geomspace(low, high, points)
    if step is None:
        return grid
    linear = np.arange(step, high, step)
    return np.unique(np.concatenate([grid, linear[linear > low]]))


def log_interpolate(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def integrate(grid, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2.0)


def ramp_window(frequency, tau):
    """|H|^2 of an integration over tau."""
    return (tau * np.sinc(frequency * tau)) ** 2


def adjacent_window(frequency, tau_first, tau_second):
    """Re(H1 H2*) of two integrations that follow each other."""
    return (tau_first * np.sinc(frequency * tau_first) * tau_second * np.sinc(frequency * tau_second)
            * np.cos(np.pi * frequency * (tau_first + tau_second)))


# ramp currents

def ramp_timing(ramp, capacitance, threshold_low, threshold_high):
    """Ramp durations and threshold currents from the swept ramp currents (V, I_charge, I_discharge)."""
    voltage = ramp[:, 0]
    if threshold_low >= threshold_high:
        raise JitterError("the low threshold must lie below the high one")
    if voltage[0] > threshold_low or voltage[-1] < threshold_high:
        raise JitterError(f"the ramp sweep {voltage[0]:.3f} V to {voltage[-1]:.3f} V does not span the thresholds")
    inside = (voltage > threshold_low) & (voltage < threshold_high)
    span = np.concatenate([[threshold_low], voltage[inside], [threshold_high]])
    timing = {}
    for column, name in ((1, "charge"), (2, "discharge")):
        current = np.interp(span, voltage, ramp[:, column])
        if np.any(current <= 0):
            raise JitterError(f"the {name} current is not positive over the ramp")
        timing[f"tau_{name}"] = capacitance * integrate(span, 1.0 / current)
        timing[f"{name}_low"] = float(current[0])
        timing[f"{name}_high"] = float(current[-1])
        timing[f"{name}_mid"] = float(np.interp((threshold_low + threshold_high) / 2, voltage, ramp[:, column]))
    timing["period"] = timing["tau_charge"] + timing["tau_discharge"]
    return timing


# contributions, each a variance in s^2

def current_variances(frequency, charge, sink, discharge, timing):
    """Period variance from the ramp currents' noise densities in A/sqrt(Hz).

    The sink current is the sum of the charge and net discharge currents, so its density gives the real
    part of their cross spectrum. The imaginary part is taken as zero, which holds while both currents
    follow the mirror gate below its pole.
    """
    tau_charge, tau_discharge = timing["tau_charge"], timing["tau_discharge"]
    current_charge, current_discharge = timing["charge_mid"], timing["discharge_mid"]
    grid = fine_grid(frequency[0], frequency[-1], 1.0 / (STEPS_PER_RAMP * max(tau_charge, tau_discharge)))

    # densities squared on the fine grid
    charge_psd = log_interpolate(frequency, charge, grid) ** 2
    sink_psd = log_interpolate(frequency, sink, grid) ** 2
    discharge_psd = log_interpolate(frequency, discharge, grid) ** 2
    cross_psd = (sink_psd - charge_psd - discharge_psd) / 2.0

    # weight each by its ramp window
    return {
        "charge_ramp": integrate(grid, charge_psd * ramp_window(grid, tau_charge)) / current_charge ** 2,
        "discharge_ramp": integrate(grid, discharge_psd * ramp_window(grid, tau_discharge)) / current_discharge ** 2,
        "ramp_correlation": 2.0 * integrate(grid, cross_psd * adjacent_window(grid, tau_charge, tau_discharge))
        / (current_charge * current_discharge),
    }


def input_referred(spectrum):
    """Output density over the low-frequency gain, so the comparator's own bandwidth limits the noise."""
    frequency, output, referred = spectrum[:, 0], spectrum[:, 1], spectrum[:, 2]
    gain = output / referred
    first_decade = frequency <= frequency[0] * 10
    if np.ptp(gain[first_decade]) > GAIN_FLATNESS * gain[0]:
        raise JitterError("comparator gain is not flat over the first decade")
    return frequency, output / gain[0]


def input_rms(spectrum):
    frequency, density = input_referred(spectrum)
    grid = fine_grid(frequency[0], frequency[-1])
    return float(np.sqrt(integrate(grid, log_interpolate(frequency, density, grid) ** 2)))


def comparator_variances(high, low, timing, capacitance):
    """Period variance from threshold noise, for a period timed between crossings of the high threshold.

    A high-threshold sample starts the discharge ramp and another, one period later, ends the charge ramp.
    The low-threshold sample ends one ramp and starts the next, so it counts in both.
    """
    period = timing["period"]
    weight_down = capacitance / timing["discharge_high"]
    weight_up = capacitance / timing["charge_high"]
    weight_low = capacitance / timing["discharge_low"] + capacitance / timing["charge_low"]

    frequency, density = input_referred(high)
    grid = fine_grid(frequency[0], frequency[-1], 1.0 / (STEPS_PER_RAMP * period))
    psd = log_interpolate(frequency, density, grid) ** 2
    window = weight_down ** 2 + weight_up ** 2 + 2.0 * weight_down * weight_up * np.cos(2 * np.pi * grid * period)
    high_variance = integrate(grid, psd * window)

    low_variance = (weight_low * input_rms(low)) ** 2
    return {"comparator_high": high_variance, "comparator_low": low_variance}


def combine(variances, period):
    """Relative rms jitter in % of each contribution (signed for a correlation) and of their sum."""
    total = sum(variances.values())
    if not total > 0:
        raise JitterError(f"the period variance is not positive ({total:.3e} s^2)")
    shares = {name: np.sign(value) * np.sqrt(abs(value)) / period * 100.0 for name, value in variances.items()}
    return shares, float(np.sqrt(total) / period * 100.0)


def post_jitter(folder):
    folder = Path(folder)
    spectra = {name: load_spectrum(folder / file, columns) for name, (file, columns) in SPECTRA.items()}
    values = load_values(folder / VALUES_FILE)
    ramp = load_table(folder / RAMP_FILE, 2)

    # currents share one frequency grid
    frequency = spectra["charge"][:, 0]
    for name in ("sink", "discharge"):
        if spectra[name].shape != spectra["charge"].shape or not np.allclose(spectra[name][:, 0], frequency):
            raise JitterError(f"the {name} spectrum is not on the charge spectrum's frequencies")

    capacitance = values["capacitance"]
    if not capacitance > 0:
        raise JitterError(f"capacitance {capacitance:.3e} F is not positive")
    timing = ramp_timing(ramp, capacitance, values["threshold_low"], values["threshold_high"])
    print(f"capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"charge_na = {timing['charge_mid'] * 1e9:.4f}")
    print(f"discharge_na = {timing['discharge_mid'] * 1e9:.4f}")
    print(f"period_us = {timing['period'] * 1e6:.4f}")
    print(f"comparator_high_uv = {input_rms(spectra['high']) * 1e6:.3f}")
    print(f"comparator_low_uv = {input_rms(spectra['low']) * 1e6:.3f}")

    variances = current_variances(frequency, spectra["charge"][:, 1], spectra["sink"][:, 1],
                                  spectra["discharge"][:, 1], timing)
    variances.update(comparator_variances(spectra["high"], spectra["low"], timing, capacitance))
    shares, jitter = combine(variances, timing["period"])
    for name, share in shares.items():
        print(f"{name}_pct = {share:.6f}")
    print("jitter: estimate from .noise, not a periodic noise analysis")
    print(f"jitter_pct = {jitter:.6f}")


def main(argv):
    if len(argv) != 1:
        print("usage: jitter.py (reads the run folder from SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        post_jitter(os.environ.get("SIGNOFF_DIR", "."))
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
