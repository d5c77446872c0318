import sys

from primitives import mim, picture, routed, rppd_string, save, strip_row

# sizes as in the schematic (total width, length, fingers)
SOURCE = (192.0, 4.0, 24)
CASCODE = (155.0, 3.9, 24)
MIRROR = (28.0, 4.0, 8)
MIRROR_CASCODE = (128.0, 4.5, 16)

# each chopper's phase nets in the order of its s, sb, x and xb pins
OUTPUT_PHASES = ('xb', 'x', 'sb', 's')
MIRROR_PHASES = ('xb', 'x', 'sb', 's')

PORTS = ['vdd', 'vss', 'fp', 'fn', 'gp', 'gn', 'nb', 'nbc', 'pb', 'pbc', 'stackp', 'stackn', 's', 'sb', 'x', 'xb']
SUPPLIES = {'vdd', 'vss'}
PROBES = ['source_gate', 'cascode_gate', 'cascode_top', 'cascode_source_p', 'cascode_source_n', 'bottom', 'top']


def plain(size, drain, gate, source):
    w, l, ng = size
    strips = [source if i % 2 == 0 else drain for i in range(ng + 1)]
    return (w / ng, l, strips, [gate] * ng)


def shared_source(size, gate, source, drain_a, drain_b, pattern):
    # two devices in one diffusion, two fingers a unit around each drain, a dummy finger at each end
    w, l, ng = size
    strips, gates = [source, source], [source]
    for unit in pattern:
        strips += [drain_a if unit == 'a' else drain_b, source]
        gates += [gate, gate]
    return (w / ng, l, strips + [source], gates + [source])


def split_sources(size, gate, device_a, device_b, pattern, tap_net):
    # two devices that share no diffusion net, one diffusion a group, dummies at both ends
    w, l, ng = size
    if 2 * ng % len(pattern):
        raise ValueError(f'{ng} fingers do not split into {len(pattern) // 2} groups')
    group = 2 * ng // len(pattern)
    dummy = (w / ng, l, [tap_net, tap_net], [tap_net])
    groups = []
    for unit in pattern:
        drain, source = device_a if unit == 'a' else device_b
        groups.append((w / ng, l, [source if i % 2 == 0 else drain for i in range(group + 1)], [gate] * group))
    return [dummy] + groups + [dummy]


def quad(kind, wf, l, ng, a, b, ya, yb, phases):
    # The four switches of one chopper in two mirrored diffusions, the straight switch on a and the
    # crossed one on b around ya in the first, and their images around yb in the second, so a and b,
    # and ya and yb, touch the same fingers of each phase.
    s, sb, x, xb = phases
    straight, cross = (s, x) if kind == 'n' else (sb, xb)
    if ng == 1:
        halves = [([a, ya, b], [straight, cross]), ([a, yb, b], [cross, straight])]
    else:
        halves = [([b, ya, a, ya, b], [cross, straight, straight, cross]),
                  ([a, yb, b, yb, a], [cross, straight, straight, cross])]
    return [(wf, l, strips, gates, [straight, cross]) for strips, gates in halves]


def band(floor, base, groups):
    # groups of either kind side by side on one base, their thick-oxide boxes abutting
    x, top = 0.0, base
    for kind, devices in groups:
        right, group_top = strip_row(floor, base, kind, 'vss' if kind == 'n' else 'vdd', devices, x=x)
        x, top = right + 0.9, max(top, group_top)
    return x - 0.9, top


def summing_stage():
    return routed('summing_stage', draw_stage, PORTS, SUPPLIES, PROBES)


def draw_stage(floor):
    # mirror cascodes
    base = 2.3
    mirror_cascodes = split_sources(MIRROR_CASCODE, 'nbc', ('bottom', 'in_source'), ('gn', 'out_source'),
                                    'abba' * 2, 'vss')
    right_a, top = strip_row(floor, base, 'n', 'vss', mirror_cascodes, gap=1.2)
    row_a = base

    # mirror, floating source and bias
    base = floor.close_channel(top) + 2.3
    devices = [shared_source(MIRROR, 'bottom', 'vss', 'in_drain', 'out_drain', 'abba' * 2)]
    devices += [plain((14.0, 2.0, 7), 'float_drain', 'stackn', 'bottom'),
                plain((14.0, 1.0, 7), 'top', 'pb', 'float_drain'),
                plain((4.0, 4.0, 1), 'source_bias_mid', 'nb', 'vss'),
                plain((4.0, 1.0, 1), 'source_gate', 'nbc', 'source_bias_mid'),
                plain((4.0, 1.0, 1), 'cascode_gate', 'nbc', 'cascode_bias_mid'),
                plain((4.0, 4.0, 1), 'cascode_bias_mid', 'nb', 'vss')]
    right_b, top = strip_row(floor, base, 'n', 'vss', devices)

    # cascode gate bypass, beside both rows
    *_, mim_top = mim(floor, max(right_a, right_b) + 2.0, row_a - 0.4, 25.8, 'cascode_gate', 'vdd')
    top = max(top, mim_top)

    # folding cascodes
    base = floor.close_channel(top) + 3.0
    cascodes = split_sources(CASCODE, 'cascode_gate', ('gp', 'cascode_source_p'), ('top', 'cascode_source_n'),
                             'abba' * 3, 'vdd')
    _, top = strip_row(floor, base, 'p', 'vdd', cascodes, gap=1.2)

    # folding sources
    base = floor.close_channel(top) + 3.0
    _, top = strip_row(floor, base, 'p', 'vdd', [shared_source(SOURCE, 'source_gate', 'vdd', 'fp', 'fn', 'abba' * 6)])

    # output chopper and mirror chopper, each pmos quad beside its nmos quad, then diodes and floating source
    base = floor.close_channel(top) + 3.0
    output_chopper = ('fp', 'fn', 'cascode_source_p', 'cascode_source_n', OUTPUT_PHASES)
    mirror_chopper = ('in_drain', 'out_drain', 'in_source', 'out_source', MIRROR_PHASES)
    others = [plain((16.0, 4.0, 4), 'source_gate', 'source_gate', 'vdd'),
              plain((25.6, 3.9, 4), 'cascode_top', 'cascode_top', 'vdd'),
              plain((14.0, 2.0, 7), 'top', 'stackp', 'bottom')]
    right, top = band(floor, base, [('p', quad('p', 10.0, 0.4, 2, *output_chopper)),
                                    ('n', quad('n', 0.3, 0.45, 1, *output_chopper)
                                     + quad('n', 10.0, 0.45, 1, *mirror_chopper)),
                                    ('p', quad('p', 0.3, 0.4, 1, *mirror_chopper) + others)])

    # cascode gate drop
    _, _, right, string_top = rppd_string(floor, right + 4.0, base - 1.0, 0.5, 124.0, 5, 'cascode_top',
                                          'cascode_gate', 'vss')
    top = max(top, string_top)

    # pbc has no device here, only its pin
    floor.pin('pbc', right + 1.0, top)
    floor.close_channel(top)
    return floor


if __name__ == '__main__':
    if sys.argv[1:] == ['picture']:
        picture('build/layout/summing_stage.gds', 'doc/summing_stage_layout.png')
        sys.exit()
    save(summing_stage(), 'summing_stage')
