# ------------------------------------------------------------------------------
# layout_rules.py  Latch-up and wide-metal spacing measured on a GDS
# ------------------------------------------------------------------------------
"""Usage: python3 -m lo10g.layout_rules LAYOUT.gds

Prints `rule = count` for every rule and one line for each violation. Exits 1
on a violation and 2 when the layout or the kit's layer table cannot be read."""
import os
import re
import sys
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as kdb

# ---------------------------------------------------------------- layers
# The kit's sg13g2.map holds the metals only, so every number is read from its
# KLayout layer table, which also names the front-end layers.
LAYER_TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LAYER_NAMES = {
    "Activ":       "Activ.drawing",
    "pSD":         "pSD.drawing",
    "nSD.block":   "nSD.block",
    "NWell":       "NWell.drawing",
    "PWell.block": "PWell.block",
    "M1":          "Metal1.drawing",
    "M2":          "Metal2.drawing",
    "M3":          "Metal3.drawing",
    "M4":          "Metal4.drawing",
    "M5":          "Metal5.drawing",
    "TM2":         "TopMetal2.drawing",
}

# ---------------------------------------------------------------- rules (um)
TIE_REACH = 20.0
# rule, metal, wider than, parallel run above, least space
WIDE_SPACING = [
    ("M1.e",   "M1",  0.30, 1.0,  0.22),
    ("M1.f",   "M1",  10.0, 10.0, 0.60),
    ("M2.e",   "M2",  0.39, 1.0,  0.24),
    ("M2.f",   "M2",  10.0, 10.0, 0.60),
    ("M3.e",   "M3",  0.39, 1.0,  0.24),
    ("M3.f",   "M3",  10.0, 10.0, 0.60),
    ("M4.e",   "M4",  0.39, 1.0,  0.24),
    ("M4.f",   "M4",  10.0, 10.0, 0.60),
    ("M5.e",   "M5",  0.39, 1.0,  0.24),
    ("M5.f",   "M5",  10.0, 10.0, 0.60),
    ("TM2.bR", "TM2", 5.0,  50.0, 5.00),
]
RULES = ["LU.b"] + [rule for rule, *_ in WIDE_SPACING]
CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------- input
def kit_layers(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    path = Path(root) / LAYER_TABLE
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LayoutError(f"{path}: unreadable layer table: {error}") from None
    sources = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    layers = {}
    for key, name in LAYER_NAMES.items():
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", sources.get(name, ""))
        if not match:
            raise LayoutError(f"{path}: no GDS layer for {name}")
        layers[key] = (int(match[1]), int(match[2]))
    return layers


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None
    if not list(layout.top_cells()):
        raise LayoutError(f"{path}: no top cell")
    return layout


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------- LU.b
def untied_n_plus(layout, cell, layers):
    """Parts of N+ Activ outside an NWell that lie farther than TIE_REACH from
    every pSD tie outside an NWell."""
    activ = shapes(layout, cell, layers["Activ"])
    psd = shapes(layout, cell, layers["pSD"])
    outside = shapes(layout, cell, layers["NWell"]) + shapes(layout, cell, layers["PWell.block"])
    n_plus = activ - psd - shapes(layout, cell, layers["nSD.block"]) - outside
    ties = (activ & psd) - outside
    if n_plus.is_empty():
        return kdb.Region()
    # The inscribed polygon reaches 0.12% short of the radius, which errs on
    # the strict side.
    radius = round(TIE_REACH / layout.dbu)
    circle = kdb.Polygon.ellipse(kdb.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else kdb.Region()
    return (n_plus - reach).merged()


# ---------------------------------------------------------------- wide-metal spacing
def wide_spacing_pairs(layout, metal, wider, run, space):
    """Edge pairs closer than `space` over a run above `run`, where at least one
    edge belongs to metal wider than `wider`."""
    to_dbu = 1.0 / layout.dbu
    half = round(wider * to_dbu / 2)
    wide_edges = metal.sized(-half).sized(half).edges()
    if wide_edges.is_empty():
        return []
    pairs = metal.space_check(round(space * to_dbu), min_projection=round(run * to_dbu) + 1)
    return [pair for pair in pairs.each()
            if not (kdb.Edges([pair.first]) & wide_edges).is_empty()
            or not (kdb.Edges([pair.second]) & wide_edges).is_empty()]


# ---------------------------------------------------------------- report
def violations(path, layers=None):
    """(rule, x, y) in um for every violation in the layout at `path`."""
    layers = layers or kit_layers()
    layout = read_layout(path)
    found = []
    measured = False
    for cell in layout.top_cells():
        regions = {key: shapes(layout, cell, layer) for key, layer in layers.items()}
        measured |= any(not region.is_empty() for region in regions.values())
        for polygon in untied_n_plus(layout, cell, layers).each():
            centre = polygon.bbox().center().to_dtype(layout.dbu)
            found.append(("LU.b", centre.x, centre.y))
        for rule, metal, wider, run, space in WIDE_SPACING:
            for pair in wide_spacing_pairs(layout, regions[metal], wider, run, space):
                centre = pair.bbox().center().to_dtype(layout.dbu)
                found.append((rule, centre.x, centre.y))
    if not measured:
        raise LayoutError(f"{path}: no shapes on any layer that the rules measure")
    return found


def measure(path, layers=None):
    counts = dict.fromkeys(RULES, 0)
    for rule, _, _ in violations(path, layers):
        counts[rule] += 1
    return counts


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        found = violations(argv[1])
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for rule in RULES:
        print(f"{rule} = {sum(1 for name, _, _ in found if name == rule)}")
    for rule, x, y in found:
        print(f"layout_rules: {argv[1]}: {rule} violated at ({x:.3f}, {y:.3f}) um", file=sys.stderr)
    if found:
        print(f"layout_rules: {argv[1]}: {len(found)} violation(s), layout fails", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
