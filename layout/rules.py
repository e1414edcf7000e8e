import argparse
import math
import os
import sys

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0  # um, LU.b

# WIDE-METAL SPACING
# (name, layers, line wider than, parallel run above, space at least), all in um
WIDE_RULES = [
    ("M1 wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1 very wide", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn very wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2 wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


class Sheet:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise LayoutError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"{path}: cannot read: {error}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu

    def region(self, number):
        index = self.layout.find_layer(*number)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return int(round(microns / self.dbu))


def disk(radius):
    """A 256-gon inside the circle, so that a point beyond the radius is never counted as reached."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 256)), round(radius * math.sin(2 * math.pi * k / 256)))
              for k in range(256)]
    return db.Polygon(points)


# LU.B
def tie_reach(sheet):
    active = sheet.region(ACTIV)
    if active.is_empty():
        raise LayoutError("no Activ (1/0), so LU.b has nothing to measure")
    substrate = sheet.region(NWELL) + sheet.region(PWELL_BLOCK)
    n_plus = (active - sheet.region(PSD) - sheet.region(NSD_BLOCK)) - substrate
    ties = ((active & sheet.region(PSD)) - substrate).interacting(sheet.region(CONT))
    result = {"n_areas": n_plus.count(), "ties": ties.count(), "limit": TIE_REACH}
    if n_plus.is_empty():
        result.update(worst=0.0, passed=True)
        return result
    if ties.is_empty():
        result.update(worst=math.inf, passed=False)
        return result

    def uncovered(distance):
        return n_plus - ties.minkowski_sum(disk(distance))

    # the farthest N+ point from a tie, to 5 nm, by bisection on the reach
    low, high = 0, sheet.units(TIE_REACH)
    while not uncovered(high).is_empty():
        low, high = high, high * 2
        if high > 2 * (sheet.top.bbox().width() + sheet.top.bbox().height()):
            raise LayoutError("bisection ran beyond the layout")
    while high - low > sheet.units(0.005):
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * sheet.dbu
    result.update(worst=worst, passed=uncovered(sheet.units(TIE_REACH)).is_empty())
    return result


# WIDE METAL
def wide_spacing(sheet, layers, width, run, space):
    checked, closest, violations = 0, math.inf, 0
    half = sheet.units(width / 2) + 1
    # search past the rule so that the closest legal space is reported as well
    reach = max(2 * space, space + 1.0)
    for name in layers:
        metal = sheet.region(METALS[name])
        if metal.is_empty():
            continue
        wide = metal.sized(-half).sized(half) & metal
        checked += wide.count()
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, sheet.units(reach), False, db.Metrics.Euclidian, None, sheet.units(run) + 1, None)
        for pair in pairs.each():
            distance = pair.distance() * sheet.dbu
            closest = min(closest, distance)
            if distance < space - 1e-9:
                violations += 1
    return {"wide_lines": checked, "closest": closest, "reach": reach, "violations": violations,
            "passed": violations == 0}


def metal_present(sheet):
    return any(not sheet.region(number).is_empty() for number in METALS.values())


def report(path, rules):
    sheet = Sheet(path)
    name = os.path.basename(path)
    passed = True
    if "lu_b" in rules:
        result = tie_reach(sheet)
        worst = "none reached" if math.isinf(result["worst"]) else f"{result['worst']:.3f} um"
        verdict = "pass" if result["passed"] else "FAIL"
        print(f"{name} LU.b: {result['n_areas']} N+ areas outside n-well, {result['ties']} substrate ties, "
              f"farthest N+ point {worst} from a tie (at most {TIE_REACH:g} um): {verdict}")
        passed &= result["passed"]
    if "wide" in rules:
        if not metal_present(sheet):
            raise LayoutError(f"{path}: no shapes on {', '.join(METALS)}, so wide-metal spacing has nothing to measure")
        for rule, layers, width, run, space in WIDE_RULES:
            result = wide_spacing(sheet, layers, width, run, space)
            if math.isinf(result["closest"]):
                closest = f"no space under {result['reach']:g} um"
            else:
                closest = f"closest {result['closest']:.3f} um"
            verdict = "pass" if result["passed"] else f"FAIL, {result['violations']} spaces under {space:g} um"
            print(f"{name} {rule} ({'/'.join(layers)} wider than {width:g} um, run above {run:g} um, "
                  f"space at least {space:g} um): {result['wide_lines']} wide lines, {closest}: {verdict}")
            passed &= result["passed"]
    return passed


def main(arguments):
    parser = argparse.ArgumentParser(description="LU.b tie reach and wide-metal spacing of SG13G2 layouts")
    parser.add_argument("layouts", nargs="+")
    parser.add_argument("--rule", choices=["lu_b", "wide"], action="append",
                        help="measure only this rule (repeatable); both by default")
    options = parser.parse_args(arguments)
    rules = options.rule or ["lu_b", "wide"]
    status = 0
    for path in options.layouts:
        try:
            if not report(path, rules):
                status = max(status, 1)
        except LayoutError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
