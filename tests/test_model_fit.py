"""Model fit tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402


def test_varactor_fit_recovers_a_tanh_curve():
    vtunes = np.array(model.CURVE_VTUNE)
    caps = 1.8e-12 - 0.15e-12 * np.tanh((vtunes - 0.86) / 0.24)
    fit = model.fit_varactor(vtunes, caps)
    assert fit["cap_fixed"] == pytest.approx(1.8e-12, rel=1e-3)
    assert fit["cap_varactor"] == pytest.approx(0.15e-12, rel=1e-2)
    assert fit["vtune_mid"] == pytest.approx(0.86, abs=0.01)
    assert fit["vtune_width"] == pytest.approx(0.24, abs=0.01)


def test_capacitance_inverts_the_resonance():
    cap = model.capacitance(2.44e9)
    assert 1 / (2 * math.pi * math.sqrt(model.INDUCTANCE * cap)) == pytest.approx(2.44e9)


def test_envelope_follows_a_growing_sine():
    time = np.arange(0, 40e-9, 2e-12)
    amplitude = 1e-3 * np.exp(time / 5e-9)
    peaks_t, peaks_v = model.envelope(time, amplitude * np.sin(2 * math.pi * 2.4e9 * time))
    assert len(peaks_t) > 80
    assert np.allclose(peaks_v, 1e-3 * np.exp(peaks_t / 5e-9), rtol=2e-3)


def test_model_half_time_falls_with_the_rest_swing():
    fit = {"bias_time": 10e-9, "growth_rate": 5e8, "swing": 0.5}
    early = model.model_half_time(fit, 2.4e9, 1e-4)
    late = model.model_half_time(fit, 2.4e9, 1e-7)
    assert early < late < math.inf
    # Each decade of rest swing costs about ln(10) growth time constants
    assert late - early == pytest.approx(3 * math.log(10) / 5e8, rel=0.1)


def test_rest_swing_meets_the_half_time():
    fit = {"bias_time": 10e-9, "growth_rate": 5e8, "swing": 0.5}
    rest = model.rest_swing(fit, 2.4e9, 45e-9)
    assert model.model_half_time(fit, 2.4e9, rest) == pytest.approx(45e-9, abs=0.05e-9)
