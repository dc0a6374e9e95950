import argparse
import re
import sys

# signoff runs the post scripts as plain files, where the package is not on the path
try:
    from merloom.bench_output import log_path, print_figures, window_frequency
except ImportError:
    from bench_output import log_path, print_figures, window_frequency

XS = (0.128, 0.25, 0.40, 0.55, 0.752)
NOMINAL = 8
FC_CODES = (0, 15)
FC_X = 0.40
RISES = 19
SETTLE = 10  # periods before the window
WINDOW = 8  # periods in the window
STEPS_PER_PERIOD = 200
SETTLED = 1e-4  # a period within 0.01 % of the window's

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PT = re.compile(rf"^pt(\d+)_(x|code|r\d+|idd|temin|tlmin) = ({NUMBER})\s*$")
MAXSTEP = re.compile(rf"^maxstep = ({NUMBER})\s*$")
QUANTITIES = ("x", "code", "idd", "temin", "tlmin") + tuple(f"r{k}" for k in range(1, RISES + 1))


class RingBenchError(Exception):
    pass


def read_log(text):
    """The deck's lines: (maxstep, [{quantity: value}] in point order)."""
    maxstep, points = None, {}
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("maxstep"):
            m = MAXSTEP.match(line)
            if not m:
                raise RingBenchError(f"unparsed bench line: {line!r}")
            maxstep = float(m.group(1))
        elif re.match(r"^pt\d", line):
            m = PT.match(line)
            if not m:
                raise RingBenchError(f"unparsed bench line: {line!r}")
            entry = points.setdefault(int(m.group(1)), {})
            if m.group(2) in entry:
                raise RingBenchError(f"pt{m.group(1)}_{m.group(2)} printed twice")
            if m.group(2) not in QUANTITIES:
                raise RingBenchError(f"unknown quantity in line: {line!r}")
            entry[m.group(2)] = float(m.group(3))
    if maxstep is None:
        raise RingBenchError("the bench printed no maxstep")
    count = len(XS) + len(FC_CODES)
    if sorted(points) != list(range(count)):
        raise RingBenchError(f"the bench printed points {sorted(points)}, not 0 to {count - 1}")
    for p, entry in points.items():
        missing = [q for q in QUANTITIES if q not in entry]
        if missing:
            raise RingBenchError(f"point {p}: no value for {', '.join(missing[:4])}")
    return maxstep, [points[p] for p in range(count)]


def frequency(rises, maxstep):
    """(f, settling periods) of one point, over WINDOW periods after SETTLE."""
    return window_frequency(rises, maxstep, SETTLE, WINDOW, RingBenchError, STEPS_PER_PERIOD, SETTLED)


def fit(xs, fs):
    """Least-squares line of 1 / (2 f) against x (eqn. 2): (t_min, t_int, worst residual in %, its index)."""
    if len(xs) != len(fs) or len(xs) < 3:
        raise RingBenchError(f"{len(xs)} points of x and {len(fs)} of f: the fit needs at least 3 of each")
    ys = [1 / (2 * f) for f in fs]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    t_int = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    t_min = my - t_int * mx
    residuals = [100 * abs(y - (t_min + t_int * x)) / y for x, y in zip(xs, ys)]
    worst = max(range(n), key=lambda i: residuals[i])
    return t_min, t_int, residuals[worst], worst


def figures(maxstep, points):
    """{figure: (value, where)}."""
    for i, x in enumerate(XS):
        if points[i]["x"] != x or points[i]["code"] != NOMINAL:
            raise RingBenchError(f"point {i} is x {points[i]['x']:g} at code {points[i]['code']:g}, not x {x} at code {NOMINAL}")
    for i, code in enumerate(FC_CODES, len(XS)):
        if points[i]["x"] != FC_X or points[i]["code"] != code:
            raise RingBenchError(f"point {i} is x {points[i]['x']:g} at code {points[i]['code']:g}, not x {FC_X} at code {code}")
    measured = [frequency([pt[f"r{k}"] for k in range(1, RISES + 1)], maxstep) for pt in points]
    fs = [f for f, _ in measured[: len(XS)]]
    t_min, t_int, worst, where = fit(list(XS), fs)
    if t_min <= 0 or t_int <= 0:
        raise RingBenchError(f"t_min {t_min:g} s and t_int {t_int:g} s must both be positive")
    out = {
        "t_min_ns": (t_min * 1e9, "least-squares line through the five points"),
        "t_int_ns": (t_int * 1e9, "least-squares line through the five points"),
        "lambda_opt": (t_min / (t_min + t_int), "t_min / (t_min + t_int), eqn. 11"),
        "fit_err_pct": (worst, f"x {XS[where]}"),
    }
    for x, f in zip(XS, fs):
        out[f"f_x{round(x * 1000):04d}_mhz"] = (f / 1e6, f"code {NOMINAL}")
    out["f_fc8_mhz"] = (fs[XS.index(FC_X)] / 1e6, f"x {FC_X}")
    for i, code in enumerate(FC_CODES, len(XS)):
        out[f"f_fc{code}_mhz"] = (measured[i][0] / 1e6, f"x {FC_X}")
    settle = max(range(len(points)), key=lambda i: measured[i][1])
    out["settle_periods"] = (measured[settle][1], f"point {settle}, periods until within 0.01 %")
    most = max(range(len(points)), key=lambda i: points[i]["idd"])
    out["idd_ua"] = (points[most]["idd"] * 1e6, f"point {most}, average over the window")
    tails = [(points[i][q], i, q) for i in range(len(points)) for q in ("temin", "tlmin")]
    least = min(tails)
    out["tail_min_v"] = (least[0], f"point {least[1]}, {'early' if least[2] == 'temin' else 'late'} tail of stage 1")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of bench ring from the deck's output")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        log = log_path(args.log, RingBenchError)
        result = figures(*read_log(log.read_text()))
    except RingBenchError as err:
        print(f"ring_fit: error: {err}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
