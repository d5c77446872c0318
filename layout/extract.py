import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["input_stage", "follower", "steer", "trim_dac"]
STANDIN = ROOT / "build" / "standin"
OUTPUT = ROOT / "build" / "layout" / "input_stage.extracted.spice"
WELL = re.compile(r"(?m)^x\S+ .* isolbox .*$")

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85

[library]
cells = ["input_stage"]
layout = "build/layout/input_stage.gds"
schematic = "build/standin/{cell}.spice"
parasitics = "c"
"""


def merged(text):
    """Magic's netlist with the parallel fingers of each device joined into one device of ng fingers.

    Fingers join when they share model, length, gate, body and the pair of diffusion nets, in either
    order; areas and perimeters add up on the side of each net. ngspice then evaluates one PSP
    instance a device, as for the schematic, instead of one a finger.
    """
    devices, others = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or "=" in words[5]:
            others.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos") or "ng" in values and values["ng"] != "1":
            others.append(line)
            continue
        # the rail, where there is one, goes on the source side
        rail = "vss" if model == "sg13_hv_nmos" else "vdd"
        first, second = (source, drain) if drain == rail else (drain, source) if source == rail else sorted((drain, source))
        key = (model, values["l"], gate, body, *sorted((drain, source)))
        swapped = drain != first
        if key in devices and devices[key]["orientation"] != (first, second):
            first, second = devices[key]["orientation"]
            swapped = drain != first
        entry = devices.setdefault(key, {"names": [], "w": 0.0, "orientation": (first, second), "first": [0.0, 0.0], "second": [0.0, 0.0],
                                         "extra": {k: v for k, v in values.items()
                                                   if k not in ("w", "l", "as", "ad", "ps", "pd", "ng")}})
        entry["names"].append(words[0])
        entry["w"] += value(values["w"])
        near, far = ("as", "ps"), ("ad", "pd")
        drain_side, source_side = (value(values.get(k, "0")) for k in far), (value(values.get(k, "0")) for k in near)
        drain_side, source_side = list(drain_side), list(source_side)
        entry["first"] = [a + b for a, b in zip(entry["first"], source_side if swapped else drain_side)]
        entry["second"] = [a + b for a, b in zip(entry["second"], drain_side if swapped else source_side)]

    lines = [line for line in others if not line.lower().startswith(".ends")]
    for (model, length, gate, body, _, _), entry in devices.items():
        first, second = entry["orientation"]
        extra = " ".join(f"{k}={v}" for k, v in entry["extra"].items())
        area_d, perimeter_d = entry["first"]
        area_s, perimeter_s = entry["second"]
        lines.append(f"{entry['names'][0]} {first} {gate} {second} {body} {model} w={entry['w']:.6g} l={length} "
                     f"ng={len(entry['names'])} ad={area_d:.6g} pd={perimeter_d:.6g} as={area_s:.6g} "
                     f"ps={perimeter_s:.6g} {extra}".rstrip())
    lines += [line for line in others if line.lower().startswith(".ends")]
    return "\n".join(lines) + "\n"


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def main():
    # Magic extracts no isolbox, so it reads a copy of the schematic without the two well boxes,
    # and the boxes are put back into its netlist with the sizes and nets of the schematic.
    STANDIN.mkdir(parents=True, exist_ok=True)
    schematic = (ROOT / "cells" / "input_stage.spice").read_text()
    wells = WELL.findall(schematic)
    if len(wells) != 2:
        raise SystemExit(f"cells/input_stage.spice holds {len(wells)} isolbox instances, expected 2")
    for cell in CELLS:
        (STANDIN / f"{cell}.spice").write_text(WELL.sub("", (ROOT / "cells" / f"{cell}.spice").read_text()))
    (STANDIN / "input_stage.toml").write_text(CONFIG)

    done = subprocess.run(["signoff", "extract", "build/standin/input_stage.toml", "input_stage"], cwd=ROOT,
                          capture_output=True, text=True)
    sys.stderr.write(done.stdout + done.stderr)
    extracted = ROOT / "build" / "extracted" / "input_stage.spice"
    if done.returncode != 0 or not extracted.exists():
        raise SystemExit(f"signoff extract failed (exit {done.returncode}), no {extracted.relative_to(ROOT)}")

    text = extracted.read_text()
    if text.count(".ends") != 1 or not re.search(r"(?mi)^\.subckt input_stage ", text):
        raise SystemExit(f"{extracted.relative_to(ROOT)} is not one subcircuit input_stage")
    text = re.sub(r"(?mi)^\.ends", "\n".join(wells) + "\n.ends", merged(text))
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: Magic's netlist of the drawn input stage with its {len(wells)} well boxes")


if __name__ == "__main__":
    main()
