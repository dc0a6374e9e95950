import argparse
import re
import sys

# signoff runs the post scripts as plain files, where the package is not on the path
try:
    from merloom.bench_output import log_path, print_figures
except ImportError:
    from bench_output import log_path, print_figures

CODES = tuple(range(16))
NOMINAL = 8
OUTPUTS = ("itail", "ibuf")
QUANTITIES = OUTPUTS + ("vsg", "mtail", "mbuf")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^fc_([01]{{4}})_([a-z]+) = ({NUMBER})\s*$")


class FcBenchError(Exception):
    pass


def read_log(text):
    """{code: {quantity: value}} from the deck's fc_BBBB_NAME lines, the code in binary, FC3 first."""
    table = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("fc_"):
            continue
        m = LINE.match(line)
        if not m:
            raise FcBenchError(f"unparsed bench line: {line!r}")
        code, name, value = int(m.group(1), 2), m.group(2), float(m.group(3))
        if name not in QUANTITIES:
            raise FcBenchError(f"unknown quantity in line: {line!r}")
        entry = table.setdefault(code, {})
        if name in entry:
            raise FcBenchError(f"{line.split(' =')[0]} printed twice")
        entry[name] = value
    missing = [f"fc_{c:04b}_{q}" for c in CODES for q in QUANTITIES if q not in table.get(c, {})]
    if missing:
        raise FcBenchError(f"the bench printed no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return table


def figures(table):
    """{figure: (value, where)}: steps, range, nominal currents, tracking and the output margins."""
    for c in CODES:
        for q in OUTPUTS:
            if not table[c][q] > 0:
                raise FcBenchError(f"code {c}: {q} is {table[c][q]:g} A; the output must source current")
    steps = [(100 * (table[c + 1][q] / table[c][q] - 1), q, c) for q in OUTPUTS for c in CODES[:-1]]
    most, least = max(steps), min(steps)
    ranges = [(table[15][q] / table[0][q], q) for q in OUTPUTS]
    narrow = min(ranges)
    track = max(
        (abs(table[c]["itail"] / table[NOMINAL]["itail"] - table[c]["ibuf"] / table[NOMINAL]["ibuf"]) * 100, c) for c in CODES
    )
    margins = {q: min((table[c][q], c) for c in CODES) for q in ("mtail", "mbuf")}
    vsg = [table[c]["vsg"] for c in CODES]
    return {
        "step_max_pct": (most[0], f"{most[1]}, code {most[2]} to {most[2] + 1}"),
        "step_min_pct": (least[0], f"{least[1]}, code {least[2]} to {least[2] + 1}"),
        "range": (narrow[0], f"{narrow[1]}, I(15) / I(0)"),
        "itail_nom_ua": (table[NOMINAL]["itail"] * 1e6, f"code {NOMINAL}"),
        "ibuf_nom_ua": (table[NOMINAL]["ibuf"] * 1e6, f"code {NOMINAL}"),
        "track_max_pct": (track[0], f"code {track[1]}"),
        "tail_margin_min_v": (margins["mtail"][0], f"ITAIL's fixed part, code {margins['mtail'][1]}"),
        "buf_margin_min_v": (margins["mbuf"][0], f"IBUF's first fixed part, code {margins['mbuf'][1]}"),
        "vsg_max_v": (max(vsg), f"code {vsg.index(max(vsg))}"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of bench fc from the deck's output")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        log = log_path(args.log, FcBenchError)
        result = figures(read_log(log.read_text()))
    except FcBenchError as err:
        print(f"fc_steps: error: {err}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
