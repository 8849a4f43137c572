"""Quadrature measurement tests."""

import numpy as np
import pytest

from measure import quadrature
from measure.quadrature import lead_degrees, measure_quadrature
from measure.waveform import WaveformError, write_wrdata

FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, seed=3, step=PERIOD / 40):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4 * step, 1.6 * step, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def four_phases(time, lead_deg, swings=(0.8, 0.8, 0.8, 0.8), shape=None, offset=0.0):
    """Return ip, in, qp, qn with I leading Q by lead_deg."""
    angle = 2 * np.pi * FREQUENCY * time
    wave = np.cos if shape is None else shape
    in_phase = wave(angle)
    lagging = wave(angle - np.radians(lead_deg))
    return (
        0.9 + 0.5 * swings[0] * in_phase + offset,
        0.9 - 0.5 * swings[1] * in_phase,
        0.9 + 0.5 * swings[2] * lagging,
        0.9 - 0.5 * swings[3] * lagging,
    )


def squared(angle):
    return np.tanh(4 * np.cos(angle)) / np.tanh(4)


@pytest.mark.parametrize("lead", [87.0, -93.0, 90.0, -90.0, 3.0, 179.5, -179.5])
def test_lead_recovered(lead):
    time = uneven_time(30e-9)
    result = measure_quadrature(time, *four_phases(time, lead), 5e-9, 25e-9)
    assert result.lead_deg == pytest.approx(lead, abs=0.2)
    assert result.frequency_hz == pytest.approx(FREQUENCY, rel=1e-6)
    assert result.cycles == 48


@pytest.mark.parametrize("lead", [87.0, -93.0])
def test_lead_of_squared_gates_with_offset(lead):
    # Shift one phase by 50 mV so that only the average of both edges stays exact
    time = uneven_time(30e-9, seed=11)
    phases = four_phases(time, lead, (1.6, 1.6, 1.6, 1.6), shape=squared, offset=0.05)
    result = measure_quadrature(time, *phases, 5e-9, 25e-9)
    assert result.lead_deg == pytest.approx(lead, abs=0.2)


def test_lead_sign_follows_order():
    time = uneven_time(10e-9)
    cosine = np.cos(2 * np.pi * FREQUENCY * time)
    sine = np.sin(2 * np.pi * FREQUENCY * time)
    assert lead_degrees(time, cosine, sine, 1e-9, 9e-9) == pytest.approx(90.0, abs=0.05)
    assert lead_degrees(time, sine, cosine, 1e-9, 9e-9) == pytest.approx(-90.0, abs=0.05)


def test_lead_in_half_open_range():
    time = uneven_time(10e-9)
    cosine = np.cos(2 * np.pi * FREQUENCY * time)
    result = lead_degrees(time, cosine, -cosine, 1e-9, 9e-9)
    assert -180.0 < result <= 180.0
    assert abs(result) == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("smallest", range(4))
def test_worst_of_four_swings(smallest):
    # Rotate unequal swings so that each phase is the smallest once
    values = np.roll([1.31, 1.52, 1.47, 1.60], smallest)
    time = uneven_time(30e-9, step=PERIOD / 200)
    result = measure_quadrature(time, *four_phases(time, 90.0, values), 5e-9, 25e-9)
    assert result.worst_phase == quadrature.PHASES[smallest]
    assert result.swing_vpp == pytest.approx(1.31, rel=1e-3)
    assert [result.swings[name] for name in quadrature.PHASES] == pytest.approx(values, rel=1e-3)


def test_swing_only_inside_window():
    time = uneven_time(30e-9, step=PERIOD / 200)
    phases = list(four_phases(time, 90.0, (1.5, 1.5, 1.5, 1.5)))
    phases[2] = np.where(time < 4e-9, 0.9 + 1.0 * np.cos(2 * np.pi * FREQUENCY * time), phases[2])
    result = measure_quadrature(time, *phases, 5e-9, 25e-9)
    assert result.swing_vpp == pytest.approx(1.5, rel=1e-3)


def test_short_window_raises():
    time = uneven_time(30e-9)
    phases = four_phases(time, 90.0)
    with pytest.raises(WaveformError, match="full cycles"):
        measure_quadrature(time, *phases, 5e-9, 5e-9 + 1.9 * PERIOD)
    with pytest.raises(WaveformError, match="full cycles"):
        measure_quadrature(time, *phases, 5e-9, 5e-9 + 2.5 * PERIOD)
    assert measure_quadrature(time, *phases, 5e-9, 5e-9 + 4.5 * PERIOD).cycles >= 3


def test_signal_that_does_not_cross_raises():
    time = uneven_time(30e-9)
    ip, in_, qp, qn = four_phases(time, 90.0)
    with pytest.raises(WaveformError, match="Q signal does not cross"):
        measure_quadrature(time, ip, in_, qp, qp - 0.1, 5e-9, 25e-9)
    with pytest.raises(WaveformError, match="I signal does not cross"):
        measure_quadrature(time, ip, ip, qp, qn, 5e-9, 25e-9)


def test_window_outside_record_raises():
    time = uneven_time(30e-9)
    with pytest.raises(WaveformError, match="outside the record"):
        measure_quadrature(time, *four_phases(time, 90.0), 20e-9, 40e-9)


def test_command_prints_figures(tmp_path, capsys, monkeypatch):
    time = uneven_time(30e-9)
    names = ["time", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
    write_wrdata(tmp_path / "quad.txt", names, [time, *four_phases(time, 88.0, (1.5, 1.5, 1.45, 1.5))])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main(["quad.txt", "--start", "5", "--stop", "25"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert sorted(figures) == ["i_lead_deg", "swing_vpp"]
    assert float(figures["i_lead_deg"]) == pytest.approx(88.0, abs=0.2)
    assert float(figures["swing_vpp"]) == pytest.approx(1.45, rel=2e-3)


def test_command_fails_on_bad_file(tmp_path, capsys, monkeypatch):
    (tmp_path / "quad.txt").write_text(" time v(lo_ip)\n 0.0 0.1\n 1e-9 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadrature.main(["quad.txt", "--start", "0", "--stop", "1"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "error" in captured.err
