import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from merloom.gds_file import read_one_top_cell

# The kit's .map names only the metal stack, so the layer numbers are read from the .lyp beside it.
KIT_LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LU_B_UM = 20.0

# FEOL layers, by their names in the .lyp
ACTIV = "Activ.drawing"
PSD = "pSD.drawing"
NSD_BLOCK = "nSD.block"
NWELL = "NWell.drawing"
PWELL_BLOCK = "PWell.block"
CONT = "Cont.drawing"


@dataclasses.dataclass(frozen=True)
class WideRule:
    name: str  # the kit's rule
    layer: str
    width_um: float  # a line wider than this
    run_um: float  # over a parallel run longer than this
    space_um: float  # needs at least this space


WIDE_RULES = (
    WideRule("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1.drawing", 10.0, 10.0, 0.6),
    *(WideRule("Mn.e", f"Metal{n}.drawing", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(WideRule("Mn.f", f"Metal{n}.drawing", 10.0, 10.0, 0.6) for n in range(2, 6)),
    WideRule("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0),
)

NEEDED_LAYERS = (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, CONT) + tuple(
    dict.fromkeys(rule.layer for rule in WIDE_RULES)
)

SOURCE = re.compile(r"(\d+)/(\d+)")


class RulesError(ValueError):
    """An input the measure cannot run on: the layer map, the cell list or a cell's GDS."""


@dataclasses.dataclass(frozen=True)
class Latchup:
    distance: int | None  # dbu; None when there is nothing to measure or no tie
    place: db.DPoint | None  # dbu
    reason: str = ""


@dataclasses.dataclass(frozen=True)
class WideSpace:
    rule: WideRule | None  # None: no wide line, or no neighbour within the search
    space: int | None  # dbu
    limit: int | None  # dbu
    place: db.Point | None  # dbu
    reason: str = ""

    @property
    def margin(self):
        return self.space - self.limit


# LAYER MAP

def read_layer_map(path):
    """{name: (layer, datatype)} of every entry of a KLayout layer-properties (.lyp) file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no layer map")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as err:
        raise RulesError(f"{path}: not a readable layer map: {err}") from None
    if root.tag != "layer-properties":
        raise RulesError(f"{path}: not a layer-properties file (root element {root.tag!r})")
    layers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = SOURCE.fullmatch(source)
        if not name or not match:
            raise RulesError(f"{path}: entry {name!r} with source {source!r} is not a name and LAYER/DATATYPE")
        if name in layers:
            raise RulesError(f"{path}: {name} is named twice")
        layers[name] = (int(match[1]), int(match[2]))
    missing = [name for name in NEEDED_LAYERS if name not in layers]
    if missing:
        raise RulesError(f"{path}: the layer map does not name {', '.join(missing)}, which the measure needs")
    return layers


def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set and no --layers file was given")
    return pathlib.Path(root) / KIT_LAYER_FILE


# CELLS

def read_cell_list(path):
    """The cell names of [library] cells in a signoff configuration."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no cell list")
    try:
        config = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise RulesError(f"{path}: not readable TOML: {err}") from None
    library = config.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) and c for c in cells):
        raise RulesError(f"{path}: [library] cells is not a list of cell names")
    if len(set(cells)) != len(cells):
        raise RulesError(f"{path}: a cell is listed twice")
    return cells


def cell_names(list_path, gds_dir):
    """The listed cells, then every other CELL.gds of the folder."""
    listed = read_cell_list(list_path)
    others = sorted(p.stem for p in pathlib.Path(gds_dir).glob("*.gds") if p.stem not in listed)
    return listed + others


def read_cell(path, name, layer_map):
    """(dbu, {layer name: merged region}) of one cell, flattened."""
    layout, cell = read_one_top_cell(path, name, RulesError, " (run make views)")
    named = set(layer_map.values())
    unread = sorted(
        (info.layer, info.datatype)
        for info, index in ((layout.get_info(i), i) for i in layout.layer_indexes())
        if (info.layer, info.datatype) not in named and not cell.begin_shapes_rec(index).at_end()
    )
    if unread:
        listed = ", ".join(f"{layer}/{datatype}" for layer, datatype in unread)
        raise RulesError(f"{path}: shapes on {listed}, which the layer map does not name")
    regions = {}
    for name in NEEDED_LAYERS:
        index = layout.find_layer(*layer_map[name])
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return layout.dbu, regions


# LU.B

def nplus_and_ties(regions):
    """N+ active outside the n-well, and the p+ substrate ties that hold a contact."""
    wells = regions[NWELL] + regions[PWELL_BLOCK]
    nplus = regions[ACTIV] - regions[PSD] - regions[NSD_BLOCK] - wells
    pplus = (regions[ACTIV] & regions[PSD]) - wells
    return nplus.merged(), pplus.merged().overlapping(regions[CONT])


def disk(radius):
    # Vertices are cut toward the centre, so the polygon lies inside the circle. Its sides keep
    # within 0.25 dbu of the circle before the cut, so it falls short of the circle by under 1.7 dbu.
    # A multiple of 8 sides puts a vertex exactly on each axis, where Manhattan cells measure.
    sides = 8 * math.ceil(math.pi / math.acos(1 - 0.25 / radius) / 8)
    angles = (2 * math.pi * k / sides for k in range(sides))
    return db.Polygon([db.Point(int(radius * math.cos(a)), int(radius * math.sin(a))) for a in angles])


def beyond(nplus, ties, radius):
    """The N+ area that the ties grown by a disk of `radius` do not cover."""
    if radius == 0:
        return nplus.dup()
    # The grown ties are the ties and a disk swept along each of their edges. KLayout's
    # Region.minkowski_sum gives the same region but takes a hundred times longer on a ring.
    circle = disk(radius)
    swept = db.Region([circle.minkowski_sum(edge, False) for edge in ties.edges().each()])
    return nplus - (ties + swept)


def corners_and_midpoints(region):
    for polygon in region.each():
        for edge in polygon.each_edge():
            start, end = edge.p1, edge.p2
            yield db.DPoint(start.x, start.y)
            yield db.DPoint((start.x + end.x) / 2, (start.y + end.y) / 2)


def distance_to(point, edges):
    """Exact distance in dbu from a point outside the ties to their nearest edge."""
    return min(edge.euclidian_distance(point) for edge in edges)


def latchup(regions):
    """The greatest distance, over the N+ area, to the nearest contacted tie, to the next dbu up.

    The figure is the least whole radius r for which the ties grown by a disk of radius r cover
    every N+ point. It is never below the exact distance and at most 3 dbu above it: 1 dbu for the
    whole-number search, 1.7 dbu for the polygon that stands in for the disk.
    """
    nplus, ties = nplus_and_ties(regions)
    if nplus.is_empty():
        return Latchup(None, None, "no N+ active outside NWell")
    if ties.is_empty():
        first = min(corners_and_midpoints(nplus), key=lambda p: (p.x, p.y))
        return Latchup(None, first, "no contacted substrate tie")

    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    if not beyond(nplus, ties, high).is_empty():
        raise RulesError(f"LU.b: the ties grown by {high} dbu, the whole cell, leave N+ uncovered")
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # What the ties grown by one dbu less leave of the N+ area holds the farthest place. Of its
    # corners and edge midpoints the one farthest from the ties is reported, so that a farthest
    # edge is named by a point on it rather than by a corner of the sliver.
    rest = beyond(nplus, ties, low)
    edges = [edge.to_dtype(1.0) for edge in ties.edges().each()]
    place = max(corners_and_midpoints(rest), key=lambda p: (distance_to(p, edges), -p.x, -p.y))
    return Latchup(high, place)


# WIDE-METAL SPACE

def to_dbu(value_um, dbu):
    return round(value_um / dbu)


def wide_space(regions, dbu):
    """The wide-metal space that comes closest to its limit over every rule of WIDE_RULES.

    A line is wide where the metal opened by half the rule's width is left (strictly wider than
    the width). Spaces are measured from every metal edge to a facing wide edge by projection, so
    a pair counts only where the two edges run side by side for longer than the rule's run; corners
    that only meet diagonally are not measured.
    """
    found, wide_layers = [], []
    for rule in WIDE_RULES:
        metal = regions[rule.layer]
        half = to_dbu(rule.width_um / 2, dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_layers.append(rule.layer)
        limit = to_dbu(rule.space_um, dbu)
        # Spaces are searched out to twice the limit; a farther neighbour is not measured.
        pairs = metal.separation_check(
            wide, 2 * limit, False, db.Region.Projection, None, to_dbu(rule.run_um, dbu) + 1, None
        )
        nearest = [(pair.distance(), pair.bbox().center()) for pair in pairs.each()]
        if nearest:
            space, place = min(nearest, key=lambda item: (item[0], item[1].x, item[1].y))
            found.append(WideSpace(rule, space, limit, place))
    if found:
        return min(found, key=lambda figure: (figure.margin, WIDE_RULES.index(figure.rule)))
    if wide_layers:
        names = ", ".join(dict.fromkeys(layer.split(".")[0] for layer in wide_layers))
        return WideSpace(None, None, None, None, f"wide line on {names}, no neighbour within twice the limit")
    return WideSpace(None, None, None, None, "no wide line")


# REPORT

def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def latchup_line(name, figure, dbu):
    if figure.distance is None:
        if figure.place is None:
            return f"{name} LU.b {figure.reason}", False
        return f"{name} LU.b FAIL: {figure.reason} (N+ at {at(figure.place, dbu)})", True
    fails = figure.distance > to_dbu(LU_B_UM, dbu)
    verdict = "FAIL" if fails else "PASS"
    return f"{name} LU.b {um(figure.distance, dbu)} um at {at(figure.place, dbu)} (limit {LU_B_UM:g} um) {verdict}", fails


def wide_line(name, figure, dbu):
    if figure.rule is None:
        return f"{name} wide-metal {figure.reason}", False
    fails = figure.margin < 0
    verdict = "FAIL" if fails else "PASS"
    rule = figure.rule
    return (
        f"{name} wide-metal {um(figure.space, dbu)} um on {rule.layer.split('.')[0]} at {at(figure.place, dbu)} "
        f"({rule.name}, limit {rule.space_um:g} um) {verdict}"
    ), fails


def measure(gds_dir, name, layer_map):
    """(lines, fails, latchup figure, wide figure, dbu) of one cell; an unreadable cell fails."""
    try:
        dbu, regions = read_cell(pathlib.Path(gds_dir) / f"{name}.gds", name, layer_map)
    except RulesError as err:
        return [f"{name} FAIL: {err}"], True, None, None, None
    figure_lu, figure_wide = latchup(regions), wide_space(regions, dbu)
    line_lu, fails_lu = latchup_line(name, figure_lu, dbu)
    line_wide, fails_wide = wide_line(name, figure_wide, dbu)
    return [line_lu, line_wide], fails_lu or fails_wide, figure_lu, figure_wide, dbu


def run(list_path, gds_dir, layer_path, out=None):
    """Measure every cell; print its lines and a summary. Returns the number of cells that fail."""
    out = out or sys.stdout
    layer_map = read_layer_map(layer_path)
    names = cell_names(list_path, gds_dir)
    failed = 0
    worst_lu = worst_wide = None
    for name in names:
        lines, fails, figure_lu, figure_wide, dbu = measure(gds_dir, name, layer_map)
        for line in lines:
            print(line, file=out)
        failed += fails
        if figure_lu and figure_lu.distance is not None:
            if worst_lu is None or figure_lu.distance * dbu > worst_lu[0]:
                worst_lu = (figure_lu.distance * dbu, name)
        if figure_wide and figure_wide.rule is not None:
            if worst_wide is None or figure_wide.margin * dbu < worst_wide[0]:
                worst_wide = (figure_wide.margin * dbu, name, figure_wide, dbu)

    summary = [f"rules: {len(names)} cells, {failed} fail"]
    if worst_lu:
        summary.append(f"worst LU.b {worst_lu[0]:.3f} um in {worst_lu[1]}")
    else:
        summary.append("no LU.b distance in any cell")
    if worst_wide:
        _, name, figure, dbu = worst_wide
        summary.append(
            f"closest wide-metal space {um(figure.space, dbu)} um on {figure.rule.layer.split('.')[0]} "
            f"({figure.rule.name}, limit {figure.rule.space_um:g} um) in {name}"
        )
    else:
        summary.append("no wide-metal space in any cell")
    print("; ".join(summary), file=out)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m merloom.rules", description="LU.b distance and wide-metal space of every drawn cell"
    )
    parser.add_argument("--list", required=True, help="signoff configuration whose [library] cells are measured")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--layers", help=f"KLayout .lyp layer map (default: $PDK_ROOT/{KIT_LAYER_FILE})")
    args = parser.parse_args(argv)
    try:
        failed = run(args.list, args.gds, args.layers or kit_layer_file())
    except RulesError as err:
        print(f"rules: error: {err}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
