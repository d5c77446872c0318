import re
import sys

import klayout.db as db

gds, schematic = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))


def layer(name, number, datatype=0):
    return l2n.make_layer(layout.layer(number, datatype), name)


activ, poly, psd, cont = layer('activ', 1), layer('poly', 5), layer('psd', 14), layer('cont', 6)
nwell, buried = layer('nwell', 31), layer('buried', 32, 0)
metals = [layer(f'm{i}', number) for i, number in enumerate([8, 10, 30, 50], 1)]
vias = [layer(f'via{i}', number) for i, number in enumerate([19, 29, 49], 1)]
text = l2n.make_text_layer(layout.layer(30, 25), 'm3text')

# diffusion split by the gates; n+ in n-well ties the well, p+ ties whichever p region it sits in
diffusion = activ - poly
well = nwell + buried
isolated = buried - nwell
substrate_tie = (activ & psd) - well
n_tie = (activ - psd) & nwell
p_tie = (activ & psd) & isolated
for name, region in [('diffusion', diffusion), ('well', well), ('isolated', isolated),
                     ('substrate_tie', substrate_tie), ('n_tie', n_tie), ('p_tie', p_tie)]:
    l2n.register(region, name)

l2n.connect(well)
l2n.connect(isolated)
l2n.connect(diffusion)
l2n.connect(n_tie, well)
l2n.connect(p_tie, isolated)
l2n.connect(diffusion, n_tie)
l2n.connect(diffusion, p_tie)
l2n.connect(diffusion, substrate_tie)
l2n.connect(diffusion, cont)
l2n.connect(cont, metals[0])
for lower, via, upper in zip(metals, vias, metals[1:]):
    l2n.connect(lower, via)
    l2n.connect(via, upper)
l2n.connect(metals[2], text)
l2n.connect_global(substrate_tie, 'substrate')
l2n.extract_netlist()


def net_name(region, point):
    net = l2n.probe_net(region, db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
    return net.expanded_name() if net else None


substrate = net_name(substrate_tie, next(iter(substrate_tie.each())).bbox().center())
drawn = []
for box in buried.merged().each():
    size = box.bbox().enlarged(db.Vector(400, 400))
    centre = box.bbox().center()
    drawn.append((net_name(isolated, centre), net_name(well, centre), substrate,
                  round(size.width() * layout.dbu, 2), round(size.height() * layout.dbu, 2)))

wanted = []
for line in open(schematic):
    words = line.split()
    if len(words) > 4 and words[4] == 'isolbox':
        sizes = dict(re.findall(r'(\w+)=([\d.]+)u', line))
        wanted.append((words[1], words[2], words[3], float(sizes['l']), float(sizes['w'])))

failed = False
for isolated_net, ring_net, substrate, length, width in sorted(drawn, key=str):
    match = [item for item in wanted if item[:3] == (isolated_net, ring_net, substrate)]
    status = 'terminals match' if match else 'no isolbox in the schematic has these terminals'
    if match:
        wanted.remove(match[0])
        if abs(match[0][3] - length) > 0.01 * length or abs(match[0][4] - width) > 0.01 * width:
            status += f', size differs (schematic l={match[0][3]}u w={match[0][4]}u)'
            failed = True
    else:
        failed = True
    print(f'isolbox p-well {isolated_net}, ring {ring_net}, substrate {substrate}, '
          f'drawn l={length}u w={width}u: {status}')
for item in wanted:
    print(f'schematic isolbox on {item[0]}, {item[1]} and {item[2]} is not drawn')
    failed = True

print('well check', 'FAILED' if failed else 'passed')
sys.exit(1 if failed else 0)
