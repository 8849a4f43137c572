"""Quadrature phase, frequency and swing."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, crossings, read_wrdata, resolve_path, window_mask

PHASES = ("ip", "in", "qp", "qn")


@dataclass
class QuadratureResult:
    """Figures of one window of a quadrature oscillation."""

    lead_deg: float
    frequency_hz: float
    swing_vpp: float
    worst_phase: str
    swings: dict
    cycles: int


def full_cycles(time, signal, start, stop):
    """Return the rising zero crossings of ``signal`` in [start, stop].

    Raise WaveformError when the signal does not cross zero in the window.
    """
    mask = window_mask(time, start, stop)
    rising = crossings(time, signal, 0.0, "rising", "cubic")
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 2 or not np.any(signal[mask] > 0) or not np.any(signal[mask] < 0):
        raise WaveformError(f"signal does not cross zero in {start:.6g} to {stop:.6g} s")
    return rising


def lead_degrees(time, in_phase, quadrature, start, stop, min_cycles=3):
    """Return the phase by which ``in_phase`` leads ``quadrature``, in degrees.

    Each crossing of the quadrature signal is placed within the cycle of
    the in-phase signal that holds it, rising against rising and falling
    against falling, and the fractions are averaged on the circle. Using
    both edges cancels the first-order error of a DC offset. I leading Q by
    a quarter cycle gives +90 and Q leading gives -90. The result lies in
    (-180, 180]. Raise WaveformError when either signal does not cross or
    the window holds fewer than ``min_cycles`` full cycles.
    """
    time = np.asarray(time, dtype=float)
    in_phase = np.asarray(in_phase, dtype=float)
    quadrature = np.asarray(quadrature, dtype=float)

    # Count the cycles in the window
    try:
        rising = full_cycles(time, in_phase, start, stop)
    except WaveformError as error:
        raise WaveformError(f"I {error}") from None
    try:
        full_cycles(time, quadrature, start, stop)
    except WaveformError as error:
        raise WaveformError(f"Q {error}") from None
    if len(rising) - 1 < min_cycles:
        raise WaveformError(
            f"window {start:.6g} to {stop:.6g} s holds {len(rising) - 1} full cycles, {min_cycles} are needed"
        )

    # Place each Q crossing in its I cycle
    angles = []
    for edge in ("rising", "falling"):
        reference = crossings(time, in_phase, 0.0, edge, "cubic")
        reference = reference[(reference >= start) & (reference <= stop)]
        for moment in crossings(time, quadrature, 0.0, edge, "cubic"):
            slot = np.searchsorted(reference, moment, side="right") - 1
            if slot < 0 or slot + 1 >= len(reference):
                continue
            period = reference[slot + 1] - reference[slot]
            angles.append(2 * np.pi * (moment - reference[slot]) / period)
    if not angles:
        raise WaveformError("no Q crossing falls within an I cycle of the window")

    # Average on the circle
    mean = np.angle(np.mean(np.exp(1j * np.array(angles))))
    lead = float(np.degrees(mean))
    if lead <= -180.0:
        lead += 360.0
    return lead


def frequency_hz(time, signal, start, stop, min_cycles=3):
    """Return the mean frequency from the rising zero crossings in [start, stop]."""
    rising = full_cycles(time, np.asarray(signal, dtype=float), start, stop)
    cycles = len(rising) - 1
    if cycles < min_cycles:
        raise WaveformError(
            f"window {start:.6g} to {stop:.6g} s holds {cycles} full cycles, {min_cycles} are needed"
        )
    return cycles / (rising[-1] - rising[0])


def worst_swing(time, phases, start, stop):
    """Return the smallest peak-to-peak swing in [start, stop] and its phase name.

    ``phases`` maps a name to a single-ended signal. The swings of all
    phases are returned too.
    """
    mask = window_mask(time, start, stop)
    if np.count_nonzero(mask) < 2:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s holds fewer than two samples")
    swings = {}
    for name, signal in phases.items():
        inside = np.asarray(signal, dtype=float)[mask]
        swings[name] = float(inside.max() - inside.min())
    worst = min(swings, key=swings.get)
    return swings[worst], worst, swings


def measure_quadrature(time, ip, in_, qp, qn, start, stop, min_cycles=3):
    """Measure lead, frequency and worst swing of four phases in [start, stop].

    I is ``ip - in_`` and Q is ``qp - qn``. See :func:`lead_degrees` for the
    sign convention.
    """
    time = np.asarray(time, dtype=float)
    ip, in_, qp, qn = (np.asarray(signal, dtype=float) for signal in (ip, in_, qp, qn))
    in_phase = ip - in_
    quadrature = qp - qn
    lead = lead_degrees(time, in_phase, quadrature, start, stop, min_cycles)
    frequency = frequency_hz(time, in_phase, start, stop, min_cycles)
    cycles = len(full_cycles(time, in_phase, start, stop)) - 1
    swing, worst, swings = worst_swing(time, dict(zip(PHASES, (ip, in_, qp, qn))), start, stop)
    return QuadratureResult(lead, frequency, swing, worst, swings, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.quadrature",
        description="Print i_lead_deg and swing_vpp of a quad bench waveform.",
    )
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--start", type=float, required=True, help="window start in ns")
    parser.add_argument("--stop", type=float, required=True, help="window stop in ns")
    parser.add_argument("--ip", default="v(lo_ip)")
    parser.add_argument("--in", dest="in_", default="v(lo_in)")
    parser.add_argument("--qp", default="v(lo_qp)")
    parser.add_argument("--qn", default="v(lo_qn)")
    parser.add_argument("--min-cycles", type=int, default=3)
    options = parser.parse_args(argv)

    try:
        path = resolve_path(options.file)
        print(f"quad: reading {path}")
        wave = read_wrdata(path)
        signals = [wave[name] for name in (options.ip, options.in_, options.qp, options.qn)]
        start, stop = options.start * 1e-9, options.stop * 1e-9
        result = measure_quadrature(wave.time, *signals, start, stop, options.min_cycles)
    except WaveformError as error:
        print(f"quad: error: {error}", file=sys.stderr)
        return 1

    print(
        f"quad: {result.cycles} cycles in {options.start:g} to {options.stop:g} ns,"
        f" {result.frequency_hz / 1e9:.5f} GHz"
    )
    print("quad: swings " + ", ".join(f"{name} {value:.4f} V" for name, value in result.swings.items()))
    print(f"i_lead_deg = {result.lead_deg:.4f}")
    print(f"swing_vpp = {result.swing_vpp:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
