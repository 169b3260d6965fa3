# ============================================================================
# edge_survey.py: kit cells' layer reach past a side edge
# ============================================================================
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
BOUNDARY = "prBoundary.boundary"
WINDOW = 0.7


class SurveyError(Exception):
    pass


# ---- Layer map -------------------------------------------------------------

# Kit name -> (layer, datatype) of every drawing purpose, the boundary's, and
# the kit's full name of every (layer, datatype)
def read_layer_map(path):
    if not os.path.isfile(path):
        raise SurveyError(f"layer map {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise SurveyError(f"layer map {path} is no layer properties file: {error}")
    drawing = {}
    boundary = None
    names = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0].strip()
        if "/" not in source:
            continue
        try:
            number = tuple(int(v) for v in source.split("/"))
        except ValueError:
            continue
        names.setdefault(number, name)
        if name == BOUNDARY:
            boundary = number
        elif name.endswith(".drawing"):
            drawing.setdefault(name[: -len(".drawing")], number)
    if boundary is None:
        raise SurveyError(f"layer map {path} has no {BOUNDARY} layer")
    if not drawing:
        raise SurveyError(f"layer map {path} has no drawing layers")
    return drawing, boundary, names


# ---- Layout ----------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise SurveyError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SurveyError(f"GDS {path} does not read: {error}".strip())
    return layout


# Cells with a boundary, each a single rectangle: name -> box
def boundary_cells(layout, boundary):
    index = layout.find_layer(*boundary)
    cells = {}
    if index is None:
        return cells
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(index))
        if region.is_empty():
            continue
        region.merge()
        if region.count() != 1 or not region.is_box():
            raise SurveyError(f"cell {cell.name}: its boundary is not one rectangle")
        cells[cell.name] = (cell, region.bbox())
    return cells


# ---- Reach near one edge ---------------------------------------------------

# (y0, y1, reach, side) of the layer's slabs within the window inside each side
# edge, in dbu from the boundary's bottom; reach is positive past the edge
def edge_slabs(cell, box, index, window):
    far = 4 * max(box.width(), box.height()) + window
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    found = []
    # one dbu more, so that a shape exactly the window inside is seen
    for side in ("left", "right"):
        if side == "right":
            clip = db.Box(box.right - window - 1, box.bottom - far, box.right + far, box.top + far)
        else:
            clip = db.Box(box.left - far, box.bottom - far, box.left + window + 1, box.top + far)
        for polygon in (region & db.Region(clip)).each():
            for slab in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                extent = slab.bbox()
                if extent.height() == 0:
                    continue
                # a sloped side counts with its furthest point
                reach = extent.right - box.right if side == "right" else box.left - extent.left
                found.append((extent.bottom - box.bottom, extent.top - box.bottom, reach, side))
    return found


# Piecewise maximum: (y0, y1, reach, {(cell, side)}) over the intervals where
# both the greatest reach and the cells that give it stay the same
def bands(entries):
    cuts = sorted({y for e in entries for y in e[:2]})
    result = []
    for y0, y1 in zip(cuts, cuts[1:]):
        cover = [e for e in entries if e[0] <= y0 and e[1] >= y1]
        if not cover:
            continue
        reach = max(e[2] for e in cover)
        givers = frozenset((e[4], e[3]) for e in cover if e[2] == reach)
        last = result[-1] if result else None
        if last and last[1] == y0 and last[2] == reach and last[3] == givers:
            result[-1] = (last[0], y1, reach, givers)
        else:
            result.append((y0, y1, reach, givers))
    return result


def survey(layout, cells, layers, window):
    table = {}
    for name, number in layers:
        index = layout.find_layer(*number)
        entries = []
        if index is not None:
            for cell_name, (cell, box) in cells.items():
                for y0, y1, reach, side in edge_slabs(cell, box, index, window):
                    entries.append((y0, y1, reach, side, cell_name))
        table[name] = bands(entries)
    return table


# ---- Table -----------------------------------------------------------------

def shown_path(path):
    kit = os.environ.get("PDK_ROOT", "")
    full = os.path.abspath(path)
    if kit and full.startswith(os.path.abspath(kit) + os.sep):
        return "$PDK_ROOT/" + os.path.relpath(full, os.path.abspath(kit))
    return path


def cell_list(givers, every):
    if {cell for cell, side in givers} == every:
        return "all"
    sides = {}
    for cell, side in givers:
        sides.setdefault(cell, set()).add(side[0].upper())
    return " ".join(f"{cell}:{''.join(sorted(s))}" for cell, s in sorted(sides.items()))


def write_table(path, gds, layers, others, cells, table, window, dbu):
    digits = max(3, round(-math.log10(dbu)))
    um = lambda v: f"{v * dbu:.{digits}f}"
    every = set(cells)
    lines = [
        f"# Generated by tech/edge_survey.py from {shown_path(gds)}; do not edit.",
        "#",
        "# Reach of each drawing layer past the side edges of the cells with a boundary",
        f"# ({BOUNDARY}, {len(cells)} cells), in um, negative inside the edge. A band",
        "# is a y interval of the kit row (cell placed N, boundary bottom at 0) over",
        "# which the greatest reach of all cells and both sides, and the cells that give",
        "# it, stay the same. Cells are named with the sides that give the reach (L, R),",
        f"# and all stands for every cell. Shapes more than {um(window)} um inside an edge",
        "# are not seen.",
        "",
        f"{'#':<6} {'layer':<10} {'y_from':>7} {'y_to':>7} {'reach':>7}  cells",
    ]
    empty = []
    for name, number in layers:
        rows = table[name]
        if not rows:
            empty.append(name)
            continue
        lines.append("")
        for y0, y1, reach, givers in rows:
            lines.append(f"{'band':<6} {name:<10} {um(y0):>7} {um(y1):>7} {um(reach):>7}  {cell_list(givers, every)}")
    lines += ["", "# Widest reach of each layer and the cells that give it", ""]
    for name, number in layers:
        rows = table[name]
        if not rows:
            continue
        reach = max(r[2] for r in rows)
        givers = set().union(*(r[3] for r in rows if r[2] == reach))
        lines.append(f"{'widest':<6} {name:<10} {'':>7} {'':>7} {um(reach):>7}  {cell_list(givers, every)}")
    if empty:
        lines += ["", f"# Nothing within {um(window)} um of a side edge: {' '.join(empty)}"]
    if others:
        lines += [f"# Not drawing layers, not surveyed: {' '.join(others)}"]
    text = "\n".join(lines) + "\n"
    try:
        directory = os.path.dirname(path)
        if directory:
            os.makedirs(directory, exist_ok=True)
        with open(path, "w") as f:
            f.write(text)
    except OSError as error:
        raise SurveyError(f"cannot write {path}: {error.strerror}")


# ---- Main ------------------------------------------------------------------

def main(argv):
    kit = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="Reach of each kit layer past a cell's side edges")
    parser.add_argument("output")
    parser.add_argument("--gds", default=os.path.join(kit, KIT_GDS) if kit else "")
    parser.add_argument("--lyp", default=os.path.join(kit, KIT_LYP) if kit else "")
    parser.add_argument("--layers", default="", help="kit layer names, comma separated (default: every drawing layer present)")
    parser.add_argument("--window", type=float, default=WINDOW, help="um inside an edge that is looked at")
    options = parser.parse_args(argv)
    if not options.gds or not options.lyp:
        raise SurveyError("PDK_ROOT is not set: give --gds and --lyp")
    if options.window <= 0:
        raise SurveyError(f"window {options.window} um is not positive")

    drawing, boundary, kit_names = read_layer_map(options.lyp)
    layout = read_layout(options.gds)
    cells = boundary_cells(layout, boundary)
    if not cells:
        raise SurveyError(f"GDS {options.gds}: no cell has a boundary ({BOUNDARY} {boundary[0]}/{boundary[1]})")

    if options.layers:
        names = [n.strip() for n in options.layers.split(",") if n.strip()]
        if not names:
            raise SurveyError(f"no layer name in --layers '{options.layers}'")
        unknown = [n for n in names if n not in drawing]
        if unknown:
            raise SurveyError(f"unknown layer name {' '.join(unknown)}: the kit's drawing layers are {' '.join(sorted(drawing))}")
    present = sorted({(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())})
    if not options.layers:
        names = [n for n, number in drawing.items() if number in present]
    layers = [(n, drawing[n]) for n in names]
    surveyed = {number for n, number in layers} | {boundary}
    others = [f"{kit_names.get(number, 'unnamed')} {number[0]}/{number[1]}" for number in present if number not in surveyed]

    window = round(options.window / layout.dbu)
    table = survey(layout, cells, layers, window)
    write_table(options.output, options.gds, layers, others, cells, table, window, layout.dbu)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SurveyError as error:
        print(f"edge_survey: {error}", file=sys.stderr)
        sys.exit(1)
