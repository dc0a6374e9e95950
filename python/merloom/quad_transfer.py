import argparse
import math
import pathlib
import re
import sys

# signoff runs the post scripts as plain files, where the package is not on the path
try:
    from merloom.bench_output import log_path
except ImportError:
    from bench_output import log_path

# Standard library only: signoff runs this with the machine's python3.

# POINTS OF THE DECK
COLUMNS = ("code", "level", "v", "i0", "iga", "igb", "ia", "ib", "it",
           "vsup", "vs4", "vs5", "vg4a", "vg4b", "vd5a", "vd5b")
SPAN = (0.18, 0.25, 0.34, 0.42, 0.50, 0.58, 0.66, 0.75, 0.82)
ROW_V = (0.25, 0.50, 0.75)  # the points of the locked row quad_transfer
LEVELS = (0.9, 1.0, 1.1)
TRANSFER_CODES = (0, 8, 15)
NOMINAL_CODE = 8
GM_LEVELS = (0.99, 1.01)
CODES = range(16)
TAIL_GAIN = 2.5  # tail current over I0
MATCH = 1e-6  # how closely a measured v or level must equal the one the deck names

# ngspice's last resort for an operating point ends a fixed-length transient and keeps its state, with no
# DC iteration after it. In the quad bench such a point came out with I0 and the tail 0.24 % low.
TRANSIENT_OP = "Transient op started"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpf])?$", re.I)


class QuadBenchError(Exception):
    pass


def law(lam, v):
    """Eqn. 8 of "Interpolating ring VCO with V-to-f linearity compensation"."""
    return lam * v / (1 + (lam - 1) * v)


def point_key(code, level, v):
    return (int(round(code)), round(level, 3), round(v, 3))


def expected_points():
    points = [point_key(c, s, v) for c in TRANSFER_CODES for s in LEVELS for v in SPAN]
    points += [point_key(c, 1.0, 0.5) for c in CODES if c not in TRANSFER_CODES]
    points += [point_key(NOMINAL_CODE, s, 0.5) for s in GM_LEVELS]
    return points


# NETLIST
def spice_number(text):
    match = VALUE.match(text.strip())
    if not match:
        raise QuadBenchError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def pmos_devices(netlist_text, cell="quad"):
    """[(name, drain, gate, source, w times m, l)] of every sg13_lv_pmos of the cell."""
    inside = found = False
    devices = []
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if words[5] != "sg13_lv_pmos":
            if words[1] in ("D5A", "D5B"):
                raise QuadBenchError(f"{words[0]} on {words[1]} is {words[5]}, not sg13_lv_pmos")
            continue
        params = {}
        for word in words[6:]:
            name, sep, value = word.partition("=")
            if not sep:
                raise QuadBenchError(f"unreadable parameter {word!r} in line: {line}")
            params[name.lower()] = value
        for name in ("w", "l"):
            if name not in params:
                raise QuadBenchError(f"{words[0]} has no {name}")
        m = spice_number(params.get("m", "1"))
        devices.append((words[0], words[1], words[2], words[3], spice_number(params["w"]) * m, spice_number(params["l"])))
    if not found:
        raise QuadBenchError(f"no .subckt {cell} in the schematic netlist")
    return devices


def side_paths(devices, drain):
    """[(gate, W/L)] of every path from S5 to `drain`: a device, or devices in series along nets
    that nothing else touches, all on one gate."""
    by_source = {}
    for d in devices:
        by_source.setdefault(d[3], []).append(d)
    paths = []
    for first in by_source.get("S5", []):
        gate, resistance, node, chain = first[2], first[5] / first[4], first[1], [first]
        while node != drain:
            following = by_source.get(node, [])
            if len(following) != 1 or following[0][2] != gate:
                break
            chain.append(following[0])
            resistance += following[0][5] / following[0][4]
            node = following[0][1]
        if node == drain:
            paths.append((gate, 1 / resistance, chain))
        elif node not in ("D5A", "D5B"):
            raise QuadBenchError(f"{first[0]} starts a series chain from S5 that never reaches D5A or D5B")
    return paths


def drawn_lambda(netlist_text, cell="quad"):
    """{code: lambda} from the drawn devices: Q5A's paths on G4A and on the LAM groups that are on,
    over Q5B's, each path weighed by its W/L (series devices add as resistors)."""
    devices = pmos_devices(netlist_text, cell)
    sides = {drain: side_paths(devices, drain) for drain in ("D5A", "D5B")}
    if not sides["D5A"] or not sides["D5B"]:
        raise QuadBenchError(f"the quad has {len(sides['D5A'])} paths to D5A and {len(sides['D5B'])} to D5B")
    lengths = {d[5] for paths in sides.values() for _, _, chain in paths for d in chain}
    if len(lengths) != 1:
        raise QuadBenchError(f"Q5's devices differ in l ({', '.join(f'{l:g}' for l in sorted(lengths))}), so W/L is no ratio")
    fixed = sum(g for gate, g, _ in sides["D5A"] if gate == "G4A")
    groups = {}
    for gate, g, _ in sides["D5A"]:
        if gate == "G4A":
            continue
        match = re.fullmatch(r"SG([0-3])", gate)
        if not match:
            raise QuadBenchError(f"a Q5A device has its gate on {gate}, neither G4A nor a LAM group")
        groups[int(match.group(1))] = groups.get(int(match.group(1)), 0.0) + g
    missing = [f"SG{bit}" for bit in range(4) if bit not in groups]
    if missing:
        raise QuadBenchError(f"no LAM group on {', '.join(missing)}")
    b_side = [g for gate, g, _ in sides["D5B"] if gate == "G4B"]
    if len(b_side) != len(sides["D5B"]):
        raise QuadBenchError("a Q5B device has its gate off G4B")
    b = sum(b_side)
    return {code: (fixed + sum(groups[bit] for bit in range(4) if code >> bit & 1)) / b for code in CODES}


# DECK OUTPUT
def read_points(log_text):
    """{(code, level, v): {column: value}} from the deck's table; every expected point exactly once."""
    if TRANSIENT_OP in log_text:
        raise QuadBenchError("an operating point came from ngspice's transient fallback, which is no DC solution")
    lines = log_text.splitlines()
    header = [i for i, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(header) != 1:
        raise QuadBenchError(f"the log holds {len(header)} point tables, not 1")
    names = lines[header[0]].split()[1:]
    if tuple(names) != COLUMNS:
        raise QuadBenchError(f"the table's columns are {' '.join(names)}, not {' '.join(COLUMNS)}")
    points = {}
    index = 0
    for line in lines[header[0] + 1:]:
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if not re.fullmatch(r"\d+", words[0]):
            break
        if int(words[0]) != index:
            raise QuadBenchError(f"table row {words[0]} where row {index} was due")
        if len(words) != len(COLUMNS) + 1:
            raise QuadBenchError(f"table row {index} has {len(words) - 1} values, not {len(COLUMNS)}")
        values = {}
        for name, word in zip(COLUMNS, words[1:]):
            if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
                raise QuadBenchError(f"table row {index}: {name} reads {word!r}")
            values[name] = float(word)
        key = point_key(values["code"], values["level"], values["v"])
        if key in points:
            raise QuadBenchError(f"point code {key[0]} level {key[1]} v {key[2]} printed twice")
        points[key] = values
        index += 1
    missing = [key for key in expected_points() if key not in points]
    if missing:
        shown = ", ".join(f"code {c} level {s} v {v}" for c, s, v in missing[:4])
        raise QuadBenchError(f"the table has no point {shown}{' and more' if len(missing) > 4 else ''}")
    extra = [key for key in points if key not in set(expected_points())]
    if extra:
        raise QuadBenchError(f"the table has an unexpected point code {extra[0][0]} level {extra[0][1]} v {extra[0][2]}")
    for key, p in points.items():
        check_point(key, p)
    return points


def check_point(key, p):
    """The sources must carry what the point names, so that a failed alter cannot pass as a result."""
    where = f"code {key[0]} level {key[1]} v {key[2]}"
    if not p["i0"] > 0 or not p["it"] > 0:
        raise QuadBenchError(f"{where}: I0 {p['i0']:g} A or tail {p['it']:g} A is not positive")
    sinks = p["iga"] + p["igb"]
    for name, measured, named in (("v", p["iga"] / sinks, p["v"]),
                                  ("level", sinks / (2 * p["i0"]), p["level"]),
                                  ("tail level", p["it"] / (TAIL_GAIN * p["i0"]), p["level"])):
        if abs(measured - named) > MATCH:
            raise QuadBenchError(f"{where}: the sources give {name} {measured:.6g}, not {named:g}")


def x_of(p):
    return p["ia"] / p["it"]


def measured_v(p):
    return p["iga"] / (p["iga"] + p["igb"])


def least(points, quantity):
    """(value, key) of the least quantity(p) over the points; the first key wins a tie."""
    return min(((quantity(p), key) for key, p in points.items()), key=lambda pair: pair[0])


def greatest(points, quantity):
    return max(((quantity(p), key) for key, p in points.items()), key=lambda pair: pair[0])


def figures(points, lambdas):
    """{name: (value, where)}; where is a point key or None."""
    result = {}
    lam = lambdas[NOMINAL_CODE]
    nominal = {key: p for key, p in points.items() if key[0] == NOMINAL_CODE and key[1] in LEVELS}

    def error(p):
        return 100 * abs(x_of(p) - law(lam, measured_v(p)))

    result["x_err_pts"] = greatest({k: p for k, p in nominal.items() if k[2] in ROW_V}, error)
    result["x_err_span_pts"] = greatest(nominal, error)
    for code in CODES:
        key = point_key(code, 1.0, 0.5)
        x = x_of(points[key])
        if not 0 < x < 1:
            raise QuadBenchError(f"code {code}: x = {x:g} at v = 0.5 lies outside 0 to 1")
        result[f"lambda_code{code}"] = (x / (1 - x), key)
    for code in TRANSFER_CODES:
        for level in LEVELS:
            if level != 1.0:
                key = point_key(code, level, 0.5)
                x = x_of(points[key])
                if not 0 < x < 1:
                    raise QuadBenchError(f"code {code}, level {level:g}: x = {x:g} at v = 0.5 lies outside 0 to 1")
                result[f"lambda_code{code}_level{round(100 * level):03d}"] = (x / (1 - x), key)
    result["g4_min_v"] = least(points, lambda p: min(p["vg4a"], p["vg4b"]))
    result["q5_vsd_min_v"] = least(points, lambda p: min(p["vs5"] - p["vd5a"], p["vs5"] - p["vd5b"]))
    result["lift_min_v"] = least(points, lambda p: p["vsup"] - p["vs4"])
    result["lift_max_v"] = greatest(points, lambda p: p["vsup"] - p["vs4"])
    result["tail_v_min_v"] = least(points, lambda p: p["vsup"] - p["vs5"])
    result["tail_v_max_v"] = greatest(points, lambda p: p["vsup"] - p["vs5"])
    result["diode_gm_id"] = (diode_gm_id(points), None)
    result["i0_ua"] = (1e6 * points[point_key(NOMINAL_CODE, 1.0, 0.5)]["i0"], None)
    return result


def diode_gm_id(points):
    """gm/Id of the diodes at v = 0.5, from their VSG at 0.99 and 1.01 of the nominal level."""
    low, high = (points[point_key(NOMINAL_CODE, s, 0.5)] for s in GM_LEVELS)
    values = []
    for current, gate in (("iga", "vg4a"), ("igb", "vg4b")):
        dv = (high["vs4"] - high[gate]) - (low["vs4"] - low[gate])
        if not dv > 0:
            raise QuadBenchError(f"the diode on {gate[1:].upper()} gains no VSG with current ({dv:g} V)")
        values.append(math.log(high[current] / low[current]) / dv)
    return sum(values) / len(values)


def where_text(key):
    return "" if key is None else f"code {key[0]}, level {key[1]:g}, v {key[2]:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the quad bench (benches/quad.sp)")
    parser.add_argument("--schematic", required=True, help="the quad's schematic netlist (build/spice/quad.spice)")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        log = log_path(args.log, QuadBenchError)
        schematic = pathlib.Path(args.schematic)
        if not schematic.is_file():
            raise QuadBenchError(f"no file {schematic}")
        lambdas = drawn_lambda(schematic.read_text())
        result = figures(read_points(log.read_text()), lambdas)
    except QuadBenchError as err:
        print(f"quad bench: error: {err}", file=sys.stderr)
        return 1
    for name, (value, where) in result.items():
        print(f"{name} = {value:.7g}")
        if re.fullmatch(r"lambda_code\d+", name):
            code = int(name[len("lambda_code"):])
            print(f"* {name} drawn {lambdas[code]:.6f}, measured over drawn {value / lambdas[code]:.5f}")
        elif where is not None:
            print(f"* {name} at {where_text(where)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
