"""Waveform reader and crossing tests."""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from measure.waveform import WaveformError, crossings, parse_wrdata, read_wrdata, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"

GOOD = (
    " time            v(lo_ip)        v(lo_in)        \n"
    " 0.00000000e+00  9.00000000e-01  9.00000000e-01  \n"
    " 1.00000000e-11  1.20000000e+00  6.00000000e-01  \n"
    " 2.50000000e-11  1.40000000e+00  4.00000000e-01  \n"
)


def test_reads_ngspice_output(tmp_path):
    # Run the deck in the test folder
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(CASES / "wrdata_sources.sp", tmp_path)
    run = subprocess.run(
        [ngspice, "-b", "wrdata_sources.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 0, run.stdout + run.stderr

    # Check the vectors against the sources
    wave = read_wrdata(tmp_path / "sources.txt", min_points=100)
    assert wave.names == ["time", "v(step)", "v(wave)"]
    assert wave.time[0] == 0 and wave.time[-1] == pytest.approx(200e-9)
    step = crossings(wave.time, wave["step"], 0.9, "rising")
    assert step[0] == pytest.approx(50.5e-9, abs=1e-12)
    expected = 0.9 + 0.5 * np.sin(2 * np.pi * 100e6 * wave.time)
    assert np.abs(wave["v(wave)"] - expected).max() < 1e-6


def test_round_trip(tmp_path):
    time = np.cumsum(np.linspace(1e-12, 3e-12, 50))
    signal = np.sin(time * 1e11)
    write_wrdata(tmp_path / "round.txt", ["time", "v(a)"], [time, signal])
    wave = read_wrdata(tmp_path / "round.txt", min_points=50)
    assert np.allclose(wave.time, time, rtol=1e-11, atol=0)
    assert np.allclose(wave["a"], signal, rtol=1e-11, atol=1e-300)


def test_column_lookup():
    wave = parse_wrdata(GOOD)
    assert wave["lo_ip"][2] == pytest.approx(1.4)
    assert wave["V(LO_IN)"][1] == pytest.approx(0.6)
    assert np.allclose(wave.differential("lo_ip", "lo_in"), [0.0, 0.6, 1.0])
    with pytest.raises(WaveformError, match="no vector"):
        wave["lo_qp"]


GARBLED = {
    "header missing": GOOD.split("\n", 1)[1],
    "header without time": GOOD.replace("time", "tim"),
    "header names only time": " time\n 0.0\n 1.0\n",
    "cut in a row": GOOD[: GOOD.rindex("4.00000000e-01")] + "\n",
    "cut in a number": GOOD[:-8],
    "row too long": GOOD + " 3.0e-11  1.0  1.0  1.0\n",
    "blank line": GOOD.replace("\n 1.0", "\n\n 1.0"),
    "nan": GOOD.replace("1.20000000e+00", "nan"),
    "infinity": GOOD.replace("1.20000000e+00", "inf"),
    "text": GOOD.replace("1.20000000e+00", "1.2e+0x"),
    "time repeats": GOOD.replace("2.50000000e-11", "1.00000000e-11"),
    "time goes back": GOOD.replace("2.50000000e-11", "5.00000000e-12"),
    "two time scales": (
        " time            v(a)            time            v(b)\n"
        " 0.0 1.0 0.0 2.0\n 1.0 1.0 1.0 2.0\n"
    ),
    "empty": "",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_raises(tmp_path, case):
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_garbled_messages():
    with pytest.raises(WaveformError, match="line 3 holds 2 values"):
        parse_wrdata(GOOD.replace("  1.20000000e+00", "", 1))
    with pytest.raises(WaveformError, match="cut short"):
        parse_wrdata(GOOD[:-1])
    with pytest.raises(WaveformError, match="time does not increase at line 4"):
        parse_wrdata(GARBLED["time goes back"])
    with pytest.raises(WaveformError, match="wr_singlescale"):
        parse_wrdata(GARBLED["two time scales"])


def test_too_few_points():
    assert len(parse_wrdata(GOOD, min_points=3)) == 3
    with pytest.raises(WaveformError, match="at least 4"):
        parse_wrdata(GOOD, min_points=4)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_crossing_edges():
    # Sample a sine on an uneven grid
    rng = np.random.default_rng(7)
    frequency = 2.44e9
    time = np.cumsum(rng.uniform(5e-12, 15e-12, 2000))
    signal = np.sin(2 * np.pi * frequency * time)

    rising = crossings(time, signal, 0.0, "rising")
    falling = crossings(time, signal, 0.0, "falling")
    assert np.allclose(rising * frequency, np.round(rising * frequency), atol=1e-4)
    assert np.allclose(falling * frequency - 0.5, np.round(falling * frequency - 0.5), atol=1e-4)

    # Check a level away from zero, where the curvature leaves a larger error
    high = crossings(time, signal, 0.5, "rising")
    assert np.allclose(high * frequency % 1.0, 1 / 12, atol=2e-3)
    with pytest.raises(ValueError):
        crossings(time, signal, 0.0, "both")


def test_cubic_crossings():
    # Sample a sine at about 20 points a cycle, where linear interpolation is off by tens of fs
    rng = np.random.default_rng(9)
    frequency = 2.44e9
    time = np.cumsum(rng.uniform(10e-12, 30e-12, 4000))
    signal = np.sin(2 * np.pi * frequency * time + 0.3)

    def ideal(moments):
        return (moments * frequency + 0.3 / (2 * np.pi) + 0.5) % 1.0 - 0.5

    linear = crossings(time, signal, 0.0, "rising")
    cubic = crossings(time, signal, 0.0, "rising", "cubic")
    assert len(cubic) == len(linear)
    assert np.abs(ideal(linear)).max() / frequency > 20e-15
    assert np.abs(ideal(cubic)).max() / frequency < 10e-15
    falling = crossings(time, signal, 0.0, "falling", "cubic")
    assert np.abs(ideal(falling - 0.5 / frequency)).max() / frequency < 10e-15


def test_cubic_crossings_stay_in_bracket():
    # Cross a logic ramp whose corners would throw the cubic outside its samples
    time = np.array([0.0, 1.0, 1.1, 1.2, 5.0, 9.0])
    signal = np.array([0.0, 0.0, 0.9, 1.8, 1.8, 1.8])
    moment = crossings(time, signal, 0.9, "rising", "cubic")
    assert len(moment) == 1 and 1.0 <= moment[0] <= 1.2
    with pytest.raises(ValueError):
        crossings(time, signal, 0.9, "rising", "spline")
