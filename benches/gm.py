import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

from toddle_rail import gm
from toddle_rail.netlist import current, flatten, widest_group
from toddle_rail.ngspice import Corner, SimulationError, header_at, run
from toddle_rail.spice_output import joined_halves, read_table, sweep_halves

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "toddle_rail.spice"
TABLE = ROOT / "cells" / "trim_codes.spice"
BLOCKS = ("bias", "chop_clock", "chopper", "input_chopper", "input_stage", "summing_stage", "output_stage")
CHOPPERS = ("chopper", "input_chopper")

SEARCH_VDD, SEARCH_TEMP = 3.3, 27
CODES = range(8)
MARGIN = 0.4
DC_STEP = 0.01
DC_COLUMNS = ["shifted", "direct", "follower", "fold_p", "fold_n", "inn"]

# ac levels, finer from 0.2 V below the handover to 0.2 V above it
COARSE_STEP, FINE_STEP = 0.05, 0.01
FINE_MARGIN = 0.2

# the review's trim case: shifted dac at 8 steps, gm read through the handover
DAC_STEPS = 8
DAC_WINDOW = (1.0, 1.3)

SUPPLIES = """
vdd vdd 0 %(vdd)s
vbench bench 0 %(vdd)s
iref bench iref 1u
cpad_iref iref 0 1p
%(pins)s
"""

# dc servo: inn follows out shifted by the common mode's distance from mid-supply, so the output
# idles at mid-supply and both pairs stay balanced from vss to vdd
LOOP = """
vmid mid 0 %(mid)s
vin src 0 dc 0
rsource_p src inp 1k
eservo drive out src mid 1
rsource_n drive inn 1k
cpad_inp inp 0 1p
cpad_inn inn 0 1p
vsense_p fp_stage fp 0
vsense_n fn_stage fn 0
"""

# the input stage alone at the loop's dc point: differential ac drive through 1 kohm each side,
# folding nodes held at the voltages that the summing stage gave them, so they are ac ground
HELD = """
vin src 0 dc 0 ac 0.5
rsource_p src inp 1k
vinn drive 0 dc 0 ac -0.5
rsource_n drive inn 1k
cpad_inp inp 0 1p
cpad_inn inn 0 1p
vhold_p fp_stage 0 dc 0
vhold_n fn_stage 0 dc 0
"""


def top_level(blocks=None):
    """The amplifier's top level as bench lines, with the input stage's folding outputs on fp_stage and fn_stage.

    blocks limits the instances to those of the cells named, with the wire loads on their nets.
    """
    text = TOP.read_text()
    found = re.search(r"(?ms)^\.subckt toddle_rail (.*?)$(.*?)^\.ends", text)
    if not found:
        raise SimulationError(f"{TOP}: no subcircuit toddle_rail")
    nets = {port: port for port in found.group(1).split()}
    nets["vss"] = "0"

    instances, loads = [], []
    for line in found.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() == "x":
            positional = [index for index, word in enumerate(words[1:], 1) if "=" not in word][:-1]
        else:
            positional = [1, 2]
        for index in positional:
            words[index] = nets.get(words[index], words[index])
        if words[0].lower() == "xinput":
            words = [{"fp": "fp_stage", "fn": "fn_stage"}.get(word, word) for word in words]
        (instances if words[0][0].lower() == "x" else loads).append(words)

    if not any(words[0].lower() == "xinput" for words in instances):
        raise SimulationError(f"{TOP}: no instance xinput of the input stage")
    if blocks is not None:
        # a chopper left out stands in its straight position, as with chop low
        straight = {}
        for words in instances:
            if words[-1] in CHOPPERS and words[-1] not in blocks:
                a, b, ya, yb = words[3:7]
                straight.update({ya: a, yb: b})
        instances = [[straight.get(word, word) for word in words] for words in instances if words[-1] in blocks]
        used = {word for words in instances for word in words[1:-1]}
        loads = [words for words in loads if words[1] in used and words[2] in used]
    return "\n".join(" ".join(words) for words in instances + loads)


def pins(vdd, code, shifted_steps=0):
    """Static trim pins as literal levels: crossover code, direct dac at 0, shifted dac at shifted_steps."""
    levels = {f"xo{bit}": (code >> bit) & 1 for bit in range(3)}
    levels.update({f"td{bit}": 0 for bit in range(5)})
    levels.update({f"ts{bit}": (shifted_steps >> bit) & 1 for bit in range(5)})
    levels.update({"pd": 0, "chop": 0, "clk": 0})
    return "\n".join(f"v{name} {name} 0 dc {vdd * level:g}" for name, level in levels.items())


def tail_probes(netlist):
    """The tail devices of each pair, found in the netlist by their connections (gate on the diode, source on vss)."""
    devices = flatten(Path(netlist).read_text(), "input_stage")
    return {side: widest_group(devices, "sg13_hv_nmos", g=gate, s="vss")
            for side, gate in (("shifted", "ref_s"), ("direct", "ref_d"))}


def blocks(netlist):
    """The netlist that signoff gives, and the schematic of every other block of the amplifier."""
    text = Path(netlist).read_text()
    lines = [f".include {netlist}"]
    for block in BLOCKS:
        if not re.search(rf"(?mi)^\.subckt {block}\s", text):
            lines.append(f".include {ROOT / 'cells' / block}.spice")
    return "\n".join(lines)


# itl2 at 100, the iteration limit of an operating point, because at ngspice's default of 50 the
# first point of a dc sweep failed gmin stepping at common modes where a plain op converged
def deck(corner, title, header, vdd, code, circuit, control, shifted_steps=0):
    return (f"{title}\n{header}\n{blocks(corner.netlist)}\n"
            + SUPPLIES % {"vdd": f"{vdd:g}", "pins": pins(vdd, code, shifted_steps)} + circuit
            + "\n.options method=gear reltol=1e-4 itl2=100\n.control\nset appendwrite\n" + control + "\n.endc\n.end\n")


def loop_circuit(vdd):
    return LOOP % {"mid": f"{vdd / 2:g}"} + top_level()


def sweep_start(vdd, step):
    """Mid-supply on the sweep's grid, where both pairs carry current and the first point is found directly."""
    return round(vdd / 2 / step) * step


def dc_lines(probes, vdd, table):
    saved = " ".join(device.probe("xinput") for device in probes["shifted"] + probes["direct"])
    return "\n".join(dc_half(probes, saved, command, table) for command in
                     sweep_halves("vin", 0, vdd, DC_STEP, sweep_start(vdd, DC_STEP)))


def dc_half(probes, saved, command, table):
    return f"""save all {saved}
{command}
let shifted = {current(probes["shifted"], "xinput")}
let direct = {current(probes["direct"], "xinput")}
let follower = v(xinput.shift_p)
let fold_p = v(fp)
let fold_n = v(fn)
let inn = v(inn)
wrdata {table} {" ".join(DC_COLUMNS)}
destroy all"""


def read_dc(path, vdd):
    """The closed-loop dc sweep: common mode and a dict of DC_COLUMNS."""
    plot = joined_halves(read_table(path, DC_COLUMNS))
    vcm = plot.scale
    expected = np.round(np.arange(0, vdd + DC_STEP / 2, DC_STEP), 6)
    if vcm.size != expected.size or np.any(np.abs(vcm - expected) > 1e-6):
        raise SimulationError(f"{path}: {vcm.size} points, expected {expected.size} from 0 V to {vdd:g} V")
    return vcm, {name: plot.vector(name) for name in DC_COLUMNS}


def search(corner, probes):
    """Crossover code at 3.3 V and 27 C from dc sweeps of tail share and follower gain, all eight codes in one run."""
    tables = {code: corner.folder / f"search_{code}.txt" for code in CODES}
    for table in tables.values():
        table.unlink(missing_ok=True)

    control = []
    for code, table in tables.items():
        control += [f"alter vxo{bit} dc = {SEARCH_VDD * ((code >> bit) & 1):g}" for bit in range(3)]
        control.append(dc_lines(probes, SEARCH_VDD, table.name))
    header = header_at(corner, vdd=SEARCH_VDD, temp=SEARCH_TEMP)
    run(corner.folder, "search", deck(corner, "gm code search", header, SEARCH_VDD, 0, loop_circuit(SEARCH_VDD),
                                      "\n".join(control)))

    sweeps = []
    for code, table in tables.items():
        vcm, columns = read_dc(table, SEARCH_VDD)
        share = columns["shifted"] / (columns["shifted"] + columns["direct"])
        sweeps.append(gm.CodeSweep(code, vcm, share, gm.slope(vcm, columns["follower"])))
    return gm.choose_code(sweeps, MARGIN)


def operating_points(corner, probes, code, shifted_steps=0, name="corner_dc"):
    """The whole amplifier's closed-loop dc sweep at the corner."""
    table = corner.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    run(corner.folder, name, deck(corner, "gm operating points", corner.header.read_text(), corner.vdd, code,
                                  loop_circuit(corner.vdd), dc_lines(probes, corner.vdd, table.name), shifted_steps))
    return read_dc(table, corner.vdd)


def ac_grid(low, high, fine_low, fine_high):
    """Levels on the 10 mV grid of the dc sweep: 50 mV steps, 10 mV from fine_low to fine_high."""
    fine_low, fine_high = np.floor(fine_low / FINE_STEP) * FINE_STEP, np.ceil(fine_high / FINE_STEP) * FINE_STEP
    coarse = np.arange(low, high + COARSE_STEP / 2, COARSE_STEP)
    fine = np.arange(max(low, fine_low), min(high, fine_high) + FINE_STEP / 2, FINE_STEP)
    points = np.unique(np.round(np.concatenate([coarse, fine, [low, high]]), 6))
    return points[(points >= low - 1e-9) & (points <= high + 1e-9)]


def transconductance(corner, code, vcm, columns, levels, shifted_steps=0, name="corner_ac"):
    """Short-circuit Gm of the input stage at each level, each at its own closed-loop dc point."""
    table = corner.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    control = []
    for level in levels:
        index = int(np.argmin(np.abs(vcm - level)))
        if abs(vcm[index] - level) > 1e-6:
            raise SimulationError(f"level {level:.4f} V is not on the dc sweep's grid")
        control += [f"alter vin dc = {level:.4f}", f"alter vinn dc = {columns['inn'][index]:.9f}",
                    f"alter vhold_p dc = {columns['fold_p'][index]:.9f}",
                    f"alter vhold_n dc = {columns['fold_n'][index]:.9f}",
                    "ac lin 1 1k 1k",
                    "let gm = mag((i(vhold_p) - i(vhold_n))/(v(inp) - v(inn)))",
                    f"let level_now = {level:.4f}",
                    f"wrdata {table.name} level_now gm",
                    "destroy all"]
    circuit = HELD + top_level({"bias", "input_stage"})
    run(corner.folder, name, deck(corner, "gm of the input stage", corner.header.read_text(), corner.vdd, code,
                                  circuit, "\n".join(control), shifted_steps))

    plot = read_table(table, ["level_now", "gm"])
    found = plot.vector("level_now")
    if found.size != levels.size or np.any(np.abs(found - levels) > 1e-6):
        raise SimulationError(f"{table}: {found.size} points, expected {levels.size} on the levels asked for")
    return plot.vector("gm")


def dac_case(corner, probes, code):
    """Gm through the handover with the shifted dac at 0 and at DAC_STEPS steps; the largest change in percent."""
    levels = ac_grid(*DAC_WINDOW, *DAC_WINDOW)
    found = []
    for steps in (0, DAC_STEPS):
        vcm, columns = operating_points(corner, probes, code, steps, f"dac_{steps}_dc")
        found.append(transconductance(corner, code, vcm, columns, levels, steps, f"dac_{steps}_ac"))
    change = 100 * np.abs(found[1] - found[0]) / found[0]
    return float(change.max()), float(found[0].mean()), float(found[1].mean())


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
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", action="store_true", help="run the production table's code without a search")
    parser.add_argument("--dac-case", action="store_true", help="only the gm change under a shifted dac code")
    options = parser.parse_args()
    corner = Corner.from_environment()
    started = time.monotonic()
    probes = tail_probes(corner.netlist)

    # a search still runs and prints its code when the table lacks this trim_set, so that the
    # table can be written from it, but the bench then fails
    try:
        tabled = table_code(corner.trim_set)
    except SimulationError as missing:
        if options.table or options.dac_case:
            raise
        tabled, missing_table = None, missing
    else:
        missing_table = None

    if options.dac_case:
        change, mean_off, mean_on = dac_case(corner, probes, tabled)
        print(f"dac_gm_change_pct = {change:.4f}")
        print(f"dac_gm_mean_off_us = {mean_off * 1e6:.2f}")
        print(f"dac_gm_mean_on_us = {mean_on * 1e6:.2f}")
        print(f"bench time {time.monotonic() - started:.0f} s", file=sys.stderr)
        return

    code = tabled
    if not options.table:
        code, rows = search(corner, probes)
        for row in rows:
            print(f"code {row.code}: handover middle {row.handover_middle:.3f} V end {row.handover_end:.3f} V, "
                  f"gain drop {row.gain_drop_vcm:.3f} V, room {row.room:.3f} V", file=sys.stderr)
        chosen = next(row for row in rows if row.code == code)
        if tabled is not None:
            print(f"xo_table_miss = {abs(code - tabled)}")
        print(f"handover_end_search_v = {chosen.handover_end:.3f}")
        print(f"gain_drop_search_v = {chosen.gain_drop_vcm:.3f}")

    vcm, columns = operating_points(corner, probes, code)
    shifted, direct = columns["shifted"], columns["direct"]
    share = shifted / (shifted + direct)
    start, end = gm.falls_below(vcm, share, 0.99), gm.falls_below(vcm, share, 0.01)
    if not 0 < start <= end < corner.vdd:
        raise SimulationError(f"the handover runs from {start:.3f} V to {end:.3f} V, not inside the supply")
    levels = ac_grid(0.0, corner.vdd, start - FINE_MARGIN, end + FINE_MARGIN)
    transconductances = transconductance(corner, code, vcm, columns, levels)

    flat = gm.flatness(levels, transconductances, corner.vdd)
    crossings = gm.handover(vcm, share)
    tail_sum = shifted + direct
    balance = np.abs(vcm - columns["inn"]).max()

    print(f"flat_pct = {flat.percent:.3f}")
    print(f"flat_worst_cm_v = {flat.vcm:.3f}")
    print(f"gm_mean_us = {flat.mean * 1e6:.2f}")
    print(f"gm_low_us = {transconductances.min() * 1e6:.2f}")
    print(f"gm_high_us = {transconductances.max() * 1e6:.2f}")
    print(f"input_balance_mv = {balance * 1e3:.4f}")
    print(f"xo_code = {code}")
    print(f"xo_spare_below = {code}")
    print(f"xo_spare_above = {max(CODES) - code}")
    print(f"xo_spare_codes = {min(code, max(CODES) - code)}")
    print(f"handover_middle_v = {crossings.middle:.3f}")
    print(f"handover_end_v = {crossings.end:.3f}")
    print(f"tail_shifted_ua = {shifted[0] * 1e6:.4f}")
    print(f"tail_direct_ua = {direct[-1] * 1e6:.4f}")
    print(f"tail_ratio = {shifted[0] / direct[-1]:.5f}")
    print(f"tail_sum_spread_pct = {100 * (tail_sum.max() - tail_sum.min()) / tail_sum.mean():.3f}")
    for level, value in zip(levels, transconductances):
        print(f"gm at {level:.2f} V: {value * 1e6:.3f} uS", file=sys.stderr)
    print(f"bench time {time.monotonic() - started:.0f} s", file=sys.stderr)
    if missing_table is not None:
        raise missing_table


if __name__ == "__main__":
    main()
