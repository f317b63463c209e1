#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gmid.py    gm/ID sizing tables from the kit's MOS models
# -----------------------------------------------------------------------------
"""Sweep VGS of one unit device per type and length and write a table a file.

Each row gives the current density and the small-signal ratios that sizing
uses: gm/ID, intrinsic gain gm/gds, transit frequency and threshold.
"""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
WIDTH = 5.0

DEVICES = {
    "nfet_01v8":     ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8":     ("p", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8]),
}
PARAMETERS = ["id", "gm", "gds", "cgg", "vth"]


def deck(device, polarity, length, corner, temp, vds, vsb):
    model = f"sky130_fd_pr__{device}"
    inner = f"@m.xm1.m{model}"
    sign = 1 if polarity == "n" else -1
    saves = " ".join(f"{inner}[{p}]" for p in PARAMETERS)
    return f"""gm/ID table {device} l={length}
.lib {LIBRARY} {corner}
.temp {temp}
VG G 0 0
VD D 0 {sign * vds}
VB B 0 {-sign * vsb}
XM1 D G 0 B {model} w={WIDTH} l={length} nf=1 ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
save {saves}
dc VG 0 {sign * 1.8} {sign * 0.01}
wrdata table.txt {saves}
.endc
.end
"""


def sweep(device, polarity, length, corner, temp, vds, vsb):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder)
        (path / "table.sp").write_text(deck(device, polarity, length, corner, temp, vds, vsb))
        result = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder,
                                capture_output=True, text=True)
        data = path / "table.txt"
        if result.returncode != 0 or not data.exists():
            sys.exit(f"gmid: ngspice failed on {device} l={length}\n{result.stdout[-2000:]}")
        rows = []
        for line in data.read_text().split("\n"):
            fields = line.split()
            if not fields:
                continue
            values = [float(fields[2 * k + 1]) for k in range(len(PARAMETERS))]
            vgs = abs(float(fields[0]))
            rows.append((vgs, *values))
    return rows


def table(device, polarity, length, corner, temp, vds, vsb):
    lines = ["vgs id_per_um gm_id gm_gds ft_mhz vth"]
    for vgs, current, gm, gds, cgg, vth in sweep(device, polarity, length, corner, temp, vds, vsb):
        current = abs(current)
        if current < 1e-15 or gds <= 0 or cgg <= 0:
            continue
        ft = gm / (2 * 3.141592653589793 * abs(cgg)) / 1e6
        lines.append(f"{vgs:.3f} {current / WIDTH:.4e} {gm / current:.3f} {gm / gds:.1f} "
                     f"{ft:.3f} {abs(vth):.4f}")
    if len(lines) < 50:
        sys.exit(f"gmid: too few points for {device} l={length}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default="tt:27,ss:-40,ff:85",
                        help="process:temperature pairs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--vsb", type=float, default=0.0)
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for pair in arguments.corners.split(","):
            corner, temp = pair.split(":")
            for device, (polarity, lengths) in DEVICES.items():
                for length in lengths:
                    name = out / f"{device}_l{length:g}_{corner}.txt"
                    jobs[name] = pool.submit(table, device, polarity, length, corner,
                                             float(temp), arguments.vds, arguments.vsb)
        for name, job in jobs.items():
            name.write_text(job.result())
            print(f"gmid: wrote {name}")


if __name__ == "__main__":
    main()
