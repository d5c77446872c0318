import argparse
import sys
from pathlib import Path

import numpy as np

from benches.offset import TRIM_INSET, production_trim, trim_pins
from toddle_rail import chop
from toddle_rail.marks import step_marks
from toddle_rail.ngspice import Corner, SimulationError, header_at, run
from toddle_rail.spice_output import read_raw

ROOT = Path(__file__).resolve().parent.parent

# clk at 40 kHz, high for 45 % of its period, so the chopping frequency is 20 kHz
CLOCK_PERIOD = 25e-6
CLOCK_HIGH = 0.45
CLOCK_DELAY = 10e-6
EDGE = 5e-9
CHOP_AT = 5e-6
RAMP_END = 2e-6
CHOP_PERIOD = 2 * CLOCK_PERIOD
PERIODS = 4
FINAL_PERIODS = 2
MAX_STEP = 100e-9
SETTLE_TOLERANCE = 10e-6
SOURCE_RESISTANCE = 1e3

# reltol and abstol; the benches run loose, and the time-step case compares it with tight
TOLERANCES = {"loose": (1e-4, 1e-12), "tight": (1e-5, 1e-13)}
TOLERANCE = "loose"

# the time-step case: the shifted dac at 8 steps gives the chopper a few millivolts to remove
STEP_CASE_STEPS = 8

CIRCUIT = """
.include %(top)s
.include %(root)s/cells/trim_codes.spice
.param td_code=%(td_code)d ts_code=%(ts_code)d level=%(level).4f
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 1u
%(trim_pins)s
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}

* pins loaded as pads, 1 pf behind each source's own resistance
vpd pd_drive 0 0
rpd pd_drive pd 1k
vchop chop_drive 0 pwl(0 0 %(chop_at)g 0 %(chop_end)g {vdd})
rchop chop_drive chop 1k
vclk clk_drive 0 pulse(0 {vdd} %(clock_delay)g %(edge)g %(edge)g %(clock_high)g %(clock_period)g)
rclk clk_drive clk 1k
cpad_iref iref 0 1p
cpad_pd pd 0 1p
cpad_chop chop 0 1p
cpad_clk clk 0 1p
cpad_inp inp 0 1p
cpad_inn inn 0 1p

* step limit near the clk edges
%(marks)s

* servo: inn follows out shifted by its distance from mid-supply, so out idles at mid-supply and
* the input difference carries no error of the open-loop gain
* The input starts at mid-supply and reaches its level before chop rises. With the leaves drawn, the
* operating point at vdd - 0.3 v failed every stepping method at tt, while mid-supply converged.
vcm src 0 pwl(0 {vdd/2} %(ramp_end)g {level})
vmid mid 0 {vdd/2}
rsource_p src inp %(source)g
eservo drive out src mid 1
rsource_n drive inn %(source)g
xdut vdd 0 inp inn out iref xo2 xo1 xo0 td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0 pd chop clk toddle_rail
rload out mid 20k
cload out 0 20p
"""

MEASURE = """
.options method=gear reltol=%(reltol)g abstol=%(abstol)g
.control
%(steps)s
.endc
.end
"""

SAVED = "v(inp) v(inn) v(out) v(src) v(drive)"


def transients(corner, name, td_code, ts_code, levels, max_step=MAX_STEP, temp=None, tolerance=TOLERANCE,
               netlist=None, top=None, source=SOURCE_RESISTANCE, fallback=True):
    """One chopped transient a level, each in its own deck and raw file, named by the level's index.

    netlist and top replace the corner's netlist and the top cell's file, for the copies that take one
    part of the residual out.

    A level that stops on 'timestep too small' is run again at the tight tolerance, which the
    time-step case compares with the loose one, unless fallback is off.
    """
    found = []
    for index, level in enumerate(levels):
        deck = f"{name}_{index}"
        try:
            transient(corner, deck, td_code, ts_code, level, max_step, temp, tolerance, netlist, top, source)
        except SimulationError as error:
            if not fallback or tolerance == "tight" or "timestep too small" not in str(error).lower():
                raise
            print(f"{deck} at {level:.2f} V stopped on 'timestep too small' at the {tolerance} tolerance, "
                  f"run again at the tight one", file=sys.stderr)
            deck += "_tight"
            transient(corner, deck, td_code, ts_code, level, max_step, temp, "tight", netlist, top, source)
        found.append(measure(read_raw(corner.folder / f"{deck}.raw"), source))
    return found


def transient(corner, deck, td_code, ts_code, level, max_step, temp, tolerance, netlist, top, source):
    stop = CLOCK_DELAY + PERIODS * CHOP_PERIOD
    raw = corner.folder / f"{deck}.raw"
    raw.unlink(missing_ok=True)
    fields = {"root": ROOT, "top": top or ROOT / "cells" / "toddle_rail.spice", "trim_pins": trim_pins(),
              "chop_at": CHOP_AT, "chop_end": CHOP_AT + EDGE, "ramp_end": RAMP_END, "clock_delay": CLOCK_DELAY, "edge": EDGE,
              "clock_high": CLOCK_HIGH * CLOCK_PERIOD - EDGE, "clock_period": CLOCK_PERIOD, "source": source,
              "marks": step_marks(CLOCK_DELAY, CLOCK_PERIOD, CLOCK_HIGH, max_step), "td_code": td_code,
              "ts_code": ts_code, "level": level}
    reltol, abstol = TOLERANCES[tolerance]
    steps = "\n".join([f"save {SAVED}", f"tran 10n {stop:g} 0 {max_step:g}", f"write {raw.name} {SAVED}"])
    text = (f"chopped {deck}\n{header_at(corner, temp=temp)}\n.include {netlist or corner.netlist}\n"
            + CIRCUIT % fields + MEASURE % {"reltol": reltol, "abstol": abstol, "steps": steps})
    run(corner.folder, deck, text)


def measure(plot, source=SOURCE_RESISTANCE):
    """Residual offset, its settling, mean input current and output ripple of one chopped transient."""
    time = plot.scale
    difference = plot.vector("v(inp)") - plot.vector("v(inn)")
    starts = CLOCK_DELAY + CLOCK_PERIOD * np.arange(2 * PERIODS - 1)
    means = chop.period_means(time, difference, starts, CHOP_PERIOD)
    stop = CLOCK_DELAY + PERIODS * CHOP_PERIOD
    begin = stop - FINAL_PERIODS * CHOP_PERIOD
    final = chop.window_mean(time, difference, begin, stop)
    currents = [chop.window_mean(time, (plot.vector(f"v({node})") - plot.vector(f"v({pin})")) / source, begin, stop)
                for node, pin in (("src", "inp"), ("drive", "inn"))]

    # the ripple at fchop is the step between the two phases' means; the switching spikes at the
    # edges are printed apart
    output = plot.vector("v(out)")
    halves = [abs(chop.window_mean(time, output, start, start + CLOCK_PERIOD)
                  - chop.window_mean(time, output, start + CLOCK_PERIOD, start + CHOP_PERIOD))
              for start in begin + CHOP_PERIOD * np.arange(FINAL_PERIODS)]
    return {"residual": final,
            "settle": chop.settle_time(starts + CHOP_PERIOD, means, final, SETTLE_TOLERANCE, CHOP_AT),
            "current": max(currents, key=abs),
            "ripple": max(halves),
            "spikes": chop.peak_to_peak(time, output, begin, stop)}


def report(levels, found):
    for level, figures in zip(levels, found):
        print(f"level {level:.3f} V: residual {figures['residual'] * 1e6:+.3f} uV, settled {figures['settle'] * 1e6:.1f} us, "
              f"input current {figures['current'] * 1e9:+.4f} nA, ripple {figures['ripple'] * 1e3:.4f} mV, "
              f"{figures['spikes'] * 1e3:.2f} mV peak to peak with the edges' spikes",
              file=sys.stderr)
    print(f"residual_uv = {max(abs(figures['residual']) for figures in found) * 1e6:.4f}")
    print(f"settle_us = {max(figures['settle'] for figures in found) * 1e6:.2f}")
    print(f"input_current_na = {max(abs(figures['current']) for figures in found) * 1e9:.4f}")
    print(f"ripple_mv = {max(figures['ripple'] for figures in found) * 1e3:.4f}")
    print(f"spikes_mv = {max(figures['spikes'] for figures in found) * 1e3:.3f}")


def step_case(corner):
    """The residual at mid-supply at the benches' step and tolerance, with the step halved and with the tight tolerance."""
    levels = [round(corner.vdd / 2, 4)]
    runs = {"bench": (MAX_STEP, TOLERANCE), "half_step": (MAX_STEP / 2, TOLERANCE), "tight": (MAX_STEP, "tight")}
    residual = {name: transients(corner, name, 0, STEP_CASE_STEPS, levels, max_step, tolerance=tolerance,
                                 fallback=False)[0]["residual"]
                for name, (max_step, tolerance) in runs.items()}
    for name, (max_step, tolerance) in runs.items():
        reltol, abstol = TOLERANCES[tolerance]
        print(f"{name}: residual {residual[name] * 1e6:+.4f} uV, largest step {max_step * 1e9:g} ns, "
              f"reltol {reltol:g}, abstol {abstol:g}", file=sys.stderr)

    halved = abs(residual["bench"] - residual["half_step"])
    tightened = abs(residual["bench"] - residual["tight"])
    print(f"halved_step_delta_uv = {halved * 1e6:.4f}")
    print(f"tolerance_delta_uv = {tightened * 1e6:.4f}")
    print(f"step_delta_uv = {max(halved, tightened) * 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rails", action="store_true", help="only the two trim points, for the mismatch samples")
    parser.add_argument("--step-case", action="store_true", help="the residual at mid-supply with the step halved and the tolerance tightened")
    arguments = parser.parse_args()
    corner = Corner.from_environment()
    vdd = corner.vdd

    if arguments.step_case:
        step_case(corner)
        return

    trim = production_trim(corner).trim
    print(f"codes: shifted {trim.shifted.code} ({trim.shifted.steps} steps), direct {trim.direct.code} "
          f"({trim.direct.steps} steps)", file=sys.stderr)
    levels = [TRIM_INSET, round(vdd - TRIM_INSET, 4)]
    if not arguments.rails:
        levels.insert(1, round(vdd / 2, 4))
    report(levels, transients(corner, "chopped", trim.direct.code, trim.shifted.code, levels))


if __name__ == "__main__":
    main()
