"""XOR of merloom's bare MOS against the kit's SG13_dev nmos/pmos PCell, case by case.

For each line `name,kind,w,l,ng` of the case list (tests/cases/mos_xor.csv):
- the kit's PCell (kind N: nmos, P: pmos) is made with the strings {"w": w, "l": l, "ng": ng} in a
  Layout of technology "sg13g2" at 1 nm database unit;
- merloom's GDS DIR/name.gds (top cell `name`, 1 nm database unit) is read;
- on each layer of COMPARED_LAYERS both sides are flattened and merged, and the area of their XOR is
  reported in um2. Any non-zero area fails the check.

The PCell is made at check time only; nothing of it is written anywhere.

How the kit's library is found:
- inside `klayout -zz` with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, the kit's autorun
  macro has registered SG13_dev before this script runs;
- in plain Python (the venv's klayout module) this module imports the kit's sg13g2_pycell_lib from
  $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python, which registers SG13_dev. No display is needed.

Command lines:
    PYTHONPATH=python build/venv/bin/python -m merloom.xor --cases tests/cases/mos_xor.csv --gds build/bare
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -rd cases=tests/cases/mos_xor.csv -rd gds=build/bare -r python/merloom/xor.py
Exit status: 0 when every case XORs to zero, 1 when a case differs, 2 when the check cannot run.
"""
import argparse
import dataclasses
import os
import pathlib
import re
import sys
import tempfile

import klayout.db as db

from merloom.gds_file import read_one_top_cell

KIT_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
PCELL_OF_KIND = {"N": "nmos", "P": "pmos"}
# The kit draws at 1 nm and merloom writes 1 nm; both sides are compared on this grid.
DBU_UM = 0.001

# (name, GDS layer, GDS datatype). The pmos PCell also draws Substrate 40/0, HeatTrans 51/0 and
# TEXT 63/0; merloom does not draw them, so they are not compared.
COMPARED_LAYERS = (
    ("Activ", 1, 0),
    ("GatPoly", 5, 0),
    ("Cont", 6, 0),
    ("Metal1", 8, 0),
    ("pSD", 14, 0),
    ("NWell", 31, 0),
)

CASE_NAME = re.compile(r"[A-Za-z0-9_]+")
# Without psutil (not in python/requirements.txt) the kit prints this once per #ifdef name it
# meets, 12 lines a load. nmos_code.py and pmos_code.py hold no #ifdef, so it does not change them.
KIT_PSUTIL_WARNING = "Warning: Python package 'psutil' not found!"


class XorError(Exception):
    """The check cannot run: a bad case list, GDS, PCell parameter or kit."""


class XorMismatch(XorError):
    """At least one case has a non-zero XOR area; `results` holds every case's areas."""

    def __init__(self, message, results):
        super().__init__(message)
        self.results = results


@dataclasses.dataclass(frozen=True)
class Case:
    """One line of the case list; w, l and ng stay the strings the PCell is given."""

    name: str
    kind: str
    w: str
    l: str
    ng: str

    def pcell_parameters(self):
        return {"w": self.w, "l": self.l, "ng": self.ng}


def read_cases(path):
    """Parse `name,kind,w,l,ng` lines; '#' starts a comment. Any other line is an error."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise XorError(f"{path}: cannot read the case list: {err.strerror}") from None
    cases, names = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        fields = [f.strip() for f in body.split(",")]
        if len(fields) != 5 or not all(fields):
            raise XorError(f"{path}:{number}: expected 'name,kind,w,l,ng', got {line!r}")
        name, kind, w, l, ng = fields
        if not CASE_NAME.fullmatch(name):
            raise XorError(f"{path}:{number}: case name {name!r} is not [A-Za-z0-9_]+")
        if name in names:
            raise XorError(f"{path}:{number}: case {name!r} appears twice")
        if kind not in PCELL_OF_KIND:
            raise XorError(f"{path}:{number}: kind {kind!r} is neither N nor P")
        names.add(name)
        cases.append(Case(name, kind, w, l, ng))
    if not cases:
        raise XorError(f"{path}: no case")
    return cases


def kit_klayout_dir():
    """$PDK_ROOT/ihp-sg13g2/libs.tech/klayout; PDK_ROOT defaults to /opt/pdk as in the Makefile."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not (path / "python" / "sg13g2_pycell_lib" / "__init__.py").is_file():
        raise XorError(f"{path}: no sg13g2_pycell_lib here; set PDK_ROOT to the kit's root")
    return path


def _replay_stderr_without_psutil_warning(captured):
    captured.seek(0)
    for line in captured.read().decode(errors="replace").splitlines(keepends=True):
        if line.strip() != KIT_PSUTIL_WARNING:
            sys.stderr.write(line)
    sys.stderr.flush()


def _import_kit_pycell_lib():
    """Import sg13g2_pycell_lib as the kit's autorun macro does; the import registers SG13_dev."""
    kit = kit_klayout_dir()
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        entry = str(kit / sub)
        if entry not in sys.path:
            sys.path.append(entry)
    # The kit writes its preprocessed modules as TMPDIR/NAME_pre.py and deletes them; a private
    # directory keeps two checks that run at once from reading each other's half-written files.
    # The kit warns through KLayout's logger, which writes to file descriptor 1 in the venv's
    # module and to 2 inside klayout; both are captured and replayed on stderr without the warning.
    saved_tempdir = tempfile.tempdir
    saved = {fd: os.dup(fd) for fd in (1, 2)}
    with tempfile.TemporaryDirectory(prefix="merloom-xor-kit-") as private, \
            tempfile.TemporaryFile() as captured:
        tempfile.tempdir = private
        sys.stdout.flush()
        sys.stderr.flush()
        for fd in saved:
            os.dup2(captured.fileno(), fd)
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except SystemExit:
            # The kit prints a failing module's traceback and calls sys.exit(1).
            raise XorError(f"{kit}: the kit's sg13g2_pycell_lib failed to load") from None
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for fd, copy in saved.items():
                os.dup2(copy, fd)
                os.close(copy)
            tempfile.tempdir = saved_tempdir
            _replay_stderr_without_psutil_warning(captured)


def kit_library():
    """The registered SG13_dev library; loaded from the kit when nothing registered it yet."""
    library = db.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        _import_kit_pycell_lib()
        library = db.Library.library_by_name(KIT_LIBRARY)
    if library is None:
        raise XorError(f"the kit's sg13g2_pycell_lib loaded but registered no {KIT_LIBRARY} library")
    return library


# The scale letters of the kit's cni Numeric (its _scaleFactors).
KIT_SCALE_LETTERS = "yzafpnumc%kKMGTPEZY"


def kit_numeric(text):
    """The kit's own reading of an engineering string such as 0.15u (its cni Numeric), in metres."""
    from cni.numeric import Numeric  # on sys.path once the kit is loaded
    return float(Numeric(text))


def check_pcell_parameters(pcell, declaration, parameters):
    """Refuse what create_cell would ignore or the PCell would draw wrongly or not at all.

    KLayout drops unknown names from create_cell's dict without a word, and the nmos/pmos code
    draws below its own Wmin/Lmin; both are refused here against the declaration itself.
    """
    declared = {p.name: p for p in declaration.get_parameters()}
    unknown = sorted(set(parameters) - set(declared))
    if unknown:
        raise XorError(f"PCell {pcell} has no parameter {', '.join(map(repr, unknown))}; "
                       f"it declares {', '.join(declared)}")
    values = {}
    for name in ("w", "l", "ng"):
        if name not in parameters:
            raise XorError(f"PCell {pcell}: parameter {name!r} is missing")
        if not isinstance(parameters[name], str):
            raise XorError(f"PCell {pcell}: {name}={parameters[name]!r} is not a string; "
                           f"the PCell takes strings such as {declared[name].default!r}")
    for name in ("w", "l", "Wmin", "Lmin"):
        text = parameters.get(name, declared[name].default)
        # Numeric drops any text after the scale letter, as SPICE does ("2q" reads as 2 m);
        # a letter it does not scale by is a typing error here, not a unit.
        if not re.fullmatch(r"[0-9.+\-e]+[" + KIT_SCALE_LETTERS + r"]?", text):
            raise XorError(f"PCell {pcell}: {name}={text!r} is not a number with at most one "
                           f"scale letter of {KIT_SCALE_LETTERS!r}, such as 0.15u")
        try:
            values[name] = kit_numeric(text)
        except ValueError:
            raise XorError(f"PCell {pcell}: {name}={text!r} is not a number the kit reads "
                           f"(a number and a scale letter, such as 0.15u)") from None
    ng_text = parameters["ng"]
    # The PCell reads ng with int(); "2.0" or "0" would draw nothing.
    if not re.fullmatch(r"[0-9]+", ng_text) or int(ng_text) < 1:
        raise XorError(f"PCell {pcell}: ng={ng_text!r} is not a whole number of gates >= 1")
    ng = int(ng_text)
    finger_w = values["w"] / ng
    # A relative margin keeps 0.15u >= 0.15u from failing on the float sum of 0.15 * 1e-6.
    if finger_w < values["Wmin"] * (1 - 1e-9):
        raise XorError(f"PCell {pcell}: w={parameters['w']!r} over ng={ng} gives "
                       f"{finger_w * 1e6:.4g} um a finger, below Wmin={declared['Wmin'].default}")
    if values["l"] < values["Lmin"] * (1 - 1e-9):
        raise XorError(f"PCell {pcell}: l={parameters['l']!r} is below Lmin={declared['Lmin'].default}")


def kit_cell(kind, parameters):
    """The kit's PCell for `kind` made with `parameters`: (layout, cell), 1 nm database unit."""
    if kind not in PCELL_OF_KIND:
        raise XorError(f"kind {kind!r} is neither N nor P")
    pcell = PCELL_OF_KIND[kind]
    library = kit_library()
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise XorError(f"library {KIT_LIBRARY} has no PCell {pcell}")
    check_pcell_parameters(pcell, declaration, parameters)
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECHNOLOGY
    cell = layout.create_cell(pcell, KIT_LIBRARY, parameters)
    if cell is None:
        raise XorError(f"{KIT_LIBRARY} {pcell}: create_cell returned no cell for {parameters}")
    if cell.bbox().empty():
        # A PCell that raises logs its traceback and leaves the cell empty.
        raise XorError(f"{KIT_LIBRARY} {pcell} drew nothing for {parameters}; "
                       f"the kit's traceback, if any, is on stderr above")
    return layout, cell


def merloom_cell(path, name):
    """merloom's GDS at `path` with its single top cell `name`: (layout, cell)."""
    layout, cell = read_one_top_cell(path, name, XorError,
                                     "; write it with `merloom bare --cases CSV --out DIR`")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise XorError(f"{path}: database unit {layout.dbu} um; merloom writes {DBU_UM} um")
    if cell.bbox().empty():
        raise XorError(f"{path}: top cell {name!r} holds no shape")
    return layout, cell


def layer_region(layout, cell, gds_layer, gds_datatype):
    """Every polygon of cell and its children on gds_layer/gds_datatype, flattened and merged.

    Layers are matched by number alone: the kit names its layers (Activ.drawing), merloom's GDS
    does not. Texts are not polygons and fall out of a Region.
    """
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == (gds_layer, gds_datatype):
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def xor_area_um2(a, b, dbu_um):
    """Area in um2 of the XOR of regions a and b, both in database units of dbu_um."""
    return (a ^ b).area() * dbu_um * dbu_um


def compare_case(case, gds_dir):
    """{layer name: XOR area in um2} of one case, merloom's GDS against the kit's PCell."""
    gds = pathlib.Path(gds_dir) / f"{case.name}.gds"
    ours_layout, ours_top = merloom_cell(gds, case.name)
    ours = {name: layer_region(ours_layout, ours_top, layer, datatype)
            for name, layer, datatype in COMPARED_LAYERS}
    if all(region.is_empty() for region in ours.values()):
        raise XorError(f"{gds}: no shape on any compared layer ({', '.join(ours)})")
    kit_layout, kit_top = kit_cell(case.kind, case.pcell_parameters())
    return {name: xor_area_um2(layer_region(kit_layout, kit_top, layer, datatype), ours[name], DBU_UM)
            for name, layer, datatype in COMPARED_LAYERS}


def differing_layers(areas):
    return {name: area for name, area in areas.items() if area > 0}


def check(cases_path, gds_dir, report=None):
    """Compare every case; return [(case, areas)]; raise XorMismatch if any area is non-zero.

    `report`, when given, is called with each (case, areas) as soon as the case is compared.
    """
    results = []
    for case in read_cases(cases_path):
        areas = compare_case(case, gds_dir)
        results.append((case, areas))
        if report is not None:
            report(case, areas)
    differ = [(case, differing_layers(areas)) for case, areas in results if differing_layers(areas)]
    if differ:
        detail = "; ".join(f"{case.name} ({', '.join(f'{n} {a:.6f} um2' for n, a in layers.items())})"
                           for case, layers in differ)
        raise XorMismatch(f"{len(differ)} of {len(results)} cases differ: {detail}", results)
    return results


def case_line(case, areas):
    """One line a case: its parameters, the XOR area of each layer in um2, ok or DIFFER."""
    verdict = "DIFFER" if differing_layers(areas) else "ok"
    layers = "  ".join(f"{name} {area:.6f}" for name, area in areas.items())
    return f"{case.name:<22} {case.kind} w={case.w} l={case.l} ng={case.ng}  {layers}  um2  {verdict}"


def main(argv):
    parser = argparse.ArgumentParser(
        prog="xor.py", description="XOR merloom's bare MOS GDS against the kit's SG13_dev PCell.")
    parser.add_argument("--cases", required=True, help="case list, lines name,kind,w,l,ng")
    parser.add_argument("--gds", required=True, help="directory of merloom's NAME.gds")
    args = parser.parse_args(argv)

    def report(case, areas):
        print(case_line(case, areas), flush=True)

    try:
        results = check(args.cases, args.gds, report)
    except XorMismatch as err:
        print(f"xor: FAIL {err}", flush=True)
        return 1
    except XorError as err:
        print(f"xor: ERROR {err}", flush=True)
        return 2
    print(f"xor: {len(results)} cases, 0 differ", flush=True)
    return 0


def _klayout_arguments():
    """In `klayout -zz -rd cases=... -rd gds=... -r xor.py`, -rd sets globals of this script."""
    names = ("cases", "gds")
    given = {name: globals()[name] for name in names if isinstance(globals().get(name), str)}
    return [arg for name, value in given.items() for arg in (f"--{name}", value)]


def _inside_klayout_application():
    try:
        import pya
    except ImportError:
        return False
    return hasattr(pya, "Application")


if __name__ == "__main__":
    try:
        arguments = _klayout_arguments() if _inside_klayout_application() else sys.argv[1:]
        status = main(arguments)
    except SystemExit as exit_:
        # argparse exits 2 on a bad command line; keep its status through KLayout as well.
        status = exit_.code if isinstance(exit_.code, int) else 2
    sys.stdout.flush()
    if _inside_klayout_application():
        # sys.exit inside `klayout -r` ends the script, not always the process with its status.
        os._exit(status)
    sys.exit(status)
