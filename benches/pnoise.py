"""Phase noise estimate of the macro from its impulse sensitivity functions."""

import math
import re
import sys
from pathlib import Path

from bench_setup import (
    ROOT,
    SEARCH_SOURCES,
    BenchError,
    environment,
    fail,
    macro_deck,
    run_ngspice,
    subcircuit_lines,
    with_macro,
)

sys.path.insert(0, str(ROOT))
from measure.phase_noise import (  # noqa: E402
    LineSource,
    NoiseSource,
    cycle_mean,
    frequency_shift,
    isf_coefficients,
    phase_noise_dbc,
    phase_shift,
    settled_shifts,
    source_power,
    static_mean,
    static_sensitivity,
)
from measure.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

OFFSET_HZ = 1e6
TANK_INDUCTANCE = 2e-9
SETTLE = 85e-9
BIAS_POINT = 38e-9

# Charge injection, for the harmonics of each sensitivity function
PHASES = 6
CHARGE = 30e-15
PULSE = 5e-12
SPACING = 5e-9
DECAY = 3e-9

# Held steps, for the static sensitivities
CURRENT_STEP = 20e-6
GATE_STEP = 0.5e-6
LINE_STEPS = {"vtail": 1e-3, "vbp": 4e-3, "vvar": 1e-3}
VVAR_HOLD = 45e-9
SHORT_HOLD = 16e-9
LINE_HOLD = 26e-9
LONG_WAIT = 10e-9
LONG_WINDOW = 5e-9
SHORT_WAIT = 10e-9
LINE_WAIT = 16e-9
GUARD = 0.2e-9

# Noiseless sense resistor, far below every source's own impedance
SENSE = 1e-3
CORE = "xdut.xcore"
RAILS = {"vdda": "vdda", "vssa": "0"}

# Device sources of each core: the nets of the device in qvco_core and the pair its current flows between
SOURCES = []
for side in ("i", "q"):
    plus, minus = ("ip", "in") if side == "i" else ("qp", "qn")
    SOURCES += [
        {"name": f"mp_{side}", "kind": "mos", "gate": f"gp{side}", "channel": {plus, f"sp{side}"}, "pair": (plus, f"sp{side}")},
        {"name": f"mn_{side}", "kind": "mos", "gate": f"gn{side}", "channel": {minus, f"sn{side}"}, "pair": (minus, f"sn{side}")},
        {"name": f"tail_{side}", "kind": "mos", "gate": "vtail", "channel": {f"sp{side}", "vdda"}, "pair": (f"sp{side}", "vdda")},
        {"name": f"rs_{side}", "kind": "resistor", "node": f"sn{side}", "other": "vssa", "pair": (f"sn{side}", "vssa")},
        {"name": f"tank_{side}", "kind": "tank", "pair": (plus, minus)},
    ]

# The nfet gate divider of both cores, driven together
GATE_DIVIDER = {"name": "gn_divider", "nodes": ("gni", "gnq")}


def core_node(net, ports):
    """Return the deck node of a qvco_core net."""
    net = net.lower()
    if net in RAILS:
        return RAILS[net]
    if net in ports:
        return f"xdut.{ports[net]}"
    return f"{CORE}.{net}"


def core_ports(settings):
    """Return the qvco_core port names and the macro nets that they connect to."""
    header = subcircuit_lines(Path(settings["SIGNOFF_NETLIST"]).read_text(), "qvco_core")[0].split()
    pins = [pin.lower() for pin in header[2:]]
    macro = (ROOT / "spice" / "ticquad.spice").read_text()
    instance = [line.split() for line in subcircuit_lines(macro, "ticquad") if line.split()[-1:] == ["qvco_core"]]
    if len(instance) != 1 or len(instance[0]) != len(pins) + 2:
        raise BenchError("the macro holds no single qvco_core instance with its pins")
    return dict(zip(pins, (net.lower() for net in instance[0][1:-1])))


def core_devices(settings):
    """Return the qvco_core device lines with their model and terminal nets."""
    devices = []
    for line in subcircuit_lines(Path(settings["SIGNOFF_NETLIST"]).read_text(), "qvco_core")[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "xXmMrR":
            continue
        models = [index for index, field in enumerate(fields) if "sky130_fd_pr__" in field.lower()]
        if not models:
            continue
        model = fields[models[0]].lower()
        devices.append({"fields": fields, "model": model, "nets": [net.lower() for net in fields[1:models[0]]]})
    return devices


def find_devices(devices, source):
    """Return the device lines of a source, found by their nets."""
    if source["kind"] == "mos":
        found = [device for device in devices if "fet" in device["model"] and len(device["nets"]) == 4
                 and device["nets"][1] == source["gate"] and {device["nets"][0], device["nets"][2]} == source["channel"]]
    else:
        found = [device for device in devices if "res_" in device["model"] and len(device["nets"]) == 3
                 and source["node"] in device["nets"][:2]
                 and (source.get("other") is None or source["other"] in device["nets"][:2])]
    if not found:
        raise BenchError(f"no device of {source['name']} in qvco_core")
    return found


def varactor_gates(devices):
    """Return the gate nets of the varactors, the slow nodes of the held steps."""
    gates = sorted({device["nets"][0] for device in devices if "cap_var" in device["model"]})
    if len(gates) != 4:
        raise BenchError(f"expected four varactor gate nets in qvco_core, found {gates}")
    return gates


def settled_state(settings, nodes):
    """Find the band code, then return the node voltages at the bias point and the period."""
    nodes = sorted(set(nodes) - {"0"})
    prints = []
    for index, node in enumerate(nodes):
        prints += [f"meas tran bias{index} find v({node}) at={BIAS_POINT:.6e}",
                   f'echo "BENCH node:{index} volts:$&bias{index}"']
    control = "\n".join([
        "save " + " ".join(f"v({node})" for node in nodes),
        f"source {ROOT / 'benches' / 'band_search.ngs'}",
        "alterparam vt_a=0.9", "alterparam vt_b=0.9", "alterparam vt_c=0.9",
        "reset",
        "tran 5p 8e-08 0 5p",
        *prints,
        "let diff = v(xdut.ip)-v(xdut.in)",
        "meas tran first when diff=0 rise=1 from=5.5e-08",
        "meas tran last when diff=0 rise=41 from=5.5e-08",
        "meas tran swing pp diff from=7e-08 to=8e-08",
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


def device_densities(settings, entries, volts, frequency):
    """Return each entry's current-noise density at the offset and at the carrier (A^2/Hz).

    An entry holds the device lines, the net whose current is sensed and the deck node of every net.
    """
    body, control = [], []
    for index, entry in enumerate(entries):
        sensed = entry["sensed"]
        level = 0.0 if entry["kind"] == "tank" else volts[entry["node_of"](sensed)]
        body += [f"vd{index} dsrc{index} 0 dc {level} ac 1", f"rsense{index} dsrc{index} d{index} {SENSE} noisy=0"]
        if entry["kind"] == "tank":
            body.append(f"xtank{index} d{index} 0 tank_inductor")
        for count, device in enumerate(entry.get("devices", [])):
            fields = device["fields"]
            terminals = []
            for position, net in enumerate(device["nets"]):
                if net == sensed and f"d{index}" not in terminals:
                    terminals.append(f"d{index}")
                    continue
                node = f"t{index}_{count}_{position}"
                body.append(f"vt{index}_{count}_{position} {node} 0 {volts[entry['node_of'](net)]}")
                terminals.append(node)
            body.append(" ".join([f"{fields[0]}_{index}_{count}"] + terminals + fields[1 + len(device["nets"]):]))
        for label, point in (("offset", OFFSET_HZ), ("carrier", frequency)):
            control += [f"noise v(d{index}) vd{index} lin 1 {point:.6g} {point:.6g}",
                        f'echo "BENCH source:{index} {label}:$&onoise_spectrum"']
    deck = "\n".join([
        "* ticquad noise densities at the bias point",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'tank_inductor.spice'}",
        *body,
        ".control", "set num_threads=1", "op", *control, ".endc", ".end", "",
    ])
    rows = run_ngspice(deck, "pnoise_density", settings["SIGNOFF_DIR"])
    found = {}
    for row in rows:
        index = int(row["source"])
        found.setdefault(index, {}).update({key: (value / SENSE) ** 2 for key, value in row.items() if key != "source"})
    if len(found) != len(entries) or any(len(entry) != 2 for entry in found.values()):
        raise BenchError("a noise density is missing")
    return [found[index] for index in range(len(entries))]


def line_densities(settings, code, ports):
    """Return the voltage-noise density of each bias line at the core's port (V^2/Hz at the offset).

    The bias cell drives both cores, each tank damped by a kit resistor across it, which the
    inductor shorts at DC so the bias point holds.
    """
    bias = subcircuit_lines(Path(settings["SIGNOFF_NETLIST"]).read_text(), "bias_cell")[0].split()[2:]
    core = subcircuit_lines(Path(settings["SIGNOFF_NETLIST"]).read_text(), "qvco_core")[0].split()[2:]
    bias_nets = {"vdda": "vdda", "vssa": "0", "iref": "iref", "bias_en": "bias_en", "fast": "0"}
    bits = {f"bank{bit}": ("bank_on" if (code >> bit) & 1 else "0") for bit in range(3)}
    core_nets = {"vdda": "vdda", "vssa": "0", "vtune": "vtune", "ip": "a_i", "in": "b_i", "qp": "a_q", "qn": "b_q", **bits}
    lines = [name for name in LINE_STEPS]
    for name in lines:
        if name not in [pin.lower() for pin in bias] or name not in ports:
            raise BenchError(f"line {name} is not a pin of both bias_cell and qvco_core")
    control = []
    for name in lines:
        control += [f"noise v({name}) iref lin 1 {OFFSET_HZ:.6g} {OFFSET_HZ:.6g}",
                    f'echo "BENCH line:{lines.index(name)} density:$&onoise_spectrum"']
    deck = "\n".join([
        "* ticquad bias line noise at the core ports",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'tank_inductor.spice'}",
        "vdda vdda 0 {vdd}",
        "ven bias_en 0 {vddd}",
        "vbank bank_on 0 {vddd}",
        "iref 0 iref dc 20u ac 1",
        "riref iref 0 1meg",
        "vtune tune_drive 0 0.9",
        "rtune tune_drive vtune 1k",
        "xbias " + " ".join(bias_nets.get(pin.lower(), pin.lower()) for pin in bias) + " bias_cell",
        "xcore " + " ".join(core_nets.get(pin.lower(), pin.lower()) for pin in core) + " qvco_core",
        "xtank_i a_i b_i tank_inductor",
        "xdamp_i a_i b_i 0 sky130_fd_pr__res_high_po w=4 l=1",
        "xtank_q a_q b_q tank_inductor",
        "xdamp_q a_q b_q 0 sky130_fd_pr__res_high_po w=4 l=1",
        *[f"xvbn_load{unit} 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
          for unit in range(4)],
        ".control", "set num_threads=1", "op", *control, ".endc", ".end", "",
    ])
    rows = run_ngspice(deck, "pnoise_lines", settings["SIGNOFF_DIR"])
    found = {lines[int(row["line"])]: row["density"] ** 2 for row in rows if "line" in row}
    if sorted(found) != sorted(lines):
        raise BenchError("a bias line density is missing")
    return found


def pwl(points, scale):
    """Return a PWL source of (time, value) steps scaled by a parameter, with 0.2 ns edges."""
    text = ["0 0"]
    level = 0.0
    for moment, value in points:
        text += [f"{moment:.6e} {{{scale}*{level:.6e}}}", f"{moment + GUARD:.6e} {{{scale}*{value:.6e}}}"]
        level = value
    return f"pwl({' '.join(text)})"


def schedule(period):
    """Return the injection moments and the held segments of the two perturbed runs."""
    step = round(SPACING / period) * period + period / PHASES
    injections = {index: [SETTLE + (index * PHASES + phase) * step for phase in range(PHASES)]
                  for index in range(len(SOURCES))}
    ends = {1: SETTLE + len(SOURCES) * PHASES * step + step, 2: SETTLE}

    # The long VVAR pair comes first and fixes the slope of the slow node; each pair goes to the run that ends first
    held = [("vvar", VVAR_HOLD, LONG_WAIT)]
    held += [(source["name"], SHORT_HOLD, SHORT_WAIT) for source in SOURCES]
    held += [(name, LINE_HOLD, LINE_WAIT) for name in ("vtail", "vbp", GATE_DIVIDER["name"])]
    segments = []
    for name, hold, wait in held:
        run = min(ends, key=lambda key: (ends[key], key))
        for sign in (1, -1):
            segments.append({"source": name, "sign": sign, "start": ends[run], "stop": ends[run] + hold,
                             "wait": wait, "run": run})
            ends[run] += hold
    return injections, step, segments, max(ends.values()) + 1e-9


def windows(segment):
    """Return the measuring windows of a held segment."""
    start, stop = segment["start"] + segment["wait"], segment["stop"] - GUARD
    if segment["stop"] - segment["start"] > VVAR_HOLD - 1e-12:
        count = max(int((stop - start) / LONG_WINDOW), 2)
    else:
        count = 2
    edges = [start + (stop - start) * part / count for part in range(count + 1)]
    return list(zip(edges[:-1], edges[1:]))


def transient_runs(settings, period, code, ports, gates):
    """Write and run the unperturbed run, the injections and the held steps in one ngspice call."""
    folder = Path(settings["SIGNOFF_DIR"])
    injections, step, segments, stop = schedule(period)

    # Split VVAR between the bias cell and the core, for a series step
    macro = (ROOT / "spice" / "ticquad.spice").read_text()
    vvar = ports["vvar"]
    pattern = re.compile(r"^(\S+(?:[ \t]+\S+)*[ \t]+qvco_core)[ \t]*$", re.M | re.I)
    instance = [match for match in pattern.finditer(macro)]
    if len(instance) != 1:
        raise BenchError("the macro holds no single qvco_core instance")
    fields = instance[0].group(1).split()
    pins = list(ports)
    fields[1 + pins.index("vvar")] = f"{vvar}_core"
    held = {segment["source"]: segment["run"] for segment in segments}

    def points_of(name, size):
        chosen = [segment for segment in segments if segment["source"] == name]
        points = [(segment["start"], segment["sign"] * size) for segment in chosen]
        return points + [(chosen[-1]["stop"], 0.0)]

    vvar_source = pwl(points_of("vvar", LINE_STEPS["vvar"]), f"hold{held['vvar']}")
    copy = (macro[:instance[0].start()] + " ".join(fields)
            + f"\nvline_vvar {vvar}_core {vvar} {vvar_source}" + macro[instance[0].end():])
    macro_path = folder / "ticquad_lines.spice"
    macro_path.write_text(copy)

    # Charge injection at every device source in turn
    body = [".param inject=0 hold1=0 hold2=0"]
    amplitude = CHARGE / (PULSE + 1e-12)
    for index, source in enumerate(SOURCES):
        points = ["0 0"]
        for moment in injections[index]:
            points += [f"{moment:.6e} 0", f"{moment + 1e-12:.6e} {{inject*{amplitude:.6e}}}",
                       f"{moment + PULSE:.6e} {{inject*{amplitude:.6e}}}", f"{moment + PULSE + 1e-12:.6e} 0"]
        plus, minus = (core_node(net, ports) for net in source["pair"])
        body.append(f"iinject{index} {plus} {minus} pwl({' '.join(points)})")

    # Held steps; the filters of VTAIL and VBP are shorted by their series sources, which keeps their DC
    for index, source in enumerate(SOURCES):
        plus, minus = (core_node(net, ports) for net in source["pair"])
        points = points_of(source["name"], CURRENT_STEP)
        body.append(f"ihold{index} {plus} {minus} {pwl(points, 'hold%d' % held[source['name']])}")
    for name, reference in (("vtail", "tail_ref"), ("vbp", "vbp_ref")):
        points = points_of(name, LINE_STEPS[name])
        body.append(f"vline_{name} xdut.{ports[name]} xdut.xbias.{reference} {pwl(points, 'hold%d' % held[name])}")
    for net in GATE_DIVIDER["nodes"]:
        points = points_of(GATE_DIVIDER["name"], GATE_STEP)
        body.append(f"ihold_{net} 0 {core_node(net, ports)} {pwl(points, 'hold%d' % held[GATE_DIVIDER['name']])}")

    vectors = ["v(xdut.ip)", "v(xdut.in)"] + [f"v({CORE}.{gate})" for gate in gates]
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
               f"alterparam code_a={code}", f"alterparam code_b={code}", f"alterparam code_c={code}",
               "alterparam search=1"]
    for run in range(3):
        control += [f"alterparam inject={int(run == 1)}", f"alterparam hold1={int(run == 1)}",
                    f"alterparam hold2={int(run == 2)}",
                    "reset", f"tran 2p {stop:.6e} 0 5p", f"wrdata pnoise_{run}.txt {' '.join(vectors)}"]
    deck = macro_deck(settings, "ticquad charge injection and held steps", SEARCH_SOURCES, "\n".join(body),
                      "\n".join(control), options="reltol=1e-5 abstol=1e-14 vntol=1e-8")
    run_ngspice(with_macro(deck, macro_path), "pnoise_inject", settings["SIGNOFF_DIR"])
    return injections, step, segments, vectors


def harmonics(reference, reference_signal, perturbed, perturbed_signal, moments, step, q_max):
    """Return the sensitivity function sampled by the injections at one source."""
    shifts = []
    previous = phase_shift(reference.time, reference_signal, perturbed.time, perturbed_signal,
                           moments[0] - step + DECAY, moments[0] - 0.2e-9)
    for moment in moments:
        total = phase_shift(reference.time, reference_signal, perturbed.time, perturbed_signal,
                            moment + DECAY, moment + step - 0.2e-9)
        shifts.append(total - previous)
        previous = total
    return isf_coefficients(shifts, CHARGE, q_max)


def held_shifts(reference, runs, segments, gates):
    """Return the settled frequency shift of every held segment, with the slopes and residual of the fit."""
    reference_signal = reference.differential("v(xdut.ip)", "v(xdut.in)")
    rising = crossings(reference.time, reference_signal, 0.0, "rising", "cubic")
    shifts, deviations, names, groups = [], [], [], []
    for segment in segments:
        perturbed = runs[segment["run"]]
        signal = perturbed.differential("v(xdut.ip)", "v(xdut.in)")
        target = segment["sign"] * LINE_STEPS["vvar"] if segment["source"] == "vvar" else 0.0
        for start, stop in windows(segment):
            inside = rising[(rising >= start) & (rising <= stop)]
            if len(inside) < 6:
                raise BenchError(f"window {start:.4g} to {stop:.4g} s of {segment['source']} holds too few cycles")
            shift, _ = frequency_shift(reference.time, reference_signal, perturbed.time, signal, start, stop,
                                       min_cycles=5)
            deviation = sum(cycle_mean(perturbed.time, perturbed[f"v({CORE}.{gate})"], inside[0], inside[-1])
                            - cycle_mean(reference.time, reference[f"v({CORE}.{gate})"], inside[0], inside[-1])
                            for gate in gates) / len(gates)
            shifts.append(shift)
            deviations.append(deviation - target)
            names.append((segment["source"], segment["sign"]))
            groups.append("varactor gates")
    return settled_shifts(shifts, deviations, names, groups, calibration={("vvar", 1), ("vvar", -1)})


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        ports = core_ports(settings)
        devices = core_devices(settings)
        gates = varactor_gates(devices)

        def node_of(net):
            return core_node(net, ports)

        # Device lines and the nets whose voltages the densities need
        entries = []
        for source in SOURCES:
            if source["kind"] == "tank":
                entries.append({"kind": "tank", "sensed": source["pair"][0], "node_of": node_of})
                continue
            found = find_devices(devices, source)
            sensed = source["pair"][0] if source["kind"] == "mos" else source["node"]
            entries.append({"kind": source["kind"], "devices": found, "sensed": sensed, "node_of": node_of})
        divider = find_devices(devices, {"name": "nfet gate divider", "kind": "resistor", "node": GATE_DIVIDER["nodes"][0]})
        entries.append({"kind": "resistor", "devices": divider, "sensed": GATE_DIVIDER["nodes"][0], "node_of": node_of})
        nets = {net for entry in entries for device in entry.get("devices", []) for net in device["nets"]}
        nets |= {net for source in SOURCES for net in source["pair"]}

        # Bias point, period and densities
        volts, state = settled_state(settings, [node_of(net) for net in nets])
        code = int(state["code"])
        period = state["period"]
        frequency = 1 / period
        q_max = state["swing"] / 2 / (frequency * 2 * math.pi) ** 2 / TANK_INDUCTANCE
        print(f"pnoise: code {code} at VTUNE 0.9 V, {frequency / 1e9:.5f} GHz, tank swing {state['swing']:.3f} Vpp,"
              f" q_max {q_max * 1e12:.3f} pC")
        density = device_densities(settings, entries, volts, frequency)
        lines = line_densities(settings, code, ports)
        for name, value in lines.items():
            print(f"pnoise: {name} at the core port, {math.sqrt(value) * 1e9:.2f} nV/rtHz at {OFFSET_HZ / 1e6:g} MHz")

        # Unperturbed run, injections and held steps
        injections, step, segments, vectors = transient_runs(settings, period, code, ports, gates)
        runs = [read_wrdata(folder / f"pnoise_{run}.txt", min_points=100) for run in range(3)]
        reference = runs[0]
        reference_signal = reference.differential("v(xdut.ip)", "v(xdut.in)")
        for run in (1, 2):
            before = phase_shift(reference.time, reference_signal, runs[run].time,
                                 runs[run].differential("v(xdut.ip)", "v(xdut.in)"), SETTLE - 15e-9, SETTLE - 0.5e-9)
            if abs(before) > 1e-6:
                raise BenchError(f"run {run} differs from the unperturbed run by {before:.3g} rad before any perturbation")

        # Static sensitivities from the held steps, the slow node put back at its DC level
        settled, errors, slopes, residual = held_shifts(reference, runs, segments, gates)
        sensitivity, resolution = {}, {}
        sizes = {source["name"]: CURRENT_STEP for source in SOURCES}
        sizes.update(LINE_STEPS)
        sizes[GATE_DIVIDER["name"]] = GATE_STEP
        for name, size in sizes.items():
            sensitivity[name] = static_sensitivity(settled[(name, 1)], settled[(name, -1)], size)
            resolution[name] = math.hypot(errors[(name, 1)], errors[(name, -1)]) / (2 * size)
        worst = max(errors, key=errors.get)
        print(f"pnoise: held steps against the unperturbed run, the varactor gate common mode taken back to its DC level"
              f" at {slopes['varactor gates'] / 1e6:.1f} MHz/V from the VVAR steps ({residual / 1e3:.2f} kHz rms residual"
              f" per window); settled shifts resolved to {errors[worst] / 1e3:.2f} kHz or better ({worst[0]})")

        # Device sources: harmonics from the injections, mean from the static shift
        perturbed = runs[1]
        perturbed_signal = perturbed.differential("v(xdut.ip)", "v(xdut.in)")
        sources = []
        for index, source in enumerate(SOURCES):
            name = source["name"]
            injected = harmonics(reference, reference_signal, perturbed, perturbed_signal, injections[index], step, q_max)
            mean = static_mean(sensitivity[name], q_max)
            isf = injected.with_mean(mean)
            white = density[index]["carrier"]
            corner = max(density[index]["offset"] / white - 1.0, 0.0) * OFFSET_HZ
            noise = NoiseSource(name, white, isf, corner)
            sources.append(noise)
            print(f"pnoise estimate: {name}, Gamma mean {mean:+.4f} static ({sensitivity[name] * CURRENT_STEP / 1e3:+.2f} kHz"
                  f" at {CURRENT_STEP * 1e6:g} uA, +-{2 * math.pi * resolution[name] * q_max:.4f}),"
                  f" {injected.mean:+.4f} from the injections, Gamma_rms {isf.rms:.4f}, white {white:.3e} A^2/Hz,"
                  f" flicker corner {corner / 1e6:.2f} MHz, {10 * math.log10(source_power(noise, OFFSET_HZ)):.2f} dBc/Hz")

        # Bias lines and the nfet gate divider, both cores together
        units = {name: ("V", "mV", 1e3) for name in LINE_STEPS}
        units[GATE_DIVIDER["name"]] = ("A", "uA", 1e6)
        line_density = dict(lines)
        line_density[GATE_DIVIDER["name"]] = density[-1]["offset"]
        for name, (unit, shown, scale) in units.items():
            line = LineSource(name, line_density[name], sensitivity[name])
            sources.append(line)
            print(f"pnoise estimate: {name}, static {sensitivity[name] / 1e6:+.2f} MHz/{unit}"
                  f" (+-{resolution[name] / 1e6:.2f}) from {sizes[name] * scale:g} {shown} steps,"
                  f" {line.density:.3e} {unit}^2/Hz, {10 * math.log10(source_power(line, OFFSET_HZ)):.2f} dBc/Hz")
        level = phase_noise_dbc(sources, OFFSET_HZ)
    except (BenchError, WaveformError, ValueError, KeyError) as error:
        return fail(error)

    print("pnoise: estimate from the impulse sensitivity function, static frequency shifts and stationary .noise densities")
    print(f"pn_1mhz_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
