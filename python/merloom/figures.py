"""The specification's figure arithmetic for one sweep of f against VCTL.

Definitions: the header of the locked vco limits (signoff/vco.limits.toml):
- f is measured at 9 evenly spaced control voltages from vctl_lo to vctl_hi; f_centre = f(vctl_mid).
- The end line joins (vctl_lo, f(vctl_lo)) and (vctl_hi, f(vctl_hi)).
- lin_err_pct = 100 * max |f(V) - end line(V)| / f_centre over the 9 points.
- tune_up_pct = 100 * (max(f(vctl_lo), f(vctl_hi)) - f_centre) / f_centre; tune_down_pct likewise below.
- lin_ok = 1 where lin_err_pct <= 0.5, else 0.

A sweep with a missing, extra, misplaced or garbled point is an error, never a figure.
"""
import math

POINTS = 9
LIN_ERR_LIMIT_PCT = 0.5
# Control voltages are compared to their grid within this, in volts.
V_TOLERANCE = 1e-9


class FigureError(ValueError):
    """A sweep that cannot give the specification's figures."""


def read_sweep(text):
    """Parse lines 'V f' (volts, hertz); '#' starts a comment. Any other line is an error."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        fields = body.split()
        if len(fields) != 2:
            raise FigureError(f"line {number}: expected 'V f', got {line!r}")
        try:
            v, f = float(fields[0]), float(fields[1])
        except ValueError:
            raise FigureError(f"line {number}: not a number in {line!r}") from None
        points.append((v, f))
    return points


def figures(points, vctl_lo=0.45, vctl_hi=0.75):
    """Figures of a 9-point sweep: f_centre (Hz), lin_err_pct, tune_up_pct, tune_down_pct, lin_ok."""
    if len(points) != POINTS:
        raise FigureError(f"{len(points)} points; the sweep has {POINTS}")
    pts = sorted(points)
    for i, (v, f) in enumerate(pts):
        want = vctl_lo + (vctl_hi - vctl_lo) * i / (POINTS - 1)
        if not (math.isfinite(v) and math.isfinite(f)):
            raise FigureError(f"point {i}: {v!r} V, {f!r} Hz is not finite")
        if abs(v - want) > V_TOLERANCE:
            raise FigureError(f"point {i} at {v} V; the sweep's point is at {want} V")
        if f <= 0:
            raise FigureError(f"point {i}: f = {f} Hz is not positive")
    f = [p[1] for p in pts]
    first, last, centre = f[0], f[-1], f[POINTS // 2]
    worst = max(abs(fi - (first + (last - first) * i / (POINTS - 1))) for i, fi in enumerate(f))
    lin_err = 100.0 * worst / centre
    return {
        "f_centre": centre,
        "lin_err_pct": lin_err,
        "tune_up_pct": 100.0 * (max(first, last) - centre) / centre,
        "tune_down_pct": 100.0 * (centre - min(first, last)) / centre,
        "lin_ok": lin_ok(lin_err),
    }


def lin_ok(lin_err_pct):
    """1 where the linearity row is met (at most 0.5 % of centre), else 0."""
    if not math.isfinite(lin_err_pct):
        raise FigureError(f"lin_err_pct = {lin_err_pct!r} is not finite")
    return 1 if lin_err_pct <= LIN_ERR_LIMIT_PCT else 0
