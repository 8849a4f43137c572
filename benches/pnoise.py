"""Phase noise estimate of the macro from its impulse sensitivity functions."""

import math
import re
import sys
from pathlib import Path

from bench_setup import ROOT, SEARCH_SOURCES, BenchError, environment, fail, macro_deck, run_ngspice

sys.path.insert(0, str(ROOT))
from measure.phase_noise import NoiseSource, isf_coefficients, phase_noise_dbc, phase_shift  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

OFFSET_HZ = 1e6
PHASES = 8
CHARGE = 30e-15
PULSE = 5e-12
SETTLE = 80e-9
BIAS_POINT = 38e-9
SPACING = 5e-9
DECAY = 3e-9
# Noiseless sense resistor, far below every source's own impedance
SENSE = 1e-3
TANK_INDUCTANCE = 2e-9

# Noise sources of each core: instance, the node pair its current flows between, and its terminals
CORE = "xdut.xcore"
SOURCES = []
for side in ("i", "q"):
    plus, minus = ("xdut.ip", "xdut.in") if side == "i" else ("xdut.qp", "xdut.qn")
    SOURCES += [
        (f"mp_{side}", f"xmp{side}", (plus, f"{CORE}.sp{side}"), (plus, f"{CORE}.gp{side}", f"{CORE}.sp{side}", "vdda")),
        (f"mn_{side}", f"xmn{side}", (minus, f"{CORE}.sn{side}"), (minus, f"{CORE}.gn{side}", f"{CORE}.sn{side}", "0")),
        (f"tail_{side}", f"xmt{side}", (f"{CORE}.sp{side}", "vdda"), (f"{CORE}.sp{side}", "xdut.vtail", "vdda", "vdda")),
        (f"rs_{side}", f"xrs[123]{side}", (f"{CORE}.sn{side}", "0"), None),
        (f"tank_{side}", "tank", (plus, minus), None),
    ]


def instance_lines(netlist, pattern):
    """Return the lines of the qvco_core instances whose names match."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt qvco_core .*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BenchError("qvco_core is not in the netlist")
    joined = re.sub(r"\n\+", " ", body.group(0))
    lines = [line for line in joined.splitlines() if re.match(pattern + r"\s", line, re.I)]
    if not lines:
        raise BenchError(f"no instance {pattern} in qvco_core")
    return lines


def settled_state(settings):
    """Find the band code, then return the node voltages at the bias point and the period."""
    nodes = sorted({node for *_, pair, terminals in SOURCES for node in pair + (terminals or ()) if node != "0"})
    prints = []
    for index, node in enumerate(nodes):
        prints += [f"meas tran bias{index} find v({node}) at={BIAS_POINT:.6e}",
                   f'echo "BENCH node:{index} volts:$&bias{index}"']
    control = "\n".join([
        "save " + " ".join(f"v({node})" for node in nodes),
        f"source {ROOT / 'benches' / 'band_search.ngs'}",
        "alterparam vt_a=0.9", "alterparam vt_b=0.9", "alterparam vt_c=0.9",
        "reset",
        f"tran 5p {SETTLE:.6e} 0 5p",
        *prints,
        "let diff = v(xdut.ip)-v(xdut.in)",
        f"meas tran first when diff=0 rise=1 from={SETTLE - 25e-9:.6e}",
        f"meas tran last when diff=0 rise=41 from={SETTLE - 25e-9:.6e}",
        f"meas tran swing pp diff from={SETTLE - 10e-9:.6e} to={SETTLE:.6e}",
        "let period = (last-first)/40",
        'echo "BENCH code:$band_code period:$&period swing:$&swing"',
    ])
    deck = macro_deck(settings, "ticquad bias point and period", SEARCH_SOURCES, "", control)
    rows = run_ngspice(deck, "pnoise_state", settings["SIGNOFF_DIR"])
    volts = {nodes[int(row["node"])]: row["volts"] for row in rows if "node" in row}
    result = [row for row in rows if "period" in row]
    if len(volts) != len(nodes) or not result:
        raise BenchError("the bias point or the period is missing")
    volts["0"] = 0.0
    return volts, result[0]


def densities(settings, volts, frequency):
    """Return each source's current-noise density at the offset and at the carrier (A^2/Hz)."""
    body, control = [], []
    for index, (name, instance, pair, terminals) in enumerate(SOURCES):
        if terminals:
            line = instance_lines(settings["SIGNOFF_NETLIST"], instance)[0].split()
            nodes = [f"d{index}", f"g{index}", f"s{index}", f"b{index}"]
            body += [
                f"vd{index} dsrc{index} 0 {volts[terminals[0]]}",
                f"rsense{index} dsrc{index} d{index} {SENSE} noisy=0",
                f"vg{index} g{index} 0 dc {volts[terminals[1]]} ac 1",
                f"vs{index} s{index} 0 {volts[terminals[2]]}",
                f"vb{index} b{index} 0 {volts[terminals[3]]}",
                " ".join([line[0] + f"_{index}"] + nodes + line[5:]),
            ]
        elif instance == "tank":
            body += [
                f"vd{index} dsrc{index} 0 dc 0 ac 1",
                f"rsense{index} dsrc{index} d{index} {SENSE} noisy=0",
                f"xtank{index} d{index} 0 tank_inductor",
            ]
        else:
            lines = instance_lines(settings["SIGNOFF_NETLIST"], instance)
            body += [
                f"vd{index} dsrc{index} 0 dc {volts[pair[0]]} ac 1",
                f"rsense{index} dsrc{index} d{index} {SENSE} noisy=0",
            ]
            for count, line in enumerate(lines):
                fields = line.split()
                body.append(" ".join([fields[0] + f"_{index}", f"d{index}", "0", "0"] + fields[4:]))
        source = f"vg{index}" if terminals else f"vd{index}"
        for label, point in (("offset", OFFSET_HZ), ("carrier", frequency)):
            control += [
                f"noise v(d{index}) {source} lin 1 {point:.6g} {point:.6g}",
                f'echo "BENCH source:{index} {label}:$&onoise_spectrum"',
            ]
    deck = "\n".join(
        [
            "* ticquad noise densities at the bias point",
            f".include {settings['SIGNOFF_HEADER']}",
            f".include {settings['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'spice' / 'tank_inductor.spice'}",
            *body,
            ".control",
            "set num_threads=1",
            "op",
            *control,
            ".endc",
            ".end",
            "",
        ]
    )
    rows = run_ngspice(deck, "pnoise_density", settings["SIGNOFF_DIR"])
    found = {}
    for row in rows:
        index = int(row["source"])
        found.setdefault(index, {}).update({key: (value / SENSE) ** 2 for key, value in row.items() if key != "source"})
    if len(found) != len(SOURCES) or any(len(entry) != 2 for entry in found.values()):
        raise BenchError("a noise density is missing")
    return found


def injection_runs(settings, period):
    """Inject charge at every source in turn in one run, and write it and an unperturbed run."""
    step = round(SPACING / period) * period + period / PHASES
    times = {index: [SETTLE + (index * PHASES + phase) * step for phase in range(PHASES)]
             for index in range(len(SOURCES))}
    stop = SETTLE + len(SOURCES) * PHASES * step + step
    body = [".param inject=0"]
    amplitude = CHARGE / (PULSE + 1e-12)
    for index, (name, instance, pair, terminals) in enumerate(SOURCES):
        points = ["0 0"]
        for moment in times[index]:
            points += [f"{moment:.6e} 0", f"{moment + 1e-12:.6e} {{inject*{amplitude:.6e}}}",
                       f"{moment + PULSE:.6e} {{inject*{amplitude:.6e}}}", f"{moment + PULSE + 1e-12:.6e} 0"]
        body.append(f"iinject{index} {pair[0]} {pair[1]} pwl({' '.join(points)})")
    control = ["set wr_singlescale", "set wr_vecnames", "save v(xdut.ip) v(xdut.in)",
               f"alterparam code_a={settings['code']}", f"alterparam code_b={settings['code']}",
               f"alterparam code_c={settings['code']}", "alterparam search=1"]
    for run in (0, 1):
        control += [f"alterparam inject={run}", "reset", f"tran 2p {stop:.6e} 0 5p",
                    f"wrdata pnoise_{run}.txt v(xdut.ip) v(xdut.in)"]
    deck = macro_deck(settings, "ticquad charge injection", SEARCH_SOURCES, "\n".join(body), "\n".join(control),
                      options="reltol=1e-5 abstol=1e-14 vntol=1e-8")
    run_ngspice(deck, "pnoise_inject", settings["SIGNOFF_DIR"])
    return times, step


def main():
    try:
        settings = environment()
        volts, state = settled_state(settings)
        settings["code"] = int(state["code"])
        period = state["period"]
        frequency = 1 / period
        print(f"pnoise: code {settings['code']} at VTUNE 0.9 V, {frequency / 1e9:.5f} GHz, tank swing {state['swing']:.3f} Vpp")
        density = densities(settings, volts, frequency)
        times, step = injection_runs(settings, period)
        perturbed = read_wrdata(Path(settings["SIGNOFF_DIR"]) / "pnoise_1.txt", min_points=100)
        perturbed_signal = perturbed.differential("v(xdut.ip)", "v(xdut.in)")

        # Take the lasting phase shift after each injection, against the unperturbed run
        folder = Path(settings["SIGNOFF_DIR"])
        reference = read_wrdata(folder / "pnoise_0.txt", min_points=100)
        reference_signal = reference.differential("v(xdut.ip)", "v(xdut.in)")
        q_max = state["swing"] / 2 / (frequency * 2 * math.pi) ** 2 / TANK_INDUCTANCE
        sources = []
        for index, (name, *_ ) in enumerate(SOURCES):
            shifts = []
            previous = phase_shift(reference.time, reference_signal, perturbed.time, perturbed_signal,
                                   times[index][0] - step + DECAY, times[index][0] - 0.2e-9)
            for moment in times[index]:
                total = phase_shift(reference.time, reference_signal, perturbed.time, perturbed_signal,
                                    moment + DECAY, moment + step - 0.2e-9)
                shifts.append(total - previous)
                previous = total
            isf = isf_coefficients(shifts, CHARGE, q_max)
            white = density[index]["carrier"]
            corner = max(density[index]["offset"] / white - 1.0, 0.0) * OFFSET_HZ
            sources.append(NoiseSource(name, white, isf, corner))
            print(f"pnoise estimate: {name}, Gamma_rms {isf.rms:.4f}, Gamma mean {isf.mean:.4f},"
                  f" white {white:.3e} A^2/Hz, flicker corner {corner / 1e6:.2f} MHz")
        level = phase_noise_dbc(sources, OFFSET_HZ)
    except (BenchError, WaveformError, ValueError) as error:
        return fail(error)

    print("pnoise: estimate from the impulse sensitivity function and stationary .noise densities")
    print(f"pn_1mhz_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
