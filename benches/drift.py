#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# drift.py    gain error and offset from integrator drifts
# -----------------------------------------------------------------------------
"""Figures from the integrator's drift over whole chopper periods.

The deck prints OUT at the start and end of one window for two runs: run A
(balanced packet pattern, or TEST high) and run B (pattern off, or a 1 mV
input step). The ratio D_A/(D_B - D_A) holds neither Ci nor Rin.
"""

import os
import re
import sys
from pathlib import Path

NAMES = ["out_a_start", "out_a_end", "out_b_start", "out_b_end"]


def read_values(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return values


def drift_ratio(values):
    drift_a = values["out_a_end"] - values["out_a_start"]
    drift_b = values["out_b_end"] - values["out_b_start"]
    if drift_b == drift_a:
        raise ValueError("the two runs drift alike, so the ratio is undefined")
    return drift_a / (drift_b - drift_a)


def figures(kind, text):
    if kind == "gain":
        values = read_values(text, NAMES)
        return {"gain_error_pct": 100 * drift_ratio(values)}
    if kind == "offset":
        values = read_values(text, NAMES + ["step_uv"])
        return {"offset_uv": values["step_uv"] * drift_ratio(values)}
    raise ValueError(f"unknown figure kind {kind}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: drift.py gain|offset")
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        results = figures(sys.argv[1], log.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"drift: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
