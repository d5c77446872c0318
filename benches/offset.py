import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches import gm as gm_bench
from benches import model as model_bench
from toddle_rail.ngspice import Corner, SimulationError, header_at, run
from toddle_rail.offset import Trim, worst_offset
from toddle_rail.spice_output import joined_halves, read_table, sweep_halves

ROOT = Path(__file__).resolve().parent.parent
TRIM_INSET = 0.3
SWEEP_STEP = 0.05
REPEAT_TOLERANCE = 1e-6

CIRCUIT = """
.include %(root)s/cells/toddle_rail.spice
.include %(root)s/cells/trim_codes.spice
.param td_code=0 ts_code=0
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 1u
cpad_iref iref 0 1p
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}
%(trim_pins)s
vpd pd 0 0
vchop chop 0 0
vclk clk 0 0
* dc servo: inn follows out shifted by the common mode's distance from mid-supply, so the output
* idles at mid-supply at every common mode and the amplifier's gain adds no error that moves with it
vcm src 0 {vdd/2}
vmid mid 0 {vdd/2}
rsource_p src inp 1k
eservo drive out src mid 1
rsource_n drive inn 1k
cpad_inp inp 0 1p
cpad_inn inn 0 1p
xdut vdd 0 inp inn out iref xo2 xo1 xo0 td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0 pd chop clk toddle_rail
cload out 0 20p
"""

# itl2 at 100, as for the gm decks
MEASURE = """
.options method=gear reltol=1e-5 abstol=1e-13 itl2=100
.control
set appendwrite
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


def offsets(corner, name, sweeps, temp=None):
    """Run one deck of (table, stop, td_code, ts_code) sweeps and read each table back as (vcm, vos, fold).

    fold is the mean of the two folding nodes, at which the model's blocks are held.

    temp replaces the corner's temperature, for the drift bench's runs in the same sample.

    Every reading is a dc sweep that starts at mid-supply and runs to each end, because a lone point
    where one pair's tail is steered off, near either rail, reached ngspice's transient fallback in
    some mismatch samples when solved from scratch.
    """
    lines = []
    for table, stop, td_code, ts_code in sweeps:
        (corner.folder / table).unlink(missing_ok=True)
        lines += [f"alterparam td_code={td_code}", f"alterparam ts_code={ts_code}", "reset"]
        for command in sweep_halves("vcm", 0, stop, SWEEP_STEP, min(stop, gm_bench.sweep_start(corner.vdd, SWEEP_STEP))):
            lines += [command, "let vos = v(inn) - v(inp)", "let fold = (v(xdut.fp) + v(xdut.fn))/2",
                      f"wrdata {table} vos fold", "destroy all"]
    text = (f"offset {name}\n{header_at(corner, temp=temp)}\n.include {corner.netlist}\n"
            + CIRCUIT % {"root": ROOT, "trim_pins": trim_pins()} + MEASURE % {"steps": "\n".join(lines)})
    run(corner.folder, name, text)

    found = []
    for table, *_ in sweeps:
        plot = joined_halves(read_table(corner.folder / table, ["vos", "fold"]))
        found.append((plot.scale, plot.vector("vos"), plot.vector("fold")))
    return found


def sweep_levels(vdd):
    """The common modes of every offset sweep, 0 V to vdd in SWEEP_STEP."""
    return np.round(np.arange(0, vdd + SWEEP_STEP / 2, SWEEP_STEP), 4)


def check_levels(scale, levels, table):
    if scale.size != levels.size or np.any(np.abs(scale - levels) > 1e-6):
        raise SimulationError(f"{table}: {scale.size} points, expected {levels.size} from 0 V to {levels[-1]:g} V "
                              f"in {SWEEP_STEP:g} V steps")


def check_repeat(repeat, measured):
    """A later run of the same sample must give the trim's untrimmed offset again."""
    if abs(at(repeat, TRIM_INSET) - measured.vos_low) > REPEAT_TOLERANCE:
        raise SimulationError(f"untrimmed offset moved from {measured.vos_low:.7f} V to "
                              f"{at(repeat, TRIM_INSET):.7f} V between runs")


def at(sweep, level):
    scale, vos = sweep[:2]
    index = int(np.argmin(np.abs(scale - level)))
    if abs(scale[index] - level) > 1e-6:
        raise SimulationError(f"the sweep holds no point at {level:.4f}")
    return float(vos[index])


class Measured(NamedTuple):
    trim: Trim
    vos_low: float
    vos_high: float
    model: object
    fold: float


def production_trim(corner, temp=None):
    """The two-point trim of this sample: offsets near each rail at code 0 on the transistors, codes solved on the model.

    The codes are those with the smallest predicted worst offset over the offset sweep's common modes.
    """
    vdd = corner.vdd
    low, high = TRIM_INSET, vdd - TRIM_INSET
    (untrimmed,) = offsets(corner, "measure", [("untrimmed.txt", vdd, 0, 0)], temp)
    vos_low, vos_high = at(untrimmed, low), at(untrimmed, high)

    # the model's blocks hold the folding nodes where the amplifier put them
    fold = float(np.mean(untrimmed[2]))
    code = gm_bench.table_code(corner.trim_set)
    fitted = model_bench.fit(corner, model_bench.find_probes(corner.netlist), code, fold, temp)[0]
    levels = sweep_levels(vdd)
    return Measured(fitted.trim(vos_low, vos_high, low, high, levels), vos_low, vos_high, fitted, fold)


def main():
    corner = Corner.from_environment()
    vdd = corner.vdd
    low, high = TRIM_INSET, vdd - TRIM_INSET
    measured = production_trim(corner)
    trim, fitted = measured.trim, measured.model

    levels = sweep_levels(vdd)
    repeat, trimmed = offsets(corner, "trimmed", [
        ("repeat.txt", vdd, 0, 0),
        ("trimmed.txt", vdd, trim.direct.code, trim.shifted.code),
    ])
    check_levels(trimmed[0], levels, "trimmed.txt")
    check_repeat(repeat, measured)

    worst = worst_offset(*trimmed[:2])
    predicted = fitted.trimmed(levels, measured.vos_low, measured.vos_high, low, high, trim)
    worst_predicted = worst_offset(levels, predicted)
    step_shifted, step_direct = fitted.steps(low)[0], fitted.steps(high)[1]
    print(f"codes: shifted {trim.shifted.code} ({trim.shifted.steps} steps), direct {trim.direct.code} "
          f"({trim.direct.steps} steps)", file=sys.stderr)
    print(f"untrimmed_low_mv = {abs(measured.vos_low) * 1e3:.4f}")
    print(f"untrimmed_high_mv = {abs(measured.vos_high) * 1e3:.4f}")
    print(f"step_shifted_mv = {abs(step_shifted) * 1e3:.4f}")
    print(f"step_direct_mv = {abs(step_direct) * 1e3:.4f}")
    print(f"code_shifted = {trim.shifted.steps}")
    print(f"code_direct = {trim.direct.steps}")
    print(f"trim_clamped = {int(trim.shifted.clamped or trim.direct.clamped)}")
    print(f"trimmed_max_mv = {abs(worst.value) * 1e3:.4f}")
    print(f"trimmed_worst_cm_v = {worst.label:.3f}")
    print(f"trimmed_model_mv = {abs(worst_predicted.value) * 1e3:.4f}")
    print(f"trimmed_model_error_mv = {np.abs(predicted - trimmed[1]).max() * 1e3:.4f}")


if __name__ == "__main__":
    main()
