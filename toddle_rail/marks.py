BEFORE = 20e-9
AFTER = 100e-9


def step_marks(delay, period, high, max_step):
    """A source on no node of the circuit with a corner every tenth of max_step near each clk edge.

    clk rises at delay and falls high * period later, once a period. Each corner is a breakpoint, so the
    transient's step stays a tenth of max_step from BEFORE ahead of each edge to AFTER behind it.
    """
    spacing = max_step / 10
    first = delay - BEFORE
    count = round((BEFORE + AFTER) / spacing)
    points = [(0.0, 0.0)]
    for edge in (delay, delay + high * period):
        points += [(edge - BEFORE + index * spacing, 1e-3 * (index % 2)) for index in range(count + 1)]
    points.append((first + period, 0.0))
    corners = " ".join(f"{time:.9g} {level:g}" for time, level in points)
    return f"vmarks marks 0 pwl({corners} r={first:.9g})\nrmarks marks 0 1k"
