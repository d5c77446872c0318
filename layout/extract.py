import re
import subprocess
import sys
from pathlib import Path

from toddle_rail.netlist import join_fingers

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["input_stage", "follower", "steer", "trim_dac"]
STANDIN = ROOT / "build" / "standin"
OUTPUT = ROOT / "build" / "layout" / "input_stage.extracted.spice"
WELL = re.compile(r"(?m)^x\S+ .* isolbox .*$")

# the drawn stage's own configuration, read against the copy of the schematic
CONFIG = """include = "signoff/input_stage.limits.toml"

[library]
cells = ["input_stage"]
layout = "build/layout/input_stage.gds"
schematic = "build/standin/{cell}.spice"
parasitics = "c"
"""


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
    text = re.sub(r"(?mi)^\.ends", "\n".join(wells) + "\n.ends", join_fingers(text))
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: Magic's netlist of the drawn input stage with its {len(wells)} well boxes")


if __name__ == "__main__":
    main()
