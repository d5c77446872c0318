"""THD of the follower's output from the thd deck's raw file."""
import os
from pathlib import Path

from toddle_rail.spice_output import read_raw
from toddle_rail.thd import thd_db

FREQUENCY = 10e3
POINTS_AT_LEAST = 4000

folder = Path(os.environ["SIGNOFF_DIR"])
plot = read_raw(folder / "thd.raw")
if plot.points < POINTS_AT_LEAST:
    raise SystemExit(f"{folder / 'thd.raw'}: {plot.points} points, fewer than {POINTS_AT_LEAST}")
print(f"thd_db = {thd_db(plot.scale, plot.vector('v(out)').real, FREQUENCY):.2f}")
print(f"thd_input_db = {thd_db(plot.scale, plot.vector('v(inp)').real, FREQUENCY):.2f}")
