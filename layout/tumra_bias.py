import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tumra_bias.gds"

N = "nmosHV"
P = "pmosHV"

# CORE PAIR
# xcoren1 (A) sits in the middle of the eight xcoren2 units (B), with a shorted dummy at each end.
DUMMY = ("dummy", N, 2, 4, 1, "vss vss", "vss")
UNIT_B = ("xcoren2", N, 2, 4, 1, "degen pcore", "ncore")
UNIT_A = ("xcoren1", N, 2, 4, 1, "vss ncore", "ncore")
PATTERN = "DBBBBABBBBD"

CORE = []
for number, letter in enumerate(PATTERN):
    name, *rest = {"D": DUMMY, "A": UNIT_A, "B": UNIT_B}[letter]
    CORE.append((f"{name}_{number}", *rest))

SINKS = [
    ("xsinkboost", N, 28, 4, 14, " ".join(["vss", "sink_boost"] * 7 + ["vss"]), "ncore"),
    ("xsinkswitch", N, 2, 0.5, 1, "sink_boost pb_ea", "mode_full"),
    ("xinv1n", N, 1, 0.5, 1, "vss mode_full", "eco"),
    ("xinv2n", N, 1, 0.5, 1, "vss mode_eco", "mode_full"),
]

SMALL_N = [
    ("xkickn", N, 16, 1, 4, "vss kick vss kick vss", "ncore"),
    ("xsinkn", N, 2, 4, 1, "vss pb_ea", "ncore"),
    ("xinject", N, 1, 1, 1, "vss pcore", "kick"),
    ("xrefdiode", N, 4, 2, 1, "vss nb_ref", "nb_ref"),
    ("xeadiode", N, 4, 2, 1, "vss nb_ea", "nb_ea"),
    ("xdegen", "rhigh", {"w": "0.5u", "l": "21.2u", "b": "9"}, 90, "vss:down degen:up"),
    ("xkickcap", N, 20, 10, 2, "vss vss vss", "kick"),
]

SMALL_P = [
    ("xcorep1", P, 2, 2, 1, "vin ncore", "pcore"),
    ("xcorep2", P, 2, 2, 1, "vin pcore", "pcore"),
    ("xrefp", P, 2, 2, 1, "vin nb_ref", "pcore"),
    ("xeap", P, 2, 2, 1, "vin nb_ea", "pcore"),
    ("xrefswitch", P, 2, 0.5, 1, "ref_boost nb_ref", "mode_eco"),
    ("xeaswitch", P, 2, 0.5, 1, "ea_boost nb_ea", "mode_eco"),
    ("xinv1p", P, 2, 0.5, 1, "vin mode_full", "eco"),
    ("xinv2p", P, 2, 0.5, 1, "vin mode_eco", "mode_full"),
    ("xpbdiode", P, 8, 2, 1, "vin pb_ea", "pb_ea"),
    ("xpcorecap", P, 30, 10, 3, "vin vin vin vin", "pcore"),
]

BOOSTS = [
    ("xrefboost", P, 28, 2, 14, " ".join(["vin", "ref_boost"] * 7 + ["vin"]), "pcore"),
    ("xeaboost", P, 28, 2, 14, " ".join(["vin", "ea_boost"] * 7 + ["vin"]), "pcore"),
]

KICK = [("xkickp", P, 0.5, 50, 1, "vin kick", "vss")]

# one Metal3 column for each net that leaves its channel
COLUMNS = ["ncore", "pcore", "degen", "kick", "sink_boost", "pb_ea", "nb_ref", "nb_ea",
           "mode_full", "mode_eco", "eco", "ref_boost", "ea_boost"]
VSS_COLUMN = 0.6 + draw.PITCH * len(COLUMNS)
PORTS = ["eco", "nb_ref", "nb_ea", "pb_ea", "mode_eco", "mode_full"]

LEFT = -3.0     # tap strips start here, under the supply spines
RIGHT = 71.0
SPINE = (-2.9, -2.0)


def main():
    sheet = draw.Sheet("tumra_bias")

    # NMOS ROWS
    stack = draw.Stack(sheet, 0.0)
    taps = [stack.tap("ptap1", "vss", LEFT, RIGHT, 0.78)]
    stack.row(CORE, ["pcore", "degen", "ncore"], ["ncore"])
    taps.append(stack.tap("ptap1", "vss", LEFT, RIGHT, 0.78))
    stack.row(SINKS, ["sink_boost", "pb_ea", "mode_full", "mode_eco"], ["ncore", "mode_full", "eco"], gap=0.6)
    taps.append(stack.tap("ptap1", "vss", LEFT, RIGHT, 0.78))
    stack.row(SMALL_N, ["kick", "pcore", "pb_ea", "nb_ref", "nb_ea"],
              ["ncore", "kick", "nb_ref", "nb_ea", "degen"], gap=0.6)
    taps.append(stack.tap("ptap1", "vss", LEFT, RIGHT, 0.78))
    sheet.box("Metal1", SPINE[0], taps[0], SPINE[1], taps[-1])
    sheet.label("Metal1", "vss", sum(SPINE) / 2, taps[0])

    # PMOS ROWS
    # The well runs 1 um beyond the ntap strips, above the 0.62 um that ties need inside ThickGateOx.
    well_bottom = stack.y + 2.0
    stack.y = well_bottom + 1.0
    ties = [stack.tap("ntap1", "vin", LEFT, RIGHT, 1.0)]
    stack.row(SMALL_P, ["ncore", "pcore", "nb_ref", "nb_ea", "ref_boost", "ea_boost", "mode_full", "mode_eco", "pb_ea"],
              ["pcore", "mode_eco", "eco", "mode_full", "pb_ea"], gap=0.0)
    ties.append(stack.tap("ntap1", "vin", LEFT, RIGHT, 1.0))
    stack.row(BOOSTS, ["ref_boost", "ea_boost"], ["pcore"], gap=0.0)
    ties.append(stack.tap("ntap1", "vin", LEFT, RIGHT, 1.0))
    stack.row(KICK, ["kick"], ["vss"], gap=0.0)
    ties.append(stack.tap("ntap1", "vin", LEFT, RIGHT, 1.0))
    sheet.box("Metal1", SPINE[0], ties[0], SPINE[1], ties[-1])
    sheet.label("Metal1", "vin", sum(SPINE) / 2, ties[-1])
    sheet.box("NWell", LEFT - 1.0, well_bottom, RIGHT + 1.0, stack.y + 1.0)

    # WIRING
    stack.draw()
    places = {net: 0.6 + draw.PITCH * number for number, net in enumerate(COLUMNS)}
    tracks = draw.columns(sheet, stack.channels, places)

    # The pull-up's gate is the only vss pin inside the well, so it gets its own column down to the top substrate tie.
    draw.tap_column(sheet, VSS_COLUMN, taps[-1], tracks["vss"])

    for net in PORTS:
        sheet.label("Metal3", net, places[net], max(y for y, _, _ in tracks[net]))

    # one thick-oxide region over the whole cell
    outline = sheet.top.dbbox()
    sheet.box("ThickGateOx", outline.left - 0.5, outline.bottom - 0.5, outline.right + 0.5, outline.top + 0.5)

    sheet.save(OUTPUT)
    # the drawn outline, thick oxide included
    outline = sheet.top.dbbox()
    print(f"{OUTPUT}: {outline.width():.2f} um x {outline.height():.2f} um, {len(stack.devices)} devices placed")


main()
