import pytest

from merloom.pair_symmetry import (LIMIT_PCT, SymmetryError, compare, main, mismatch_pct, net_capacitance,
                                   read_list, run)

# the form Magic writes: devices, then one capacitor a net pair
PAIR = """* pair, extracted by Magic
.subckt pair GA GB S DA DB VSS
X0 S GA DA VSS sg13_lv_nmos w=1u l=0.5u
X1 S GB DB VSS sg13_lv_nmos w=1u l=0.5u
Cw0 DA DB {da_db}
Cw1 DA S {da_s}
Cw2 DB S {db_s}
Cw3 DA VSS 1e-16
Cw4 DB VSS 1e-16
Cw5 GA GB 2e-15
Cw6 GA VSS 1e-15
Cw7 GB VSS 1e-15
.ends pair
"""


def pair_text(da_s, db_s, da_db=2e-15):
    return PAIR.format(da_db=da_db, da_s=da_s, db_s=db_s)


def write_case(tmp_path, text, cell="pair", pairs="DA:DB GA:GB"):
    netlists = tmp_path / "netlists"
    netlists.mkdir(exist_ok=True)
    (netlists / f"{cell}.spice").write_text(text)
    listing = tmp_path / "pairs.txt"
    listing.write_text(f"{cell} {pairs}\n")
    return listing, netlists


def test_a_capacitor_counts_for_both_its_nets():
    # DA: 2 fF to DB, 3 fF to S, 0.1 fF to VSS = 5.1 fF; DB: 2 + 1 + 0.1 = 3.1 fF
    totals, ports = net_capacitance(pair_text(3e-15, 1e-15))
    assert totals["DA"] == pytest.approx(5.1e-15)
    assert totals["DB"] == pytest.approx(3.1e-15)
    assert ports == ["GA", "GB", "S", "DA", "DB", "VSS"]
    # 2.0 / 5.1 = 39.2 %: the difference over the larger, not over the smaller (64.5 %)
    assert compare(totals, ports, "DA", "DB")[2] == pytest.approx(39.2157, abs=1e-3)


def test_mismatch_is_the_same_in_both_orders():
    assert mismatch_pct(5.0, 4.0) == mismatch_pct(4.0, 5.0) == pytest.approx(20.0)


@pytest.mark.parametrize("fraction, verdict, code", [(0.0501, "FAIL", 1), (0.0499, "PASS", 0)])
def test_limit_is_five_percent_of_the_larger(tmp_path, capsys, fraction, verdict, code):
    # DA = 5.1 fF and DB = 2.1 fF + DB-S, so DB-S = 3.0 fF - d * 5.1 fF gives a mismatch of d
    db_s = 3.0e-15 - fraction * 5.1e-15
    listing, netlists = write_case(tmp_path, pair_text(3e-15, db_s))
    assert main(["--list", str(listing), "--netlists", str(netlists)]) == code
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith(f"{verdict} pair DA:DB 5.100 fF against")
    assert LIMIT_PCT == 5.0


@pytest.mark.parametrize("da_s, db_s", [(3e-15, 1e-15), (1e-15, 3e-15)])
def test_either_net_larger_fails(tmp_path, capsys, da_s, db_s):
    listing, netlists = write_case(tmp_path, pair_text(da_s, db_s))
    assert run(listing, netlists) == 1
    assert "mismatch 39.22 %" in capsys.readouterr().out


def test_worst_cell_of_two_is_reported_in_either_order(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "good.spice").write_text(pair_text(3e-15, 3e-15).replace("pair", "good"))
    (netlists / "bad.spice").write_text(pair_text(3e-15, 2e-15).replace("pair", "bad"))
    for order in (("good", "bad"), ("bad", "good")):
        listing = tmp_path / "pairs.txt"
        listing.write_text("".join(f"{c} DA:DB\n" for c in order))
        assert run(listing, netlists) == 1
        lines = capsys.readouterr().out.splitlines()
        assert [line.split()[1] for line in lines if line.startswith("FAIL")] == ["bad"]


def test_continuation_lines_and_scale_letters_are_read():
    text = ".subckt p DA DB\nCw0 DA\n+ DB 2f\nCw1 DA 0 1.5fF\nCw2 DB 0 1500a\n.ends\n"
    totals, _ = net_capacitance(text)
    assert totals["DA"] == pytest.approx(3.5e-15)
    assert totals["DB"] == pytest.approx(3.5e-15)


@pytest.mark.parametrize("text, message", [
    (pair_text(3e-15, 1e-15).replace("Cw1 DA S 3e-15", "Cw1 DA S 3e-1x5"), "is not a number"),
    (pair_text(3e-15, 1e-15).replace("Cw1 DA S 3e-15", "Cw1 DA S"), "without two nets and a value"),
    (pair_text(3e-15, 1e-15) + "R0 DA DB 10\n", "extract capacitance only"),
    (pair_text(3e-15, 1e-15).replace("X1 ", "M1 "), "cannot read"),
    (pair_text(3e-15, 1e-15).replace(".subckt pair", ".subcircuit pair"), "cannot read"),
    ("Cw0 DA DB 1e-15\n", "expected one .subckt"),
    ("", "expected one .subckt"),
    ("+ DA DB 1e-15\n", "continuation with nothing before it"),
])
def test_garbled_netlists_fail(tmp_path, capsys, text, message):
    listing, netlists = write_case(tmp_path, text)
    assert main(["--list", str(listing), "--netlists", str(netlists)]) == 2
    assert message in capsys.readouterr().err


def test_a_missing_net_fails(tmp_path, capsys):
    listing, netlists = write_case(tmp_path, pair_text(3e-15, 1e-15), pairs="DA:DC")
    assert main(["--list", str(listing), "--netlists", str(netlists)]) == 2
    assert "net DC is not in the netlist" in capsys.readouterr().err


def test_a_net_without_capacitance_fails(tmp_path, capsys):
    text = pair_text(3e-15, 1e-15).replace("Cw2 DB S 1e-15\n", "").replace("Cw4 DB VSS 1e-16\n", "")
    text = text.replace("Cw0 DA DB 2e-15\n", "")
    listing, netlists = write_case(tmp_path, text)
    assert main(["--list", str(listing), "--netlists", str(netlists)]) == 2
    assert "net DB has no extracted capacitance" in capsys.readouterr().err


def test_missing_files_fail(tmp_path, capsys):
    listing, netlists = write_case(tmp_path, pair_text(3e-15, 3e-15))
    assert main(["--list", str(tmp_path / "none.txt"), "--netlists", str(netlists)]) == 2
    listing.write_text("other DA:DB\n")
    assert main(["--list", str(listing), "--netlists", str(netlists)]) == 2
    assert "no extracted netlist" in capsys.readouterr().err
    (netlists / "pair.spice").write_bytes(b"\xff\xfe\x00garbage")
    listing.write_text("pair DA:DB\n")
    assert main(["--list", str(listing), "--netlists", str(netlists)]) == 2


@pytest.mark.parametrize("text", ["", "# only a comment\n", "pair\n", "pair DA\n", "pair DA:DA\n", "pair DA:DB:S\n", "pair :DB\n"])
def test_garbled_lists_fail(text):
    with pytest.raises(SymmetryError):
        read_list(text)
