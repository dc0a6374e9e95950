#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from merloom import fc_steps, quad_transfer  # noqa: E402

KIT_INIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
OUT = ROOT / "build" / "study" / "review_draw"
RUN_MINUTES = 10

CASE_COLUMNS = ("name", "config", "bench", "corner", "seed", "point", "draw_saw", "figure", "min", "max", "miss")
SIMULATES = "simulates"

SEED_LINE = re.compile(r"^\.option seed=\d+[ \t]*$", re.M | re.I)
NODESET_LINE = re.compile(r"^\.nodeset\b.*\n", re.M | re.I)
FIGURE_LINE = re.compile(rf"^([A-Za-z_]\w*) = ({quad_transfer.NUMBER})\s*$")
WHERE_LINE = re.compile(r"^\* ([A-Za-z_]\w*) at (.+)$")
# OSDI warnings are written without a line end, so an error can start in the middle of a line.
ERROR = re.compile(r"Error:.*")
ROUTES = (("gmin", "Starting dynamic gmin stepping"), ("true gmin", "Starting true gmin stepping"),
          ("source", "Starting source stepping"), ("transient", "Transient op started"))
VMAX = "voltage is greater than specified by vmax"

# ITAIL's coarse step from code 3 (a 0, b 3) to code 4 (a 1, b 0): the first tail segment turns on and
# the three input segments turn back on.
STEP_CODES = (3, 4)
INPUT_FIXED = "xin_f"
INPUT_SEGMENTS = ("xin_s1", "xin_s2", "xin_s3")
TAIL_FIXED = "xtl_f"
TAIL_SEGMENT = "xtl_s1"
PART_DEVICES = (INPUT_FIXED,) + INPUT_SEGMENTS + (TAIL_FIXED, TAIL_SEGMENT)

POINT_NODES = ("s4", "s5", "g4a", "g4b", "d5a", "d5b")
POINT_CURRENTS = ("vama", "vamb", "vamt")  # Q5A's and Q5B's drains and the tail


class DrawError(Exception):
    pass


# CASES
def read_cases(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    cases, names = [], set()
    for fields in csv.reader(lines):
        if len(fields) != len(CASE_COLUMNS):
            raise DrawError(f"a case has {len(fields)} fields, not {len(CASE_COLUMNS)}: {','.join(fields)}")
        case = dict(zip(CASE_COLUMNS, (field.strip() for field in fields)))
        name = case["name"]
        if not re.fullmatch(r"\w+", name) or name in names:
            raise DrawError(f"case name {name!r} is empty, not a word or used twice")
        names.add(name)
        if not re.fullmatch(r"\d+", case["seed"]):
            raise DrawError(f"{name}: seed {case['seed']!r} is not a whole number")
        case["seed"] = int(case["seed"])
        for bound in ("min", "max"):
            if case[bound]:
                try:
                    case[bound] = float(case[bound])
                except ValueError:
                    raise DrawError(f"{name}: {bound} {case[bound]!r} is not a number") from None
            else:
                case[bound] = None
        if case["figure"] == SIMULATES:
            if case["min"] is not None or case["max"] is not None:
                raise DrawError(f"{name}: a '{SIMULATES}' case takes no bound")
        else:
            if not re.fullmatch(rf"{re.escape(case['bench'])}\.\w+", case["figure"]):
                raise DrawError(f"{name}: figure {case['figure']!r} is not a figure of bench {case['bench']}")
            if case["min"] is None and case["max"] is None:
                raise DrawError(f"{name}: figure {case['figure']} has no bound")
        cases.append(case)
    if not cases:
        raise DrawError("the case list holds no case")
    return cases


def judge(case, run):
    """(status, reason): PASS, FAIL, MISS (a listed miss that still fails) or PASSES (a listed miss that passes)."""
    if not run["simulated"]:
        held, reason = False, f"does not simulate: {run['error']}"
    elif case["figure"] == SIMULATES:
        held, reason = True, "every point simulates"
    else:
        name = case["figure"].split(".", 1)[1]
        if name not in run["figures"]:
            held, reason = False, f"the post printed no {name}"
        else:
            value = run["figures"][name]
            held = not (case["max"] is not None and value > case["max"]) and not (case["min"] is not None and value < case["min"])
            limits = []
            if case["min"] is not None:
                limits.append(f"at least {case['min']:g}")
            if case["max"] is not None:
                limits.append(f"at most {case['max']:g}")
            reason = f"{case['figure']} = {value:.6g} ({', '.join(limits)})"
    if case["miss"]:
        return ("PASSES", f"{reason}; listed as a miss, so clear its reason") if held else ("MISS", f"{reason}; {case['miss']}")
    return ("PASS" if held else "FAIL", reason)


# DECKS
def bench_entry(config, bench):
    """The [[bench]] table of the bench in the configuration file itself (its includes hold no bench)."""
    data = tomllib.loads((ROOT / config).read_text())
    found = [entry for entry in data.get("bench", []) if entry.get("name") == bench]
    if len(found) != 1:
        raise DrawError(f"{config} defines bench {bench} {len(found)} times, not once")
    return found[0]


def spec_bound(config, figure):
    """The one max of every row of the configuration on the figure."""
    data = tomllib.loads((ROOT / config).read_text())
    bounds = {row["max"] for row in data.get("spec", []) if row.get("figure") == figure and "max" in row}
    if len(bounds) != 1:
        raise DrawError(f"{config} has {len(bounds)} different maxima on {figure}, not one")
    return bounds.pop()


def config_of(bench):
    found = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        data = tomllib.loads(path.read_text())
        if any(entry.get("name") == bench for entry in data.get("bench", [])):
            found.append(str(path.relative_to(ROOT)))
    if len(found) != 1:
        raise DrawError(f"bench {bench} is in {len(found)} configurations, not one")
    return found[0]


def signoff_decks(config, bench, corner, out, jobs):
    """(nominal, sample) folders of the decks that signoff writes for the bench at the corner."""
    folder = out / "signoff" / f"{bench}_{corner}"
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", corner, "--samples", "2",
               "-j", str(jobs), "--out", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60 * RUN_MINUTES)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise DrawError(f"{' '.join(command)}: {err}") from None
    decks = folder / "spec" / bench / corner, folder / "spec" / bench / f"{corner}_sample_1"
    for deck in decks:
        for name in ("run.sp", "cells.spice"):
            if not (deck / name).is_file():
                tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
                raise DrawError(f"signoff wrote no {deck / name} (exit {done.returncode}: {tail[0]})")
    return decks


def deck_text(deck, seed=None, without_nodeset=False, control=None):
    """signoff's deck with another seed, without its nodesets, or with another control block."""
    text = (deck / "run.sp").read_text()
    if seed is not None:
        if len(SEED_LINE.findall(text)) != 1:
            raise DrawError(f"{deck / 'run.sp'} holds no single '.option seed=' line")
        text = SEED_LINE.sub(f".option seed={seed}", text)
    if without_nodeset:
        if not NODESET_LINE.search(text):
            raise DrawError(f"{deck / 'run.sp'} holds no .nodeset to leave out")
        text = NODESET_LINE.sub("", text)
    if control is not None:
        if text.count(".control") != 1:
            raise DrawError(f"{deck / 'run.sp'} holds no single .control block")
        text = text[:text.index(".control")] + control
    return text


# RUNS
def simulate(deck, folder, text):
    """Run ngspice on the text beside the deck's cells, one thread, with the kit's .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(deck / "cells.spice", folder / "cells.spice")
    if not KIT_INIT.is_file():
        raise DrawError(f"no kit .spiceinit at {KIT_INIT}")
    (folder / ".spiceinit").write_text(KIT_INIT.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60 * RUN_MINUTES)
        log, code = done.stdout, done.returncode
    except subprocess.TimeoutExpired:
        log, code = "", None
    (folder / "run.log").write_text(log)
    run = {"folder": folder, "log": log, "figures": {}, "where": {}, "error": run_error(log, code),
           "routes": {name: log.count(marker) for name, marker in ROUTES}, "vmax": log.count(VMAX)}
    run["simulated"] = run["error"] is None
    return run


def run_error(log, code):
    """The first error of an ngspice run, or None; code None stands for a time-out."""
    errors = ERROR.findall(log)
    if code is None:
        return f"ngspice ran past {RUN_MINUTES} minutes"
    if errors:
        return errors[0]
    if code != 0:
        return f"ngspice exit {code}"
    if not log.strip():
        return "ngspice wrote nothing"
    return None


def read_figures(text):
    figures, where = {}, {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise DrawError(f"the post printed {match.group(1)} twice")
            figures[match.group(1)] = float(match.group(2))
        match = WHERE_LINE.match(line.strip())
        if match:
            where[match.group(1)] = match.group(2)
    return figures, where


def post(config, bench, run):
    """The bench's own post script on the run's log; a failed post makes the sample a failed one."""
    if not run["simulated"]:
        return run
    command = shlex.split(bench_entry(config, bench)["post"]) + ["--log", str(run["folder"] / "run.log")]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60 * RUN_MINUTES)
    except subprocess.TimeoutExpired:
        run["simulated"] = False
        run["error"] = f"the post ran past {RUN_MINUTES} minutes"
        return run
    (run["folder"] / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        run["simulated"] = False
        run["error"] = (done.stderr.strip().splitlines() or [f"post exit {done.returncode}"])[-1]
        return run
    run["figures"], run["where"] = read_figures(done.stdout)
    if not run["figures"]:
        run["simulated"] = False
        run["error"] = "the post printed no figure"
    return run


def failed_points(log):
    """(code, level, v) of the quad bench's table rows that a failed operating point left at zero."""
    points = []
    columns = len(quad_transfer.COLUMNS)
    for line in log.splitlines():
        words = line.split()
        if len(words) != columns + 1 or not words[0].isdigit():
            continue
        try:
            values = dict(zip(quad_transfer.COLUMNS, map(float, words[1:])))
        except ValueError:
            continue
        if values["i0"] == 0:
            points.append((int(values["code"]), values["level"], values["v"]))
    return points


def run_seeds(config, bench, deck, seeds, out, jobs, without_nodeset=False):
    corner = deck.name.rsplit("_sample_", 1)[0]
    suffix = "_without_nodeset" * without_nodeset

    def one(seed):
        folder = out / f"{bench}_{corner}_{seed}{suffix}"
        run = simulate(deck, folder, deck_text(deck, seed=seed, without_nodeset=without_nodeset))
        run["seed"] = seed
        return post(config, bench, run)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, seeds))


def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise DrawError(f"seeds {text!r}: {part!r} is neither N nor N-M")
        first, last = int(match.group(1)), int(match.group(2) or match.group(1))
        if last < first:
            raise DrawError(f"seeds {text!r}: {first}-{last} runs backwards")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        raise DrawError(f"seeds {text!r} name a seed twice")
    return seeds


def route_text(run):
    used = [f"{name} {count}" for name, count in run["routes"].items() if count]
    return ", ".join(used) or "direct"


# FC STEP STATISTICS
def step_table(log):
    table = fc_steps.read_log(log)
    return {(q, c): 100 * (table[c + 1][q] / table[c][q] - 1) for q in fc_steps.OUTPUTS for c in fc_steps.CODES[:-1]}


def worst_steps(tables, seeds):
    """[(largest step, seed, (output, code))] of every sample, greatest first."""
    rows = []
    for table, seed in zip(tables, seeds, strict=True):
        key = max(table, key=table.get)
        rows.append((table[key], seed, key))
    return sorted(rows, key=lambda row: -row[0])


def tail_probability(mean, sigma, bound):
    if not sigma > 0:
        raise DrawError(f"a step has sigma {sigma:g} over the draw")
    return 0.5 * math.erfc((bound - mean) / (sigma * math.sqrt(2)))


def step_statistics(tables, bound):
    """[(output, code, mean, sigma, P(step > bound))] by a normal fit of each step, most likely first."""
    if len(tables) < 3:
        raise DrawError(f"{len(tables)} samples are too few for a sigma")
    rows = []
    for key in tables[0]:
        values = [table[key] for table in tables]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        rows.append((key[0], key[1], mean, sigma, tail_probability(mean, sigma, bound)))
    return sorted(rows, key=lambda row: -row[4])


# FC PARTS
def parts_control():
    lines = [".control", "set numdgt = 10", "op", "let sup = v(vdd)", "set supv = $&sup"]
    for code in STEP_CODES:
        for bit in range(4):
            lines += [f"let lvl = {code >> bit & 1} * $supv", f"alter vfc{bit} dc = $&lvl"]
        lines += ["op", "let val = i(vtail)", f"echo part_{code}_itail = $&val"]
        for device in PART_DEVICES:
            lines += [f"let val = @n.xdut.{device}.nsg13_lv_pmos[ids]", f"echo part_{code}_{device} = $&val"]
    for device in PART_DEVICES:
        lines += [f"let val = @n.xdut.{device}.nsg13_lv_pmos[delvto]", f"echo delvto_{device} = $&val"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_parts(log):
    values = {}
    for line in log.splitlines():
        match = re.match(rf"^((?:part_\d+|delvto)_\w+) = ({quad_transfer.NUMBER})\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    wanted = [f"part_{c}_{d}" for c in STEP_CODES for d in PART_DEVICES + ("itail",)]
    wanted += [f"delvto_{d}" for d in PART_DEVICES]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise DrawError(f"the parts run printed no {', '.join(missing[:3])}")
    for code in STEP_CODES:
        for device in (INPUT_FIXED, TAIL_FIXED):
            if not values[f"part_{code}_{device}"] > 0:
                raise DrawError(f"{device} carries {values[f'part_{code}_{device}']:g} A at code {code}")
    return values


def step_parts(values):
    """ITAIL's step 3 to 4 as (1 + q_tail) / (1 + sum q_input) * tracking, q each segment over its bank's
    fixed part at code 4, and the tracking of the two fixed parts between the codes."""
    low, high = STEP_CODES
    q_tail = values[f"part_{high}_{TAIL_SEGMENT}"] / values[f"part_{high}_{TAIL_FIXED}"]
    q_input = {d: values[f"part_{high}_{d}"] / values[f"part_{high}_{INPUT_FIXED}"] for d in INPUT_SEGMENTS}
    tracking = (values[f"part_{high}_{TAIL_FIXED}"] / values[f"part_{low}_{TAIL_FIXED}"]) / (
        values[f"part_{high}_{INPUT_FIXED}"] / values[f"part_{low}_{INPUT_FIXED}"])
    step = values[f"part_{high}_itail"] / values[f"part_{low}_itail"]
    return {"step": step, "q_tail": q_tail, "q_input": q_input, "tracking": tracking}


def contributions(sample, nominal):
    """The sample's step less the nominal one, in points of the step, split into its parts (logs add up)."""
    total_sample = 1 + sum(sample["q_input"].values())
    total_nominal = 1 + sum(nominal["q_input"].values())
    share = 100 * nominal["step"]
    parts = {TAIL_SEGMENT: share * math.log((1 + sample["q_tail"]) / (1 + nominal["q_tail"]))}
    input_total = -share * math.log(total_sample / total_nominal)
    moved = sum(sample["q_input"][d] - nominal["q_input"][d] for d in INPUT_SEGMENTS)
    for d in INPUT_SEGMENTS:
        delta = sample["q_input"][d] - nominal["q_input"][d]
        parts[d] = input_total * delta / moved if moved else 0.0
    parts["tracking"] = share * math.log(sample["tracking"] / nominal["tracking"])
    measured = 100 * (sample["step"] - nominal["step"])
    parts["rest"] = measured - sum(parts.values())
    return measured, parts


# QUAD POINT
def point_control(code, level, v, every_node=False):
    """One operating point of the quad bench, the sources set as the bench sets them."""
    if not 0 <= code <= 15:
        raise DrawError(f"LAM code {code} lies outside 0 to 15")
    lines = [".control", "set numdgt = 9",
             f"alter fia gain = {2 * v * level!r}", f"alter fib gain = {2 * (1 - v) * level!r}",
             f"alter ft gain = {quad_transfer.TAIL_GAIN * level!r}"]
    lines += [f"alter elam{bit} gain = {code >> bit & 1}" for bit in range(4)]
    probes = [f"v({node})" for node in POINT_NODES] + [f"i({source})" for source in POINT_CURRENTS]
    lines += ["op", "print " + " ".join(probes)] + ["set width = 300", "print all"] * every_node
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_probes(log):
    """{probe: value} of the point's print line, V(NODE) and I(SOURCE)."""
    probes = {}
    for line in log.splitlines():
        match = re.match(rf"^([vi])\((\w+)\) = ({quad_transfer.NUMBER})\s*$", line.strip())
        if match:
            probes[f"{match.group(1).upper()}({match.group(2).upper()})"] = float(match.group(3))
    return probes


def read_nodes(log, pattern):
    """{node: voltage} of a print-all listing, for the nodes whose names match the pattern."""
    nodes = {}
    for line in log.splitlines():
        match = re.match(rf"^([\w.]+) = ({quad_transfer.NUMBER})\s*$", line.strip())
        if match and re.search(pattern, match.group(1)):
            nodes[match.group(1)] = float(match.group(2))
    return nodes


def kcl_error(probes):
    """(I(VAMA) + I(VAMB)) / I(VAMT) - 1, the current at Q5's drains over the tail's."""
    return (probes["I(VAMA)"] + probes["I(VAMB)"]) / probes["I(VAMT)"] - 1


# COMMANDS
def command_cases(args):
    cases = read_cases(pathlib.Path(args.cases).read_text())
    if args.only:
        cases = [case for case in cases if case["name"] in args.only]
        if not cases:
            raise DrawError(f"no case named {', '.join(args.only)}")
    decks = {}
    bad = 0
    print(f"{'case':<10} {'bench':<5} {'corner':<8} {'seed':>5}  {'status':<6}  result")
    for case in cases:
        key = (case["config"], case["bench"], case["corner"])
        if key not in decks:
            decks[key] = signoff_decks(*key, args.out, args.jobs)[1]
        run = run_seeds(case["config"], case["bench"], decks[key], [case["seed"]], args.out, 1)[0]
        status, reason = judge(case, run)
        bad += status in ("FAIL", "PASSES")
        print(f"{case['name']:<10} {case['bench']:<5} {case['corner']:<8} {case['seed']:>5}  {status:<6}  {reason}")
        print(f"{'':<33}point {case['point']}; the draw saw: {case['draw_saw']}; solver {route_text(run)}; run {run['folder']}")
    print(f"{len(cases)} cases, {bad} failed")
    return 1 if bad else 0


def command_draw(args):
    config = config_of(args.bench)
    seeds = parse_seeds(args.seeds)
    deck = signoff_decks(config, args.bench, args.corner, args.out, args.jobs)[1]
    runs = run_seeds(config, args.bench, deck, seeds, args.out, args.jobs, args.without_nodeset)
    failed = [run for run in runs if not run["simulated"]]
    for run in runs:
        if not run["simulated"]:
            points = failed_points(run["log"]) if args.bench == "quad" else []
            where = "".join(f"; code {c}, level {s:g}, v {v:g}" for c, s, v in points)
            print(f"seed {run['seed']}: does not simulate ({run['error']}{where}); solver {route_text(run)}")
        elif args.all:
            shown = ", ".join(f"{name} {run['figures'][name]:.6g}" for name in args.show if name in run["figures"])
            print(f"seed {run['seed']}: {shown}; solver {route_text(run)}, vmax warnings {run['vmax']}")
    print(f"{args.bench} at {args.corner}, seeds {args.seeds}: {len(runs)} samples, {len(failed)} do not simulate"
          + (f" ({', '.join(str(run['seed']) for run in failed)})" if failed else ""))
    used = sum(1 for run in runs if run["routes"]["gmin"])
    print(f"runs that needed gmin stepping {used}, source stepping {sum(1 for r in runs if r['routes']['source'])}, "
          f"the transient fallback {sum(1 for r in runs if r['routes']['transient'])}; "
          f"operating points that needed gmin stepping {sum(r['routes']['gmin'] for r in runs)}")
    for name in args.show:
        values = sorted(((run["figures"][name], run["seed"]) for run in runs if name in run["figures"]), reverse=True)
        if len(values) > 2:
            numbers = [value for value, _ in values]
            print(f"{name}: mean {statistics.fmean(numbers):.6g}, sigma {statistics.stdev(numbers):.4g}, "
                  f"greatest {values[0][0]:.6g} (seed {values[0][1]}), least {values[-1][0]:.6g} (seed {values[-1][1]})")
    if args.bench == "fc":
        bound = spec_bound(config, "fc.step_max_pct")
        good = [run for run in runs if run["simulated"]]
        tables = [step_table(run["log"]) for run in good]
        worst = worst_steps(tables, [run["seed"] for run in good])
        above = [row for row in worst if row[0] > bound]
        print(f"largest step over {bound:g} %: {len(above)} of {len(good)}"
              + "".join(f"; seed {s} {v:.5f} % ({q}, code {c} to {c + 1})" for v, s, (q, c) in above))
        for value, seed, (output, code) in worst[:args.top]:
            print(f"  seed {seed}: {value:.5f} % ({output}, code {code} to {code + 1})")
        rows = step_statistics(tables, bound)
        expected = len(good) * sum(row[4] for row in rows)
        forty = "" if len(good) == 40 else f", in 40: {40 * sum(row[4] for row in rows):.3g}"
        print(f"normal fit of each of the {len(rows)} steps: expected samples over {bound:g} % in {len(good)}: {expected:.3g}{forty}")
        for output, code, mean, sigma, probability in rows[:args.top]:
            print(f"  {output}, code {code} to {code + 1}: mean {mean:.4f} %, sigma {sigma:.4f}, "
                  f"{(bound - mean) / sigma:.2f} sigma to the bound, P {probability:.3g}")
    return 1 if failed else 0


def command_parts(args):
    config = config_of("fc")
    seeds = parse_seeds(args.seeds)
    nominal_deck, deck = signoff_decks(config, "fc", args.corner, args.out, args.jobs)
    control = parts_control()
    nominal_run = simulate(nominal_deck, args.out / f"parts_{args.corner}_nominal", deck_text(nominal_deck, control=control))
    if not nominal_run["simulated"]:
        raise DrawError(f"the nominal parts run does not simulate: {nominal_run['error']}")
    nominal = step_parts(read_parts(nominal_run["log"]))

    def one(seed):
        run = simulate(deck, args.out / f"parts_{args.corner}_{seed}", deck_text(deck, seed=seed, control=control))
        if not run["simulated"]:
            raise DrawError(f"seed {seed}: the parts run does not simulate: {run['error']}")
        values = read_parts(run["log"])
        return seed, values, contributions(step_parts(values), nominal)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, seeds))
    names = (TAIL_SEGMENT,) + INPUT_SEGMENTS + ("tracking", "rest")
    print(f"ITAIL step {STEP_CODES[0]} to {STEP_CODES[1]} at {args.corner}, nominal {100 * (nominal['step'] - 1):.5f} %;"
          f" parts in points of the step, delvto in mV")
    print(f"{'seed':>6} {'step %':>9} " + " ".join(f"{name:>9}" for name in names) + "  "
          + " ".join(f"{'dvt ' + d:>11}" for d in PART_DEVICES))
    for seed, values, (measured, parts) in results if len(results) <= args.top else []:
        print(f"{seed:>6} {100 * (nominal['step'] - 1) + measured:>9.5f} " + " ".join(f"{parts[n]:>+9.5f}" for n in names)
              + "  " + " ".join(f"{1e3 * values[f'delvto_{d}']:>+11.4f}" for d in PART_DEVICES))
    if len(results) > 2:
        steps = [measured for _, _, (measured, _) in results]
        print(f"over {len(results)} samples: step sigma {statistics.stdev(steps):.5f} points; sigma of each part: "
              + ", ".join(f"{n} {statistics.stdev([parts[n] for _, _, (_, parts) in results]):.5f}" for n in names))
    return 0


def command_point(args):
    config = config_of("quad")
    deck = signoff_decks(config, "quad", args.corner, args.out, args.jobs)[1]
    text = deck_text(deck, seed=args.seed, without_nodeset=args.without_nodeset,
                     control=point_control(args.code, args.level, args.v, every_node=args.nodes is not None))
    name = f"point_{args.corner}_{args.seed}_code{args.code}_level{args.level:g}_v{args.v:g}" + "_without_nodeset" * args.without_nodeset
    run = simulate(deck, args.out / name, text)
    probes = read_probes(run["log"])
    complete = len(probes) == len(POINT_NODES) + len(POINT_CURRENTS)
    if not run["simulated"] or not complete:
        state = f"fails: {run['error'] or 'no probe values'}"
    elif run["routes"]["transient"]:
        state = "ends on the transient fallback, which is no DC solution"
    else:
        state = "converges"
    print(f"quad at {args.corner}, seed {args.seed}, code {args.code}, level {args.level:g}, v {args.v:g}"
          f"{', without the nodeset' if args.without_nodeset else ''}: {state}")
    print(f"solver {route_text(run)}; vmax warnings {run['vmax']}; run {run['folder']}")
    if complete:
        print(", ".join(f"{name} {value:.9g}" for name, value in probes.items()))
        print(f"x = {probes['I(VAMA)'] / probes['I(VAMT)']:.9f}, drains over the tail {1e6 * kcl_error(probes):+.3f} ppm")
    if args.nodes is not None:
        nodes = read_nodes(run["log"], args.nodes)
        if not nodes:
            print(f"no node matches {args.nodes!r}")
        for node, value in sorted(nodes.items()):
            print(f"  {node} {value:.7f}")
    return 0 if state == "converges" else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="cases and draws of the review's mismatch survivors")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="run folder, default build/study/review_draw")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at a time (one thread each)")
    commands = parser.add_subparsers(dest="command", required=True)
    cases = commands.add_parser("cases", help="run the case list and judge each case")
    cases.add_argument("--cases", default=str(ROOT / "tests" / "cases" / "review_draw.csv"))
    cases.add_argument("--only", nargs="+", help="these cases only")
    draw = commands.add_parser("draw", help="run a bench over a list of seeds")
    draw.add_argument("bench", choices=("quad", "fc"))
    draw.add_argument("--corner", required=True)
    draw.add_argument("--seeds", required=True, help="N, N-M, or a comma list of both")
    draw.add_argument("--without-nodeset", action="store_true", help="leave the bench's .nodeset lines out")
    draw.add_argument("--show", nargs="*", default=[], help="figures to print for each sample and to sum up")
    draw.add_argument("--all", action="store_true", help="a line for every sample, not only the failed ones")
    draw.add_argument("--top", type=int, default=6, help="how many of the largest steps and step fits to print")
    parts = commands.add_parser("parts", help="ITAIL's step 3 to 4 split into its segments (fc bench)")
    parts.add_argument("--corner", default="tt")
    parts.add_argument("--seeds", required=True)
    parts.add_argument("--top", type=int, default=12, help="print each sample when there are at most this many")
    point = commands.add_parser("point", help="one operating point of the quad bench, alone")
    point.add_argument("--corner", default="ss_cold")
    point.add_argument("--seed", type=int, required=True)
    point.add_argument("--code", type=int, required=True)
    point.add_argument("--level", type=float, required=True)
    point.add_argument("--v", type=float, required=True)
    point.add_argument("--without-nodeset", action="store_true", help="leave the bench's .nodeset lines out")
    point.add_argument("--nodes", metavar="PATTERN", help="also print every node whose name matches the pattern")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    args.out = args.out.resolve()
    try:
        commands = {"cases": command_cases, "draw": command_draw, "parts": command_parts, "point": command_point}
        return commands[args.command](args)
    except (DrawError, fc_steps.FcBenchError, OSError) as err:
        print(f"review_draw: error: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
