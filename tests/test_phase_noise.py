"""Phase noise estimate tests."""

import math

import numpy as np
import pytest

from measure import phase_noise
from measure.phase_noise import (
    LineSource,
    NoiseSource,
    cycle_mean,
    figure_name,
    frequency_shift,
    isf_coefficients,
    line_sideband_power,
    phase_noise_dbc,
    phase_shift,
    settled_shifts,
    sideband_power,
    static_mean,
    static_sensitivity,
)
from measure.waveform import WaveformError, write_wrdata

FREQUENCY = 2.44e9
OMEGA = 2 * np.pi * FREQUENCY
BOLTZMANN = 1.380649e-23


def known_gamma(x):
    return 0.3 + 0.8 * np.cos(x + 0.4) + 0.2 * np.cos(3 * x)


def sample_phases(count):
    return 2 * np.pi * np.arange(count) / count


def uneven_time(stop, seed, step=1 / FREQUENCY / 40):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(1.1 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_coefficients_of_known_function():
    charge, q_max = 1e-15, 1e-12
    shifts = known_gamma(sample_phases(16)) * charge / q_max
    isf = isf_coefficients(shifts, charge, q_max)
    expected = np.zeros(8)
    expected[[0, 1, 3]] = [0.6, 0.8, 0.2]
    assert isf.c == pytest.approx(expected, abs=1e-12)
    assert isf.theta[1] == pytest.approx(0.4, abs=1e-12)
    assert isf.theta[3] == pytest.approx(0.0, abs=1e-12)
    assert isf.mean == pytest.approx(0.3, abs=1e-12)
    assert isf.rms == pytest.approx(math.sqrt(0.43), abs=1e-12)

    # Rebuild the function between the samples
    x = np.linspace(0, 2 * np.pi, 37)
    assert isf(x) == pytest.approx(known_gamma(x), abs=1e-12)


def test_negative_mean_keeps_its_sign():
    shifts = -known_gamma(sample_phases(12)) * 1e-3
    isf = isf_coefficients(shifts, 1e-15, 1e-12, harmonics=3)
    assert isf.c[0] == pytest.approx(-0.6, abs=1e-12)
    assert len(isf.c) == 4


def test_sideband_of_known_function():
    # One source: (c0^2 + 2 (c1^2 + c3^2)) S / (8 q^2 dw^2) with S = 1e-22 A^2/Hz, q = 1 pC
    isf = isf_coefficients(known_gamma(sample_phases(16)) * 1e-3, 1e-15, 1e-12)
    source = NoiseSource("known", 1e-22, isf)
    by_hand = 10 * math.log10((0.6**2 + 2 * (0.8**2 + 0.2**2)) * 1e-22 / (8 * 1e-24 * (2 * math.pi * 1e6) ** 2))
    assert by_hand == pytest.approx(-122.639, abs=1e-3)
    assert phase_noise_dbc([source], 1e6) == pytest.approx(by_hand, abs=1e-6)

    # Check the rms form of the same expression and the slope of 20 dB per decade
    rms_form = 10 * math.log10(0.43 * 1e-22 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2))
    assert phase_noise_dbc([source], 1e6) == pytest.approx(rms_form, abs=1e-6)
    assert phase_noise_dbc([source], 1e5) - phase_noise_dbc([source], 1e6) == pytest.approx(20.0, abs=1e-9)


def test_ideal_tank_matches_leeson():
    # Lossy tank of 500 ohm and 2 pF at 0.5 V peak, whose ISF is -sin(x)
    resistance, capacitance, amplitude, temperature = 500.0, 2e-12, 0.5, 300.0
    q_max = capacitance * amplitude
    charge = 1e-3 * q_max
    isf = isf_coefficients(-np.sin(sample_phases(32)) * charge / q_max, charge, q_max)
    source = NoiseSource("tank", 4 * BOLTZMANN * temperature / resistance, isf)

    quality = OMEGA * resistance * capacitance
    power = amplitude**2 / (2 * resistance)
    offset = 2 * np.pi * 1e6
    leeson = 10 * math.log10(2 * BOLTZMANN * temperature / power * (OMEGA / (2 * quality * offset)) ** 2)
    assert leeson == pytest.approx(-126.781, abs=1e-3)
    assert phase_noise_dbc([source], 1e6) == pytest.approx(leeson, abs=1e-6)


def test_sources_add_in_power():
    first = NoiseSource("a", 1e-22, isf_coefficients(known_gamma(sample_phases(16)) * 1e-3, 1e-15, 1e-12))
    second = NoiseSource("b", 5e-23, isf_coefficients(-np.sin(sample_phases(16)) * 1e-3, 2e-15, 2e-12))
    total = sideband_power(first, 1e6) + sideband_power(second, 1e6)
    second_by_hand = 2 * 1.0 * 5e-23 / (8 * 4e-24 * (2 * math.pi * 1e6) ** 2)
    assert sideband_power(second, 1e6) == pytest.approx(second_by_hand, rel=1e-9)
    assert phase_noise_dbc([first, second], 1e6) == pytest.approx(10 * math.log10(total), abs=1e-9)


def test_q_max_cancels():
    shifts = known_gamma(sample_phases(16)) * 1e-3
    small = NoiseSource("small", 1e-22, isf_coefficients(shifts, 1e-15, 1e-12))
    large = NoiseSource("large", 1e-22, isf_coefficients(shifts, 1e-15, 3e-12))
    assert large.isf.rms == pytest.approx(3 * small.isf.rms)
    assert phase_noise_dbc([large], 1e6) == pytest.approx(phase_noise_dbc([small], 1e6), abs=1e-9)


def test_flicker_corner_of_phase_noise():
    # The 1/f^3 corner lies at the device corner times (Gamma mean / Gamma rms)^2
    isf = isf_coefficients(known_gamma(sample_phases(16)) * 1e-3, 1e-15, 1e-12)
    corner = 1e6
    phase_corner = corner * 0.3**2 / 0.43
    white = NoiseSource("white", 1e-22, isf)
    flicker = NoiseSource("flicker", 1e-22, isf, flicker_corner_hz=corner)
    excess = phase_noise_dbc([flicker], phase_corner) - phase_noise_dbc([white], phase_corner)
    assert excess == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_coefficient_input_checks():
    with pytest.raises(ValueError, match="harmonics up to 3"):
        isf_coefficients(np.zeros(8), 1e-15, 1e-12, harmonics=4)
    with pytest.raises(ValueError):
        isf_coefficients(np.zeros(2), 1e-15, 1e-12)
    with pytest.raises(ValueError, match="not finite"):
        isf_coefficients([0.1, np.nan, 0.2, 0.0], 1e-15, 1e-12)
    with pytest.raises(ValueError):
        isf_coefficients(np.zeros(8), 0.0, 1e-12)
    isf = isf_coefficients(np.zeros(8), 1e-15, 1e-12)
    with pytest.raises(ValueError, match="zero"):
        phase_noise_dbc([NoiseSource("quiet", 1e-22, isf)], 1e6)
    with pytest.raises(ValueError, match="offset"):
        phase_noise_dbc([NoiseSource("quiet", 1e-22, isf)], 0.0)


def disturbed_sine(time, shift, moment=5e-9):
    """Return a sine whose phase steps by ``shift`` at ``moment``, with a decaying bump."""
    settle = 1 - np.exp(-np.clip(time - moment, 0, None) / 0.3e-9)
    bump = 0.2 * np.exp(-np.clip(time - moment, 0, None) / 1e-9) * (time > moment)
    return (1 + bump) * np.sin(OMEGA * time + 0.7 + shift * settle)


@pytest.mark.parametrize("delay", [0.5e-12, -0.5e-12, 20e-12])
def test_phase_shift_of_time_shifted_copy(delay):
    # Advance the copy by delay, which must read as a positive phase
    reference_time = uneven_time(40e-9, seed=1)
    perturbed_time = uneven_time(40e-9, seed=2)
    reference = np.sin(OMEGA * reference_time)
    perturbed = np.sin(OMEGA * (perturbed_time + delay))
    shift = phase_shift(reference_time, reference, perturbed_time, perturbed, 10e-9, 30e-9)
    assert shift == pytest.approx(OMEGA * delay, rel=1e-3)


def test_phase_shift_after_disturbance():
    reference_time = uneven_time(40e-9, seed=3)
    perturbed_time = uneven_time(40e-9, seed=4)
    reference = np.sin(OMEGA * reference_time + 0.7)
    perturbed = disturbed_sine(perturbed_time, -0.012)
    shift = phase_shift(reference_time, reference, perturbed_time, perturbed, 20e-9, 38e-9)
    assert shift == pytest.approx(-0.012, rel=1e-3)


def test_phase_shift_input_checks():
    time = uneven_time(40e-9, seed=5)
    reference = np.sin(OMEGA * time)
    with pytest.raises(WaveformError, match="full cycles"):
        phase_shift(time, reference, time, reference, 10e-9, 10e-9 + 1.5 / FREQUENCY)
    with pytest.raises(WaveformError, match="quarter period"):
        phase_shift(time, reference, time, np.sin(OMEGA * time + 1.7), 10e-9, 30e-9)
    with pytest.raises(WaveformError, match="outside"):
        phase_shift(time, reference, time[time < 25e-9], reference[time < 25e-9], 10e-9, 30e-9)
    with pytest.raises(WaveformError, match="does not cross"):
        phase_shift(time, reference, time, np.full_like(time, 0.3), 10e-9, 30e-9)


def shifted_sine(time, shift_hz, moment=20e-9):
    """Return a sine that moves to frequency + shift_hz at ``moment``, with a decaying bump."""
    late = np.clip(time - moment, 0, None)
    bump = 0.2 * np.exp(-late / 1e-9) * (time > moment)
    return (1 + bump) * np.sin(OMEGA * time + 0.7 + 2 * np.pi * shift_hz * late)


@pytest.mark.parametrize("shift_hz", [5e3, -5e3, 120e3])
def test_frequency_shift_of_known_offset(shift_hz):
    # A faster perturbed run must read as a positive shift
    reference_time = uneven_time(160e-9, seed=31)
    perturbed_time = uneven_time(160e-9, seed=32)
    reference = np.sin(OMEGA * reference_time + 0.7)
    perturbed = shifted_sine(perturbed_time, shift_hz)
    found, error = frequency_shift(reference_time, reference, perturbed_time, perturbed, 40e-9, 150e-9)
    assert found == pytest.approx(shift_hz, rel=2e-3)
    assert error < 50.0


def test_frequency_shift_in_both_orders():
    first_time = uneven_time(160e-9, seed=33)
    second_time = uneven_time(160e-9, seed=34)
    first = np.sin(OMEGA * first_time + 0.7)
    second = shifted_sine(second_time, 30e3)
    forward, _ = frequency_shift(first_time, first, second_time, second, 40e-9, 150e-9)
    backward, _ = frequency_shift(second_time, second, first_time, first, 40e-9, 150e-9)
    assert forward == pytest.approx(30e3, rel=2e-3)
    assert backward == pytest.approx(-30e3, rel=2e-3)


def test_frequency_shift_input_checks():
    time = uneven_time(160e-9, seed=35)
    reference = np.sin(OMEGA * time)
    with pytest.raises(WaveformError, match="full cycles"):
        frequency_shift(time, reference, time, reference, 40e-9, 45e-9)
    with pytest.raises(WaveformError, match="quarter period"):
        frequency_shift(time, reference, time, shifted_sine(time, 3e6, moment=0.0), 40e-9, 150e-9)
    with pytest.raises(WaveformError, match="outside"):
        frequency_shift(time, reference, time[time < 100e-9], reference[time < 100e-9], 40e-9, 150e-9)
    with pytest.raises(WaveformError, match="does not cross"):
        frequency_shift(time, reference, time, np.full_like(time, 0.3), 40e-9, 150e-9)


def test_static_sensitivity_cancels_even_order():
    # df = 1e9 I + 3e12 I^2 at +-20 uA
    def response(current):
        return 1e9 * current + 3e12 * current**2

    assert static_sensitivity(response(20e-6), response(-20e-6), 20e-6) == pytest.approx(1e9, rel=1e-12)
    assert static_sensitivity(response(-20e-6), response(20e-6), 20e-6) == pytest.approx(-1e9, rel=1e-12)
    with pytest.raises(ValueError, match="positive"):
        static_sensitivity(1.0, 2.0, 0.0)
    with pytest.raises(ValueError, match="finite"):
        static_sensitivity(np.nan, 2.0, 20e-6)


def test_static_mean_from_frequency_shift():
    # A mean of -0.037 with q_max 1.2 pC shifts 2.44 GHz by mean I / (2 pi q_max) at +-20 uA
    mean, q_max, current = -0.037, 1.2e-12, 20e-6
    shift = mean * current / (2 * np.pi * q_max)
    assert shift == pytest.approx(-98.14e3, rel=1e-3)
    reference_time = uneven_time(160e-9, seed=36)
    reference = np.sin(OMEGA * reference_time + 0.7)
    shifts = []
    for sign, seed in ((1, 37), (-1, 38)):
        time = uneven_time(160e-9, seed=seed)
        found, _ = frequency_shift(reference_time, reference, time, shifted_sine(time, sign * shift), 40e-9, 150e-9)
        shifts.append(found)
    sensitivity = static_sensitivity(shifts[0], shifts[1], current)
    assert static_mean(sensitivity, q_max) == pytest.approx(mean, rel=3e-3)
    with pytest.raises(ValueError, match="q_max"):
        static_mean(sensitivity, 0.0)


def test_static_mean_replaces_injection_mean():
    isf = isf_coefficients(known_gamma(sample_phases(16)) * 1e-3, 1e-15, 1e-12)
    static = isf.with_mean(-0.05)
    assert static.mean == pytest.approx(-0.05, abs=1e-12)
    assert static.c[1:] == pytest.approx(isf.c[1:], abs=1e-12)
    assert static.theta == pytest.approx(isf.theta, abs=1e-12)
    assert static.rms == pytest.approx(math.sqrt(0.05**2 + 0.8**2 / 2 + 0.2**2 / 2), abs=1e-12)
    assert isf.mean == pytest.approx(0.3, abs=1e-12)
    with pytest.raises(ValueError, match="finite"):
        isf.with_mean(np.inf)


def test_line_source_of_known_sensitivity():
    # 100 MHz/V on a line of 10 nV/rtHz: K^2 S / (2 f^2) at 1 MHz
    line = LineSource("line", 1e-16, 1e8)
    assert 10 * math.log10(line_sideband_power(line, 1e6)) == pytest.approx(-123.010, abs=1e-3)
    assert phase_noise_dbc([line], 1e5) - phase_noise_dbc([line], 1e6) == pytest.approx(20.0, abs=1e-9)
    assert line_sideband_power(LineSource("negative", 1e-16, -1e8), 1e6) == pytest.approx(
        line_sideband_power(line, 1e6), rel=1e-12
    )

    # The same source as the c_0 term of the sideband expression
    q_max = 1e-12
    isf = isf_coefficients(np.zeros(8), 1e-15, q_max).with_mean(q_max * 2 * np.pi * 1e8)
    assert sideband_power(NoiseSource("dc", 1e-16, isf), 1e6) == pytest.approx(line_sideband_power(line, 1e6), rel=1e-12)


def test_line_and_device_sources_add():
    device = NoiseSource("device", 1e-22, isf_coefficients(known_gamma(sample_phases(16)) * 1e-3, 1e-15, 1e-12))
    line = LineSource("line", 4e-17, 5e7)
    total = sideband_power(device, 1e6) + line_sideband_power(line, 1e6)
    assert phase_noise_dbc([device, line], 1e6) == pytest.approx(10 * math.log10(total), abs=1e-9)
    assert phase_noise_dbc([line, device], 1e6) == pytest.approx(10 * math.log10(total), abs=1e-9)


def test_line_source_input_checks():
    with pytest.raises(ValueError, match="negative"):
        line_sideband_power(LineSource("bad", -1e-16, 1e8), 1e6)
    with pytest.raises(ValueError, match="not finite"):
        line_sideband_power(LineSource("bad", 1e-16, np.nan), 1e6)
    with pytest.raises(ValueError, match="offset"):
        line_sideband_power(LineSource("good", 1e-16, 1e8), 0.0)


def test_cycle_mean_of_offset_sine():
    time = uneven_time(20e-9, seed=41)
    values = 1.2 + 0.4 * np.sin(OMEGA * time + 0.3)
    start = 2e-9
    assert cycle_mean(time, values, start, start + 20 / FREQUENCY) == pytest.approx(1.2, abs=2e-5)
    with pytest.raises(WaveformError, match="outside"):
        cycle_mean(time, values, start, 30e-9)


def slow_mode_windows():
    """Return windows of two long and two short segments on a decaying slow node."""
    settled = {"long+": -100e3, "long-": 98e3, "short+": 30e3, "short-": -31e3, "line+": 290e3, "line-": -280e3}
    slopes = {"core": -2.75e8, "line": -1.9e8}
    rows = []
    for segment, count, size, group in (("long+", 8, -9e-5, "core"), ("long-", 8, 8e-5, "core"),
                                        ("short+", 2, 2e-5, "core"), ("short-", 2, -3e-5, "core"),
                                        ("line+", 6, -7e-4, "line"), ("line-", 6, 6e-4, "line")):
        for window in range(count):
            deviation = size * np.exp(-window * 5e-9 / 60e-9)
            rows.append((settled[segment] + slopes[group] * deviation, deviation, segment, group))
    return rows, settled, slopes


def test_settled_shifts_remove_the_slow_node():
    rows, settled, slopes = slow_mode_windows()
    shifts, deviations, segments, groups = zip(*rows)
    found, errors, slope, residual = settled_shifts(shifts, deviations, segments, groups)
    assert found == pytest.approx(settled, abs=1e-3)
    assert slope == pytest.approx(slopes, rel=1e-9)
    assert residual < 1e-3
    assert all(error < 1e-3 for error in errors.values())

    # The raw windows of the short segment miss its settled shift by the slow node's share
    assert shifts[16] - settled["short+"] == pytest.approx(-2.75e8 * 2e-5, rel=1e-9)


def test_settled_shifts_in_reverse_order():
    rows, settled, slopes = slow_mode_windows()
    shifts, deviations, segments, groups = zip(*reversed(rows))
    found, _, slope, _ = settled_shifts(shifts, deviations, segments, groups)
    assert found == pytest.approx(settled, abs=1e-3)
    assert slope == pytest.approx(slopes, rel=1e-9)


def test_settled_shifts_with_calibration_segments():
    # Short windows that have not settled must not move the slope fitted on the long ones
    rows, settled, slopes = slow_mode_windows()
    unsettled = {"short+": (12e3, -12e3), "short-": (-25e3, 25e3)}
    shifts, deviations, segments, groups = (list(column) for column in zip(*rows))
    for row, segment in enumerate(segments):
        if segment in unsettled:
            shifts[row] += unsettled[segment][segments[:row].count(segment)]
    long_segments = {"long+", "long-", "line+", "line-"}
    found, errors, slope, _ = settled_shifts(shifts, deviations, segments, groups, calibration=long_segments)
    assert slope == pytest.approx(slopes, rel=1e-9)
    assert found == pytest.approx(settled, abs=1e-3)
    assert errors["short+"] == pytest.approx(12e3, rel=1e-6)
    assert errors["short-"] == pytest.approx(25e3, rel=1e-6)

    # Fitted on every segment, the same windows tilt the slope
    tilted = settled_shifts(shifts, deviations, segments, groups)[2]
    assert abs(tilted["core"] / slopes["core"] - 1) > 0.1
    with pytest.raises(ValueError, match="no calibration segment"):
        settled_shifts(shifts, deviations, segments, groups, calibration={"long+", "long-"})


def test_settled_shifts_input_checks():
    rows, _, _ = slow_mode_windows()
    shifts, deviations, segments, groups = zip(*rows)
    with pytest.raises(ValueError, match="equal"):
        settled_shifts(shifts[:-1], deviations, segments, groups)
    with pytest.raises(ValueError, match="not finite"):
        settled_shifts((np.nan,) + shifts[1:], deviations, segments, groups)
    with pytest.raises(ValueError, match="more than one group"):
        settled_shifts(shifts, deviations, segments, ("line",) + groups[1:])

    # Segments of one window each cannot fix a slope
    short = [row for row in rows if row[2].startswith("short")][::2]
    with pytest.raises(ValueError, match="do not determine"):
        settled_shifts(*zip(*short))


def test_figure_name():
    assert figure_name(1e6) == "pn_1mhz_dbc"
    assert figure_name(100e3) == "pn_100khz_dbc"
    assert figure_name(2.5e6) == "pn_2p5mhz_dbc"


def write_injection_runs(folder, count, charge, q_max):
    """Write a reference and one run per injection phase of the known function."""
    names = ["time", "v(a)", "v(b)"]
    time = uneven_time(30e-9, seed=10)
    reference = np.sin(OMEGA * time + 0.7)
    write_wrdata(folder / "reference.txt", names, [time, 0.9 + 0.5 * reference, 0.9 - 0.5 * reference])
    runs = []
    for index, x in enumerate(sample_phases(count)):
        time = uneven_time(30e-9, seed=20 + index)
        perturbed = disturbed_sine(time, known_gamma(x) * charge / q_max, moment=4e-9 + index * 1e-11)
        runs.append(f"run_{index}.txt")
        write_wrdata(folder / runs[-1], names, [time, 0.9 + 0.5 * perturbed, 0.9 - 0.5 * perturbed])
    return runs


def test_command_estimates_from_runs(tmp_path, capsys):
    charge, q_max = 1e-14, 1e-12
    runs = write_injection_runs(tmp_path, 12, charge, q_max)
    manifest = tmp_path / "pnoise.toml"
    manifest.write_text(
        "offset_hz = 1e6\n"
        'reference = "reference.txt"\n'
        'signal = ["v(a)", "v(b)"]\n'
        "window_ns = [15.0, 29.0]\n"
        "[[source]]\n"
        'name = "known"\n'
        "density = 1e-22\n"
        f"charge = {charge}\n"
        f"q_max = {q_max}\n"
        f"runs = {runs!r}\n".replace("'", '"')
    )
    assert phase_noise.main([str(manifest)]) == 0
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert list(figures) == ["pn_1mhz_dbc"]
    assert float(figures["pn_1mhz_dbc"]) == pytest.approx(-122.639, abs=0.02)
    summary = [line for line in output.splitlines() if line.startswith("pnoise") and "reading" not in line]
    assert len(summary) == 2
    assert all("estimate" in line for line in summary)


def test_command_fails_on_missing_run(tmp_path, capsys):
    runs = write_injection_runs(tmp_path, 4, 1e-14, 1e-12)
    (tmp_path / runs[2]).unlink()
    manifest = tmp_path / "pnoise.toml"
    manifest.write_text(
        'offset_hz = 1e6\nreference = "reference.txt"\nsignal = ["v(a)", "v(b)"]\nwindow_ns = [15.0, 29.0]\n'
        '[[source]]\nname = "known"\ndensity = 1e-22\ncharge = 1e-14\nq_max = 1e-12\n'
        f"runs = {runs!r}\n".replace("'", '"')
    )
    assert phase_noise.main([str(manifest)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "cannot read" in captured.err


def test_command_fails_on_incomplete_manifest(tmp_path, capsys):
    manifest = tmp_path / "pnoise.toml"
    manifest.write_text('reference = "reference.txt"\n')
    assert phase_noise.main([str(manifest)]) == 1
    assert "offset_hz" in capsys.readouterr().err
