"""Tests of the period jitter estimate"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import jitter  # noqa: E402

FREQUENCY = np.logspace(-1, 8, 181)
CURRENT = 50e-9
CAPACITANCE = 6e-12
LOW, HIGH = 0.339, 1.16
TAU = CAPACITANCE * (HIGH - LOW) / CURRENT


def timing(charge=CURRENT, discharge=CURRENT):
    ramp = np.array([[0.3, charge, discharge], [1.2, charge, discharge]])
    return jitter.ramp_timing(np.vstack([ramp[0], ramp.mean(axis=0), ramp[1]]), CAPACITANCE, LOW, HIGH)


def lorentzian(frequency, density, corner):
    """Amplitude density (per root hertz) of white noise behind one pole."""
    return density / np.sqrt(1 + (frequency / corner) ** 2)


def comparator_table(density, corner, gain=100.0):
    """Output and input-referred densities of white input noise through a gain with one pole."""
    output = gain * lorentzian(FREQUENCY, density, corner)
    return np.column_stack([FREQUENCY, output, np.full_like(FREQUENCY, density)])


def write_table(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(header), comments="")


def write_run(folder, charge_density=1e-13, comparator_density=1e-7):
    white = np.full_like(FREQUENCY, charge_density)
    write_table(folder / "jitter_charge.txt", ["frequency", "onoise_spectrum"], [FREQUENCY, white])
    write_table(folder / "jitter_down.txt", ["frequency", "onoise_spectrum"], [FREQUENCY, white])
    write_table(folder / "jitter_sink.txt", ["frequency", "onoise_spectrum"], [FREQUENCY, white * np.sqrt(2)])
    for name in ("high", "low"):
        table = comparator_table(comparator_density, 1e6)
        write_table(folder / f"jitter_{name}.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"], table.T)
    voltage = np.linspace(0.3, 1.2, 19)
    current = np.full_like(voltage, CURRENT)
    write_table(folder / "jitter_ramp.txt", ["v-sweep", "charge_sweep", "discharge_sweep"], [voltage, current, current])
    (folder / "jitter_values.txt").write_text(
        f"capacitance = {CAPACITANCE}\nthreshold_high = {HIGH}\nthreshold_low = {LOW}\n")


# ramp timing

def test_ramp_timing_of_constant_currents():
    print("ramp timing: constant currents")
    result = timing(50e-9, 25e-9)
    assert result["tau_charge"] == pytest.approx(TAU, rel=1e-9, abs=0)
    assert result["tau_discharge"] == pytest.approx(2 * TAU, rel=1e-9, abs=0)
    assert result["period"] == pytest.approx(3 * TAU, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_timing_takes_each_threshold_current_at_its_own_end(rising):
    print(f"ramp timing: sloped current, rising={rising}")
    voltage = np.linspace(0.3, 1.2, 10)
    slope = np.interp(voltage, [0.3, 1.2], [40e-9, 60e-9] if rising else [60e-9, 40e-9])
    result = jitter.ramp_timing(np.column_stack([voltage, slope, slope[::-1]]), CAPACITANCE, LOW, HIGH)
    at_low, at_high = np.interp([LOW, HIGH], voltage, slope)
    assert result["charge_low"] == pytest.approx(at_low, rel=1e-6, abs=0)
    assert result["charge_high"] == pytest.approx(at_high, rel=1e-6, abs=0)
    assert result["discharge_low"] == pytest.approx(np.interp(LOW, voltage, slope[::-1]), rel=1e-6, abs=0)


def test_ramp_timing_fails_when_the_sweep_misses_a_threshold():
    print("ramp timing: short sweep")
    ramp = np.array([[0.5, 1e-8, 1e-8], [0.8, 1e-8, 1e-8], [1.2, 1e-8, 1e-8]])
    with pytest.raises(jitter.JitterError):
        jitter.ramp_timing(ramp, CAPACITANCE, LOW, HIGH)


# ramp current noise

def test_white_current_noise_gives_the_known_period_variance():
    print("current noise: white and independent")
    density = 1e-13
    white = np.full_like(FREQUENCY, density)
    result = jitter.current_variances(FREQUENCY, white, white * np.sqrt(2), white, timing())

    # one-sided density N over an integration of tau gives N tau / 2
    expected = density ** 2 * TAU / 2 / CURRENT ** 2
    assert result["charge_ramp"] == pytest.approx(expected, rel=0.01, abs=0)
    assert result["discharge_ramp"] == pytest.approx(expected, rel=0.01, abs=0)
    assert abs(result["ramp_correlation"]) < 0.01 * expected


def test_slow_noise_common_to_both_ramps_counts_over_the_whole_period():
    print("current noise: slow and correlated")
    frequency = np.logspace(-3, 8, 221)
    slow = lorentzian(frequency, 1e-12, 10.0)
    result = jitter.current_variances(frequency, slow, 2 * slow, slow, timing())
    expected = (2 * TAU) ** 2 * 1e-24 * np.pi * 10.0 / 2 / CURRENT ** 2
    assert sum(result.values()) == pytest.approx(expected, rel=0.02, abs=0)


def test_correlated_noise_near_the_ramp_rate_sees_one_window_over_the_period():
    print("current noise: correlated near 1/tau")
    frequency = np.logspace(-1, 8, 181)
    noise = lorentzian(frequency, 1e-12, 1 / TAU)
    result = jitter.current_variances(frequency, noise, 2 * noise, noise, timing())

    # both ramps together are one integration over 2 tau
    dense = np.linspace(0.1, 1e6, 2_000_001)
    window = (2 * TAU * np.sinc(dense * 2 * TAU)) ** 2
    psd = lorentzian(dense, 1e-12, 1 / TAU) ** 2
    expected = np.trapezoid(psd * window, dense) / CURRENT ** 2
    assert sum(result.values()) == pytest.approx(expected, rel=0.01, abs=0)


def test_slow_noise_of_opposite_sign_cancels():
    print("current noise: slow and anti-correlated")
    frequency = np.logspace(-3, 8, 221)
    slow = lorentzian(frequency, 1e-12, 10.0)
    result = jitter.current_variances(frequency, slow, 1e-6 * slow, slow, timing())
    correlated = (2 * TAU) ** 2 * 1e-24 * np.pi * 10.0 / 2 / CURRENT ** 2
    assert sum(result.values()) < 0.01 * correlated


@pytest.mark.parametrize("louder", ["charge", "discharge"])
def test_unequal_ramp_noise_lands_in_its_own_contribution(louder):
    print(f"current noise: louder {louder}")
    quiet = np.full_like(FREQUENCY, 1e-13)
    loud = 3 * quiet
    charge, discharge = (loud, quiet) if louder == "charge" else (quiet, loud)
    sink = np.sqrt(charge ** 2 + discharge ** 2)
    result = jitter.current_variances(FREQUENCY, charge, sink, discharge, timing())
    other = "discharge" if louder == "charge" else "charge"
    assert result[f"{louder}_ramp"] == pytest.approx(9 * result[f"{other}_ramp"], rel=1e-6, abs=0)


# comparator noise

def test_white_comparator_noise_gives_the_known_period_variance():
    print("comparator noise: white behind one pole")
    density, corner = 1e-7, 1e6
    table = comparator_table(density, corner)
    result = jitter.comparator_variances(table, table, timing(), CAPACITANCE)

    # the high threshold is sampled twice a period, the low one once but in both ramps
    variance = density ** 2 * corner * np.arctan(FREQUENCY[-1] / corner)
    slope = CURRENT / CAPACITANCE
    assert result["comparator_high"] == pytest.approx(2 * variance / slope ** 2, rel=0.01, abs=0)
    assert result["comparator_low"] == pytest.approx(4 * variance / slope ** 2, rel=0.01, abs=0)


@pytest.mark.parametrize("louder", ["high", "low"])
def test_unequal_comparator_noise_lands_in_its_own_contribution(louder):
    print(f"comparator noise: louder {louder}")
    loud, quiet = comparator_table(3e-7, 1e6), comparator_table(1e-7, 1e6)
    high, low = (loud, quiet) if louder == "high" else (quiet, loud)
    result = jitter.comparator_variances(high, low, timing(), CAPACITANCE)
    base = jitter.comparator_variances(quiet, quiet, timing(), CAPACITANCE)
    assert result[f"comparator_{louder}"] == pytest.approx(9 * base[f"comparator_{louder}"], rel=1e-6, abs=0)
    other = "low" if louder == "high" else "high"
    assert result[f"comparator_{other}"] == pytest.approx(base[f"comparator_{other}"], rel=1e-6, abs=0)


def test_comparator_gain_must_be_flat_at_low_frequency():
    print("comparator noise: gain not flat at low frequency")
    table = comparator_table(1e-7, 1e6)
    table[:5, 2] *= np.linspace(2.0, 1.0, 5)
    with pytest.raises(jitter.JitterError):
        jitter.input_referred(table)


# combination

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_combine_adds_variances_and_keeps_the_sign_of_a_correlation(order):
    print(f"combine: order {order}")
    variances = dict(zip(order, (9e-18, 16e-18)))
    variances["correlation"] = -1e-18
    shares, total = jitter.combine(variances, 1e-4)
    assert total == pytest.approx(np.sqrt(24e-18) / 1e-4 * 100, rel=1e-6, abs=0)
    assert shares[order[1]] == pytest.approx(4e-9 / 1e-4 * 100, rel=1e-6, abs=0)
    assert shares["correlation"] == pytest.approx(-1e-9 / 1e-4 * 100, rel=1e-6, abs=0)


def test_combine_rejects_a_negative_total():
    print("combine: negative total")
    with pytest.raises(jitter.JitterError):
        jitter.combine({"a": 1e-18, "correlation": -2e-18}, 1e-4)


# whole post script

def test_post_prints_the_known_answer(tmp_path, capsys):
    print("post: synthetic run")
    write_run(tmp_path)
    jitter.post_jitter(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    slope = CURRENT / CAPACITANCE
    comparator = 1e-14 * 1e6 * np.arctan(FREQUENCY[-1] / 1e6) * 6 / slope ** 2
    ramps = 2 * 1e-26 * TAU / 2 / CURRENT ** 2
    expected = np.sqrt(comparator + ramps) / (2 * TAU) * 100
    assert float(lines["jitter_pct"]) == pytest.approx(expected, rel=0.01, abs=0)
    assert float(lines["period_us"]) == pytest.approx(2 * TAU * 1e6, rel=1e-4, abs=0)


@pytest.mark.parametrize("name", ["jitter_charge.txt", "jitter_low.txt", "jitter_ramp.txt", "jitter_values.txt"])
def test_post_fails_on_a_missing_file(tmp_path, name):
    print(f"post: without {name}")
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(jitter.JitterError):
        jitter.post_jitter(tmp_path)


@pytest.mark.parametrize("text", [
    "capacitance = 6e-12\nthreshold_high = 1.16\n",
    "capacitance = six\nthreshold_high = 1.16\nthreshold_low = 0.339\n",
    "capacitance 6e-12\nthreshold_high = 1.16\nthreshold_low = 0.339\n",
    "capacitance = -6e-12\nthreshold_high = 1.16\nthreshold_low = 0.339\n",
])
def test_post_fails_on_garbled_values(tmp_path, text):
    print("post: garbled values")
    write_run(tmp_path)
    (tmp_path / "jitter_values.txt").write_text(text)
    with pytest.raises(jitter.JitterError):
        jitter.post_jitter(tmp_path)


@pytest.mark.parametrize("damage", ["text", "nan", "negative", "columns"])
def test_post_fails_on_a_garbled_spectrum(tmp_path, damage):
    print(f"post: spectrum with {damage}")
    write_run(tmp_path)
    path = tmp_path / "jitter_sink.txt"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[5] = "1e3 noise"
    elif damage == "nan":
        lines[5] = lines[5].split()[0] + " nan"
    elif damage == "negative":
        lines[5] = lines[5].split()[0] + " -1e-13"
    else:
        lines = [line + " 1" for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(jitter.JitterError):
        jitter.post_jitter(tmp_path)


def test_main_exits_non_zero_on_an_empty_folder(tmp_path, monkeypatch):
    print("main: empty run folder")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert jitter.main(["jitter.py"]) == 1
