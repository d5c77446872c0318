import sys

from benches import gm as gm_bench
from benches import model as model_bench
from toddle_rail.ngspice import Corner

TEMPERATURES = (-20, 27, 85)
LOW_INSET = 0.3
FOLD_DROP = 0.215


def main():
    corner = Corner.from_environment()
    probes = model_bench.find_probes(corner.netlist)
    code = gm_bench.table_code(corner.trim_set)

    # the folding nodes sit about 0.215 V under vdd at every corner; the dac step does not depend on them
    steps = {}
    for temp in TEMPERATURES:
        fitted = model_bench.fit(corner, probes, code, corner.vdd - FOLD_DROP, temp)[0]
        steps[temp] = abs(fitted.steps(LOW_INSET)[0]), abs(fitted.steps(corner.vdd - LOW_INSET)[1])
        print(f"dac_unit_shifted_{temp}c_pct = {abs(fitted.unit_shifted) * 100:.4f}".replace("-", "m"))
        print(f"dac_step_shifted_{temp}c_uv = {steps[temp][0] * 1e6:.2f}".replace("-", "m"))
        print(f"dac_step_direct_{temp}c_uv = {steps[temp][1] * 1e6:.2f}".replace("-", "m"))
    cold, hot = steps[TEMPERATURES[0]], steps[TEMPERATURES[-1]]
    change = max(abs(hot[side] / cold[side] - 1) for side in (0, 1))
    print(f"dac_step_change_pct = {100 * change:.2f}")
    print("the step in input offset of one dac code, from the model fitted at each temperature", file=sys.stderr)


if __name__ == "__main__":
    main()
