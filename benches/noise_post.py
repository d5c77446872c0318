"""Largest input-referred noise contributors at 10 kHz, at the noise bench's worst common mode."""
import os
from pathlib import Path

import numpy as np

from toddle_rail.spice_output import read_raw

FREQUENCY = 10e3
SHOWN = 6

folder = Path(os.environ["SIGNOFF_DIR"])
plot = read_raw(folder / "noise_worst.raw")
index = int(np.argmin(np.abs(plot.scale - FREQUENCY)))
if abs(plot.scale[index] / FREQUENCY - 1) > 0.01:
    raise SystemExit(f"{folder / 'noise_worst.raw'}: no point at {FREQUENCY:g} Hz")


def at_frequency(name):
    return float(abs(plot.vector(name)[index]))


gain = at_frequency("onoise_spectrum") / at_frequency("inoise_spectrum")
names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]

# a device's total is the name that its parts extend
totals = [name for name in names if any(other.startswith(name + "_") or other.startswith(name + " ") for other in names)]
totals += [name for name in names if name not in totals and not any(name.startswith(total) for total in totals)]
ranked = sorted(totals, key=at_frequency, reverse=True)

density = at_frequency("inoise_spectrum") * 1e9
print(f"vn_check_nv = {density:.2f}")
for name in ranked[:SHOWN]:
    share = (at_frequency(name) / gain * 1e9) ** 2 / density**2 * 100
    print(f"contributor {name[len('onoise_'):]}: {at_frequency(name) / gain * 1e9:.2f} nV/rtHz, {share:.1f} % of the power")
