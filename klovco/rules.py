"""Latch-up and wide-metal spacing checks"""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    print(f"rules: failed: klayout.db can't be imported by {sys.executable}: {error}", file=sys.stderr)
    sys.exit(1)

LAYER_TABLE = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Substrate tie reach of LU.b, um
TIE_REACH = 20.0
CIRCLE_POINTS = 64

# Spacing beside wide lines (space, width above, run above), um.
# The kit's deck runs TM2.bR only among its recommended rules and leaves out
# TopMetal2 under the IND marker. It is checked here on all TopMetal2.
WIDE_SPACING = {
    "metal1": ("Metal1.drawing", [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)]),
    "metal2": ("Metal2.drawing", [("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.6, 10.0, 10.0)]),
    "metal3": ("Metal3.drawing", [("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.6, 10.0, 10.0)]),
    "metal4": ("Metal4.drawing", [("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.6, 10.0, 10.0)]),
    "metal5": ("Metal5.drawing", [("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.6, 10.0, 10.0)]),
    "topmetal2": ("TopMetal2.drawing", [("TM2.bR", 5.0, 5.0, 50.0)]),
}

LATCHUP_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]


class RulesError(Exception):
    """A check that can't run."""


def progress(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


def kit_layers(names):
    """GDS layer and datatype of each layer name, from the kit's own layer table."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_TABLE
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RulesError(f"the kit's layer table can't be read: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if match:
            sources.setdefault(entry.findtext("name"), (int(match[1]), int(match[2])))
    missing = [name for name in names if name not in sources]
    if missing:
        raise RulesError(f"{path} has no layer {', '.join(missing)}")
    return {name: sources[name] for name in names}


def read_cell(gds, cell_name):
    """The layout and the cell to check, which is the only top cell unless named."""
    if not Path(gds).is_file():
        raise RulesError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RulesError(f"{gds} can't be read: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{gds} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        listed = ", ".join(top.name for top in tops) or "none"
        raise RulesError(f"{gds} has {len(tops)} top cells ({listed}), so name the cell")
    return layout, tops[0]


def flat_region(layout, cell, name, source):
    """Merged shapes of one layer over the whole hierarchy below the cell."""
    index = layout.find_layer(*source)
    if index is None:
        progress(f"{name} ({source[0]}/{source[1]}) has no shapes")
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def latchup_violations(layout, regions):
    """Count the parts of N+ Activ outside NWell that lie farther than 20 um from every tie.

    The kit's deck flags an N+ shape only when no part of it is in reach, and
    grows the ties in octagonal steps of 0.5 um. Here every part out of a round
    reach is flagged, so a long N+ strip can fail at its far end. The deck also
    leaves a 1 nm ring at each DigiSub edge out of the substrate, which is
    ignored here."""
    activ = regions["Activ.drawing"]
    well = regions["NWell.drawing"] + regions["PWell.block"]
    nplus = (activ - regions["pSD.drawing"] - regions["nSD.block"] - well).merged()
    ties = ((activ & regions["pSD.drawing"]) - well).merged()
    if nplus.is_empty():
        progress("LU.b: no N+ Activ outside NWell, so nothing to check")
        return 0
    progress(f"LU.b: N+ areas {nplus.count()}, substrate ties {ties.count()}")

    # Grow the ties by a circle that fits inside 20 um, to err on the safe side
    radius = TIE_REACH / layout.dbu
    circle = db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle).merged() + ties
    beyond = (nplus - reach).merged()
    for polygon in beyond.each():
        box = polygon.bbox()
        progress(f"LU.b: N+ beyond {TIE_REACH:g} um of a tie at x {box.left * layout.dbu:.3f}, y {box.bottom * layout.dbu:.3f}")
    return beyond.count()


def wide_spacing_violations(layout, metal, rule, space, width, run):
    """Count the places where a line wider than width has a neighbour closer than space over a run above run.

    The kit's deck checks the metal against its own wide part with shielding
    on. The coincident edges then shield each other, so the space between two
    wide lines goes unseen. Here the layer's own space check is taken instead,
    and a pair is kept where one of its edges runs beside the wide part."""
    summary = f"{rule}: spaces under {space:g} um beside lines wider than {width:g} um over a run above {run:g} um"
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    run_dbu = round(run / dbu)

    # Keep the parts of the metal wider than the width
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        progress(f"{summary}: 0, no line is that wide")
        return 0
    wide_outline = wide.sized(2)

    # Check every space of the layer, shielded as usual
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, run_dbu + 1, None)

    # Keep a pair where one edge runs beside one wide part for more than the run
    markers = db.Region()
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges([edge]).inside_part(wide_outline).merged()
            if any(part.length() > run_dbu for part in beside.each()):
                markers.insert(pair.polygon(1))
                break
    count = markers.merged().count()
    progress(f"{summary}: {count}")
    return count


def measure(gds, cell_name=None):
    """Figures of both checks, in print order."""
    names = LATCHUP_LAYERS + [layer for layer, _ in WIDE_SPACING.values()]
    sources = kit_layers(names)
    progress(f"reading {gds}")
    layout, cell = read_cell(gds, cell_name)
    progress(f"checking cell {cell.name}, database unit {layout.dbu:g} um")
    regions = {name: flat_region(layout, cell, name, sources[name]) for name in names}

    figures = {"lu_b_violations": latchup_violations(layout, regions)}
    per_layer = {}
    for key, (layer, rules) in WIDE_SPACING.items():
        per_layer[f"wide_spacing_{key}_violations"] = sum(
            wide_spacing_violations(layout, regions[layer], *rule) for rule in rules)
    figures["wide_spacing_violations"] = sum(per_layer.values())
    figures.update(per_layer)
    return figures


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: python -m klovco.rules GDS [CELL]", file=sys.stderr)
        sys.exit(2)
    try:
        figures = measure(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    except RulesError as error:
        progress(f"failed: {error}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
