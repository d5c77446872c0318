import sys

from primitives import Floor, grid, landed_mim, layout, picture, rect, row, rppd_row, save, via4

PORTS = ['vdd', 'vss', 'iref', 'xo2', 'xo1', 'xo0', 'pd', 'nb', 'nbc', 'pb', 'pbc', 'vxo']

SUPPLIES = {'vdd', 'vss'}

PROBES = ['xo_a', 'xo_b', 'xo_c', 'n_nbc_src', 'p_pbc_src']

# bypass capacitors as (line, plate net, side, landing across the side), each band from the left
UPPER = [('vxo', 'vss', 36.5, 0.5), ('nbc', 'vss', 25.8, 0.5)]
LOWER = [('nb', 'vss', 18.3, 0.5), ('pb', 'vdd', 18.3, 0.5), ('pbc', 'vdd', 25.8, 0.8)]


# devices as (finger width, length, fingers, drain, gate, source)
def draw_bias(floor):
    dummy_n = (4.0, 4.0, 1, 'vss', 'vss', 'vss')
    dummy_p = (4.0, 4.0, 1, 'vdd', 'vdd', 'vdd')

    # nmos: power-down, reference mirror, cascode-gate diode, segment shorts
    nmos = [(1.0, 1.0, 1, 'pd_b', 'pd', 'vss'), (2.0, 0.45, 1, 'iref', 'pd_b', 'nb'),
            (1.0, 0.45, 1, 'nb', 'pd', 'vss'), (1.0, 0.45, 1, 'nbc', 'pd', 'vss'),
            dummy_n, (4.0, 4.0, 1, 'pb', 'nb', 'vss'), (4.0, 4.0, 1, 'nb', 'nb', 'vss'),
            (4.0, 4.0, 1, 'pbc', 'nb', 'vss'), dummy_n,
            (4.0, 1.0, 1, 'nbc', 'nbc', 'n_nbc_src'),
            (10.0, 0.5, 1, 'xo_a', 'xo2', 'xo_b'), (10.0, 0.5, 1, 'xo_b', 'xo1', 'xo_c'),
            (10.0, 0.5, 1, 'xo_c', 'xo0', 'vss')]
    top = row(floor, 2.3, 'n', [('vss', nmos, False)])

    # pmos: power-down, reference mirror with the crossover source, cascode-gate diode, cascode
    pmos = [(1.0, 1.0, 1, 'pd_b', 'pd', 'vdd'), (1.0, 0.4, 1, 'pb', 'pd_b', 'vdd'),
            (1.0, 0.4, 1, 'pbc', 'pd_b', 'vdd'),
            dummy_p, (4.0, 4.0, 1, 'nbc', 'pb', 'vdd'), (4.0, 4.0, 1, 'pb', 'pb', 'vdd'),
            (4.0, 4.0, 4, 'p_xo_mid', 'pb', 'vdd'), dummy_p,
            (4.0, 1.0, 1, 'pbc', 'pbc', 'p_pbc_src'), (4.0, 1.0, 4, 'vxo', 'pbc', 'p_xo_mid')]
    base = floor.close_channel(top) + 3.0
    top = row(floor, base, 'p', [('vdd', pmos, False)])

    # rppd: the crossover string in 34 um units between dummies, wholly under the vxo plate, then
    # the cascode-gate resistors as 16 units and one 31 um segment
    long = [34.0] * 16 + [31.0]
    strings = [(34.0, ['vss']), (34.0, ['vxo', 13, 'xo_a', 4, 'xo_b', 2, 'xo_c', 1, 'vss']), (34.0, ['vss']),
               (long, ['vdd', 17, 'p_pbc_src']), (long, ['n_nbc_src', 17, 'vss'])]
    base = floor.close_channel(top) + 1.5
    _, top = rppd_row(floor, 1.2, base, strings)
    floor.close_channel(top)
    return floor


def place_caps(height):
    # two bands of capacitors, each landing in the gap between the bands over its own capacitor
    places = {}
    for band, low in ((UPPER, False), (LOWER, True)):
        x = 1.2
        for net, plate, side, landing in band:
            places[net] = (x, 1.2 if low else grid(height - 1.2 - side), side, plate, grid(x + landing * side))
            x += side + 2.0
    return places


def settle(trunks, fixed):
    # fixed trunks first, then the planned ones, each moved to the nearest free column
    placed = dict(fixed)
    for net, (x, width) in sorted(trunks.items()):
        if net in placed:
            continue
        for step in range(800):
            column = grid(x + (step + 1) // 2 * 0.5 * (1 if step % 2 else -1))
            if all(abs(column - other) >= (width + other_width) / 2 + 0.6 for other, other_width in placed.values()):
                break
        placed[net] = (column, width)
    return placed


def bias():
    scratch = layout.create_cell('scratch')
    planned = draw_bias(Floor(scratch)).plan_trunks(SUPPLIES)
    layout.delete_cell(scratch.cell_index())

    # each bypassed line's trunk runs under its landing, each supply's under one of its plates; the
    # columns do not depend on the height
    places = place_caps(0.0)
    fixed = {net: (landing, 0.3) for net, (_, _, _, _, landing) in places.items()}
    for supply in SUPPLIES:
        plates = [(x, x + side) for x, _, side, plate, _ in places.values() if plate == supply]
        if not any(left + 1.0 < planned[supply][0] < right - 1.0 for left, right in plates):
            fixed[supply] = (grid(plates[0][0] + 2.0), 1.0)
    trunks = settle(planned, fixed)

    cell = layout.create_cell('bias')
    floor = draw_bias(Floor(cell, trunks))
    floor.route(PORTS, SUPPLIES, PROBES)
    places = place_caps(cell.dbbox().top)

    # capacitors, each top plate to its line's trunk
    def reach(net, *ys):
        x, width = trunks[net]
        ys = [tracks[net] for tracks, _ in floor.channels if net in tracks] + list(ys)
        rect(cell, 'm4', x - width / 2, min(ys) - 0.15, x + width / 2, max(ys) + 0.15)

    for net, (x, y, side, plate, landing) in places.items():
        above = [py for px, py, ps, _, _ in places.values() if px < landing < px + ps and py > y]
        below = [py + ps for px, py, ps, _, _ in places.values() if px < landing < px + ps and py < y]
        gap = (min(above), y + side) if above else (y, max(below))
        if gap[0] - gap[1] < 3.2:
            raise ValueError(f'no room for the landing of {net}: {gap}')
        land_y = grid(sum(gap) / 2)
        landed_mim(cell, x, y, side, (landing, land_y))
        reach(net, land_y)

    # plates: neighbours on one supply joined, vss across the bands, each supply on its trunk
    for band in (UPPER, LOWER):
        for (left, plate, _, _), (right, other, _, _) in zip(band, band[1:]):
            if plate == other:
                x, y, side = places[left][:3]
                rect(cell, 'm5', x + side, max(y, places[right][1]), places[right][0],
                     min(y + side, places[right][1] + places[right][2]))
    nb_x, nb_y = places['nb'][:2]
    rect(cell, 'm5', nb_x - 0.6, nb_y, nb_x + 2.0, places['vxo'][1])
    for supply in SUPPLIES:
        x, width = trunks[supply]
        px, py, ps = next(place[:3] for place in places.values() if place[3] == supply and place[0] < x < place[0] + place[2])
        for dy in (-1.0, 0.0, 1.0):
            for dx in (-0.25, 0.25):
                via4(cell, x + dx, py + ps / 2 + dy)
        reach(supply, py + ps / 2 - 1.0, py + ps / 2 + 1.0)
    return cell


if __name__ == '__main__':
    if sys.argv[1:] == ['picture']:
        picture('build/layout/bias.gds', 'doc/bias_layout.png', 700)
        sys.exit()
    save(bias(), 'bias')
