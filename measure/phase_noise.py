"""Phase noise estimate from the impulse sensitivity function."""

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, crossings, read_wrdata, resolve_path, window_mask


@dataclass
class Isf:
    """Impulse sensitivity function of one noise source.

    ``c`` holds c_0 .. c_M and ``theta`` the phases theta_0 .. theta_M of

        Gamma(x) = c_0 / 2 + sum_n c_n cos(n x + theta_n)

    so c_0 is twice the mean of Gamma and c_n (n >= 1) is the amplitude of
    harmonic n. ``gamma`` holds the samples at x = 2 pi j / N, and
    ``q_max`` is the charge that normalised them.
    """

    c: np.ndarray
    theta: np.ndarray
    gamma: np.ndarray
    q_max: float

    @property
    def mean(self):
        return 0.5 * self.c[0]

    @property
    def rms(self):
        """Return Gamma_rms over the samples."""
        return float(np.sqrt(np.mean(self.gamma**2)))

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        harmonics = np.arange(1, len(self.c))
        terms = self.c[1:] * np.cos(np.multiply.outer(x, harmonics) + self.theta[1:])
        return self.mean + terms.sum(axis=-1)

    def with_mean(self, mean):
        """Return a copy whose mean is ``mean``, with the harmonics kept."""
        if not np.isfinite(mean):
            raise ValueError("the mean of Gamma must be finite")
        c = self.c.copy()
        c[0] = 2 * mean
        return Isf(c, self.theta.copy(), self.gamma - self.mean + mean, self.q_max)


@dataclass
class NoiseSource:
    """One noise current between a node pair, with its sensitivity function.

    ``density`` is the one-sided white current-noise density in A^2/Hz, as
    .noise gives it at the bias point. ``flicker_corner_hz`` is the corner
    of its 1/f noise, or zero for a source without one.
    """

    name: str
    density: float
    isf: Isf
    flicker_corner_hz: float = 0.0


@dataclass
class LineSource:
    """A low-frequency source with a static frequency sensitivity.

    ``sensitivity`` is the static shift of the oscillation frequency per
    unit of the source (Hz/V for a bias line, Hz/A for a current), and
    ``density`` the one-sided density of the source at the offset (V^2/Hz
    or A^2/Hz), flicker included.
    """

    name: str
    density: float
    sensitivity: float


def reference_period(reference_time, reference, perturbed_time, start, stop, min_cycles):
    """Return the mean period of the reference over [start, stop], in s.

    Raise WaveformError when the window lies outside either run or holds
    fewer than ``min_cycles`` full cycles of the reference.
    """
    for time, name in ((reference_time, "reference"), (perturbed_time, "perturbed run")):
        if not (time[0] <= start < stop <= time[-1]):
            raise WaveformError(
                f"window {start:.6g} to {stop:.6g} s is outside the {name}, {time[0]:.6g} to {time[-1]:.6g} s"
            )
    rising = crossings(reference_time, reference, 0.0, "rising", "cubic")
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) - 1 < min_cycles:
        raise WaveformError(
            f"window {start:.6g} to {stop:.6g} s holds {max(len(rising) - 1, 0)} full cycles, {min_cycles} are needed"
        )
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def phase_shift(reference_time, reference, perturbed_time, perturbed, start, stop, min_cycles=2):
    """Return the lasting phase shift of a perturbed run, in radians.

    Both runs start from the same state and carry one differential signal.
    The shift is measured from the zero crossings of the reference in
    [start, stop], which must lie after the amplitude disturbance of the
    injection has decayed. Each reference crossing is paired with the
    nearest perturbed crossing of the same edge, and the mean time
    difference is converted with omega_0 of the reference. The shift is
    positive when the perturbed run leads, that is, crosses earlier, as a
    positive phi does in cos(omega_0 t + phi). Raise WaveformError when the
    window holds fewer than ``min_cycles`` full cycles or a pair differs by
    a quarter period or more, where the pairing is ambiguous.
    """
    reference_time, reference, perturbed_time, perturbed = (
        np.asarray(values, dtype=float) for values in (reference_time, reference, perturbed_time, perturbed)
    )
    period = reference_period(reference_time, reference, perturbed_time, start, stop, min_cycles)

    # Pair the crossings of each edge
    delays = []
    for edge in ("rising", "falling"):
        own = crossings(reference_time, reference, 0.0, edge, "cubic")
        own = own[(own >= start) & (own <= stop)]
        other = crossings(perturbed_time, perturbed, 0.0, edge, "cubic")
        if len(other) == 0:
            raise WaveformError("perturbed run does not cross zero")
        nearest = np.abs(other[None, :] - own[:, None]).argmin(axis=1)
        delays.extend(other[nearest] - own)
    delays = np.array(delays)
    if np.abs(delays).max() >= 0.25 * period:
        raise WaveformError(
            f"perturbed crossings move by {np.abs(delays).max():.3g} s, a quarter period or more,"
            " so the injected charge is too large"
        )

    return float(-2 * np.pi * delays.mean() / period)


def frequency_shift(reference_time, reference, perturbed_time, perturbed, start, stop, min_cycles=20):
    """Return the frequency shift of a perturbed run and its standard error, in Hz.

    Both runs start from the same state and carry one differential signal.
    Each zero crossing of the reference in [start, stop] is paired with the
    nearest perturbed crossing of the same edge. A perturbed run at f + df
    drifts against the reference by -df / f seconds per second, so df is
    taken from the slope of the delays, fitted by least squares with one
    offset for each edge. The standard error of that slope is the
    resolution of the window. Raise WaveformError when the window holds
    fewer than ``min_cycles`` full cycles or a pair differs by a quarter
    period or more.
    """
    reference_time, reference, perturbed_time, perturbed = (
        np.asarray(values, dtype=float) for values in (reference_time, reference, perturbed_time, perturbed)
    )
    period = reference_period(reference_time, reference, perturbed_time, start, stop, min_cycles)

    # Pair the crossings of each edge
    moments, delays, edges = [], [], []
    for number, edge in enumerate(("rising", "falling")):
        own = crossings(reference_time, reference, 0.0, edge, "cubic")
        own = own[(own >= start) & (own <= stop)]
        other = crossings(perturbed_time, perturbed, 0.0, edge, "cubic")
        if len(other) == 0:
            raise WaveformError("perturbed run does not cross zero")
        nearest = np.abs(other[None, :] - own[:, None]).argmin(axis=1)
        moments.extend(own)
        delays.extend(other[nearest] - own)
        edges.extend([number] * len(own))
    moments, delays, edges = np.array(moments), np.array(delays), np.array(edges)
    if np.abs(delays).max() >= 0.25 * period:
        raise WaveformError(
            f"perturbed crossings move by {np.abs(delays).max():.3g} s, a quarter period or more,"
            " so the perturbation is too large or the window too long"
        )

    # Fit one slope and an offset for each edge
    middle = 0.5 * (start + stop)
    design = np.column_stack([moments - middle, edges == 0, edges == 1]).astype(float)
    solution, _, _, _ = np.linalg.lstsq(design, delays, rcond=None)
    residual = delays - design @ solution
    freedom = len(delays) - design.shape[1]
    covariance = np.linalg.inv(design.T @ design) * (residual @ residual) / freedom
    frequency = 1 / period
    return float(-solution[0] * frequency), float(np.sqrt(covariance[0, 0]) * frequency)


def static_sensitivity(shift_up, shift_down, step):
    """Return the static sensitivity (Hz per unit) from the shifts at +step and -step.

    The difference of the two shifts cancels the even-order part of the
    response, so only the slope through the unperturbed point remains.
    """
    if not step > 0:
        raise ValueError("the step must be positive")
    if not (np.isfinite(shift_up) and np.isfinite(shift_down)):
        raise ValueError("a frequency shift is not finite")
    return float((shift_up - shift_down) / (2 * step))


def cycle_mean(time, values, start, stop):
    """Return the mean of ``values`` over [start, stop] by the trapezoid rule.

    Give whole cycles of the oscillation, so that its ripple averages out.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    mask = window_mask(time, start, stop)
    if mask.sum() < 2:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s holds fewer than two samples")
    inner_time, inner = time[mask], values[mask]

    # Close the window at its exact ends
    inner_time = np.concatenate([[start], inner_time, [stop]])
    inner = np.concatenate([[np.interp(start, time, values)], inner, [np.interp(stop, time, values)]])
    return float(np.trapezoid(inner, inner_time) / (stop - start))


def settled_shifts(shifts, deviations, segments, groups, calibration=None):
    """Return the frequency shift of each segment with its slow node back at its DC level.

    Each window w of a held perturbation gives a frequency shift and the
    deviation x of a slow node from the level that it takes at DC (the
    common mode of the varactor gates, which their coupling capacitors
    hold away from it for tens of nanoseconds). The shifts follow

        shift_w = c_s + S_g x_w

    with one settled shift c_s for each segment s and one slope S_g for
    each group g of segments that move the slow node in the same way. The
    slopes are fitted on the segments named in ``calibration`` (every
    segment when it is None), which should be long enough to settle and
    move the slow node a good deal. Every other segment then takes c_s as
    the mean of shift_w - S_g x_w over its windows. Return the settled
    shifts and their standard errors as dictionaries keyed by segment, the
    slopes by group and the rms residual of the fit (Hz). Raise ValueError
    when the fit is underdetermined or an input is not finite.
    """
    shifts = np.asarray(shifts, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    segments = list(segments)
    groups = list(groups)
    if not (len(shifts) == len(deviations) == len(segments) == len(groups)) or not len(shifts):
        raise ValueError("shifts, deviations, segments and groups must be equal, non-empty lists")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(deviations))):
        raise ValueError("a shift or a deviation is not finite")
    for segment in set(segments):
        if len({group for name, group in zip(segments, groups) if name == segment}) != 1:
            raise ValueError(f"segment {segment!r} lies in more than one group")
    fitted = np.array([calibration is None or segment in calibration for segment in segments])
    kinds = list(dict.fromkeys(groups))
    missing = set(kinds) - {group for group, chosen in zip(groups, fitted) if chosen}
    if missing:
        raise ValueError(f"no calibration segment in group {sorted(missing)[0]!r}")

    # Fit one column per calibration segment and one slope per group
    names = list(dict.fromkeys(segment for segment, chosen in zip(segments, fitted) if chosen))
    rows = np.nonzero(fitted)[0]
    design = np.zeros((len(rows), len(names) + len(kinds)))
    for line, row in enumerate(rows):
        design[line, names.index(segments[row])] = 1.0
        design[line, len(names) + kinds.index(groups[row])] = deviations[row]
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the windows do not determine every segment and slope; hold some segments longer")
    solution, _, _, _ = np.linalg.lstsq(design, shifts[rows], rcond=None)
    residual = shifts[rows] - design @ solution
    freedom = len(rows) - design.shape[1]
    if freedom < 1:
        raise ValueError("no window is left to estimate the error of the fit")
    variance = residual @ residual / freedom
    covariance = np.linalg.inv(design.T @ design) * variance
    settled = {name: float(solution[index]) for index, name in enumerate(names)}
    errors = {name: float(np.sqrt(covariance[index, index])) for index, name in enumerate(names)}
    slopes = {kind: float(solution[len(names) + index]) for index, kind in enumerate(kinds)}
    slope_errors = {kind: float(np.sqrt(covariance[len(names) + index, len(names) + index]))
                    for index, kind in enumerate(kinds)}

    # Take the rest back to the slow node's DC level with the fitted slopes
    for name in dict.fromkeys(segment for segment, chosen in zip(segments, fitted) if not chosen):
        chosen = [row for row, segment in enumerate(segments) if segment == name]
        kind = groups[chosen[0]]
        corrected = shifts[chosen] - slopes[kind] * deviations[chosen]
        spread = corrected.var(ddof=1) if len(chosen) > 1 else 0.0
        settled[name] = float(corrected.mean())
        errors[name] = float(np.sqrt(max(spread, variance) / len(chosen)
                                     + (deviations[chosen].mean() * slope_errors[kind]) ** 2))
    return settled, errors, slopes, float(np.sqrt(variance))


def static_mean(sensitivity, q_max):
    """Return the mean of Gamma for a current source from its static sensitivity.

    A DC current I at the source shifts the angular frequency by
    c_0 I / (2 q_max), the first term of equation (1.6) of "Design of Low
    Phase Noise Quadrature VCO and High Gain Down Conversion Mixer",
    section 1.2, for a constant current and with the mean written c_0 / 2
    as in :func:`isf_coefficients`. The mean is then q_max 2 pi df / I,
    with ``sensitivity`` = df / I in Hz/A.
    """
    if not q_max > 0:
        raise ValueError("q_max must be positive")
    return float(2 * np.pi * sensitivity * q_max)


def isf_coefficients(phase_shifts, charge, q_max, harmonics=None):
    """Return the sensitivity function sampled by charge injection.

    ``phase_shifts`` holds N lasting phase shifts (radians) for a charge
    ``charge`` (coulomb) injected at phases x_j = 2 pi j / N of one period,
    positive when it flows into the first node of the source's pair.
    Following equation (1.2) of "Design of Low Phase Noise Quadrature VCO
    and High Gain Down Conversion Mixer", section 1.2, each sample is
    Gamma(x_j) = dphi_j q_max / dq. ``q_max`` is the maximum charge swing
    at the node, the node capacitance times the peak (not peak-to-peak)
    voltage across it. Its value cancels in :func:`sideband_power`, so it
    changes the printed Gamma but never L. The charge must be small against
    q_max for the response to be linear.

    The coefficients follow Gamma(x) = c_0 / 2 + sum c_n cos(n x + theta_n),
    the form under which equations (1.12) to (1.14) of that section agree.
    ``harmonics`` (M) defaults to the highest one below N / 2, and no more
    can be resolved from N samples.
    """
    phase_shifts = np.asarray(phase_shifts, dtype=float)
    count = len(phase_shifts)
    highest = (count - 1) // 2
    if harmonics is None:
        harmonics = highest
    if count < 3 or harmonics > highest or harmonics < 0:
        raise ValueError(f"{count} samples resolve harmonics up to {highest}, {harmonics} were asked for")
    if not charge > 0 or not q_max > 0:
        raise ValueError("charge and q_max must be positive")
    if not np.all(np.isfinite(phase_shifts)):
        raise ValueError("phase shifts hold a value that is not finite")

    gamma = phase_shifts * q_max / charge
    spectrum = np.fft.rfft(gamma)[: harmonics + 1] / count
    c = 2 * np.abs(spectrum)
    theta = np.angle(spectrum)

    # Keep the sign of the DC term, which (1.18) defines as a plain mean
    c[0] = 2 * spectrum[0].real
    theta[0] = 0.0
    return Isf(c, theta, gamma, float(q_max))


def sideband_power(source, offset_hz):
    """Return one source's sideband power relative to the carrier, per Hz (linear).

    This is equation (1.12) of "Design of Low Phase Noise Quadrature VCO and
    High Gain Down Conversion Mixer", section 1.2:

        L = (c_0^2 + 2 sum c_n^2) i_n^2 / (8 q_max^2 dw^2)

    with i_n^2 the one-sided white density in A^2/Hz and dw = 2 pi f in
    rad/s. The factor 2 on the harmonics counts the noise at both
    n w_0 + dw and n w_0 - dw. With Parseval's relation (1.13) it equals
    (1.14), Gamma_rms^2 i_n^2 / (2 q_max^2 dw^2). The thesis prints c_0 as
    the mean of Gamma in (1.5) and (1.18), but (1.13) and (1.14) hold only
    when the mean is c_0 / 2, and that is the form used here. Flicker noise
    enters through the c_0 term alone, as in (1.15) and (1.16), by raising
    the density near DC to i_n^2 (1 + f_corner / f). The result is an
    estimate, because the densities are stationary ones from .noise at the
    bias point and the noise modulating function of (1.19) and (1.20) is
    left out.
    """
    if not offset_hz > 0:
        raise ValueError("offset must be positive")
    if not source.density >= 0:
        raise ValueError(f"{source.name}: noise density must not be negative")
    isf = source.isf
    omega = 2 * np.pi * offset_hz
    dc = isf.c[0] ** 2 * (1.0 + source.flicker_corner_hz / offset_hz)
    harmonics = 2 * np.sum(isf.c[1:] ** 2)
    return float((dc + harmonics) * source.density / (8 * isf.q_max**2 * omega**2))


def line_sideband_power(source, offset_hz):
    """Return a low-frequency source's sideband power relative to the carrier, per Hz.

    A slow source x with static sensitivity K = df/dx modulates the phase
    by 2 pi K x / (j 2 pi f), so L(f) = K^2 S_x(f) / (2 f^2). This is the
    c_0 term of :func:`sideband_power` with c_0 = 2 q_max 2 pi K.
    """
    if not offset_hz > 0:
        raise ValueError("offset must be positive")
    if not source.density >= 0:
        raise ValueError(f"{source.name}: noise density must not be negative")
    if not np.isfinite(source.sensitivity):
        raise ValueError(f"{source.name}: sensitivity is not finite")
    return float(source.sensitivity**2 * source.density / (2 * offset_hz**2))


def source_power(source, offset_hz):
    """Return the sideband power of either kind of source."""
    if isinstance(source, LineSource):
        return line_sideband_power(source, offset_hz)
    return sideband_power(source, offset_hz)


def phase_noise_dbc(sources, offset_hz):
    """Return the phase noise estimate L(offset) in dBc/Hz, summed over sources."""
    sources = list(sources)
    if not sources:
        raise ValueError("no noise source given")
    total = sum(source_power(source, offset_hz) for source in sources)
    if not total > 0:
        raise ValueError("total sideband power is zero")
    return float(10 * np.log10(total))


def estimate_from_manifest(path, log=print):
    """Return the phase noise estimate and offset described by a TOML manifest.

    The manifest holds ``offset_hz``, ``reference`` (the unperturbed
    wrdata file), ``signal`` (the two vectors of the differential signal)
    and ``window_ns`` (start and stop of the measuring window). Each
    ``[[source]]`` table holds ``name``, ``density`` (A^2/Hz), ``charge``
    and ``q_max`` (coulomb), ``runs`` (the N perturbed files in order of
    injection phase) and optionally ``flicker_corner_hz``. Paths are taken
    relative to the manifest.
    """
    with open(path, "rb") as handle:
        manifest = tomllib.load(handle)
    folder = os.path.dirname(os.path.abspath(path))

    def load(name):
        return read_wrdata(os.path.join(folder, name), min_points=3)

    try:
        offset = float(manifest["offset_hz"])
        positive, negative = manifest["signal"]
        start, stop = (value * 1e-9 for value in manifest["window_ns"])
        entries = manifest["source"]
    except (KeyError, ValueError, TypeError) as error:
        raise WaveformError(f"{path}: manifest lacks or garbles {error}") from error

    # Read the unperturbed run
    reference = load(manifest["reference"])
    reference_signal = reference.differential(positive, negative)

    # Build each source from its injections
    sources = []
    for entry in entries:
        name = entry["name"]
        shifts = []
        for run in entry["runs"]:
            perturbed = load(run)
            shifts.append(
                phase_shift(
                    reference.time,
                    reference_signal,
                    perturbed.time,
                    perturbed.differential(positive, negative),
                    start,
                    stop,
                )
            )
        isf = isf_coefficients(shifts, float(entry["charge"]), float(entry["q_max"]))
        source = NoiseSource(name, float(entry["density"]), isf, float(entry.get("flicker_corner_hz", 0.0)))
        sources.append(source)
        log(
            f"pnoise estimate: {name}, {len(shifts)} phases, Gamma_rms {isf.rms:.4f},"
            f" Gamma mean {isf.mean:.4f}, {10 * np.log10(sideband_power(source, offset)):.2f} dBc/Hz"
        )

    return phase_noise_dbc(sources, offset), offset


def figure_name(offset_hz):
    """Return the figure name for an offset, such as pn_1mhz_dbc."""
    for scale, unit in ((1e6, "mhz"), (1e3, "khz"), (1.0, "hz")):
        if offset_hz >= scale:
            return f"pn_{offset_hz / scale:g}{unit}_dbc".replace(".", "p")
    raise ValueError("offset must be positive")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.phase_noise",
        description="Print the phase noise estimate of a set of charge-injection runs.",
    )
    parser.add_argument("manifest", help="TOML manifest, relative to $SIGNOFF_DIR when that is set")
    options = parser.parse_args(argv)

    try:
        path = resolve_path(options.manifest)
        print(f"pnoise: reading {path}")
        level, offset = estimate_from_manifest(path)
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        print(f"pnoise: error: {error}", file=sys.stderr)
        return 1

    print(
        f"pnoise: estimate at {offset:g} Hz offset from the impulse sensitivity function"
        " and stationary .noise densities"
    )
    print(f"{figure_name(offset)} = {level:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
