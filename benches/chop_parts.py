import argparse
import math
import re
import sys
from pathlib import Path

from benches.chop import transients
from benches.offset import TRIM_INSET, production_trim
from toddle_rail.netlist import value
from toddle_rail.ngspice import Corner, SimulationError

ROOT = Path(__file__).resolve().parent.parent

# near-zero source resistance, which leaves the input chopper's charge nowhere to build a voltage
SHORT_SOURCE = 1.0

# the output chopper's pmos switches made ten times wider, which leaves a tenth of their i·dr
WIDEN = 10

# a threshold shift on one cascode of each pair outside the choppers, and the kit's hv mismatch,
# delvto over sqrt(w·l) for one device
CASCODE_SHIFT = 1e-3
PMOS_DELVTO = 4.5e-3 * 1e-6
NMOS_DELVTO = 7e-3 * 1e-6
CASCODES = {"cascode": ("xcascode_p", PMOS_DELVTO), "mirror_cascode": ("xmirror_cascode_out", NMOS_DELVTO)}

# the input chopper's phases delayed against the output chopper's
SKEW = 5e-9
SKEW_REFERENCE = 1e-12
SKEW_EDGE = 2e-9
PHASES = ("s", "sb", "x", "xb")


def replace_line(text, pattern, change, where):
    """text with the one line that matches pattern changed; anything else than one match is an error."""
    found = list(re.finditer(pattern, text, re.M))
    if len(found) != 1:
        raise SimulationError(f"{len(found)} lines match {pattern!r} in {where}, not one")
    line = found[0]
    return text[:line.start()] + change(line) + text[line.end():]


def subcircuit_end(text, name, lines, where):
    """text with lines added at the end of subcircuit name, whose .ends may or may not repeat the name."""
    start = re.search(rf"^\.subckt {name}\s", text, re.M)
    end = re.compile(rf"^\.ends(\s+{name})?\s*$", re.M).search(text, start.end()) if start else None
    if not end:
        raise SimulationError(f"no subcircuit {name} in {where}")
    return text[:end.start()] + "\n".join(lines + [end.group(0)]) + text[end.end():]


def widened(line, width_key, fingers_key):
    width = re.search(rf"\b{width_key}=(\S+)", line)
    fingers = re.search(rf"\b{fingers_key}=(\d+)\b", line)
    if not width or not fingers:
        raise SimulationError(f"the output chopper gives no {width_key} and {fingers_key}: {line}")
    text = line.replace(width.group(0), f"{width_key}={value(width.group(1)) * WIDEN * 1e6:g}u")
    return text.replace(fingers.group(0), f"{fingers_key}={int(fingers.group(1)) * WIDEN}")


def wide_switches(netlist):
    """The output chopper's pmos switches WIDEN times wider, on its instance in a schematic or on the four
    devices that an extracted summing stage names xchop_out_*p."""
    if re.search(r"^xchop_out\s", netlist, re.M):
        return replace_line(netlist, r"^xchop_out\s.*$", lambda line: widened(line.group(0), "wp", "ngp"), "the netlist")
    pattern = re.compile(r"^xchop_out_x(straight|cross)_[ab]p\s.*$", re.M)
    if len(pattern.findall(netlist)) != 4:
        raise SimulationError("the netlist has neither xchop_out nor its four extracted pmos switches")
    return pattern.sub(lambda line: widened(line.group(0), "w", "ng"), netlist)


def cascode_area(netlist, instance):
    line = re.search(rf"^{instance}\s.*$", netlist, re.M)
    if not line:
        raise SimulationError(f"the netlist has no {instance}")
    size = {key: value(text) for key, text in re.findall(r"\b([wl])=(\S+)", line.group(0))}
    if set(size) != {"w", "l"}:
        raise SimulationError(f"no w and l in {line.group(0)}")
    return size["w"] * size["l"]


def shifted_cascode(netlist, instance):
    """instance's gate moved up by CASCODE_SHIFT inside summing_stage, as a threshold shift of that size."""
    netlist = replace_line(netlist, rf"^{instance}\s.*$",
                           lambda line: re.sub(rf"^({instance}\s+\S+\s+)(\S+)", r"\1\2_shifted", line.group(0)),
                           "the netlist")
    gate = re.search(rf"^{instance}\s+\S+\s+(\S+)_shifted", netlist, re.M).group(1)
    return subcircuit_end(netlist, "summing_stage", [f"v{instance}_shift {gate}_shifted {gate} {CASCODE_SHIFT:g}"],
                          "the netlist")


def skewed_top(delay, vdd):
    """The top cell with the input chopper's phases redrawn by ideal bridges after delay.

    The bridges' edges are 2 ns ramps, and s and xb follow sb and x, so the skew is read against a copy
    with a 1 ps delay.
    """
    top = (ROOT / "cells" / "toddle_rail.spice").read_text()
    top = replace_line(top, r"^xchop_in\s.*$",
                       lambda line: re.sub(r"\bs sb x xb (\w*chopper)$", " ".join(f"{phase}_input" for phase in PHASES)
                                           + r" \1", line.group(0)), "cells/toddle_rail.spice")
    if " s_input " not in top:
        raise SimulationError("the input chopper's phases are not s sb x xb")
    # XSPICE's digital nodes start at zero, which held all four phases low at the operating point,
    # so both pmos pairs of the input chopper shorted the pins and the point failed. s and xb are
    # taken inverted from sb and x, so the phases stand straight there as the stopped clock sets them.
    lines = []
    for phase in ("sb", "x"):
        lines += [f"askew_in_{phase} [{phase}] [{phase}_sensed] skew_sense",
                  f"askew_{phase} {phase}_sensed {phase}_delayed skew_delay"]
    for phase, source in (("s", "~sb"), ("sb", "sb"), ("x", "x"), ("xb", "~x")):
        lines.append(f"askew_out_{phase} [{source}_delayed] [{phase}_input] skew_drive")
    lines += [f".model skew_sense adc_bridge(in_low={0.45 * vdd:g} in_high={0.55 * vdd:g})",
              f".model skew_delay d_buffer(rise_delay={delay:g} fall_delay={delay:g})",
              f".model skew_drive dac_bridge(out_low=0 out_high={vdd:g} t_rise={SKEW_EDGE:g} t_fall={SKEW_EDGE:g})"]
    return subcircuit_end(top, "toddle_rail", lines, "cells/toddle_rail.spice")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rails", action="store_true", help="only the two trim points, for the mismatch samples")
    arguments = parser.parse_args()
    corner = Corner.from_environment()

    trim = production_trim(corner).trim
    print(f"codes: shifted {trim.shifted.code} ({trim.shifted.steps} steps), direct {trim.direct.code} "
          f"({trim.direct.steps} steps)", file=sys.stderr)
    levels = [TRIM_INSET, round(corner.vdd - TRIM_INSET, 4)]
    if not arguments.rails:
        levels.insert(1, round(corner.vdd / 2, 4))

    # copies of the netlist and the top cell, each with one part taken out or set
    netlist = corner.netlist.read_text()
    copies = {"wide_switches": wide_switches(netlist)}
    copies.update({f"shifted_{name}": shifted_cascode(netlist, instance) for name, (instance, _) in CASCODES.items()})
    for name, text in copies.items():
        (corner.folder / f"{name}.spice").write_text(text)
    for name, delay in (("buffered", SKEW_REFERENCE), ("skewed", SKEW_REFERENCE + SKEW)):
        (corner.folder / f"{name}_top.spice").write_text(skewed_top(delay, corner.vdd))

    cases = {"bench": {}, "short_source": {"source": SHORT_SOURCE}}
    cases.update({name: {"netlist": corner.folder / f"{name}.spice"} for name in copies})
    cases.update({name: {"top": corner.folder / f"{name}_top.spice"} for name in ("buffered", "skewed")})
    residual = {}
    for name, case in cases.items():
        found = transients(corner, name, trim.direct.code, trim.shifted.code, levels, **case)
        residual[name] = [figures["residual"] for figures in found]
        print(f"{name}: " + ", ".join(f"{value * 1e6:+.3f} uV at {level:.2f} V" for value, level in
                                      zip(residual[name], levels)), file=sys.stderr)

    # each part is what its case takes out of the residual; skew and cascode are what they add
    def change(case, reference="bench"):
        return [first - second for first, second in zip(residual[case], residual[reference])]

    parts = {"source": [-value for value in change("short_source")],
             "switches": [-value for value in change("wide_switches")],
             "skew": change("skewed", "buffered"),
             "bridges": change("buffered")}
    parts["rest"] = [total - source - switches for total, source, switches in
                     zip(residual["bench"], parts["source"], parts["switches"])]
    sensitivity, sigma = {}, {}
    for name, (instance, delvto) in CASCODES.items():
        sensitivity[name] = [value / CASCODE_SHIFT for value in change(f"shifted_{name}")]
        sigma[name] = delvto / math.sqrt(cascode_area(netlist, instance)) * math.sqrt(2)
        parts[name] = [value * sigma[name] for value in sensitivity[name]]
    for name, values in parts.items():
        print(f"{name}: " + ", ".join(f"{value * 1e6:+.3f} uV at {level:.2f} V" for value, level in
                                      zip(values, levels)), file=sys.stderr)

    print(f"residual_uv = {max(abs(value) for value in residual['bench']) * 1e6:.4f}")
    print(f"source_part_uv = {max(abs(value) for value in parts['source']) * 1e6:.4f}")
    print(f"switch_part_uv = {max(abs(value) for value in parts['switches']) * 1e6:.4f}")
    for name in CASCODES:
        print(f"{name}_sigma_mv = {sigma[name] * 1e3:.4f}")
        print(f"{name}_uv_per_mv = {max(abs(value) for value in sensitivity[name]) * 1e3:.4f}")
        print(f"{name}_part_uv = {max(abs(value) for value in parts[name]) * 1e6:.4f}")
    print(f"skew_part_uv = {max(abs(value) for value in parts['skew']) * 1e6:.4f}")
    print(f"skew_uv_per_ns = {max(abs(value) for value in parts['skew']) * 1e6 / (SKEW * 1e9):.4f}")
    print(f"rest_uv = {max(abs(value) for value in parts['rest']) * 1e6:.4f}")


if __name__ == "__main__":
    main()
