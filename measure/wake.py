"""Wake-up time and function of the macro."""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from .device_voltage import cell_devices, device_voltages, parse_pairs
from .quadrature import measure_quadrature
from .waveform import WaveformError, crossings, read_wrdata, resolve_path

REFERENCE_DELAY = 600e-9
REFERENCE_CYCLES = 10
FREQUENCY_TOLERANCE = 0.005


class RecordTooShort(WaveformError):
    """A record that ends before a measurement can be made."""


@dataclass
class WakeResult:
    """Wake-up of one EN rise."""

    wake_ns: float
    ready_ns: float
    settle_ns: float
    enable_s: float
    reference_hz: float


@dataclass
class FunctionResult:
    """Function figure of a wake run with two wake-ups."""

    figure: int
    reason: str
    details: dict = field(default_factory=dict)


def logic_level(signal, name):
    """Return the 50% level of a logic signal from its full swing."""
    signal = np.asarray(signal, dtype=float)
    low, high = float(signal.min()), float(signal.max())
    if not high > low:
        raise WaveformError(f"{name} never changes (stays at {low:.4g} V)")
    return 0.5 * (low + high)


def first_edge(time, signal, level, edge, after, before=np.inf):
    """Return the first crossing of ``level`` in (after, before), or None."""
    found = crossings(time, signal, level, edge)
    found = found[(found > after) & (found < before)]
    return float(found[0]) if len(found) else None


def value_at(time, signal, moment):
    """Return ``signal`` interpolated at ``moment``."""
    return float(np.interp(moment, time, signal))


def cycle_frequencies(time, signal):
    """Return the start, end and frequency of every cycle of ``signal``.

    A cycle runs between successive rising zero crossings.
    """
    rising = crossings(time, signal, 0.0, "rising", "cubic")
    return rising[:-1], rising[1:], 1.0 / np.diff(rising)


def reference_frequency(time, signal, moment, cycles=REFERENCE_CYCLES):
    """Return the mean cycle frequency over ``cycles`` cycles centred at ``moment``.

    Also return the start and end of that window. Raise WaveformError when
    the record ends before the window does or the signal has too few
    crossings around ``moment``.
    """
    if moment > time[-1]:
        raise RecordTooShort(
            f"waveform ends at {time[-1] * 1e9:.2f} ns, before the reference point at {moment * 1e9:.2f} ns"
        )
    rising = crossings(time, signal, 0.0, "rising", "cubic")
    if len(rising) < cycles + 1:
        raise WaveformError(f"{len(rising)} rising crossings in the record, the reference needs {cycles + 1}")
    nearest = int(np.argmin(np.abs(rising - moment)))
    first = nearest - cycles // 2
    last = first + cycles
    if first < 0:
        raise WaveformError(f"too few cycles before the reference point at {moment * 1e9:.2f} ns")
    if last >= len(rising):
        if rising[-1] > moment:
            raise RecordTooShort(
                f"waveform ends at {time[-1] * 1e9:.2f} ns, before {cycles} cycles around {moment * 1e9:.2f} ns"
            )
        raise WaveformError(f"no oscillation around the reference point at {moment * 1e9:.2f} ns")
    start, stop = rising[first], rising[last]
    if abs(0.5 * (start + stop) - moment) > 0.5 * (stop - start):
        raise WaveformError(f"no oscillation around the reference point at {moment * 1e9:.2f} ns")
    return cycles / (stop - start), start, stop


def settling_moment(time, signal, reference_hz, after, until, tolerance=FREQUENCY_TOLERANCE):
    """Return the first moment after which the cycle frequency stays within ``tolerance``.

    The cycles considered start after ``after`` and end by ``until``. The
    moment is the end of the last cycle whose frequency is outside the
    band around ``reference_hz``, or the start of the first cycle when
    none is. Raise WaveformError when no cycle falls in the span.
    """
    starts, ends, frequency = cycle_frequencies(time, signal)
    inside = (starts > after) & (ends <= until)
    if not inside.any():
        raise WaveformError(
            f"no full cycle between {after * 1e9:.2f} and {until * 1e9:.2f} ns"
        )
    starts, ends, frequency = starts[inside], ends[inside], frequency[inside]
    outside = np.abs(frequency / reference_hz - 1.0) > tolerance
    if outside.any():
        return float(ends[np.nonzero(outside)[0][-1]])
    return float(starts[0])


def wake_edges(time, enable, ready, after):
    """Return the first EN rise after ``after``, the end of that high phase and the READY rise in it."""
    enable = np.asarray(enable, dtype=float)
    ready = np.asarray(ready, dtype=float)
    level = logic_level(enable, "EN")
    enable_rise = first_edge(time, enable, level, "rising", after)
    if enable_rise is None:
        raise WaveformError("EN never rises" if after == -np.inf else f"EN does not rise after {after * 1e9:.2f} ns")
    enable_fall = first_edge(time, enable, level, "falling", enable_rise)
    high_until = time[-1] if enable_fall is None else enable_fall
    ready_rise = first_edge(time, ready, level, "rising", enable_rise, high_until)
    if ready_rise is None:
        raise WaveformError(f"READY never rises after EN at {enable_rise * 1e9:.2f} ns")
    return enable_rise, high_until, ready_rise


def wake_time(
    time,
    enable,
    ready,
    positive,
    negative,
    after=-np.inf,
    reference_delay=REFERENCE_DELAY,
    reference_cycles=REFERENCE_CYCLES,
    tolerance=FREQUENCY_TOLERANCE,
):
    """Return the wake-up time of the first EN rise after ``after``.

    wake_ns is the later of two times, both counted from EN rising through
    50% of its swing: READY rising through the same level (READY and EN
    share the digital supply), and the first moment after which the cycle
    frequency of ``positive - negative`` stays within ``tolerance`` of its
    value ``reference_delay`` after EN. That value is the mean over
    ``reference_cycles`` cycles centred there, and the frequency is checked
    over the cycles up to the end of that window. Raise WaveformError when
    EN or READY never rise, or the waveform ends too early.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    enable_rise, high_until, ready_rise = wake_edges(time, enable, ready, after)

    # Take the reference frequency
    moment = enable_rise + reference_delay
    reference_hz, _, window_end = reference_frequency(time, signal, moment, reference_cycles)
    if window_end > high_until:
        raise WaveformError(
            f"EN falls at {high_until * 1e9:.2f} ns, inside the reference window ending at {window_end * 1e9:.2f} ns"
        )

    # Find where the frequency settles
    settle = settling_moment(time, signal, reference_hz, enable_rise, window_end, tolerance)
    ready_ns = (ready_rise - enable_rise) * 1e9
    settle_ns = (settle - enable_rise) * 1e9
    return WakeResult(max(ready_ns, settle_ns), ready_ns, settle_ns, enable_rise, reference_hz)


def rewake_time(time, enable, ready, positive, negative, reference_hz, after, tolerance=FREQUENCY_TOLERANCE):
    """Return the wake-up time of the first EN rise after ``after``, against a known frequency.

    This is the second wake-up of a wake run, which has no 600 ns point of
    its own. wake_ns is the later of EN to READY and EN to the first moment
    after which the cycle frequency stays within ``tolerance`` of
    ``reference_hz`` (the first wake-up's value) until EN falls or the
    record ends. Raise WaveformError when EN or READY never rise or no
    cycle follows READY.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    enable_rise, high_until, ready_rise = wake_edges(time, enable, ready, after)
    _, ends, _ = cycle_frequencies(time, signal)
    if not np.any((ends > ready_rise) & (ends <= high_until)):
        raise RecordTooShort(f"no full cycle after READY rises at {ready_rise * 1e9:.2f} ns")

    # Find where the frequency settles
    settle = settling_moment(time, signal, reference_hz, enable_rise, high_until, tolerance)
    ready_ns = (ready_rise - enable_rise) * 1e9
    settle_ns = (settle - enable_rise) * 1e9
    return WakeResult(max(ready_ns, settle_ns), ready_ns, settle_ns, enable_rise, reference_hz)


def lo_arrays(enable, ready, ip, in_, qp, qn, frequency_pair):
    """Return EN, READY, the four mixer-gate signals and the signal whose cycles set the frequency."""
    enable = np.asarray(enable, dtype=float)
    ready = np.asarray(ready, dtype=float)
    phases = [np.asarray(signal, dtype=float) for signal in (ip, in_, qp, qn)]
    if frequency_pair is None:
        signal = phases[0] - phases[1]
    else:
        signal = np.asarray(frequency_pair[0], dtype=float) - np.asarray(frequency_pair[1], dtype=float)
    return enable, ready, phases, signal


def lo_fault(quadrature, min_swing, frequency_range, lead_range, when=""):
    """Return why a quadrature window is not a valid LO, or None when it is."""
    if quadrature.swing_vpp < min_swing:
        return f"{quadrature.worst_phase} swings {quadrature.swing_vpp:.3f} V{when}, below {min_swing:g} V"
    low, high = frequency_range
    if not low <= quadrature.frequency_hz <= high:
        return f"frequency {quadrature.frequency_hz / 1e9:.4f} GHz{when} is outside {low / 1e9:g} to {high / 1e9:g} GHz"
    low, high = lead_range
    if not low <= quadrature.lead_deg <= high:
        return f"I leads Q by {quadrature.lead_deg:.2f} deg{when}, outside {low:g} to {high:g} deg"
    return None


def function_figure(
    time,
    enable,
    ready,
    ip,
    in_,
    qp,
    qn,
    frequency_pair=None,
    min_swing=1.0,
    frequency_range=(2.3e9, 2.6e9),
    lead_range=(60.0, 120.0),
    ready_fall_limit=2e-9,
    reference_delay=REFERENCE_DELAY,
    reference_cycles=REFERENCE_CYCLES,
    tolerance=FREQUENCY_TOLERANCE,
):
    """Return the function figure (1 or 0) of a wake run, with the reason.

    The run holds two wake-ups: EN high, low for a while, then high again.
    The figure is 1 when READY rises after EN; ``reference_delay`` after EN
    the four mixer-gate signals each swing at least ``min_swing`` peak to
    peak, the frequency is within ``frequency_range`` and I leads Q by an
    angle within ``lead_range``; READY falls within ``ready_fall_limit`` of
    EN falling and not before; and on the second wake-up READY rises only
    once the cycle frequency stays within ``tolerance`` of the first
    wake's reference value. ``frequency_pair`` gives the two signals whose
    difference sets the cycle frequency (the I mixer gates by default).
    Raise WaveformError when the stimulus is not a two-wake run or the
    record is too short to judge it.
    """
    time = np.asarray(time, dtype=float)
    enable, ready, phases, signal = lo_arrays(enable, ready, ip, in_, qp, qn, frequency_pair)
    details = {}

    # Find the EN edges of the two wake-ups
    level = logic_level(enable, "EN")
    first_rise = first_edge(time, enable, level, "rising", -np.inf)
    if first_rise is None:
        raise WaveformError("EN never rises")
    first_fall = first_edge(time, enable, level, "falling", first_rise)
    if first_fall is None:
        raise WaveformError("EN never falls after its first rise")
    second_rise = first_edge(time, enable, level, "rising", first_fall)
    if second_rise is None:
        raise WaveformError("EN does not rise a second time")
    second_fall = first_edge(time, enable, level, "falling", second_rise)
    second_end = time[-1] if second_fall is None else second_fall
    moment = first_rise + reference_delay
    if moment > first_fall:
        raise WaveformError(
            f"EN falls at {first_fall * 1e9:.2f} ns, before the reference point at {moment * 1e9:.2f} ns"
        )
    details["enable_ns"] = (first_rise * 1e9, first_fall * 1e9, second_rise * 1e9)

    # Check READY on the first wake-up
    if value_at(time, ready, first_rise) >= level:
        return FunctionResult(0, "READY is already high when EN rises", details)
    first_ready = first_edge(time, ready, level, "rising", first_rise, first_fall)
    if first_ready is None:
        return FunctionResult(0, "READY does not rise after EN", details)
    details["ready_ns"] = (first_ready - first_rise) * 1e9

    # Take the reference frequency
    try:
        reference_hz, start, stop = reference_frequency(time, signal, moment, reference_cycles)
    except RecordTooShort:
        raise
    except WaveformError as error:
        return FunctionResult(0, f"no steady oscillation {reference_delay * 1e9:.0f} ns after EN ({error})", details)
    if stop > first_fall:
        raise WaveformError(
            f"EN falls at {first_fall * 1e9:.2f} ns, inside the reference window ending at {stop * 1e9:.2f} ns"
        )
    details["reference_hz"] = reference_hz

    # Check the LO at the reference point
    try:
        quadrature = measure_quadrature(time, *phases, start, stop, min_cycles=reference_cycles // 2)
    except WaveformError as error:
        return FunctionResult(0, f"no quadrature {reference_delay * 1e9:.0f} ns after EN ({error})", details)
    details.update(
        lead_deg=quadrature.lead_deg, frequency_hz=quadrature.frequency_hz, swings=quadrature.swings
    )
    fault = lo_fault(quadrature, min_swing, frequency_range, lead_range)
    if fault:
        return FunctionResult(0, fault, details)

    # Check that READY falls with EN
    ready_fall = first_edge(time, ready, level, "falling", first_ready, second_rise)
    if ready_fall is None:
        return FunctionResult(0, "READY does not fall in power-down", details)
    if ready_fall < first_fall:
        return FunctionResult(0, "READY falls while EN is still high", details)
    details["ready_fall_ns"] = (ready_fall - first_fall) * 1e9
    if ready_fall - first_fall > ready_fall_limit:
        return FunctionResult(
            0,
            f"READY falls {details['ready_fall_ns']:.3f} ns after EN, over {ready_fall_limit * 1e9:g} ns",
            details,
        )

    # Check READY on the second wake-up
    if value_at(time, ready, second_rise) >= level:
        return FunctionResult(0, "READY is still high when EN rises again", details)
    second_ready = first_edge(time, ready, level, "rising", second_rise, second_end)
    if second_ready is None:
        return FunctionResult(0, "READY does not rise on the second wake-up", details)
    details["second_ready_ns"] = (second_ready - second_rise) * 1e9
    if second_end - second_ready < reference_cycles / reference_hz:
        raise RecordTooShort(
            f"record holds less than {reference_cycles} cycles after READY rises again at {second_ready * 1e9:.2f} ns"
        )

    # Require the oscillation to last, since a stopped one leaves no cycle outside the band
    _, ends, _ = cycle_frequencies(time, signal)
    ends = ends[(ends > second_rise) & (ends <= second_end)]
    if not len(ends) or second_end - ends[-1] > 2 / reference_hz:
        return FunctionResult(0, "oscillation stops on the second wake-up", details)
    try:
        settle = settling_moment(time, signal, reference_hz, second_rise, second_end, tolerance)
    except WaveformError as error:
        return FunctionResult(0, f"no oscillation on the second wake-up ({error})", details)
    details["second_settle_ns"] = (settle - second_rise) * 1e9
    if settle > second_ready:
        return FunctionResult(
            0,
            f"READY rises {details['second_ready_ns']:.2f} ns after EN on the second wake-up,"
            f" before the frequency settles at {details['second_settle_ns']:.2f} ns",
            details,
        )
    return FunctionResult(1, "all conditions hold", details)


def ready_with_lo(
    time,
    enable,
    ready,
    ip,
    in_,
    qp,
    qn,
    frequency_pair=None,
    min_swing=1.0,
    frequency_range=(2.3e9, 2.6e9),
    lead_range=(60.0, 120.0),
    reference_delay=REFERENCE_DELAY,
    reference_cycles=REFERENCE_CYCLES,
    tolerance=FREQUENCY_TOLERANCE,
):
    """Return 1 when READY rises once after EN with the LO valid from that moment, else 0.

    The run holds one wake-up. The LO is valid at READY when the cycle
    frequency has stayed within ``tolerance`` of its value
    ``reference_delay`` after EN since before READY rose, and over the
    ``reference_cycles`` cycles that follow READY the four mixer-gate
    signals each swing at least ``min_swing``, the frequency lies within
    ``frequency_range`` and I leads Q by an angle within ``lead_range``.
    READY must then stay high until EN falls or the record ends. A READY
    that never rises gives 0 as well. Raise WaveformError when EN never
    rises or the record ends before the reference window.
    """
    time = np.asarray(time, dtype=float)
    enable, ready, phases, signal = lo_arrays(enable, ready, ip, in_, qp, qn, frequency_pair)
    details = {}

    # Find EN and READY
    level = logic_level(enable, "EN")
    enable_rise = first_edge(time, enable, level, "rising", -np.inf)
    if enable_rise is None:
        raise WaveformError("EN never rises")
    enable_fall = first_edge(time, enable, level, "falling", enable_rise)
    high_until = time[-1] if enable_fall is None else enable_fall
    if value_at(time, ready, enable_rise) >= level:
        return FunctionResult(0, "READY is already high when EN rises", details)
    ready_rise = first_edge(time, ready, level, "rising", enable_rise, high_until)
    if ready_rise is None:
        return FunctionResult(0, "READY never rises", details)
    details["ready_ns"] = (ready_rise - enable_rise) * 1e9
    ready_fall = first_edge(time, ready, level, "falling", ready_rise, high_until)
    if ready_fall is not None:
        details["ready_fall_ns"] = (ready_fall - enable_rise) * 1e9
        return FunctionResult(0, f"READY falls again {details['ready_fall_ns']:.2f} ns after EN", details)

    # Take the reference frequency
    moment = enable_rise + reference_delay
    try:
        reference_hz, _, window_end = reference_frequency(time, signal, moment, reference_cycles)
    except RecordTooShort:
        raise
    except WaveformError as error:
        return FunctionResult(0, f"no steady oscillation {reference_delay * 1e9:.0f} ns after EN ({error})", details)
    if window_end > high_until:
        raise WaveformError(
            f"EN falls at {high_until * 1e9:.2f} ns, inside the reference window ending at {window_end * 1e9:.2f} ns"
        )
    details["reference_hz"] = reference_hz

    # Check that the frequency settled before READY
    settle = settling_moment(time, signal, reference_hz, enable_rise, window_end, tolerance)
    details["settle_ns"] = (settle - enable_rise) * 1e9
    if settle > ready_rise:
        return FunctionResult(
            0,
            f"READY rises {details['ready_ns']:.2f} ns after EN, before the frequency settles at"
            f" {details['settle_ns']:.2f} ns",
            details,
        )

    # Check the LO just after READY
    stop = ready_rise + (reference_cycles + 0.5) / reference_hz
    if stop > high_until:
        raise RecordTooShort(f"record holds less than {reference_cycles} cycles after READY at {ready_rise * 1e9:.2f} ns")
    try:
        quadrature = measure_quadrature(time, *phases, ready_rise, stop, min_cycles=reference_cycles // 2)
    except WaveformError as error:
        return FunctionResult(0, f"no quadrature LO when READY rises ({error})", details)
    details.update(lead_deg=quadrature.lead_deg, frequency_hz=quadrature.frequency_hz, swings=quadrature.swings)
    fault = lo_fault(quadrature, min_swing, frequency_range, lead_range, " at READY")
    if fault:
        return FunctionResult(0, fault, details)
    return FunctionResult(1, "READY rises with the LO valid", details)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.wake",
        description="Print wake_ns (the later of the two wake-ups) and function of a wake bench waveform,"
        " or with --single the wake-up and the LO at READY of a run with one wake-up.",
    )
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--en", default="v(en)")
    parser.add_argument("--ready", default="v(ready)")
    parser.add_argument("--ip", default="v(lo_ip)")
    parser.add_argument("--in", dest="in_", default="v(lo_in)")
    parser.add_argument("--qp", default="v(lo_qp)")
    parser.add_argument("--qn", default="v(lo_qn)")
    parser.add_argument("--freq-p", help="positive node for the cycle frequency (default --ip)")
    parser.add_argument("--freq-n", help="negative node for the cycle frequency (default --in)")
    parser.add_argument("--single", action="store_true", help="the run holds one wake-up: print wake_ns and lo_at_ready")
    parser.add_argument("--device-pairs", help="largest voltages between the core nets, written by the bench")
    parser.add_argument("--netlist", default="cells.spice", help="netlist that holds the core (with --device-pairs)")
    parser.add_argument("--cell", default="qvco_core", help="cell whose devices are checked (with --device-pairs)")
    options = parser.parse_args(argv)

    # Read the run
    try:
        path = resolve_path(options.file)
        print(f"wake: reading {path}")
        wave = read_wrdata(path)
        enable, ready = wave[options.en], wave[options.ready]
        phases = [wave[name] for name in (options.ip, options.in_, options.qp, options.qn)]
        pair = (wave[options.freq_p or options.ip], wave[options.freq_n or options.in_])
    except WaveformError as error:
        print(f"wake: error: {error}", file=sys.stderr)
        return 1

    # Measure the wake-ups
    status = 0
    try:
        print_wake_time(wave, enable, ready, pair, options.single)
    except WaveformError as error:
        print(f"wake: error: {error}", file=sys.stderr)
        status = 1

    # Judge the LO
    if options.single:
        name, judge = "lo_at_ready", ready_with_lo
    else:
        name, judge = "function", function_figure
    try:
        verdict = judge(wave.time, enable, ready, *phases, frequency_pair=pair)
        print(f"wake: {name} {'holds' if verdict.figure else 'fails'}, {verdict.reason}")
        print(f"{name} = {verdict.figure}")
    except WaveformError as error:
        print(f"wake: error: {error}", file=sys.stderr)
        status = 1

    # Find the largest terminal voltage of the core devices
    if options.device_pairs:
        try:
            worst = largest_device_voltage(options.device_pairs, options.netlist, options.cell)
            print(f"vdev_max_v = {worst:.4f}")
        except WaveformError as error:
            print(f"wake: error: {error}", file=sys.stderr)
            status = 1
    return status


def print_wake_time(wave, enable, ready, pair, single):
    """Print wake_ns: of the one wake-up, or the later of two, the second against the first one's frequency."""
    first = wake_time(wave.time, enable, ready, *pair)
    print(
        f"wake: {'' if single else 'first '}READY at {first.ready_ns:.2f} ns, frequency settled at"
        f" {first.settle_ns:.2f} ns, reference {first.reference_hz / 1e9:.5f} GHz"
    )
    if single:
        print(f"wake_ns = {first.wake_ns:.3f}")
        return
    level = logic_level(enable, "EN")
    fall = first_edge(wave.time, enable, level, "falling", first.enable_s)
    if fall is None:
        raise WaveformError("EN never falls, so the run holds no second wake-up")
    second = rewake_time(wave.time, enable, ready, *pair, first.reference_hz, fall)
    print(f"wake: second READY at {second.ready_ns:.2f} ns, frequency settled at {second.settle_ns:.2f} ns")
    print(f"wake_ns = {max(first.wake_ns, second.wake_ns):.3f}")


def largest_device_voltage(pairs_file, netlist_file, cell, shown=5):
    """Print the devices of ``cell`` with the largest terminal voltages and return the largest."""
    texts = []
    for name in (pairs_file, netlist_file):
        path = resolve_path(name)
        try:
            with open(path, encoding="utf-8") as handle:
                texts.append(handle.read())
        except (OSError, UnicodeDecodeError) as error:
            raise WaveformError(f"{path}: cannot read ({error})") from error
    pairs = parse_pairs(texts[0], source=pairs_file)
    devices = cell_devices(texts[1], cell)
    results = device_voltages(devices, pairs)
    print(f"wake: {len(devices)} devices of {cell}, largest terminal voltages over the run:")
    for result in results[:shown]:
        print(f"wake:   {result.describe()}")
    return results[0].volts


if __name__ == "__main__":
    sys.exit(main())
