"""Band coverage of the bank codes over VTUNE 0 to 1.8 V."""

import sys

from bench_setup import (
    SEARCH_KICK,
    BenchError,
    block_deck,
    environment,
    fail,
    held_run,
    run_ngspice,
    search_control,
    search_pins,
    side_by_side,
)

BAND_LOW_HZ = 2.400e9
BAND_HIGH_HZ = 2.4835e9

# Each tuning end is a run of the blocks with the code and VTUNE held from the start, timed at
# STOP, where its frequency must move less than 0.01% in 20 ns. VBP is still charging through
# its filter there, so a low end reads below that of a wake-up (design notes, Slow creep of held
# runs). Only the searched code and its two neighbours are run, because every other code misses
# the band by more than a bank step.
STOP = {0.0: 100e-9, 1.8: 200e-9}


def searched_code(settings):
    """Return the code that the bank search predicts to cover the band."""
    control = ["save v(ip) v(in)", *search_control(), 'echo "BENCH code:$band_code"']
    deck = block_deck(settings, "ticquad bank search", search_pins(), "\n".join(control),
                      kick=SEARCH_KICK, reltol="1e-4")
    rows = run_ngspice(deck, "tune_search", settings["SIGNOFF_DIR"])
    if len(rows) != 1:
        raise BenchError("the search printed no bank code")
    return int(rows[0]["code"])


def main():
    try:
        settings = environment()
        code = searched_code(settings)
        codes = [near for near in (code - 1, code, code + 1) if 0 <= near <= 7]
        points = [(near, vtune) for near in codes for vtune in STOP]
        ends = side_by_side(lambda point: held_run(
            settings, f"tune_code{point[0]}_vt{point[1]:g}", f"ticquad tuning end, code {point[0]} at VTUNE {point[1]:g} V",
            point[0], point[1], STOP[point[1]])[1], points)
    except BenchError as error:
        return fail(error)
    frequency = dict(zip(points, ends))

    # Take the code with the widest margin on both band edges
    margins = {}
    for near in codes:
        low, high = frequency[(near, 0.0)], frequency[(near, 1.8)]
        margins[near] = min(BAND_LOW_HZ - low, high - BAND_HIGH_HZ) / 1e6
        print(f"tune: code {near} covers {low / 1e9:.4f} to {high / 1e9:.4f} GHz, margin {margins[near]:.1f} MHz")
    best = max(margins, key=margins.get)
    print(f"tune: the search gave code {code}, and code {best} has the widest margin")
    print(f"band_margin_mhz = {margins[best]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
