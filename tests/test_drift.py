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


def log(a_start, a_end, b_start, b_end, step=None, late=None, still=(0.9, 0.9, 0.9, 0.9)):
    text = (f"out_a_start = {a_start}\nout_a_end = {a_end}\n"
            f"out_b_start = {b_start}\nout_b_end = {b_end}\n")
    c_start, c_end, d_start, d_end = late or (a_start, a_end, b_start, b_end)
    text += (f"out_c_start = {c_start}\nout_c_end = {c_end}\n"
             f"out_d_start = {d_start}\nout_d_end = {d_end}\n")
    z_start, z_end, y_start, y_end = still
    text += (f"out_z_start = {z_start}\nout_z_end = {z_end}\n"
             f"out_y_start = {y_start}\nout_y_end = {y_end}\n")
    if step is not None:
        text += f"step_uv = {step}\n"
    return text


# Ci 20 pF, Rin 500 kOhm, 20 us window. Run A: 50 uV across Rin (2 fC) and
# -5 fC from elsewhere. Run B: 1 mV across Rin (40 fC), the same -5 fC.
# Run C: SUM 2 mV above VCM (-80 fC) and -0.5 fC from elsewhere.
CHARGE_VALUES = {"window_us": 20, "sum_a": 0.89995, "vcm_a": 0.9,
                 "rin_volt_b": 1e-3, "rin_amp_b": 2e-9,
                 "out_c_start": 0.9, "out_c_end": 0.904025,
                 "sum_c": 0.902, "vcm_c": 0.9, "chop_held_max": 0.0}


def offset_lines(**changes):
    values = dict(CHARGE_VALUES, **changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def charge_log(**changes):
    text = (f"out_a_start = 0.9\nout_a_end = 0.90015\n"
            f"out_b_start = 0.9\nout_b_end = 0.89825\nstep_uv = 1000\n")
    return text + offset_lines(**changes)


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


def offset_log(a_start, a_end, b_start, b_end):
    text = (f"out_a_start = {a_start}\nout_a_end = {a_end}\n"
            f"out_b_start = {b_start}\nout_b_end = {b_end}\nstep_uv = 1000\n")
    return text + offset_lines()


def test_offset_known_answer():
    # 150 uV offset: the shorted input drifts 0.15 of the 1 mV step's drift
    figures = drift.figures("offset", offset_log(1.0, 0.99985, 1.0, 0.99885))
    assert figures["offset_uv"] == pytest.approx(150, rel=1e-6)


def test_offset_sign():
    figures = drift.figures("offset", offset_log(1.0, 1.00015, 1.0, 0.99915))
    assert figures["offset_uv"] == pytest.approx(-150, rel=1e-6)


def test_sum_charge_known_answer():
    figures = drift.figures("offset", charge_log())
    assert figures["sum_charge_running_fc"] == pytest.approx(-5, rel=1e-6)
    assert figures["sum_charge_held_fc"] == pytest.approx(-0.5, rel=1e-6)


def test_sum_charge_sign():
    # SUM 50 uV above VCM (-2 fC through Rin) and +5 fC from elsewhere
    text = charge_log(sum_a=0.90005).replace("out_a_end = 0.90015", "out_a_end = 0.89985")
    text = text.replace("out_b_end = 0.89825", "out_b_end = 0.89775")
    figures = drift.figures("offset", text)
    assert figures["sum_charge_running_fc"] == pytest.approx(5, rel=1e-6)


def test_chopper_not_held_fails():
    with pytest.raises(ValueError, match="held"):
        drift.figures("offset", charge_log(chop_held_max=1.8))


def test_missing_charge_value_fails():
    text = charge_log().replace("rin_amp_b", "rin_amp")
    with pytest.raises(ValueError, match="rin_amp_b"):
        drift.figures("offset", text)


def test_missing_value_fails():
    with pytest.raises(ValueError, match="out_b_end"):
        drift.figures("gain", "out_a_start = 1\nout_a_end = 1\nout_b_start = 1\n")
    with pytest.raises(ValueError, match="out_y_end"):
        drift.figures("gain", log(0.9, 0.902, 0.9, 0.7).replace("out_y_end", "out_y_stop"))


def test_gain_takes_worse_alignment_in_both_orders():
    # one alignment 1 % large, the other 0.5 % small
    large, small = (0.9, 0.902, 0.9, 0.7), (0.9, 0.899, 0.9, 0.7)
    first = drift.figures("gain", log(*large, late=small))
    second = drift.figures("gain", log(*small, late=large))
    assert first["gain_error_pct"] == pytest.approx(-0.990, abs=0.001)
    assert second["gain_error_pct"] == pytest.approx(-0.990, abs=0.001)
    assert first["gain_chop_high_pct"] == pytest.approx(-0.990, abs=0.001)
    assert first["gain_chop_low_pct"] == pytest.approx(0.502, abs=0.001)
    assert second["gain_chop_low_pct"] == pytest.approx(-0.990, abs=0.001)


def test_offset_free_gain_removes_still_drift():
    # the still run drifts +1 mV, all of it offset: the offset-free figure is zero
    figures = drift.figures("gain", log(0.9, 0.901, 0.9, 0.701, still=(0.9, 0.901, 0.9, 0.901)))
    assert figures["gain_error_pct"] == pytest.approx(-0.5, abs=0.001)
    assert figures["gain_offset_free_pct"] == pytest.approx(0.0, abs=1e-9)
    figures = drift.figures("gain", log(0.9, 0.901, 0.9, 0.701, still=(0.9, 0.899, 0.9, 0.899)))
    assert figures["gain_offset_free_pct"] == pytest.approx(-1.0, abs=0.001)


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
