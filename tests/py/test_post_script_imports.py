import ast
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPTS = sorted((ROOT / "python" / "merloom").glob("*.py"))


def fallback_imports(path):
    """(names from the package, names from the plain-file fallback) of each try/except import."""
    pairs = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Try) and node.handlers:
            first = [n for n in node.body if isinstance(n, ast.ImportFrom)]
            second = [n for h in node.handlers for n in h.body if isinstance(n, ast.ImportFrom)]
            if first and second:
                names = lambda nodes: sorted(a.asname or a.name for n in nodes for a in n.names)
                pairs.append((names(first), names(second)))
    return pairs


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda p: p.name)
def test_both_import_branches_bind_the_same_names(script):
    for package, plain in fallback_imports(script):
        assert package == plain, f"{script.name}: the package import gives {package}, the plain-file one {plain}"


def test_a_fallback_short_of_a_name_is_found(tmp_path):
    bad = tmp_path / "post.py"
    bad.write_text("try:\n    from merloom.bench_output import log_path, print_figures\nexcept ImportError:\n    from bench_output import log_path\n")
    assert fallback_imports(bad) == [(["log_path", "print_figures"], ["log_path"])]


@pytest.mark.parametrize("name", ["ctl_linearity", "ring_fit", "fc_steps", "bias_start", "buffer_duty"])
def test_runs_as_a_plain_file_and_fails_plainly_without_a_log(name, tmp_path):
    # signoff runs a post script as a file, so the package is not on the path
    script = ROOT / "python" / "merloom" / f"{name}.py"
    done = subprocess.run([sys.executable, str(script), "--log", str(tmp_path / "none.log")], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 1
    assert "error" in done.stderr and "Traceback" not in done.stderr
