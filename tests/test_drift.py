# -----------------------------------------------------------------------------
# test_drift.py    gain and offset figures from drifts
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

import drift

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "drift.py"


def log(a_start, a_end, b_start, b_end, step=None):
    text = (f"out_a_start = {a_start}\nout_a_end = {a_end}\n"
            f"out_b_start = {b_start}\nout_b_end = {b_end}\n")
    if step is not None:
        text += f"step_uv = {step}\n"
    return text


def test_gain_known_answer():
    # packets 1 % too large: the balanced run keeps 1 % of the input drift, of opposite sign
    figures = drift.figures("gain", log(0.9, 0.902, 0.9, 0.7))
    assert figures["gain_error_pct"] == pytest.approx(-100 * 0.002 / 0.202, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(-0.990, abs=0.001)


def test_gain_sign_follows_packet_size():
    small = drift.figures("gain", log(0.9, 0.898, 0.9, 0.7))["gain_error_pct"]
    large = drift.figures("gain", log(0.9, 0.902, 0.9, 0.7))["gain_error_pct"]
    assert small > 0 > large


def test_gain_negative_input():
    figures = drift.figures("gain", log(0.9, 0.898, 0.9, 1.1))
    assert figures["gain_error_pct"] == pytest.approx(-0.990, abs=0.001)


def test_offset_known_answer():
    # 150 uV offset: the shorted input drifts 0.15 of the 1 mV step's drift
    figures = drift.figures("offset", log(1.0, 0.99985, 1.0, 0.99885, step=1000))
    assert figures["offset_uv"] == pytest.approx(150, rel=1e-6)


def test_offset_sign():
    figures = drift.figures("offset", log(1.0, 1.00015, 1.0, 0.99915, step=1000))
    assert figures["offset_uv"] == pytest.approx(-150, rel=1e-6)


def test_missing_value_fails():
    with pytest.raises(ValueError, match="out_b_end"):
        drift.figures("gain", "out_a_start = 1\nout_a_end = 1\nout_b_start = 1\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        drift.figures("gain", log(0.9, "nan?", 0.9, 0.7))


def test_equal_drifts_fail():
    with pytest.raises(ValueError, match="undefined"):
        drift.figures("gain", log(0.9, 0.8, 0.9, 0.8))


def test_script_fails_without_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "gain"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_figure(tmp_path):
    (tmp_path / "run.log").write_text("noise line\n" + log(0.9, 0.902, 0.9, 0.7))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "gain"], env=environment,
                            capture_output=True, text=True, check=True)
    assert result.stdout.startswith("gain_error_pct = -0.990")
