import ast
import os
import pathlib
import shlex
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def post_commands(configs):
    """(config, post command split into words) of every [[bench]] with a post script."""
    commands = []
    for config in configs:
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "post" in bench:
                commands.append((config.name, shlex.split(bench["post"])))
    return commands


def script_of(words):
    scripts = [w for w in words if w.endswith(".py")]
    if len(scripts) != 1:
        raise ValueError(f"post command {' '.join(words)!r} names {len(scripts)} .py files, not one")
    return scripts[0]


POSTS = post_commands(CONFIGS)
SCRIPTS = sorted({script_of(words) for _, words in POSTS})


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


def import_problems(path):
    """What keeps a post script from running both as a module and as a plain file; empty if nothing."""
    pairs = fallback_imports(path)
    if not pairs:
        return [f"{path.name}: no try/except import with a plain-file fallback"]
    return [f"{path.name}: the package import gives {package}, the plain-file one {plain}"
            for package, plain in pairs if package != plain]


# POST SCRIPTS OF THE BENCHES
def test_the_benches_name_post_scripts():
    assert CONFIGS, "no signoff/*.toml"
    assert SCRIPTS, "no [[bench]] in signoff/*.toml names a post script"
    for script in SCRIPTS:
        assert (ROOT / script).is_file(), f"post script {script} does not exist"


@pytest.mark.parametrize("script", SCRIPTS)
def test_post_script_has_both_import_branches_with_the_same_names(script):
    assert import_problems(ROOT / script) == []


@pytest.mark.parametrize("config, words", POSTS, ids=lambda v: v if isinstance(v, str) else script_of(v))
def test_runs_as_a_plain_file_and_fails_plainly_without_a_log(config, words, tmp_path):
    # signoff runs a post script as a file, so PYTHONPATH is dropped to keep the package off the path
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    command = [sys.executable] + words[1:] + ["--log", str(tmp_path / "none.log")]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    assert done.returncode == 1, f"{config}: {' '.join(words)} exited {done.returncode}"
    assert "error" in done.stderr and "Traceback" not in done.stderr, done.stderr


# THE CHECK ITSELF
def test_a_fallback_short_of_a_name_is_found(tmp_path):
    bad = tmp_path / "post.py"
    bad.write_text("try:\n    from merloom.bench_output import log_path, print_figures\nexcept ImportError:\n    from bench_output import log_path\n")
    assert fallback_imports(bad) == [(["log_path", "print_figures"], ["log_path"])]
    assert import_problems(bad) == ["post.py: the package import gives ['log_path', 'print_figures'], the plain-file one ['log_path']"]


@pytest.mark.parametrize("text", [
    "from merloom.bench_output import log_path\n",
    "import sys\n",
    "try:\n    import merloom.bench_output\nexcept ImportError:\n    import bench_output\n",
])
def test_a_script_without_the_two_branches_is_reported(text, tmp_path):
    bare = tmp_path / "post.py"
    bare.write_text(text)
    assert import_problems(bare) == ["post.py: no try/except import with a plain-file fallback"]


def test_a_script_with_both_branches_passes(tmp_path):
    good = tmp_path / "post.py"
    good.write_text("try:\n    from merloom.bench_output import log_path\nexcept ImportError:\n    from bench_output import log_path\n")
    assert import_problems(good) == []


def test_post_commands_are_read_from_every_bench(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text('[[bench]]\nname = "x"\npost = "python3 python/merloom/x.py --schematic s.spice"\n'
                      '[[bench]]\nname = "y"\n')
    assert post_commands([config]) == [("a.toml", ["python3", "python/merloom/x.py", "--schematic", "s.spice"])]


@pytest.mark.parametrize("words", [["python3"], ["python3", "a.py", "b.py"]])
def test_a_post_command_without_one_script_is_refused(words):
    with pytest.raises(ValueError, match="not one"):
        script_of(words)


def test_a_garbled_config_fails(tmp_path):
    config = tmp_path / "a.toml"
    config.write_text("[[bench]\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        post_commands([config])
