import sys

from primitives import GAP, Floor, contacts, grid, layout, pcell, picture, rect, routed, row, save, tap, um, via


def pair(floor, x_box, y_box, gate_a, gate_b, drain_a, drain_b, common, units):
    cell = floor.cell
    wf, l = 10.0, 0.6
    pitch = l + 0.38
    order = ['dummy'] + units + ['dummy']
    ng = 2 * len(order)
    x0, base = x_box + 3.2, y_box + 2.6
    pcell(cell, 'nmosHV', x0, base, w=um(wf * ng), l=um(l), ng=ng)
    strips = [grid(x0 + 0.15 + i * pitch) for i in range(ng + 1)]
    right = grid(x0 + ng * pitch + 0.3)
    top = base + wf
    inner_x, inner_y = grid(right - x_box + 2.6), grid(top - y_box + 2.7)
    pcell(cell, 'isolbox', x_box, y_box, l=um(inner_x + 2.1), w=um(inner_y + 2.1), cont_ring='O')

    # p-well tie and common source
    tap(cell, x0 - 0.3, right + 0.3, y_box + 0.9, y_box + 1.5, True)
    rect(cell, 'm1', x0 - 2.35, y_box + 0.9, right + 0.3, base - 0.35)
    via(cell, 1, x0 - 2.2, y_box + 1.2)
    floor.pin(common, x0 - 2.2, y_box + 1.2)
    for x in strips[0::2]:
        rect(cell, 'm1', x - 0.08, base - 0.5, x + 0.08, base)

    # gates
    bar_a, bar_b = top + 0.94, top + 1.74
    for i, unit in enumerate(order):
        for finger in (2 * i, 2 * i + 1):
            x = x0 + 0.34 + finger * pitch
            if unit == 'dummy':
                rect(cell, 'poly', x, base - 0.65, x + l, base)
                contacts(cell, x, base - 0.65, x + l, base - 0.35)
            else:
                y = bar_a if unit == 'a' else bar_b
                rect(cell, 'poly', x, top, x + l, y + 0.2)
                contacts(cell, x, y - 0.2, x + l, y + 0.2)
        if unit == 'dummy':
            x = strips[2 * i + 1]
            rect(cell, 'm1', x - 0.08, base - 0.5, x + 0.08, base)
    rect(cell, 'm1', x0 - 1.8, bar_a - 0.15, right - 0.3, bar_a + 0.15)
    rect(cell, 'm1', x0 + 0.3, bar_b - 0.15, right + 1.8, bar_b + 0.15)
    via(cell, 1, x0 - 1.6, bar_a)
    via(cell, 1, right + 1.6, bar_b)
    floor.pin(gate_a, x0 - 1.6, bar_a)
    floor.pin(gate_b, right + 1.6, bar_b)

    # drains
    drain_y = {'a': base + 3.0, 'b': base + 7.0}
    for i, unit in enumerate(order):
        if unit != 'dummy':
            via(cell, 1, strips[2 * i + 1], drain_y[unit])
    rect(cell, 'm2', x0 - 1.15, drain_y['a'] - 0.15, strips[-2] + 0.15, drain_y['a'] + 0.15)
    rect(cell, 'm2', strips[1] - 0.15, drain_y['b'] - 0.15, right + 1.15, drain_y['b'] + 0.15)
    via(cell, 1, x0 - 1.0, drain_y['a'])
    via(cell, 1, right + 1.0, drain_y['b'])
    floor.pin(drain_a, x0 - 1.0, drain_y['a'])
    floor.pin(drain_b, right + 1.0, drain_y['b'])

    # isolbox ring
    ring_x = grid((x_box + x_box + inner_x) / 2)
    via(cell, 1, ring_x, y_box + inner_y + 0.54)
    floor.pin('vdd', ring_x, y_box + inner_y + 0.54)
    rect(cell, 'tgo', x0 - 0.8, y_box + 0.5, right + 0.8, bar_b + 0.6)
    return x_box + inner_x + 1.05, y_box + inner_y + 1.05


def trim_dac(prefix, ref, bits, sign):
    def net(name):
        return f'{prefix}.{name}'
    units = [(4.0, 4.0, 2 ** k, net(f'unit{k}_mid'), net('unit_ref'), 'vss') for k in range(3, -1, -1)]
    sources = units + [(4.0, 4.0, 1, net('sample_mid'), ref, 'vss'),
                       (4.0, 4.0, 22, net('unit_ref_mid'), net('unit_ref'), 'vss')]
    cascodes = [(4.0, 1.0, 2 ** k, net(f'unit{k}'), 'nbc', net(f'unit{k}_mid')) for k in range(3, -1, -1)]
    cascodes += [(4.0, 1.0, 1, net('copy'), 'nbc', net('sample_mid')),
                 (4.0, 1.0, 22, net('unit_ref'), 'nbc', net('unit_ref_mid'))]
    inverters_n = [(1.0, 0.5, 1, net(f'b{k}_n'), bits[k], 'vss') for k in range(4)]
    inverters_n.append((1.0, 0.5, 1, net('s_n'), sign, 'vss'))
    switches = [(4.0, 4.0, 1, net('copy'), net('copy'), 'vdd'),
                (4.0, 4.0, 1, net('unit_ref'), net('copy'), 'vdd')]
    for k in range(4):
        switches += [(1.0, 0.4, 1, net(f'unit{k}'), net(f'b{k}_n'), net('sign_bus')),
                     (1.0, 0.4, 1, net(f'unit{k}'), bits[k], 'vdd'),
                     (2.0, 0.4, 1, net(f'b{k}_n'), bits[k], 'vdd')]
    switches += [(1.0, 0.4, 1, net('sign_bus'), net('s_n'), 'fp'),
                 (1.0, 0.4, 1, net('sign_bus'), sign, 'fn'),
                 (2.0, 0.4, 1, net('s_n'), sign, 'vdd')]
    return sources, cascodes, inverters_n, switches


PORTS = ['vdd', 'vss', 'inp', 'inn', 'fp', 'fn', 'nb', 'nbc', 'pb', 'pbc', 'vxo',
         'td4', 'td3', 'td2', 'td1', 'td0', 'ts4', 'ts3', 'ts2', 'ts1', 'ts0']

SUPPLIES = {'vdd', 'vss'}

# inner nets labelled for probes and for the isolbox check
PROBES = ['shift_p', 'shift_n', 'common_d', 'common_s', 'ref_d', 'ref_s', 'replica', 'steer_common']


def input_stage():
    return routed('input_stage', draw_stage, PORTS, SUPPLIES, PROBES)


# devices as (finger width, length, fingers, drain, gate, source)
def draw_stage(floor):
    dac_d = trim_dac('trim_d', 'ref_d', ['td0', 'td1', 'td2', 'td3'], 'td4')
    dac_s = trim_dac('trim_s', 'ref_s', ['ts0', 'ts1', 'ts2', 'ts3'], 'ts4')
    dummy_source = (4.0, 4.0, 1, 'vss', 'vss', 'vss')
    dummy_cascode = (4.0, 1.0, 1, 'vss', 'vss', 'vss')

    # current source array, two rows
    steer_sources = [(4.0, 4.0, 10, 'tail_d_mid', 'ref_d', 'vss'), (4.0, 4.0, 2, 'diode_d_mid', 'ref_d', 'vss'),
                     (4.0, 4.0, 1, 'replica', 'nb', 'vss'),
                     (4.0, 4.0, 2, 'diode_s_mid', 'ref_s', 'vss'), (4.0, 4.0, 10, 'tail_s_mid', 'ref_s', 'vss')]
    base = 2.3
    top = row(floor, base, 'n', [('vss', [dummy_source] + dac_d[0] + steer_sources[:2] + [dummy_source], False)])
    base = floor.close_channel(top) + 2.3
    top = row(floor, base, 'n', [('vss', [dummy_source] + steer_sources[2:] + dac_s[0][::-1] + [dummy_source], False)])

    # cascodes, replica followers, inverters and keepers
    steer_cascodes = [(4.0, 1.0, 10, 'common_d', 'nbc', 'tail_d_mid'), (4.0, 1.0, 2, 'ref_d', 'nbc', 'diode_d_mid'),
                      (4.0, 1.0, 2, 'ref_s', 'nbc', 'diode_s_mid'), (4.0, 1.0, 10, 'common_s', 'nbc', 'tail_s_mid')]
    replica_a = (2.0, 1.0, 1, 'vdd', 'shift_p', 'replica')
    replica_b = (2.0, 1.0, 1, 'vdd', 'shift_n', 'replica')
    dummy_replica = (2.0, 1.0, 1, 'vss', 'vss', 'vss')
    keepers = [(0.3, 10.0, 1, 'common_d', 'nb', 'vss'), (0.3, 10.0, 1, 'common_s', 'nb', 'vss')]
    base = floor.close_channel(top) + 2.3
    top = row(floor, base, 'n', [('vss', [dummy_cascode] + dac_d[1] + steer_cascodes + dac_s[1][::-1] + [dummy_cascode]
                                  + [dummy_replica, replica_a, replica_b, replica_b, replica_a, dummy_replica]
                                  + dac_d[2] + dac_s[2] + keepers, False)])

    # pmos: dac copies and switches, steer tail, steer pair in its own well
    steer_a = (10.0, 1.0, 2, 'ref_s', 'replica', 'steer_common')
    steer_b = (10.0, 1.0, 2, 'ref_d', 'vxo', 'steer_common')
    dummy_steer = (10.0, 1.0, 1, 'steer_common', 'steer_common', 'steer_common')
    steer_tail = [(4.0, 4.0, 2, 'steer_mid', 'pb', 'vdd'), (4.0, 1.0, 2, 'steer_common', 'pbc', 'steer_mid')]
    base = floor.close_channel(top) + 3.0
    top = row(floor, base, 'p', [('vdd', dac_d[3] + steer_tail + dac_s[3], True),
                                 ('steer_common', [dummy_steer, steer_a, steer_b, steer_b, steer_a, dummy_steer], True)])

    # followers, each in its own well with its source beside it
    source_p = (4.0, 4.0, 20, 'shift_p', 'pb', 'vdd')
    source_n = (4.0, 4.0, 20, 'shift_n', 'pb', 'vdd')
    follower_p = (10.0, 5.0, 8, 'vss', 'inp', 'shift_p')
    follower_n = (10.0, 5.0, 8, 'vss', 'inn', 'shift_n')
    base = floor.close_channel(top) + 3.0
    top = row(floor, base, 'p', [('vdd', [source_p], True), ('shift_p', [follower_p], True),
                                 ('shift_n', [follower_n], True), ('vdd', [source_n], True)])

    # pairs
    units = ['a', 'b', 'b', 'a'] * 15
    y_box = floor.close_channel(top) + 3.0
    right, top = pair(floor, 1.05, y_box, 'inp', 'inn', 'fp', 'fn', 'common_d', units)
    right, top = pair(floor, right + 5.0, y_box, 'shift_p', 'shift_n', 'fp', 'fn', 'common_s', units)
    floor.close_channel(top)
    return floor


# two units of the pair in an isolbox, checked alone against layout/nmos_iso.spice
def nmos_iso():
    cell = layout.create_cell('nmos_iso')
    floor = Floor(cell)
    right, top = pair(floor, 1.05, 1.05, 'g', 'g', 'd', 'd', 's', ['a', 'b'])
    tie_y = floor.close_channel(top) + 1.0
    tap(cell, 0.0, right, tie_y, tie_y + 0.6, True)
    via(cell, 1, 1.0, tie_y + 0.3)
    floor.pin('vss', 1.0, tie_y + 0.3)
    floor.close_channel(tie_y + 0.6)
    floor.route(['d', 'g', 's', 'vdd', 'vss'], SUPPLIES)
    return cell


if __name__ == '__main__':
    name = sys.argv[1] if len(sys.argv) > 1 else 'input_stage'
    if name == 'picture':
        picture('build/layout/input_stage.gds', 'doc/input_stage_layout.png')
        sys.exit()
    save({'input_stage': input_stage, 'nmos_iso': nmos_iso}[name](), name)
