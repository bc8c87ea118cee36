# ----------------------------------------------------------------------------
# netlist.py   Yosys JSON netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def read_design(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (OSError, ValueError) as error:
        raise ValueError("cannot read %s: %s" % (path, error)) from error
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise ValueError("%s holds no Yosys modules" % path)
    return design


def read_library(text):
    """{cell: (ports, definition text)} for every .subckt of a kit netlist."""
    cells = {}
    lines = text.split("\n")
    i = 0
    while i < len(lines):
        if not lines[i].lower().startswith(".subckt"):
            i += 1
            continue
        start = i
        header = lines[i].split()
        while i + 1 < len(lines) and lines[i + 1].startswith("+"):
            i += 1
            header += lines[i][1:].split()
        while i < len(lines) and not lines[i].lower().startswith(".ends"):
            i += 1
        if i == len(lines) or len(header) < 2:
            raise ValueError("library subcircuit at line %d is not closed" % (start + 1))
        ports = [word for word in header[2:] if "=" not in word]
        cells[header[1]] = (ports, "\n".join(lines[start : i + 1]))
        i += 1
    if not cells:
        raise ValueError("the library holds no subcircuit")
    return cells


def bit_names(module):
    """Node name of every signal bit, ports first, then the named nets."""
    names = {}

    def named(net, bits, entry):
        width = len(bits)
        offset = int(entry.get("offset", 0))
        upto = bool(entry.get("upto", 0))
        base = re.sub(r"\W", "_", net.lstrip("\\"))
        for k, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            index = offset + (width - 1 - k if upto else k)
            names.setdefault(bit, base if width == 1 else "%s%d" % (base, index))

    for net, port in module.get("ports", {}).items():
        named(net, port["bits"], port)
    for net, entry in sorted(module.get("netnames", {}).items()):
        if not entry.get("hide_name", 0):
            named(net, entry["bits"], entry)
    unnamed = [entry["bits"] for entry in module.get("netnames", {}).values()]
    unnamed += [bits for cell in module.get("cells", {}).values() for bits in cell.get("connections", {}).values()]
    for bits in unnamed:
        for bit in bits:
            if not isinstance(bit, str):
                names.setdefault(bit, "net%d" % bit)

    taken = {}
    for bit, name in names.items():
        if taken.setdefault(name.lower(), bit) != bit:
            raise ValueError("two nets are both named %s" % name)
    return names


def port_nodes(module, names, order=None):
    """Port nodes in declaration order, or in the order of the names given,
    buses left index first."""
    ports = module.get("ports", {})
    if order is not None:
        unknown = [name for name in order if name not in ports]
        if unknown:
            raise ValueError("the module has no port %s" % ", ".join(unknown))
        if len(set(order)) != len(order):
            raise ValueError("a port is named twice in the order")
        missing = [name for name in ports if name not in order]
        if missing:
            raise ValueError("the order leaves out port %s" % ", ".join(missing))
        ports = {name: ports[name] for name in order}
    nodes = []
    for port in ports.values():
        if port.get("direction") not in ("input", "output"):
            raise ValueError("port direction %s is not supported" % port.get("direction"))
        for bit in reversed(port["bits"]):
            if isinstance(bit, str):
                raise ValueError("a bit of a port is tied to the constant %s" % bit)
            nodes.append(names[bit])
    if len(set(nodes)) != len(nodes):
        raise ValueError("two ports share a net, which a subcircuit can't express")
    return nodes


def is_output(modules, kind, pin):
    """True where the cell's own module in the design declares pin an output."""
    port = modules.get(kind, {}).get("ports", {}).get(pin, {})
    return port.get("direction") == "output"


def spice_netlist(design, top, library, source, order=None):
    modules = design["modules"]
    if top not in modules:
        raise ValueError("the design has no module %s (only %s)" % (top, ", ".join(modules) or "none"))
    module = modules[top]
    names = bit_names(module)
    ports = port_nodes(module, names, order)
    if set(SUPPLIES.values()) & {node.lower() for node in ports + list(names.values())}:
        raise ValueError("a net of %s is named like a supply" % top)

    # A placed design can leave an output open, such as the clock tree's
    # load cells. Each open output gets a node of its own.
    taken = {name.lower() for name in names.values()}
    opened = 0

    # instances
    instances, used = [], []
    for k, (name, cell) in enumerate(module.get("cells", {}).items()):
        kind = cell.get("type", "")
        if kind not in library:
            raise ValueError("cell %s of type %s is not in the library" % (name, kind))
        pins, _ = library[kind]
        connections = cell.get("connections", {})
        unknown = set(connections) - set(pins)
        if unknown:
            raise ValueError("cell %s has pins %s that %s lacks" % (name, ", ".join(sorted(unknown)), kind))
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None and is_output(modules, kind, pin):
                opened += 1
                while "open%d" % opened in taken:
                    opened += 1
                nodes.append("open%d" % opened)
                continue
            if not bits or len(bits) != 1:
                raise ValueError("pin %s of cell %s is not connected to one bit" % (pin, name))
            if isinstance(bits[0], str):
                raise ValueError("pin %s of cell %s is tied to the constant %s" % (pin, name, bits[0]))
            nodes.append(names[bits[0]])
        instances.append("X%d %s %s" % (k + 1, " ".join(nodes), kind))
        if kind not in used:
            used.append(kind)
    if not instances:
        raise ValueError("module %s holds no cell" % top)

    lines = ["* Generated by felsa/netlist.py from %s, do not edit" % source, ""]
    lines += [".subckt %s vdd vss %s" % (top, " ".join(ports))]
    lines += instances + [".ends", ""]
    for kind in sorted(used):
        lines += [library[kind][1], ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to a SPICE subcircuit")
    parser.add_argument("design")
    parser.add_argument("--top", required=True)
    parser.add_argument("--library", required=True, help="the kit's cell netlist")
    parser.add_argument("--output", required=True)
    parser.add_argument("--ports", nargs="+", metavar="PORT", help="the module's ports in the subcircuit's order")
    options = parser.parse_args(argv)
    try:
        with open(options.library) as handle:
            library = read_library(handle.read())
        text = spice_netlist(read_design(options.design), options.top, library, options.design, options.ports)
    except (OSError, ValueError) as error:
        sys.exit("netlist: %s" % error)
    with open(options.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
