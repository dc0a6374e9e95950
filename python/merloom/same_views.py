import argparse
import pathlib
import sys

KINDS = (("spice", ".spice"), ("lef", ".lef"), ("gds", ".gds"), ("gds", ".json"))  # .json: the cell manifest

# GDS record types
HEADER = 0x00
BGNLIB = 0x01
ENDLIB = 0x04
BGNSTR = 0x05
DATED = {BGNLIB: "BGNLIB", BGNSTR: "BGNSTR"}
DATE_BYTES = 24  # two dates of six 2-byte integers each


class ViewError(Exception):
    pass


def masked_gds(data, where):
    """The stream with the dates of BGNLIB and BGNSTR set to zero, and how many dates were masked."""
    if len(data) < 4 or data[2] != HEADER:
        raise ViewError(f"{where}: not a GDS stream (no HEADER record at its start)")
    out = bytearray(data)
    masked = 0
    offset = 0
    while True:
        if offset + 4 > len(data):
            raise ViewError(f"{where}: stream ends at byte {offset} without ENDLIB")
        length = int.from_bytes(data[offset:offset + 2], "big")
        kind = data[offset + 2]
        if length < 4 or length % 2 or offset + length > len(data):
            raise ViewError(f"{where}: bad record length {length} at byte {offset}")
        if kind in DATED:
            if length - 4 != DATE_BYTES:
                raise ViewError(f"{where}: {DATED[kind]} at byte {offset} holds {length - 4} bytes, not {DATE_BYTES}")
            out[offset + 4:offset + length] = bytes(DATE_BYTES)
            masked += 1
        offset += length
        if kind == ENDLIB:
            break

    # Padding after ENDLIB is compared as it stands.
    return bytes(out), masked


def first_difference(a, b):
    for i, (x, y) in enumerate(zip(a, b)):
        if x != y:
            return i
    return min(len(a), len(b))


def compare_file(before, after):
    """(same, text) for one view written before and after a change."""
    a, b = before.read_bytes(), after.read_bytes()
    note = ""
    if before.suffix == ".gds":
        a, dates_a = masked_gds(a, str(before))
        b, dates_b = masked_gds(b, str(after))
        note = f" but for {dates_a} dates" if dates_a == dates_b else ""
        if dates_a != dates_b:
            return False, f"DIFFER: {dates_a} dated records before, {dates_b} after"
    if a == b:
        return True, "same" + note
    return False, f"DIFFER at byte {first_difference(a, b)} (sizes {len(a)} and {len(b)})"


def compare(before, after):
    """One line a view file, and the count of files that differ or could not be compared."""
    before, after = pathlib.Path(before), pathlib.Path(after)
    lines, bad = [], 0
    for folder, suffix in KINDS:
        names = {}
        for side in (before, after):
            path = side / folder
            if not path.is_dir():
                raise ViewError(f"no folder {path}")
            names[side] = {p.name for p in path.glob(f"*{suffix}")}
            if not names[side]:
                raise ViewError(f"{path}: no {suffix} files")
        for name in sorted(names[before] | names[after]):
            if name not in names[before] or name not in names[after]:
                side = before if name in names[before] else after
                lines.append(f"{folder}/{name}: DIFFER: only in {side}")
                bad += 1
                continue
            same, text = compare_file(before / folder / name, after / folder / name)
            lines.append(f"{folder}/{name}: {text}")
            bad += not same
    return lines, bad


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the SPICE, LEF, GDS and manifest views of two builds; "
                                                 "GDS dates of BGNLIB and BGNSTR are left out")
    parser.add_argument("before", help="a build folder holding spice/, lef/ and gds/")
    parser.add_argument("after", help="the build folder to compare with it")
    args = parser.parse_args(argv)
    try:
        lines, bad = compare(args.before, args.after)
    except (ViewError, OSError) as err:
        print(f"same_views: error: {err}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"same_views: {len(lines)} files, {len(lines) - bad} same, {bad} differ")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
