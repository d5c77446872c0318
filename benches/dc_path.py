import argparse
import re
import sys
from pathlib import Path

from toddle_rail.ngspice import Corner, SimulationError, run

ROOT = Path(__file__).resolve().parent.parent

FOLLOWER = """
.include %(root)s/cells/toddle_rail.spice
.include %(root)s/cells/trim_codes.spice
vdd vdd 0 dc {vdd} ac 1
vbench bench 0 {vdd}
iref bench iref 1u
cpad_iref iref 0 1p
vxo2 xo2 0 {vdd*xo2_bit}
vxo1 xo1 0 {vdd*xo1_bit}
vxo0 xo0 0 {vdd*xo0_bit}
vtrim trim 0 {vdd*%(level)d}
vmid mid 0 {vdd/2}
rload out mid 20k
cload out 0 20p
vin src 0 {vdd/2}
rsrc src inp 1k
cpad_inp inp 0 1p
xdut vdd 0 inp out out iref xo2 xo1 xo0 trim trim trim trim trim trim trim trim trim trim 0 0 0 toddle_rail

.options method=gear reltol=1e-4
.control
op
print v(out)
ac dec 10 1 10meg
let supply_gain = vecmax(abs(v(out)))
print supply_gain
.endc
.end
"""

CASES = {"dacs_zero": 0, "dacs_full": 1}

# the chopping clock alone, stopped by chop low or by pd high, its pins through 1 kohm into a pad
CLOCK = """
vdd vdd 0 {vdd}
vclk clk_drive 0 0
rclk clk_drive clk 1k
cpad_clk clk 0 1p
vchop chop_drive 0 {vdd*%(chop)d}
rchop chop_drive chop 1k
cpad_chop chop 0 1p
vpd pd_drive 0 {vdd*%(pd)d}
rpd pd_drive pd 1k
cpad_pd pd 0 1p
xclock vdd 0 clk chop pd s sb x xb chop_clock
cs s 0 150f
csb sb 0 150f
cx x 0 150f
cxb xb 0 150f

.options method=gear reltol=1e-4
.control
op
print v(s) v(sb) v(x) v(xb)
.endc
.end
"""

CLOCK_CASES = {"clock_chop_low": (0, 0), "clock_pd_high": (1, 1)}


def header_without_rshunt(corner):
    """The corner's header with the configuration's rshunt option taken out and every other option kept."""
    text = corner.header.read_text()
    text, count = re.subn(r"(?im)^(\s*\.options?\b.*?)\s+rshunt=\S+", r"\1", text)
    if count != 1:
        raise RuntimeError(f"{corner.header} holds {count} rshunt options, not one")
    if re.search(r"(?i)rshunt", text):
        raise RuntimeError(f"{corner.header} still names rshunt")
    return text


def stopped_phases(log, vdd):
    """True when the log's operating point holds s and xb high and sb and x low, each within a tenth of vdd."""
    levels = {}
    for net in ("s", "sb", "x", "xb"):
        found = re.search(rf"(?m)^v\({net}\) = (\S+)", log)
        if not found:
            raise RuntimeError(f"the log holds no operating point for v({net})")
        levels[net] = float(found.group(1))
    return (min(levels["s"], levels["xb"]) > 0.9 * vdd) and (max(levels["sb"], levels["x"]) < 0.1 * vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock", action="store_true", help="the chopping clock alone, stopped by chop or by pd")
    arguments = parser.parse_args()
    corner = Corner.from_environment()

    # 1 Tohm from every node hides a node without a dc path, so the decks here run without it,
    # as a user's testbench would
    header = header_without_rshunt(corner)

    if arguments.clock:
        decks = {name: f"clock {name}\n{header}\n.include {corner.netlist}\n" + CLOCK % {"chop": chop, "pd": pd}
                 for name, (chop, pd) in CLOCK_CASES.items()}
    else:
        decks = {name: f"dc path {name}\n{header}\n.include {corner.netlist}\n" + FOLLOWER % {"root": ROOT, "level": level}
                 for name, level in CASES.items()}

    failures = 0
    for name, text in decks.items():
        try:
            log = run(corner.folder, name, text)
        except SimulationError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failures += 1
            continue
        if arguments.clock and not stopped_phases(log, corner.vdd):
            print(f"{name}: the operating point is not the stopped state (s, xb high; sb, x low)", file=sys.stderr)
            failures += 1
            continue
        if not arguments.clock and not (re.search(r"(?m)^v\(out\) = \S+", log)
                                        and re.search(r"(?m)^supply_gain = \S+", log)):
            raise RuntimeError(f"{name}: the log holds no operating point or ac result")
        print(f"{name}: op found without rshunt", file=sys.stderr)
    print(f"op_failures = {failures}")

if __name__ == "__main__":
    main()
