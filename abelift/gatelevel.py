"""SPICE subcircuit of a Yosys JSON netlist on the kit's standard cells.

Every cell instance is written with its pins in the order of the kit's .subckt line, matched by
name, with the cell's power pins on the subcircuit's supply and ground. The kit's definitions of
the cells in use are copied after it, so a deck needs no other file.
"""

import argparse
import json
import sys
from pathlib import Path

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class NetlistError(Exception):
    pass


def read_cells(path):
    """Port lists and full text of every .subckt in a SPICE library, keyed by cell name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no cell library {path}")
    cells = {}
    lines = path.read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{index + 1}: .subckt without a name")
            name, ports, start = words[1], words[2:], index
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                ports += lines[index][1:].split()
                index += 1
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                index += 1
            if index == len(lines):
                raise NetlistError(f"{path}: .subckt {name} has no .ends")
            cells[name] = (ports, "\n".join(lines[start:index + 1]))
        index += 1
    if not cells:
        raise NetlistError(f"{path} defines no .subckt")
    return cells


def parse_bits(specs):
    """Port names for the bits of each vector port: ["in=pg_raw,en,clkg"], most significant first."""
    names = {}
    for spec in specs:
        port, _, listed = spec.partition("=")
        if not port or not listed:
            raise NetlistError(f"port map '{spec}' is not NAME=BIT,BIT,...")
        names[port] = listed.split(",")
    return names


def subcircuit(design, top, bit_names, cells, name, supply, ground):
    """Text of the subcircuit and the list of cell types in use."""
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]

    # PORTS
    nets, ports = {}, []
    for port, entry in module.get("ports", {}).items():
        if port not in bit_names:
            raise NetlistError(f"no names given for port {port}")
        listed = bit_names[port]
        bits = entry["bits"]
        if len(listed) != len(bits):
            raise NetlistError(f"port {port} has {len(bits)} bits and {len(listed)} names")
        for bit, net_name in zip(bits, reversed(listed)):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} has the constant bit {bit}, which a subcircuit port can't carry")
            if bit in nets:
                raise NetlistError(f"{net_name} and {nets[bit]} are one net, which a subcircuit port can't carry")
            nets[bit] = net_name
        ports += listed
    missing = set(bit_names) - set(module.get("ports", {}))
    if missing:
        raise NetlistError(f"the module has no port {', '.join(sorted(missing))}")

    def node(bit):
        if bit == "0":
            return ground
        if bit == "1":
            return supply
        if not isinstance(bit, int):
            raise NetlistError(f"undriven or unknown bit {bit!r} in the netlist")
        return nets.get(bit, f"n{bit}")

    # INSTANCES
    lines, used = [], []
    instances = module.get("cells", {})
    if not instances:
        raise NetlistError(f"module {top} has no cells")
    for count, instance in enumerate(sorted(instances), start=1):
        entry = instances[instance]
        kind = entry["type"]
        if kind not in cells:
            raise NetlistError(f"{instance} is a {kind}, which the cell library does not define")
        order, _ = cells[kind]
        connections = entry.get("connections", {})
        pins = []
        for pin in order:
            if pin in POWER_PINS:
                pins.append(supply)
            elif pin in GROUND_PINS:
                pins.append(ground)
            elif pin in connections:
                if len(connections[pin]) != 1:
                    raise NetlistError(f"{instance} pin {pin} has {len(connections[pin])} bits")
                pins.append(node(connections[pin][0]))
            else:
                raise NetlistError(f"{instance} ({kind}) leaves pin {pin} unconnected")
        extra = set(connections) - set(order)
        if extra:
            raise NetlistError(f"{instance} ({kind}) has pins {', '.join(sorted(extra))} that the library lacks")
        lines.append(f"x{count} {' '.join(pins)} {kind}")
        if kind not in used:
            used.append(kind)

    text = [f".subckt {name} {supply} {ground} {' '.join(ports)}"] + lines + [f".ends {name}"]
    return "\n".join(text), sorted(used)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--json", required=True, help="Yosys write_json netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="the kit's SPICE netlist of the cells")
    parser.add_argument("--bits", action="append", default=[], help="PORT=NAME,NAME,... most significant first")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--supply", default="vin")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        source = Path(args.json)
        if not source.is_file():
            raise NetlistError(f"no netlist {source}")
        try:
            design = json.loads(source.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{source}: {error}") from None
        cells = read_cells(args.cells)
        body, used = subcircuit(design, args.top, parse_bits(args.bits), cells, args.name, args.supply, args.ground)
    except (NetlistError, KeyError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    header = (f"* Generated by abelift/gatelevel.py from {source.name} and the kit's cells; not edited by hand.\n"
              f"* {len(used)} cell types.\n")
    library = "\n\n".join(cells[kind][1] for kind in used)
    Path(args.out).write_text(header + body + "\n\n" + library + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
