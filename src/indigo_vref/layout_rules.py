# ==============================================================================
# layout_rules.py    Latch-up tie reach and wide-metal spacing on a GDS
# ==============================================================================

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers, by their names in the kit's layer properties
# ------------------------------------------------------------------------------

# GDS numbers are read from the layer properties, never assumed.
LAYER_NAMES = {
    "activ":       "Activ.drawing",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
    "cont":        "Cont.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal2":      "Metal2.drawing",
    "Metal3":      "Metal3.drawing",
    "Metal4":      "Metal4.drawing",
    "Metal5":      "Metal5.drawing",
    "TopMetal2":   "TopMetal2.drawing",
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

TIE_REACH = 20.0     # um, LU.b


@dataclass(frozen=True)
class SpacingRule:
    name:  str
    layer: str
    width: float     # um, the line must be wider than this
    run:   float     # um, the parallel run must be longer than this
    space: float     # um, least space allowed


SPACING_RULES = (
    SpacingRule("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    SpacingRule("M1.f",   "Metal1",   10.0,  10.0, 0.60),
    SpacingRule("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    SpacingRule("M2.f",   "Metal2",   10.0,  10.0, 0.60),
    SpacingRule("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    SpacingRule("M3.f",   "Metal3",   10.0,  10.0, 0.60),
    SpacingRule("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    SpacingRule("M4.f",   "Metal4",   10.0,  10.0, 0.60),
    SpacingRule("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    SpacingRule("M5.f",   "Metal5",   10.0,  10.0, 0.60),
    SpacingRule("TM2.bR", "TopMetal2", 5.0,  50.0, 5.0),
)

# least space searched up to this multiple of the rule, for the summary
SEARCH_FACTOR = 2.0

# Polygon for the tie reach. Its vertices lie on the radius, so the reach is
# never overstated.
CIRCLE_POINTS = 128


class RuleInputError(Exception):
    pass


@dataclass
class Result:
    name:       str
    summary:    str
    violations: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleInputError("PDK_ROOT is not set and no layer map was given")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    """Return {key: (layer, datatype)} for LAYER_NAMES from a KLayout .lyp file."""
    if not os.path.isfile(path):
        raise RuleInputError(f"no layer map {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleInputError(f"layer map {path} is not readable: {error}") from None

    sources = {}
    for node in tree.iter("properties"):
        name = (node.findtext("name") or "").strip()
        source = (node.findtext("source") or "").strip()
        if name and source:
            sources.setdefault(name, source)

    numbers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleInputError(f"layer map {path} has no layer {name}")
        text = sources[name].split("@")[0]
        try:
            layer, datatype = (int(part) for part in text.split("/"))
        except ValueError:
            raise RuleInputError(f"layer map {path}: {name} has source '{sources[name]}'") from None
        numbers[key] = (layer, datatype)
    return numbers


def read_cell(gds, cell_name):
    if not os.path.isfile(gds):
        raise RuleInputError(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RuleInputError(f"{gds} is not readable: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleInputError(f"{gds} has no cell {cell_name}")
    return layout, cell


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ------------------------------------------------------------------------------
# LU.b: N+ outside NWell within reach of a substrate tie
# ------------------------------------------------------------------------------

def substrate_parts(layout, cell, numbers):
    """N+ Activ and substrate ties in the substrate, as the kit's DRC deck has them.

    Note that a tie must also carry a contact, as in ptap1, which the kit's
    deck does not ask for.
    """
    activ = region(layout, cell, numbers["activ"])
    psd = region(layout, cell, numbers["psd"])
    nsd_block = region(layout, cell, numbers["nsd_block"])
    nwell = region(layout, cell, numbers["nwell"])
    pwell_block = region(layout, cell, numbers["pwell_block"])
    cont = region(layout, cell, numbers["cont"])

    outside = nwell + pwell_block
    nplus = (activ - (psd + nsd_block)) - outside
    ties = ((activ & psd) - outside).interacting(cont)
    return nplus.merged(), ties.merged()


def circle(radius_dbu):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius_dbu * math.cos(angle)),
                               round(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def beyond_reach(nplus, ties, radius_dbu):
    if radius_dbu <= 0:
        return nplus - ties
    reach = ties.minkowski_sum(circle(radius_dbu)).merged()
    return nplus - reach


def farthest_distance(nplus, ties):
    """Distance in dbu of the N+ point farthest from every tie, to 1 dbu."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if beyond_reach(nplus, ties, low).is_empty():
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if beyond_reach(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def check_tie_reach(layout, cell, numbers):
    dbu = layout.dbu
    nplus, ties = substrate_parts(layout, cell, numbers)
    result = Result("LU.b", "")
    if nplus.is_empty():
        result.summary = "no N+ Activ outside NWell"
        return result
    areas = plural(nplus.count(), "N+ area")
    if ties.is_empty():
        result.summary = f"{areas} outside NWell and no substrate tie"
        result.violations = [f"N+ at {polygon.bbox().to_dtype(dbu)} has no substrate tie"
                             for polygon in nplus.each()]
        return result

    worst = farthest_distance(nplus, ties) * dbu
    result.summary = (f"{areas} outside NWell, {plural(ties.count(), 'substrate tie')}, "
                      f"farthest N+ {worst:.3f} um from a tie (limit {TIE_REACH:g} um)")
    uncovered = beyond_reach(nplus, ties, round(TIE_REACH / dbu))
    result.violations = [f"N+ at {polygon.bbox().to_dtype(dbu)} is beyond {TIE_REACH:g} um "
                         f"of every substrate tie" for polygon in uncovered.each()]
    return result


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_parts(metal, width_dbu):
    """Parts of metal wider than width, as the kit's deck derives them."""
    half = width_dbu // 2
    return metal.sized(-half).sized(half)


def spaces_beside_wide(metal, rule, dbu, limit):
    """Edge pairs closer than limit (um) between metal and its wide lines."""
    wide = wide_parts(metal, round(rule.width / dbu))
    if wide.is_empty():
        return wide, db.EdgePairs()
    # Shielding stays off: the wide part lies on the metal itself, whose
    # coincident edges would otherwise hide every space.
    pairs = metal.separation_check(wide, round(limit / dbu), False, db.Metrics.Projection,
                                   None, round(rule.run / dbu) + 1, None, False)
    return wide, pairs


def check_spacing(layout, cell, numbers, rule):
    dbu = layout.dbu
    metal = region(layout, cell, numbers[rule.layer])
    label = (f"{rule.layer} beside lines wider than {rule.width:g} um "
             f"over runs above {rule.run:g} um")
    result = Result(rule.name, "")

    wide, near = spaces_beside_wide(metal, rule, dbu, SEARCH_FACTOR * rule.space)
    if wide.is_empty():
        result.summary = f"{label}: no such line"
        return result
    if near.is_empty():
        result.summary = (f"{label}: no space under {SEARCH_FACTOR * rule.space:g} um "
                          f"(limit {rule.space:g} um)")
        return result

    least = min(pair.distance() for pair in near.each()) * dbu
    result.summary = f"{label}: least space {least:.3f} um (limit {rule.space:g} um)"
    # two wide lines give each space twice, once from either side
    limit = round(rule.space / dbu)
    places = set()
    for pair in sorted(near.each(), key=lambda pair: (pair.distance(), str(pair.bbox()))):
        if pair.distance() < limit and str(pair.bbox()) not in places:
            places.add(str(pair.bbox()))
            result.violations.append(f"space {pair.distance() * dbu:.3f} um at "
                                     f"{pair.bbox().to_dtype(dbu)}")
    return result


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def measure(gds, cell_name, layer_map=None):
    numbers = read_layer_map(layer_map or default_layer_map())
    layout, cell = read_cell(gds, cell_name)
    results = [check_tie_reach(layout, cell, numbers)]
    results += [check_spacing(layout, cell, numbers, rule) for rule in SPACING_RULES]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b tie reach and wide-metal spacing of one cell of a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's sg13g2.lyp)")
    args = parser.parse_args(argv)

    try:
        results = measure(args.gds, args.cell, args.layers)
    except RuleInputError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    failed = False
    for result in results:
        if result.violations:
            failed = True
            print(f"{result.name:8s} FAIL  {result.summary}")
            for violation in result.violations:
                print(f"{'':8s}      {violation}")
        else:
            print(f"{result.name:8s} pass  {result.summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
