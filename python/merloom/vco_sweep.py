import argparse
import os
import re
import sys

# signoff runs the post scripts as plain files, where the package is not on the path
try:
    from merloom.bench_output import log_path, print_figures, window_frequency
except ImportError:
    from bench_output import log_path, print_figures, window_frequency

SWEEP_POINTS = 9
SHORT_POINTS = 3  # the ends and the middle, in the crossings' short form
FC_CODES = (0, 15)
RISES = 15
SETTLE = 10  # periods before the window
WINDOW = 4  # periods in the window
STEPS_PER_PERIOD = 200
SETTLED = 1e-4  # a period within 0.01 % of the window's
SPACING = 1e-6  # V, the sweep's control voltages from their even spacing

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PT = re.compile(rf"^pt(\d+)_(vctl|lam|fc|r\d+|idd) = ({NUMBER})\s*$")
MAXSTEP = re.compile(rf"^maxstep = ({NUMBER})\s*$")
QUANTITIES = ("vctl", "lam", "fc", "idd") + tuple(f"r{k}" for k in range(1, RISES + 1))


class SweepBenchError(Exception):
    pass


def read_log(text):
    """The deck's lines: (maxstep, [{quantity: value}] in point order)."""
    maxstep, points = None, {}
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("maxstep"):
            m = MAXSTEP.match(line)
            if not m:
                raise SweepBenchError(f"unparsed bench line: {line!r}")
            if maxstep is not None:
                raise SweepBenchError("maxstep printed twice")
            maxstep = float(m.group(1))
        elif re.match(r"^pt\d", line):
            m = PT.match(line)
            if not m:
                raise SweepBenchError(f"unparsed bench line: {line!r}")
            entry = points.setdefault(int(m.group(1)), {})
            if m.group(2) in entry:
                raise SweepBenchError(f"pt{m.group(1)}_{m.group(2)} printed twice")
            if m.group(2) not in QUANTITIES:
                raise SweepBenchError(f"unknown quantity in line: {line!r}")
            entry[m.group(2)] = float(m.group(3))
    if maxstep is None:
        raise SweepBenchError("the bench printed no maxstep")
    counts = [n + len(FC_CODES) for n in (SWEEP_POINTS, SHORT_POINTS)]
    count = next((n for n in counts if sorted(points) == list(range(n))), None)
    if count is None:
        raise SweepBenchError(f"the bench printed points {sorted(points)}, not 0 to {counts[0] - 1} nor the short form's 0 to {counts[1] - 1}")
    for p, entry in points.items():
        missing = [q for q in QUANTITIES if q not in entry]
        if missing:
            raise SweepBenchError(f"point {p}: no value for {', '.join(missing[:4])}")
    return maxstep, [points[p] for p in range(count)]


def frequency(rises, maxstep):
    """(f, settling periods) of one point, over WINDOW periods after SETTLE."""
    return window_frequency(rises, maxstep, SETTLE, WINDOW, SweepBenchError, STEPS_PER_PERIOD, SETTLED)


def end_line(vs, fs):
    """(lin_err_pct, tune_up_pct, tune_down_pct, worst point) of the sweep as the specification
    defines them: against the line through the end points, in % of f at the middle point."""
    if len(vs) != len(fs) or len(vs) < 3 or len(vs) % 2 == 0:
        raise SweepBenchError(f"{len(vs)} control voltages and {len(fs)} frequencies: the end line needs an odd count of at least 3")
    centre = fs[len(fs) // 2]
    slope = (fs[-1] - fs[0]) / (vs[-1] - vs[0])
    errors = [abs(f - (fs[0] + slope * (v - vs[0]))) for v, f in zip(vs, fs)]
    worst = max(range(len(vs)), key=lambda i: errors[i])
    tune_up = 100 * (max(fs[0], fs[-1]) - centre) / centre
    tune_down = 100 * (centre - min(fs[0], fs[-1])) / centre
    return 100 * errors[worst] / centre, tune_up, tune_down, worst


def figures(maxstep, points, window, nominal_fc):
    """{figure: (value, where)}. window is (vctl_lo, vctl_hi) of the corner. The short form has the
    sweep's ends and middle alone, so its end-line error is the curvature at the middle."""
    lo, hi = window
    sweep = len(points) - len(FC_CODES)
    for i in range(sweep):
        want = lo + (hi - lo) * i / (sweep - 1)
        if abs(points[i]["vctl"] - want) > SPACING or points[i]["fc"] != nominal_fc:
            raise SweepBenchError(f"point {i} is VCTL {points[i]['vctl']:g} V at FC {points[i]['fc']:g}, not {want:g} V at FC {nominal_fc}")
    mid = points[sweep // 2]["vctl"]
    for i, code in enumerate(FC_CODES, sweep):
        if abs(points[i]["vctl"] - mid) > SPACING or points[i]["fc"] != code:
            raise SweepBenchError(f"point {i} is VCTL {points[i]['vctl']:g} V at FC {points[i]['fc']:g}, not {mid:g} V at FC {code}")
    measured = [frequency([pt[f"r{k}"] for k in range(1, RISES + 1)], maxstep) for pt in points]
    vs = [pt["vctl"] for pt in points[:sweep]]
    fs = [f for f, _ in measured[:sweep]]
    lin, up, down, worst = end_line(vs, fs)
    out = {}
    for v, f in zip(vs, fs):
        out[f"f_v{round(v * 1000):04d}_mhz"] = (f / 1e6, f"FC {nominal_fc}")
    out[f"f_fc{nominal_fc}_mhz"] = (fs[sweep // 2] / 1e6, f"VCTL {mid:g} V")
    for i, code in enumerate(FC_CODES, sweep):
        out[f"f_fc{code}_mhz"] = (measured[i][0] / 1e6, f"VCTL {mid:g} V")
    out["lin_err_pct"] = (lin, f"VCTL {vs[worst]:g} V, end line over {sweep} points, before trim")
    out["tune_up_pct"] = (up, "end points against the middle one, before trim")
    out["tune_down_pct"] = (down, "end points against the middle one, before trim")
    settle = max(range(len(points)), key=lambda i: measured[i][1])
    out["settle_periods"] = (measured[settle][1], f"point {settle}, periods until within 0.01 %")
    most = max(range(len(points)), key=lambda i: points[i]["idd"])
    out["idd_ua"] = (points[most]["idd"] * 1e6, f"point {most}, average over the window")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of bench sweep from the deck's output")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    parser.add_argument("--vctl-lo", type=float, help="V; default $SIGNOFF_VCTL_LO")
    parser.add_argument("--vctl-hi", type=float, help="V; default $SIGNOFF_VCTL_HI")
    parser.add_argument("--fc", type=int, default=8, help="the sweep's FC code")
    args = parser.parse_args(argv)
    try:
        log = log_path(args.log, SweepBenchError)
        window = []
        for given, name in ((args.vctl_lo, "SIGNOFF_VCTL_LO"), (args.vctl_hi, "SIGNOFF_VCTL_HI")):
            if given is None:
                if name not in os.environ:
                    raise SweepBenchError(f"no --{name[8:].lower().replace('_', '-')} and no ${name}")
                try:
                    given = float(os.environ[name])
                except ValueError:
                    raise SweepBenchError(f"${name} is {os.environ[name]!r}, not a voltage")
            window.append(given)
        if not window[0] < window[1]:
            raise SweepBenchError(f"the control window {window[0]:g} to {window[1]:g} V does not rise")
        result = figures(*read_log(log.read_text()), tuple(window), args.fc)
    except SweepBenchError as err:
        print(f"vco_sweep: error: {err}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
