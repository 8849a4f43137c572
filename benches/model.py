"""Verilog-A model fit and agreement."""

import math
import sys
from pathlib import Path

import numpy as np

from bench_setup import (
    ROOT,
    WINDOW,
    BenchError,
    environment,
    fail,
    held_run,
    macro_deck,
    run_ngspice,
    schedule_sources,
    side_by_side,
)

sys.path.insert(0, str(ROOT))
from measure.quadrature import frequency_hz, lead_degrees  # noqa: E402
from measure.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

MODEL = ROOT / "build" / "model" / "ticquad.osdi"
INDUCTANCE = 2e-9
MID_CODE = 4
MID_VTUNE = 0.9

# Loaded Q of the tank, the plan's estimate with varactor and bank losses, which sets
# the decay of the tank before the bias has settled
QUALITY = 6

# Block runs from the operating point, each code and VTUNE held from the start: code 0
# along VTUNE for the varactor curve, and code 7 at VTUNE 1.8 V for the bank step. Code 7
# does not oscillate at VTUNE 0 at ss_hot, where a kick rings down.
CURVE_VTUNE = (0.0, 0.6, 1.2, 1.8)
TOP_CODE = 7
STEP_VTUNE = 1.8

# The swing pulls the varactor gates off VVAR as it grows, and they return through their
# 3.0 k bias resistors, most slowly on the C-V knee (about 150 ns to 0.01% in 20 ns at ss_cold).
# Each point is timed at the end of a run long enough for its frequency to move less than
# 0.01% in 20 ns, and the run fails otherwise.
RUN_STOP = {"knee": 200e-9, "top": 200e-9, "bottom": 100e-9}

# The start-up run is the macro from EN with the wake bench's kick of sqrt(kT C) charge 45 ns
# after EN; at ss_hot the swing reaches half its settled value about 100 ns after EN
START_STOP = 130e-9
EN_AT = 0.5e-9
START_KICK = f"ikick_start xdut.ip xdut.in pulse(0 {{0.09f/10p}} {EN_AT + 45e-9:.6e} 1p 1p 9p 1)"

# Model curves: VTUNE steps held 4 ns, timed over the last 3 ns
CURVE_STEPS = [round(0.1 * step, 1) for step in range(19)]
CURVE_HOLD = 4e-9


def point_run(settings, code, vtune, stop, lo=False):
    """Return the settled frequency of a held point, and at mid-tune its lead and tank swing."""
    extra = ("v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)") if lo else ()
    wave, frequency, drift = held_run(settings, f"model_code{code}_vt{vtune:g}",
                                      f"ticquad model fit, code {code} at VTUNE {vtune:g} V", code, vtune, stop, extra)
    result = {"frequency": frequency, "drift": drift}
    if lo:
        last = wave.time >= stop - WINDOW
        result["lead"] = lead_degrees(wave.time, wave.differential("v(lo_ip)", "v(lo_in)"),
                                      wave.differential("v(lo_qp)", "v(lo_qn)"), stop - WINDOW, stop)
        _, peaks = envelope(wave.time[last], wave.differential("v(ip)", "v(in)")[last])
        result["swing"] = float(np.mean(peaks))
    return result


def start_run(settings):
    """Run the macro from EN at the mid-tune point and return its waveform."""
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(xdut.ip) v(xdut.in) v(xdut.vtail)",
        f"tran 5p {START_STOP:.6e} 0 5p",
        "wrdata model_start.txt v(xdut.ip) v(xdut.in) v(xdut.vtail)",
        'echo "BENCH done:1"',
    ]
    deck = macro_deck(settings, f"ticquad model fit, start-up at code {MID_CODE}, VTUNE {MID_VTUNE:g} V",
                      schedule_sources([(0.0, MID_CODE, MID_VTUNE)]), START_KICK, "\n".join(control))
    run_ngspice(deck, "model_start", settings["SIGNOFF_DIR"])
    return read_wrdata(Path(settings["SIGNOFF_DIR"]) / "model_start.txt", min_points=1000)


def capacitance(frequency):
    """Return the tank capacitance that resonates with the inductance at a frequency."""
    return 1 / (INDUCTANCE * (2 * math.pi * frequency) ** 2)


def fit_varactor(vtunes, caps):
    """Fit cap = fixed - varactor * tanh((vtune - mid) / width) by a count-limited grid search.

    For each mid and width the two linear terms come from least squares; the
    grid is refined five times around the best point.
    """
    vtunes, caps = np.asarray(vtunes), np.asarray(caps)
    mid_range, width_range = (0.0, 1.8), (0.1, 2.0)
    best = None
    for _ in range(5):
        for mid in np.linspace(*mid_range, 37):
            for width in np.linspace(*width_range, 39):
                basis = np.column_stack([np.ones_like(vtunes), -np.tanh((vtunes - mid) / width)])
                terms, *_ = np.linalg.lstsq(basis, caps, rcond=None)
                error = float(np.sum((basis @ terms - caps) ** 2))
                if best is None or error < best[0]:
                    best = (error, mid, width, terms)
        _, mid, width, _ = best
        mid_step = (mid_range[1] - mid_range[0]) / 36
        width_step = (width_range[1] - width_range[0]) / 38
        mid_range = (mid - 2 * mid_step, mid + 2 * mid_step)
        width_range = (max(0.02, width - 2 * width_step), width + 2 * width_step)
    error, mid, width, (fixed, varactor) = best
    return {"cap_fixed": fixed, "cap_varactor": varactor, "vtune_mid": mid, "vtune_width": width,
            "rms_error": math.sqrt(error / len(caps))}


def envelope(time, signal):
    """Return the time and height of each positive peak between a rising and a falling zero crossing."""
    rising = crossings(time, signal, 0.0, "rising")
    falling = crossings(time, signal, 0.0, "falling")
    peaks_t, peaks_v = [], []
    for start in rising:
        after = falling[falling > start]
        if not len(after):
            break
        mask = (time >= start) & (time <= after[0])
        if np.count_nonzero(mask) < 2:
            continue
        index = np.argmax(signal[mask])
        peaks_t.append(time[mask][index])
        peaks_v.append(signal[mask][index])
    return np.array(peaks_t), np.array(peaks_v)


def fit_start(wave, frequency, swing):
    """Fit the bias time, growth rate and rest swing to the start-up run, against the settled swing."""
    time = wave.time
    diff = wave.differential("v(xdut.ip)", "v(xdut.in)")
    peaks_t, peaks_v = envelope(time, diff)

    # Growth: the exponential part of the envelope, from 2% to 40% of the final swing
    above = np.nonzero(peaks_v > 0.4 * swing)[0]
    if not len(above):
        raise BenchError("start-up run: the swing never passes 40% of its final value")
    first = above[0]
    growing = first
    while growing > 0 and 0.02 * swing < peaks_v[growing - 1] < peaks_v[growing]:
        growing -= 1
    if first - growing < 4:
        raise BenchError(f"start-up run: {first - growing} growing cycles between 2% and 40% of the swing, 4 are needed")
    slope, _ = np.polyfit(peaks_t[growing:first], np.log(peaks_v[growing:first]), 1)

    # Half swing: interpolate the log envelope between the peaks around it
    reached = np.nonzero(peaks_v >= 0.5 * swing)[0]
    if not len(reached):
        raise BenchError("start-up run: the swing never reaches half its settled value")
    half = reached[0]
    if half == 0:
        raise BenchError("start-up run: the first peak is already above half the final swing")
    t0, t1 = peaks_t[half - 1], peaks_t[half]
    v0, v1 = np.log(peaks_v[half - 1]), np.log(peaks_v[half])
    half_time = t0 + (np.log(0.5 * swing) - v0) / (v1 - v0) * (t1 - t0)

    # Bias: time constant of VTAIL from EN to 63% of its final step
    vtail = wave["v(xdut.vtail)"]
    final = float(np.mean(vtail[time >= START_STOP - 10e-9]))
    begin = float(vtail[np.searchsorted(time, EN_AT)])
    target = begin + (1 - math.exp(-1)) * (final - begin)
    edge = "falling" if final < begin else "rising"
    passed = crossings(time, vtail, target, edge)
    if not len(passed):
        raise BenchError("start-up run: VTAIL never reaches 63% of its step")
    bias_time = float(passed[0]) - EN_AT

    fit = {"bias_time": bias_time, "growth_rate": float(slope), "swing": swing}
    fit["swing_rest"] = rest_swing(fit, frequency, half_time - EN_AT)
    return fit, half_time - EN_AT


def model_half_time(fit, frequency, rest, stop=START_STOP, step=10e-12):
    """Integrate the model's bias and amplitude equations, and return the time to half swing."""
    decay = 2 * math.pi * frequency / (2 * QUALITY)
    growth, swing, tau = fit["growth_rate"], fit["swing"], fit["bias_time"]

    def slope(share, amplitude):
        rate = (growth + decay) * share - decay
        return (1 - share) / tau, (rate - growth * amplitude ** 2 / swing ** 2) * amplitude + decay * rest

    share, amplitude, moment = 0.0, rest, 0.0
    for _ in range(int(stop / step)):
        k1 = slope(share, amplitude)
        k2 = slope(share + 0.5 * step * k1[0], amplitude + 0.5 * step * k1[1])
        k3 = slope(share + 0.5 * step * k2[0], amplitude + 0.5 * step * k2[1])
        k4 = slope(share + step * k3[0], amplitude + step * k3[1])
        share += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        amplitude += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        moment += step
        if amplitude >= 0.5 * swing:
            return moment
    return math.inf


def rest_swing(fit, frequency, half_time):
    """Return the rest swing that gives the model the measured time to half swing, by bisection."""
    low, high = -15.0, -1.0
    if model_half_time(fit, frequency, 10 ** high) > half_time:
        raise BenchError("start-up run: the model cannot start as early as the transistors")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if model_half_time(fit, frequency, 10 ** middle) > half_time:
            low = middle
        else:
            high = middle
    return 10 ** (0.5 * (low + high))


def model_card(parameters):
    """Return the .model line of the fitted Verilog-A model."""
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f".model ticquad_fit ticquad_model {values}"


def bank_sources(prefix, code, level):
    """Return three static bank pin sources for one code."""
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {level * ((code >> bit) & 1):g}" for bit in range(3))


def model_run(settings, parameters):
    """Run the model from EN at the mid-tune point, and return its waveform."""
    vdd, vddd = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDDD"])
    deck = f"""* ticquad model at mid-tune
vdda vdda 0 {vdd:g}
ven en_drive 0 pwl(0 0 {EN_AT:.6e} 0 {EN_AT + 0.15e-9:.6e} {vddd:g})
ren en_drive en 50
vtune vtune 0 {MID_VTUNE:g}
{bank_sources('bank', MID_CODE, vddd)}
nmodel vdda 0 en vtune bank0 bank1 bank2 lo_ip lo_in lo_qp lo_qn ticquad_fit
{model_card(parameters)}
.control
pre_osdi {MODEL}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {START_STOP:.6e} 0 5p uic
wrdata model_run.txt v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(nmodel#amplitude)
echo "BENCH done:1"
.endc
.end
"""
    run_ngspice(deck, "model_run", settings["SIGNOFF_DIR"])
    return read_wrdata(Path(settings["SIGNOFF_DIR"]) / "model_run.txt", min_points=1000)


def curve_run(settings, parameters):
    """Run the model at every bank code along VTUNE, and return frequency[code][step] in Hz."""
    vddd = float(settings["SIGNOFF_VDDD"])
    points = " ".join(f"{index * CURVE_HOLD:.6e} {vtune:g} {(index + 1) * CURVE_HOLD - 0.1e-9:.6e} {vtune:g}"
                      for index, vtune in enumerate(CURVE_STEPS))
    lines = [f"vdda vdda 0 {float(settings['SIGNOFF_VDD']):g}", f"ven en_drive 0 {vddd:g}", "ren en_drive en 50", f"vtune vtune 0 pwl({points})"]
    for code in range(8):
        lines.append(bank_sources(f"c{code}b", code, vddd))
        lines.append(f"nmodel{code} vdda 0 en vtune c{code}b0 c{code}b1 c{code}b2 "
                     f"ip{code} in{code} qp{code} qn{code} ticquad_fit")
    stop = len(CURVE_STEPS) * CURVE_HOLD
    vectors = " ".join(f"v(ip{code})-v(in{code})" for code in range(8))
    deck = f"""* ticquad model tuning curves
{chr(10).join(lines)}
{model_card(parameters)}
.control
pre_osdi {MODEL}
set num_threads=1
set wr_singlescale
tran 2p {stop:.6e} 0 5p uic
wrdata model_curves.txt {vectors}
echo "BENCH done:1"
.endc
.end
"""
    run_ngspice(deck, "model_curves", settings["SIGNOFF_DIR"])
    data = np.loadtxt(Path(settings["SIGNOFF_DIR"]) / "model_curves.txt")
    time = data[:, 0]
    curves = {}
    for code in range(8):
        curves[code] = [frequency_hz(time, data[:, code + 1], index * CURVE_HOLD + 1e-9, (index + 1) * CURVE_HOLD - 0.1e-9)
                        for index in range(len(CURVE_STEPS))]
    return curves


def main():
    try:
        settings = environment()
        if not MODEL.exists():
            raise BenchError(f"{MODEL} is missing; run make first")
        folder = Path(settings["SIGNOFF_DIR"])

        # Run the transistor points and the macro's wake-up, the three on the knee first
        held = [(MID_CODE, MID_VTUNE, "knee", True)]
        held += [(0, vtune, "bottom" if vtune == 0 else "top" if vtune == CURVE_VTUNE[-1] else "knee", False)
                 for vtune in CURVE_VTUNE]
        held += [(TOP_CODE, STEP_VTUNE, "top", False)]
        held.sort(key=lambda point: -RUN_STOP[point[2]])
        jobs = [lambda point=point: point_run(settings, point[0], point[1], RUN_STOP[point[2]], lo=point[3])
                for point in held]
        jobs.insert(3, lambda: start_run(settings))
        results = side_by_side(lambda job: job(), jobs)
        wave = results.pop(3)
        points = {(code, vtune): result for (code, vtune, _, _), result in zip(held, results)}
        truth = points.pop((MID_CODE, MID_VTUNE))

        # Fit
        varactor = fit_varactor(CURVE_VTUNE, [capacitance(points[(0, vtune)]["frequency"]) for vtune in CURVE_VTUNE])
        cap_step = (capacitance(points[(TOP_CODE, STEP_VTUNE)]["frequency"])
                    - capacitance(points[(0, STEP_VTUNE)]["frequency"])) / TOP_CODE
        start, half_time = fit_start(wave, truth["frequency"], truth["swing"])
        parameters = {"inductance": INDUCTANCE, "quality": QUALITY, "cap_step": cap_step, "lead": truth["lead"]}
        parameters.update({key: value for key, value in varactor.items() if key != "rms_error"})
        parameters.update(start)
        parameters["swing"] = truth["swing"]
        for name, value in parameters.items():
            print(f"model: {name} = {value:.6g}", flush=True)

        # Model runs
        run = model_run(settings, parameters)
        model_i = run.differential("v(lo_ip)", "v(lo_in)")
        model_frequency = frequency_hz(run.time, model_i, START_STOP - WINDOW, START_STOP)
        model_lead = lead_degrees(run.time, model_i, run.differential("v(lo_qp)", "v(lo_qn)"),
                                  START_STOP - WINDOW, START_STOP)
        amplitude = run["v(nmodel#amplitude)"]
        model_half = crossings(run.time, amplitude, 0.5 * truth["swing"], "rising")
        if not len(model_half):
            raise BenchError("model run: the amplitude never reaches half the swing")
        curves = curve_run(settings, parameters)
    except (BenchError, WaveformError) as error:
        return fail(error)

    # Curves for the datasheet
    with open(folder / "model_curves_mhz.txt", "w", encoding="ascii") as handle:
        handle.write(f"# ticquad model, corner {settings['SIGNOFF_CORNER']}: frequency in MHz, a row per code, "
                     f"VTUNE {CURVE_STEPS[0]:g} to {CURVE_STEPS[-1]:g} V\n")
        for name, value in parameters.items():
            handle.write(f"# {name} = {value:.8g}\n")
        handle.write("code " + " ".join(f"{vtune:g}" for vtune in CURVE_STEPS) + "\n")
        for code in range(8):
            handle.write(f"{code} " + " ".join(f"{value / 1e6:.3f}" for value in curves[code]) + "\n")

    # Compare the fitted points with the model's own curves
    for (code, vtune), point in points.items():
        modelled = curves[code][CURVE_STEPS.index(vtune)]
        print(f"model: code {code}, VTUNE {vtune:g} V: model {modelled / 1e6:.2f} MHz, "
              f"transistors {point['frequency'] / 1e6:.2f} MHz")

    mid = CURVE_STEPS.index(MID_VTUNE)
    gain = (curves[MID_CODE][mid + 1] - curves[MID_CODE][mid - 1]) / (CURVE_STEPS[mid + 1] - CURVE_STEPS[mid - 1])
    step = curves[MID_CODE - 1][mid] / curves[MID_CODE][mid] - 1
    drift = max([truth["drift"]] + [point["drift"] for point in points.values()])
    print(f"freq_error_pct = {abs(model_frequency / truth['frequency'] - 1) * 100:.4f}")
    print(f"freq_mhz = {model_frequency / 1e6:.3f}")
    print(f"transistor_freq_mhz = {truth['frequency'] / 1e6:.3f}")
    print(f"settle_drift_pct = {drift * 100:.4f}")
    print(f"gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"bank_step_pct = {step * 100:.3f}")
    print(f"bias_ns = {start['bias_time'] * 1e9:.3f}")
    print(f"growth_ns = {1e9 / start['growth_rate']:.3f}")
    print(f"half_swing_ns = {(model_half[0] - EN_AT) * 1e9:.3f}")
    print(f"transistor_half_swing_ns = {half_time * 1e9:.3f}")
    print(f"swing_mv = {truth['swing'] * 1e3:.1f}")
    print(f"lead_deg = {model_lead:.3f}")
    print(f"transistor_lead_deg = {truth['lead']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
