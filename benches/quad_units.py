"""Quadrature bench with the varactor units counted for mismatch."""

import os
import re
import subprocess
import sys
from pathlib import Path

from bench_setup import ROOT, BenchError, environment, fail, run_ngspice


def unit_netlist(netlist_text):
    """Return the netlist with each qvco_core varactor written as vm = units instead of m = units.

    The kit's varactor divides its mismatch by vm alone, so m = 140 gives all 140 units the
    draw of one unit. Both forms give the same capacitance.
    """
    match = re.search(r"^\.subckt\s+qvco_core\s.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise BenchError("subcircuit qvco_core is not in the netlist")
    core = match.group(0)
    pattern = re.compile(r"^(\S+\s.*\bsky130_fd_pr__cap_var_\w+\b.*?)\s+m=(\d+)\s*$", re.M | re.I)
    rewritten, count = pattern.subn(r"\1 vm=\2", core)
    varactors = len(re.findall(r"\bsky130_fd_pr__cap_var_", core, re.I))
    if count == 0 or count != varactors:
        raise BenchError(f"{count} of {varactors} varactors in qvco_core have m = units on their line")
    print(f"quad_units: {count} varactors written with vm", flush=True)
    return netlist_text.replace(core, rewritten)


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        vtune = os.environ.get("SIGNOFF_VTUNE")
        if vtune is None:
            raise BenchError("SIGNOFF_VTUNE is unset; the row gives VTUNE")

        # Write the core with its varactor units
        netlist = folder / "cells_units.spice"
        netlist.write_text(unit_netlist(Path(settings["SIGNOFF_NETLIST"]).read_text()))

        # Take the quadrature deck with the run's models and cells
        deck = (ROOT / "benches" / "quad.sp").read_text().replace("$ROOT", str(ROOT))
        title, body = deck.split("\n", 1)
        if ".param vtune=-1" not in body:
            raise BenchError("benches/quad.sp does not set vtune as this bench expects")
        body = body.replace(".param vtune=-1", f".param vtune={float(vtune):g}")
        includes = f".include {settings['SIGNOFF_HEADER']}\n.include {netlist}\n"
        run_ngspice(f"{title}, varactor units counted\n{includes}{body}", "quad_units", folder)

        # Measure the lead and swing at the mixer gates
        result = subprocess.run(
            [sys.executable, "-m", "measure.quadrature", str(folder / "quad.txt"), "--start", "80", "--stop", "99.5"],
            cwd=ROOT, capture_output=True, text=True, check=False,
        )
        print(result.stdout, end="")
        if result.returncode != 0:
            raise BenchError(f"measure.quadrature exited {result.returncode}: {result.stderr.strip()}")
    except BenchError as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
