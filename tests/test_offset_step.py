# -----------------------------------------------------------------------------
# test_offset_step.py    netlist edits and figure of the offset step bench
# -----------------------------------------------------------------------------

import pytest

import offset_step

AMP = """* amplifier
.subckt lifra_amp AVDD AVSS INP INN OUT CHOP ZERO IBIAS DNW
XM1N  FT1 G1 TN AVSS sky130_fd_pr__nfet_01v8 w=8 l=1
XM2N  FT2 G2 TN AVSS sky130_fd_pr__nfet_01v8 w=8 l=1
XM1P  FB1 G1 TP TP   sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XM2P  FB2 G2 TP TP   sky130_fd_pr__pfet_01v8_lvt w=10 l=1
XIN1  INN CHB G1 INP sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends lifra_amp
"""


def test_step_moves_only_one_side():
    amp = offset_step.shifted_amp(AMP)
    assert "XM1N FT1 G1_STEP TN" in amp
    assert "XM1P FB1 G1_STEP TP" in amp
    assert "XM2N  FT2 G2 TN" in amp
    assert "XIN1  INN CHB G1 INP" in amp
    assert "VSTEP G1_STEP G1 {offset_step}" in amp
    assert amp.rstrip().endswith(".ends lifra_amp")
    assert amp.index("VSTEP") < amp.index(".ends")


def test_missing_pair_device_fails():
    with pytest.raises(ValueError, match="1 of the devices"):
        offset_step.shifted_amp(AMP.replace("XM1P  FB1 G1 TP TP   sky130_fd_pr__pfet_01v8_lvt w=10 l=1\n", ""))


def test_gate_off_g1_fails():
    with pytest.raises(ValueError, match="gate"):
        offset_step.shifted_amp(AMP.replace("XM1N  FT1 G1 TN", "XM1N  FT1 G2 TN"))


def test_missing_subckt_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        offset_step.shifted_amp("* nothing\n")


def test_amp_removed_from_netlist():
    netlist = ".subckt other A\nR1 A 0 1\n.ends\n" + AMP + ".subckt last B\nR2 B 0 1\n.ends\n"
    rest = offset_step.without_amp(netlist)
    assert "lifra_amp" not in rest
    assert ".subckt other A" in rest and ".subckt last B" in rest


def test_largest_shift_keeps_sign_in_both_orders():
    minus, plus = offset_step.INPUTS
    step = offset_step.STEP
    gains = {(minus, 0.0): 0.30, (minus, step): 0.33, (plus, 0.0): -0.10, (plus, step): -0.18}
    assert offset_step.largest_shift(gains) == pytest.approx(-0.08)
    gains = {(minus, 0.0): 0.30, (minus, step): 0.22, (plus, 0.0): -0.10, (plus, step): -0.07}
    assert offset_step.largest_shift(gains) == pytest.approx(-0.08)
    gains = {(minus, 0.0): 0.30, (minus, step): 0.31, (plus, 0.0): -0.10, (plus, step): -0.04}
    assert offset_step.largest_shift(gains) == pytest.approx(0.06)


def test_missing_run_fails():
    minus, plus = offset_step.INPUTS
    with pytest.raises(KeyError):
        offset_step.largest_shift({(minus, 0.0): 0.3, (minus, offset_step.STEP): 0.3, (plus, 0.0): 0.1})
