"""Bank bit weights against the binary code."""

import math
import sys

from bench_setup import BenchError, environment, fail, held_run, side_by_side

INDUCTANCE = 2e-9
VTUNE = 0.0
CODES = (0, 1, 2, 4, 7)

# At VTUNE 0 the varactors sit on the flat of their C-V curve, where the frequency moves
# less than 0.01% in 20 ns after 80 ns
STOP = 100e-9


def frequency(settings, code):
    """Return the settled frequency with the code and VTUNE held from the start."""
    _, last, _ = held_run(settings, f"bank_code{code}", f"ticquad bank code {code} at VTUNE {VTUNE:g} V", code, VTUNE, STOP)
    return last


def main():
    try:
        settings = environment()
        frequencies = dict(zip(CODES, side_by_side(lambda code: frequency(settings, code), CODES)))
    except BenchError as error:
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
