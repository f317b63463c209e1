# -----------------------------------------------------------------------------
# test_packets.py    count error from waveform files
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

import packets

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "packets.py"
PERIOD = 1e-6
VDD = 1.8


def square(time, period, start, width, edge=5e-9):
    phase = (time - start) % period if time >= start else period
    if phase < edge:
        return VDD * phase / edge
    if phase < width:
        return VDD
    if phase < width + edge:
        return VDD * (1 - (phase - width) / edge)
    return 0.0


def waveform(path, vin, ups, downs, count=None, zero_open=10.5e-6, end=300e-6):
    """Write a packets.txt with packets starting every given number of slots."""
    names = ["time", "clk", "zero", "pulse_up", "pulse_down", "vin", "vcm", "vrefp", "vrefn"]
    if count is not None:
        names += [f"count_{bit}" for bit in range(12)]
    starts_up = [zero_open + 2 * PERIOD * k for k in ups]
    starts_down = [zero_open + 2 * PERIOD * k for k in downs]
    lines = [" ".join(names)]
    step = PERIOD / 40
    for index in range(int(end / step) + 1):
        t = index * step
        clock = square(t, PERIOD, 0, PERIOD / 2)
        zero = VDD if t < zero_open else 0.0
        up = VDD if any(s <= t < s + PERIOD for s in starts_up) else 0.0
        down = VDD if any(s <= t < s + PERIOD for s in starts_down) else 0.0
        row = [t, clock, zero, up, down, 0.9 + vin, 0.9, 1.4, 0.4]
        if count is not None:
            bits = count & 0xFFF
            row += [VDD if bits >> bit & 1 else 0.0 for bit in range(12)]
        lines.append(" ".join(f"{value:.9g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_half_scale_exact(tmp_path):
    waveform(tmp_path / "p.txt", 0.25, ups=range(0, 200, 2), downs=[], end=330e-6)
    assert packets.packet_error(packets.read_table(tmp_path / "p.txt")) == pytest.approx(0, abs=1e-6)


def test_window_is_256_clocks(tmp_path):
    # a packet in every slot, before and after the window too: 128 counted
    waveform(tmp_path / "p.txt", 0.5, ups=range(-3, 170), downs=[], end=330e-6)
    assert packets.packet_error(packets.read_table(tmp_path / "p.txt")) == pytest.approx(0, abs=1e-6)


def test_window_starts_after_settling(tmp_path):
    # packets only in the first 16 slots after ZERO opens are not counted
    waveform(tmp_path / "p.txt", 0.0, ups=range(0, 16), downs=[], end=330e-6)
    assert packets.packet_error(packets.read_table(tmp_path / "p.txt")) == pytest.approx(0, abs=1e-6)


def test_window_ends_after_256_clocks(tmp_path):
    # slot 16 is the first counted and slot 143 the last
    waveform(tmp_path / "p.txt", 0.0, ups=[16, 143, 144], downs=[], end=330e-6)
    assert packets.packet_error(packets.read_table(tmp_path / "p.txt")) == pytest.approx(2, abs=1e-6)


def test_negative_half_scale_and_missing_packets(tmp_path):
    waveform(tmp_path / "p.txt", -0.25, ups=[], downs=range(16, 140, 2), end=330e-6)
    assert packets.packet_error(packets.read_table(tmp_path / "p.txt")) == pytest.approx(2, abs=1e-6)


def test_up_and_down_are_not_swapped(tmp_path):
    waveform(tmp_path / "p.txt", 0.25, ups=[], downs=range(16, 144, 2), end=330e-6)
    assert packets.packet_error(packets.read_table(tmp_path / "p.txt")) == pytest.approx(-128, abs=1e-6)


def test_capture_signed(tmp_path):
    waveform(tmp_path / "p.txt", -0.45, ups=[], downs=[], count=-115, end=20e-6)
    table = packets.read_table(tmp_path / "p.txt")
    assert packets.captured_count(table) == -115
    assert packets.capture_error(table) == pytest.approx(0.2, abs=1e-6)


def test_capture_positive(tmp_path):
    waveform(tmp_path / "p.txt", 0.1, ups=[], downs=[], count=26, end=20e-6)
    assert packets.capture_error(packets.read_table(tmp_path / "p.txt")) == pytest.approx(0.4, abs=1e-6)


def test_short_run_fails(tmp_path):
    waveform(tmp_path / "p.txt", 0.25, ups=[], downs=[], end=280e-6)
    with pytest.raises(ValueError, match="ends before"):
        packets.packet_error(packets.read_table(tmp_path / "p.txt"))


def test_zero_never_opens_fails(tmp_path):
    waveform(tmp_path / "p.txt", 0.25, ups=[], downs=[], zero_open=1.0, end=30e-6)
    with pytest.raises(ValueError, match="ZERO"):
        packets.packet_error(packets.read_table(tmp_path / "p.txt"))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "p.txt").write_text("time clk zero\n0 0\n")
    with pytest.raises(ValueError):
        packets.read_table(tmp_path / "p.txt")


def test_missing_column_fails(tmp_path):
    (tmp_path / "p.txt").write_text("time clk\n0 0\n1e-6 1.8\n")
    with pytest.raises(ValueError, match="no column"):
        packets.packet_error(packets.read_table(tmp_path / "p.txt"))


def test_script_fails_without_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "packets"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def register_waveform(path, changes, end=20e-6, release=5e-6, registers=("slot",)):
    """Write clk, reset_n and registers that change at the given moments."""
    names = ["time", "clk", "reset_n"] + [f"reg_{name}" for name in registers]
    lines = [" ".join(names)]
    step = PERIOD / 200
    for index in range(int(end / step) + 1):
        t = index * step
        row = [t, square(t, PERIOD, 0, PERIOD / 2), VDD if t >= release else 0.0]
        for name in registers:
            flips = sum(1 for moment in changes.get(name, []) if moment <= t)
            row.append(VDD if flips % 2 else 0.0)
        lines.append(" ".join(f"{value:.9g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def falling_edge(k):
    # the clock's falling ramp ends 0.505 us into cycle k
    return k * PERIOD + PERIOD / 2 + 2e-9


def test_changes_after_falling_edges_are_no_flips(tmp_path):
    register_waveform(tmp_path / "r.txt", {"slot": [falling_edge(k) + 3e-9 for k in range(6, 18)]})
    table = packets.read_table(tmp_path / "r.txt")
    assert packets.register_flips(table, ["slot"]) == 0


def test_change_mid_cycle_is_a_flip(tmp_path):
    register_waveform(tmp_path / "r.txt", {"slot": [falling_edge(6) + 3e-9, 7.2e-6, 9.9e-6]})
    table = packets.read_table(tmp_path / "r.txt")
    assert packets.register_flips(table, ["slot"]) == 2


def test_change_on_rising_edge_is_a_flip(tmp_path):
    register_waveform(tmp_path / "r.txt", {"slot": [k * PERIOD + 3e-9 for k in range(6, 10)]})
    table = packets.read_table(tmp_path / "r.txt")
    assert packets.register_flips(table, ["slot"]) == 4


def test_second_change_at_one_edge_is_a_flip(tmp_path):
    register_waveform(tmp_path / "r.txt", {"slot": [falling_edge(8) + 3e-9, falling_edge(8) + 15e-9,
                                                    falling_edge(9) + 3e-9]})
    table = packets.read_table(tmp_path / "r.txt")
    assert packets.register_flips(table, ["slot"]) == 1


def test_changes_before_release_are_ignored(tmp_path):
    register_waveform(tmp_path / "r.txt", {"slot": [1.3e-6, 2.7e-6, 4.1e-6]})
    table = packets.read_table(tmp_path / "r.txt")
    assert packets.register_flips(table, ["slot"]) == 0


def test_flips_add_over_registers(tmp_path):
    register_waveform(tmp_path / "r.txt", {"slot": [7.2e-6], "zero": [8.3e-6, 9.1e-6]},
                      registers=("slot", "zero"))
    table = packets.read_table(tmp_path / "r.txt")
    assert packets.register_flips(table, ["slot", "zero"]) == 3
    assert packets.register_flips(table, ["zero"]) == 2


def test_missing_register_fails(tmp_path):
    register_waveform(tmp_path / "r.txt", {})
    with pytest.raises(ValueError, match="no column reg_zero"):
        packets.register_flips(packets.read_table(tmp_path / "r.txt"), ["slot", "zero"])


def test_reset_never_released_fails(tmp_path):
    register_waveform(tmp_path / "r.txt", {}, release=1.0)
    with pytest.raises(ValueError, match="RESET_N"):
        packets.register_flips(packets.read_table(tmp_path / "r.txt"), ["slot"])
