import math
import sys

from ecl import cell, row

PINS = {
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VTT": ("INOUT", "POWER"),
    "VREF": ("INPUT", "ANALOG"),
    "VCS": ("INPUT", "ANALOG"),
}

# placement by name; nets, Nx and sizes come from the schematic

# groups left to right, each with its hbts by tier and its resistors, so that their nets stay
# inside the group: the replica with the sense chains, the three pairs, then the bridge and driver
GROUPS = [
    ([["QRSRC", "QRSW", "QRCAS"], ["QFH", "QFL"], ["QPH", "QPL"]],
     ["RRSRC", "RRLEV", "RRCL", "RRCH", "RPH", "RPL",
      "RSOFF1", "RSOFF2", "RSOFF3", "RSOFF4", "RSOFF5", "RSON1", "RSON2", "RSON3"]),
    ([["Q1A", "QSU"], ["Q1B", "Q2A", "Q2B"], ["Q3A", "Q3B"]],
     ["RL1A", "RL1B", "RT1", "RL2A", "RL2B", "RT2", "RL3A", "RL3B", "RT3"]),
    ([["QBA", "QBB", "QDA"], ["QDSU2", "QDM", "QMO", "QDS"], ["QDC", "QD", "QDSU1"]],
     ["REA", "REB", "REM", "REO", "RSU", "RPU", "RX", "RBLEED", "RBB", "RST"]),
]

# shunt hbts by tier, right of the last group
SHUNT = [
    ["QSH1", "QSH2"],
    ["QSH3", "QSH4"],
    ["QSH5", "QSH6"],
]

# capacitor places, as in layout/ecl_bias.py; the Miller capacitor's top plate reaches the
# router through an island at the height in the fifth item
SPOTS = {
    "CD1": (-15.98, 3.0, "beside", -1.3),
    "CM1": (13.82, 2.4, "beside", -1.3, 11.52),
    "CM2": (67.42, 2.4, "beside", -1.3, 11.52),
}

# free Metal3 heights for buses, between the rails and the bias tracks
BANDS = [1.92, 2.4, 2.88, 3.36, 3.84, 4.32, 4.8, 5.28, 5.76, 7.44,
         8.88, 9.36, 9.84, 10.32, 10.8, 11.28, 11.76, 12.24, 12.72,
         16.08, 18.24, 18.72, 19.2, 19.68, 20.16, 20.64, 21.12]

# the pairs' collectors and the sense outputs keep off the heights beside VCS and VREF, because
# those tracks drive the replica and a few fF from a third-pair collector close a second loop
# around the pairs (design review finding 28)
BESIDE_BIAS = (5.28, 5.76, 7.44, 8.88, 9.36)
QUIET = ("soff", "son", "c1a", "c1b", "c2a", "c2b", "c3a", "c3b")

# the shunt's current at 125 C, from VTT into VEE, shared by six hbts at 2.33 mA each; its path
# as drawn, against the densities of tech/row.toml:
#   path                                   drawn                                  allows
#   collector bar up to Metal2, each hbt   15 Via1                                3.0 mA
#   tiers 1 and 2 collectors, 9.33 mA      156 Via2, 156 Via3                     31 mA
#   tier 3 collectors, 4.67 mA             468 Via2, 429 Via3                     86 mA
#   VTT pin over the shunt                 Metal4 23.2 um wide                    23.2 mA
#   tier 1 emitters, 4.67 mA               Metal2 3.90 + Metal3 3.90 um, 240 Via3  7.8 mA, 48 mA
#   tiers 2 and 3 emitters, 9.33 mA        Metal2 7.30 + Metal3 4.38 um, 270 Via3  11.7 mA, 54 mA
#   VEE pin beside the shunt               Metal4 14.4 um wide                    14.4 mA
#   bases, up to 0.06 mA                   Metal1 spine 0.5 um                    0.25 mA
SHUNT_MA = 14.0

# worst dc current of the devices, mA, over typical and slow, -40 to 125 C, 3.23 to 3.57 V and 0 to
# 12 mA of VTT load, from a 0 V source on every pin (schematic runs build/spice/lay2_cur_row_*,
# rounded up); it flows through both ends of a resistor and the collector and emitter of an hbt.
# By hand, XRST carries VTT over 4.7 kOhm, 1.48 V / 4.7 kOhm = 0.315 mA at 125 C and 3.57 V.
CURRENTS = [
    (0.314, "RST"),
    (0.299, "RPU"),
    (0.183, "RBB"),
    (0.154, "RPL QPL QFL RSON1 RSON2 RSON3"),
    (0.144, "QD"),
    (0.128, "QDC"),
    (0.115, "RT1 RT2 RT3"),
    (0.098, "RX"),
    (0.093, "QFH QPH RPH RSOFF1 RSOFF2 RSOFF3 RSOFF4 RSOFF5"),
]
# every other pin, hbt bases and the shunt's base spine included; capacitor plates carry none
FLOOR_MA = 0.075
MARGIN = 1.25

# ways of 0.5 um take one cut a pad (0.2 mA), of 0.8 um four; a strap lifts a Metal1 pin of these
# nets to Metal2 with a row of Via1 along the pin (two on a 1 um rppd, four on an hbt collector)
WIRES = {"dc": 0.8, "sbb": 0.8, "son": 0.5, "son1": 0.5, "son2": 0.5, "yl": 0.5, "el": 0.5}
# pins on rails and tracks, and bases of no current on the wide nets, which keep the narrow way
PIN_WIRES = {
    "RST.plus": 0.8, "RST.minus": 0.8, "RPU.plus": 0.8, "RBB.minus": 0.8, "RSON1.plus": 0.5, "RPL.minus": 0.5,
    "Q1B.b": 0.3, "QPH.b": 0.3, "QDC.b": 0.3, cell.SPINE: 0.3,
}


def pin_currents(currents=CURRENTS):
    """worst current of each listed pin, as "DEVICE.terminal": mA"""
    return cell.pin_currents("ecl_vtt", currents)


def carries(entry, density):
    """what a pin's way carries: its narrowest metal and its fewest cuts"""
    return cell.carries("ecl_vtt", entry, density)


def shortfalls(wiring, currents=CURRENTS, floor=FLOOR_MA, margin=MARGIN, density=None):
    """ways, buses, resistor joins and resistor ends that carry less than margin times their current;
    wiring is the report of cell.build, and hbt bases carry the floor current"""
    return cell.shortfalls("ecl_vtt", wiring, currents, {}, floor, floor, margin, density)


def column_width():
    """the VEE pin beside the shunt, wide enough for the shunt current at the row's Metal4 density"""
    template = row.load()
    site = template["site"]["width"]
    return round(math.ceil(SHUNT_MA / template["current_density"]["Metal4_ma_per_um"] / site - 1e-9) * site, 3)


def plan(text=None):
    """the cell's plan from the schematic text, cdl/ecl_vtt.cdl by default"""
    return cell.schematic_plan("ecl_vtt", GROUPS, BANDS, text, shunt=SHUNT, shunt_column=column_width(), spots=SPOTS,
                               wires=WIRES, pin_wires=PIN_WIRES,
                               net_bands={net: [band for band in BANDS if band not in BESIDE_BIAS] for net in QUIET})


CELL = cell.Script("ecl_vtt", PINS, plan)

if __name__ == "__main__":
    CELL.main(sys.argv[1:])
