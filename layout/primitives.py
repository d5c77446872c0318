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
private_tmp = tempfile.mkdtemp(prefix='layout_')
atexit.register(shutil.rmtree, private_tmp, True)
tempfile.tempdir = private_tmp
import sg13g2_pycell_lib  # noqa: E402, F401, registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
LAYERS = {'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'psd': (14, 0), 'nwell': (31, 0), 'tgo': (44, 0),
          'm1': (8, 0), 'via1': (19, 0), 'm2': (10, 0), 'via2': (29, 0), 'm3': (30, 0), 'via3': (49, 0),
          'm4': (50, 0), 'via4': (66, 0), 'm5': (67, 0), 'topvia1': (125, 0), 'topmetal1': (126, 0),
          'm1pin': (8, 2), 'm1text': (8, 25), 'm3pin': (30, 2), 'm3text': (30, 25)}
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


def routed(name, draw, ports, supplies, names=(), check=None):
    # Trunk columns come from a first pass, since the channel heights depend on them. check, if
    # given, sees the planned trunks before the cell is drawn.
    scratch = layout.create_cell('scratch')
    trunks = draw(Floor(scratch)).plan_trunks(supplies)
    layout.delete_cell(scratch.cell_index())
    if check:
        check(trunks)
    cell = layout.create_cell(name)
    draw(Floor(cell, trunks)).route(ports, supplies, names)
    return cell


def picture(gds, png, width=1400):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, 'tech/sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()) + 40)


def save(cell, name):
    os.makedirs('build/layout', exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(f'build/layout/{name}.gds', options)
    box = cell.dbbox()
    print(f'{name}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2')


def resistor(cell, x, y, w, l):
    pcell(cell, 'rppd', x, y, w=um(w), l=um(l))
    return grid(x + w / 2), grid(y - 0.28), grid(y + l + 0.28)


def fingers(floor, x0, base, kind, wf, l, strips, gates, tap_net, bars=None):
    # One PCell whose every strip and finger carries its own net, so devices can be interleaved or
    # crossed in one diffusion. Strips on tap_net are tied down to the tap below, and so are the
    # gates of dummy fingers, which are the fingers that tap_net gates.
    cell = floor.cell
    ng = len(gates)
    pitch = l + 0.38
    pcell(cell, 'nmosHV' if kind == 'n' else 'pmosHV', x0, base, w=um(wf * ng), l=um(l), ng=ng)
    xs = [grid(x0 + 0.15 + i * pitch) for i in range(ng + 1)]
    gate_xs = [grid(x0 + 0.34 + i * pitch) for i in range(ng)]
    right = grid(x0 + ng * pitch + 0.3)
    top = grid(base + wf)

    # gate bars, the first pinned on the right and the second on the left
    bars = bars or [net for net in dict.fromkeys(gates) if net != tap_net]
    for k, net in enumerate(bars):
        y = top + 0.54 + 0.8 * k
        own = [x for x, gate in zip(gate_xs, gates) if gate == net]
        for x in own:
            rect(cell, 'poly', x, top, x + l, y + 0.2)
            contacts(cell, x, y - 0.2, x + l, y + 0.2)
        pin_x = right + 0.6 if k % 2 == 0 else x0 - 0.6
        rect(cell, 'm1', min(own[0], pin_x - 0.2), y - 0.15, max(own[-1] + l, pin_x + 0.2), y + 0.15)
        via(cell, 1, pin_x, y)
        floor.pin(net, pin_x, y)

    # dummies
    for i, (x, gate) in enumerate(zip(gate_xs, gates)):
        if gate == tap_net:
            rect(cell, 'poly', x, base - 0.65, x + l, base)
            contacts(cell, x, base - 0.65, x + l, base - 0.35)
            rect(cell, 'm1', xs[i] - 0.08, base - 1.0, xs[i + 1] + 0.08, base - 0.35)

    # strips
    via_y = grid(base + wf / 2 if wf < 1 else top - 0.4 if wf < 2 else top - 0.6)
    for x, net in zip(xs, strips):
        if net == tap_net:
            rect(cell, 'm1', x - 0.08, base - 1.0, x + 0.08, base)
        else:
            via(cell, 1, x, via_y)
            floor.pin(net, x, via_y)
    return right, top + 0.74 + 0.8 * (len(bars) - 1)


def strip_row(floor, base, kind, tap_net, devices, x=0.0, gap=GAP):
    # devices as (finger width, length, strip nets, gate nets), left to right on one tap
    cell = floor.cell
    left = x + 1.2
    x, top = left, base
    for wf, l, strips, gates, *bars in devices:
        right, device_top = fingers(floor, x, base, kind, wf, l, strips, gates, tap_net, *bars)
        top = max(top, device_top)
        x = right + gap
    right = x - gap
    tap(cell, left - 1.35, right, base - 1.6, base - 1.0, kind == 'n')
    via(cell, 1, left - 1.2, base - 1.3)
    floor.pin(tap_net, left - 1.2, base - 1.3)
    if kind == 'p':
        rect(cell, 'nwell', left - 2.1, base - 2.3, right + 0.8, top + 0.8)
    rect(cell, 'tgo', left - 2.1, base - 2.3, right + 0.8, top + 0.8)
    return right + 0.8, top + (0.8 if kind == 'p' else 0.0)


def stack(cell, low, high, x, y):
    # vias from metal low up to metal high at one point
    for level in range(low, high):
        rect(cell, f'via{level}', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        rect(cell, f'm{level}', x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mim(floor, x, y, size, top_net, bottom_net):
    # A square cmim pinned on Metal2: the bottom plate at its upper left corner, and the top plate
    # through TopMetal1 and a Metal5 island right of the plate. Returns its outline.
    cell = floor.cell
    pcell(cell, 'cmim', x, y, w=um(size), l=um(size))
    corner_x, corner_y = x - 0.3, y + size + 0.3
    stack(cell, 2, 5, corner_x, corner_y)
    floor.pin(bottom_net, corner_x, corner_y)

    island_x, island_y = x + size + 1.6, y + size - 1.5
    rect(cell, 'topmetal1', x + size - 1.5, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    rect(cell, 'topvia1', island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    rect(cell, 'm5', island_x - 0.4, island_y - 0.4, island_x + 0.4, island_y + 0.4)
    stack(cell, 2, 5, island_x, island_y)
    floor.pin(top_net, island_x, island_y)
    return x - 0.6, y - 0.6, island_x + 0.82, y + size + 0.6


def rppd_string(floor, x0, y0, w, length, count, start, end, dummy_net, pitch=0.9):
    # count straight rppd segments along x, stacked upwards and joined end to end on Metal1, between
    # two dummy segments tied to dummy_net; start is the left head of the lowest segment
    cell = floor.cell
    ys = [grid(y0 + i * pitch) for i in range(count + 2)]
    master = layout.create_cell('rppd', 'SG13_dev', {'w': um(w), 'l': um(length)})
    for y in ys:
        cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(db.DTrans.R90, grid(x0 + length), y)))

    # pSD and EXTBlock in one piece, since the segments' own leave gaps under the rules' spacing
    outline = (x0 - 0.61, ys[0] - 0.18, x0 + length + 0.61, ys[-1] + w + 0.18)
    rect(cell, 'psd', *outline)
    cell.shapes(layout.layer(111, 0)).insert(db.DBox(*outline))
    left, right = x0 - 0.28, x0 + length + 0.28

    # joins, alternately on the right and the left
    for j in range(1, count):
        x = right if j % 2 else left
        rect(cell, 'm1', x - 0.15, ys[j] + 0.02, x + 0.15, ys[j + 1] + w - 0.02)

    # pins, each head taken out sideways to a column of its own
    heads = [(start, left, ys[1], -1.0), (end, right, ys[count], 1.0) if count % 2 else (end, left, ys[count], -2.8)]
    for y, offset in ((ys[0], 1.6), (ys[-1], 2.2)):
        heads += [(dummy_net, left, y, -offset), (dummy_net, right, y, offset)]
    for net, x, y, offset in heads:
        pin_x = x + offset
        rect(cell, 'm1', min(x, pin_x) - 0.15, y + w / 2 - 0.15, max(x, pin_x) + 0.15, y + w / 2 + 0.15)
        via(cell, 1, pin_x, y + w / 2)
        floor.pin(net, pin_x, y + w / 2)
    return x0 - 3.1, ys[0] - 0.2, x0 + length + 2.5, ys[-1] + w + 0.2


def rppd_row(floor, x, base, strings, pitch=1.4):
    # each string is (segment lengths, [net, count, net, count, ..., net]); a lone net is a dummy
    # segment with both heads on that net
    cell = floor.cell
    top = base
    for lengths, nodes in strings:
        count = sum(nodes[1::2])
        lengths = lengths if isinstance(lengths, list) else [lengths] * max(count, 1)
        xs = [grid(x + i * pitch) for i in range(len(lengths))]
        heads = [(grid(base - 0.28), grid(base + length + 0.28)) for length in lengths]
        for xi, length in zip(xs, lengths):
            pcell(cell, 'rppd', xi, base, w='0.5u', l=um(length), b=0)
            top = max(top, base + length + 0.43)

        # dummy: both heads to one net
        if count == 0:
            for y in heads[0]:
                via(cell, 1, xs[0] + 0.25, y)
            rect(cell, 'm2', xs[0] + 0.1, heads[0][0] - 0.15, xs[0] + 0.4, heads[0][1] + 0.15)
            floor.pin(nodes[0], xs[0] + 0.25, heads[0][1])
            x = xs[0] + pitch
            continue

        # heads joined in turn at the top and at the bottom
        for i in range(count - 1):
            side = 1 if i % 2 == 0 else 0
            y = heads[i][side]
            if heads[i + 1][side] != y:
                raise ValueError(f'segments {i} and {i + 1} of the {nodes[0]} string end at different heights')
            rect(cell, 'm1', xs[i] + 0.02, y - 0.15, xs[i + 1] + 0.48, y + 0.15)

        # taps at the string's ends and between its resistors
        done = 0
        for net, segments in zip(nodes[0::2], [0] + nodes[1::2]):
            done += segments
            i = max(done - 1, 0)
            y = heads[i][done % 2]
            via(cell, 1, xs[i] + 0.25, y)
            floor.pin(net, xs[i] + 0.25, y)
        x = xs[-1] + pitch
    return grid(x - pitch + 0.7), top


def via4(cell, x, y):
    rect(cell, 'via4', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, 'm4', x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, 'm5', x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def landed_mim(cell, x, y, side, landing):
    # cap_cmim with its corner at (x, y), and TopMetal1 from the top plate to a TopVia1 and Metal4 pad
    # at the landing; the landing's Metal5 keeps its spacing to the plate from 1.6 um outside the MIM
    pcell(cell, 'cmim', x, y, w=um(side), l=um(side))
    lx, ly = landing
    px = min(max(lx, x + 0.33), x + side - 0.33)
    py = min(max(ly, y + 0.33), y + side - 0.33)
    rect(cell, 'topmetal1', min(lx, px) - 0.82, min(ly, py) - 0.82, max(lx, px) + 0.82, max(ly, py) + 0.82)
    rect(cell, 'topvia1', lx - 0.21, ly - 0.21, lx + 0.21, ly + 0.21)
    rect(cell, 'm5', lx - 0.31, ly - 0.31, lx + 0.31, ly + 0.31)
    via4(cell, lx, ly)
