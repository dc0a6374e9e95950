import argparse
import re
import sys

try:
    from merloom.bench_output import log_path
except ImportError:
    from bench_output import log_path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")
SAMPLE = re.compile(rf"^ramp ({NUMBER}) ({NUMBER})\s*$")
PROBE = re.compile(rf"^(gm_probe|rb_probe) ({NUMBER}) ({NUMBER})\s*$")

# Fraction of the settled current that counts as started
SHARE = 0.9
DC_FIGURES = ("iref_ua",)


class BiasBenchError(Exception):
    pass


def read_log(text):
    """({figure: value}, [(t, i_ref)], {"gm": [(step, i)], "rb": [(v, i)]}) from the deck's output."""
    figures, samples, probes = {}, [], {"gm": [], "rb": []}
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith(("gm_probe", "rb_probe")):
            m = PROBE.match(line)
            if not m:
                raise BiasBenchError(f"unparsed bench line: {line!r}")
            probes[m.group(1)[:2]].append((float(m.group(2)), float(m.group(3))))
            continue
        if line.startswith("ramp"):
            m = SAMPLE.match(line)
            if not m:
                raise BiasBenchError(f"unparsed bench line: {line!r}")
            samples.append((float(m.group(1)), float(m.group(2))))
            continue
        m = FIGURE.match(line)
        if m and m.group(1) in DC_FIGURES:
            if m.group(1) in figures:
                raise BiasBenchError(f"{m.group(1)} printed twice")
            figures[m.group(1)] = float(m.group(2))
    missing = [f for f in DC_FIGURES if f not in figures]
    if missing:
        raise BiasBenchError(f"the bench printed no value for {', '.join(missing)}")
    if len(samples) < 2:
        raise BiasBenchError(f"{len(samples)} ramp samples; the start time needs the waveform")
    if any(b[0] <= a[0] for a, b in zip(samples, samples[1:])):
        raise BiasBenchError("the ramp samples are not in rising time order")
    return figures, samples, probes


def gm_rb(gm_points, rb_points):
    """(gm, R_B, current at the unstepped bias) of P1's copy. gm is the central difference of the
    copy's current over VSG steps of -s, 0 and +s; R_B is the bar copy's voltage over its current."""
    if len(rb_points) != 1:
        raise BiasBenchError(f"{len(rb_points)} R_B probe lines; the bench prints exactly one")
    volts, amps = rb_points[0]
    if not (volts > 0 and amps > 0):
        raise BiasBenchError(f"R_B probe at {volts:g} V and {amps:g} A: no current through the bar copy")
    points = sorted(gm_points)
    steps = [p[0] for p in points]
    if len(points) != 3 or steps[1] != 0 or not steps[2] > 0 or abs(steps[0] + steps[2]) > 1e-9 * steps[2]:
        raise BiasBenchError(f"gm probe steps {steps} V; the bench prints -s, 0 and +s")
    (low_step, low), (_, middle), (high_step, high) = points
    gm = (high - low) / (high_step - low_step)
    if not gm > 0:
        raise BiasBenchError(f"the copy's current does not rise with VSG ({low:g} A to {high:g} A)")
    return gm, volts / amps, middle


def start_time(settled, samples):
    """Time from the ramp's start after which I_REF stays at or above SHARE of settled, or None if
    it is below that at the last sample. Interpolated between the samples on either side."""
    if not settled > 0:
        raise BiasBenchError(f"settled current {settled:g} A: the DC point has no reference current")
    level = SHARE * settled
    below = [k for k, (_, i) in enumerate(samples) if i < level]
    if not below:
        raise BiasBenchError(f"I_REF is at {samples[0][1]:g} A at t = {samples[0][0]:g} s, above {SHARE * 100:.0f} % before the ramp")
    k = below[-1]
    if k == len(samples) - 1:
        return None
    (t0, i0), (t1, i1) = samples[k], samples[k + 1]
    return t0 + (level - i0) * (t1 - t0) / (i1 - i0)


def figures(dc, samples, probes):
    """[(line, ...)] to print: gm R_B, and the start time or the failure with the highest current reached."""
    gm, r_b, p1 = gm_rb(probes["gm"], probes["rb"])
    settled = dc["iref_ua"] * 1e-6
    t = start_time(settled, samples)
    end_t, end_i = samples[-1]
    out = [
        f"gm_rb = {gm * r_b:.6g}",
        f"gm_us = {gm * 1e6:.6g}",
        f"rb_kohm = {r_b * 1e-3:.6g}",
        f"p1_ua = {p1 * 1e6:.6g}",
        f"iref_end_ua = {end_i * 1e6:.6g}",
    ]
    if t is None:
        peak_t, peak_i = max(samples, key=lambda s: s[1])
        out.append("started = 0")
        out.append(f"* I_REF never stayed at {SHARE * 100:.0f} % of {settled * 1e6:.4g} uA by {end_t * 1e6:.4g} us;"
                   f" highest {peak_i * 1e6:.4g} uA at {peak_t * 1e6:.4g} us")
    else:
        out.append("started = 1")
        out.append(f"t_start_us = {t * 1e6:.6g}")
        out.append(f"* t_start_us to {SHARE * 100:.0f} % of {settled * 1e6:.4g} uA, from the ramp's start")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm R_B and start time of bench bias from the deck's output")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        log = log_path(args.log, BiasBenchError)
        lines = figures(*read_log(log.read_text()))
    except BiasBenchError as err:
        print(f"bias_start: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
