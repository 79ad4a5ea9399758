import re

from .waveform import MeasurementError

# Terminals that carry channel current, by kit device; the others are gates, bodies or plates.
CHANNEL = {
    "sg13_lv_nmos": (0, 2),
    "sg13_lv_pmos": (0, 2),
    "sg13_hv_nmos": (0, 2),
    "sg13_hv_pmos": (0, 2),
    "rppd": (0, 1),
    "rhigh": (0, 1),
    "rsil": (0, 1),
}
PASSIVE = {"cap_cmim", "cparasitic", "ptap1", "ntap1"}


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s\$\s|\s;|^;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _nodes(words):
    return [word for word in words if "=" not in word]


def parse(text):
    """Subcircuits as {name: (ports, elements)}, with the lines outside any subcircuit under ''."""
    circuits = {"": ([], [])}
    current = ""
    for line in logical_lines(re.sub(r"\s*=\s*", "=", text)):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            circuits[current] = ([word.lower() for word in _nodes(words[2:])], [])
        elif head == ".ends":
            current = ""
        elif not head.startswith("."):
            circuits[current][1].append([word.lower() for word in words])
    return circuits


def _net(mapping, prefix, node):
    if node in ("0", "gnd"):
        return "0"
    return mapping.get(node, prefix + node)


def flatten(circuits, top=""):
    """Kit devices and plain elements as (path, model, nodes), nets named from the top."""
    found = []

    def walk(name, prefix, mapping):
        for words in circuits[name][1]:
            element = words[0]
            path = prefix + element
            if element[0] == "x":
                nodes = _nodes(words[1:])
                model, pins = nodes[-1], nodes[:-1]
                nets = [_net(mapping, prefix, pin) for pin in pins]
                if model in circuits:
                    ports = circuits[model][0]
                    if len(ports) != len(nets):
                        raise MeasurementError(f"{path} gives {len(nets)} nodes to {model}, which has {len(ports)} ports")
                    walk(model, path + ".", dict(zip(ports, nets)))
                else:
                    found.append((path, model, nets))
            elif element[0] in "rcvil":
                nets = [_net(mapping, prefix, node) for node in words[1:3]]
                found.append((path, element[0], nets))

    walk(top, "", {})
    return found


def channel_ends(path, model, nets):
    """The nets a device's channel current flows between; none for capacitors and sources."""
    if model in CHANNEL:
        return [nets[index] for index in CHANNEL[model]]
    if model == "r":
        return nets
    if model in PASSIVE or model in ("c", "v", "i", "l"):
        return []
    raise MeasurementError(f"device {path} of kind {model} is unknown to the noise bookkeeping")


def channel_groups(devices, boundary):
    """Channel-connected groups: each net mapped to a group, with supplies and driven nets as borders."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for path, model, nets in devices:
        ends = channel_ends(path, model, nets)
        inner = [net for net in ends if net not in boundary]
        for net in inner:
            find(net)
        for net in inner[1:]:
            parent[find(net)] = find(inner[0])
    return find


def devices_on(devices, find, nets, boundary):
    """Paths of the noisy devices whose channel touches the groups of the given nets."""
    groups = {find(net) for net in nets}
    chosen = set()
    for path, model, terminals in devices:
        ends = channel_ends(path, model, terminals)
        if any(net not in boundary and find(net) in groups for net in ends):
            chosen.add(path)
    return chosen


def hold_net(text, cell, net, level):
    """Cut the channel drivers of a net inside a cell and hold it with a source instead.

    Gates on the net still see it; drains and sources that drove it move to net_cut.
    """
    out, inside, done = [], False, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == cell:
            inside = True
            out.append(line)
            continue
        if inside and head == ".ends":
            out.append(f"vhold_{net} {net} vss {level}")
            inside, done = False, True
        elif inside and head[0] == "x":
            nodes = _nodes(words[1:])
            model = nodes[-1].lower()
            if model in CHANNEL:
                pins = words[1:1 + len(nodes) - 1]
                for index in CHANNEL[model]:
                    if pins[index].lower() == net:
                        pins[index] = f"{net}_cut"
                line = " ".join([words[0], *pins, *words[len(pins) + 1:]])
        out.append(line)
    if not done:
        raise MeasurementError(f"no subcircuit {cell} to hold {net} in")
    if f" {net}_cut" not in "\n".join(out):
        raise MeasurementError(f"nothing in {cell} drives {net}, so holding it cuts nothing")
    return "\n".join(out) + "\n"
