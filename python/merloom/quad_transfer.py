"""The quad bench's arithmetic: the drawn quad against the translinear law, and its headroom.

Run by signoff as the post script of bench quad (signoff/primitives.toml) after each run of
benches/quad.sp. It reads the deck's lines "pt_<point>_<quantity> = value" from run.log in
$SIGNOFF_DIR, takes lambda from the quad's unit counts in its schematic netlist, and prints:

    x_err_pts    = 100 * max |x - law(v)| over every point (row quad_transfer)
    q5_vsd_min_v = the least source-drain voltage of Q5A or Q5B over every point (DR-11)
    tail_v_min_v = the least voltage across Q5's tail, VDD - V(S5), over every point (DR-11)

The law is eqn. 8 of "Interpolating ring VCO with V-to-f linearity compensation":
x = lambda v / (1 + (lambda - 1) v). x is Q5A's drain current over the tail current, so current
that the tail loses elsewhere counts as error.

Standard library only: signoff runs it with the machine's python3. Anything missing or garbled is
an error with a message and exit status 1, never a figure.
"""

import argparse
import os
import pathlib
import re
import sys

# Points of the deck: name -> v. Three v values at three current levels (l, n, h).
POINTS = {f"p{tag}{level}": v for tag, v in (("25", 0.25), ("50", 0.50), ("75", 0.75)) for level in "lnh"}
QUANTITIES = ("ia", "ib", "it", "vs5", "vd5a", "vd5b", "vdd")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^pt_(p\d\d[lnh])_(\w+?) = ({NUMBER})\s*$")


class QuadBenchError(Exception):
    pass


def law(lam, v):
    """Eqn. 8: the output fraction x for input fraction v and lambda = a / b."""
    return lam * v / (1 + (lam - 1) * v)


def unit_counts(netlist_text, cell="quad"):
    """(a, b): the units of Q5A and Q5B in the quad's subcircuit, by their terminals.

    A Q5A unit has its drain on D5A and its gate on G4A; a Q5B unit drain D5B, gate G4B. Each
    line's m multiplies it. The sg13_lv_pmos terminal order is D G S B.
    """
    inside = False
    a = b = 0
    found = False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        drain, gate = words[1], words[2]
        m = 1
        for word in words[6:]:
            if word.lower().startswith("m="):
                try:
                    m = int(word[2:])
                except ValueError:
                    raise QuadBenchError(f"unreadable multiplier in line: {line}") from None
        if (drain, gate) == ("D5A", "G4A"):
            a += m
        elif (drain, gate) == ("D5B", "G4B"):
            b += m
    if not found:
        raise QuadBenchError(f"no .subckt {cell} in the schematic netlist")
    if a == 0 or b == 0:
        raise QuadBenchError(f"the quad's netlist has {a} Q5A and {b} Q5B units; both must be at least 1")
    return a, b


def read_points(log_text):
    """{point: {quantity: value}} from the deck's output; every point and quantity must be there once."""
    points = {}
    for raw in log_text.splitlines():
        line = raw.strip()
        if not line.startswith("pt_"):
            continue
        match = LINE.match(line)
        if not match:
            raise QuadBenchError(f"unparsed bench line: {line!r}")
        point, quantity, value = match.group(1), match.group(2), float(match.group(3))
        if point not in POINTS or quantity not in QUANTITIES:
            raise QuadBenchError(f"unknown point or quantity in line: {line!r}")
        if quantity in points.setdefault(point, {}):
            raise QuadBenchError(f"{point} {quantity} printed twice")
        points[point][quantity] = value
    missing = [f"{p} {q}" for p in POINTS for q in QUANTITIES if q not in points.get(p, {})]
    if missing:
        raise QuadBenchError(f"the bench printed no value for {', '.join(missing[:6])}"
                             f"{' and more' if len(missing) > 6 else ''}")
    return points


def figures(points, lam):
    """The three figures, and the worst point of each, from the measured points."""
    x_err = None
    vsd = None
    tail = None
    for name, v in POINTS.items():
        p = points[name]
        if not p["it"] > 0:
            raise QuadBenchError(f"{name}: tail current {p['it']:g} A is not positive")
        x = p["ia"] / p["it"]
        err = 100 * abs(x - law(lam, v))
        q5 = min(p["vs5"] - p["vd5a"], p["vs5"] - p["vd5b"])
        t = p["vdd"] - p["vs5"]
        if x_err is None or err > x_err[0]:
            x_err = (err, name)
        if vsd is None or q5 < vsd[0]:
            vsd = (q5, name)
        if tail is None or t < tail[0]:
            tail = (t, name)
    return {"x_err_pts": x_err, "q5_vsd_min_v": vsd, "tail_v_min_v": tail}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", required=True, help="the quad's schematic netlist (build/spice/quad.spice)")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        if args.log:
            log = pathlib.Path(args.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise QuadBenchError("no --log and no $SIGNOFF_DIR: nothing to read")
        schematic = pathlib.Path(args.schematic)
        for path in (log, schematic):
            if not path.is_file():
                raise QuadBenchError(f"no file {path}")
        a, b = unit_counts(schematic.read_text())
        lam = a / b
        result = figures(read_points(log.read_text()), lam)
    except QuadBenchError as err:
        print(f"quad_transfer: error: {err}", file=sys.stderr)
        return 1
    print(f"lambda_units = {lam:.6f}")
    for name, (value, where) in result.items():
        print(f"{name} = {value:.6g}")
        print(f"* {name} worst at {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
