import re
from dataclasses import dataclass

from toddle_rail.checks import MeasurementError

MOS_TERMINALS = ("d", "g", "s", "b")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(MeasurementError):
    """A netlist lacks the subcircuit or the devices asked for."""


@dataclass(frozen=True)
class Device:
    """A kit transistor of a flattened subcircuit: its instance path, cell, nets by terminal and width."""

    path: tuple
    cell: str
    nets: dict
    width: float
    reversed: bool = False
    parameters: tuple = ()

    def instance(self, name, nets):
        """An instance line of this device alone, on the nets given as (d, g, s, b), with its own parameters."""
        return " ".join([name, *nets, self.cell, *self.parameters])

    def probe(self, top_instance, quantity="ids"):
        """The ngspice vector of a quantity of this device under an instance of the flattened subcircuit."""
        return f"@n.{'.'.join((top_instance,) + self.path)}.n{self.cell}[{quantity}]"


def current(devices, top_instance):
    """An ngspice expression for the summed drain current of devices under an instance of the flattened subcircuit."""
    return "0" + "".join((" - " if device.reversed else " + ") + device.probe(top_instance) for device in devices)


def value(text):
    """A SPICE number with its scale suffix (4u, 0.6u, 1meg) as a float."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def subcircuits(text):
    """Every .subckt of a netlist: its ports and its instance lines, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found, name = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            found[name] = (ports, [], defaults)
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x"):
            found[name][1].append(words)
    return found


def flatten(text, top, kit_cells=("sg13_hv_nmos", "sg13_hv_pmos")):
    """The kit transistors under subcircuit top, with every net named as seen from top.

    A net inside an instance x1 of top is named x1_net, as in a flat extracted netlist.
    """
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise NetlistError(f"no subcircuit {top!r} in the netlist")
    devices = []
    _flatten(cells, top.lower(), {}, (), "", kit_cells, devices, cells[top.lower()][2])
    return devices


def _flatten(cells, name, mapping, path, prefix, kit_cells, devices, known):
    ports, instances, _ = cells[name]
    for words in instances:
        positional = [word.lower() for word in words[1:] if "=" not in word]
        parameters = {key: re.sub(r"\{(\w+)\}", lambda found: known.get(found.group(1), found.group(0)), text)
                      for key, text in (word.lower().split("=", 1) for word in words[1:] if "=" in word)}
        cell, nets = positional[-1], [mapping.get(net, prefix + net if net not in ("0",) else net) for net in positional[:-1]]
        instance = words[0].lower()

        if cell in kit_cells:
            devices.append(Device(path + (instance,), cell, dict(zip(MOS_TERMINALS, nets)), value(parameters.get("w", "0")),
                                  parameters=tuple(f"{name}={text}" for name, text in parameters.items())))
        elif cell in cells:
            inner_ports = cells[cell][0]
            if len(inner_ports) != len(nets):
                raise NetlistError(f"{instance} gives {len(nets)} nets to {cell}, which has {len(inner_ports)} ports")
            _flatten(cells, cell, dict(zip(inner_ports, nets)), path + (instance,), prefix + instance + "_", kit_cells, devices,
                     {**cells[cell][2], **parameters})


def widest_group(devices, cell, **terminals):
    """The devices of one cell that share every terminal named and one drain, the drain group of largest total width.

    A multi-finger device extracted as parallel fingers comes back whole, so its currents can be summed.
    An extractor may write drain and source either way round: a device that matches only with the two
    exchanged comes back exchanged, with reversed set, so its ids is the negative of the current meant.
    """
    matching = []
    for device in devices:
        if device.cell != cell:
            continue
        if all(device.nets[terminal] == net for terminal, net in terminals.items()):
            matching.append(device)
            continue
        exchanged = dict(device.nets, d=device.nets["s"], s=device.nets["d"])
        if all(exchanged[terminal] == net for terminal, net in terminals.items()):
            matching.append(Device(device.path, device.cell, exchanged, device.width, not device.reversed, device.parameters))
    if not matching:
        named = ", ".join(f"{terminal} on {net}" for terminal, net in terminals.items())
        raise NetlistError(f"no {cell} with {named}")
    groups = {}
    for device in matching:
        groups.setdefault(device.nets["d"], []).append(device)
    return max(groups.values(), key=lambda group: sum(device.width for device in group))


def join_fingers(text, cells=("sg13_hv_nmos", "sg13_hv_pmos")):
    """A flat netlist with the parallel one-finger devices of each kit transistor joined into one device of ng fingers.

    Fingers join when they share cell, width, length, gate, body and the pair of diffusion nets, in
    either order, so a joined device has equal fingers as the kit's model assumes. Widths add, and areas and perimeters add on the side of their own net. The rail, where
    a device has one (vss for nmos, vdd for pmos), is put on the source side. Every other line is
    kept as it is.
    """
    joined, kept = {}, []
    for line in text.splitlines():
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if not words or words[0][0].lower() != "x" or len(positional) != 5 or positional[4] not in cells:
            kept.append(line)
            continue
        drain, gate, source, body, cell = positional
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if value(parameters.get("ng", "1")) != 1:
            kept.append(line)
            continue

        key = (cell, value(parameters["w"]), parameters["l"], gate, body, *sorted((drain, source)))
        if key not in joined:
            rail = "vss" if cell.endswith("nmos") else "vdd"
            ends = (source, drain) if drain == rail else (drain, source)
            others = {name: text for name, text in parameters.items() if name not in ("w", "l", "ng", "ad", "pd", "as", "ps")}
            joined[key] = {"name": words[0], "ends": ends, "fingers": 0, "w": 0.0, "others": others,
                           "sides": {ends[0]: [0.0, 0.0], ends[1]: [0.0, 0.0]}}
        device = joined[key]
        device["fingers"] += 1
        device["w"] += value(parameters["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            side = device["sides"][net]
            side[0] += value(parameters.get(area, "0"))
            side[1] += value(parameters.get(perimeter, "0"))

    lines = [line for line in kept if not line.lower().startswith(".ends")]
    for (cell, _, length, gate, body, *_), device in joined.items():
        drain, source = device["ends"]
        ad, pd = device["sides"][drain] if drain != source else [x / 2 for x in device["sides"][drain]]
        as_, ps = device["sides"][source] if drain != source else [ad, pd]
        others = "".join(f" {name}={text}" for name, text in device["others"].items())
        lines.append(f"{device['name']} {drain} {gate} {source} {body} {cell} w={device['w']:.6g} l={length} "
                     f"ng={device['fingers']} ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g}{others}")
    lines += [line for line in kept if line.lower().startswith(".ends")]
    return "\n".join(lines) + "\n"


def name_devices(text, schematic, top, cells=("sg13_hv_nmos", "sg13_hv_pmos")):
    """A flat extracted netlist of top whose transistors carry the names of the schematic's devices.

    An extracted device takes the name of the schematic device of the same cell on the same gate, body
    and pair of diffusion nets, its instance path joined by underscores as the extractor joins net
    names (xchop_out/xstraight_an becomes xchop_out_xstraight_an). Where several match, the closest
    width wins. Devices with no match, such as dummies, keep their extracted names.
    """
    free = {}
    for device in flatten(schematic, top, cells):
        key = (device.cell, device.nets["g"], device.nets["b"], *sorted((device.nets["d"], device.nets["s"])))
        free.setdefault(key, []).append(device)

    lines = []
    for line in text.splitlines():
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if words and words[0][0].lower() == "x" and len(positional) == 5 and positional[4] in cells:
            drain, gate, source, body, cell = positional
            candidates = free.get((cell, gate, body, *sorted((drain, source))), [])
            if candidates:
                width = value(dict(word.lower().split("=", 1) for word in words[1:] if "=" in word).get("w", "0"))
                chosen = min(candidates, key=lambda device: abs(device.width - width))
                candidates.remove(chosen)
                line = " ".join(["_".join(chosen.path), *words[1:]])
        lines.append(line)
    return "\n".join(lines) + "\n"
