"""Band coverage of the bank codes over VTUNE 0 to 1.8 V."""

import sys

from bench_setup import BenchError, environment, fail, macro_deck, run_ngspice, schedule_sources

BAND_LOW_HZ = 2.400e9
BAND_HIGH_HZ = 2.4835e9
SETTLE = 40e-9
STEP = 14e-9
CYCLES = 20

# Each run only clears bank bits, because a bit turning on waits for its switch
# ends to discharge through their bias resistors; three chains cover every code.
CHAINS = ((7, 6, 4, 0), (5, 1), (3, 2))
KICK = "ikick_q xdut.qp xdut.qn pulse(0 20m 36n 20p 20p 30p 1)"


def chain_run(settings, number, chain):
    """Time the oscillation at both tuning ends of every code in one chain."""
    steps, points = [], []
    for index, (code, vtune) in enumerate((code, vtune) for code in chain for vtune in (0.0, 1.8)):
        start = 0.0 if index == 0 else SETTLE + index * STEP
        steps.append((start, code, vtune))
        points.append((code, vtune, SETTLE + index * STEP + 4e-9))
    stop = SETTLE + len(points) * STEP + 1e-9
    measures = ["save v(xdut.ip) v(xdut.in)", f"tran 5p {stop:.6e} 0 5p", "let diff = v(xdut.ip)-v(xdut.in)"]
    for index, (code, vtune, begin) in enumerate(points):
        measures += [
            f"meas tran first{index} when diff=0 rise=1 from={begin:.6e}",
            f"meas tran last{index} when diff=0 rise={CYCLES + 1} from={begin:.6e}",
            f"let period{index} = (last{index}-first{index})/{CYCLES}",
            f'echo "BENCH code:{code} vt:{vtune:g} period:$&period{index}"',
        ]
    deck = macro_deck(settings, f"ticquad tuning ends, bank chain {number}", schedule_sources(steps), KICK, "\n".join(measures))
    return run_ngspice(deck, f"tune_{number}", settings["SIGNOFF_DIR"])


def main():
    try:
        settings = environment()
        rows = []
        for number, chain in enumerate(CHAINS):
            rows += chain_run(settings, number, chain)
    except BenchError as error:
        return fail(error)

    # Collect one frequency per code and tuning end
    frequency = {(int(row["code"]), row["vt"]): 1 / row["period"] for row in rows if row["period"] > 0}
    missing = [(code, vt) for code in range(8) for vt in (0.0, 1.8) if (code, vt) not in frequency]
    if missing:
        return fail(f"no frequency for code and VTUNE {missing}")

    # Take the code with the widest margin on both band edges
    margins = {}
    for code in range(8):
        low, high = frequency[(code, 0.0)], frequency[(code, 1.8)]
        margins[code] = min(BAND_LOW_HZ - low, high - BAND_HIGH_HZ) / 1e6
        print(f"tune: code {code} covers {low / 1e9:.4f} to {high / 1e9:.4f} GHz, margin {margins[code]:.1f} MHz")
    best = max(margins, key=margins.get)
    print(f"tune: code {best} has the widest margin")
    print(f"band_margin_mhz = {margins[best]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
