"""Crossover code search and transconductance sweep of the input stage.

The search runs at 3.3 V and 27 C at the corner's process; the sweep runs at
the corner with the code found. Prints flat_pct, xo_code and xo_table_miss.
"""
import re
import sys
from pathlib import Path

import numpy as np

from toddle_rail import gm
from toddle_rail.ngspice import Corner, SimulationError, header_at, run
from toddle_rail.spice_output import read_table

ROOT = Path(__file__).resolve().parent.parent
SEARCH_VDD, SEARCH_TEMP = 3.3, 27
CODES = range(8)
FINE_LOW, FINE_HIGH = 0.5, 1.9

# steps outside and inside the handover's range, coarser for the search, which runs eight codes
SEARCH_STEPS = (0.1, 0.02)
CORNER_STEPS = (0.05, 0.01)
MARGIN = 0.4
TABLE = ROOT / "cells" / "trim_codes.spice"

# tail currents of the two pairs and the follower outputs, probed inside the input stage
TAIL_SHIFTED = "@n.xdut_input.xsteer.xtail_s.nsg13_hv_nmos[ids]"
TAIL_DIRECT = "@n.xdut_input.xsteer.xtail_d.nsg13_hv_nmos[ids]"
FOLLOWER_OUT = "v(xdut_input.shift_p)"

CIRCUIT = """
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 1u
vxo2 xo2 0 {vdd*%(xo2)d}
vxo1 xo1 0 {vdd*%(xo1)d}
vxo0 xo0 0 {vdd*%(xo0)d}

vin inp 0 dc 0 ac 1
xdut_bias vdd 0 iref xo2 xo1 xo0 nb nbc pb pbc vxo bias
xdut_input vdd 0 inp out fp_stage fn_stage nb nbc pb pbc vxo 0 0 0 0 0 0 0 0 0 0 input_stage
vsense_p fp fp_stage 0
vsense_n fn fn_stage 0
xdut_summing vdd 0 fp fn gp gn nb nbc pb pbc stackp stackn summing_stage
xdut_output vdd 0 gp gn out nb pb stackp stackn output_stage

* the top level's wire load estimates
cwire_fp fp 0 40f
cwire_fn fn 0 40f
cwire_gp gp 0 30f
cwire_gn gn 0 30f
cwire_out out 0 60f

* no resistive load, so the output reaches the rails and the pairs stay balanced at vss and vdd
cload out 0 20p
"""

CONTROL = """
.options method=gear reltol=1e-4
.control
set appendwrite
foreach level %(levels)s
  alter vin dc = $level
  ac lin 1 1k 1k
  let gm = mag((i(vsense_p) - i(vsense_n))/(v(inp) - v(out)))
  let shifted = %(shifted)s
  let direct = %(direct)s
  let gain = mag(%(follower)s)
  let level_now = $level
  wrdata %(table)s level_now gm shifted direct gain
  destroy all
end
.endc
.end
"""


def grid(vdd, steps):
    coarse_step, fine_step = steps
    coarse = np.arange(0, vdd + coarse_step / 2, coarse_step)
    fine = np.arange(FINE_LOW, FINE_HIGH + fine_step / 2, fine_step)
    points = np.unique(np.round(np.concatenate([coarse, fine, [vdd]]), 6))
    return points[points <= vdd + 1e-9]


def sweep(corner, name, header, code, vdd, steps):
    bits = {f"xo{bit}": (code >> bit) & 1 for bit in range(3)}
    table = f"{name}.txt"
    (corner.folder / table).unlink(missing_ok=True)
    points = grid(vdd, steps)
    levels = " ".join(f"{level:.4f}" for level in points)
    text = f"gm sweep {name}\n{header}\n.include {corner.netlist}\n" + CIRCUIT % bits + CONTROL % {
        "levels": levels, "table": table, "shifted": TAIL_SHIFTED, "direct": TAIL_DIRECT, "follower": FOLLOWER_OUT}
    run(corner.folder, name, text)

    plot = read_table(corner.folder / table, ["level_now", "gm", "shifted", "direct", "gain"])
    vcm, transconductance, shifted, direct, gain = (plot.vector(name) for name in plot.names[1:])
    if vcm.size != points.size or np.any(np.abs(vcm - points) > 1e-6):
        raise SimulationError(f"{table}: {vcm.size} points, expected {points.size} on the grid asked for")
    share = shifted / (shifted + direct)
    return gm.CodeSweep(code, vcm, transconductance, share, gain), shifted + direct


def table_code(trim_set):
    text = TABLE.read_text()
    found = re.search(r"(?m)^\.param xo_code\s*=\s*'([^']*)'", text)
    if not found:
        raise SimulationError(f"{TABLE} has no xo_code line")
    codes = dict(re.findall(r"trim_set == (\d+) \? (\d+)", found.group(1)))
    if str(trim_set) not in codes:
        raise SimulationError(f"{TABLE} holds no code for trim_set {trim_set}")
    return int(codes[str(trim_set)])


def main():
    corner = Corner.from_environment()

    search_header = header_at(corner, vdd=SEARCH_VDD, temp=SEARCH_TEMP)
    sweeps = [sweep(corner, f"search_{code}", search_header, code, SEARCH_VDD, SEARCH_STEPS)[0] for code in CODES]
    code, rows = gm.choose_code(sweeps, SEARCH_VDD, MARGIN)
    for row in rows:
        print(f"code {row.code}: flat {row.flat_pct:.2f}% at {row.flat_vcm:.3f} V, handover middle "
              f"{row.handover_middle:.3f} V end {row.handover_end:.3f} V, gain drop {row.gain_drop_vcm:.3f} V, "
              f"room {row.room:.3f} V", file=sys.stderr)

    chosen, tail_sum = sweep(corner, "corner", corner.header.read_text(), code, corner.vdd, CORNER_STEPS)
    flat = gm.flatness(chosen.vcm, chosen.gm, corner.vdd)
    crossings = gm.handover(chosen.vcm, chosen.share)
    start = gm.falls_below(chosen.vcm, chosen.share, 0.99)
    if not FINE_LOW + 0.2 <= start <= crossings.end <= FINE_HIGH - 0.2:
        raise SimulationError(f"handover from {start:.3f} V to {crossings.end:.3f} V is not 0.2 V inside the 10 mV grid")
    tail_spread = 100 * (tail_sum.max() - tail_sum.min()) / tail_sum.mean()

    row = next(row for row in rows if row.code == code)
    print(f"flat_pct = {flat.percent:.3f}")
    print(f"flat_worst_cm_v = {flat.vcm:.3f}")
    print(f"gm_mean_us = {flat.mean * 1e6:.2f}")
    print(f"xo_code = {code}")
    print(f"xo_table_miss = {abs(code - table_code(corner.trim_set))}")
    print(f"handover_end_search_v = {row.handover_end:.3f}")
    print(f"gain_drop_search_v = {row.gain_drop_vcm:.3f}")
    print(f"handover_middle_v = {crossings.middle:.3f}")
    print(f"handover_end_v = {crossings.end:.3f}")
    print(f"tail_sum_spread_pct = {tail_spread:.3f}")


if __name__ == "__main__":
    main()
