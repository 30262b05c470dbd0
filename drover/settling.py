# ============================================================================
# settling.py: time constant of the settle bench's judged steps
# ============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

# ---------------------------------------------------------------------------
# Settle bench timing (s)
# ---------------------------------------------------------------------------

# start, PH2 rise, normal end and held end of each judged step, as the
# bench's measures take them
STEPS = {
    "step4": (198.5e-9, 225.0e-9, 248.5e-9, 298.5e-9),
    "step6": (298.5e-9, 325.0e-9, 348.5e-9, 398.5e-9),
}

OUTPUTS = ("v(outp)", "v(outn)")

# ---------------------------------------------------------------------------
# Fit limits
# ---------------------------------------------------------------------------

# The window opens after slewing has ended in every netlist and closes
# before the schematic's tail at tt leaves its line.
WINDOW       = (9e-9, 13e-9)       # after the PH2 rise
MIN_POINTS   = 8
MIN_DECAY    = 0.1                 # nepers the line must fall over the window
MAX_RESIDUAL = 0.05                # rms of ln|distance| about the line


class SettlingError(ValueError):
    pass


@dataclass
class Fit:
    tau: float        # s
    residual: float   # rms of ln|distance| about the line
    points: int


@dataclass
class StepFit:
    name: str
    size: float       # V, held end less start
    error_pct: float
    fit: Fit


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def _arrays(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise SettlingError(f"time and voltage differ in shape: {time.shape} and {voltage.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise SettlingError("time or voltage holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SettlingError("time runs backwards")
    return time, voltage


def time_constant(time, voltage, final, start, stop,
                  min_points=MIN_POINTS, min_decay=MIN_DECAY, max_residual=MAX_RESIDUAL):
    """Straight-line fit of ln|voltage - final| against time over
    start <= t <= stop, returned as its time constant and residual."""
    time, voltage = _arrays(time, voltage)
    if not stop > start:
        raise SettlingError(f"window {start:.4g} s to {stop:.4g} s is empty")

    inside = (time >= start) & (time <= stop)
    points = int(np.count_nonzero(inside))
    if points < min_points:
        raise SettlingError(f"{points} points in the window, {min_points} needed")

    distance = voltage[inside] - final
    if not (np.all(distance > 0) or np.all(distance < 0)):
        raise SettlingError("the distance to the final value reaches zero or changes sign in the window")

    # Time is taken from the window's start to keep the fit well conditioned.
    x = time[inside] - start
    y = np.log(np.abs(distance))
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.sqrt(np.mean((y - (slope * x + intercept)) ** 2)))

    decay = -slope * (stop - start)
    if not decay >= min_decay:
        raise SettlingError(f"the distance falls by {decay:.3g} nepers over the window, {min_decay} needed")
    if residual > max_residual:
        raise SettlingError(f"ln|distance| leaves its line by {residual:.3g} rms, {max_residual} allowed")
    return Fit(-1.0 / slope, residual, points)


# ---------------------------------------------------------------------------
# Judged steps
# ---------------------------------------------------------------------------

def _at(time, vout, when):
    if not time[0] <= when <= time[-1]:
        raise SettlingError(f"the waveform ends before {when * 1e9:.1f} ns")
    return float(np.interp(when, time, vout))


def step_fit(time, vout, name, window=WINDOW, **limits):
    """Size, error_pct and time constant of one judged step. The held end
    is the final value, as error_pct takes it."""
    time, vout = _arrays(time, vout)
    begin, rise, end, held = STEPS[name]
    start_value = _at(time, vout, begin)
    end_value = _at(time, vout, end)
    final = _at(time, vout, held)
    size = final - start_value
    if size == 0:
        raise SettlingError(f"{name} has no size")
    error_pct = 100 * abs(end_value - final) / abs(size)
    fit = time_constant(time, vout, final, rise + window[0], rise + window[1], **limits)
    return StepFit(name, size, error_pct, fit)


def judged(steps):
    """The step with the greatest error_pct, the first of equals, as the
    bench judges them."""
    if not steps:
        raise SettlingError("no step to judge")
    worst = steps[0]
    for step in steps[1:]:
        if step.error_pct > worst.error_pct:
            worst = step
    return worst


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SettlingError(f"{path}: {error.strerror}") from error
    if not lines:
        raise SettlingError(f"{path}: empty")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise SettlingError(f"{path}: no header naming time first (wrdata needs wr_singlescale and wr_vecnames)")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SettlingError(f"{path}:{number}: {len(words)} values, {len(names)} named")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SettlingError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise SettlingError(f"{path}: fewer than two time points")
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def steps_of_file(path, window=WINDOW, **limits):
    vectors = read_wrdata(path)
    missing = [name for name in OUTPUTS if name not in vectors]
    if missing:
        raise SettlingError(f"{path}: no {', '.join(missing)}")
    vout = vectors["v(outp)"] - vectors["v(outn)"]
    return [step_fit(vectors["time"], vout, name, window, **limits) for name in STEPS]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def table(steps, pick):
    lines = [f"{'step':<8}{'size (V)':>12}{'error (%)':>12}{'tau (ns)':>10}{'residual':>10}{'points':>8}"]
    for step in steps:
        mark = "  judged" if step is pick else ""
        lines.append(f"{step.name:<8}{step.size:>12.6f}{step.error_pct:>12.6f}{step.fit.tau * 1e9:>10.4f}"
                     f"{step.fit.residual:>10.4f}{step.fit.points:>8d}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drover.settling")
    parser.add_argument("waveform", metavar="WAVEFORM", help="wrdata file of v(outp) and v(outn) from the settle bench")
    parser.add_argument("--window", nargs=2, type=float, metavar=("START", "STOP"),
                        default=[WINDOW[0] * 1e9, WINDOW[1] * 1e9], help="ns after the PH2 rise")
    parser.add_argument("--max-residual", type=float, default=MAX_RESIDUAL)
    args = parser.parse_args(argv)
    window = (args.window[0] * 1e-9, args.window[1] * 1e-9)
    try:
        steps = steps_of_file(args.waveform, window, max_residual=args.max_residual)
        pick = judged(steps)
    except SettlingError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(table(steps, pick))
    print(f"judged {pick.name}: tau {pick.fit.tau * 1e9:.4f} ns, window {args.window[0]:g} to {args.window[1]:g} ns after PH2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
