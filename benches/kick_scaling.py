"""Wake-up at typical with the start-up kick scaled by 0.1 and 10."""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

SCALES = (0.1, 1.0, 10.0)
ONSET_VPP = 0.1


def wake_ns(scale):
    """Run the wake bench at typical with the kick scaled, and return its wake_ns."""
    out = Path("build") / "signoff" / f"kick_{scale:g}"
    command = ["signoff", "sim", "signoff/ticquad.toml", "wake", "--corner", "tt",
               "--at", f"kick={scale:g}", "--out", str(out)]
    print("kick scaling: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    found = re.search(r"\bwake_ns=([-0-9.e+]+)", result.stdout)
    if result.returncode != 0 or not found:
        raise RuntimeError(f"kick {scale:g}: no wake_ns\n{result.stdout}{result.stderr}")
    records = sorted(out.glob("spec/wake/*/wake.txt"))
    if len(records) != 1:
        raise RuntimeError(f"kick {scale:g}: expected one wake record under {out}, found {len(records)}")
    record = records[0]
    growth = (onset_ns(record, ONSET_VPP) - onset_ns(record, ONSET_VPP / 10)) / math.log(10)
    return float(found.group(1)), onset_ns(record), growth


def onset_ns(path, level=ONSET_VPP):
    """Return the time from the first EN rise until the tank swing first reaches ``level``."""
    wave = read_wrdata(path)
    enable = wave["v(en)"]
    rise = crossings(wave.time, enable, 0.5 * enable.max(), "rising")[0]
    tank = wave["xdut.ip"] - wave["xdut.in"]
    above = np.nonzero((np.abs(tank - np.median(tank[wave.time < rise + 40e-9])) > level / 2) & (wave.time > rise))[0]
    if not len(above):
        raise RuntimeError(f"{path}: the tank never swings {level} V")
    return (wave.time[above[0]] - rise) * 1e9


def main(record):
    try:
        with ThreadPoolExecutor(len(SCALES)) as pool:
            results = dict(zip(SCALES, pool.map(wake_ns, SCALES)))
    except (RuntimeError, WaveformError) as error:
        print(f"kick scaling: error: {error}", file=sys.stderr)
        return 1

    # Compare the shift per decade of kick with the growth time constant of the start-up
    tau = results[1.0][2]
    expected = tau * math.log(10)
    lines = [f"# Wake bench at tt with the kick scaled, run {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC by make kick-scaling"]
    lines += [f"kick {scale:g}: wake_ns {value:.2f}, tank at {ONSET_VPP} Vpp {onset:.2f} ns after EN"
              for scale, (value, onset, _) in results.items()]
    lines.append(f"growth time constant from 0.01 to 0.1 Vpp at kick 1: {tau:.2f} ns")
    for name, index in (("wake_ns", 0), ("onset", 1)):
        low = results[0.1][index] - results[1.0][index]
        high = results[1.0][index] - results[10.0][index]
        lines.append(f"{name} shift 0.1 to 1: {low:.2f} ns, 1 to 10: {high:.2f} ns, tau ln 10 = {expected:.2f} ns")
    text = "\n".join(lines) + "\n"
    Path(record).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "runs/kick_scaling.txt"))
