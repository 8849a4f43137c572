"""Deck parts and ngspice runs shared by the command benches."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.quadrature import frequency_hz  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

TAG = "BENCH"
SEARCH_SOURCES = f".include {ROOT / 'benches' / 'band_sources.spice'}"
MIXER_LOADS = """* Mixer quads as the LO load
xmix_i lo_ip lo_in rf_p rf_n if_ip if_in 0 mixer_quad
xmix_q lo_qp lo_qn rf_p rf_n if_qp if_qn 0 mixer_quad
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rif_ip if_ip 0 1k
rif_in if_in 0 1k
rif_qp if_qp 0 1k
rif_qn if_qn 0 1k
"""

SMALL_KICK = "ikick_q qp qn pulse(0 100u 1n 20p 20p 30p 1)"

# Windows of a held run: two of 10 ns at its end, 20 ns apart, whose frequencies must agree
# within SETTLED
WINDOW = 10e-9
WINDOW_GAP = 10e-9
SETTLED = 1e-4

# Independent runs of one command bench all go at once, each ngspice on one thread, so that
# a bench whose runs start late in the sign-off, or a planted fault run after it, does not
# end it with cores idle


class BenchError(RuntimeError):
    """A simulation failed or printed no result."""


def environment():
    """Return the sign-off settings of this run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def schedule_sources(steps, edge=0.2e-9):
    """Return bank and tuning sources that step through (start, code, vtune) settings."""
    lines = []
    for name, value in [
        ("vtune", lambda code, vtune: f"{vtune:g}"),
        ("vbank0", lambda code, vtune: f"{{vddd*{code & 1}}}"),
        ("vbank1", lambda code, vtune: f"{{vddd*{(code >> 1) & 1}}}"),
        ("vbank2", lambda code, vtune: f"{{vddd*{(code >> 2) & 1}}}"),
    ]:
        points = []
        for index, (start, code, vtune) in enumerate(steps):
            if index:
                points.append(f"{start:.6e} {previous}")
            level = value(code, vtune)
            points.append(f"{(start + edge) if index else 0:.6e} {level}")
            previous = level
        drive = "tune_drive" if name == "vtune" else name[1:] + "_drive"
        lines.append(f"{name} {drive} 0 pwl({' '.join(points)})")
    lines += ["rtune tune_drive vtune_pin 1k"] + [f"rbank{bit} bank{bit}_drive bank{bit} 1k" for bit in range(3)]
    return "\n".join(lines)


def macro_deck(settings, title, sources, body, control, options=""):
    """Return a deck with the macro enabled at the start, its sources and its mixer loads.

    ``sources`` drives the pins vtune_pin and bank0 to bank2 through their source impedance.
    """
    library = ROOT / "build" / "cosim" / "wake_cosim.so"
    if not library.exists():
        raise BenchError(f"{library} is missing; run make first")
    return f"""* {title}
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include {ROOT / 'spice' / 'ticquad.spice'}
.include {ROOT / 'spice' / 'tank_inductor.spice'}
.option noopiter reltol=1e-4 abstol=1e-13 {options}

* Supplies and reference current, with the macro enabled at the start
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ven en_drive 0 pwl(0 0 0.5n 0 0.65n {{vddd}})
ren en_drive en 50
iref 0 iref pwl(0 0 0.5n 0 1.5n 20u)
riref iref 0 1meg
ciref iref 0 100f

* Reference clock
vclk clk_drive 0 pulse(0 {{vddd}} 4.925n 150p 150p 12.35n 25n)
rclk clk_drive refclk 50

* Tuning and bank code
{sources}

* Macro
xdut vdda 0 vddd iref refclk en ready vtune_pin bank0 bank1 bank2 lo_ip lo_in lo_qp lo_qn ticquad
cready ready 0 20f
.model wake_seq d_cosim(simulation="{library}" delay=300p)

{MIXER_LOADS}
{body}

.control
set num_threads=1
set numdgt=12
{control}
.endc
.end
"""


def static_pins(code, vtune):
    """Return VTUNE and bank sources held at one setting, through the pins' source impedance."""
    bits = "\n".join(f"rbank{bit} {'bank_on' if (code >> bit) & 1 else '0'} bank{bit} 1k" for bit in range(3))
    return f"""vtune tune_drive 0 {vtune:g}
rtune tune_drive vtune 1k
vbank bank_on 0 {{vddd}}
{bits}"""


def block_deck(settings, title, pins, control, kick=SMALL_KICK, reltol="3e-4"):
    """Return a deck of the macro's analog blocks with the bias on from the operating point.

    The blocks and loads are those of the macro, with the comparator idle as it is once READY is
    high, the fast charge off, and the bank switch gates at VDDD. ``pins`` drives vtune and
    bank0 to bank2. By default a 3 fC kick starts the core, small enough that the swing grows
    over several cycles. With no bank or clock edge in the run, reltol 3e-4 holds the frequency
    of a 150 ns run at tt within 3 kHz of reltol 1e-4 and runs a quarter faster.
    """
    return f"""* {title}
.include {settings['SIGNOFF_HEADER']}
.include {settings['SIGNOFF_NETLIST']}
.include {ROOT / 'spice' / 'tank_inductor.spice'}
.option noopiter reltol={reltol} abstol=1e-13

* Supplies, reference current, and the bias enable, fast charge and comparator clock through
* the source impedance of the macro's drivers
vdda vdda 0 {{vdd}}
iref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 100f
ven en_drive 0 {{vddd}}
ren en_drive bias_en 1k
cen bias_en 0 20f
rfast fast 0 1k
rclk cmp_clk 0 1k

* Tuning and bank code
{pins}

* Bias, core, tanks and buffers as in the macro
xbias vdda 0 iref bias_en fast vtail vbp vvar vbn bias_ok bias_cell
xcore vdda 0 vtail vbp vvar vtune bank0 bank1 bank2 ip in qp qn qvco_core
xtank_i ip in tank_inductor
xtank_q qp qn tank_inductor
xbuf_ip vdda 0 bias_en ip lo_ip lo_buffer
xbuf_in vdda 0 bias_en in lo_in lo_buffer
xbuf_qp vdda 0 bias_en qp lo_qp lo_buffer
xbuf_qn vdda 0 bias_en qn lo_qn lo_buffer
cw_ip ip 0 15f
cw_in in 0 15f
cw_qp qp 0 15f
cw_qn qn 0 15f
cw_loip lo_ip 0 20f
cw_loin lo_in 0 20f
cw_loqp lo_qp 0 20f
cw_loqn lo_qn 0 20f
cok bias_ok 0 5f

* Detector, and the comparator with its clock stopped
xdet vdda 0 bias_en vbn ip in qp qn rect thr amp_detector
xcmp vdda 0 cmp_clk rect thr bias_en det strongarm
cdet det 0 5f

{MIXER_LOADS}
* Kick that starts the core from its operating point
{kick}

.control
set num_threads=1
set numdgt=12
{control}
.endc
.end
"""


# Bank search on the blocks from the operating point: code 7 at VTUNE 0, code 0 at VTUNE 0 from
# 16 ns and code 0 at VTUNE 1.8 V from 30 ns, each timed over 20 cycles from the moment given
SEARCH_STEPS = (16e-9, 30e-9)
SEARCH_TIMES = {"search_stop": 45e-9, "search_a_from": 5e-9, "search_b_from": 21e-9, "search_c_from": 35e-9}
SEARCH_KICK = "ikick_search qp qn pulse(0 {20m*search} 1n 20p 20p 30p 1)"


def search_pins():
    """Return VTUNE and bank sources that step through the search's settings and then hold."""
    def pwl(level):
        points = [f"0 {{{level('a')}}}"]
        for step, (before, after) in zip(SEARCH_STEPS, (("a", "b"), ("b", "c"))):
            points += [f"{step:.6e} {{{level(before)}}}", f"{step + 0.2e-9:.6e} {{{level(after)}}}"]
        return f"pwl({' '.join(points)})"

    bits = [lambda s: f"vddd*(code_{s}-2*floor(code_{s}/2))",
            lambda s: f"vddd*(floor(code_{s}/2)-2*floor(code_{s}/4))",
            lambda s: f"vddd*floor(code_{s}/4)"]
    lines = [".param code_a=7 code_b=0 code_c=0 vt_a=0 vt_b=0 vt_c=1.8 search=1",
             f"vtune tune_drive 0 {pwl(lambda s: f'vt_{s}')}",
             "rtune tune_drive vtune 1k"]
    for bit, level in enumerate(bits):
        lines += [f"vbank{bit} bank{bit}_drive 0 {pwl(level)}", f"rbank{bit} bank{bit}_drive bank{bit} 1k"]
    return "\n".join(lines)


def search_control():
    """Return the control lines that run the bank search on the blocks."""
    return [*(f"set {name} = {value:.6e}" for name, value in SEARCH_TIMES.items()),
            "set search_plus = v(ip)",
            "set search_minus = v(in)",
            f"source {ROOT / 'benches' / 'band_search.ngs'}"]


def held_run(settings, name, title, code, vtune, stop, extra=()):
    """Run the blocks with code and VTUNE held from the start, and return the run's end.

    The waveform of the last windows and the frequency of the last one come back. Raise
    BenchError when the last two windows differ by more than SETTLED.
    """
    vectors = " ".join(("v(ip)", "v(in)") + tuple(extra))
    start = stop - 2 * WINDOW - WINDOW_GAP - 1e-9
    control = [
        "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
        f"tran 5p {stop:.6e} {start:.6e} 5p",
        f"wrdata {name}.txt {vectors}",
        'echo "BENCH done:1"',
    ]
    run_ngspice(block_deck(settings, title, static_pins(code, vtune), "\n".join(control)), name, settings["SIGNOFF_DIR"])
    try:
        wave = read_wrdata(Path(settings["SIGNOFF_DIR"]) / f"{name}.txt", min_points=1000)
        diff = wave.differential("v(ip)", "v(in)")
        first = frequency_hz(wave.time, diff, stop - 2 * WINDOW - WINDOW_GAP, stop - WINDOW - WINDOW_GAP)
        last = frequency_hz(wave.time, diff, stop - WINDOW, stop)
    except WaveformError as error:
        raise BenchError(f"{name}: {error}") from None
    drift = abs(last / first - 1)
    print(f"{name}: {first / 1e6:.3f} then {last / 1e6:.3f} MHz {(WINDOW + WINDOW_GAP) * 1e9:.0f} ns later, "
          f"at {stop * 1e9:.0f} ns", flush=True)
    if drift > SETTLED:
        raise BenchError(f"{name}: the frequency moved {drift * 100:.4f}% between its last two windows")
    return wave, last, drift


def side_by_side(function, values):
    """Return function(value) for every value, all at once, in order; raise the first error."""
    values = list(values)
    with ThreadPoolExecutor(max(1, len(values))) as pool:
        futures = [pool.submit(function, value) for value in values]
    return [future.result() for future in futures]


def run_ngspice(deck_text, name, workdir):
    """Write and run one deck, and return its tagged result lines."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    print(f"{name}: running ngspice", flush=True)
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True, check=False
    )
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}; see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*Error", line)]
    if errors:
        raise BenchError(f"{name}: ngspice reported '{errors[0].strip()}'; see {log}")
    rows = []
    for line in result.stdout.splitlines():
        if line.startswith(TAG + " "):
            fields = dict(item.split(":", 1) for item in line.split()[1:])
            rows.append({key: float(value) for key, value in fields.items()})
    return rows


def fail(error):
    """Report a failed bench and return its exit status."""
    print(f"error: {error}", file=sys.stderr)
    return 1


def with_macro(deck_text, macro_path):
    """Return a deck that includes a copy of the macro in place of spice/ticquad.spice."""
    original = f".include {ROOT / 'spice' / 'ticquad.spice'}"
    if original not in deck_text:
        raise BenchError("the deck does not include the macro")
    return deck_text.replace(original, f".include {macro_path}")


def subcircuit_lines(netlist_text, name):
    """Return the lines of one subcircuit, continuation lines joined, or raise BenchError."""
    body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not body:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    return re.sub(r"\n\+", " ", body.group(0)).splitlines()
