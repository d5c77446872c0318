import re
import subprocess
import sys
from pathlib import Path

from toddle_rail.netlist import join_fingers, name_devices

ROOT = Path(__file__).resolve().parent.parent
WELL = re.compile(r"(?m)^x\S+ .* isolbox .*$")

# each drawn leaf with the schematic files that its subcircuit reads, and its isolbox count
LEAVES = {
    "input_stage": (["input_stage", "follower", "steer", "trim_dac"], 2),
    "summing_stage": (["summing_stage", "chopper"], 0),
    "output_stage": (["output_stage"], 0),
    "bias": (["bias"], 0),
}

CONFIG = """include = "signoff/{leaf}.limits.toml"

[library]
cells = ["{leaf}"]
layout = "build/layout/{leaf}.gds"
schematic = "build/standin/{leaf}/{{cell}}.spice"
parasitics = "c"
"""


def main(leaf):
    # Magic extracts no isolbox, so it reads a copy of the schematic without the well boxes, and
    # the boxes are put back into its netlist with the sizes and nets of the schematic.
    files, well_count = LEAVES[leaf]
    standin = ROOT / "build" / "standin" / leaf
    standin.mkdir(parents=True, exist_ok=True)
    wells = WELL.findall((ROOT / "cells" / f"{leaf}.spice").read_text())
    if len(wells) != well_count:
        raise SystemExit(f"cells/{leaf}.spice holds {len(wells)} isolbox instances, expected {well_count}")
    for name in files:
        (standin / f"{name}.spice").write_text(WELL.sub("", (ROOT / "cells" / f"{name}.spice").read_text()))
    (standin / f"{leaf}.toml").write_text(CONFIG.format(leaf=leaf))

    config = str((standin / f"{leaf}.toml").relative_to(ROOT))
    done = subprocess.run(["signoff", "extract", config, leaf], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(done.stdout + done.stderr)
    extracted = ROOT / "build" / "extracted" / f"{leaf}.spice"
    if done.returncode != 0 or not extracted.exists():
        raise SystemExit(f"signoff extract failed (exit {done.returncode}), no {extracted.relative_to(ROOT)}")

    text = extracted.read_text()
    if text.count(".ends") != 1 or not re.search(rf"(?mi)^\.subckt {leaf} ", text):
        raise SystemExit(f"{extracted.relative_to(ROOT)} is not one subcircuit {leaf}")
    # fingers joined, and each device named as in the schematic, for probes and the noise post
    schematic = "\n".join((standin / f"{name}.spice").read_text() for name in files)
    text = name_devices(join_fingers(text), schematic, leaf)
    if wells:
        text = re.sub(r"(?mi)^\.ends", "\n".join(wells) + "\n.ends", text)
    output = ROOT / "build" / "layout" / f"{leaf}.extracted.spice"
    output.write_text(text)
    print(f"wrote {output.relative_to(ROOT)}: Magic's netlist of the drawn {leaf}, fingers joined and devices named"
          + (f", with its {len(wells)} well boxes" if wells else ""))


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in LEAVES:
        raise SystemExit(f"usage: extract.py LEAF, one of {', '.join(LEAVES)}")
    main(sys.argv[1])
