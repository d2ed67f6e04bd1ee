import sys

from ecl import cell

PINS = {
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VTT": ("INOUT", "POWER"),
    "VREF": ("OUTPUT", "ANALOG"),
    "VCS": ("OUTPUT", "ANALOG"),
}

# two groups, each with its hbts by tier and its resistors right of them, so that their nets stay
# inside the group: the VREF replica with the VCS followers, their load and the diode that matches
# them, then the rail, the replica source and the clamp

# hbts of the first group by tier, left to right: name, Nx, collector, base, emitter
TIERS = [
    [("QLOAD", 4, "VCS", "VCS", "load")],
    [("QSRC", 1, "level", "VCS", "srce"),
     ("QOUT", 4, "vcsc", "vcsb", "VCS"),
     ("QOUT2", 1, "vcsc", "vcsb", "VCS"),
     ("QSW", 1, "casc", "VREF", "swe"),
     ("QCAS", 1, "half", "VCC", "casc")],
    [("QFOL1", 4, "VCC", "half", "VREF"),
     ("QFOL2", 4, "VCC", "half", "VREF"),
     ("QODIO", 1, "VCC", "VCC", "vcsd"),
     ("QTOP", 1, "vcsb", "vcsb", "vcsi")],
]

# its resistors left to right: name, w, l, plus, minus
RESISTORS = [
    ("RTERM", 2.8, 16.885, "VTT", "VREF"),
    ("RHALF", 1.0, 8.36, "half", "VCC"),
    ("RLEVEL", 0.5, 17.68, "level", "swe"),
    ("RSRC", 1.0, 5.68, "srce", "VEE"),
    ("RLOAD", 2.0, 2.70, "load", "VEE"),
    ("ROUT", 1.35, 10.165, "vcsc", "vcsd"),
    ("RBYP2", 0.5, 18.8, "byp", "vcsd"),
    ("RBYP1", 0.5, 18.8, "byp", "VCC"),
]

# the rail, the replica source of VCS and the ramp clamp, the same in ecl_bias_fixed
RAIL_AND_CLAMP = ([[("QRAIL3", 1, "rail1", "rail1", "VEE"),
                    ("QREP", 1, "vcsi", "vcsi", "flat")],
                   [("QRAIL2", 1, "rail2", "rail2", "rail1"),
                    ("QRAIL1", 1, "rail", "rail", "rail2"),
                    ("QCA", 1, "vcsb", "vcsb", "ctail")],
                   [("QCB", 1, "cdio", "cref", "ctail"),
                    ("QCD", 1, "VCC", "VCC", "cdio"),
                    ("QCM", 1, "VCC", "cmb", "cref")]],
                  [("RFEED", 1.0, 17.91, "rail", "VCC"),
                   ("RTOP1", 0.5, 10.85, "rail", "rtop"),
                   ("RTOP2", 0.5, 10.85, "vcsb", "rtop"),
                   ("RFLAT", 1.0, 5.68, "flat", "VEE"),
                   ("RBLEED", 0.5, 18.8, "VEE", "VCS"),
                   ("RCT", 1.0, 22.935, "VEE", "ctail"),
                   ("RCB", 1.0, 37.65, "VEE", "cref"),
                   ("RCM2", 0.5, 18.8, "cref", "cmb"),
                   ("RCM1", 0.5, 9.2, "cmb", "VCC")])

SECTIONS = [RAIL_AND_CLAMP]

# decoupling capacitors: name, w, l, top plate, bottom plate
CAPACITORS = [
    ("CCS", 10.0, 10.0, "VCS", "VEE"),
    ("CREF", 10.0, 10.0, "VREF", "VCC"),
]

# free Metal3 heights for buses, between the rails and the bias tracks
BANDS = [1.92, 2.4, 2.88, 3.36, 3.84, 4.32, 4.8, 5.28, 5.76, 7.44,
         8.88, 9.36, 9.84, 10.32, 10.8, 11.28, 11.76, 12.24, 12.72,
         16.08, 18.24, 18.72, 19.2, 19.68, 20.16, 20.64, 21.12]

# capacitor places: x from the left of the resistor row, y, and the island of the top plate;
# the VCS capacitor sits low and reaches its track from the left, the VREF one sits high with
# its island under its lower edge
SPOTS = {
    "CCS": (2.4, 2.5, "beside", -1.3),
    "CREF": (16.0, 9.9, "over", 2.0),
}

# worst dc current of the devices, mA, over typical and slow, -40 to 125 C, 3.23 to 3.57 V, 16 gates
# at 3 mW on the tracks and 0 to 12 mA of VTT load on ecl_vtt, from a 0 V source on every pin and port
# (schematic runs build/spice/den_cur_row_*, rounded up); it flows through both ends of a resistor and
# the collector and emitter of an hbt. By hand, XRTERM carries VREF - VTT = 1.462 V (run
# den_cur_row_typical_m40_3p57) over 1573 Ohm at -40 C, 0.930 mA.
CURRENTS = [
    (0.931, "RTERM"),
    (0.466, "QFOL1 QFOL2"),
    (0.377, "ROUT"),
    (0.331, "QODIO"),
    (0.302, "QOUT"),
    (0.295, "RFEED"),
    (0.292, "QCB RCT"),
    (0.291, "QCD"),
    (0.276, "QLOAD RLOAD"),
    (0.252, "RCB"),
    (0.231, "QRAIL1 QRAIL2 QRAIL3"),
    (0.181, "QCM"),
    (0.099, "RBLEED"),
    (0.090, "RCM1 RCM2"),
    (0.076, "QOUT2"),
    (0.071, "QREP QTOP RFLAT RTOP1 RTOP2"),
    (0.070, "QCAS QSRC QSW RHALF RLEVEL RSRC"),
    (0.047, "RBYP1 RBYP2"),
    (0.001, "QCA"),
]
# the largest hbt base current is 0.0013 mA (XQFOL1); the VTT port takes what XRTERM carries, VREF and
# VCS give the base currents of the 16 gates
BASE_MA = 0.002
PORT_MA = {"VTT": 0.931, "VREF": 0.010, "VCS": 0.010}
# a device not in the table
FLOOR_MA = 0.075
MARGIN = 1.25

# ways of 0.8 um take four cuts a pad (0.8 mA), of 1.25 um nine (1.8 mA); a wide Metal1 pin is lifted
# to a Metal2 strap as tall, with a row of Via1 along it (six on XRTERM)
WIRES = {"VREF": 1.25, "vcsc": 0.8, "vcsd": 0.8, "rail": 0.8, "rail1": 0.8, "rail2": 0.8, "cdio": 0.8,
         "ctail": 0.8, "cref": 0.8, "load": 0.8}
# buses need only the metal for half of what enters them
BUSES = {"VREF": 1.2, "vcsc": 0.5, "vcsd": 0.5, "rail": 0.4, "rail1": 0.3, "rail2": 0.3, "cdio": 0.4,
         "ctail": 0.4, "cref": 0.35, "load": 0.35}
# short nets routed ahead of the long buses, which would take every height their pins reach
FIRST = ("rail2", "rail1", "rail", "cdio")
# pins on rails and tracks, and pins of little current on the wide nets, which keep the narrow way
PIN_WIRES = {
    "QFOL1.c": 0.8, "QFOL2.c": 0.8, "QODIO.c": 0.8, "QCD.c": 0.8, "QCM.c": 0.8, "RFEED.minus": 0.8,
    "QRAIL3.e": 0.8, "RLOAD.minus": 0.8, "RCT.plus": 0.8, "RCB.plus": 0.8,
    "QLOAD.c": 0.8, "QOUT.e": 0.8, "RTERM.plus": 1.25, "QFOL1.e": 0.8, "QFOL2.e": 0.8,
    "QSW.b": 0.3, "QRAIL1.b": 0.3, "QRAIL2.b": 0.3, "QRAIL3.b": 0.3, "QCB.b": 0.3, "QOUT2.c": 0.3,
    "RBYP2.minus": 0.3, "RTOP1.plus": 0.3, "RCM2.minus": 0.3, "QCA.e": 0.3,
}
# the replica followers feed XRTERM on a bus of their own, so that their 0.93 mA stays off the VREF track
LOCAL = {"VREF": ("QFOL1.e", "QFOL2.e", "RTERM.minus")}

PLAN = cell.Plan("ecl_bias", TIERS, RESISTORS, CAPACITORS, SPOTS, BANDS, sections=SECTIONS, wires=WIRES,
                 pin_wires=PIN_WIRES, buses=BUSES, first=FIRST, local=LOCAL)


def shortfalls(wiring, currents=CURRENTS, ports=PORT_MA, base=BASE_MA, floor=FLOOR_MA, margin=MARGIN,
               density=None):
    """ways, buses, track runs, resistor joins and resistor ends that carry less than margin times their
    current; wiring is the report of cell.build"""
    return cell.shortfalls("ecl_bias", wiring, currents, ports, base, floor, margin, density)


CELL = cell.Script("ecl_bias", PINS, PLAN)

if __name__ == "__main__":
    CELL.main(sys.argv[1:])
