import argparse
import itertools
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
GROUND = {"0", "gnd", "vss"}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"capacitance {text} is not a number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    return float(match.group(1)) * SCALE.get(suffix[:1], 1.0)


def capacitors(path, cell):
    """Every C line of the netlist (of the one subcircuit when cell is given) as (net, net, farads)."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    found, inside = [], cell is None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = cell is None or words[1] == cell
        elif keyword == ".ends":
            inside = cell is None
        elif inside and keyword.startswith("c"):
            value = next(word for word in words[3:] if "=" not in word)
            found.append((words[1], words[2], farads(value)))
    return found


def main():
    parser = argparse.ArgumentParser(description="Total and coupling capacitance of named nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--cell", help="read only this subcircuit")
    parser.add_argument("--ground", default=",".join(sorted(GROUND)),
                        help="nets counted as ground, comma separated (default %(default)s)")
    arguments = parser.parse_args()
    ground = set(arguments.ground.split(","))

    found = capacitors(arguments.netlist, arguments.cell)
    if not found:
        sys.exit(f"{arguments.netlist}: no capacitors")
    known = {net for a, b, _ in found for net in (a, b)}
    missing = [net for net in arguments.nets if net not in known]
    if missing:
        sys.exit(f"{arguments.netlist}: no capacitance on {', '.join(missing)}")

    total, grounded, pairs = {}, {}, {}
    for a, b, value in found:
        if a == b:
            continue
        for net, other in ((a, b), (b, a)):
            total[net] = total.get(net, 0.0) + value
            if other in ground:
                grounded[net] = grounded.get(net, 0.0) + value
        key = frozenset((a, b))
        pairs[key] = pairs.get(key, 0.0) + value

    # TOTALS
    print(f"{'net':<12}{'total fF':>10}{'ground fF':>11}{'coupling fF':>13}")
    for net in arguments.nets:
        whole, low = total.get(net, 0.0) * 1e15, grounded.get(net, 0.0) * 1e15
        print(f"{net:<12}{whole:>10.2f}{low:>11.2f}{whole - low:>13.2f}")

    # COUPLING AMONG THE NAMED NETS
    print()
    print(f"{'coupling':<24}{'fF':>8}")
    among = 0.0
    for a, b in itertools.combinations(arguments.nets, 2):
        value = pairs.get(frozenset((a, b)), 0.0)
        among += value
        print(f"{a + ' - ' + b:<24}{value * 1e15:>8.2f}")
    print(f"{'sum':<24}{among * 1e15:>8.2f}")


main()
