import argparse
import pathlib
import re
import shlex
import sys
import tomllib

FIGURES = ("fc_code", "f_mhz", "bias_ua", "trim_ua", "ctl_ua", "ring_ua", "outbuf_ua", "total_ua")
HEADER = "corner," + ",".join(FIGURES)
LINE = re.compile(r"^([a-z0-9_]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARTS_SUM_UA = 0.01


class CurrentTableError(Exception):
    pass


def spec_corners(limits):
    """The corner names of a limits file, in its order."""
    path = pathlib.Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CurrentTableError(f"no file {path}")
    except tomllib.TOMLDecodeError as err:
        raise CurrentTableError(f"{path}: {err}")
    names = [c.get("name") for c in data.get("corner", [])]
    if not names or not all(isinstance(n, str) for n in names):
        raise CurrentTableError(f"{path}: no named [[corner]] tables")
    return names


def read_run_log(text, where):
    """The figures of one run.log of bench parts; each must be printed exactly once."""
    found = {}
    for raw in text.splitlines():
        m = LINE.match(raw.strip())
        if m and m.group(1) in FIGURES:
            if m.group(1) in found:
                raise CurrentTableError(f"{where}: {m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise CurrentTableError(f"{where}: no value for {', '.join(missing)}")
    parts = sum(found[f] for f in FIGURES[2:-1])
    if abs(parts - found["total_ua"]) > PARTS_SUM_UA:
        raise CurrentTableError(f"{where}: the parts add up to {parts:.4f} uA, the supply gives {found['total_ua']:.4f} uA")
    return found


def rows(run_folder, corners):
    """One row a corner folder (RUN/CORNER/run.log), in the order of the specification's corners."""
    folder = pathlib.Path(run_folder)
    if not folder.is_dir():
        raise CurrentTableError(f"no folder {folder}")
    present = {p.name for p in folder.iterdir() if p.is_dir()}
    missing = [c for c in corners if c not in present]
    if missing:
        raise CurrentTableError(f"{folder}: no run for {', '.join(missing)}")
    extra = sorted(present - set(corners))
    if extra:
        raise CurrentTableError(f"{folder}: runs {', '.join(extra)} are no corner of the specification")
    out = []
    for corner in corners:
        log = folder / corner / "run.log"
        if not log.is_file():
            raise CurrentTableError(f"no file {log}")
        found = read_run_log(log.read_text(), str(log))
        code = found["fc_code"]
        if code != int(code) or not 0 <= code <= 15:
            raise CurrentTableError(f"{log}: FC code {code:g} is not 0 to 15")
        values = [f"{int(code)}"] + [f"{found[f]:.6g}" for f in FIGURES[1:]]
        out.append(f"{corner}," + ",".join(values))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="the block's supply current by part from the run folder of bench parts")
    parser.add_argument("--run", required=True, help="the run folder, e.g. build/signoff/vco.sim.parts/spec/parts")
    parser.add_argument("--limits", default="signoff/vco.limits.toml", help="the limits file whose corners the table must hold")
    args = parser.parse_args(argv)
    command = "python3 python/merloom/vco_currents.py " + " ".join(shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))
    try:
        lines = rows(args.run, spec_corners(args.limits))
    except CurrentTableError as err:
        print(f"vco_currents: error: {err}", file=sys.stderr)
        return 1
    print(f"# made by: {command}")
    print(HEADER)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
