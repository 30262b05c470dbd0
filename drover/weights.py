# ============================================================================
# weights.py: DAC element weight spread, post script of the cap bench
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

ELEMENTS = 15


class WeightError(ValueError):
    pass


def spread_pct(weights):
    """100 x sample standard deviation / mean."""
    values = [float(w) for w in weights]
    if len(values) != ELEMENTS:
        raise WeightError(f"expected {ELEMENTS} weights, got {len(values)}")
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise WeightError(f"weights must be finite and positive: {values}")
    mean = sum(values) / len(values)
    variance = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return 100.0 * math.sqrt(variance) / mean


def side_spreads(p_weights, n_weights):
    p = spread_pct(p_weights)
    n = spread_pct(n_weights)
    return {"spread_p_pct": p, "spread_n_pct": n, "weight_spread_pct": max(p, n)}


_LINE = re.compile(r"^\s*(w[pn])\s*=\s*\((.*)\)\s*$")


def read_weights(path):
    """Weights as ngspice prints them: 'wp = ( w0 w1 ... )', then wn."""
    path = Path(path)
    if not path.is_file():
        raise WeightError(f"weight file missing: {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = _LINE.match(line)
        if not match:
            raise WeightError(f"unparsed line in {path}: {line.strip()[:80]}")
        name, body = match.groups()
        if name in found:
            raise WeightError(f"{name} given twice in {path}")
        try:
            found[name] = [float(token) for token in body.split()]
        except ValueError as error:
            raise WeightError(f"garbled {name} in {path}: {error}") from error
    for name in ("wp", "wn"):
        if name not in found:
            raise WeightError(f"{name} missing from {path}")
        if len(found[name]) != ELEMENTS:
            raise WeightError(f"{name} has {len(found[name])} weights, not {ELEMENTS}")
    return found["wp"], found["wn"]


def figures(p_weights, n_weights):
    result = side_spreads(p_weights, n_weights)
    every = list(p_weights) + list(n_weights)
    result["unit_ff"] = 1e15 * sum(every) / len(every)
    result["side_ratio_pct"] = 100.0 * (sum(p_weights) / sum(n_weights) - 1.0)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "weights.txt"
    else:
        print("weights: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        p_weights, n_weights = read_weights(path)
        values = figures(p_weights, n_weights)
    except WeightError as error:
        print(f"weights: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
