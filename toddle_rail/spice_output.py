import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from toddle_rail.checks import SpiceOutputError


@dataclass(frozen=True)
class Plot:
    """Vectors that share one scale, as ngspice keeps them.

    names[0] is the scale (time, frequency or the swept source), and values
    holds one column a name, complex for an AC analysis.
    """

    path: Path
    title: str
    names: tuple
    values: np.ndarray

    @property
    def scale(self):
        return self.values[:, 0].real.copy()

    @property
    def points(self):
        return self.values.shape[0]

    def vector(self, name):
        lowered = [known.lower() for known in self.names]
        if name.lower() not in lowered:
            raise SpiceOutputError(f"{self.path}: no vector {name!r}, only {', '.join(self.names)}")
        return self.values[:, lowered.index(name.lower())].copy()


@dataclass(frozen=True)
class _Header:
    title: str
    names: tuple
    points: int
    is_complex: bool


def read_raw(path):
    """Read an ngspice raw file (binary or ascii) that holds one plot."""
    plots = read_plots(path)
    if len(plots) != 1:
        raise SpiceOutputError(f"{path}: holds {len(plots)} plots, read them with read_plots")
    return plots[0]


def read_plots(path):
    """Read every plot of an ngspice raw file, checking each header against its data."""
    path = Path(path)
    data = path.read_bytes()
    if not data.strip():
        raise SpiceOutputError(f"{path}: empty file")

    plots = []
    position = 0
    while data[position:].strip():
        header, section, position = _read_header(path, data, position)
        if section == "Binary:":
            values, position = _binary_values(path, data, position, header)
        else:
            values, position = _ascii_values(path, data, position, header)
        plots.append(Plot(path, header.title, header.names, values))
    return plots


def _read_header(path, data, position):
    start = position
    fields, names = {}, []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SpiceOutputError(f"{path}: header at byte {start} ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line in ("Binary:", "Values:"):
            break
        if line[:1].isspace() and line.strip():
            names.append(line.split()[1])
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()

    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].lower()
    except (KeyError, ValueError):
        raise SpiceOutputError(
            f"{path}: header at byte {start} lacks a readable variable count, point count or flags"
        ) from None
    if len(names) != variables:
        raise SpiceOutputError(f"{path}: header says {variables} variables but lists {len(names)}")

    header = _Header(fields.get("Plotname", ""), tuple(names), points, "complex" in flags)
    return header, line, position


def _binary_values(path, data, position, header):
    dtype = np.dtype("<c16" if header.is_complex else "<f8")
    record = len(header.names) * dtype.itemsize
    expected = header.points * record
    available = len(data) - position

    if available < expected:
        raise SpiceOutputError(
            f"{path}: header says {header.points} points, data holds {available // record}"
            f" ({available} of {expected} bytes)"
        )
    values = np.frombuffer(data, dtype, header.points * len(header.names), position)
    return values.reshape(header.points, len(header.names)), position + expected


def _ascii_values(path, data, position, header):
    lines = []
    while position < len(data):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        line = data[position:end].decode("latin-1")
        if line[:1].isalpha():
            break
        lines.append(line)
        position = end + 1

    tokens = " ".join(lines).split()
    width = len(header.names) + 1
    if len(tokens) != header.points * width:
        stray = len(tokens) % width
        raise SpiceOutputError(
            f"{path}: header says {header.points} points, data holds {len(tokens) // width}"
            + (f" and {stray} stray values" if stray else "")
        )

    table = np.array(tokens, dtype=object).reshape(header.points, width)
    for point, index in enumerate(table[:, 0]):
        if index != str(point):
            raise SpiceOutputError(f"{path}: point {point} is numbered {index}")

    parse = _complex_number if header.is_complex else _real_number
    values = [[parse(path, point, token) for token in row[1:]] for point, row in enumerate(table)]
    return np.array(values, dtype=complex if header.is_complex else float), position


def _real_number(path, point, token):
    try:
        return float(token)
    except ValueError:
        raise SpiceOutputError(f"{path}: {token!r} in point {point} is not a number") from None


def _complex_number(path, point, token):
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise SpiceOutputError(f"{path}: {token!r} in point {point} is not a complex value")
    return complex(_real_number(path, point, real), _real_number(path, point, imaginary))


def read_table(path, columns, complex_values=False):
    """Read an ngspice wrdata file written with the vectors named in columns.

    wrdata writes the scale before every vector, and a complex vector as its
    real and imaginary parts, so a line holds 2 or 3 numbers a vector. Leave
    wr_singlescale and wr_vecnames unset for the benches that use this.
    """
    path = Path(path)
    width = 3 if complex_values else 2
    expected = width * len(columns)

    rows = []
    for number, line in enumerate(path.read_text(encoding="latin-1").splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != expected:
            raise SpiceOutputError(
                f"{path}:{number}: {len(tokens)} columns, expected {expected} for {len(columns)} vectors"
            )

        row = np.array([_table_number(path, number, token) for token in tokens]).reshape(len(columns), width)
        if np.any(row[:, 0] != row[0, 0]):
            raise SpiceOutputError(f"{path}:{number}: the scale columns disagree")
        vectors = row[:, 1] + 1j * row[:, 2] if complex_values else row[:, 1]
        rows.append([row[0, 0], *vectors])

    if not rows:
        raise SpiceOutputError(f"{path}: no data")
    values = np.array(rows, dtype=complex if complex_values else float)
    return Plot(path, "", ("scale", *columns), values)


def sweep_halves(source, low, high, step, start):
    """The dc commands of a sweep from low to high that starts at start: down to low, then up from the next point.

    A point where a pair's tail is steered off is a hard first point for the operating point, so the
    two halves start where both are easy and continue from there.
    """
    if not (step > 0 and low <= start <= high):
        raise SpiceOutputError(f"a sweep from {low:g} to {high:g} in {step:g} cannot start at {start:g}")
    commands = [f"dc {source} {start:.4f} {low:.4f} {-step:.4f}"]
    if high - start > step / 2:
        commands.append(f"dc {source} {start + step:.4f} {high:.4f} {step:.4f}")
    return commands


def joined_halves(plot):
    """The rows of a table written by the commands of sweep_halves, in rising order of the scale.

    The table must hold a falling run and then, if any, a rising run above the falling run's first point.
    """
    scale = plot.scale
    steps = np.diff(scale)
    turn = int(np.argmax(steps > 0)) + 1 if np.any(steps > 0) else scale.size
    down, up = scale[:turn], scale[turn:]
    if np.any(np.diff(down) >= 0) or np.any(np.diff(up) <= 0) or (up.size and up[0] <= down[0]):
        raise SpiceOutputError(f"{plot.path}: the sweep is not one falling run followed by a rising run above its start")
    return Plot(plot.path, plot.title, plot.names, np.concatenate([plot.values[:turn][::-1], plot.values[turn:]]))


def _table_number(path, number, token):
    try:
        return float(token)
    except ValueError:
        raise SpiceOutputError(f"{path}:{number}: {token!r} is not a number") from None


def read_figures(text, names):
    """Read the named figures from lines 'name = number' printed by ngspice.

    Names match without regard to case, as ngspice prints vector names in
    lower case. Each name must appear on exactly one line, with a finite number.
    """
    figures = {}
    for name in names:
        found = []
        for number, line in enumerate(text.splitlines(), 1):
            left, equals, right = line.partition("=")
            if equals and left.strip().lower() == name.lower():
                found.append((number, right.strip()))

        if not found:
            raise SpiceOutputError(f"figure {name!r} is missing")
        if len(found) > 1:
            lines = ", ".join(str(number) for number, _ in found)
            raise SpiceOutputError(f"figure {name!r} is repeated on lines {lines}")

        number, value = found[0]
        try:
            figures[name] = float(value)
        except ValueError:
            raise SpiceOutputError(f"figure {name!r} on line {number} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise SpiceOutputError(f"figure {name!r} on line {number} is not finite: {value!r}")
    return figures
