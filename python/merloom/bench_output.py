import os
import pathlib


def log_path(given, error):
    """The deck's output: the path given, or run.log in the run folder that signoff names."""
    if given:
        log = pathlib.Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        raise error("no --log and no $SIGNOFF_DIR: nothing to read")
    if not log.is_file():
        raise error(f"no file {log}")
    return log


def print_figures(result):
    """Each figure as a "name = value" line for signoff, and a comment line with where it was found."""
    for name, (value, where) in result.items():
        print(f"{name} = {value:.6g}")
        print(f"* {name} at {where}")
