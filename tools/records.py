import argparse
import csv
import math
import shlex
import subprocess
import sys
import textwrap
import tomllib
from collections import Counter
from pathlib import Path
from typing import NamedTuple

from benches.drift import COLD, HOT, TRIM_TEMP
from toddle_rail.checks import MeasurementError
from toddle_rail.records import QUANTILES, distribution, read_run_log, read_samples, stray_runs, write_run_log

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/toddle_rail.toml"
LIMITS = ROOT / "signoff" / "toddle_rail.limits.toml"
CORNER = "tt"
RECORDS = ROOT / "build" / "records"


class Record(NamedTuple):
    name: str
    target: str
    bench: str
    row: str
    figure: str
    names: tuple
    samples: int
    curve_file: str | None = None


OFFSET = Record("offset_mc", "offset-mc", "offset", "offset_trimmed", "trimmed_max_mv",
                ("untrimmed_low_mv", "untrimmed_high_mv", "step_shifted_mv", "step_direct_mv", "trim_clamped",
                 "trimmed_max_mv", "trimmed_worst_cm_v", "trimmed_model_mv", "trimmed_model_error_mv"), 200,
                "trimmed.txt")
DRIFT = Record("drift", "drift", "drift", "offset_drift", "drift_uv_per_c",
               ("drift_uv_per_c", "drift_worst_cm_v", "trimmed_cold_max_mv", "trimmed_room_max_mv",
                "trimmed_hot_max_mv", "shifted_code", "direct_code", "trim_clamped"), 50)
KINDS = {record.target: record for record in (OFFSET, DRIFT)}


def now():
    return subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M:%S UTC"], capture_output=True, text=True, check=True).stdout.strip()


def simulate(record, samples, jobs, out, log):
    """Run the bench's samples through signoff and keep its output with the command and dates."""
    command = ["signoff", "sim", CONFIG, record.bench, "--corner", CORNER, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    started = now()
    print(f"{started}: {shlex.join(command)}", file=sys.stderr)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    write_run_log(log, shlex.join(command), started, now(), done.returncode, done.stdout + done.stderr)
    sys.stderr.write(done.stdout + done.stderr)


def planned_samples(command):
    words = shlex.split(command)
    if words.count("--samples") != 1 or words.index("--samples") + 1 >= len(words):
        raise MeasurementError(f"the run's command {command!r} gives no single --samples")
    count = words[words.index("--samples") + 1]
    if not count.isdigit() or int(count) < 1:
        raise MeasurementError(f"the run's command gives --samples {count!r}")
    return int(count)


def number(value, form="{:.4f}"):
    return "-" if value is None or math.isnan(value) else form.format(value)


def table(rows, header=True):
    lines = [".. list-table::"] + (["   :header-rows: 1"] if header else []) + [""]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def paragraph(text):
    return textwrap.wrap(text, 100) + [""]


def section(title):
    return [title, "-" * len(title), ""]


def distribution_table(samples, name, unit):
    found = distribution(samples, name)
    heading = ["Samples measured", f"Mean ({unit})", f"Standard deviation ({unit})", f"Least ({unit})"]
    heading += [f"{share:.0%} quantile ({unit})" for share in QUANTILES] + [f"Worst ({unit})"]
    row = [str(found.count), number(found.mean), number(found.deviation), number(found.least)]
    row += [number(found.quantiles[share]) for share in QUANTILES]
    row += [f"{number(found.worst)} (sample {found.worst_sample})"]
    return table([heading, row]), found


def write_record(record, samples, run, problems, limit, unit):
    planned = len(samples)
    measured = [sample for sample in samples if sample.figures]
    seeds = sorted(sample.seed for sample in samples if sample.seed is not None)
    over = [sample for sample in measured if sample.figures[record.figure] > limit]
    clamped = sum(1 for sample in measured if sample.figures["trim_clamped"])
    failed = [sample for sample in samples if sample.problem]
    seed_text = f"{seeds[0]} to {seeds[-1]}, as read from each run's header" if seeds else "none read"

    if record is OFFSET:
        title = "Trimmed offset Monte Carlo"
        lines = paragraph(
            "The offset bench trims each mismatch sample with the two-point production trim at tt (3.3 V, 27 C)"
            " and sweeps the trimmed input offset over common mode from 0 V to VDD. The trim measures the untrimmed"
            " offset on the transistors at 0.3 V and VDD - 0.3 V and solves both codes on the model of errors and"
            " noise, fitted to block runs in the same sample. Its figure is the largest magnitude of the trimmed"
            " offset over common mode.")
    else:
        title = "Trimmed offset drift"
        lines = paragraph(
            f"The drift bench trims each mismatch sample at tt (3.3 V) and {TRIM_TEMP} C with the two-point"
            f" production trim, then sweeps the trimmed input offset over common mode from 0 V to VDD at {COLD} C,"
            f" {TRIM_TEMP} C and {HOT} C with the same codes. Its figure is the largest magnitude over common mode"
            f" of the offset change from {COLD} C to {HOT} C divided by {HOT - COLD} K.")
    lines += paragraph("The input stage is its extracted netlist and the other stages are schematics, as in the"
                       " models configuration. Quantiles interpolate linearly between the measured samples.")

    lines += section("Run") + table([
        ["Command", f"``{run.command}``"],
        ["Samples", f"{planned} (samples 1 to {planned})"],
        ["ngspice seeds", seed_text],
        ["Started", run.started],
        ["Finished", run.finished],
        ["signoff exit code", str(run.exit_code)],
    ], header=False)

    lines += section("Trimmed offset" if record is OFFSET else "Drift")
    if measured:
        rows, found = distribution_table(samples, record.figure, unit)
        lines += rows
    else:
        lines += ["No sample gave a value.", ""]

    passed = len(measured) - len(over)
    text = f"{clamped} of {len(measured)} measured samples had a DAC code clamped at full scale."
    if record is OFFSET:
        text += (f" The yield against the specification's {limit:.1f} {unit} is {passed} of {planned} samples"
                 f" ({passed / planned:.1%}), where a failed or missing sample counts as a loss.")
    else:
        text += (f" {len(over)} of {len(measured)} measured samples drift by more than {limit:.1f} {unit}, the"
                 f" stretch row's limit, and {passed} of {planned} samples meet it.")
    lines += paragraph(text)
    if over and record is OFFSET:
        lines += paragraph(f"Samples over {limit:.1f} {unit}: " + ", ".join(
            f"{sample.number} ({number(sample.figures[record.figure])} {unit})" for sample in over) + ".")

    if record is OFFSET and measured:
        lines += section("The model's prediction")
        lines += paragraph("The model predicts each sample's trimmed offset over common mode from the two untrimmed"
                           " readings and the codes. Its worst magnitude over common mode (mV):")
        lines += distribution_table(samples, "trimmed_model_mv", unit)[0]
        lines += paragraph("The largest difference over common mode between the predicted and the measured trimmed"
                           " offset (mV):")
        lines += distribution_table(samples, "trimmed_model_error_mv", unit)[0]

    if record is DRIFT and measured:
        rows = [["Temperature (C)", "Mean of the worst trimmed offset (mV)", "Worst (mV)"]]
        for temp, name in ((COLD, "cold"), (TRIM_TEMP, "room"), (HOT, "hot")):
            found = distribution(samples, f"trimmed_{name}_max_mv")
            rows.append([str(temp), number(found.mean), f"{number(found.worst)} (sample {found.worst_sample})"])
        lines += paragraph("The trimmed offset's largest magnitude over common mode at each temperature:") + table(rows)
        places = Counter(sample.figures["drift_worst_cm_v"] for sample in measured)
        lines += paragraph("The common mode where each sample drifts most:")
        rows = [["Common mode (V)", "Samples"]]
        rows += [[f"{level:.2f}", str(count)] for level, count in sorted(places.items())]
        lines += table(rows)

    lines += section("Failed or missing samples")
    if failed or problems:
        rows = [["Sample", "Reason"]] + [[str(sample.number), sample.problem] for sample in failed]
        rows += [["run", problem] for problem in problems]
        lines += table(rows)
    else:
        lines += ["None.", ""]

    head = [f".. generated by tools/records.py (make {record.target}) from one signoff run, never edit by hand", "",
            title, "=" * len(title), ""]
    return "\n".join(head + lines).rstrip() + "\n"


def write_curves(path, samples):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "vcm_v", "vos_mv"])
        for sample in samples:
            if sample.curve is None:
                continue
            for vcm, vos in zip(*sample.curve):
                writer.writerow([sample.number, f"{vcm:.4f}", f"{vos * 1e3:.6f}"])


def make_record(record, run_folder, log, curves=None):
    """Read a finished run, write its record, and return the problems that fail the target with the record's path.

    A run shorter than the record's own count is for trying the target out, so its record stays in build/records.
    """
    run = read_run_log(log)
    samples_planned = planned_samples(run.command)
    if samples_planned == record.samples:
        document = ROOT / "doc" / "records" / f"{record.name}.rst"
    else:
        document = RECORDS / f"{record.name}.rst"
    spec = next(row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == record.row)
    samples = read_samples(run_folder, record.bench, CORNER, samples_planned, record.names, record.curve_file,
                           record.figure if record.curve_file else None)

    problems = []
    failed = sum(1 for sample in samples if sample.problem)
    if run.exit_code not in (0, 1):
        problems.append(f"signoff exited with {run.exit_code}")
    if run.failed_runs > failed:
        problems.append(f"signoff counted {run.failed_runs} failed runs, the run folders show {failed}")
    stray = stray_runs(run_folder, record.bench, CORNER, samples_planned)
    if stray:
        problems.append(f"runs outside samples 1 to {samples_planned}: {', '.join(stray)}")

    document.parent.mkdir(parents=True, exist_ok=True)
    document.write_text(write_record(record, samples, run, problems, float(spec["max"]), spec["unit"]))
    if curves is not None:
        write_curves(curves, samples)
    return [f"sample {sample.number}: {sample.problem}" for sample in samples if sample.problem] + problems, document


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--samples", type=int)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="read the last run again instead of simulating")
    arguments = parser.parse_args()

    record = KINDS[arguments.kind]
    out = ROOT / "build" / "signoff" / f"records.{record.name}"
    RECORDS.mkdir(parents=True, exist_ok=True)
    log = RECORDS / f"{record.name}.signoff.log"
    curves = RECORDS / f"{record.name}_curves.csv" if record.curve_file else None

    if not arguments.reuse:
        samples = arguments.samples or record.samples
        if samples < 1:
            raise SystemExit(f"{record.target}: at least one sample is needed")
        simulate(record, samples, arguments.jobs, out, log)
    try:
        problems, document = make_record(record, out, log, curves)
    except MeasurementError as error:
        raise SystemExit(f"{record.target}: {error}") from None

    print(f"wrote {document.relative_to(ROOT)}" + (f" and {curves.relative_to(ROOT)}" if curves else ""))
    if problems:
        print(f"{record.target}: {len(problems)} problems", *problems, sep="\n  ", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
