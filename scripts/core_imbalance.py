"""Coupling imbalances of the extracted basim_core, in fF.

We read the net-to-net capacitors of the extracted subcircuit and print the
couplings that move the residue gain. They are read as in p2, where o1 has
joined outp and o3 outn, so C(gn, o3) counts as C(gn, outn). C1 and C3 own
their plate pairs (o1, x1) and (o3, x3), so those stay out of the x1 and x3
figures and of the load on o1 and o3.
"""
import argparse
import os
import re
import sys

CELL = "basim_core"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
FLOATING = ("o1", "o3")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_couplings(path, cell=CELL):
    """Returns {frozenset((a, b)): farads} for the capacitors of one subcircuit."""
    if not os.path.isfile(path):
        raise NetlistError(f"no netlist at {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    couplings = {}
    inside = found = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            first, second = words[1], words[2]
            value = parse_value(words[3])
            if first != second:
                pair = frozenset((first, second))
                couplings[pair] = couplings.get(pair, 0.0) + value
    if not found:
        raise NetlistError(f"no subcircuit {cell} in {path}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends in {path}")
    if not couplings:
        raise NetlistError(f"no capacitors in {cell} of {path}")
    return couplings


def coupling(couplings, net, others):
    return sum(couplings.get(frozenset((net, other)), 0.0) for other in others)


def load(couplings, net, excluded):
    """Capacitance from a net to every node that holds its level, here all but the excluded."""
    total = 0.0
    for pair, value in couplings.items():
        if net in pair:
            (other,) = pair - {net}
            if other not in excluded:
                total += value
    return total


def imbalances(couplings):
    """Signed figures in fF; each is the coupling that adds to the wrong side."""
    femto = 1e15
    pside = ("outp", "o1")
    nside = ("outn", "o3")
    figures = {
        "gn_outputs": coupling(couplings, "gn", nside) - coupling(couplings, "gn", pside),
        "gp_outputs": coupling(couplings, "gp", pside) - coupling(couplings, "gp", nside),
        "x1_outputs": coupling(couplings, "x1", nside) - coupling(couplings, "x1", ("outp",)),
        "x3_outputs": coupling(couplings, "x3", pside) - coupling(couplings, "x3", ("outn",)),
        "o1_load": load(couplings, "o1", FLOATING + ("x1",)),
        "o3_load": load(couplings, "o3", FLOATING + ("x3",)),
        "x1_load": load(couplings, "x1", ()),
        "x3_load": load(couplings, "x3", ()),
    }
    figures["o_load_difference"] = figures["o1_load"] - figures["o3_load"]
    return {name: value * femto for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        figures = imbalances(read_couplings(args.netlist))
    except (NetlistError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    for name in ("gn_outputs", "gp_outputs", "x1_outputs", "x3_outputs", "o_load_difference"):
        print(f"{name}_ff = {abs(figures[name]):.4f}")
        print(f"{name}_signed_ff = {figures[name]:.4f}")
    for name in ("o1_load", "o3_load", "x1_load", "x3_load"):
        print(f"{name}_ff = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
