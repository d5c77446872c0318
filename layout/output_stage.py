import sys

from primitives import grid, pcell, picture, rect, resistor, routed, row, save, stack, um, via

PORTS = ['vdd', 'vss', 'gp', 'gn', 'out', 'nb', 'pb', 'stackp', 'stackn', 'pd']

SUPPLIES = {'vdd', 'vss'}

MIM_SIDE = 68.3
RESISTOR_X = 64.0


def miller_mim(cell, x, y, side, top_x, bottom_x, toward):
    pcell(cell, 'cmim', x, y, w=um(side), l=um(side))
    edge = y - 0.6 if toward < 0 else y + side + 0.6
    land = grid(edge + 0.9 * toward)

    # top plate out on TopMetal1 to a Metal5 island
    inner = y + 1.0 if toward < 0 else y + side - 1.0
    rect(cell, 'topmetal1', top_x - 0.85, inner, top_x + 0.85, land + 0.85 * toward)
    rect(cell, 'topvia1', top_x - 0.21, land - 0.21, top_x + 0.21, land + 0.21)
    stack(cell, 4, 5, top_x, land)
    rect(cell, 'm5', top_x - 0.4, land - 0.4, top_x + 0.4, land + 0.4)

    # bottom plate out on a Metal5 tab
    rect(cell, 'm5', bottom_x - 0.4, land + 0.4 * toward, bottom_x + 0.4, edge - 0.3 * toward)
    stack(cell, 4, 5, bottom_x, land)
    return land


def clear_of_resistors(trunks):
    crowded = [net for net, (x, width) in trunks.items() if x + width / 2 > RESISTOR_X - 2.0]
    if crowded:
        raise ValueError(f'trunks in the resistor column: {crowded}')


def output_stage():
    return routed('output_stage', draw_stage, PORTS, SUPPLIES, check=clear_of_resistors)


# devices as (finger width, length, fingers, drain, gate, source)
def draw_stage(floor):
    cell = floor.cell
    out_x = floor.trunks['out'][0] if floor.trunks else 0.0

    output_n = (5.0, 1.0, 26, 'out', 'gn', 'vss')
    stack_n1 = (5.0, 1.0, 3, 'stack_n_mid', 'stack_n_mid', 'vss')
    stack_n2 = (2.0, 2.0, 6, 'stackn', 'stackn', 'stack_n_mid')
    stack_p_sink = (4.0, 4.0, 3, 'stackp', 'nb', 'vss')
    control_n = (2.0, 2.0, 7, 'control_drain', 'stackn', 'gn')
    control_cascode = (2.0, 1.0, 7, 'gp', 'pb', 'control_drain')
    output_p = (5.0, 1.0, 26, 'out', 'gp', 'vdd')
    stack_p1 = (5.0, 1.0, 3, 'stack_p_mid', 'stack_p_mid', 'vdd')
    stack_p2 = (2.0, 2.0, 6, 'stackp', 'stackp', 'stack_p_mid')
    stack_n_source = (4.0, 4.0, 3, 'stackn', 'pb', 'vdd')
    control_p = (2.0, 2.0, 7, 'gn', 'stackp', 'gp')

    # power-down pulls and the pd inverter
    pulls_n = [
        (1.0, 0.45, 1, 'gn', 'pd', 'vss'),
        (1.0, 0.45, 1, 'stackn', 'pd', 'vss'),
        (1.0, 1.0, 1, 'pd_b', 'pd', 'vss'),
    ]
    pulls_p = [
        (1.0, 0.4, 1, 'gp', 'pd_b', 'vdd'),
        (1.0, 0.4, 1, 'stackp', 'pd_b', 'vdd'),
        (1.0, 1.0, 1, 'pd_b', 'pd', 'vdd'),
    ]

    # n-side miller capacitor, its top plate straight into rz_n
    land_n = miller_mim(cell, -0.3, 0.6, MIM_SIDE, top_x=RESISTOR_X, bottom_x=out_x, toward=1)
    x, low, high = resistor(cell, RESISTOR_X - 0.5, land_n + 0.28, 1.0, 15.0)
    stack(cell, 1, 4, x, low)

    # control pair with the second stack diodes, then the output devices with the first
    base = land_n + 3.0
    top = row(floor, base, 'n', [('vss', [control_cascode, control_n, stack_n2] + pulls_n, False)])
    base = floor.close_channel(top) + 2.3
    top = row(floor, base, 'n', [('vss', [output_n, stack_n1, stack_p_sink], False)])

    # rz_n's far end joins gn in the channel above the output devices
    via(cell, 1, x, high)
    floor.pin('gn', x, high)
    base = floor.close_channel(top) + 3.0
    top = row(floor, base, 'p', [('vdd', [output_p, stack_p1, stack_n_source], True)])

    # rz_p from the p-row tap up past the next channel
    x, low, high = resistor(cell, RESISTOR_X - 0.5, base - 1.02, 1.0, 15.0)
    via(cell, 1, x, low)
    floor.pin('gp', x, low)
    base = floor.close_channel(top) + 3.0
    if high < base - 3.5:
        raise ValueError('rz_p ends inside the channel below it')
    stack(cell, 1, 4, x, high)
    top = row(floor, base, 'p', [('vdd', pulls_p + [control_p, stack_p2], True)])

    # p-side miller capacitor, mirrored
    land_p = floor.close_channel(top) + 0.6
    miller_mim(cell, -0.3, land_p + 1.5, MIM_SIDE, top_x=RESISTOR_X, bottom_x=out_x, toward=-1)
    rect(cell, 'm4', x - 0.15, high, x + 0.15, land_p)

    # out's trunk carried on to both bottom plates
    if floor.trunks:
        ys = [tracks['out'] for tracks, _ in floor.channels if 'out' in tracks]
        rect(cell, 'm4', out_x - 0.15, land_n, out_x + 0.15, min(ys))
        rect(cell, 'm4', out_x - 0.15, max(ys), out_x + 0.15, land_p)
    return floor


if __name__ == '__main__':
    if sys.argv[1:] == ['picture']:
        picture('build/layout/output_stage.gds', 'doc/output_stage_layout.png', 500)
        sys.exit()
    save(output_stage(), 'output_stage')
