import atexit
import os
import shutil
import sys
import tempfile
from collections import defaultdict

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path += [kit + '/python', kit + '/python/pycell4klayout-api/source/python']
import klayout.db as db

# The kit's cell library writes each preprocessed module to a fixed name in the temporary folder
# and deletes it after loading, so two layouts drawn at once (the faults' copies) race on it.
# A folder of this process's own keeps them apart.
private_tmp = tempfile.mkdtemp(prefix='input_stage_')
atexit.register(shutil.rmtree, private_tmp, True)
tempfile.tempdir = private_tmp
import sg13g2_pycell_lib  # noqa: E402, F401, registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
LAYERS = {'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'psd': (14, 0), 'nwell': (31, 0), 'tgo': (44, 0),
          'm1': (8, 0), 'via1': (19, 0), 'm2': (10, 0), 'via2': (29, 0), 'm3': (30, 0), 'via3': (49, 0),
          'm4': (50, 0), 'm1pin': (8, 2), 'm1text': (8, 25), 'm3pin': (30, 2), 'm3text': (30, 25)}
L = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

TRACK = 0.7
STUB = 0.6
GAP = 2.2


def grid(value):
    return round(value * 200) / 200


def um(value):
    return f'{grid(value):g}u'


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    cell.shapes(L[layer]).insert(box)


def pcell(cell, name, x, y, **params):
    master = layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})
    cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(grid(x), grid(y))))


def contacts(cell, x1, y1, x2, y2, pitch=0.36):
    x1, y1, x2, y2 = x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07
    count_x = max(1, int((x2 - x1 - 0.16) / pitch + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - 0.16) / pitch + 1e-6) + 1)
    left = grid(x1 + (x2 - x1 - (count_x - 1) * pitch - 0.16) / 2)
    bottom = grid(y1 + (y2 - y1 - (count_y - 1) * pitch - 0.16) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, 'cont', x, y, x + 0.16, y + 0.16)


def via(cell, level, x, y):
    lower, upper = {1: ('m1', 'm2'), 2: ('m2', 'm3'), 3: ('m3', 'm4')}[level]
    rect(cell, f'via{level}', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, lower, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, upper, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def tap(cell, x1, x2, y1, y2, p_type):
    rect(cell, 'activ', x1, y1, x2, y2)
    if p_type:
        rect(cell, 'psd', x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(cell, x1, y1, x2, y2)
    rect(cell, 'm1', x1, y1, x2, y2)


class Floor:
    def __init__(self, cell, trunks=None):
        self.cell = cell
        self.trunks = trunks
        self.pins = []
        self.channels = []

    def pin(self, net, x, y):
        self.pins.append((net, grid(x), grid(y)))

    def close_channel(self, bottom):
        spans = {}
        for net, x, _ in self.pins:
            xs = [x, self.trunks[net][0]] if self.trunks and net in self.trunks else [x]
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, *xs), max(high, *xs))

        # nets whose spans do not overlap share a track
        ends = []
        tracks = {}
        for net in sorted(spans, key=lambda n: spans[n]):
            low, high = spans[net]
            index = next((i for i, end in enumerate(ends) if end + 1.2 < low), len(ends))
            if index == len(ends):
                ends.append(high)
            ends[index] = high
            tracks[net] = grid(bottom + 0.6 + index * TRACK)
        self.channels.append((tracks, self.pins))
        self.pins = []
        return grid(bottom + 0.6 + len(ends) * TRACK + 0.6)

    def plan_trunks(self, supplies):
        spans = defaultdict(set)
        for index, (tracks, _) in enumerate(self.channels):
            for net in tracks:
                spans[net].add(index)
        trunks = {}
        for net, channels in sorted(spans.items()):
            if len(channels) < 2:
                continue
            width = 1.0 if net in supplies else 0.3
            xs = sorted(x for index in channels for n, x, _ in self.channels[index][1] if n == net)
            median = xs[len(xs) // 2]
            for step in range(800):
                x = grid(median + (step + 1) // 2 * 0.5 * (1 if step % 2 else -1))
                if all(abs(x - other) >= (width + other_width) / 2 + 0.6 for other, other_width in trunks.values()):
                    break
            trunks[net] = (x, width)
        return trunks

    def route(self, ports, supplies, names=()):
        for index, (_, pins) in enumerate(self.channels):
            xs = sorted(pins, key=lambda pin: pin[1])
            for left, right in zip(xs, xs[1:]):
                if right[1] - left[1] < STUB - 1e-6:
                    raise ValueError(f'stubs too close in channel {index}: {left} {right}')
        trunks = self.trunks if self.trunks is not None else self.plan_trunks(supplies)
        labelled = set()
        for tracks, pins in self.channels:
            for net, y in tracks.items():
                xs = [x for n, x, _ in pins if n == net]
                if net in trunks:
                    xs.append(trunks[net][0])
                left, right = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.6)
                rect(self.cell, 'm3', left, y - 0.15, right, y + 0.15)
                if net in trunks:
                    x, width = trunks[net]
                    for offset in ([-0.25, 0.25] if width > 0.5 else [0]):
                        via(self.cell, 3, x + offset, y)
                if (net in ports or net in names) and net not in labelled:
                    labelled.add(net)
                    x = min(xs)
                    if net in ports:
                        rect(self.cell, 'm3pin', x - 0.2, y - 0.15, x + 0.2, y + 0.15)
                    self.cell.shapes(L['m3text']).insert(db.DText(net, db.DTrans(x, y)))
            for net, x, y in pins:
                top = tracks[net]
                rect(self.cell, 'm2', x - 0.15, y - 0.15, x + 0.15, top + 0.15)
                via(self.cell, 2, x, top)
        for net, (x, width) in trunks.items():
            ys = [tracks[net] for tracks, _ in self.channels if net in tracks]
            rect(self.cell, 'm4', x - width / 2, min(ys) - 0.15, x + width / 2, max(ys) + 0.15)
        missing = set(ports) - labelled
        if missing:
            raise ValueError(f'ports without a track: {sorted(missing)}')


def mos(floor, x0, base, kind, wf, l, ng, d, g, s, tap_net):
    cell = floor.cell
    pitch = l + 0.38
    pcell(cell, 'nmosHV' if kind == 'n' else 'pmosHV', x0, base, w=um(wf * ng), l=um(l), ng=ng)
    strips = [grid(x0 + 0.15 + i * pitch) for i in range(ng + 1)]
    right = grid(x0 + ng * pitch + 0.3)
    top = base + wf

    # gate bar
    gate_x = right + 0.6
    for i in range(ng):
        x = x0 + 0.34 + i * pitch
        rect(cell, 'poly', x, top, x + l, top + 0.74)
    rect(cell, 'poly', x0 + 0.34, top + 0.34, x0 + 0.34 + (ng - 1) * pitch + l, top + 0.74)
    contacts(cell, x0 + 0.34, top + 0.34, x0 + 0.34 + (ng - 1) * pitch + l, top + 0.74)
    rect(cell, 'm1', x0 + 0.34, top + 0.39, gate_x + 0.2, top + 0.69)
    via(cell, 1, gate_x, top + 0.54)
    floor.pin(g, gate_x, top + 0.54)

    # drains
    drains = strips[1::2]
    bar_y = grid(base + wf / 2 if wf < 1 else top - 0.4 if wf < 2 else top - 0.6)
    for x in drains:
        via(cell, 1, x, bar_y)
    rect(cell, 'm2', drains[0] - 0.15, bar_y - 0.15, drains[-1] + 0.15, bar_y + 0.15)
    floor.pin(d, drains[len(drains) // 2], bar_y)

    # sources
    if s == tap_net:
        for x in strips[0::2]:
            rect(cell, 'm1', x - 0.08, base - 1.0, x + 0.08, base)
    else:
        source_x = x0 - 0.6
        for x in strips[0::2]:
            rect(cell, 'm1', x - 0.08, base - 0.65, x + 0.08, base)
        rect(cell, 'm1', source_x - 0.15, base - 0.65, strips[0::2][-1] + 0.08, base - 0.35)
        via(cell, 1, source_x, base - 0.5)
        floor.pin(s, source_x, base - 0.5)
    return right, top + 0.74


def row(floor, base, kind, groups):
    cell = floor.cell
    x = 0.0
    row_top = base
    left_edge = None
    for tap_net, devices, own_well in groups:
        x += 1.2
        group_left = x
        tops = []
        for device in devices:
            right, device_top = mos(floor, x, base, kind, *device, tap_net)
            tops.append(device_top)
            x = right + GAP
        group_right = x - GAP
        tap(cell, group_left - 1.35, group_right, base - 1.6, base - 1.0, kind == 'n')
        via(cell, 1, group_left - 1.2, base - 1.3)
        floor.pin(tap_net, group_left - 1.2, base - 1.3)
        group_top = max(tops)
        if kind == 'p':
            rect(cell, 'nwell', group_left - 2.1, base - 2.3, group_right + 0.8, group_top + 0.8)
            x += 3.0 if own_well else 0.0
        row_top = max(row_top, group_top)
        left_edge = group_left - 2.1 if left_edge is None else left_edge
    rect(cell, 'tgo', left_edge, base - 2.3, x - GAP + 0.8, row_top + 0.8)
    return row_top + (0.8 if kind == 'p' else 0.0)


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
    # trunk columns come from a first pass, since the channel heights depend on them
    scratch = layout.create_cell('scratch')
    plan = draw_stage(Floor(scratch))
    trunks = plan.plan_trunks(SUPPLIES)
    layout.delete_cell(scratch.cell_index())
    cell = layout.create_cell('input_stage')
    draw_stage(Floor(cell, trunks)).route(PORTS, SUPPLIES, PROBES)
    return cell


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


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, 'tech/sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, 1400, int(1400 * box.height() / box.width()) + 40)


if __name__ == '__main__':
    name = sys.argv[1] if len(sys.argv) > 1 else 'input_stage'
    if name == 'picture':
        picture('build/layout/input_stage.gds', 'doc/input_stage_layout.png')
        sys.exit()
    top_cell = {'input_stage': input_stage, 'nmos_iso': nmos_iso}[name]()
    os.makedirs('build/layout', exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top_cell.cell_index())
    layout.write(f'build/layout/{name}.gds', options)
    box = top_cell.dbbox()
    print(f'{name}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2')
