import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

KIT = "ihp-sg13g2"
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

LU_B_REACH = 20.0  # um from a substrate tie
DISC_POINTS = 256  # vertices of the reach disc, 1.5 nm short of a true circle at 20 um
MAX_LISTED = 50  # violation lines printed per item

# name, layer, minimum space, wider than, parallel run above (um)
WIDE_SPACE = (
    [(f"m{n}_wide_space", f"metal{n}", 0.22 if n == 1 else 0.24, 0.3 if n == 1 else 0.39, 1.0)
     for n in range(1, 6)]
    + [(f"m{n}_very_wide_space", f"metal{n}", 0.6, 10.0, 10.0) for n in range(1, 6)]
    + [("topmetal2_wide_space", "topmetal2", 5.0, 5.0, 50.0)]
)


class RuleError(Exception):
    pass


# INPUTS

def layer_map(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    tech = Path(root) / kit / "libs.tech" / "klayout" / "tech"
    files = sorted(tech.glob("*.lyp"))
    if len(files) != 1:
        raise RuleError(f"no single KLayout layer map in $PDK_ROOT/{kit}/libs.tech/klayout/tech")
    try:
        tree = ElementTree.parse(files[0])
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read layer map {files[0].name}: {error}")

    sources = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name", "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source", ""))
        if name and match:
            sources[name] = (int(match.group(1)), int(match.group(2)))

    missing = [name for name in LAYER_NAMES.values() if name not in sources]
    if missing:
        raise RuleError(f"layer map {files[0].name} lacks {', '.join(missing)}")
    return {key: sources[name] for key, name in LAYER_NAMES.items()}


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read layout: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops[:4]) + (", ..." if len(tops) > 4 else "")
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), need exactly one or --top")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# CHECKS

def lu_b(regions, dbu):
    # N+ is Activ under neither pSD nor nSD.block, P+ is Activ under pSD, as in the kit's deck.
    # The substrate is whatever lies outside NWell and PWell.block, so an N+ area outside a well
    # is N+ in the substrate and a tie (ptap) is P+ in the substrate.
    activ = regions["activ"]
    outside_wells = regions["nwell"] + regions["pwell_block"]
    nplus = activ - regions["psd"] - regions["nsd_block"] - outside_wells
    ptap = (activ & regions["psd"]) - outside_wells

    # The disc is inscribed, so a point it leaves out may still be within a few nm of 20 um.
    radius = LU_B_REACH / dbu
    disc = db.Polygon([db.Point(math.floor(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                math.floor(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])
    return list((nplus - ptap.minkowski_sum(disc)).each())


def wide_space(metal, space, width, run, dbu):
    # Tag each merged shape so the check only pairs a wide part with other shapes, never
    # with the notches of its own shape.
    tagged = db.Region()
    for index, polygon in enumerate(metal.each()):
        tagged.insert(db.PolygonWithProperties(polygon, {1: index}))
    half = round(width / 2 / dbu)
    wide = tagged.sized(-half).sized(half)

    pairs = wide.separation_check(
        tagged, round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None,
        True, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.DifferentPropertiesConstraintDrop)

    # Two wide lines give the same gap twice, once from each side.
    return list(pairs.polygons().merged().each())


def run_checks(layout, top, layers):
    dbu = layout.dbu
    regions = {key: flat_region(layout, top, layer) for key, layer in layers.items()}
    results = [("lu_b", lu_b(regions, dbu))]
    for name, layer, space, width, run in WIDE_SPACE:
        results.append((name, wide_space(regions[layer], space, width, run, dbu)))
    return results


# REPORT

def report(results, dbu):
    total = 0
    for name, markers in results:
        print(f"{name} = {len(markers)}")
        for polygon in markers[:MAX_LISTED]:
            box = polygon.bbox().to_dtype(dbu)
            print(f"  {name} at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
        if len(markers) > MAX_LISTED:
            print(f"  {name}: {len(markers) - MAX_LISTED} more not listed")
        total += len(markers)
    print(f"rules: {total} violations")
    return total


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    parser.add_argument("--kit", default=KIT, help="kit folder under $PDK_ROOT holding the layer map")
    args = parser.parse_args()

    try:
        if db is None:
            raise RuleError("klayout.db is not available in this interpreter")
        layers = layer_map(args.kit)
        layout, top = load(args.gds, args.top)
        results = run_checks(layout, top, layers)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    return 1 if report(results, layout.dbu) else 0


if __name__ == "__main__":
    sys.exit(main())
