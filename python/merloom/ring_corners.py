import argparse
import pathlib
import re
import shlex
import sys

FIGURES = ("f_fc0_mhz", "f_fc8_mhz", "f_fc15_mhz", "lambda_opt")
HEADER = "set,corner," + ",".join(FIGURES)
SETS = ("corner", "crossing")
LINE = re.compile(r"^([a-z0-9_]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class CornerTableError(Exception):
    pass


def read_post(text, where):
    """The figures of one post log of bench ring."""
    found = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        m = LINE.match(line)
        if not m:
            raise CornerTableError(f"{where}: unparsed line {line!r}")
        if m.group(1) in found:
            raise CornerTableError(f"{where}: {m.group(1)} printed twice")
        found[m.group(1)] = float(m.group(2))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise CornerTableError(f"{where}: no value for {', '.join(missing)}")
    return [found[f] for f in FIGURES]


def rows(run_folder, set_name, exclude=()):
    """One row a corner folder (RUN/CORNER/post.log), corners in name order."""
    folder = pathlib.Path(run_folder)
    if not folder.is_dir():
        raise CornerTableError(f"no folder {folder}")
    corners = sorted(p for p in folder.iterdir() if p.is_dir() and p.name not in exclude)
    if not corners:
        raise CornerTableError(f"{folder}: no corner folders")
    out = []
    for corner in corners:
        post = corner / "post.log"
        if not post.is_file():
            raise CornerTableError(f"no file {post}")
        values = read_post(post.read_text(), str(post))
        out.append(f"{set_name},{corner.name}," + ",".join(f"{v:.6g}" for v in values))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="the ring's corner table from the post logs of signoff sim runs")
    parser.add_argument("--corners", required=True, help="the corners' run folder, e.g. build/signoff/vco.sim.ring/spec/ring")
    parser.add_argument("--crossings", help="the crossings' run folder")
    parser.add_argument("--exclude", action="append", default=[], help="a corner of the crossings' run to leave out (e.g. its tt)")
    args = parser.parse_args(argv)
    command = "python3 python/merloom/ring_corners.py " + " ".join(shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))
    try:
        lines = rows(args.corners, "corner")
        if args.crossings:
            lines += rows(args.crossings, "crossing", args.exclude)
    except CornerTableError as err:
        print(f"ring_corners: error: {err}", file=sys.stderr)
        return 1
    print(f"# made by: {command}")
    print(HEADER)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
