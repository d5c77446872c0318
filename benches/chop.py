import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches.offset import TRIM_INSET, production_trim, trim_pins
from toddle_rail import chop
from toddle_rail.ngspice import Corner, header_at, run
from toddle_rail.spice_output import read_raw

ROOT = Path(__file__).resolve().parent.parent

# clk at 40 kHz, high for 45 % of its period, so the chopping frequency is 20 kHz
CLOCK_PERIOD = 25e-6
CLOCK_HIGH = 0.45
CLOCK_DELAY = 35e-6
EDGE = 5e-9
CHOP_AT = 30e-6
RAMP = 1e-6
CHOP_PERIOD = 2 * CLOCK_PERIOD
PERIODS = 4
FINAL_PERIODS = 2
MAX_STEP = 100e-9
SETTLE_TOLERANCE = 10e-6

# the time-step case: the shifted dac at 8 steps gives the chopper a few millivolts to remove
STEP_CASE_STEPS = 8

# the transient starts from zero with every supply and pin ramping in RAMP, as in the start-up bench,
# because the operating point with the clock's latches in the netlist failed gmin and source stepping
CIRCUIT = """
.include %(root)s/cells/toddle_rail.spice
.include %(root)s/cells/trim_codes.spice
.param td_code=%(td_code)d ts_code=%(ts_code)d level=%(level).4f
vdd vdd 0 pwl(0 0 %(ramp)g {vdd})
vbench bench 0 pwl(0 0 %(ramp)g {vdd})
iref bench iref pwl(0 0 %(ramp)g 1u)
vxo2 xo2 0 pwl(0 0 %(ramp)g {vdd*xo2_bit})
vxo1 xo1 0 pwl(0 0 %(ramp)g {vdd*xo1_bit})
vxo0 xo0 0 pwl(0 0 %(ramp)g {vdd*xo0_bit})
%(trim_pins)s
vpd pd 0 0

* chop rises once the continuous mode has settled, and clk runs through 1 kohm with 5 ns edges
vchop chop_drive 0 pwl(0 0 %(chop_at)g 0 %(chop_end)g {vdd})
rchop chop_drive chop 1k
vclk clk_drive 0 pulse(0 {vdd} %(clock_delay)g %(edge)g %(edge)g %(clock_high)g %(clock_period)g)
rclk clk_drive clk 1k
cclk clk 0 100f

* servo: inn follows out shifted by its distance from mid-supply, so out idles at mid-supply and
* the input difference carries no error of the open-loop gain
vcm src 0 pwl(0 0 %(ramp)g {level})
vmid mid 0 pwl(0 0 %(ramp)g {vdd/2})
rsource_p src inp 1k
eservo drive out src mid 1
rsource_n drive inn 1k
xdut vdd 0 inp inn out iref xo2 xo1 xo0 td4 td3 td2 td1 td0 ts4 ts3 ts2 ts1 ts0 pd chop clk toddle_rail
rload out mid 20k
cload out 0 20p
"""

MEASURE = """
.options method=gear reltol=1e-5 abstol=1e-13
.control
%(steps)s
.endc
.end
"""

SAVED = "v(inp) v(inn) v(out) v(src) v(drive)"


def clock_text(corner):
    pins = "\n".join(re.sub(r"^(\S+ \S+ 0) (\{.*\})$", rf"\1 pwl(0 0 {RAMP:g} \2)", line)
                     for line in trim_pins().splitlines())
    return {"root": ROOT, "trim_pins": pins, "ramp": RAMP, "chop_at": CHOP_AT, "chop_end": CHOP_AT + EDGE,
            "clock_delay": CLOCK_DELAY, "edge": EDGE, "clock_high": CLOCK_HIGH * CLOCK_PERIOD - EDGE,
            "clock_period": CLOCK_PERIOD}


def transients(corner, name, td_code, ts_code, levels, max_step=MAX_STEP, temp=None):
    """One chopped transient a level in one deck; each level's raw file, named by its index."""
    stop = CLOCK_DELAY + PERIODS * CHOP_PERIOD
    lines = []
    for index, level in enumerate(levels):
        raw = corner.folder / f"{name}_{index}.raw"
        raw.unlink(missing_ok=True)
        lines += [f"alterparam level={level:.4f}", "reset", f"save {SAVED}",
                  f"tran 10n {stop:g} 0 {max_step:g} uic", f"write {raw.name} {SAVED}", "destroy all"]
    fields = clock_text(corner) | {"td_code": td_code, "ts_code": ts_code, "level": levels[0]}
    text = (f"chopped {name}\n{header_at(corner, temp=temp)}\n.include {corner.netlist}\n"
            + CIRCUIT % fields + MEASURE % {"steps": "\n".join(lines)})
    run(corner.folder, name, text)
    return [measure(read_raw(corner.folder / f"{name}_{index}.raw")) for index in range(len(levels))]


def measure(plot):
    """Residual offset, its settling, mean input current and output ripple of one chopped transient."""
    time = plot.scale
    difference = plot.vector("v(inp)") - plot.vector("v(inn)")
    starts = CLOCK_DELAY + CLOCK_PERIOD * np.arange(2 * PERIODS - 1)
    means = chop.period_means(time, difference, starts, CHOP_PERIOD)
    stop = CLOCK_DELAY + PERIODS * CHOP_PERIOD
    begin = stop - FINAL_PERIODS * CHOP_PERIOD
    final = chop.window_mean(time, difference, begin, stop)
    currents = [chop.window_mean(time, (plot.vector(f"v({source})") - plot.vector(f"v({pin})")) / 1e3, begin, stop)
                for source, pin in (("src", "inp"), ("drive", "inn"))]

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rails", action="store_true", help="only the two trim points, for the mismatch samples")
    parser.add_argument("--step-case", action="store_true", help="the residual at mid-supply with the step halved")
    arguments = parser.parse_args()
    corner = Corner.from_environment()
    vdd = corner.vdd

    if arguments.step_case:
        levels = [round(vdd / 2, 4)]
        full, half = (transients(corner, name, 0, STEP_CASE_STEPS, levels, max_step)[0]
                      for name, max_step in (("full_step", MAX_STEP), ("half_step", MAX_STEP / 2)))
        print(f"residual {full['residual'] * 1e6:+.4f} uV at {MAX_STEP * 1e9:g} ns, "
              f"{half['residual'] * 1e6:+.4f} uV at {MAX_STEP * 1e9 / 2:g} ns", file=sys.stderr)
        print(f"step_delta_uv = {abs(full['residual'] - half['residual']) * 1e6:.4f}")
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
