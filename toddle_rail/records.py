import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from toddle_rail.checks import MeasurementError, sweep_arrays
from toddle_rail.spice_output import read_figures, read_table

RUN_FIELDS = ("command", "started", "finished", "exit")
QUANTILES = (0.5, 0.9, 0.95, 0.99)


class Sample(NamedTuple):
    """One mismatch sample of a signoff run: its figures, or the reason it gave none."""

    number: int
    seed: int | None
    figures: dict | None
    curve: tuple | None
    problem: str | None


class RunLog(NamedTuple):
    command: str
    started: str
    finished: str
    exit_code: int
    failed_runs: int
    output: str


class Distribution(NamedTuple):
    count: int
    mean: float
    deviation: float
    least: float
    quantiles: dict
    worst: float
    worst_sample: int


def header_value(folder, pattern, what):
    header = Path(folder) / "header.spice"
    if not header.exists():
        raise MeasurementError(f"{header} is missing")
    found = re.findall(pattern, header.read_text(), re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{header}: {len(found)} {what} lines, expected one")
    return found[0]


def read_curve(path, vdd):
    """An offset sweep over common mode (vcm, vos in volts), from 0 V to vdd, as the offset bench writes it with the folding voltage."""
    plot = read_table(path, ["vos", "fold"])
    vcm, vos = sweep_arrays(f"{path} common mode", plot.scale, vos=plot.vector("vos"))
    if abs(vcm[0]) > 1e-6 or abs(vcm[-1] - vdd) > 1e-6:
        raise MeasurementError(f"{path}: common mode runs from {vcm[0]:g} V to {vcm[-1]:g} V, not 0 V to {vdd:g} V")
    return vcm, vos


def read_sample(folder, number, names, curve_file=None, curve_figure=None):
    """Read one sample's run folder; any problem becomes the sample's problem instead of figures.

    curve_figure names the printed figure (mV) that must equal the curve's largest magnitude,
    to tie the curve to the figures of the same run.
    """
    folder = Path(folder)
    seed = None
    try:
        if not folder.is_dir():
            raise MeasurementError("no run folder")
        seed = int(header_value(folder, r"^\.options?\b.*\bseed=(\d+)", "seed"))
        log = folder / "command.log"
        if not log.exists():
            raise MeasurementError(f"{log.name} is missing")
        text = log.read_text(encoding="latin-1")
        if "Traceback" in text:
            last = text.strip().splitlines()[-1]
            raise MeasurementError(f"the bench stopped with a Python error: {last}")
        figures = read_figures(text, names)

        curve = None
        if curve_file:
            vdd = float(header_value(folder, r"^\.param vdd=(\S+)", "supply"))
            curve = read_curve(folder / curve_file, vdd)
            largest = float(np.max(np.abs(curve[1]))) * 1e3
            if curve_figure and abs(largest - figures[curve_figure]) > 1e-4:
                raise MeasurementError(f"{curve_file} peaks at {largest:.4f} mV, "
                                       f"but the bench printed {curve_figure} = {figures[curve_figure]:.4f}")
    except (ValueError, OSError) as problem:
        return Sample(number, seed, None, None, str(problem))
    return Sample(number, seed, figures, curve, None)


def read_samples(run, bench, corner, count, names, curve_file=None, curve_figure=None):
    """Samples 1 to count of one bench and corner in a signoff run folder."""
    folder = Path(run) / "spec" / bench
    return [read_sample(folder / f"{corner}_sample_{number}", number, names, curve_file, curve_figure)
            for number in range(1, count + 1)]


def stray_runs(run, bench, corner, count):
    """Run folders of the bench that lie outside samples 1 to count, such as another seed's."""
    expected = {f"{corner}_sample_{number}" for number in range(1, count + 1)}
    return sorted(path.name for path in (Path(run) / "spec" / bench).glob("*") if path.name not in expected)


def write_run_log(path, command, started, finished, exit_code, output):
    fields = dict(zip(RUN_FIELDS, (command, started, finished, str(exit_code))))
    Path(path).write_text("".join(f"{key}: {value}\n" for key, value in fields.items()) + "\n" + output)


def read_run_log(path):
    """The header that write_run_log puts above signoff's output, and the failed runs that signoff counted."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing: run the target without reusing a run")
    head, blank, output = path.read_text().partition("\n\n")
    fields = {}
    for line in head.splitlines():
        key, colon, value = line.partition(": ")
        if not colon or key not in RUN_FIELDS or key in fields:
            raise MeasurementError(f"{path}: unexpected header line {line!r}")
        fields[key] = value.strip()
    missing = [key for key in RUN_FIELDS if not fields.get(key)]
    if not blank or missing:
        raise MeasurementError(f"{path}: header lacks {', '.join(missing) or 'its closing blank line'}")
    if not re.fullmatch(r"-?\d+", fields["exit"]):
        raise MeasurementError(f"{path}: exit code {fields['exit']!r} is not a number")

    failed = sum(int(count) for count in re.findall(r"\b(\d+) of \d+ runs failed", output))
    return RunLog(fields["command"], fields["started"], fields["finished"], int(fields["exit"]), failed, output)


def distribution(samples, name):
    """Statistics of one figure over the samples that gave it."""
    numbers = [sample.number for sample in samples if sample.figures]
    values = np.array([sample.figures[name] for sample in samples if sample.figures])
    if values.size == 0:
        raise MeasurementError(f"no sample gave {name}")
    worst = int(np.argmax(values))
    deviation = float(np.std(values, ddof=1)) if values.size > 1 else float("nan")
    quantiles = {share: float(np.quantile(values, share)) for share in QUANTILES}
    return Distribution(values.size, float(np.mean(values)), deviation, float(np.min(values)), quantiles,
                        float(values[worst]), numbers[worst])
