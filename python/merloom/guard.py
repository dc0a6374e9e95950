import argparse
import pathlib
import sys

import klayout.db as db

from merloom.gds_file import read_one_top_cell

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}
KINDS = ("ptap", "ntap")

# Cnt.a (contact size) 0.16 um + Cnt.b (contact space) 0.18 um = 0.34 um, the densest pitch.
# A step of 2 x 0.34 = 0.68 um or more between contact centres leaves room for one more contact
# at Cnt.b; the kit's contactArray spreads a row so that no such room is left. So a side filled as
# the kit fills it passes, and a side with one contact left out of a minimum-pitch row fails.
MAX_CONT_STEP_UM = 0.68

SIDES = ("left", "bottom", "right", "top")


class GuardError(ValueError):
    """An input that the check cannot run on: a list line, a file, a kind."""


def read_list(text):
    """Parse `CELL KIND [KIND ...]` lines into [(cell, [kinds])]. Any other line is an error."""
    entries, seen = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        fields = body.split()
        if len(fields) < 2:
            raise GuardError(f"line {number}: expected 'CELL KIND [KIND ...]', got {line!r}")
        cell, kinds = fields[0], fields[1:]
        for kind in kinds:
            if kind not in KINDS:
                raise GuardError(f"line {number}: unknown kind {kind!r} (known: {', '.join(KINDS)})")
        if len(set(kinds)) != len(kinds):
            raise GuardError(f"line {number}: a kind is named twice in {line!r}")
        if cell in seen:
            raise GuardError(f"line {number}: cell {cell!r} is listed twice")
        seen.add(cell)
        entries.append((cell, kinds))
    # An empty list would report zero rings and no failure: that is no check at all.
    if not entries:
        raise GuardError("the list names no cell")
    return entries


def load_cell(path, name):
    """Read a GDS and return (layout, its one top cell), which must be named `name`."""
    return read_one_top_cell(path, name, GuardError)


def flat_region(layout, cell, layer_name):
    """All shapes of one layer in the cell and below, flattened and merged."""
    number, datatype = LAYERS[layer_name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# A ring is one polygon of the merged tap Activ with exactly one hole. It passes with Metal1 over all
# of it and Cont along each side in steps below MAX_CONT_STEP_UM. A cell passes a kind when every
# gate of that kind lies in the hole of a passing ring; several rings may share the gates.
def tap_activ(layers, kind):
    if kind == "ptap":
        return (layers["Activ"] & layers["pSD"]) - layers["NWell"]
    if kind == "ntap":
        return (layers["Activ"] & layers["NWell"]) - layers["pSD"]
    raise GuardError(f"unknown kind {kind!r}")


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def um(value, dbu):
    return value * dbu


def side_reasons(ring, hole_box, conts, dbu):
    """Reasons the four sides of a ring lack contacts; empty when every side has them."""
    outer = ring.bbox()
    boxes = {
        "left": db.Box(outer.left, outer.bottom, hole_box.left, outer.top),
        "right": db.Box(hole_box.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole_box.bottom),
        "top": db.Box(outer.left, hole_box.top, outer.right, outer.top),
    }
    # The stretch a side must cover is the hole's edge along it: its corners belong to both sides.
    spans = {
        "left": (hole_box.bottom, hole_box.top),
        "right": (hole_box.bottom, hole_box.top),
        "bottom": (hole_box.left, hole_box.right),
        "top": (hole_box.left, hole_box.right),
    }
    on_ring = conts.inside(db.Region(ring))
    centres = [p.bbox().center() for p in on_ring.each()]
    reasons = []
    for side in SIDES:
        box = boxes[side]
        along_y = side in ("left", "right")
        stops = sorted((c.y if along_y else c.x) for c in centres if box.contains(c))
        if not stops:
            reasons.append(f"no Cont along the {side} side")
            continue
        lo, hi = spans[side]
        steps = [b - a for a, b in zip(stops, stops[1:])]
        steps += [max(0, stops[0] - lo), max(0, hi - stops[-1])]
        worst = um(max(steps), dbu)
        if worst >= MAX_CONT_STEP_UM - 1e-9:
            reasons.append(
                f"Cont step of {worst:.3f} um along the {side} side (bound: below {MAX_CONT_STEP_UM} um)"
            )
    return reasons


def ring_reasons(ring, layers, dbu):
    """Reasons one ring that holds every gate fails: contacts and Metal1. Empty: it passes."""
    reasons = side_reasons(ring, hole_of(ring).bbox(), layers["Cont"], dbu)
    bare = db.Region(ring) - layers["Metal1"]
    if not bare.is_empty():
        reasons.append(f"Metal1 missing over {um(um(bare.area(), dbu), dbu):.4f} um2 of the ring")
    return reasons


def guarded_gates(layers, kind):
    """The gates a ring of `kind` must hold: an n+ ring guards the PMOS of its well, a p+ ring every
    device (a PMOS through the well it surrounds)."""
    gates = layers["GatPoly"] & layers["Activ"]
    return gates & layers["NWell"] if kind == "ntap" else gates


def check_kind(layers, kind, dbu):
    """Reasons the gates of `kind` are not all held by passing rings; empty when they are."""
    taps = tap_activ(layers, kind)
    if taps.is_empty():
        return ["no ring of that kind"]
    polygons = list(taps.merged().each())
    rings = [p for p in polygons if p.holes() == 1]
    if not rings:
        most = max(p.holes() for p in polygons)
        if most == 0:
            return ["ring open (no hole)"]
        return [f"no tap polygon with exactly one hole (one has {most}: a strip splits the ring)"]
    gates = guarded_gates(layers, kind)
    if gates.is_empty():
        # A ring around nothing proves nothing about the cell's devices.
        return ["no gate in the cell" if kind == "ptap" else "no PMOS gate in the cell"]

    # Innermost first: with nested rings one that passes is enough, and the innermost one's
    # reasons are reported when none does.
    rings.sort(key=lambda r: hole_of(r).area())
    held, first = db.Region(), None
    for ring in rings:
        inside = gates.inside(hole_of(ring))
        if inside.is_empty():
            continue
        reasons = ring_reasons(ring, layers, dbu)
        if reasons:
            first = first or reasons
            continue
        held += inside
    left = gates - held
    if left.is_empty():
        return []
    if first:
        return first
    gate = min((p.bbox().center() for p in left.each()), key=lambda c: (c.x, c.y))
    return [f"gate at ({um(gate.x, dbu):.3f}, {um(gate.y, dbu):.3f}) um outside the ring"]


def check_cell(gds_dir, cell_name, kinds):
    """[(kind, reasons)] for one cell; a file that cannot be read fails every kind with its reason."""
    try:
        layout, cell = load_cell(pathlib.Path(gds_dir) / f"{cell_name}.gds", cell_name)
    except GuardError as err:
        return [(kind, [str(err)]) for kind in kinds]
    layers = {name: flat_region(layout, cell, name) for name in LAYERS}
    return [(kind, check_kind(layers, kind, layout.dbu)) for kind in kinds]


def run(list_path, gds_dir, out=None):
    """Check every listed cell and kind; print one line each and a summary. Returns the fail count."""
    out = out or sys.stdout
    list_path = pathlib.Path(list_path)
    if not list_path.is_file():
        raise GuardError(f"no list at {list_path}")
    entries = read_list(list_path.read_text())
    total = failed = 0
    for cell_name, kinds in entries:
        for kind, reasons in check_cell(gds_dir, cell_name, kinds):
            total += 1
            if reasons:
                failed += 1
                print(f"{cell_name} {kind} FAIL: {'; '.join(reasons)}", file=out)
            else:
                print(f"{cell_name} {kind} PASS", file=out)
    print(f"guard: {total} rings, {failed} fail", file=out)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m merloom.guard", description="closed tap rings around the gates of each listed cell")
    parser.add_argument("--list", required=True, help="guarded-cell list (signoff/guarded.txt)")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    args = parser.parse_args(argv)
    try:
        failed = run(args.list, args.gds)
    except GuardError as err:
        print(f"guard: error: {err}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
