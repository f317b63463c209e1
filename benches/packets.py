#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# packets.py    converter counts against the ideal
# -----------------------------------------------------------------------------
"""Count error of the converter from a deck's waveform file.

The deck writes packets.txt with wrdata (single scale, vector names) holding
clk, zero, pulse_up, pulse_down and the bench sources vin, vcm, vrefp, vrefn,
and for the whole macro also count_0 to count_11. The ideal count over N
clocks is N*vin/(2*vref) with vin = VIN - VCM and vref = (VREFP - VREFN)/2.

The packet window starts 32 clocks after ZERO opens because ZERO leaves OUT at VCM,
0.2 V (two packets of charge) from either threshold, and a window that holds
that first approach reads about two counts short.

The deck also writes reset_n and the output of every logic register as
reg_NAME. A register may change only just after a falling clock edge, and
once there; any other change after RESET_N rises is a solver flip.
"""

import os
import sys
from pathlib import Path

CLOCKS = 256
SETTLE = 32

# a register changes within this window about the falling clock's mid-level
EDGE_BEFORE = 5e-9
EDGE_AFTER = 25e-9

SEQUENCER_REGISTERS = ["slot", "armed", "zero", "fire_up", "fire_down", "pulse_up",
                       "pulse_down", "chop"] + [f"burst_{bit}" for bit in range(7)]
COUNTER_REGISTERS = (["sample_sync_0", "sample_sync_1", "sample_sync_2", "overflow_seen",
                      "overload_seen", "overflow", "overload"]
                     + [f"count_{bit}" for bit in range(12)]
                     + [f"count_out_{bit}" for bit in range(12)])


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    if len(columns[names[0]]) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    return columns


def column(table, name):
    if name not in table:
        raise ValueError(f"no column {name}")
    return table[name]


def crossings(time, values, level, rising):
    edges = []
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return edges


def value_at(time, values, moment):
    for k in range(1, len(time)):
        if time[k] >= moment:
            fraction = (moment - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    raise ValueError(f"the run ends before {moment:g} s")


def ideal_count(table, moment, clocks=CLOCKS):
    time = column(table, "time")
    vin = value_at(time, column(table, "vin"), moment) - value_at(time, column(table, "vcm"), moment)
    vref = (value_at(time, column(table, "vrefp"), moment)
            - value_at(time, column(table, "vrefn"), moment)) / 2
    return clocks * vin / (2 * vref)


def logic_level(table):
    return max(column(table, "clk")) / 2


def clock_period(table):
    rises = crossings(column(table, "time"), column(table, "clk"), logic_level(table), True)
    if len(rises) < 3:
        raise ValueError("fewer than three clock edges")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def packet_error(table):
    time = column(table, "time")
    level = logic_level(table)
    openings = crossings(time, column(table, "zero"), level, False)
    if not openings:
        raise ValueError("ZERO never opens")
    period = clock_period(table)
    start = openings[0] - period / 2 + SETTLE * period
    end = start + CLOCKS * period
    if time[-1] < end + period:
        raise ValueError("the run ends before the counting window does")
    ups = [t for t in crossings(time, column(table, "pulse_up"), level, True) if start <= t < end]
    downs = [t for t in crossings(time, column(table, "pulse_down"), level, True) if start <= t < end]
    return len(ups) - len(downs) - ideal_count(table, start)


def captured_count(table):
    level = logic_level(table)
    count = 0
    for bit in range(12):
        if column(table, f"count_{bit}")[-1] > level:
            count |= 1 << bit
    return count - 4096 if count & 2048 else count


def capture_error(table):
    return captured_count(table) - ideal_count(table, column(table, "time")[-1])


def register_flips(table, registers):
    time = column(table, "time")
    level = logic_level(table)
    releases = crossings(time, column(table, "reset_n"), level, True)
    if not releases:
        raise ValueError("RESET_N never rises")
    falls = crossings(time, column(table, "clk"), level, False)
    flips = 0
    for name in registers:
        edges_used = set()
        changes = (crossings(time, column(table, f"reg_{name}"), level, True)
                   + crossings(time, column(table, f"reg_{name}"), level, False))
        for moment in changes:
            if moment <= releases[0] + EDGE_BEFORE:
                continue
            edge = next((index for index, fall in enumerate(falls)
                         if fall - EDGE_BEFORE <= moment <= fall + EDGE_AFTER), None)
            if edge is None or edge in edges_used:
                flips += 1
            else:
                edges_used.add(edge)
    return flips


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("packets", "capture"):
        sys.exit("usage: packets.py packets|capture")
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "packets.txt"
    try:
        table = read_table(path)
        if sys.argv[1] == "packets":
            error = packet_error(table)
            flips = register_flips(table, SEQUENCER_REGISTERS)
        else:
            error = capture_error(table)
            flips = register_flips(table, SEQUENCER_REGISTERS + COUNTER_REGISTERS)
    except (OSError, ValueError) as failure:
        sys.exit(f"packets: {failure}")
    print(f"count_error = {round(error, 6):.6g}")
    print(f"register_flips = {flips}")


if __name__ == "__main__":
    main()
