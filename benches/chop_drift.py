import sys

from benches.chop import transients
from benches.drift import COLD, HOT, TRIM_TEMP
from benches.offset import TRIM_INSET, production_trim
from toddle_rail.ngspice import Corner
from toddle_rail.worst import largest_magnitude


def main():
    corner = Corner.from_environment()
    levels = [TRIM_INSET, round(corner.vdd - TRIM_INSET, 4)]
    trim = production_trim(corner, temp=TRIM_TEMP).trim
    print(f"codes: shifted {trim.shifted.code} ({trim.shifted.steps} steps), direct {trim.direct.code} "
          f"({trim.direct.steps} steps)", file=sys.stderr)

    residuals = {}
    for temp in (COLD, TRIM_TEMP, HOT):
        name = f"chopped_{temp}c".replace("-", "m")
        found = transients(corner, name, trim.direct.code, trim.shifted.code, levels, temp=temp)
        residuals[temp] = [figures["residual"] for figures in found]
        print(f"{temp} C: residual " + ", ".join(f"{value * 1e6:+.3f} uV at {level:.2f} V"
                                                 for value, level in zip(residuals[temp], levels)), file=sys.stderr)

    drift = largest_magnitude([(hot - cold) / (HOT - COLD) for hot, cold in zip(residuals[HOT], residuals[COLD])],
                              labels=levels)
    print(f"drift_uv_per_c = {abs(drift.value) * 1e6:.5f}")
    print(f"drift_worst_cm_v = {drift.label:.3f}")
    for temp, values in residuals.items():
        label = {COLD: "cold", TRIM_TEMP: "room", HOT: "hot"}[temp]
        print(f"residual_{label}_uv = {max(abs(value) for value in values) * 1e6:.4f}")


if __name__ == "__main__":
    main()
