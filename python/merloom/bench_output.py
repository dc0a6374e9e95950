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


def window_frequency(rises, maxstep, settle, window, error, steps_per_period=200, settled=1e-4):
    """(f, settling periods) from rising crossing times. The window is the `window` periods after
    `settle`. Settling counts the periods until one first comes within `settled` of the window's.
    Later single periods scatter by about 1e-4 with reltol 1e-4 (the solver's own error), which the
    window's average does not carry, so they are not held to it."""
    if len(rises) < settle + window + 1:
        raise error(f"{len(rises)} crossings, the window needs {settle + window + 1}")
    if any(b <= a for a, b in zip(rises, rises[1:])):
        raise error("the crossings do not rise in time")
    period = (rises[settle + window] - rises[settle]) / window
    if maxstep > period / steps_per_period:
        raise error(f"step {maxstep:g} s is longer than T/{steps_per_period} of the {period:g} s period")
    periods = [b - a for a, b in zip(rises, rises[1:])]
    first = next((k for k, t in enumerate(periods) if abs(t / period - 1) <= settled), len(periods))
    if first > settle:
        raise error(f"the period settles only after {first} periods, the window starts after {settle}")
    return 1 / period, first
