import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tumra_ea.gds"
NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "tumra_ea.spice")
CELL = "tumra_ea"

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rhigh": "rhigh", "rppd": "rppd", "cap_cmim": "cmim"}

LEFT = -3.0     # tap strips start here, under the supply spines
RIGHT = 110.0
SPINE = (-2.9, -2.0)


# NETLIST
def read_netlist(path):
    """Instances of the cell as {name: (nodes, model, parameters)}, sizes in um."""
    with open(path) as handle:
        lines = []
        for line in handle:
            line = line.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    instances, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if not words[0].lower().startswith("x"):
                raise ValueError(f"{path}: {words[0]} is not a subcircuit instance")
            values = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes, model = values[:-1], values[-1]
            if model not in PCELLS:
                raise ValueError(f"{path}: {words[0]} is a {model}, which has no PCell here")
            sizes = {key: microns(value) for key, value in params.items() if key in ("w", "l")}
            sizes["ng"] = int(params.get("ng", 1))
            sizes["b"] = int(params.get("b", 0))
            instances[words[0]] = (nodes, model, sizes)
    if not instances:
        raise ValueError(f"{path}: no subcircuit {CELL}")
    return instances


def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)u?", value)
    if not match:
        raise ValueError(f"size {value} is not in microns")
    return float(match.group(1))


NETLIST_DEVICES = read_netlist(NETLIST)
PLACED = set()


def take(name):
    if name not in NETLIST_DEVICES:
        raise KeyError(f"{name} is placed but is not in {CELL}")
    if name in PLACED:
        raise KeyError(f"{name} is placed twice")
    PLACED.add(name)
    return NETLIST_DEVICES[name]


# MOS UNITS
def unit(name, count):
    """w, l and ng of one of count equal parts, which sit in parallel."""
    nodes, model, size = NETLIST_DEVICES[name]
    if size["ng"] % count == 0:
        return size["w"] / count, size["l"], size["ng"] // count
    if size["ng"] == 1:
        return size["w"] / count, size["l"], 1
    raise ValueError(f"{name} with {size['ng']} fingers does not split into {count} units")


def strips(source, drain, fingers):
    return " ".join([source, drain] * ((fingers + 1) // 2) + [source] * (1 - fingers % 2))


def mos(name, count=1):
    nodes, model, size = take(name)
    drain, gate, source, _ = nodes
    w, l, ng = unit(name, count)
    return [(f"{name}_{number}", PCELLS[model], round(w, 3), l, ng, strips(source, drain, ng), gate)
            for number in range(count)]


def pattern(letters, legend, tap):
    """Units in the order of letters, with - a shorted dummy as large as the legend's first unit."""
    units = {letter: iter(mos(name, letters.count(letter))) for letter, name in legend.items()}
    lead = next(iter(legend.values()))
    model = NETLIST_DEVICES[lead][1]
    w, l, ng = unit(lead, letters.count(next(iter(legend))))
    entries = []
    for number, letter in enumerate(letters):
        if letter == "-":
            entries.append((f"dummy_{lead}_{number}", PCELLS[model], round(w, 3), l, ng, strips(tap, tap, ng), tap))
        else:
            entries.append(next(units[letter]))
    return entries


# PASSIVES
def resistor(name, rotation=0, segments=1):
    """An rhigh or rppd as the netlist gives it, or an unbent rhigh folded into segments."""
    nodes, model, size = take(name)
    w, l, b = size["w"], size["l"], size["b"]
    if segments > 1:
        if model != "rhigh" or b:
            raise ValueError(f"{name} is folded in the netlist already")
        # The kit's model counts a bend as 2 weff / 1.85 + ps and LVS as 2 w + ps, so the segments are cut
        # to keep the model's length, and the bends are kept few enough that LVS stays within 0.5 %.
        b = segments - 1
        model_bend = 2 / 1.85 * (w - 0.04) + 0.18
        l = round((l - b * model_bend) / segments, 2)
        drawn = segments * l + b * (2 * w + 0.18)
        if abs(drawn / size["l"] - 1) > 0.005:
            raise ValueError(f"{name} in {segments} segments is {drawn:.2f} um long to LVS, not {size['l']} um")
    params = {"w": f"{w}u", "l": f"{l}u", "b": b}

    # the ends are interchangeable, and one at vss goes down to its tap strip
    first, second = sorted(nodes[:2], key=lambda net: net != "vss")
    if rotation == 0 and b % 2:
        pads = f"{first}:down {second}:down"
    else:
        pads = f"{first}:down {second}:up"
    return (name, PCELLS[model], params, rotation, pads)


def capacitor(sheet, name, x, y):
    """A cmim with its plates brought out to the left on Metal4: returns {net: (x, y)} of the Metal4 ends."""
    nodes, model, size = take(name)
    top, bottom = nodes
    w, l = size["w"], size["l"]
    sheet.cell("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)

    # bottom plate by a Metal5 tab at its lower left, top plate by a TopMetal1 tab higher up
    low, high = y + 1.5, y + 9.0
    if high > y + l - 1.5:
        raise ValueError(f"{name} is too short for its two tabs")
    sheet.box("Metal5", x - 3.0, low - 0.4, x, low + 0.4)
    sheet.cell("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5"}, x - 2.5, low)
    sheet.box("TopMetal1", x - 5.0, high - 0.9, x + 2.0, high + 0.9)
    sheet.cell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1"}, x - 4.2, high)
    return {bottom: (x - 2.5, low), top: (x - 4.2, high)}


# ROWS
def row_nets(entries, tap):
    """Tracks below and above a row in order of use, spaced as separation() asks."""
    below, above = [], []
    for entry in entries:
        if len(entry) == 7:
            pins, gate = [(net, "down") for net in entry[5].split()], entry[6]
        else:
            pins, gate = [tuple(item.split(":")) for item in entry[4].split()], None
        if gate:
            pins.append((gate, "up"))
        for net, side in pins:
            target = below if side == "down" else above
            if net == tap or net in target:
                continue
            if target:
                target += separation(target[-1], net)
            target.append(net)
    return below, above


def separation(first, second):
    """Empty tracks and shields between two neighbouring nets."""
    moving = SLEWING | SHIELDED
    if first in moving and second in moving and SHIELDED & {first, second}:
        return [None, draw.SHIELD, None]
    if moving & {first, second}:
        return [None]
    return []


def centroids(stack, letters, legend):
    """Every device of a common-centroid group that has two units or more must be centred on one x."""
    found = {}
    for name in legend.values():
        xs = [(device.left + device.right) / 2 for key, device in stack.devices.items()
              if key.rsplit("_", 1)[0] == name]
        if len(xs) > 1:
            found[name] = sum(xs) / len(xs)
    spread = max(found.values()) - min(found.values())
    if spread > 0.005:
        raise ValueError(f"{letters}: centroids {found} differ by {spread:.3f} um")
    return found


# PLACEMENT
SLEWING = {"up", "down", "common", "shift_fb", "gate", "mirror"}
# A shielded net has a vss shield, with an empty track either side of it, between it and every other
# moving net. The empty tracks keep the shield's own load small. full_up and full_down follow up and down
# through the full-mode resistors.
SHIELDED = {"up", "down", "common", "full_up", "full_down"}
# Three two-finger units each, so that every drain strip on up and down is shared.
CORE = ("-ABB-AAB-", {"A": "xm6", "B": "xm7"})
OUTPUT_PAIR = ("-ABBA-", {"A": "xm5", "B": "xm8"})
TRIODE = ("-ABCCBA-", {"A": "xmr1", "B": "xmr2", "C": "xmrrep"})
REPLICA_PAIR = ("-ABBA-", {"A": "xmref1", "B": "xmcg"})
# 21 and 22 units in mirrored pairs about slot 24 of 49, with the odd three of xmlimup (slots 22, 23 and 27)
# balanced by four inner dummies
LIMITERS = ("-ABBAABBAABBAABBAABBB" + "-AA---A" + "BBBAABBAABBAABBAABBA-",
            {"A": "xmlimup", "B": "xmlimdown"})
# the limit diode's six series devices, six units each, in the row beside the limiters
DIODE = ("-" + "ABCDEFFEDCBA" * 3 + "-", {letter: f"xmlimdiode{number}" for number, letter in enumerate("ABCDEF", 1)})
CAP_PAIR = ("-BBABBBBABB-", {"A": "xmcrefa", "B": "xmcrefb"})
CAP_LOAD = ("-AAABAAA-", {"A": "xmcrefla", "B": "xmcreflb"})
MIRROR = ("-ABBA-", {"A": "xm9", "B": "xm10"})
INPUTS = ("-ABCCBA-", {"A": "xm1", "B": "xm2", "C": "xm4"})
SHIFTER = ("-AA-", {"A": "xm3"})

# One Metal3 column for each net that leaves its channel, spaced as the channels are. Coupling between
# up, down and common, which move in opposite directions, tipped a limit cycle at slow_cold.
S = draw.SHIELD
COLUMNS = ["vss", "vrb", "vfb", "nb_ea", "pb_ea", "mode_full", "mode_eco", None, "shift_fb", None, S, None, "up",
           None, S, None, "down", None, S, None, "common", None, S, None, "gate", None, "mirror", None,
           "rgate", "shift_ref", "shift_shunt", "limit_up", "limit_down", "limit", "out_tail", "lim_eco", "ref_stack",
           "ref_top", "ref_mid", "ref_low", "ref_full", "rep_stack", "rep_top", "rep_low",
           None, S, None, "full_up", None, S, None, "full_down", None, S, None,
           # flat and cap references
           "conv_tail", "conv_mirror", "conv", "conv_gate", "conv_null", "conv_low", "vrb_slow", "cap_tap", "ptat",
           "cref_tail", "cref_diode", "cref_out", "cref_gate", "cref_gsrc", "cref_park", "limit_mid1", "limit_mid2", "limit_mid3", "limit_mid4",
           "limit_mid5"]
PORTS = ["vrb", "vfb", "nb_ea", "pb_ea", "mode_eco", "mode_full", "gate"]


# FLAT AND CAP REFERENCES
# Their devices are placed from here only, at the right-hand end of the rows that they share or in rows of
# their own, so that the section can be redrawn alone. The limit diode sits in DIODE.
def reference_pmos():
    return mos("xswconvpark") + mos("xmconvsrc") + mos("xmconvload") + mos("xmconvout")


def cap_pmos(group):
    copy = mos("xmcrefcopy", 4)
    return [group(CAP_PAIR, "vin"),
            mos("xmcreftail") + copy[:2] + mos("xmcrefdiode") + mos("xmcrefsrc") + copy[2:] + mos("xswcrefpark")]


def cap_nmos(group):
    return group(CAP_LOAD, "vss") + mos("xmcrefgain")


def cap_park():
    return mos("xswcrefgain") + mos("xswcrefoff") + mos("xmcrefrep") + mos("xswptatpin")


def reference_switch():
    return mos("xswconv")


def reference_pair():
    return mos("xmconvtail") + mos("xmconvinm") + mos("xmconvinp")


def reference_null():
    return [resistor("xrnull", 90)]


def reference_filter():
    return [resistor("xrconvfilter", 90)]


def reference_resistor():
    return [resistor("xrconv", 90)]


def cap_resistors():
    return [resistor("xrtap", 90), resistor("xrcref", 90)]


REFERENCE_CAPACITORS = ["xcconvfilter", "xcconv", "xccref"]


def main():
    sheet = draw.Sheet(CELL)
    stack = draw.Stack(sheet, 0.0)
    groups = []
    ends = {"vss": [], "vrb": [], "vfb": []}

    def row(entries, tap, gap=0.2):
        for entry in entries:
            if len(entry) == 7 and not entry[0].startswith("dummy_"):
                bulk = NETLIST_DEVICES[entry[0].rsplit("_", 1)[0]][0][3]
                if bulk != tap:
                    raise ValueError(f"{entry[0]} has its bulk at {bulk} but sits in a row tied to {tap}")
        below, above = row_nets(entries, tap)
        stack.row(entries, below, above, gap=gap)

    def group(spec, tap):
        groups.append(spec)
        return pattern(*spec, tap)

    def well(net, rows, space):
        """PMOS rows between ntap strips in one n-well, which runs 1 um beyond the strips."""
        bottom = stack.y + space
        stack.y = bottom + 1.0
        ties = [stack.tap("ntap1", net, LEFT, RIGHT, 1.0)]
        for entries in rows:
            row(entries, net, gap=0.0)
            ties.append(stack.tap("ntap1", net, LEFT, RIGHT, 1.0))
        sheet.box("NWell", LEFT - 1.0, bottom, RIGHT + 1.0, stack.y + 1.0)
        return bottom, ties

    def ptap():
        ends["vss"].append(stack.tap("ptap1", "vss", LEFT, RIGHT, 0.78))

    # FILTER AND TAIL RESISTORS
    ptap()
    row([resistor("xrtail", 90)] + reference_null(), "vss", gap=0.6)
    ptap()
    row(reference_filter(), "vss")
    ptap()

    # PMOS ROW AT VIN
    # The well clears the ptap strips on either side by 2 um.
    _, ties = well("vin", [
        mos("xmfeed1") + mos("xmfeed2") + mos("xmfeed3") + mos("xmlimeco") + mos("xswlimeco")
        + mos("xmpref1") + mos("xmpref2") + mos("xmprep1") + mos("xmprep2") + group(MIRROR, "vin")
        + reference_pmos()] + cap_pmos(group),
        2.0)
    sheet.box("Metal1", SPINE[0], ties[0], SPINE[1], ties[-1])
    sheet.label("Metal1", "vin", sum(SPINE) / 2, ties[-1])
    stack.y += 3.0

    # NMOS ROWS
    # The core row sits next to the LCMFB resistors and the input devices, so that up, down and common stay
    # short. The vss column joins these tap strips to the others.
    first = len(ends["vss"])
    ptap()
    row(group(LIMITERS, "vss"), "vss", gap=0.0)
    ptap()
    row(group(DIODE, "vss"), "vss")
    ptap()
    row(mos("xsw1", 2) + mos("xsw2", 2) + mos("xswtail") + mos("xswref") + mos("xmsink2") + mos("xmsinkshunt")
        + group(REPLICA_PAIR, "vss") + reference_switch() + cap_nmos(group), "vss")
    ptap()
    row(mos("xmref2") + group(CORE, "vss") + mos("xmrep") + group(OUTPUT_PAIR, "vss") + group(TRIODE, "vss"), "vss")
    ptap()
    # Full-mode resistors first, and xr1 and xr2 turned so that both their ends face the columns, which
    # keeps up, down and common short.
    row([resistor("xr1full", 90), resistor("xr1", 270, 4)] + reference_pair(), "vss", gap=0.6)
    ptap()
    # M3's sink sits here, below the input wells, which keeps the shift_fb column short.
    row(mos("xmsink3") + [resistor("xr2full", 90), resistor("xr2", 270, 4)], "vss", gap=0.6)
    ptap()
    sheet.box("Metal1", SPINE[0], ends["vss"][first], SPINE[1], ends["vss"][-1])
    sheet.label("Metal1", "vss", sum(SPINE) / 2, ends["vss"][first])

    # PMOS ROWS AT VRB AND VFB
    # The input devices, M2 and the shunt have their well at vrb, and M3 its own at vfb 3 um above it.
    vrb_bottom, ties = well("vrb", [group(INPUTS, "vrb") + mos("xmshuntref") + mos("xmshunt")], 3.0)
    ends["vrb"] += ties
    ends["vfb"] += well("vfb", [group(SHIFTER, "vfb")], 4.0)[1]
    stack.y += 3.0

    # REFERENCE RESISTORS
    ptap()
    row([resistor("xrref", 90, 3), resistor("xrreffull", 90)], "vss", gap=0.6)
    ptap()
    row(reference_resistor(), "vss")
    ptap()
    row(cap_resistors(), "vss", gap=0.6)
    ptap()
    row(cap_park(), "vss")
    ptap()

    # CAPACITORS
    # stacked at the right, over the empty ends of the upper rows, each with its Metal4 leads at its own height
    plates = {}
    y = vrb_bottom + 1.0
    for name in ["xcshift"] + REFERENCE_CAPACITORS:
        w, l = NETLIST_DEVICES[name][2]["w"], NETLIST_DEVICES[name][2]["l"]
        for net, place in capacitor(sheet, name, RIGHT - w - 1.0, y).items():
            plates.setdefault(net, []).append(place)
        y += l + 4.0

    missing = sorted(set(NETLIST_DEVICES) - set(PLACED))
    if missing:
        raise KeyError(f"{', '.join(missing)} of {CELL} not placed")

    # WIRING
    stack.draw()
    taps = list(ends["vss"])
    places = {net: 0.6 + draw.PITCH * number for number, net in enumerate(COLUMNS) if net not in (None, S)}
    shield_columns = [0.6 + draw.PITCH * number for number, net in enumerate(COLUMNS) if net == S]
    for net in ends:
        for y in ends[net]:
            sheet.stack(places[net], y)
    for net, items in plates.items():
        for x_end, y in items:
            sheet.line("Metal4", places[net] - draw.PAD / 2, y, x_end, y, draw.TRACK)
            sheet.via3(places[net], y)
            ends.setdefault(net, []).append(y)
    # a port on one track only still gets a column stub to carry its label
    for net in PORTS:
        heights = [channel.y[net] for channel in stack.channels if channel.span.get(net)]
        if len(heights) + len(ends.get(net, [])) == 1:
            ends.setdefault(net, []).append(heights[0] + 1.0)
    tracks = draw.columns(sheet, stack.channels, places, ends)
    draw.shields(sheet, stack.channels, places, tracks, ends, places["vss"], shield_columns, taps)
    top = max(max([y for y, _, _ in tracks.get(net, [])] + ends.get(net, [0])) for net in PORTS)
    for net in PORTS:
        heights = [y for y, _, _ in tracks.get(net, [])] + ends.get(net, [])
        if not heights:
            # a port of the schematic that no device uses
            sheet.line("Metal3", places[net], top - 1.0, places[net], top, draw.TRACK)
            heights = [top]
        sheet.label("Metal3", net, places[net], max(heights))

    for letters, legend in groups:
        centroids(stack, letters, legend)

    # one thick-oxide region over the whole cell
    outline = sheet.top.dbbox()
    sheet.box("ThickGateOx", outline.left - 0.5, outline.bottom - 0.5, outline.right + 0.5, outline.top + 0.5)

    widest = max(device.right for device in stack.devices.values())
    if widest > RIGHT - 1.0:
        raise ValueError(f"a row reaches x = {widest:.2f} um, beyond the tap strips: " + ", ".join(sorted(k for k, d in stack.devices.items() if d.right > RIGHT - 1.0)))
    sheet.save(OUTPUT)
    # the drawn outline, thick oxide included
    outline = sheet.top.dbbox()
    print(f"{OUTPUT}: {outline.width():.2f} um x {outline.height():.2f} um, {len(PLACED)} devices "
          f"in {len(stack.devices)} units placed")


main()
