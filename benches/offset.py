import sys
from pathlib import Path

import numpy as np

from toddle_rail.ngspice import Corner, SimulationError, run
from toddle_rail.offset import trim_codes, worst_offset
from toddle_rail.spice_output import read_table

ROOT = Path(__file__).resolve().parent.parent
TRIM_INSET = 0.3
PROBE_STEPS = 8
SWEEP_STEP = 0.05
REPEAT_TOLERANCE = 1e-6

CIRCUIT = """
.include %(root)s/cells/toddle_rail.spice
.include %(root)s/cells/trim_codes.spice
.param td_code=0 ts_code=0
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 1u
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}
%(trim_pins)s

* dc servo: inn follows out shifted by the common mode's distance from mid-supply, so the output
* idles at mid-supply at every common mode and the amplifier's gain adds no error that moves with it
vcm src 0 {vdd/2}
vmid mid 0 {vdd/2}
rsource_p src inp 1k
eservo drive out src mid 1
rsource_n drive inn 1k
xdut vdd 0 inp inn out iref xo2 xo1 xo0 td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0 toddle_rail
cload out 0 20p
"""

MEASURE = """
.options method=gear reltol=1e-5 abstol=1e-13
.control
%(steps)s
.endc
.end
"""


def trim_pins():
    lines = []
    for word in ("td", "ts"):
        for bit in range(5):
            level = f"floor({word}_code/{2 ** bit}) - 2*floor({word}_code/{2 ** (bit + 1)})"
            lines.append(f"v{word}{bit} {word}{bit} 0 {{vdd*({level})}}")
    return "\n".join(lines)


def at_level(table, td_code, ts_code, levels):
    """Control lines that set both codes and write the offset over an evenly spaced sweep."""
    step = levels[1] - levels[0] if len(levels) > 1 else 1.0
    return f"""alterparam td_code={td_code}
alterparam ts_code={ts_code}
reset
dc vcm {levels[0]:.4f} {levels[-1]:.4f} {step:.4f}
let vos = v(inn) - v(inp)
wrdata {table} vos
destroy all"""


def offsets(corner, name, steps):
    """Run one deck of (table, td_code, ts_code, levels) steps and read each table back."""
    for table, *_ in steps:
        (corner.folder / table).unlink(missing_ok=True)
    text = (f"offset {name}\n.include {corner.header}\n.include {corner.netlist}\n"
            + CIRCUIT % {"root": ROOT, "trim_pins": trim_pins()}
            + MEASURE % {"steps": "\n".join(at_level(*step) for step in steps)})
    run(corner.folder, name, text)

    found = []
    for table, _, _, levels in steps:
        plot = read_table(corner.folder / table, ["vos"])
        if plot.points != len(levels) or np.any(np.abs(plot.scale - np.asarray(levels)) > 1e-6):
            raise SimulationError(f"{table}: {plot.points} points, expected {len(levels)} on the levels asked for")
        found.append((plot.scale, plot.vector("vos")))
    return found


def main():
    corner = Corner.from_environment()
    low, high = TRIM_INSET, corner.vdd - TRIM_INSET

    untrimmed_low, untrimmed_high, shifted_probe, direct_probe = offsets(corner, "measure", [
        ("untrimmed_low.txt", 0, 0, [low]),
        ("untrimmed_high.txt", 0, 0, [high]),
        ("shifted_probe.txt", 0, PROBE_STEPS, [low]),
        ("direct_probe.txt", PROBE_STEPS, 0, [high]),
    ])
    vos_low, vos_high = untrimmed_low[1][0], untrimmed_high[1][0]
    step_shifted = (shifted_probe[1][0] - vos_low) / PROBE_STEPS
    step_direct = (direct_probe[1][0] - vos_high) / PROBE_STEPS
    trim = trim_codes(vos_low, vos_high, step_shifted, step_direct)

    levels = np.round(np.arange(0, corner.vdd + SWEEP_STEP / 2, SWEEP_STEP), 4)
    repeat, trimmed = offsets(corner, "trimmed", [
        ("repeat.txt", 0, 0, [low]),
        ("trimmed.txt", trim.direct.code, trim.shifted.code, levels),
    ])

    # the second run must draw the same sample as the first
    if abs(repeat[1][0] - vos_low) > REPEAT_TOLERANCE:
        raise SimulationError(f"untrimmed offset moved from {vos_low:.7f} V to {repeat[1][0]:.7f} V between runs")

    worst = worst_offset(*trimmed)
    print(f"codes: shifted {trim.shifted.code} ({trim.shifted.steps} steps), direct {trim.direct.code} "
          f"({trim.direct.steps} steps)", file=sys.stderr)
    print(f"untrimmed_low_mv = {abs(vos_low) * 1e3:.4f}")
    print(f"untrimmed_high_mv = {abs(vos_high) * 1e3:.4f}")
    print(f"step_shifted_mv = {abs(step_shifted) * 1e3:.4f}")
    print(f"step_direct_mv = {abs(step_direct) * 1e3:.4f}")
    print(f"trim_clamped = {int(trim.shifted.clamped or trim.direct.clamped)}")
    print(f"trimmed_max_mv = {abs(worst.value) * 1e3:.4f}")
    print(f"trimmed_worst_cm_v = {worst.label:.3f}")


if __name__ == "__main__":
    main()
