import argparse
import pathlib
import re
import sys

LIMIT_PCT = 5.0

# Magic writes values as plain floats (2.27227e-15); other writers add a SPICE scale letter
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)F?$", re.IGNORECASE)


class SymmetryError(ValueError):
    pass


def parse_value(text, number):
    match = NUMBER.match(text)
    if not match:
        raise SymmetryError(f"line {number}: capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def logical_lines(text):
    """(first line number, joined text) with '+' continuations folded in."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise SymmetryError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def net_capacitance(text):
    """Total wire capacitance of each net of one extracted subcircuit, in farads.

    A capacitor between two nets counts for both. Device lines are passed over, because their
    junction and gate capacitance is in the model. Any other line stops the check.
    """
    totals, ports, subckts = {}, [], 0
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            subckts += 1
            ports = fields[2:]
        elif word == ".ends":
            continue
        elif word.startswith("x"):
            continue
        elif word.startswith("c"):
            if len(fields) < 4:
                raise SymmetryError(f"line {number}: capacitor without two nets and a value: {line!r}")
            value = parse_value(fields[3], number)
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + value
        elif word.startswith("r"):
            raise SymmetryError(f"line {number}: a resistor splits nets into pieces; extract capacitance only")
        else:
            raise SymmetryError(f"line {number}: cannot read {line!r}")
    if subckts != 1:
        raise SymmetryError(f"expected one .subckt, found {subckts}")
    return totals, ports


def mismatch_pct(first, second):
    return 100.0 * abs(first - second) / max(first, second)


def compare(totals, ports, first, second):
    for net in (first, second):
        if net not in ports and net not in totals:
            raise SymmetryError(f"net {net} is not in the netlist")
        if totals.get(net, 0.0) <= 0.0:
            raise SymmetryError(f"net {net} has no extracted capacitance")
    return totals[first], totals[second], mismatch_pct(totals[first], totals[second])


def read_list(text):
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].split()
        if not body:
            continue
        if len(body) < 2:
            raise SymmetryError(f"list line {number}: expected 'CELL NET:NET [NET:NET ...]', got {line!r}")
        pairs = []
        for field in body[1:]:
            nets = field.split(":")
            if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
                raise SymmetryError(f"list line {number}: {field!r} is not a pair NET:NET")
            pairs.append(tuple(nets))
        entries.append((body[0], pairs))
    if not entries:
        raise SymmetryError("the pair list is empty")
    return entries


def run(list_path, netlist_dir, out=None):
    """Print each pair's capacitances and mismatch; return the count above the limit."""
    out = out or sys.stdout
    list_path = pathlib.Path(list_path)
    if not list_path.is_file():
        raise SymmetryError(f"no pair list at {list_path}")
    failed = total = 0
    for cell, pairs in read_list(list_path.read_text()):
        path = pathlib.Path(netlist_dir) / f"{cell}.spice"
        if not path.is_file():
            raise SymmetryError(f"{cell}: no extracted netlist at {path}")
        try:
            totals, ports = net_capacitance(path.read_text())
            for first, second in pairs:
                c_first, c_second, pct = compare(totals, ports, first, second)
                verdict = "PASS" if pct <= LIMIT_PCT else "FAIL"
                failed += verdict == "FAIL"
                total += 1
                print(f"{verdict} {cell} {first}:{second} {c_first * 1e15:.3f} fF against "
                      f"{c_second * 1e15:.3f} fF, mismatch {pct:.2f} %", file=out)
        except SymmetryError as err:
            raise SymmetryError(f"{cell}: {err}") from None
    print(f"pair symmetry: {total} pairs, {failed} above {LIMIT_PCT:g} %", file=out)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m merloom.pair_symmetry",
                                     description="extracted wire capacitance of matched nets, |C1 - C2| / max")
    parser.add_argument("--list", required=True, help="pair list (signoff/matched_pairs.txt)")
    parser.add_argument("--netlists", required=True, help="folder of extracted CELL.spice")
    args = parser.parse_args(argv)
    try:
        failed = run(args.list, args.netlists)
    except (SymmetryError, OSError, UnicodeDecodeError) as err:
        print(f"pair symmetry: error: {err}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
