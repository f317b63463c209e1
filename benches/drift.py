#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# drift.py    gain error and offset from integrator drifts
# -----------------------------------------------------------------------------
"""Figures from the integrator's drift over whole chopper periods.

The deck prints OUT at the start and end of one window for two runs: run A
(balanced packet pattern, or TEST high) and run B (pattern off, or a 1 mV
input step). The ratio D_A/(D_B - D_A) holds neither Ci nor Rin.

The offset deck also holds the chopper in a run C and prints window averages.
Rin is the drop across it over its current in run B, and Ci follows from the
drift step between runs A and B. The charge into SUM that did not come
through Rin (the amplifier's INN and switch leakage) is Ci times the drift
less the Rin charge, for run A (chopper running) and run C (held).
"""

import os
import re
import sys
from pathlib import Path

NAMES = ["out_a_start", "out_a_end", "out_b_start", "out_b_end"]
CHARGE_NAMES = ["window_us", "sum_a", "vcm_a", "rin_volt_b", "rin_amp_b",
                "out_c_start", "out_c_end", "sum_c", "vcm_c", "chop_held_max"]
HELD_LIMIT = 0.1
GAIN_NAMES = [f"out_{run}_{edge}" for run in "abcdzy" for edge in ("start", "end")]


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


def run_drift(values, run):
    return values[f"out_{run}_end"] - values[f"out_{run}_start"]


def gain_ratio(values, run, reference, still=None):
    """Drift ratio of a packet run against its reference, less a still run's drift."""
    drift_run = run_drift(values, run)
    drift_reference = run_drift(values, reference)
    if drift_reference == drift_run:
        raise ValueError("the two runs drift alike, so the ratio is undefined")
    offset = run_drift(values, still) if still else 0.0
    return (drift_run - offset) / (drift_reference - drift_run)


def gain_figures(values):
    high = 100 * gain_ratio(values, "a", "b")
    low = 100 * gain_ratio(values, "c", "d")
    offset_free = 50 * (gain_ratio(values, "a", "b", "z") + gain_ratio(values, "c", "d", "y"))
    return {"gain_error_pct": max(high, low, key=abs),
            "gain_chop_high_pct": high,
            "gain_chop_low_pct": low,
            "gain_offset_free_pct": offset_free}


def sum_charges(values):
    """Charge into SUM besides Rin over the window, chopper running and held, in fC."""
    if values["chop_held_max"] > HELD_LIMIT:
        raise ValueError("CHOP moved in the held run")
    if values["rin_amp_b"] <= 0 or values["rin_volt_b"] <= 0:
        raise ValueError("no current through Rin in the step run")
    window = values["window_us"] * 1e-6
    rin = values["rin_volt_b"] / values["rin_amp_b"]
    drift_a, drift_b, drift_c = (run_drift(values, run) for run in "abc")
    if drift_a == drift_b:
        raise ValueError("the two runs drift alike, so Ci is undefined")
    charge_rin_a = window * (values["vcm_a"] - values["sum_a"]) / rin
    charge_rin_b = window * values["rin_volt_b"] / rin
    charge_rin_c = window * (values["vcm_c"] - values["sum_c"]) / rin
    ci = (charge_rin_b - charge_rin_a) / (drift_a - drift_b)
    return {"sum_charge_running_fc": 1e15 * (-ci * drift_a - charge_rin_a),
            "sum_charge_held_fc": 1e15 * (-ci * drift_c - charge_rin_c)}


def figures(kind, text):
    if kind == "gain":
        return gain_figures(read_values(text, GAIN_NAMES))
    if kind == "offset":
        values = read_values(text, NAMES + ["step_uv"] + CHARGE_NAMES)
        results = {"offset_uv": values["step_uv"] * gain_ratio(values, "a", "b")}
        results.update(sum_charges(values))
        return results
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
