# -----------------------------------------------------------------------------
# lifra_amp.py    layout of the chopped integrator amplifier
# -----------------------------------------------------------------------------

import argparse
import os
import statistics
from pathlib import Path

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# name: (model, drain, gate, source, body, w, l), as in cells/lifra_amp.sp.

DEVICES = {
    "XKN1": ("nfet",  "CHN",   "CHOP",  "AVSS",  "AVSS", 0.42, 0.15),
    "XKP1": ("pfet",  "CHN",   "CHOP",  "AVDD",  "AVDD", 0.84, 0.15),
    "XKN2": ("nfet",  "CHP",   "CHN",   "AVSS",  "AVSS", 0.42, 0.15),
    "XKP2": ("pfet",  "CHP",   "CHN",   "AVDD",  "AVDD", 0.84, 0.15),

    "XGS1": ("pfet",  "RPS",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XGP1": ("pfet",  "RP",    "CHP",   "RPS",   "AVDD", 0.42, 0.15),
    "XGN1": ("nfet",  "RP",    "CHP",   "AVSS",  "AVSS", 0.42, 0.15),
    "XHS1": ("pfet",  "DPS",   "VBP",   "AVDD",  "AVDD", 1.0,  4.0),
    "XHP1": ("pfet",  "DP",    "RP",    "DPS",   "AVDD", 0.42, 0.15),
    "XHN1": ("nfet",  "DP",    "RP",    "AVSS",  "AVSS", 0.42, 0.15),
    "XGS2": ("pfet",  "RNS",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XGP2": ("pfet",  "RN",    "CHN",   "RNS",   "AVDD", 0.42, 0.15),
    "XGN2": ("nfet",  "RN",    "CHN",   "AVSS",  "AVSS", 0.42, 0.15),
    "XHS2": ("pfet",  "DNS",   "VBP",   "AVDD",  "AVDD", 1.0,  4.0),
    "XHP2": ("pfet",  "DN",    "RN",    "DNS",   "AVDD", 0.42, 0.15),
    "XHN2": ("nfet",  "DN",    "RN",    "AVSS",  "AVSS", 0.42, 0.15),

    "XLP1": ("pfet",  "PH",    "DN",    "AVDD",  "AVDD", 0.42, 0.15),
    "XLP2": ("pfet",  "PH",    "PL",    "AVDD",  "AVDD", 0.42, 0.15),
    "XLN1": ("nfet",  "PH",    "DN",    "LH",    "AVSS", 0.42, 0.15),
    "XLN2": ("nfet",  "LH",    "PL",    "AVSS",  "AVSS", 0.42, 0.15),
    "XLP3": ("pfet",  "PL",    "DP",    "AVDD",  "AVDD", 0.42, 0.15),
    "XLP4": ("pfet",  "PL",    "PH",    "AVDD",  "AVDD", 0.42, 0.15),
    "XLN3": ("nfet",  "PL",    "DP",    "LL",    "AVSS", 0.42, 0.15),
    "XLN4": ("nfet",  "LL",    "PH",    "AVSS",  "AVSS", 0.42, 0.15),

    "XNA1": ("nfet",  "NA",    "PH",    "AVSS",  "AVSS", 0.42, 0.15),
    "XNA2": ("nfet",  "NA",    "DB",    "AVSS",  "AVSS", 0.42, 0.15),
    "XPA1": ("pfet",  "NAS",   "PH",    "AVDD",  "AVDD", 0.84, 0.15),
    "XPA2": ("pfet",  "NA",    "DB",    "NAS",   "AVDD", 0.84, 0.15),
    "XNB1": ("nfet",  "NB",    "PL",    "AVSS",  "AVSS", 0.42, 0.15),
    "XNB2": ("nfet",  "NB",    "DA",    "AVSS",  "AVSS", 0.42, 0.15),
    "XPB1": ("pfet",  "NBS",   "PL",    "AVDD",  "AVDD", 0.84, 0.15),
    "XPB2": ("pfet",  "NB",    "DA",    "NBS",   "AVDD", 0.84, 0.15),
    "XIA1": ("nfet",  "PAN",   "NA",    "AVSS",  "AVSS", 0.42, 0.15),
    "XJA1": ("pfet",  "PAN",   "NA",    "AVDD",  "AVDD", 0.84, 0.15),
    "XIA2": ("nfet",  "PA",    "PAN",   "AVSS",  "AVSS", 0.42, 0.15),
    "XJA2": ("pfet",  "PA",    "PAN",   "AVDD",  "AVDD", 0.84, 0.15),
    "XIA3": ("nfet",  "DA",    "PAN",   "AVSS",  "AVSS", 0.42, 1.0),
    "XJA3": ("pfet",  "DA",    "PAN",   "AVDD",  "AVDD", 0.42, 1.0),
    "XIB1": ("nfet",  "PBN",   "NB",    "AVSS",  "AVSS", 0.42, 0.15),
    "XJB1": ("pfet",  "PBN",   "NB",    "AVDD",  "AVDD", 0.84, 0.15),
    "XIB2": ("nfet",  "PB",    "PBN",   "AVSS",  "AVSS", 0.42, 0.15),
    "XJB2": ("pfet",  "PB",    "PBN",   "AVDD",  "AVDD", 0.84, 0.15),
    "XIB3": ("nfet",  "DB",    "PBN",   "AVSS",  "AVSS", 0.42, 1.0),
    "XJB3": ("pfet",  "DB",    "PBN",   "AVDD",  "AVDD", 0.42, 1.0),

    "XIN1": ("nlvt",  "INN",   "PA",    "G1",    "INP",  0.42, 0.35),
    "XIP1": ("plvt",  "INN",   "PAN",   "G1",    "INP",  0.46, 0.35),
    "XIN2": ("nlvt",  "INP",   "PA",    "G2",    "INP",  0.42, 0.35),
    "XIP2": ("plvt",  "INP",   "PAN",   "G2",    "INP",  0.46, 0.35),
    "XIN3": ("nlvt",  "INN",   "PB",    "G2",    "INP",  0.42, 0.35),
    "XIP3": ("plvt",  "INN",   "PBN",   "G2",    "INP",  0.46, 0.35),
    "XIN4": ("nlvt",  "INP",   "PB",    "G1",    "INP",  0.42, 0.35),
    "XIP4": ("plvt",  "INP",   "PBN",   "G1",    "INP",  0.46, 0.35),

    "XM1N": ("nfet",  "FT1",   "G1",    "TN",    "AVSS", 8.0,  1.0),
    "XM2N": ("nfet",  "FT2",   "G2",    "TN",    "AVSS", 8.0,  1.0),
    "XM1P": ("plvt",  "FB1",   "G1",    "TP",    "TP",   10.0, 1.0),
    "XM2P": ("plvt",  "FB2",   "G2",    "TP",    "TP",   10.0, 1.0),
    "XTN1": ("nfet",  "TN",    "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XTN2": ("nfet",  "TN",    "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XTN3": ("nfet",  "TN",    "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XTN4": ("nfet",  "TN",    "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XTN5": ("nfet",  "TN",    "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XTP1": ("pfet",  "TP",    "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XTP2": ("pfet",  "TP",    "VBP",   "AVDD",  "AVDD", 4.0,  4.0),

    "XT11": ("pfet",  "FT1",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XT12": ("pfet",  "FT1",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XT13": ("pfet",  "FT1",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XT14": ("pfet",  "FT1",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XT21": ("pfet",  "FT2",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XT22": ("pfet",  "FT2",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XT23": ("pfet",  "FT2",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XT24": ("pfet",  "FT2",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XMB1": ("nfet",  "FB1",   "B1",    "AVSS",  "AVSS", 0.6,  2.0),
    "XMB2": ("nfet",  "FB2",   "B1",    "AVSS",  "AVSS", 0.6,  2.0),

    "XST1": ("plvt",  "FT1",   "PAN",   "ST1",   "AVDD", 1.0,  0.35),
    "XST2": ("plvt",  "FT2",   "PAN",   "ST2",   "AVDD", 1.0,  0.35),
    "XST3": ("plvt",  "FT1",   "PBN",   "ST2",   "AVDD", 1.0,  0.35),
    "XST4": ("plvt",  "FT2",   "PBN",   "ST1",   "AVDD", 1.0,  0.35),
    "XSB1": ("nfet",  "FB1",   "PA",    "SB1",   "AVSS", 0.42, 0.15),
    "XSB2": ("nfet",  "FB2",   "PA",    "SB2",   "AVSS", 0.42, 0.15),
    "XSB3": ("nfet",  "FB1",   "PB",    "SB2",   "AVSS", 0.42, 0.15),
    "XSB4": ("nfet",  "FB2",   "PB",    "SB1",   "AVSS", 0.42, 0.15),

    "XC1T": ("plvt",  "A1",    "VBPC",  "ST1",   "AVDD", 8.0,  1.0),
    "XC2T": ("plvt",  "GP",    "VBPC",  "ST2",   "AVDD", 8.0,  1.0),
    "XC1B": ("nfet",  "B1",    "VBNC",  "SB1",   "AVSS", 2.0,  1.5),
    "XC2B": ("nfet",  "GN",    "VBNC",  "SB2",   "AVSS", 2.0,  1.5),
    "XFP":  ("plvt",  "B1",    "VABP",  "A1",    "AVDD", 3.0,  0.5),
    "XABP": ("plvt",  "GN",    "VABP",  "GP",    "AVDD", 1.0,  0.5),
    "XABN": ("nfet",  "GP",    "VABN",  "GN",    "AVSS", 1.0,  0.5),

    "XMOP": ("plvt",  "OUT",   "GP",    "AVDD",  "AVDD", 5.0,  1.3),
    "XMON": ("nlvt",  "OUT",   "GN",    "AVSS",  "AVSS", 10.0, 0.5),

    "XB01": ("nfet",  "IBIAS", "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XB02": ("nfet",  "IBIAS", "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XLA1": ("nfet",  "VBP",   "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XRA1": ("pfet",  "VBP",   "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XLB1": ("nfet",  "VABP",  "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XPD1": ("plvt",  "XP",    "XP",    "AVDD",  "AVDD", 0.42, 1.3),
    "XPD2": ("plvt",  "VABP",  "VABP",  "XP",    "AVDD", 1.0,  0.5),
    "XLC1": ("pfet",  "VABN",  "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XND2": ("nfet",  "VABN",  "VABN",  "XN",    "AVSS", 1.0,  0.5),
    "XND1": ("nlvt",  "XN",    "XN",    "AVSS",  "AVSS", 1.0,  0.5),
    "XLD1": ("nfet",  "VBPC",  "IBIAS", "AVSS",  "AVSS", 4.0,  2.0),
    "XPC":  ("plvt",  "VBPC",  "VBPC",  "XPS",   "AVDD", 5.0,  1.0),
    "XLE1": ("pfet",  "VBNC",  "VBP",   "AVDD",  "AVDD", 4.0,  4.0),
    "XNC":  ("nfet",  "VBNC",  "VBNC",  "XNS",   "AVSS", 1.25, 1.5),

    "XZN1": ("nfet",  "ZB",    "ZERO",  "AVSS",  "AVSS", 0.42, 0.15),
    "XZP1": ("pfet",  "ZB",    "ZERO",  "AVDD",  "AVDD", 0.84, 0.15),
    "XZN2": ("nfet",  "ZD",    "ZB",    "AVSS",  "AVSS", 0.42, 0.15),
    "XZP2": ("pfet",  "ZD",    "ZB",    "AVDD",  "AVDD", 0.84, 0.15),
    "XRN1": ("nlvt",  "OUT",   "ZD",    "ZM",    "AVSS", 1.0,  0.15),
    "XRP1": ("plvt",  "OUT",   "ZB",    "ZM",    "AVDD", 2.0,  0.35),
    "XRN2": ("nlvt",  "INN",   "ZD",    "ZM",    "INP",  0.42, 0.15),
    "XRP2": ("plvt",  "INN",   "ZB",    "ZM",    "INP",  1.0,  0.35),
    "XRN3": ("nlvt",  "INP",   "ZB",    "ZM",    "INP",  0.42, 0.15),
    "XRP3": ("plvt",  "INP",   "ZD",    "ZM",    "INP",  1.0,  0.35),
}

# name: (top plate, bottom plate, side)
CAPACITORS = {
    "XCC1": ("GP", "ZP",   7.4),
    "XCC2": ("GN", "ZN",   7.4),
    "XCG1": ("RP", "AVSS", 5.0),
    "XCG2": ("RN", "AVSS", 5.0),
}

# name: (first terminal, second terminal, segments, segment length), res_high_po_0p35;
# the ends of XRZ1 and XRZ2 on OUT face each other in the middle of the row
RESISTORS = {
    "XRZ1": ("ZP",   "OUT",  4,  22.25),
    "XRZ2": ("OUT",  "ZN",   4,  22.25),
    "XRPC": ("AVDD", "XPS",  26, 38.575),
    "XRNC": ("XNS",  "AVSS", 26, 38.575),
}

# Matched nets get trunks mirrored about the centre line. Clocks and the output
# keep their trunks NOISY_SPACING columns, and their tracks one track, away
# from them, so that both sides of the chopped path see the same coupling.
MATCHED_NETS = [("G1", "G2"), ("FT1", "FT2"), ("FB1", "FB2"), ("ST1", "ST2"), ("SB1", "SB2")]
NOISY_NETS   = ["CHOP", "CHN", "CHP", "RP", "RN", "RPS", "RNS", "DP", "DN", "DPS", "DNS",
                "PH", "PL", "LH", "LL", "NA", "NB", "NAS", "NBS", "DA", "DB",
                "PA", "PB", "PAN", "PBN", "ZERO", "ZB", "ZD", "OUT"]

PORTS = ["AVDD", "AVSS", "INP", "INN", "OUT", "CHOP", "ZERO", "IBIAS", "DNW"]


def dummy(net):
    return ("dummy", net)


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Rows from the bottom up. A strip is one diffusion: its terminals, then one
# device or dummy per finger between them. Every row is centred on x = 0, or
# on its anchor strip or centre mark, so that mirrored halves and
# common-centroid arrays sit on the centre line.

ROWS = [
    {"name": "resistors", "kind": "res", "items": [
        ("res", "XRPC"), ("res", "XRZ1"), ("res", "XRZ2"), ("res", "XRNC")]},

    {"name": "fold_n", "kind": "n", "items": [
        ("mim", "XCC1"), ("tap",), ("strip", ["SB1", "FB1", "SB2"], ["XSB1", "XSB3"]),
        ("strip", ["FB1", "FB1", "AVSS", "FB2", "FB2"],
         [dummy("FB1"), "XMB1", "XMB2", dummy("FB2")], "anchor"),
        ("strip", ["SB1", "FB2", "SB2"], ["XSB4", "XSB2"]), ("tap",), ("mim", "XCC2")]},

    {"name": "tail", "kind": "n", "items": [
        ("tap",), ("strip", ["TN", "AVSS"], ["XTN5"]), ("tap",),
        ("strip", ["VBP", "AVSS", "TN", "AVSS", "IBIAS", "AVSS", "TN", "AVSS", "VABP"],
         ["XLA1", "XTN1", "XTN2", "XB01", "XB02", "XTN3", "XTN4", "XLB1"], "anchor"),
        ("tap",), ("strip", ["AVSS", "VBPC"], ["XLD1"]), ("tap",)]},

    # input pair as AABBBBAA with shorted dummies at both ends
    {"name": "pair_n", "kind": "n", "items": [
        ("tap",), ("strip", ["B1", "SB1"], ["XC1B"]),
        ("strip", ["TN", "TN", "FT1", "TN", "FT2", "TN", "FT2", "TN", "FT1", "TN", "TN"],
         [dummy("TN"), "XM1N", "XM1N", "XM2N", "XM2N", "XM2N", "XM2N", "XM1N", "XM1N",
          dummy("TN")], "anchor"),
        ("strip", ["SB2", "GN"], ["XC2B"]), ("tap",)]},

    # input chopper in an isolated p-well tied to INP
    {"name": "chopper_n", "kind": "dnw", "items": [
        ("tap",),
        ("strip", ["G1", "INN", "G2"], ["XIN1", "XIN3"]),
        ("centre",),
        ("strip", ["G1", "INP", "G2"], ["XIN4", "XIN2"]),
        ("strip", ["INN", "ZM", "INP"], ["XRN2", "XRN3"]),
        ("tap",)]},

    # phase logic, A side left and B side right of the centre line
    {"name": "logic_n", "kind": "n", "items": [
        ("mim", "XCG1"), ("tap",),
        ("strip", ["PH", "LH", "AVSS", "LL", "PL"], ["XLN1", "XLN2", "XLN4", "XLN3"]),
        ("strip", ["RP", "AVSS", "DP"], ["XGN1", "XHN1"]),
        ("strip", ["PAN", "AVSS", "PA"], ["XIA1", "XIA2"]),
        ("strip", ["AVSS", "NA", "AVSS", "NB", "AVSS"], ["XNA2", "XNA1", "XNB1", "XNB2"],
         "anchor"),
        ("strip", ["PB", "AVSS", "PBN"], ["XIB2", "XIB1"]),
        ("strip", ["DN", "AVSS", "RN"], ["XHN2", "XGN2"]),
        ("strip", ["DA", "AVSS", "DB"], ["XIA3", "XIB3"]),
        ("tap",), ("mim", "XCG2")]},

    {"name": "output_n", "kind": "n", "items": [
        ("tap",),
        ("strip", ["ZB", "AVSS", "ZD"], ["XZN1", "XZN2"]),
        ("strip", ["VBNC", "XNS"], ["XNC"]),
        ("strip", ["VABN", "XN"], ["XND2"]),
        ("strip", ["GP", "GN"], ["XABN"]),
        ("gap",),
        ("strip", ["XN", "AVSS"], ["XND1"]),
        ("strip", ["AVSS", "OUT", "AVSS", "OUT", "AVSS"], ["XMON"] * 4),
        ("strip", ["OUT", "ZM"], ["XRN1"]),
        ("gap",),
        ("strip", ["CHN", "AVSS", "CHP"], ["XKN1", "XKN2"]),
        ("tap",)]},

    {"name": "logic_p", "kind": "p", "well": "AVDD", "items": [
        ("tap",),
        ("strip", ["AVDD", "PH", "AVDD", "PL", "AVDD"], ["XLP1", "XLP2", "XLP4", "XLP3"]),
        ("strip", ["RPS", "RP"], ["XGP1"]),
        ("strip", ["DPS", "DP"], ["XHP1"]),
        ("strip", ["PAN", "AVDD", "PA"], ["XJA1", "XJA2"]),
        ("strip", ["NA", "NAS", "AVDD", "NBS", "NB"], ["XPA2", "XPA1", "XPB1", "XPB2"],
         "anchor"),
        ("strip", ["PB", "AVDD", "PBN"], ["XJB2", "XJB1"]),
        ("strip", ["DN", "DNS"], ["XHP2"]),
        ("strip", ["RN", "RNS"], ["XGP2"]),
        ("strip", ["DA", "AVDD", "DB"], ["XJA3", "XJB3"]),
        ("tap",)]},

    # ramp current sources
    {"name": "ramps_p", "kind": "p", "well": "AVDD", "items": [
        ("tap",),
        ("strip", ["RPS", "AVDD", "RNS"], ["XGS1", "XGS2"]),
        ("centre",),
        ("strip", ["DPS", "AVDD", "DNS"], ["XHS1", "XHS2"]),
        ("tap",)]},

    # input chopper halves in n-wells on INP either side of the PMOS pair
    {"name": "pair_p", "kind": "p", "well": "INP", "items": [
        ("tap",),
        ("strip", ["INN", "ZM", "INP"], ["XRP2", "XRP3"]),
        ("strip", ["G1", "INN", "G2"], ["XIP1", "XIP3"]),
        ("tap",),
        ("well", "TP"),
        ("tap",),
        ("strip", ["TP", "TP", "FB1", "TP", "FB2", "TP", "FB2", "TP", "FB1", "TP", "TP"],
         [dummy("TP"), "XM1P", "XM1P", "XM2P", "XM2P", "XM2P", "XM2P", "XM1P", "XM1P",
          dummy("TP")], "anchor"),
        ("tap",),
        ("well", "INP"),
        ("tap",),
        ("strip", ["G1", "INP", "G2"], ["XIP4", "XIP2"]),
        ("tap",)]},

    # folding sources in two rows, AABB over BBAA, between tail-source end units
    {"name": "sources_a", "kind": "p", "well": "AVDD", "items": [
        ("tap",), ("strip", ["VBNC", "AVDD"], ["XLE1"]), ("tap",),
        ("strip", ["TP", "AVDD", "FT1", "AVDD", "FT2", "AVDD", "TP"],
         ["XTP1", "XT11", "XT12", "XT21", "XT22", "XTP2"], "anchor"),
        ("tap",), ("strip", ["CHN", "AVDD", "CHP"], ["XKP1", "XKP2"]), ("tap",)]},

    {"name": "sources_b", "kind": "p", "well": "AVDD", "items": [
        ("tap",), ("strip", ["ZB", "AVDD", "ZD"], ["XZP1", "XZP2"]), ("tap",),
        ("strip", ["VBP", "AVDD", "FT2", "AVDD", "FT1", "AVDD", "VABN"],
         ["XRA1", "XT23", "XT24", "XT13", "XT14", "XLC1"], "anchor"),
        ("tap",)]},

    # cascode halves mirrored about the centre line, output devices at the sides
    {"name": "cascode_p", "kind": "p", "well": "AVDD", "items": [
        ("tap",),
        ("strip", ["VABP", "XP"], ["XPD2"]),
        ("strip", ["XP", "AVDD"], ["XPD1"]),
        ("strip", ["GN", "GP"], ["XABP"]),
        ("strip", ["B1", "A1"], ["XFP"]),
        ("tap",),
        ("strip", ["A1", "ST1", "A1"], ["XC1T", "XC1T"]),
        ("strip", ["ST1", "FT1", "ST2"], ["XST1", "XST3"]),
        ("centre",),
        ("strip", ["ST1", "FT2", "ST2"], ["XST4", "XST2"]),
        ("strip", ["GP", "ST2", "GP"], ["XC2T", "XC2T"]),
        ("tap",),
        ("strip", ["OUT", "AVDD", "OUT"], ["XMOP", "XMOP"]),
        ("strip", ["VBPC", "XPS", "VBPC"], ["XPC", "XPC"]),
        ("strip", ["OUT", "ZM"], ["XRP1"]),
        ("tap",)]},
]

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
LABEL_MET1 = (68, 5)

MODELS = {
    "nfet": ("n", False), "nlvt": ("n", True),
    "pfet": ("p", False), "plvt": ("p", True),
}

GRID        = 0.005
SD          = 0.5     # source/drain length, one licon column
DIFF_GAP    = 0.5     # between strips of one row
VT_GAP      = 1.0     # between strips of different threshold
TAP_W       = 0.42
TAP_GAP     = 0.4
WELL_GAP    = 2.0     # n-wells of different nets
WIRE        = 0.26    # met1 stub width
TRACK       = 0.3     # met2 track width
TRACK_PITCH = 0.5
TRUNK       = 0.36    # met3 trunk width
TRUNK_PITCH = 0.7
NOISY_SPACING = 2
RES_W       = 0.35
RES_GAP     = 0.25
RES_HEAD    = 2.1


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# -----------------------------------------------------------------------------
# Shapes
# -----------------------------------------------------------------------------

class Shapes:
    """Rectangles of one row or of the top cell, in um."""

    def __init__(self):
        self.rects = []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def extent(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r[0] in layers]
        return (min(r[1] for r in chosen), min(r[2] for r in chosen),
                max(r[3] for r in chosen), max(r[4] for r in chosen))


def cut_column(shapes, layer, x, y0, y1, size, pitch, margin):
    """Cuts centred on x between y0 and y1, each at least margin inside."""
    count = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    span = size + (count - 1) * pitch
    start = snap((y0 + y1 - span) / 2)
    for k in range(count):
        y = start + k * pitch
        shapes.rect(layer, x - size / 2, y, x + size / 2, y + size)
    return start, start + span


def contact_column(shapes, x, y0, y1):
    """Diffusion or tap contact column up to met1; returns the met1 span."""
    low, high = cut_column(shapes, "licon", x, y0, y1, 0.17, 0.34, 0.06)
    li_low, li_high = low - 0.08, high + 0.08
    if li_high - li_low < 0.5:
        li_low = li_high - 0.5
    shapes.rect("li", x - 0.085, li_low, x + 0.085, li_high)
    m_low, m_high = cut_column(shapes, "mcon", x, low, high, 0.17, 0.36, 0.0)
    shapes.rect("met1", x - WIRE / 2, m_low - 0.06, x + WIRE / 2, m_high + 0.06)
    return m_low - 0.06, m_high + 0.06


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

def finger_width(name, fingers_of):
    return snap(DEVICES[name][5] / fingers_of[name])


def draw_strip(shapes, pins, x0, terminals, fingers, width, length):
    """One diffusion with its fingers; gates up, sources and drains down."""
    count = len(fingers)
    x1 = x0 + SD * (count + 1) + length * count
    shapes.rect("diff", x0, 0, x1, width)

    for k, net in enumerate(terminals):
        x = snap(x0 + SD / 2 + k * (SD + length))
        low, _ = contact_column(shapes, x, 0, width)
        pins.append((net, x, low, "down"))

    head = max(length, 0.37)
    for k, finger in enumerate(fingers):
        gx0 = snap(x0 + SD + k * (SD + length))
        x = snap(gx0 + length / 2)
        shapes.rect("poly", gx0, -0.13, gx0 + length, width + 0.29)
        shapes.rect("poly", x - head / 2, width + 0.29, x + head / 2, width + 0.74)
        shapes.rect("licon", x - 0.085, width + 0.43, x + 0.085, width + 0.60)
        shapes.rect("li", x - 0.165, width + 0.38, x + 0.165, width + 0.65)
        shapes.rect("mcon", x - 0.085, width + 0.43, x + 0.085, width + 0.60)
        shapes.rect("met1", x - WIRE / 2, width + 0.37, x + WIRE / 2, width + 0.66)
        gate = finger[1] if isinstance(finger, tuple) else DEVICES[finger][2]
        pins.append((gate, x, width + 0.66, "up"))

    first = x0 + SD + length / 2
    last = x0 + SD + (count - 1) * (SD + length) + length / 2
    shapes.rect("npc", first - 0.185, width + 0.33, last + 0.185, width + 0.70)
    return x1


def draw_tap(shapes, pins, x0, height, net):
    shapes.rect("tap", x0, 0, x0 + TAP_W, height)
    x = snap(x0 + TAP_W / 2)
    low, _ = contact_column(shapes, x, 0, height)
    pins.append((net, x, low, "down"))
    return x0 + TAP_W


def draw_resistor(shapes, pins, x0, top, name):
    """Serpentine of res_high_po_0p35 segments joined by li; both ends on top."""
    first, second, segments, body = RESISTORS[name]
    pitch = RES_W + RES_GAP
    for k in range(segments):
        x = x0 + k * pitch
        body_top = top - RES_HEAD
        body_bottom = body_top - body
        shapes.rect("poly", x, body_bottom - RES_HEAD, x + RES_W, top)
        shapes.rect("polyres", x, body_bottom, x + RES_W, body_top)
        for head_low in (body_top, body_bottom - RES_HEAD):
            contact_low = head_low + 0.02 if head_low == body_top else head_low + 0.08
            shapes.rect("licon", x + 0.08, contact_low, x + 0.27, contact_low + 2.0)
            shapes.rect("li", x, head_low, x + RES_W, head_low + RES_HEAD)

        # joins alternate bottom and top
        if k + 1 < segments:
            if k % 2 == 0:
                shapes.rect("li", x, body_bottom - RES_HEAD, x + pitch + RES_W, body_bottom)
            else:
                shapes.rect("li", x, body_top, x + pitch + RES_W, top)

    for k, net in ((0, first), (segments - 1, second)):
        x = x0 + k * pitch
        centre = snap(x + RES_W / 2)
        low, high = cut_column(shapes, "mcon", centre, top - RES_HEAD + 0.1, top - 0.1,
                               0.17, 0.36, 0.0)
        shapes.rect("met1", centre - WIRE / 2, low - 0.06, centre + WIRE / 2, high + 0.06)
        pins.append((net, centre, high + 0.06, "up"))
    return x0 + (segments - 1) * pitch + RES_W


def draw_mim(shapes, pins, x0, name):
    """One MIM unit; both plates brought up to met1 above the bottom plate."""
    top_net, bottom_net, side = CAPACITORS[name]
    plate = side + 0.4
    shapes.rect("met3", x0, 0, x0 + plate, plate)
    shapes.rect("capm", x0 + 0.2, 0.2, x0 + 0.2 + side, 0.2 + side)
    shapes.rect("met4", x0 + 0.2, 0.2, x0 + 0.2 + side, 0.2 + side)
    count = int((side - 0.6 - 0.2) / 0.4) + 1
    start = 0.2 + (side - (0.2 + (count - 1) * 0.4)) / 2
    for i in range(count):
        for j in range(count):
            x = snap(x0 + start + i * 0.4)
            y = snap(start + j * 0.4)
            shapes.rect("via3", x, y, x + 0.2, y + 0.2)

    # bottom plate through a met3 tab
    tab_x = x0 + 1.0
    shapes.rect("met3", tab_x - 0.4, plate - 0.1, tab_x + 0.4, plate + 0.8)
    shapes.rect("via2", tab_x - 0.1, plate + 0.45, tab_x + 0.1, plate + 0.65)
    shapes.rect("met2", tab_x - 0.185, plate + 0.39, tab_x + 0.885, plate + 0.71)
    via_x = tab_x + 0.7
    shapes.rect("via1", via_x - 0.075, plate + 0.475, via_x + 0.075, plate + 0.625)
    shapes.rect("met1", via_x - 0.16, plate + 0.39, via_x + 0.16, plate + 0.71)
    pins.append((bottom_net, snap(via_x), plate + 0.71, "up"))

    # top plate through a met4 strap and a met3 island 1.3 um clear of the plate
    island_x = x0 + plate - 1.2
    island_low = plate + 1.3
    shapes.rect("met4", island_x - 0.45, 0.2 + side - 0.5, island_x + 0.45, island_low + 1.1)
    shapes.rect("met3", island_x - 0.3, island_low, island_x + 0.3, island_low + 1.1)
    shapes.rect("via3", island_x - 0.1, island_low + 0.75, island_x + 0.1, island_low + 0.95)
    shapes.rect("via2", island_x - 0.1, island_low + 0.2, island_x + 0.1, island_low + 0.4)
    shapes.rect("met2", island_x - 0.885, island_low + 0.14, island_x + 0.185, island_low + 0.46)
    via_x = island_x - 0.7
    shapes.rect("via1", via_x - 0.075, island_low + 0.225, via_x + 0.075, island_low + 0.375)
    shapes.rect("met1", via_x - 0.16, island_low + 0.14, via_x + 0.16, island_low + 0.46)
    pins.append((top_net, snap(via_x), island_low + 0.46, "up"))
    return x0 + plate


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def cover(shapes, layer, spans, margin):
    """One implant or threshold shape over neighbouring strips of a run."""
    for k, (x0, x1, height) in enumerate(spans):
        shapes.rect(layer, x0 - margin, -margin, x1 + margin, height + margin)
        if k + 1 < len(spans):
            nx0, _, nheight = spans[k + 1]
            shapes.rect(layer, x1, -margin, nx0, min(height, nheight) + margin)


def build_row(row, fingers_of):
    shapes, pins = Shapes(), []
    kind = row["kind"]
    cursor, previous, anchor = 0.0, None, None
    runs, taps = [], []
    well = row.get("well")
    wells = [(well, 0)]

    strips = [item for item in row["items"] if item[0] == "strip"]
    height = max([finger_width(next(f for f in s[2] if not isinstance(f, tuple)), fingers_of)
                  for s in strips] + [0.42])

    for item in row["items"]:
        if item[0] == "tap":
            if previous is not None:
                cursor += TAP_GAP + (1.0 if previous == "mim" else 0.0)
            start = cursor
            net = {"n": "AVSS", "dnw": "INP"}.get(kind, well)
            cursor = draw_tap(shapes, pins, cursor, height, net)
            taps.append((start, cursor, height))
            previous = "tap"
        elif item[0] == "well":
            well = item[1]
            wells.append((well, len(shapes.rects)))
            cursor += WELL_GAP
            previous = None
        elif item[0] == "centre":
            anchor = cursor + DIFF_GAP / 2
        elif item[0] == "gap":
            cursor += VT_GAP - DIFF_GAP
        elif item[0] == "strip":
            terminals, fingers = item[1], item[2]
            real = [f for f in fingers if not isinstance(f, tuple)]
            model = DEVICES[real[0]][0]
            width = finger_width(real[0], fingers_of)
            length = DEVICES[real[0]][6]
            check_strip(terminals, fingers, width, length, fingers_of)
            if previous == "tap":
                cursor += TAP_GAP
            elif previous is not None:
                cursor += DIFF_GAP
            start = cursor
            cursor = draw_strip(shapes, pins, cursor, terminals, fingers, width, length)
            lvt = MODELS[model][1]
            if runs and previous == "strip" and runs[-1]["lvt"] == lvt:
                runs[-1]["spans"].append((start, cursor, width))
            else:
                runs.append({"lvt": lvt, "spans": [(start, cursor, width)]})
            if len(item) > 3:
                anchor = (start + cursor) / 2
            previous = "strip"
        elif item[0] == "res":
            if previous is not None:
                cursor += 1.5
            cursor = draw_resistor(shapes, pins, cursor, 0.0, item[1])
            previous = "res"
        elif item[0] == "mim":
            if previous is not None:
                cursor += 1.5
            cursor = draw_mim(shapes, pins, cursor, item[1])
            previous = "mim"

    # implants, threshold and wells
    device_implant, tap_implant = ("nsdm", "psdm") if kind in ("n", "dnw") else ("psdm", "nsdm")
    for run in runs:
        cover(shapes, device_implant, run["spans"], 0.125)
        if run["lvt"]:
            cover(shapes, "lvtn", run["spans"], 0.18)
    for span in taps:
        cover(shapes, tap_implant, [span], 0.125)

    if kind == "p":
        bounds = [start for _, start in wells[1:]] + [len(shapes.rects)]
        for (_, start), end in zip(wells, bounds):
            group = Shapes()
            group.rects = shapes.rects[start:end]
            x0, y0, x1, y1 = group.extent({"diff", "tap"})
            shapes.rect("nwell", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    elif kind == "dnw":
        draw_isolation(shapes, pins)
    elif kind == "res":
        resistor = [r for r in shapes.rects if r[0] == "poly"]
        x0 = min(r[1] for r in resistor)
        y0 = min(r[2] for r in resistor)
        x1 = max(r[3] for r in resistor)
        y1 = max(r[4] for r in resistor)
        shapes.rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        shapes.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        shapes.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)

    if anchor is None:
        x0, _, x1, _ = shapes.extent()
        anchor = (x0 + x1) / 2
    return shift(shapes, pins, -snap(anchor), 0.0)


def draw_isolation(shapes, pins):
    """Deep n-well with its n-well ring and one ring tap on DNW."""
    x0, y0, x1, y1 = shapes.extent({"diff", "tap"})
    inner = (x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
    outer = (inner[0] - 1.5, inner[1] - 1.5, inner[2] + 1.5, inner[3] + 1.5)
    shapes.rect("dnwell", inner[0] - 1.1, inner[1] - 1.1, inner[2] + 1.1, inner[3] + 1.1)
    shapes.rect("nwell", outer[0], outer[1], inner[0], outer[3])
    shapes.rect("nwell", inner[2], outer[1], outer[2], outer[3])
    shapes.rect("nwell", inner[0], outer[1], inner[2], inner[1])
    shapes.rect("nwell", inner[0], inner[3], inner[2], outer[3])
    tap_x = outer[0] + 0.75 - TAP_W / 2
    shapes.rect("tap", tap_x, y0, tap_x + TAP_W, y1)
    shapes.rect("nsdm", tap_x - 0.125, y0 - 0.125, tap_x + TAP_W + 0.125, y1 + 0.125)
    x = snap(tap_x + TAP_W / 2)
    low, _ = contact_column(shapes, x, y0, y1)
    pins.append(("DNW", x, low, "down"))


def shift(shapes, pins, dx, dy):
    moved = Shapes()
    moved.rects = [(l, snap(a + dx), snap(b + dy), snap(c + dx), snap(d + dy))
                   for l, a, b, c, d in shapes.rects]
    return moved, [(n, snap(x + dx), snap(y + dy), s) for n, x, y, s in pins]


def check_strip(terminals, fingers, width, length, fingers_of):
    assert len(terminals) == len(fingers) + 1, terminals
    for k, finger in enumerate(fingers):
        ends = {terminals[k], terminals[k + 1]}
        if isinstance(finger, tuple):
            assert ends == {finger[1]}, (finger, ends)
            continue
        _, drain, _, source, _, _, l = DEVICES[finger]
        assert ends == {drain, source}, (finger, ends)
        assert abs(l - length) < 1e-6 and finger_width(finger, fingers_of) == width, finger


def count_fingers():
    counts = {}
    for row in ROWS:
        for item in row["items"]:
            if item[0] == "strip":
                for finger in item[2]:
                    if not isinstance(finger, tuple):
                        counts[finger] = counts.get(finger, 0) + 1
    missing = set(DEVICES) - set(counts)
    assert not missing, f"devices not placed: {sorted(missing)}"
    return counts


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
# Each row has a channel of met2 tracks below it (sources, drains, taps) and
# one above it (gates, resistor and capacitor ends). A net on more than one
# channel gets one met3 trunk; all stubs are met1.

def assign_trunks(net_pins, keepouts):
    """Trunk columns: matched pairs mirrored first, noisy nets kept away from them."""
    spans, columns, trunks = {}, {}, {}
    for net, entries in net_pins.items():
        channels = sorted({c for c, _ in entries})
        if len(channels) > 1:
            spans[net] = (channels[0], channels[-1])

    def median(net):
        return statistics.median(x for _, x in net_pins[net])

    def overlaps(first, second):
        return not (first[1] + 1 < second[0] or second[1] + 1 < first[0])

    def free(net, column):
        low, high = spans[net]
        x = column * TRUNK_PITCH
        if any(overlaps((low, high), span) for span, _ in columns.get(column, [])):
            return False
        if any(low <= 2 * r + 2 and high >= 2 * r - 1 and x0 - 1.6 < x < x1 + 1.6
               for r, x0, x1 in keepouts):
            return False
        quiet = {n for pair in MATCHED_NETS for n in pair} if net in NOISY_NETS else set()
        return not any(other in quiet and overlaps((low, high), span)
                       for near in range(column - NOISY_SPACING, column + NOISY_SPACING + 1)
                       for span, other in columns.get(near, []))

    def take(net, column):
        columns.setdefault(column, []).append((spans[net], net))
        trunks[net] = (snap(column * TRUNK_PITCH),) + spans[net]

    def nearest(start):
        for step in range(400):
            yield start + (step + 1) // 2 * (1 if step % 2 else -1)

    for left, right in MATCHED_NETS:
        if left not in spans or right not in spans:
            continue
        if median(left) > median(right):
            left, right = right, left
        start = max(1, round((median(right) - median(left)) / 2 / TRUNK_PITCH))
        column = next((c for c in nearest(start)
                       if c > 0 and free(left, -c) and free(right, c)), None)
        if column is None:
            raise RuntimeError(f"no mirrored trunk columns for {left} and {right}")
        take(left, -column)
        take(right, column)

    rest = [n for n in spans if n not in trunks]
    rest.sort(key=lambda n: (n not in NOISY_NETS, spans[n][0] - spans[n][1]))
    for net in rest:
        column = next((c for c in nearest(round(median(net) / TRUNK_PITCH)) if free(net, c)),
                      None)
        if column is None:
            raise RuntimeError(f"no free trunk column for {net}")
        take(net, column)
    return trunks


def pack_tracks(channel_nets):
    """Left-edge packing of net intervals into tracks of one channel.

    Noisy nets go in last, and never run beside a matched net's track, because
    that coupling injects charge at each toggle.
    """
    matched = {n for pair in MATCHED_NETS for n in pair}
    levels = []

    def fits(level, x0, x1):
        return level >= len(levels) or all(b + 0.6 < x0 or x1 + 0.6 < a
                                           for a, b, _ in levels[level])

    def beside(level, net, x0, x1):
        enemies = matched if net in NOISY_NETS else set(NOISY_NETS) if net in matched else set()
        return any(other in enemies and not (b + 1.0 < x0 or x1 + 1.0 < a)
                   for near in (level - 1, level + 1) if 0 <= near < len(levels)
                   for a, b, other in levels[near])

    order = sorted(channel_nets.items(), key=lambda item: (item[0] in NOISY_NETS, item[1][0]))
    tracks = {}
    for net, (x0, x1) in order:
        level = 0
        while not fits(level, x0, x1) or beside(level, net, x0, x1):
            level += 1
        while len(levels) <= level:
            levels.append([])
        levels[level].append((x0, x1, net))
        tracks[net] = level
    return tracks, len(levels)


def facing(channel_nets, packed, lower, upper):
    """True where the two outer tracks of neighbouring channels pair a noisy
    net with a matched one."""
    matched = {n for pair in MATCHED_NETS for n in pair}
    outer = []
    for channel in (lower, upper):
        tracks, count = packed.get(channel, ({}, 0))
        outer.append([(net, channel_nets[channel][net]) for net, level in tracks.items()
                      if level >= count - 2])
    return any({first, second} & matched and {first, second} & set(NOISY_NETS)
               and not (a[1] + 1.0 < b[0] or b[1] + 1.0 < a[0])
               for first, a in outer[0] for second, b in outer[1])


def row_gap(lower, upper):
    kinds = {lower["kind"], upper["kind"]}
    if "dnw" in kinds and "p" in kinds:
        return 4.4
    if kinds == {"p"}:
        return 1.4
    if "res" in kinds:
        return 1.0
    return 0.6


def build(verbose=False):
    fingers_of = count_fingers()
    built = [build_row(row, fingers_of) for row in ROWS]

    # pins by net and channel
    net_pins = {}
    for r, (_, pins) in enumerate(built):
        for net, x, _, side in pins:
            channel = 2 * r if side == "down" else 2 * r + 1
            net_pins.setdefault(net, []).append((channel, x))

    keepouts = []
    for r, (shapes, _) in enumerate(built):
        for layer, x0, _, x1, _ in shapes.rects:
            if layer == "met3":
                keepouts.append((r, x0, x1))
    trunks = assign_trunks(net_pins, keepouts)

    # tracks of each channel
    channel_nets = {}
    for net, entries in net_pins.items():
        for channel, x in entries:
            span = channel_nets.setdefault(channel, {}).setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
    for net, (x, low, high) in trunks.items():
        for channel, span in channel_nets.items():
            if low <= channel <= high and net in span:
                span[net] = [min(span[net][0], x), max(span[net][1], x)]
    packed = {c: pack_tracks(nets) for c, nets in channel_nets.items()}
    if verbose:
        for c in sorted(packed):
            print(f"channel {c:2d} ({ROWS[c // 2]['name']}): {packed[c][1]} tracks")

    # rows from the bottom up
    top = Shapes()
    row_y, track_y = [], {}
    previous_top, previous_body = None, None
    for r, (shapes, pins) in enumerate(built):
        metal = shapes.extent({"met1", "met2", "met3", "met4", "li"})
        body = shapes.extent()
        below = packed.get(2 * r, ({}, 0))[1]
        if previous_top is None:
            y = below * TRACK_PITCH + 1.0
        else:
            if facing(channel_nets, packed, 2 * r - 1, 2 * r):
                previous_top += TRACK_PITCH
            y = max(previous_top + 0.55 + below * TRACK_PITCH - metal[1],
                    previous_body + row_gap(ROWS[r - 1], ROWS[r]) - body[1])
        y = snap(y)
        row_y.append(y)
        for net, k in packed.get(2 * r, ({}, 0))[0].items():
            track_y[(2 * r, net)] = snap(y + metal[1] - 0.5 - k * TRACK_PITCH)
        above = packed.get(2 * r + 1, ({}, 0))[1]
        for net, k in packed.get(2 * r + 1, ({}, 0))[0].items():
            track_y[(2 * r + 1, net)] = snap(y + metal[3] + 0.5 + k * TRACK_PITCH)
        previous_top = y + metal[3] + 0.25 + above * TRACK_PITCH
        previous_body = y + body[3]
        moved, _ = shift(shapes, [], 0.0, y)
        top.rects.extend(moved.rects)

    # stubs and vias
    labels = {}
    for r, (_, pins) in enumerate(built):
        for net, x, y, side in pins:
            y += row_y[r]
            channel = 2 * r if side == "down" else 2 * r + 1
            ty = track_y[(channel, net)]
            if side == "down":
                top.rect("met1", x - WIRE / 2, ty - 0.17, x + WIRE / 2, y + 0.05)
            else:
                top.rect("met1", x - WIRE / 2, y - 0.05, x + WIRE / 2, ty + 0.17)
            top.rect("via1", x - 0.075, ty - 0.075, x + 0.075, ty + 0.075)
            labels.setdefault(net, (x, (y + ty) / 2))

    # tracks
    for channel, nets in channel_nets.items():
        for net, (x0, x1) in nets.items():
            ty = track_y[(channel, net)]
            top.rect("met2", x0 - 0.2, ty - TRACK / 2, x1 + 0.2, ty + TRACK / 2)

    # trunks
    for net, (x, low, high) in trunks.items():
        ys = [track_y[(c, net)] for c in range(low, high + 1) if (c, net) in track_y]
        top.rect("met3", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)
        for ty in ys:
            top.rect("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

    return top, labels


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def write(top, labels, path):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("lifra_amp")
    for layer, x0, y0, x1, y1 in top.rects:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                 layer=number, datatype=datatype))
    for port in PORTS:
        x, y = labels[port]
        cell.add(gdstk.Label(port, (snap(x), snap(y)), layer=LABEL_MET1[0],
                             texttype=LABEL_MET1[1]))
    x0, y0, x1, y1 = top.extent()
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS["boundary"][0],
                             datatype=LAYERS["boundary"][1]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return (x1 - x0), (y1 - y0)


def compare(schematic):
    """Differences between the device tables above and a schematic netlist."""
    kinds = {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nlvt",
             "pfet_01v8": "pfet", "pfet_01v8_lvt": "plvt"}
    found, differences = set(), []
    for line in Path(schematic).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].upper() not in "XC":
            continue
        if words[0][0].upper() == "C":
            differences.append(f"{words[0]}: an ideal capacitor, which the layout cannot hold")
            continue
        name = words[0]
        found.add(name)
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        values = dict(w.split("=") for w in words if "=" in w)
        kind = model.replace("sky130_fd_pr__", "")
        if kind in kinds:
            drawn = DEVICES.get(name)
            wanted = (kinds[kind], *nets, float(values["w"]), float(values["l"]))
        elif kind.startswith("cap_mim"):
            drawn = CAPACITORS.get(name) and (*CAPACITORS[name], CAPACITORS[name][2])
            wanted = (*nets, float(values["w"]), float(values["l"]))
        else:
            # segment lengths sit on the grid, so the total may differ slightly
            drawn = RESISTORS.get(name)
            wanted = (*sorted(nets[:2]), float(values["l"]))
            if drawn and tuple(sorted(drawn[:2])) == wanted[:2] \
                    and abs(drawn[2] * drawn[3] / wanted[2] - 1) < 1e-3:
                drawn = wanted
        if drawn != wanted:
            differences.append(f"{name}: drawn {drawn}, schematic {wanted}")
    for name in sorted(set(DEVICES) | set(CAPACITORS) | set(RESISTORS)):
        if name not in found:
            differences.append(f"{name}: drawn, not in the schematic")
    return differences


def plot(gds, png, width=320):
    """PNG of the built GDS in the kit's layer colours; needs the klayout module."""
    import klayout.db
    import klayout.lay

    layout = klayout.db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    view = klayout.lay.LayoutView()
    view.load_layout(gds, True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, width, int(width * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser(description="lifra_amp layout")
    parser.add_argument("--gds", default="build/gds/lifra_amp.gds")
    parser.add_argument("--plot", metavar="PNG", help="draw the built GDS into PNG instead")
    parser.add_argument("--verbose", action="store_true", help="print the channel tracks")
    parser.add_argument("--compare", metavar="SPICE", help="list differences from a schematic")
    args = parser.parse_args()
    if args.compare:
        differences = compare(args.compare)
        print("\n".join(differences) or "the device tables match the schematic")
        raise SystemExit(1 if differences else 0)
    if args.plot:
        plot(args.gds, args.plot)
        return
    top, labels = build(args.verbose)
    width, height = write(top, labels, args.gds)
    print(f"{args.gds}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
