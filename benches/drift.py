import sys

import numpy as np

from benches.offset import REPEAT_TOLERANCE, SWEEP_STEP, TRIM_INSET, at, offsets, production_trim
from toddle_rail.checks import sweep_arrays
from toddle_rail.ngspice import Corner, SimulationError
from toddle_rail.offset import worst_offset
from toddle_rail.worst import largest_magnitude

TRIM_TEMP = 27
COLD, HOT = -20, 85


def trimmed_sweep(corner, temp, trim, levels, repeat=False):
    """The trimmed offset over common mode at temp, checked against the common-mode grid."""
    name = f"trimmed_{temp}c".replace("-", "m")
    sweeps = [("repeat.txt", corner.vdd, 0, 0)] if repeat else []
    sweeps.append((f"{name}.txt", corner.vdd, trim.direct.code, trim.shifted.code))
    found = offsets(corner, name, sweeps, temp=temp)

    scale, vos = found[-1][:2]
    if scale.size != levels.size or np.any(np.abs(scale - levels) > 1e-6):
        raise SimulationError(f"sweep at {temp} C: {scale.size} points, expected {levels.size} "
                              f"from 0 V to {corner.vdd:g} V in {SWEEP_STEP:g} V steps")
    vcm, vos = sweep_arrays("vcm", levels, vos=vos)
    return vcm, vos, found[0] if repeat else None


def main():
    corner = Corner.from_environment()
    levels = np.round(np.arange(0, corner.vdd + SWEEP_STEP / 2, SWEEP_STEP), 4)
    measured = production_trim(corner, temp=TRIM_TEMP)
    trim = measured.trim

    vcm, room, repeat = trimmed_sweep(corner, TRIM_TEMP, trim, levels, repeat=True)
    _, cold, _ = trimmed_sweep(corner, COLD, trim, levels)
    _, hot, _ = trimmed_sweep(corner, HOT, trim, levels)

    # the later runs must draw the same sample as the trim's
    if abs(at(repeat, TRIM_INSET) - measured.vos_low) > REPEAT_TOLERANCE:
        raise SimulationError(f"untrimmed offset moved from {measured.vos_low:.7f} V to "
                              f"{at(repeat, TRIM_INSET):.7f} V between runs")

    drift = largest_magnitude((hot - cold) / (HOT - COLD), labels=vcm)
    print(f"codes: shifted {trim.shifted.code} ({trim.shifted.steps} steps), direct {trim.direct.code} "
          f"({trim.direct.steps} steps)", file=sys.stderr)
    print(f"drift_uv_per_c = {abs(drift.value) * 1e6:.4f}")
    print(f"drift_worst_cm_v = {drift.label:.3f}")
    for name, vos in (("cold", cold), ("room", room), ("hot", hot)):
        print(f"trimmed_{name}_max_mv = {abs(worst_offset(vcm, vos).value) * 1e3:.4f}")
    print(f"shifted_code = {trim.shifted.code}")
    print(f"direct_code = {trim.direct.code}")
    print(f"trim_clamped = {int(trim.shifted.clamped or trim.direct.clamped)}")


if __name__ == "__main__":
    main()
