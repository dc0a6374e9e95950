import argparse
import re
import sys

try:
    from merloom.bench_output import log_path
except ImportError:
    from bench_output import log_path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE = re.compile(rf"^case c(\d+) f ({NUMBER}) swing ({NUMBER}) drop ({NUMBER})\s*$")
EDGE = re.compile(rf"^edge c(\d+) (10|50|90) (up|down) ({NUMBER})\s*$")
SUPPLY = re.compile(rf"^supply c(\d+) ({NUMBER})\s*$")

# Rising edges left out while the buffer settles; full cycles that must follow them
SETTLING_EDGES = 3
LEAST_CYCLES = 3


class BufferBenchError(Exception):
    pass


def read_log(text):
    """{case: {"f", "swing", "drop", "edges": {(pct, dir): [t]}, "supply"}} from the deck's output."""
    cases = {}
    for raw in text.splitlines():
        line = raw.strip()
        for prefix, pattern in (("case", CASE), ("edge", EDGE), ("supply", SUPPLY)):
            if line.startswith(prefix):
                m = pattern.match(line)
                if not m:
                    raise BufferBenchError(f"unparsed bench line: {line!r}")
                c = int(m.group(1))
                if prefix == "case":
                    if c in cases:
                        raise BufferBenchError(f"case c{c} printed twice")
                    cases[c] = {"f": float(m.group(2)), "swing": float(m.group(3)), "drop": float(m.group(4)), "edges": {}, "supply": None}
                    continue
                if c not in cases:
                    raise BufferBenchError(f"line for case c{c} before its case line: {line!r}")
                if prefix == "edge":
                    cases[c]["edges"].setdefault((int(m.group(2)), m.group(3)), []).append(float(m.group(4)))
                else:
                    if cases[c]["supply"] is not None:
                        raise BufferBenchError(f"supply of case c{c} printed twice")
                    cases[c]["supply"] = float(m.group(2))
    if not cases:
        raise BufferBenchError("the bench printed no case")
    missing = [f"c{c}" for c, case in cases.items() if case["supply"] is None]
    if missing:
        raise BufferBenchError(f"the bench printed no supply current for {', '.join(missing)}")
    return cases


def duty(rises, falls):
    """Mean high time over period, in %, over the full cycles after the settling edges, or None when
    OUT makes fewer than LEAST_CYCLES of them."""
    rises = sorted(rises)[SETTLING_EDGES:]
    falls = sorted(falls)
    shares = []
    for r0, r1 in zip(rises, rises[1:]):
        fall = [t for t in falls if r0 < t < r1]
        if len(fall) != 1:
            raise BufferBenchError(f"{len(fall)} falling edges between the rising edges at {r0:g} s and {r1:g} s")
        shares.append((fall[0] - r0) / (r1 - r0))
    if len(shares) < LEAST_CYCLES:
        return None
    return 100 * sum(shares) / len(shares)


def transition_times(starts, middles, ends):
    """For each middle crossing, the time from the last start crossing before it to the first end
    crossing after it."""
    out = []
    for m in middles:
        before = [t for t in starts if t <= m]
        after = [t for t in ends if t >= m]
        if before and after:
            out.append(after[0] - before[-1])
    return out


def figures(cases):
    """[line] to print: duty, rise and fall times and supply over every case, or the failure."""
    lines, duties, rises, falls = [], [], [], []
    stuck = []
    for c in sorted(cases):
        case, where = cases[c], f"c{c} ({cases[c]['f'] / 1e6:.2f} MHz, swing {cases[c]['swing']:g} V, {cases[c]['drop']:g} V below VDD)"
        e = case["edges"]
        d = duty(e.get((50, "up"), []), e.get((50, "down"), []))
        if d is None:
            stuck.append(where)
            continue
        duties.append((d, where))
        rises += [(t, where) for t in transition_times(e.get((10, "up"), []), e.get((50, "up"), []), e.get((90, "up"), []))]
        falls += [(t, where) for t in transition_times(e.get((90, "down"), []), e.get((50, "down"), []), e.get((10, "down"), []))]
    supply = max(((case["supply"], f"c{c}") for c, case in cases.items()), key=lambda s: s[0])
    lines.append(f"idd_ua = {supply[0]:.6g}")
    lines.append(f"* idd_ua at {supply[1]}")
    if stuck:
        lines.append("toggled = 0")
        lines.append(f"* OUT made fewer than {LEAST_CYCLES} full cycles after settling in {', '.join(stuck)}: no duty cycle")
        return lines
    lines.append("toggled = 1")
    low, high = min(duties, key=lambda d: d[0]), max(duties, key=lambda d: d[0])
    lines += [f"duty_min_pct = {low[0]:.6g}", f"* duty_min_pct at {low[1]}"]
    lines += [f"duty_max_pct = {high[0]:.6g}", f"* duty_max_pct at {high[1]}"]
    for name, values in (("t_rise_ps", rises), ("t_fall_ps", falls)):
        if not values:
            raise BufferBenchError(f"no full 10 to 90 % transition for {name}")
        worst = max(values, key=lambda v: v[0])
        lines += [f"{name} = {worst[0] * 1e12:.6g}", f"* {name}, the slowest, at {worst[1]}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty cycle of bench buffer from the deck's output")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        log = log_path(args.log, BufferBenchError)
        lines = figures(read_log(log.read_text()))
    except BufferBenchError as err:
        print(f"buffer_duty: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
