import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# the cascode pairs outside the choppers, as (first, second, kind)
PAIRS = {"folding cascodes": ("xcascode_p", "xcascode_n", "pmos"),
         "mirror cascodes": ("xmirror_cascode_in", "xmirror_cascode_out", "nmos")}
LEVEL = re.compile(r"^level \S+ V: residual (\S+) uV", re.M)


def probe(device, kind):
    return f"@n.xdut.xsumming.{device}.nsg13_hv_{kind}[delvto]"


def thresholds(folder):
    """Each pair's threshold difference in one chop_mc sample, read from that sample's own deck.

    The deck's transient is replaced by an operating point, so the draws are the sample's own.
    """
    deck = (folder / "chopped_1.sp").read_text()
    start, end = deck.index(".control"), deck.index(".endc")
    probes = [probe(device, kind) for first, second, kind in PAIRS.values() for device in (first, second)]
    path = folder / "thresholds.sp"
    path.write_text(deck[:start] + ".control\nop\nprint " + " ".join(probes) + "\n" + deck[end:])
    # the run's own start-up file, which loads the kit's compiled models, is read from its HOME
    home = (folder.parent.parent.parent / "spice").resolve()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(home)})
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in probes:
            values[words[0]] = float(words[2])
    if len(values) != len(probes) or "Transient op started" in done.stdout:
        raise SystemExit(f"{path}: no threshold of every cascode, or no plain operating point")
    return [values[probe(first, kind)] - values[probe(second, kind)] for first, second, kind in PAIRS.values()]


def residual(folder):
    found = [float(value) for value in LEVEL.findall((folder / "command.log").read_text())]
    if len(found) != 2:
        raise SystemExit(f"{folder / 'command.log'}: {len(found)} residuals, not the two trim points")
    return sum(found) / 2


def spread_fit(residuals, deltas):
    """The fit residual = systematic + sum of sensitivity times threshold difference, and the spread
    that it leaves, with one degree of freedom a fitted term."""
    residuals, deltas = np.asarray(residuals, float), np.asarray(deltas, float)
    if deltas.ndim != 2 or len(deltas) != len(residuals) or len(residuals) <= deltas.shape[1] + 2:
        raise SystemExit(f"{len(residuals)} residuals for {deltas.shape} threshold differences, too few to fit")
    matrix = np.column_stack([np.ones(len(residuals)), deltas])
    fit, *_ = np.linalg.lstsq(matrix, residuals, rcond=None)
    return fit, float((residuals - matrix @ fit).std(ddof=len(fit)))


def main(runs):
    folders = sorted(folder for run in runs for folder in Path(run).glob("spec/chop_mc/tt_sample_*"))
    if len(folders) < 6:
        raise SystemExit(f"{len(folders)} chop_mc samples in {', '.join(runs)}, too few to fit")
    with ThreadPoolExecutor(3) as pool:
        deltas = np.array(list(pool.map(thresholds, folders))) * 1e3
    residuals = np.array([residual(folder) for folder in folders])
    fit, rest = spread_fit(residuals, deltas)
    for folder, value, delta in zip(folders, residuals, deltas):
        print(f"{folder.parent.parent.parent.name}/{folder.name}: residual {value:+.3f} uV, "
              + ", ".join(f"{name} {d:+.4f} mV" for name, d in zip(PAIRS, delta)))
    print(f"samples {len(folders)}: mean {residuals.mean():+.3f} uV, spread {residuals.std(ddof=1):.3f} uV")
    print(f"fit: systematic {fit[0]:+.3f} uV, " + ", ".join(f"{name} {value:+.2f} uV/mV"
                                                          for name, value in zip(PAIRS, fit[1:]))
          + f", rest {rest:.3f} uV")
    parts = []
    for (name, (first, _, kind)), sensitivity in zip(PAIRS.items(), fit[1:]):
        drawn = deltas[:, list(PAIRS).index(name)].std(ddof=1)
        parts.append(abs(sensitivity) * drawn)
        print(f"{name}: threshold difference {drawn:.4f} mV over the samples, {parts[-1]:.3f} uV of spread")
    total = np.sqrt(sum(part**2 for part in parts) + rest**2)
    print(f"spread from the fit: {total:.3f} uV")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: residual_spread.py RUN [RUN ...], signoff output folders of chop_mc")
    main(sys.argv[1:])
