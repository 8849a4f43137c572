"""Bank bit weights against the binary code."""

import math
import sys
from pathlib import Path

from bench_setup import ROOT, BenchError, block_deck, environment, fail, run_ngspice

sys.path.insert(0, str(ROOT))
from measure.quadrature import frequency_hz  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

INDUCTANCE = 2e-9
VTUNE = 0.0
CODES = (0, 1, 2, 4, 7)

# At VTUNE 0 the varactors sit on the flat of their C-V curve, where the frequency moves
# less than 0.01% in 20 ns after 80 ns
STOP = 100e-9
WINDOW = 10e-9
WINDOW_GAP = 10e-9
SETTLED = 1e-4


def frequency(settings, code):
    """Return the settled frequency with the code and VTUNE held from the start."""
    name = f"bank_code{code}"
    start = STOP - 2 * WINDOW - WINDOW_GAP - 1e-9
    control = [
        "set wr_singlescale", "set wr_vecnames", "save v(ip) v(in)",
        f"tran 5p {STOP:.6e} {start:.6e} 5p",
        f"wrdata {name}.txt v(ip) v(in)",
        'echo "BENCH done:1"',
    ]
    deck = block_deck(settings, f"ticquad bank code {code} at VTUNE {VTUNE:g} V", code, VTUNE, "\n".join(control))
    run_ngspice(deck, name, settings["SIGNOFF_DIR"])
    wave = read_wrdata(Path(settings["SIGNOFF_DIR"]) / f"{name}.txt", min_points=1000)
    diff = wave.differential("v(ip)", "v(in)")
    first = frequency_hz(wave.time, diff, STOP - 2 * WINDOW - WINDOW_GAP, STOP - WINDOW - WINDOW_GAP)
    last = frequency_hz(wave.time, diff, STOP - WINDOW, STOP)
    print(f"bank: code {code}: {first / 1e6:.3f} then {last / 1e6:.3f} MHz", flush=True)
    if abs(last / first - 1) > SETTLED:
        raise BenchError(f"{name}: the frequency moved {abs(last / first - 1) * 100:.4f}% between its last two windows")
    return last


def main():
    try:
        settings = environment()
        frequencies = {code: frequency(settings, code) for code in CODES}
    except (BenchError, WaveformError) as error:
        return fail(error)

    # Weigh each bit against one seventh of the whole bank
    cap = {code: 1 / (INDUCTANCE * (2 * math.pi * value) ** 2) for code, value in frequencies.items()}
    lsb = (cap[7] - cap[0]) / 7
    worst = 0.0
    for bit in range(3):
        weight = (cap[1 << bit] - cap[0]) / lsb
        error = weight / (1 << bit) - 1
        worst = max(worst, abs(error))
        print(f"bank: bit {bit} weighs {weight:.3f} LSB against {1 << bit}, {error * 100:+.2f}%")
    print(f"bank: LSB {lsb * 1e15:.2f} fF of tank capacitance, {100 * (frequencies[0] / frequencies[1] - 1):.3f}% of frequency at code 0")
    print(f"weight_error_pct = {worst * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
