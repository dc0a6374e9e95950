import argparse
import re
import sys

# signoff runs the post scripts as plain files, where the package is not on the path
try:
    from merloom.bench_output import log_path, print_figures
except ImportError:
    from bench_output import log_path, print_figures

CODES = (0, 8, 15)
NOMINAL = 8
POINTS = tuple(range(9))
QUANTITIES = ("vctl", "il", "ie", "idd", "lift", "gfoura", "gfourb", "tail")
AC_MODES = ("cm", "dm")
AC_POINTS = (0, 4, 8)
AC_QUANTITIES = ("pm", "fu", "t0_db")

# Eqn. 2 at the design point: t_int / t_min = (1 - lambda) / lambda = 1/2 at lambda = 2/3 (eqn. 11).
T_INT_OVER_T_MIN = 0.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PT = re.compile(rf"^pt_c(\d+)_p(\d+)_([a-z]+) = ({NUMBER})\s*$")
MG = re.compile(rf"^mg_c(\d+)_p(\d+)_([\w.]+) = ({NUMBER})\s*$")
AC = re.compile(rf"^ac_([a-z]+)_p(\d+)_(\w+?) = ({NUMBER})\s*$")


class CtlBenchError(Exception):
    pass


def lam(code):
    """lambda of a LAM code: (24 + code) / 48, as the translinear cell draws it."""
    return (24 + code) / 48


def frequency(x):
    """f / f(x = 0) by eqn. 2: 1 / (1 + x t_int / t_min)."""
    return 1 / (1 + T_INT_OVER_T_MIN * x)


def end_line_errors(xs):
    """(total, odd) end-line errors in % of centre at each of 9 equally spaced points."""
    if len(xs) != 9:
        raise CtlBenchError(f"{len(xs)} points, the end line needs 9")
    f = [frequency(x) for x in xs]
    centre = f[4]
    total = [100 * (f[i] - (f[0] + (f[8] - f[0]) * i / 8)) / centre for i in range(9)]
    odd = [(total[i] - total[8 - i]) / 2 for i in range(9)]
    return total, odd


def read_log(text):
    """The deck's three kinds of line: {(code, p): {q: v}}, {(code, p): {dev: margin}}, {(mode, p): {q: v}}."""
    points, margins, ac = {}, {}, {}
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("pt_"):
            m = PT.match(line)
            if not m:
                raise CtlBenchError(f"unparsed bench line: {line!r}")
            key, name, value = (int(m.group(1)), int(m.group(2))), m.group(3), float(m.group(4))
            if key[0] not in CODES or key[1] not in POINTS or name not in QUANTITIES:
                raise CtlBenchError(f"unknown code, point or quantity in line: {line!r}")
            table = points
        elif line.startswith("mg_"):
            m = MG.match(line)
            if not m:
                raise CtlBenchError(f"unparsed bench line: {line!r}")
            key, name, value = (int(m.group(1)), int(m.group(2))), m.group(3), float(m.group(4))
            if key[0] not in CODES or key[1] not in POINTS:
                raise CtlBenchError(f"unknown code or point in line: {line!r}")
            table = margins
        elif line.startswith("ac_"):
            m = AC.match(line)
            if not m:
                raise CtlBenchError(f"unparsed bench line: {line!r}")
            key, name, value = (m.group(1), int(m.group(2))), m.group(3), float(m.group(4))
            if key[0] not in AC_MODES or key[1] not in AC_POINTS or name not in AC_QUANTITIES:
                raise CtlBenchError(f"unknown mode, point or quantity in line: {line!r}")
            table = ac
        else:
            continue
        entry = table.setdefault(key, {})
        if name in entry:
            raise CtlBenchError(f"{line.split(' =')[0]} printed twice")
        entry[name] = value

    missing = [f"pt_c{c}_p{p}_{q}" for c in CODES for p in POINTS for q in QUANTITIES if q not in points.get((c, p), {})]
    missing += [f"ac_{m}_p{p}_{q}" for m in AC_MODES for p in AC_POINTS for q in AC_QUANTITIES if q not in ac.get((m, p), {})]
    devices = set(margins.get((NOMINAL, 0), {}))
    if not devices:
        missing.append(f"mg_c{NOMINAL}_p0")
    for c in CODES:
        for p in POINTS:
            if set(margins.get((c, p), {})) != devices:
                missing.append(f"the same margins at mg_c{c}_p{p} as at mg_c{NOMINAL}_p0")
    if missing:
        raise CtlBenchError(f"the bench printed no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return points, margins, ac


def figures(points, margins, ac):
    """{figure: (value, where)} from the parsed log."""
    out = {}
    for c in CODES:
        vctl = [points[(c, p)]["vctl"] for p in POINTS]
        step = (vctl[8] - vctl[0]) / 8
        if not step > 0 or any(abs(vctl[p] - vctl[0] - p * step) > 1e-6 for p in POINTS):
            raise CtlBenchError(f"code {c}: VCTL is not 9 equal rising steps: {vctl}")
        xs = []
        for p in POINTS:
            il, ie = points[(c, p)]["il"], points[(c, p)]["ie"]
            if not (il > 0 and ie > 0):
                raise CtlBenchError(f"code {c} point {p}: tail currents {il:g} A and {ie:g} A must both be positive")
            xs.append(il / (il + ie))
        total, odd = end_line_errors(xs)
        suffix = "" if c == NOMINAL else f"_lam{c}"
        worst_total = max(POINTS, key=lambda p: abs(total[p]))
        worst_odd = max(POINTS, key=lambda p: abs(odd[p]))
        out[f"odd_err_pct{suffix}"] = (abs(odd[worst_odd]), f"code {c}, VCTL {vctl[worst_odd]:.4f} V")
        out[f"lin_err_pct{suffix}"] = (abs(total[worst_total]), f"code {c}, VCTL {vctl[worst_total]:.4f} V")
        if c == NOMINAL:
            v = [x / (lam(c) + (1 - lam(c)) * x) for x in xs]
            out["v_span"] = (v[8] - v[0], f"code {c}, v from x by eqn. 8 inverted, {v[0]:.4f} to {v[8]:.4f}")

    least = min(((m, c, p, d) for (c, p), devs in margins.items() for d, m in devs.items()), key=lambda t: t[0])
    out["margin_min_v"] = (least[0], f"{least[3]}, code {least[1]}, point {least[2]}")
    lifts = sorted((points[k]["lift"], k) for k in points)
    out["lift_min_v"] = (lifts[0][0], f"code {lifts[0][1][0]}, point {lifts[0][1][1]}")
    out["lift_max_v"] = (lifts[-1][0], f"code {lifts[-1][1][0]}, point {lifts[-1][1][1]}")
    g4 = min(((min(points[k]["gfoura"], points[k]["gfourb"]), k) for k in points), key=lambda t: t[0])
    out["g4_min_v"] = (g4[0], f"code {g4[1][0]}, point {g4[1][1]}")
    tail = min(((points[k]["tail"], k) for k in points), key=lambda t: t[0])
    out["q5_tail_min_v"] = (tail[0], f"code {tail[1][0]}, point {tail[1][1]}")
    most = max(((points[k]["idd"], k) for k in points), key=lambda t: t[0])
    out["idd_ua"] = (most[0] * 1e6, f"code {most[1][0]}, point {most[1][1]}")
    worst_pm = min(((ac[k]["pm"], k) for k in ac), key=lambda t: t[0])
    out["pm_deg"] = (worst_pm[0], f"{worst_pm[1][0]}, point {worst_pm[1][1]}, unity gain at {ac[worst_pm[1]]['fu'] / 1e6:.3f} MHz")
    least_gain = min(((ac[k]["t0_db"], k) for k in ac), key=lambda t: t[0])
    out["loop_gain_min_db"] = (least_gain[0], f"{least_gain[1][0]}, point {least_gain[1][1]}, at 100 Hz")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of bench ctl from the deck's output")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        log = log_path(args.log, CtlBenchError)
        result = figures(*read_log(log.read_text()))
    except CtlBenchError as err:
        print(f"ctl_linearity: error: {err}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
