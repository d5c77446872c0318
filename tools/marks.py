import sys
from pathlib import Path

from toddle_rail.marks import step_marks

ROOT = Path(__file__).resolve().parent.parent

# the plain chopped decks' clocks, as (delay, period, high fraction, largest step)
DECKS = {
    "pd": (2e-6, 10e-6, 0.5, 100e-9),
    "chop_follower": (10e-6, 25e-6, 0.45, 100e-9),
}


def text(deck):
    return f"* written by tools/marks.py for benches/{deck}.sp\n{step_marks(*DECKS[deck])}\n"


if __name__ == "__main__":
    check = "--check" in sys.argv
    stale = []
    for deck in DECKS:
        path = ROOT / "benches" / f"{deck}_marks.spice"
        if check:
            if not path.exists() or path.read_text() != text(deck):
                stale.append(str(path.relative_to(ROOT)))
        else:
            path.write_text(text(deck))
            print(f"wrote {path.relative_to(ROOT)}")
    if stale:
        raise SystemExit(f"not as tools/marks.py writes them: {', '.join(stale)}")
