#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# offset_step.py    gain figure against a 5 mV amplifier offset
# -----------------------------------------------------------------------------
"""Shift of the gain figure when one side of both input pairs carries 5 mV.

The source sits between the chopper output G1 and the gates of XM1N and XM1P,
so the chopper carries it as an amplifier offset and not as an input. The
gain deck runs at +/-62.5 mV, one packet in sixteen clocks, with and without
the source. The amplifier comes from its schematic, because the source must
sit on a net inside it, and replaces the one in the signoff netlist.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import drift

ROOT = Path(__file__).resolve().parent.parent
STEP = 5e-3
INPUTS = (-0.0625, 0.0625)
PAIR = ("XM1N", "XM1P")
GATE = "G1"


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def subckt_span(lines, name):
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{name}\b", line, re.IGNORECASE)), None)
    if start is None:
        raise ValueError(f"no subcircuit {name}")
    end = next((index for index in range(start, len(lines))
                if re.match(r"^\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return start, end


def shifted_amp(text):
    lines = text.splitlines()
    start, end = subckt_span(lines, "lifra_amp")
    moved = 0
    for index in range(start, end):
        fields = lines[index].split()
        if fields and fields[0].upper() in PAIR:
            if len(fields) < 5 or fields[2] != GATE:
                raise ValueError(f"{fields[0]} does not have its gate on {GATE}")
            fields[2] = f"{GATE}_STEP"
            lines[index] = " ".join(fields)
            moved += 1
    if moved != len(PAIR):
        raise ValueError(f"found {moved} of the devices {', '.join(PAIR)}")
    lines.insert(end, f"VSTEP {GATE}_STEP {GATE} {{offset_step}}")
    return "\n".join(lines[start:end + 2]) + "\n"


def without_amp(text):
    lines = text.splitlines()
    start, end = subckt_span(lines, "lifra_amp")
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n"


def gain_deck(header, netlist, amp, vin, step):
    body = (ROOT / "benches" / "gain.sp").read_text().splitlines()[1:]
    body = [re.sub(r"^\.param vin=.*", f".param vin={vin}", line) for line in body]
    return "\n".join(["lifra offset step", f".include {header}", netlist, amp,
                      f".param offset_step={step}"] + body) + "\n"


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def largest_shift(gains):
    shifts = [gains[(vin, STEP)] - gains[(vin, 0.0)] for vin in INPUTS]
    return max(shifts, key=abs)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    work = Path(os.environ.get("SIGNOFF_DIR", "build/offset_step"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        amp = shifted_amp((ROOT / "cells" / "lifra_amp.sp").read_text())
        netlist = without_amp(netlist_text)
    except (OSError, ValueError) as error:
        sys.exit(f"offset_step: {error}")

    gains = {}
    for vin in INPUTS:
        for step in (0.0, STEP):
            name = f"gain_{'minus' if vin < 0 else 'plus'}_{int(step * 1e3)}mv"
            deck = work / f"{name}.sp"
            deck.write_text(gain_deck(header, netlist, amp, vin, step))
            run = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT,
                                 capture_output=True, text=True)
            (work / f"{name}.log").write_text(run.stdout + run.stderr)
            if run.returncode != 0:
                sys.exit(f"offset_step: ngspice failed on {deck}")
            try:
                gains[(vin, step)] = drift.figures("gain", run.stdout)["gain_error_pct"]
            except ValueError as error:
                sys.exit(f"offset_step: {name}: {error}")
            print(f"{name}_pct = {gains[(vin, step)]:.6g}")
    print(f"offset_step_shift_pct = {largest_shift(gains):.6g}")


if __name__ == "__main__":
    main()
