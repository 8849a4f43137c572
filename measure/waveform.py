"""Waveform files and crossings."""

import os

import numpy as np


class WaveformError(ValueError):
    """A waveform file or signal that cannot be measured."""


class Waveform:
    """Vectors of one transient run sharing a single time scale.

    Vector names are kept as ngspice writes them (lower case, such as
    ``v(lo_ip)``). A bare node name is also accepted by :meth:`column`.
    """

    def __init__(self, names, data, source="waveform"):
        self.names = list(names)
        self.data = np.asarray(data, dtype=float)
        self.source = source
        self.time = self.data[:, 0]

    def __len__(self):
        return len(self.time)

    def column(self, name):
        """Return the vector called ``name``, or raise WaveformError."""
        wanted = name.strip().lower()
        candidates = [wanted]
        if "(" not in wanted:
            candidates.append(f"v({wanted})")
        for candidate in candidates:
            if candidate in self.names:
                return self.data[:, self.names.index(candidate)]
        raise WaveformError(
            f"{self.source}: no vector {name!r}, the file holds {' '.join(self.names)}"
        )

    def __getitem__(self, name):
        return self.column(name)

    def differential(self, positive, negative):
        """Return the difference of two vectors."""
        return self.column(positive) - self.column(negative)


def read_wrdata(path, min_points=2):
    """Read a file written by ngspice ``wrdata`` with one time scale.

    The deck must set ``wr_singlescale`` and ``wr_vecnames``, so the first
    line names the vectors and the first of them is ``time``. Every later
    line holds one float per vector. The file is refused with a
    WaveformError when it has no header, a repeated vector name (the sign
    of a missing ``wr_singlescale``), a row of the wrong length, a value
    that is not a finite number, time that does not increase, a last row
    without its newline (a file cut short), or fewer than ``min_points``
    rows.
    """
    source = os.fspath(path)
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{source}: cannot read ({error})") from error
    return parse_wrdata(text, min_points=min_points, source=source)


def parse_wrdata(text, min_points=2, source="waveform"):
    """Parse the text of a ``wrdata`` file, as :func:`read_wrdata` does."""
    if not text.strip():
        raise WaveformError(f"{source}: empty file")
    if not text.endswith("\n"):
        raise WaveformError(f"{source}: last row has no newline, the file was cut short")

    lines = text[:-1].split("\n")

    # Check the header
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(
            f"{source}: first line must name the vectors starting with time, got {lines[0][:60]!r}"
        )
    if len(names) < 2:
        raise WaveformError(f"{source}: header names no vector besides time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(
            f"{source}: vector {repeated[0]!r} appears twice in the header, set wr_singlescale in the deck"
        )

    # Check every row for its length
    rows = lines[1:]
    width = len(names)
    for number, row in enumerate(rows, start=2):
        count = len(row.split())
        if count != width:
            raise WaveformError(
                f"{source}: line {number} holds {count} values, the header names {width}"
            )
    if len(rows) < min_points:
        raise WaveformError(f"{source}: {len(rows)} rows, at least {min_points} are needed")

    # Convert the values
    fields = " ".join(rows).split()
    try:
        values = np.array(fields, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{source}: value that is not a number ({error})") from error
    data = values.reshape(len(rows), width)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(
            f"{source}: line {row + 2} holds {data[row, column]} for {names[column]}"
        )

    # Check the time scale
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{source}: time does not increase at line {row + 2} ({data[row, 0]:.12g} s)"
        )

    return Waveform(names, data, source)


def write_wrdata(path, names, columns, digits=12):
    """Write vectors in the layout of ngspice ``wrdata`` with one time scale.

    ``names`` starts with ``time`` and ``columns`` holds one array per name.
    """
    columns = [np.asarray(column, dtype=float) for column in columns]
    if len(names) != len(columns):
        raise ValueError("one column is needed for each name")
    width = digits + 8
    lines = [" " + "".join(f"{name:<{width}}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value:.{digits}e}".ljust(width) for value in row))
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def crossings(time, values, level=0.0, edge="rising", interpolation="linear"):
    """Return the interpolated times at which ``values`` crosses ``level``.

    ``edge`` is ``"rising"`` or ``"falling"``. A rising crossing runs from
    a sample below the level to one at or above it, and a falling crossing
    the other way round. With ``interpolation="linear"`` the time is
    interpolated between the two samples. With ``"cubic"`` it is the root
    of the cubic through the four samples around the crossing, which suits
    a smooth oscillation on the coarse, non-uniform steps of a transient.
    The linear time is kept wherever that root does not converge inside
    the bracket.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if edge == "rising":
        found = (values[:-1] < 0) & (values[1:] >= 0)
    elif edge == "falling":
        found = (values[:-1] > 0) & (values[1:] <= 0)
    else:
        raise ValueError(f"edge must be rising or falling, not {edge!r}")
    if interpolation not in ("linear", "cubic"):
        raise ValueError(f"interpolation must be linear or cubic, not {interpolation!r}")
    index = np.nonzero(found)[0]
    before = values[index]
    after = values[index + 1]
    fraction = before / (before - after)
    moments = time[index] + fraction * (time[index + 1] - time[index])
    if interpolation == "linear":
        return moments

    # Refine where four samples surround the crossing
    inner = (index >= 1) & (index + 2 < len(values))
    chosen = index[inner]
    if not len(chosen):
        return moments
    points = chosen[:, None] + np.arange(-1, 3)[None, :]
    width = time[chosen + 1] - time[chosen]
    local = (time[points] - time[chosen][:, None]) / width[:, None]
    samples = values[points]

    # Fit a cubic through them and solve it by Newton steps from the linear time
    powers = local[:, :, None] ** np.arange(4)[None, None, :]
    coefficients = np.linalg.solve(powers, samples[:, :, None])[:, :, 0]
    slopes = coefficients[:, 1:] * np.arange(1, 4)
    guess = fraction[inner].copy()
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        for _ in range(8):
            guess = guess - polynomial(coefficients, guess) / polynomial(slopes, guess)
        residual = np.abs(polynomial(coefficients, guess))
    scale = np.abs(samples).max(axis=1)
    usable = np.isfinite(guess) & (guess >= 0) & (guess <= 1) & (residual <= 1e-9 * scale)
    inner_moments = moments[inner]
    inner_moments[usable] = time[chosen][usable] + guess[usable] * width[usable]
    moments[inner] = inner_moments
    return moments


def polynomial(coefficients, x):
    """Evaluate rows of polynomial coefficients, lowest power first, at x."""
    result = np.zeros_like(x)
    for power in range(coefficients.shape[1] - 1, -1, -1):
        result = result * x + coefficients[:, power]
    return result


def window_mask(time, start, stop):
    """Return a mask of the samples in [start, stop], checking the window."""
    time = np.asarray(time, dtype=float)
    if not stop > start:
        raise WaveformError(f"window stop {stop:.6g} s is not after its start {start:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window {start:.6g} to {stop:.6g} s is outside the record {time[0]:.6g} to {time[-1]:.6g} s"
        )
    return (time >= start) & (time <= stop)


def resolve_path(name):
    """Return a waveform path, relative to $SIGNOFF_DIR when that is set."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not os.path.isabs(name):
        return os.path.join(run_dir, name)
    return name
