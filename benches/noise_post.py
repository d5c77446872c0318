"""Largest input-referred noise contributors at 10 kHz, and the chopped mode's estimated density at 1 Hz."""
import os
from pathlib import Path

import numpy as np

from toddle_rail.noise import (CHOP_HZ, HIGHEST_HZ, INSIDE_BLOCKS, INSIDE_SUMMING, chopped_density, device_totals,
                               inside, instance_path, outside_contributors, summing_device)
from toddle_rail.spice_output import read_raw

FREQUENCY = 10e3
SHOWN = 6
POINTS = 12
OUTSIDE_SHOWN = 4

SPOT = 1.0

folder = Path(os.environ["SIGNOFF_DIR"])
plot = read_raw(folder / "noise_worst.raw")
index = int(np.argmin(np.abs(plot.scale - FREQUENCY)))
if abs(plot.scale[index] / FREQUENCY - 1) > 0.01:
    raise SystemExit(f"{folder / 'noise_worst.raw'}: no point at {FREQUENCY:g} Hz")


def at_frequency(name):
    return float(abs(plot.vector(name)[index]))


gain = at_frequency("onoise_spectrum") / at_frequency("inoise_spectrum")
ranked = sorted(device_totals(plot.names), key=at_frequency, reverse=True)

density = at_frequency("inoise_spectrum") * 1e9
print(f"vn_check_nv = {density:.2f}")
for name in ranked[:SHOWN]:
    share = (at_frequency(name) / gain * 1e9) ** 2 / density**2 * 100
    print(f"contributor {name[len('onoise_'):]}: {at_frequency(name) / gain * 1e9:.2f} nV/rtHz, {share:.1f} % of the power")


# every instance named inside must be found, so that a renamed device fails here
found = {instance_path(name)[1:3] for name in device_totals(plot.names) if len(instance_path(name)) > 2}
missing = [name for name in INSIDE_SUMMING if ("xsumming", name) not in {(block, summing_device(device))
                                                                         for block, device in found}]
missing += [name for name in INSIDE_BLOCKS if not any(path[0] == name for path in found)]
if missing:
    raise SystemExit(f"{folder / 'noise_worst.raw'}: no noise from {', '.join(sorted(missing))}")

estimates = []
contributors = {}
for point in range(POINTS):
    spectrum = read_raw(folder / f"noise_point_{point}.raw")
    chopped, floor, outer = chopped_density(spectrum, inside, CHOP_HZ, HIGHEST_HZ, SPOT)
    contributors[point] = outside_contributors(spectrum, inside, SPOT, OUTSIDE_SHOWN)
    spot = int(np.argmin(np.abs(spectrum.scale - SPOT)))
    continuous = float(abs(spectrum.vector("inoise_spectrum")[spot]))
    print(f"chopped estimate at point {point}: {chopped * 1e9:.2f} nV/rtHz at {SPOT:g} Hz "
          f"(inside floor {floor * 1e9:.2f}, outside {outer * 1e9:.2f}), continuous {continuous * 1e9:.1f}")
    estimates.append((chopped, floor, outer, continuous, point))

chopped, floor, outer, continuous, point = max(estimates)
outside_point = max(estimates, key=lambda estimate: estimate[2])[4]
for shown in sorted({point, outside_point}):
    listed = ", ".join(f"{name} {density * 1e9:.2f}" for name, density in contributors[shown])
    print(f"largest outside the choppers at point {shown}, nV/rtHz at {SPOT:g} Hz: {listed}")

print(f"chop_1hz_nv = {chopped * 1e9:.3f}")
print(f"chop_floor_nv = {floor * 1e9:.3f}")
print(f"chop_outside_1hz_nv = {estimates[outside_point][2] * 1e9:.3f}")
print(f"chop_outside_point = {outside_point}")
print(f"continuous_1hz_nv = {continuous * 1e9:.2f}")
print(f"chop_worst_point = {point}")
