import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from benches import gm as gm_bench
from toddle_rail import gm, model
from toddle_rail.netlist import current, flatten, widest_group
from toddle_rail.noise import device_totals
from toddle_rail.ngspice import Corner, SimulationError, header_at, run
from toddle_rail.spice_output import read_raw, read_table

DC_STEP = 0.01
DIFFERENTIAL = 1e-3
DAC_STEPS = 8

# pair device alone: drain 0.5 V above its source, at source 0 and at vdd - 0.8 V, the top of the
# pairs' common-source range
DEVICE_DRAIN = 0.5
DEVICE_SOURCE_DROP = 0.8
GATE_STEP = 5e-4
TAIL_FRACTIONS = (0.25, 0.5, 1.0)
DAC_UNIT = 0.0045

# .noise of the whole amplifier as a follower, 0.1 V inside each rail and at the handover's middle
NOISE_INSET = 0.1
NOISE_FREQUENCIES = (10e3, 100e3)
NOISE_BENCH = """
vmid mid 0 %(mid)s
rload out mid 20k
cload out 0 20p
vin inp 0 dc 0 ac 1
xdut vdd 0 inp out out iref xo2 xo1 xo0 td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0 pd chop clk toddle_rail
"""
# the clock stands still in the continuous mode, and the input chopper's switches sit in series with
# the input stage's gates
BLOCK_GROUPS = {"xbias": "bias", "xclock": "bias", "xchop_in": "input_stage_rest", "xsumming": "summing_stage",
                "xoutput": "output_stage"}

BLOCK_COLUMNS = ["shifted", "direct", "keeper_s", "keeper_d", "follower", "fold_current"]
DEVICE_COLUMNS = ["shifted", "direct"]

# input stage and bias alone: inputs through 1 kohm, inn below inp by vdiff, folding nodes held
BLOCK_BENCH = """
vin src 0 dc 0
rsource_p src inp 1k
vdiff src drive dc 0
rsource_n drive inn 1k
cpad_inp inp 0 1p
cpad_inn inn 0 1p
vhold_p fp_stage 0 dc %(fold)s
vhold_n fn_stage 0 dc %(fold)s
"""


@dataclass(frozen=True)
class Probes:
    tails: dict
    keepers: dict
    pairs: dict


def find_probes(netlist):
    devices = flatten(Path(netlist).read_text(), "input_stage")
    keepers = {side: widest_group(devices, "sg13_hv_nmos", d=f"common_{side[0]}", g="nb", s="vss")
               for side in ("shifted", "direct")}
    pairs = {"shifted": widest_group(devices, "sg13_hv_nmos", d="fp", g="shift_p", s="common_s")[0],
             "direct": widest_group(devices, "sg13_hv_nmos", d="fp", g="inp", s="common_d")[0]}
    return Probes(gm_bench.tail_probes(netlist), keepers, pairs)


def pin_levels(vdd, code):
    levels = {f"xo{bit}": (code >> bit) & 1 for bit in range(3)}
    levels.update({f"{word}{bit}": 0 for word in ("td", "ts") for bit in range(5)})
    levels.update({"pd": 0, "chop": 0, "clk": 0})
    return "\n".join(f"v{name} {name} 0 dc {vdd * level:g}" for name, level in levels.items())


def block_sweeps(corner, probes, code, fold, header):
    """Dc sweeps of the input stage and bias: plain, with 1 mV across the inputs, and with each dac at 8 steps."""
    cases = {"plain": ([], 0.0), "differential": ([], DIFFERENTIAL),
             "dac_shifted": ([f"ts{bit}" for bit in range(4) if DAC_STEPS >> bit & 1], 0.0),
             "dac_direct": ([f"td{bit}" for bit in range(4) if DAC_STEPS >> bit & 1], 0.0)}
    every = [device for group in (*probes.tails.values(), *probes.keepers.values()) for device in group]
    saved = " ".join(device.probe("xinput") for device in every)
    vdd = corner.vdd
    lines = []
    for name, (high_pins, differential) in cases.items():
        (corner.folder / f"block_{name}.txt").unlink(missing_ok=True)
        lines += [f"alter v{pin} dc = {vdd:g}" for pin in high_pins]
        lines += [f"alter vdiff dc = {differential:g}", f"save all {saved}", f"dc vin 0 {vdd:g} {DC_STEP:g}",
                  f"let shifted = {current(probes.tails['shifted'], 'xinput')}",
                  f"let direct = {current(probes.tails['direct'], 'xinput')}",
                  f"let keeper_s = {current(probes.keepers['shifted'], 'xinput')}",
                  f"let keeper_d = {current(probes.keepers['direct'], 'xinput')}",
                  "let follower = v(xinput.shift_p)",
                  "let fold_current = i(vhold_p) - i(vhold_n)",
                  f"wrdata block_{name}.txt {' '.join(BLOCK_COLUMNS)}", "destroy all"]
        lines += [f"alter v{pin} dc = 0" for pin in high_pins]

    circuit = BLOCK_BENCH % {"fold": f"{fold:.6f}"} + gm_bench.top_level({"bias", "input_stage"})
    text = (f"model blocks\n{header}\n{gm_bench.blocks(corner.netlist)}\n"
            f"vdd vdd 0 {vdd:g}\nvbench bench 0 {vdd:g}\niref bench iref 1u\ncpad_iref iref 0 1p\n{pin_levels(vdd, code)}\n{circuit}\n"
            ".options method=gear reltol=1e-4\n.control\nset appendwrite\n" + "\n".join(lines) + "\n.endc\n.end\n")
    run(corner.folder, "blocks", text)

    found = {name: read_block(corner.folder / f"block_{name}.txt", vdd) for name in cases}
    return found["plain"][0], {name: columns for name, (_, columns) in found.items()}


def read_block(path, vdd):
    """A block sweep's table: common mode from 0 to vdd in DC_STEP, and a dict of BLOCK_COLUMNS."""
    if not Path(path).is_file():
        raise SimulationError(f"{path}: the block run wrote no table")
    plot = read_table(path, BLOCK_COLUMNS)
    expected = np.round(np.arange(0, vdd + DC_STEP / 2, DC_STEP), 6)
    if plot.scale.size != expected.size or np.any(np.abs(plot.scale - expected) > 1e-6):
        raise SimulationError(f"{path}: {plot.scale.size} points, expected {expected.size} from 0 V to {vdd:g} V")
    return expected, {column: plot.vector(column) for column in BLOCK_COLUMNS}


def device_sweeps(corner, probes, header):
    """Each pair's device alone, body on its source, gate swept at two source levels: drain current against vgs."""
    source_high = corner.vdd - DEVICE_SOURCE_DROP
    lines = ["vsource source 0 dc 0", "vgate gate source dc 0", f"vdrain drain source dc {DEVICE_DRAIN:g}"]
    for side, device in probes.pairs.items():
        lines.append(f"vsense_{side} drain drain_{side} dc 0")
        lines.append(device.instance(f"x{side}", (f"drain_{side}", "gate", "source", "source")))

    control = []
    for level, table in ((0.0, "device_low.txt"), (source_high, "device_high.txt")):
        (corner.folder / table).unlink(missing_ok=True)
        control += [f"alter vsource dc = {level:g}", f"dc vgate 0.1 1.2 {GATE_STEP:g}",
                    "let shifted = i(vsense_shifted)", "let direct = i(vsense_direct)",
                    f"wrdata {table} shifted direct", "destroy all"]
    text = (f"model pair devices\n{header}\n" + "\n".join(lines)
            + "\n.options method=gear reltol=1e-5\n.control\nset appendwrite\n" + "\n".join(control) + "\n.endc\n.end\n")
    run(corner.folder, "devices", text)

    found = {}
    for table in ("device_low.txt", "device_high.txt"):
        plot = read_table(corner.folder / table, DEVICE_COLUMNS)
        found[table] = (plot.scale, {side: plot.vector(side) for side in DEVICE_COLUMNS})
    return found["device_low.txt"], found["device_high.txt"], source_high


def gm_over_i_at(vgs, drain_current, targets):
    """gm/I = d ln(I)/d vgs at each target current, interpolated on the sweep."""
    drain_current = np.abs(drain_current)
    if np.any(drain_current <= 0) or np.any(np.diff(drain_current) <= 0):
        raise SimulationError("the pair device's current does not rise with its gate voltage")
    log_current = np.log(drain_current)
    slope = np.gradient(log_current, vgs)
    targets = np.asarray(targets, dtype=float)
    if targets.min() < drain_current[0] or targets.max() > drain_current[-1]:
        raise SimulationError(f"currents {targets} are outside the device sweep's {drain_current[0]:.3g} to {drain_current[-1]:.3g} A")
    return np.interp(np.log(targets), log_current, slope)


def fit(corner, probes, code, fold, temp=None):
    """The model at this corner and sample, with the block data it was fitted to.

    temp replaces the corner's temperature, for a trim taken elsewhere in the same sample.
    """
    header = header_at(corner, temp=temp)
    vcm, blocks = block_sweeps(corner, probes, code, fold, header)
    plain = blocks["plain"]
    keeper = float(np.median(np.concatenate([plain["keeper_s"], plain["keeper_d"]])))
    steer = model.fit_steer(vcm, plain["shifted"], plain["direct"], keeper)
    share = plain["shifted"] / (plain["shifted"] + plain["direct"])
    follower = model.fit_follower(vcm, plain["follower"], share)

    # device currents at a quarter, half and the whole tail, each device carrying half its pair's
    currents = np.array(TAIL_FRACTIONS) * (steer.tail + keeper) / 2
    low, high, source_high = device_sweeps(corner, probes, header)
    ut = model.thermal_voltage(corner.temp if temp is None else temp)
    pairs = {}
    for side in DEVICE_COLUMNS:
        ratios = gm_over_i_at(low[0], low[1][side], currents)
        at_high = gm_over_i_at(high[0], high[1][side], currents[-1:])[0]
        body = model.body_term(ratios[-1], at_high, 0.0, source_high)
        pairs[side] = replace(model.fit_pair(currents, ratios, ut), body=body)

    # the signed dc gm gives the polarity in which the dac units are read
    signed_gm = (blocks["differential"]["fold_current"] - plain["fold_current"]) / DIFFERENTIAL
    polarity = np.sign(np.median(signed_gm))
    units = {}
    for side, case in (("shifted", "dac_shifted"), ("direct", "dac_direct")):
        added = polarity * (blocks[case]["fold_current"] - plain["fold_current"])
        units[side] = model.fit_unit(vcm, added, plain[side], DAC_STEPS)

    # the input stage's own offset, v(inn) - v(inp), gives each side's slope over common mode
    stage_offset = plain["fold_current"] / signed_gm
    slopes = model.fit_slopes(vcm, stage_offset, share)
    found = model.Model(pairs["shifted"], pairs["direct"], steer, follower, units["shifted"], units["direct"], *slopes)
    return found, blocks


def dac_cross(blocks):
    """Each dac's current where its own pair is off, in percent of where it acts alone; the larger of the two."""
    plain = blocks["plain"]
    crosses = []
    for case, own, other in (("dac_shifted", 0, -1), ("dac_direct", -1, 0)):
        added = np.abs(blocks[case]["fold_current"] - plain["fold_current"])
        crosses.append(100 * added[other] / added[own])
    return max(crosses)


def noise_groups(netlist):
    """The noise group of each device path under the input stage's instance, found by the device's connections."""
    groups = {}
    for device in flatten(Path(netlist).read_text(), "input_stage"):
        nets = device.nets
        diffusion = {nets["d"], nets["s"]}
        if device.cell.endswith("pmos") and (nets["g"] in ("inp", "inn")
                                             or (nets["g"] == "pb" and diffusion & {"shift_p", "shift_n"})):
            group = "followers"
        elif device.cell.endswith("nmos") and diffusion & {"fp", "fn"} and nets["g"] in ("shift_p", "shift_n"):
            group = "shifted_pair"
        elif device.cell.endswith("nmos") and diffusion & {"fp", "fn"} and nets["g"] in ("inp", "inn"):
            group = "direct_pair"
        else:
            group = "input_stage_rest"
        groups[".".join(("xdut", "xinput") + device.path)] = group
    return groups


def group_of(name, groups):
    """The group of one ngspice noise vector, onoise_<kind>.<instance path>.<element>."""
    parts = name[len("onoise_"):].split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        return "bench"
    if parts[2] != "xinput":
        if parts[2] not in BLOCK_GROUPS:
            raise SimulationError(f"noise vector {name} is in no block of the amplifier")
        return BLOCK_GROUPS[parts[2]]
    for length in range(len(parts) - 1, 2, -1):
        found = groups.get(".".join(parts[1:length]))
        if found:
            return found
    return "input_stage_rest"


def group_powers(path, groups):
    """Input-referred noise power of each group at NOISE_FREQUENCIES, from one .noise raw file."""
    plot = read_raw(path)
    indices = [int(np.argmin(np.abs(plot.scale - frequency))) for frequency in NOISE_FREQUENCIES]
    if any(abs(plot.scale[index] / frequency - 1) > 1e-3 for index, frequency in zip(indices, NOISE_FREQUENCIES)):
        raise SimulationError(f"{path}: no points at {NOISE_FREQUENCIES} Hz")

    def at(name):
        return np.abs(plot.vector(name)[indices])

    gain = at("onoise_spectrum") / at("inoise_spectrum")
    powers = {group: np.zeros(len(NOISE_FREQUENCIES)) for group in model.NOISE_GROUPS}
    for name in device_totals(plot.names):
        powers[group_of(name, groups)] += (at(name) / gain) ** 2
    total = (at("inoise_spectrum")) ** 2
    if np.any(np.abs(sum(powers.values()) / total - 1) > 0.02):
        raise SimulationError(f"{path}: the contributors add to {np.sqrt(sum(powers.values()))} V/rtHz, "
                              f"not the total {np.sqrt(total)}")
    return powers, np.sqrt(total)


def noise_runs(corner, code, levels):
    """.noise of the follower at each level: each group's input-referred power and the total density."""
    control = []
    for index, level in enumerate(levels):
        (corner.folder / f"noise_{index}.raw").unlink(missing_ok=True)
        control += [f"alter vin dc = {level:.4f}", "op",
                    f"noise v(out) vin dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[1]:g} 1",
                    "setplot previous", f"write noise_{index}.raw all", "destroy all"]
    vdd = corner.vdd
    text = (f"model noise\n{corner.header.read_text()}\n.include {corner.netlist}\n"
            f".include {gm_bench.TOP}\n"
            f"vdd vdd 0 {vdd:g}\nvbench bench 0 {vdd:g}\niref bench iref 1u\ncpad_iref iref 0 1p\n{pin_levels(vdd, code)}\n"
            + NOISE_BENCH % {"mid": f"{vdd / 2:g}"}
            + "\n* the sparse solver, because klu gives wrong .noise results\n"
            ".options sparse method=gear reltol=1e-4\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    run(corner.folder, "noise", text)
    groups = noise_groups(corner.netlist)
    return [group_powers(corner.folder / f"noise_{index}.raw", groups) for index in range(len(levels))]


def main():
    corner = Corner.from_environment()
    started = time.monotonic()
    probes = find_probes(corner.netlist)
    code = gm_bench.table_code(corner.trim_set)

    # the circuit's gm sweep, as in the gm bench, on the production table's code
    vcm, columns = gm_bench.operating_points(corner, probes.tails, code)
    share = columns["shifted"] / (columns["shifted"] + columns["direct"])
    start, end = gm.falls_below(vcm, share, 0.99), gm.falls_below(vcm, share, 0.01)
    levels = gm_bench.ac_grid(0.0, corner.vdd, start - gm_bench.FINE_MARGIN, end + gm_bench.FINE_MARGIN)
    circuit = gm_bench.transconductance(corner, code, vcm, columns, levels)
    fold = float(np.mean(np.concatenate([columns["fold_p"], columns["fold_n"]])))

    fitted, blocks = fit(corner, probes, code, fold)
    predicted = fitted.transconductance(levels)
    error = 100 * np.abs(predicted - circuit) / circuit
    worst = int(np.argmax(error))

    # noise, fitted near each rail and checked at the handover's middle
    points = (NOISE_INSET, corner.vdd - NOISE_INSET, round(fitted.steer.middle, 2))
    found = noise_runs(corner, code, points)
    noise = model.fit_noise(fitted, points[0], points[1], {point: powers for point, (powers, _) in zip(points, found)},
                            NOISE_FREQUENCIES)
    noise_levels = np.round(np.arange(NOISE_INSET, corner.vdd - NOISE_INSET + 0.005, 0.01), 4)
    density = noise.density(fitted, noise_levels)
    noisiest = int(np.argmax(density))
    middle_model = float(noise.density(fitted, points[2]))
    middle_circuit = float(found[2][1][0])

    low, high = 0.3, corner.vdd - 0.3
    step_low, _ = fitted.steps(low)
    _, step_high = fitted.steps(high)
    print(f"gm_error_pct = {error[worst]:.3f}")
    print(f"gm_error_cm_v = {levels[worst]:.2f}")
    print(f"gm_model_mean_us = {np.trapezoid(predicted, levels) / corner.vdd * 1e6:.2f}")
    print(f"gm_circuit_mean_us = {np.trapezoid(circuit, levels) / corner.vdd * 1e6:.2f}")
    print(f"slope_factor_shifted = {fitted.shifted.n:.4f}")
    print(f"slope_factor_direct = {fitted.direct.n:.4f}")
    half_tail = (fitted.steer.tail + fitted.steer.keeper) / 2
    print(f"inversion_shifted = {half_tail / fitted.shifted.i_spec:.5f}")
    print(f"inversion_direct = {half_tail / fitted.direct.i_spec:.5f}")
    print(f"body_shifted_pct_per_v = {round(fitted.shifted.body * 100, 4) + 0.0:.4f}")
    print(f"body_direct_pct_per_v = {round(fitted.direct.body * 100, 4) + 0.0:.4f}")
    print(f"handover_middle_v = {fitted.steer.middle:.4f}")
    print(f"handover_width_mv = {fitted.steer.width * 1e3:.2f}")
    print(f"tail_sum_ua = {fitted.steer.tail * 1e6:.4f}")
    print(f"tail_slope_pct_per_v = {fitted.steer.tail_slope * 100:.4f}")
    print(f"keeper_na = {fitted.steer.keeper * 1e9:.2f}")
    print(f"follower_gain = {fitted.follower.gain:.5f}")
    print(f"follower_gain_slope_per_v = {fitted.follower.slope:.5f}")
    units = np.abs([fitted.unit_shifted, fitted.unit_direct])
    print(f"dac_unit_error_pct = {100 * np.abs(units / DAC_UNIT - 1).max():.3f}")
    print(f"dac_unit_shifted_pct = {fitted.unit_shifted * 100:.4f}")
    print(f"dac_unit_direct_pct = {fitted.unit_direct * 100:.4f}")
    print(f"dac_step_shifted_mv = {abs(step_low) * 1e3:.4f}")
    print(f"dac_step_direct_mv = {abs(step_high) * 1e3:.4f}")
    print(f"dac_cross_pct = {dac_cross(blocks):.4f}")
    print(f"offset_slope_shifted_uv_per_v = {fitted.slope_shifted * 1e6:.2f}")
    print(f"offset_slope_direct_uv_per_v = {fitted.slope_direct * 1e6:.2f}")
    print(f"noise_model_nv = {density[noisiest] * 1e9:.2f}")
    print(f"noise_model_worst_cm_v = {noise_levels[noisiest]:.2f}")
    print(f"noise_low_nv = {found[0][1][0] * 1e9:.2f}")
    print(f"noise_high_nv = {found[1][1][0] * 1e9:.2f}")
    print(f"noise_middle_nv = {middle_circuit * 1e9:.2f}")
    print(f"noise_middle_model_nv = {middle_model * 1e9:.2f}")
    print(f"noise_middle_error_pct = {100 * abs(middle_model - middle_circuit) / middle_circuit:.2f}")
    for name, power in noise.parts(fitted, noise_levels[noisiest]).items():
        print(f"noise at {noise_levels[noisiest]:.2f} V, {name}: {np.sqrt(power) * 1e9:.2f} nV/rtHz", file=sys.stderr)
    for level, value, model_value in zip(levels, circuit, predicted):
        print(f"gm at {level:.2f} V: circuit {value * 1e6:.3f} uS, model {model_value * 1e6:.3f} uS", file=sys.stderr)
    print(f"bench time {time.monotonic() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
