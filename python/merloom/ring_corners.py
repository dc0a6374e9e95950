import argparse
import pathlib
import re
import shlex
import sys
import tomllib

FIGURES = ("f_fc0_mhz", "f_fc8_mhz", "f_fc15_mhz", "lambda_opt")
HEADER = "set,corner," + ",".join(FIGURES)
SETS = ("corner", "crossing")
LINE = re.compile(r"^([a-z0-9_]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LIMITS = "signoff/vco.limits.toml"
CROSSINGS = "signoff/crossings.toml"


class CornerTableError(Exception):
    pass


def corner_names(path):
    """The names of the [[corner]] tables of a signoff file, in file order."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as err:
        raise CornerTableError(f"cannot read {path}: {err.strerror or err}") from None
    except tomllib.TOMLDecodeError as err:
        raise CornerTableError(f"{path}: not TOML ({err})") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise CornerTableError(f"{path}: no [[corner]] tables")
    names = []
    for i, corner in enumerate(corners, 1):
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name:
            raise CornerTableError(f"{path}: corner {i} has no name")
        if name in names:
            raise CornerTableError(f"{path}: corner {name} given twice")
        names.append(name)
    return names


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


def rows(run_folder, set_name, expected, source, exclude=()):
    """One row a corner folder (RUN/CORNER/post.log), corners in name order.

    The folders must be exactly the expected corners less the excluded ones."""
    folder = pathlib.Path(run_folder)
    if not folder.is_dir():
        raise CornerTableError(f"no folder {folder}")
    present = {p.name for p in folder.iterdir() if p.is_dir()} - set(exclude)
    wanted = set(expected) - set(exclude)
    missing = [name for name in expected if name in wanted - present]
    if missing:
        raise CornerTableError(f"{folder}: no run of {', '.join(missing)} ({set_name}s of {source})")
    unknown = sorted(present - wanted)
    if unknown:
        raise CornerTableError(f"{folder}: {', '.join(unknown)} not a {set_name} of {source}")

    out = []
    for name in sorted(wanted):
        post = folder / name / "post.log"
        if not post.is_file():
            raise CornerTableError(f"no file {post}")
        values = read_post(post.read_text(), str(post))
        out.append(f"{set_name},{name}," + ",".join(f"{v:.6g}" for v in values))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="the ring's corner table from the post logs of signoff sim runs")
    parser.add_argument("--corners", required=True, help="the corners' run folder, e.g. build/signoff/vco.sim.ring/spec/ring")
    parser.add_argument("--crossings", help="the crossings' run folder")
    parser.add_argument("--exclude", action="append", default=[],
                        help="a crossing that is also a corner of the specification, left out of the crossings (e.g. tt)")
    parser.add_argument("--limits", default=LIMITS, help=f"the file whose corners the corners' run must hold (default {LIMITS})")
    parser.add_argument("--crossing-list", default=CROSSINGS,
                        help=f"the file whose corners the crossings' run must hold (default {CROSSINGS})")
    args = parser.parse_args(argv)
    command = "python3 python/merloom/ring_corners.py " + " ".join(shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))
    try:
        corners = corner_names(args.limits)
        lines = rows(args.corners, "corner", corners, args.limits)
        if args.crossings:
            crossings = corner_names(args.crossing_list)

            # Only a duplicate of a corner may be dropped, so every real crossing stays in the table.
            for name in args.exclude:
                if name not in crossings or name not in corners:
                    raise CornerTableError(f"--exclude {name}: not both a corner of {args.limits} and of {args.crossing_list}")
            lines += rows(args.crossings, "crossing", crossings, args.crossing_list, args.exclude)
        elif args.exclude:
            raise CornerTableError("--exclude needs --crossings")
    except CornerTableError as err:
        print(f"ring_corners: error: {err}", file=sys.stderr)
        return 1

    print(f"# made by: {command}")
    print(HEADER)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
