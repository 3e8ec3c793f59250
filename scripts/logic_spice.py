#!/usr/bin/env python3
"""Write a Yosys JSON netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

KIT_SPICE = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}

# An unused flop or gate output is left out of the JSON, so these pins may be
# absent and get a net of their own. Any other missing pin is an error.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N"}


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE file."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def instance_order(path, subcircuit):
    """Nodes of the one instance of subcircuit in a SPICE file, supplies left out."""
    statements = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line)
    found = [fields for fields in (statement.split() for statement in statements)
             if fields[0].lower().startswith("x") and fields[-1] == subcircuit]
    if len(found) != 1:
        raise NetlistError(f"{path} has {len(found)} instances of {subcircuit}, expected one")
    nodes = found[0][1:-1]
    if nodes[-2:] != list(SUPPLY_PINS.values()):
        raise NetlistError(f"the {subcircuit} instance in {path} does not end with vdd vss")
    return nodes[:-2]


def order_ports(ports, order, where):
    """ports in the given order; both must hold the same names."""
    missing = [name for name in order if name not in ports]
    extra = [name for name in ports if name not in order]
    if missing or extra or len(set(order)) != len(order):
        raise NetlistError(f"ports of the netlist ({' '.join(ports)}) do not match {where} "
                           f"({' '.join(order)})")
    return list(order)


def pick_top(modules, top):
    if top:
        if top not in modules:
            raise NetlistError(f"module {top} not in the JSON netlist")
        return top
    if len(modules) != 1:
        raise NetlistError(f"several modules ({', '.join(modules)}), name the top one")
    return next(iter(modules))


def convert(netlist, kit_pins, top=None, generator="scripts/logic_spice.py", order=None,
            order_source="the given order"):
    """Return (SPICE text, Counter of kit cells) for one flat module.

    With order, the subcircuit's ports follow it, so that a positional instance
    elsewhere connects by the same names.
    """
    modules = netlist.get("modules", {})
    top = pick_top(modules, top)
    module = modules[top]

    # Port nets
    net_of_bit = {}
    ports = []
    for name, port in module.get("ports", {}).items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            node = spice_name(name if len(bits) == 1 else f"{name}{index}")
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} bit {index} is tied to constant {bit!r}")
            if bit in net_of_bit:
                raise NetlistError(f"port {node} is the same net as {net_of_bit[bit]}")
            net_of_bit[bit] = node
            ports.append(node)
    if "vdd" in ports or "vss" in ports:
        raise NetlistError("a port named vdd or vss clashes with the supplies")
    if order is not None:
        ports = order_ports(ports, order, order_source)

    # Named internal nets
    for name, net in module.get("netnames", {}).items():
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in net_of_bit and not net.get("hide_name"):
                net_of_bit[bit] = spice_name(name if len(bits) == 1 else f"{name}{index}")

    def node(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant {bit!r}, map constants to tie cells")
        return net_of_bit.setdefault(bit, f"n{bit}")

    # Cell instances
    lines = []
    cells = Counter()
    for count, (name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        kind = cell["type"]
        if kind not in kit_pins:
            raise NetlistError(f"cell {name}: {kind} is not a kit cell")
        connections = cell.get("connections", {})
        unknown = sorted(set(connections) - set(kit_pins[kind]))
        if unknown:
            raise NetlistError(f"cell {name}: {kind} has no pin {', '.join(unknown)}")
        instance = f"x{count}"
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {name}: pin {pin} has {len(bits)} bits")
                nodes.append(node(bits[0], f"cell {name} pin {pin}"))
            elif pin in OUTPUT_PINS:
                nodes.append(f"{instance}_{pin.lower()}_nc")
            else:
                raise NetlistError(f"cell {name}: input pin {pin} of {kind} is not connected")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
        cells[kind] += 1

    text = [
        f"* {top}: kit standard cells, generated by {generator}",
        f".subckt {top} {' '.join(ports)} vdd vss",
        *lines,
        f".ends {top}",
        "",
    ]
    return "\n".join(text), cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path, help="Yosys write_json output")
    parser.add_argument("spice", type=Path, help="subcircuit to write")
    parser.add_argument("--kit", type=Path, default=KIT_SPICE, help="kit standard-cell SPICE file")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--cells", type=Path, help="also write the list of kit cells here")
    parser.add_argument("--instance-in", type=Path,
                        help="SPICE file whose one instance of the module sets the port order")
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(args.json.read_text())
        order = None
        if args.instance_in:
            top = pick_top(netlist.get("modules", {}), args.top)
            order = instance_order(args.instance_in, top)
        text, cells = convert(netlist, read_kit_pins(args.kit), args.top, order=order,
                              order_source=f"the instance in {args.instance_in}")
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1

    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(text)
    listing = "".join(f"{kind} {number}\n" for kind, number in sorted(cells.items()))
    if args.cells:
        args.cells.write_text(listing)
    print(listing, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
