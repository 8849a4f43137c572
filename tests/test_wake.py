"""Wake-up time and function figure tests."""

import numpy as np
import pytest

from measure import wake
from measure.wake import RecordTooShort, function_figure, ready_with_lo, rewake_time, wake_time
from measure.waveform import WaveformError, write_wrdata

FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
VDDD = 1.8

# Chirp from 5% low with a 40 ns time constant, within 0.5% after 40 ns * ln 10
DEVIATION = -0.05
TAU = 40e-9
SETTLE = TAU * np.log(10)


def uneven_time(stop, seed=5, step=PERIOD / 20):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(1.1 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def logic(time, toggles, initial=0.0, edge=100e-12):
    """Return a logic signal that changes state at each toggle (its 50% point)."""
    points, values = [time[0]], [initial]
    state = initial
    for moment in toggles:
        points += [moment - edge / 2, moment + edge / 2]
        values += [state, VDDD - state]
        state = VDDD - state
    points.append(time[-1])
    values.append(state)
    return np.interp(time, points, values)


def chirp_phase(time, start, final_hz=FREQUENCY, deviation=DEVIATION):
    """Return the phase of an oscillation from ``start`` settling to ``final_hz``."""
    elapsed = np.clip(time - start, 0.0, None)
    return 2 * np.pi * final_hz * (elapsed + deviation * TAU * (1 - np.exp(-elapsed / TAU)))


def envelope(time, start, stop=np.inf):
    elapsed = np.clip(time - start, 0.0, None)
    return np.where(time < stop, 1 - np.exp(-elapsed / 3e-9), 0.0)


def squared(angle):
    return np.tanh(1.5 * np.cos(angle)) / np.tanh(1.5)


def lo_phases(time, phase, amplitude, swings=(1.6, 1.6, 1.6, 1.6), lead_deg=90.0):
    """Return the four mixer-gate signals, held low where ``amplitude`` is zero."""
    in_phase = squared(phase)
    lagging = squared(phase - np.radians(lead_deg))
    return [
        amplitude * (0.9 + 0.5 * swings[0] * in_phase),
        amplitude * (0.9 - 0.5 * swings[1] * in_phase),
        amplitude * (0.9 + 0.5 * swings[2] * lagging),
        amplitude * (0.9 - 0.5 * swings[3] * lagging),
    ]


# One wake-up: EN at 10 ns, oscillation from 15 ns, EN low at 700 ns


def single_wake(ready_at, stop=800e-9, phase_extra=None, enable_edge=100e-12, ready_initial=0.0):
    time = uneven_time(stop)
    enable = logic(time, [10e-9, 700e-9], edge=enable_edge)
    toggles = [10.2e-9] if ready_initial else []
    ready = logic(time, toggles + [10e-9 + ready_at, 700.3e-9], initial=ready_initial)
    phase = chirp_phase(time, 15e-9)
    if phase_extra is not None:
        phase = phase + phase_extra(time)
    signal = envelope(time, 15e-9, 701e-9) * np.sin(phase)
    return time, enable, ready, signal, np.zeros_like(signal)


def test_ready_later_than_settling():
    result = wake_time(*single_wake(150e-9, enable_edge=2e-9))
    assert result.ready_ns == pytest.approx(150.0, abs=0.01)
    assert result.settle_ns == pytest.approx(5.0 + SETTLE * 1e9, abs=0.3)
    assert result.wake_ns == pytest.approx(150.0, abs=0.01)
    assert result.reference_hz == pytest.approx(FREQUENCY, rel=1e-5)


def test_settling_later_than_ready():
    result = wake_time(*single_wake(60e-9))
    assert result.ready_ns == pytest.approx(60.0, abs=0.01)
    assert result.wake_ns == pytest.approx(5.0 + SETTLE * 1e9, abs=0.3)


def test_ready_rising_edge_is_used():
    # READY starts high and drops just after EN, so only its rising edge gives 150 ns
    result = wake_time(*single_wake(150e-9, ready_initial=VDDD))
    assert result.ready_ns == pytest.approx(150.0, abs=0.01)


def test_frequency_must_stay_settled():
    # Raise the frequency by 1% for 3 ns at 250 ns, after the chirp has settled
    def glitch(time):
        return 2 * np.pi * 0.01 * FREQUENCY * np.clip(time - 250e-9, 0.0, 3e-9)

    result = wake_time(*single_wake(150e-9, phase_extra=glitch))
    assert result.wake_ns == pytest.approx(243.0, abs=0.5)


def test_reference_taken_600_ns_after_enable():
    # Step the frequency by 0.8% at 410 ns, then by 2% after the reference window
    def steps(time):
        first = 0.008 * np.clip(time - 410e-9, 0.0, None)
        second = 0.02 * np.clip(time - 650e-9, 0.0, None)
        return 2 * np.pi * FREQUENCY * (first + second)

    result = wake_time(*single_wake(150e-9, phase_extra=steps))
    assert result.reference_hz == pytest.approx(FREQUENCY * 1.008, rel=1e-5)
    assert result.wake_ns == pytest.approx(400.0, abs=0.5)


def test_enable_never_rises():
    time, _, ready, signal, zero = single_wake(150e-9)
    with pytest.raises(WaveformError, match="EN never"):
        wake_time(time, np.zeros_like(time), ready, signal, zero)
    with pytest.raises(WaveformError, match="EN never"):
        wake_time(time, np.full_like(time, VDDD), ready, signal, zero)


def test_ready_never_rises():
    time, enable, _, signal, zero = single_wake(150e-9)
    with pytest.raises(WaveformError, match="READY never rises"):
        wake_time(time, enable, np.zeros_like(time), signal, zero)


def test_record_ending_before_600_ns_raises():
    with pytest.raises(RecordTooShort, match="ends"):
        wake_time(*single_wake(150e-9, stop=500e-9))
    with pytest.raises(RecordTooShort, match="ends"):
        wake_time(*single_wake(150e-9, stop=611e-9))


# Two wake-ups: EN at 10 ns, low from 700 to 800 ns, oscillation 5 ns after each EN

BASE = dict(
    ready=(160e-9, 700.5e-9, 950e-9),
    ready_initial=0.0,
    swings=(1.6, 1.6, 1.6, 1.6),
    final_hz=FREQUENCY,
    second_hz=FREQUENCY,
    lead_deg=90.0,
    second_stop=np.inf,
    stop=1150e-9,
)


def wake_run(**changes):
    setting = dict(BASE, **changes)
    time = uneven_time(setting["stop"], step=PERIOD / 40)
    enable = logic(time, [10e-9, 700e-9, 800e-9])
    ready = logic(time, [moment for moment in setting["ready"] if moment], initial=setting["ready_initial"])
    first = time < 750e-9
    phase = np.where(
        first,
        chirp_phase(time, 15e-9, setting["final_hz"]),
        chirp_phase(time, 805e-9, setting["second_hz"]),
    )
    amplitude = np.where(first, envelope(time, 15e-9, 701e-9), envelope(time, 805e-9, setting["second_stop"]))
    phases = lo_phases(time, phase, amplitude, setting["swings"], setting["lead_deg"])
    return time, enable, ready, *phases


FUNCTION_CASES = {
    "passes": ({}, 1, "all conditions"),
    "swing just enough": ({"swings": (1.6, 1.6, 1.6, 1.05)}, 1, "all conditions"),
    "lead 65 deg": ({"lead_deg": 65.0}, 1, "all conditions"),
    "ready falls after 1.5 ns": ({"ready": (160e-9, 701.5e-9, 950e-9)}, 1, "all conditions"),
    "ready never rises": ({"ready": ()}, 0, "READY does not rise after EN"),
    "ready high before enable": ({"ready": (700.5e-9, 950e-9), "ready_initial": VDDD}, 0, "already high"),
    "small swing on qn": ({"swings": (1.6, 1.6, 1.6, 0.95)}, 0, "qn swings 0.95"),
    "small swing on ip": ({"swings": (0.95, 1.6, 1.6, 1.6)}, 0, "ip swings 0.95"),
    "frequency high": ({"final_hz": 2.65e9, "second_hz": 2.65e9}, 0, "frequency 2.65"),
    "frequency low": ({"final_hz": 2.25e9, "second_hz": 2.25e9}, 0, "frequency 2.25"),
    "Q leads": ({"lead_deg": -90.0}, 0, "I leads Q by -90"),
    "lead 55 deg": ({"lead_deg": 55.0}, 0, "outside 60 to 120 deg"),
    "lead 125 deg": ({"lead_deg": 125.0}, 0, "outside 60 to 120 deg"),
    "ready falls after 2.5 ns": ({"ready": (160e-9, 702.5e-9, 950e-9)}, 0, "READY falls 2.5"),
    "ready falls early": ({"ready": (160e-9, 699e-9, 950e-9)}, 0, "while EN is still high"),
    "ready never falls": ({"ready": (160e-9,)}, 0, "does not fall"),
    "second ready early": ({"ready": (160e-9, 700.5e-9, 860e-9)}, 0, "before the frequency settles"),
    "second ready missing": ({"ready": (160e-9, 700.5e-9)}, 0, "second wake-up"),
    "second wake off frequency": ({"second_hz": FREQUENCY * 1.01}, 0, "before the frequency settles"),
    "oscillation stops": ({"second_stop": 1000e-9}, 0, "oscillation stops"),
}


@pytest.mark.parametrize("case", list(FUNCTION_CASES))
def test_function_figure(case):
    changes, figure, reason = FUNCTION_CASES[case]
    result = function_figure(*wake_run(**changes))
    assert (result.figure, case) == (figure, case), result.reason
    assert reason in result.reason


def test_function_details():
    result = function_figure(*wake_run())
    assert result.details["ready_ns"] == pytest.approx(150.0, abs=0.01)
    assert result.details["ready_fall_ns"] == pytest.approx(0.5, abs=0.01)
    assert result.details["second_settle_ns"] == pytest.approx(5.0 + SETTLE * 1e9, abs=0.3)
    assert result.details["lead_deg"] == pytest.approx(90.0, abs=0.2)


def test_function_raises_on_short_or_wrong_run():
    with pytest.raises(WaveformError, match="EN never falls"):
        function_figure(*wake_run(stop=500e-9))
    with pytest.raises(RecordTooShort):
        function_figure(*wake_run(stop=953e-9))
    time, enable, *rest = wake_run()
    with pytest.raises(WaveformError, match="before the reference point"):
        function_figure(time, logic(time, [10e-9, 500e-9, 800e-9]), *rest)
    with pytest.raises(WaveformError, match="second time"):
        function_figure(time, logic(time, [10e-9, 700e-9]), *rest)


NAMES = ["time", "v(en)", "v(ready)", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_command_prints_figures(tmp_path, capsys):
    write_wrdata(tmp_path / "wake.txt", NAMES, wake_run())
    assert wake.main([str(tmp_path / "wake.txt")]) == 0
    printed = figures(capsys.readouterr().out)
    assert sorted(printed) == ["function", "wake_ns"]
    assert float(printed["wake_ns"]) == pytest.approx(150.0, abs=0.01)
    assert printed["function"] == "1"


def second_wake(time, enable, ready, ip, in_, qp, qn):
    return rewake_time(time, enable, ready, ip, in_, FREQUENCY, 750e-9)


def test_second_wake_ready_later_than_settling():
    result = second_wake(*wake_run())
    assert result.ready_ns == pytest.approx(150.0, abs=0.01)
    assert result.settle_ns == pytest.approx(5.0 + SETTLE * 1e9, abs=0.3)
    assert result.wake_ns == pytest.approx(150.0, abs=0.01)


def test_second_wake_settling_later_than_ready():
    result = second_wake(*wake_run(ready=(160e-9, 700.5e-9, 860e-9)))
    assert result.ready_ns == pytest.approx(60.0, abs=0.01)
    assert result.wake_ns == pytest.approx(5.0 + SETTLE * 1e9, abs=0.3)


def test_second_wake_against_the_first_frequency():
    # A second wake-up 1% off the first one's frequency never settles within 0.5%
    result = second_wake(*wake_run(second_hz=FREQUENCY * 1.01))
    assert result.settle_ns > 330.0


def test_second_wake_raises_without_ready():
    with pytest.raises(WaveformError, match="READY never rises"):
        second_wake(*wake_run(ready=(160e-9, 700.5e-9)))


def test_command_takes_the_later_wake(tmp_path, capsys):
    write_wrdata(tmp_path / "wake.txt", NAMES, wake_run(ready=(160e-9, 700.5e-9, 1005e-9)))
    assert wake.main([str(tmp_path / "wake.txt")]) == 0
    printed = figures(capsys.readouterr().out)
    assert float(printed["wake_ns"]) == pytest.approx(205.0, abs=0.01)


def test_command_without_ready(tmp_path, capsys):
    write_wrdata(tmp_path / "wake.txt", NAMES, wake_run(ready=()))
    assert wake.main([str(tmp_path / "wake.txt")]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {"function": "0"}
    assert "READY never rises" in captured.err


def test_command_with_missing_column(tmp_path, capsys):
    write_wrdata(tmp_path / "wake.txt", NAMES, wake_run())
    assert wake.main([str(tmp_path / "wake.txt"), "--ready", "v(rdy)"]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "no vector" in captured.err


# One wake-up whose oscillation starts late: EN at 10 ns, oscillation from 150 ns

LATE = dict(ready=(350e-9,), start=150e-9, swings=(1.6, 1.6, 1.6, 1.6), lead_deg=90.0, stop=700e-9)


def late_run(**changes):
    setting = dict(LATE, **changes)
    time = uneven_time(setting["stop"], step=PERIOD / 40)
    enable = logic(time, [10e-9])
    ready = logic(time, list(setting["ready"]))
    if setting["start"] is None:
        amplitude = np.zeros_like(time)
        phase = 2 * np.pi * FREQUENCY * time
    else:
        amplitude = envelope(time, setting["start"])
        phase = chirp_phase(time, setting["start"])
    phases = lo_phases(time, phase, amplitude, setting["swings"], setting["lead_deg"])
    return time, enable, ready, *phases


LATE_CASES = {
    "ready after settling": ({}, 1, "valid"),
    "ready just after settling": ({"ready": (255e-9,)}, 1, "valid"),
    "ready before settling": ({"ready": (235e-9,)}, 0, "before the frequency settles"),
    "ready with no oscillation": ({"start": None}, 0, "no steady oscillation"),
    "ready never rises": ({"ready": ()}, 0, "READY never rises"),
    "ready falls again": ({"ready": (350e-9, 500e-9)}, 0, "READY falls again"),
    "small swing on qp": ({"swings": (1.6, 1.6, 0.9, 1.6)}, 0, "qp swings 0.9"),
    "Q leads": ({"lead_deg": -90.0}, 0, "I leads Q by -90"),
}


@pytest.mark.parametrize("case", list(LATE_CASES))
def test_ready_with_lo(case):
    changes, figure, reason = LATE_CASES[case]
    result = ready_with_lo(*late_run(**changes))
    assert (result.figure, case) == (figure, case), result.reason
    assert reason in result.reason


def test_ready_with_lo_details():
    result = ready_with_lo(*late_run())
    assert result.details["ready_ns"] == pytest.approx(340.0, abs=0.01)
    assert result.details["settle_ns"] == pytest.approx(140.0 + SETTLE * 1e9, abs=0.3)
    assert result.details["lead_deg"] == pytest.approx(90.0, abs=0.2)


def test_ready_with_lo_raises_on_short_or_wrong_run():
    with pytest.raises(RecordTooShort):
        ready_with_lo(*late_run(stop=612e-9))
    time, _, ready, *phases = late_run()
    with pytest.raises(WaveformError, match="EN never"):
        ready_with_lo(time, np.zeros_like(time), ready, *phases)


def test_command_single(tmp_path, capsys):
    write_wrdata(tmp_path / "late.txt", NAMES, late_run())
    assert wake.main([str(tmp_path / "late.txt"), "--single"]) == 0
    printed = figures(capsys.readouterr().out)
    assert sorted(printed) == ["lo_at_ready", "wake_ns"]
    assert float(printed["wake_ns"]) == pytest.approx(340.0, abs=0.01)
    assert printed["lo_at_ready"] == "1"


def test_command_single_ready_early(tmp_path, capsys):
    write_wrdata(tmp_path / "late.txt", NAMES, late_run(ready=(200e-9,)))
    assert wake.main([str(tmp_path / "late.txt"), "--single"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["lo_at_ready"] == "0"
    assert float(printed["wake_ns"]) == pytest.approx(140.0 + SETTLE * 1e9, abs=0.3)
