"""Quadrature and swing at the mixer gates."""

import os
import sys
from pathlib import Path

from bench_setup import (
    ROOT,
    SEARCH_KICK,
    BenchError,
    block_deck,
    environment,
    fail,
    run_ngspice,
    search_control,
    search_pins,
)

sys.path.insert(0, str(ROOT))
from measure.quadrature import measure_quadrature  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

# The blocks run in their normal state with the fast charge off, and the core is started in
# the Q-leading mode 1 ns into the run, Q kicked a quarter period before I. The lead has
# settled within 0.05 deg by 40 ns after the kick (held 240 ns at ss_cold, code 2, VTUNE 0
# and 1.8 V), so it is timed from 41 to 60.5 ns.
KICK_AT = 1e-9
START, STOP = 41e-9, 60.5e-9


def kicks():
    """Return the search's kick and the Q-leading kick pair, one of them on at a time."""
    return "\n".join([
        SEARCH_KICK,
        f"ikick_q qp qn pulse(0 {{20m*(1-search)}} {KICK_AT:.6e} 20p 20p 30p 1)",
        f"ikick_i ip in pulse(0 {{20m*(1-search)}} {KICK_AT + 0.1e-9:.6e} 20p 20p 30p 1)",
    ])


def main():
    try:
        settings = environment()
        row_vtune = float(os.environ.get("SIGNOFF_VTUNE", "-1"))
        folder = Path(settings["SIGNOFF_DIR"])
        control = [
            "set wr_singlescale",
            "set wr_vecnames",
            "save v(ip) v(in) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)",
            "",
            "* Find the bank code that covers the band",
            *search_control(),
            "",
            "* Take the row's VTUNE, or else the one that gives 2.4835 GHz, interpolated between the ends",
            "let vt = 1.8*(2483.5e6-f_low)/(f_high-f_low)",
            *([f"let vt = {row_vtune:g}"] if row_vtune >= 0 else []),
            'set vt_point = "$&vt"',
            'echo "BENCH code:$band_code vtune:$vt_point"',
            "",
            "* Run the point from the Q-leading start",
            "alterparam vt_a=$vt_point",
            "alterparam vt_b=$vt_point",
            "alterparam vt_c=$vt_point",
            "alterparam search=0",
            "reset",
            f"tran 2p {STOP + 0.5e-9:.6e} 0 5p",
            "wrdata quad.txt v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)",
        ]
        deck = block_deck(settings, "ticquad quadrature and swing at the mixer gates", search_pins(),
                          "\n".join(control), kick=kicks(), reltol="1e-4")
        rows = run_ngspice(deck, "quad", folder)
        if len(rows) != 1:
            raise BenchError("the search printed no bank code")
        print(f"quad: code {rows[0]['code']:g}, VTUNE {rows[0]['vtune']:.4f} V")
        wave = read_wrdata(folder / "quad.txt", min_points=1000)
        result = measure_quadrature(wave.time, wave["v(lo_ip)"], wave["v(lo_in)"], wave["v(lo_qp)"],
                                    wave["v(lo_qn)"], START, STOP)
    except (BenchError, WaveformError) as error:
        return fail(error)

    print(f"quad: {result.cycles} cycles in {START * 1e9:g} to {STOP * 1e9:g} ns, {result.frequency_hz / 1e9:.5f} GHz")
    print("quad: swings " + ", ".join(f"{name} {value:.4f} V" for name, value in result.swings.items()))
    print(f"i_lead_deg = {result.lead_deg:.4f}")
    print(f"swing_vpp = {result.swing_vpp:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
