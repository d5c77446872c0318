import sys

from benches.offset import check_levels, check_repeat, offsets, production_trim, sweep_levels
from toddle_rail.checks import sweep_arrays
from toddle_rail.ngspice import Corner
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
    check_levels(scale, levels, f"{name}.txt")
    vcm, vos = sweep_arrays("vcm", levels, vos=vos)
    return vcm, vos, found[0] if repeat else None


def main():
    corner = Corner.from_environment()
    levels = sweep_levels(corner.vdd)
    measured = production_trim(corner, temp=TRIM_TEMP)
    trim = measured.trim

    vcm, room, repeat = trimmed_sweep(corner, TRIM_TEMP, trim, levels, repeat=True)
    _, cold, _ = trimmed_sweep(corner, COLD, trim, levels)
    _, hot, _ = trimmed_sweep(corner, HOT, trim, levels)

    # the later runs must draw the same sample as the trim's
    check_repeat(repeat, measured)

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
