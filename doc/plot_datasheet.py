"""Datasheet plots of ticquad."""

import argparse
import csv
import io
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waveform import WaveformError, read_wrdata

SOFTWARE = "doc/plot_datasheet.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CODES = range(8)
BAND_MHZ = (2400.0, 2483.5)
QUADRATURE_LIMITS = (85.0, 95.0)
WIDTH_INCHES = 9.0
DPI = 100
PALETTE_COLOURS = 128

CORNER_LINE = re.compile(r"# ticquad model, corner (\S+):")
SAMPLE_WHERE = re.compile(r"(\S+) vtune=(\S+) sample (\d+)")


class PlotError(Exception):
    """Input that cannot give a complete plot."""


def read_text(path):
    print(f"plot: reading {path}")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from error


def first_line(path, lines):
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: the record does not start with its '#' header line")
    return lines[0].strip()


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line_number}: {text!r} is not a finite number")
    return value


def save(figure, path, source):
    """Write the figure with its source named in the file."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, facecolor="white")
    plt.close(figure)

    # Reduce the image to a palette to keep the file small
    image = Image.open(buffer).convert("RGB")
    image = image.quantize(PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", SOFTWARE)
    info.add_text("Source", source)

    # Write through a temporary name, so a failed run leaves no plot behind
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        image.save(partial, format="png", pnginfo=info, optimize=True, dpi=(DPI, DPI))
        os.replace(partial, path)
    except OSError as error:
        raise PlotError(f"{path}: cannot write ({error})") from error
    print(f"plot: wrote {path} ({path.stat().st_size / 1000:.0f} kB)")


# Tuning curves

def parse_curves(path, lines):
    """Return {corner: (vtune, rows)} in file order, rows holding one list per code."""
    curves = {}
    index = 0
    while index < len(lines):
        match = CORNER_LINE.match(lines[index])
        index += 1
        if not match:
            continue
        corner = match.group(1)
        if corner in curves:
            raise PlotError(f"{path}:{index}: corner {corner} appears twice")

        # Skip the parameter lines and read the VTUNE steps
        while index < len(lines) and lines[index].startswith("#"):
            index += 1
        if index >= len(lines) or not lines[index].startswith("code "):
            raise PlotError(f"{path}:{index + 1}: corner {corner} has no 'code' line after its header")
        vtune = [number(field, path, index + 1) for field in lines[index].split()[1:]]
        if len(vtune) < 2:
            raise PlotError(f"{path}:{index + 1}: corner {corner} has fewer than two VTUNE steps")
        index += 1

        # Read one row per bank code
        rows = []
        for code in CODES:
            if index >= len(lines):
                raise PlotError(f"{path}: corner {corner} ends before code {code}")
            fields = lines[index].split()
            if not fields or fields[0] != str(code):
                raise PlotError(f"{path}:{index + 1}: corner {corner} expects the row of code {code}, "
                                f"got {lines[index][:60]!r}")
            if len(fields) - 1 != len(vtune):
                raise PlotError(f"{path}:{index + 1}: corner {corner} code {code} holds {len(fields) - 1} "
                                f"values for {len(vtune)} VTUNE steps")
            rows.append([number(field, path, index + 1) for field in fields[1:]])
            index += 1
        curves[corner] = (vtune, rows)
        print(f"plot: corner {corner}, {len(rows)} codes, {len(vtune)} VTUNE steps")
    return curves


def plot_tuning(options):
    lines = read_text(options.input)
    source = f"{options.input}: {first_line(options.input, lines)}"
    curves = parse_curves(options.input, lines)
    missing = [corner for corner in options.corners if corner not in curves]
    if missing:
        raise PlotError(f"{options.input}: no curves for corner {', '.join(missing)}")
    extra = [corner for corner in curves if corner not in options.corners]
    if extra:
        raise PlotError(f"{options.input}: unexpected corner {', '.join(extra)}")

    # Draw the panels in file order, two columns
    columns = 2
    rows = math.ceil(len(curves) / columns)
    figure, axes = plt.subplots(rows, columns, sharex=True, sharey=True, squeeze=False,
                                figsize=(WIDTH_INCHES, 2.9 * rows + 0.9))
    colours = plt.get_cmap("viridis")(np.linspace(0.0, 0.9, len(CODES)))
    for axis, (corner, (vtune, codes)) in zip(axes.flat, curves.items()):
        axis.axhspan(*BAND_MHZ, color="#f4c7a1", alpha=0.6, linewidth=0, label="2400 to 2483.5 MHz")
        for code, frequency in zip(CODES, codes):
            axis.plot(vtune, frequency, color=colours[code], linewidth=1.4, label=f"code {code}")
        axis.text(0.03, 0.94, corner, transform=axis.transAxes, va="top", fontsize=11, fontweight="bold")
        axis.grid(True, color="#dddddd", linewidth=0.6)
    for axis in axes.flat[len(curves):]:
        axis.set_visible(False)

    # Label the outer panels and share one legend
    for axis in axes[-1, :]:
        axis.set_xlabel("VTUNE (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("LO frequency (MHz)")
    handles, labels = axes.flat[0].get_legend_handles_labels()
    figure.legend(handles[1:] + handles[:1], labels[1:] + labels[:1], loc="center right", frameon=False, fontsize=9)
    figure.tight_layout(rect=(0, 0, 0.83, 1))
    save(figure, options.output, source)


# Quadrature over mismatch

def parse_quadrature(path, lines):
    """Return {(corner, vtune): {sample: degrees}} from the values.csv blocks."""
    groups = {}
    index = 0
    while index < len(lines):
        if lines[index].strip() != "values.csv:":
            index += 1
            continue
        index += 1
        header = next(csv.reader([lines[index]])) if index < len(lines) else []
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path}:{index + 1}: values.csv block without its header line")
        index += 1

        # End the block at the first line without a comma, such as signoff's exit status
        while index < len(lines) and "," in lines[index]:
            fields = next(csv.reader([lines[index]]))
            if len(fields) != len(header):
                raise PlotError(f"{path}:{index + 1}: {len(fields)} fields, the header names {len(header)}")
            if fields[0] == "quadrature_mismatch":
                match = SAMPLE_WHERE.fullmatch(fields[1])
                if not match or fields[3] != "deg":
                    raise PlotError(f"{path}:{index + 1}: cannot read {lines[index][:80]!r}")
                corner, vtune, sample = match.group(1), match.group(2), int(match.group(3))
                samples = groups.setdefault((corner, number(vtune, path, index + 1)), {})
                if sample in samples:
                    raise PlotError(f"{path}:{index + 1}: {fields[1]} appears twice")
                samples[sample] = number(fields[2], path, index + 1)
            index += 1
    return groups


def plot_quadrature(options):
    lines = read_text(options.input)
    source = f"{options.input}: {first_line(options.input, lines)}"
    groups = parse_quadrature(options.input, lines)
    if not groups:
        raise PlotError(f"{options.input}: no quadrature_mismatch rows")
    for (corner, vtune), samples in groups.items():
        if sorted(samples) != list(range(1, len(samples) + 1)):
            raise PlotError(f"{options.input}: {corner} vtune={vtune:g} lacks samples "
                            f"(holds {len(samples)}, numbered up to {max(samples)})")
        print(f"plot: {corner} vtune={vtune:g}, {len(samples)} samples")

    # Order the corners as the sign-off lists them, any other last
    def order(key):
        corner, vtune = key
        rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
        return rank, corner, vtune

    keys = sorted(groups, key=order)
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 4.6))
    low, high = QUADRATURE_LIMITS
    axis.axhline(90.0, color="#888888", linewidth=0.6)
    axis.axhline(low, color="#c62828", linewidth=1.2, linestyle="--", label=f"limits {low:g} and {high:g} deg")
    axis.axhline(high, color="#c62828", linewidth=1.2, linestyle="--")

    # Spread each column's samples sideways by rank to keep equal values apart
    for position, key in enumerate(keys):
        values = np.array([groups[key][sample] for sample in sorted(groups[key])])
        rank = np.argsort(np.argsort(values))
        offset = 0.28 * (((rank * 0.618034) % 1.0) * 2.0 - 1.0)
        axis.scatter(position + offset, values, s=14, color="#1565c0", alpha=0.7, linewidths=0, zorder=3)
        axis.plot([position - 0.35, position + 0.35], [values.mean()] * 2, color="black", linewidth=1.5)
    axis.plot([], [], color="black", linewidth=1.5, label="mean")

    axis.set_xticks(range(len(keys)))
    axis.set_xticklabels([f"{corner}\nVTUNE {vtune:g} V\n{len(groups[(corner, vtune)])} samples"
                          for corner, vtune in keys], fontsize=9)
    axis.set_xlim(-0.6, len(keys) - 0.4)
    axis.set_ylim(low - 1.5, high + 1.5)
    axis.set_ylabel("I leads Q (deg)")
    axis.grid(True, axis="y", color="#eeeeee", linewidth=0.6)
    axis.legend(loc="lower right", fontsize=9, frameon=False, ncol=2)
    figure.tight_layout()
    save(figure, options.output, source)


# Wake-up

def envelope(time, values, bins):
    """Return bin centres with the least and greatest value of each non-empty bin."""
    edges = np.linspace(time[0], time[-1], bins + 1)
    starts = np.searchsorted(time, edges[:-1], side="left")
    ends = np.searchsorted(time, edges[1:], side="left")
    ends[-1] = len(time)
    used = ends > starts
    starts = starts[used]
    least = np.minimum.reduceat(values, starts)
    greatest = np.maximum.reduceat(values, starts)
    centres = 0.5 * (edges[:-1] + edges[1:])[used]
    return centres, least, greatest


def plot_wakeup(options):
    print(f"plot: reading {options.input}")
    try:
        with open(options.input, encoding="ascii") as handle:
            header = handle.readline().split()
        wave = read_wrdata(options.input)
        enable = wave["v(en)"]
        ready = wave["v(ready)"]
        tank = wave.differential("v(xdut.ip)", "v(xdut.in)")
        lo = wave["v(lo_ip)"]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{options.input}: cannot read ({error})") from error
    except WaveformError as error:
        raise PlotError(str(error)) from error
    source = f"{options.input}: {' '.join(header)}"
    if options.run:
        source += f", {options.run}"
    time = wave.time * 1e9
    print(f"plot: {len(wave)} points, {time[0]:.1f} to {time[-1]:.1f} ns")

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(WIDTH_INCHES, 6.2),
                                gridspec_kw={"height_ratios": [1.0, 1.3, 1.3]})

    # Plot the logic levels
    axes[0].plot(time, enable, color="#1565c0", linewidth=1.2, label="EN")
    axes[0].plot(time, ready, color="#2e7d32", linewidth=1.2, label="READY")
    axes[0].set_ylabel("EN, READY (V)")
    axes[0].legend(loc="center right", fontsize=9, frameon=False)

    # Show the oscillations as their envelope
    panels = [(axes[1], tank, "#6a1b9a", "tank, IP - IN (V)"), (axes[2], lo, "#ef6c00", "LO_IP (V)")]
    for axis, values, colour, label in panels:
        centres, least, greatest = envelope(time, values, options.bins)
        axis.fill_between(centres, least, greatest, color=colour, linewidth=0.4, edgecolor=colour)
        axis.set_ylabel(label)

    for axis in axes:
        axis.set_axisbelow(True)
        axis.grid(True, color="#dddddd", linewidth=0.6)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(time[0], time[-1])
    figure.align_ylabels(axes)
    figure.tight_layout()
    save(figure, options.output, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots as PNG files.")
    commands = parser.add_subparsers(dest="plot", required=True)

    tuning = commands.add_parser("tuning", help="LO frequency against VTUNE for every bank code")
    tuning.add_argument("input", nargs="?", default="runs/model_curves.txt")
    tuning.add_argument("output", nargs="?", default="doc/datasheet_tuning.png")
    tuning.add_argument("--corners", type=lambda text: text.split(","), default=CORNERS,
                        help="corners the record must hold, comma separated")
    tuning.set_defaults(action=plot_tuning)

    quadrature = commands.add_parser("quadrature", help="I-leads-Q phase of every mismatch sample")
    quadrature.add_argument("input", nargs="?", default="runs/mismatch.txt")
    quadrature.add_argument("output", nargs="?", default="doc/datasheet_quadrature.png")
    quadrature.set_defaults(action=plot_quadrature)

    wakeup = commands.add_parser("wakeup", help="EN, READY, tank and LO over the wake bench")
    wakeup.add_argument("input", nargs="?", default="build/signoff/datasheet/wake/spec/wake/tt/wake.txt")
    wakeup.add_argument("output", nargs="?", default="doc/datasheet_wakeup.png")
    wakeup.add_argument("--bins", type=int, default=1200, help="envelope bins along time")
    wakeup.add_argument("--run", default="", help="the run that wrote the input, kept in the PNG")
    wakeup.set_defaults(action=plot_wakeup)

    options = parser.parse_args(argv)
    try:
        options.action(options)
    except PlotError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
