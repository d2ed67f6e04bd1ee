import sys

from ecl import cell

PINS = {
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VTT": ("INOUT", "POWER"),
    "VREF": ("OUTPUT", "ANALOG"),
    "VCS": ("OUTPUT", "ANALOG"),
}

# four groups, each with its hbts by tier and its resistors right of them, so that their nets stay
# inside the group: the VCS followers with their load, the rail with the replica source and the
# clamp, the VREF replica, and the VREF followers with their sense resistors and the sink

# hbts of the first group by tier, left to right: name, Nx, collector, base, emitter
TIERS = [
    [("QLOAD", 4, "VCS", "loadb", "load")],
    [("QOUT", 4, "vcsc", "vcsb", "VCS"),
     ("QOUT2", 1, "vcsc", "vcsb", "VCS")],
    [("QODIO", 1, "VCC", "VCC", "vcsd"),
     ("QTOP", 1, "vcsb", "vcsb", "vcsi")],
]

# its resistors left to right: name, w, l, plus, minus
RESISTORS = [
    ("RLOAD", 2.0, 2.70, "load", "VEE"),
    ("RLB", 0.5, 3.62, "VCS", "loadb"),
    ("ROUT", 1.35, 10.165, "vcsc", "vcsd"),
    ("RBYP2", 0.5, 18.8, "byp", "vcsd"),
    ("RBYP1", 0.5, 18.8, "byp", "VCC"),
]

# the VREF replica at four times a gate's current
VREF_REPLICA = ([[("QSRC", 4, "level", "VCS", "srce")],
                 [("QSW", 4, "casc", "VREF", "swe"),
                  ("QCAS", 4, "half", "VCC", "casc")],
                 []],
                [("RSRC", 4.0, 5.655, "srce", "VEE"),
                 ("RLEVEL", 2.0, 17.525, "level", "swe"),
                 ("RHALF", 4.0, 8.325, "half", "VCC")])

# the followers with their sense resistors, the termination, the sink and its mirror
FOLLOWERS = ([[("QMD", 1, "mirb", "mirb", "VTT"),
               ("QSINK", 4, "VREF", "sinkb", "VTT")],
              [("QFOL1", 4, "fcol1", "half", "VREF"),
               ("QFOL2", 4, "fcol2", "half", "VREF"),
               ("QFOL3", 4, "fcol3", "half", "VREF"),
               ("QFOL4", 4, "fcol4", "half", "VREF")],
              []],
             [[("RBIAS", 0.5, 3.62, "sinkb", "mirb"),
               ("RSENSE1", 2.0, 5.52, "fcol1", "VCC")],
              ("RSENSE2", 2.0, 5.52, "fcol2", "VCC"),
              ("RSENSE3", 2.0, 5.52, "fcol3", "VCC"),
              ("RSENSE4", 2.0, 5.52, "fcol4", "VCC"),
              ("RTERM", 1.4, 16.92, "VTT", "VREF"),
              ("RMIR", 2.0, 16.0, "mirb", "VREF")])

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

SECTIONS = [RAIL_AND_CLAMP, VREF_REPLICA, FOLLOWERS]

# capacitors: name, w, l, top plate, bottom plate
CAPACITORS = [
    ("CCS", 10.0, 10.0, "VCS", "VEE"),
    ("CREF", 10.0, 10.0, "VREF", "VCC"),
    ("CHALF", 37.0, 18.0, "half", "VCC"),
    ("CSINK", 37.0, 18.0, "sinkb", "fcol1"),
    ("CLOAD", 37.0, 18.0, "load", "VEE"),
    ("CLB", 18.5, 18.0, "loadb", "vcsc"),
    ("CVCSB", 18.5, 18.0, "vcsb", "VEE"),
]

# free Metal3 heights for buses, between the rails and the bias tracks
BANDS = [1.92, 2.4, 2.88, 3.36, 3.84, 4.32, 4.8, 5.28, 5.76, 7.44,
         8.88, 9.36, 9.84, 10.32, 10.8, 11.28, 11.76, 12.24, 12.72,
         16.08, 18.24, 18.72, 19.2, 19.68, 20.16, 20.64, 21.12]

# capacitor places: x from the left of the first resistor row, y, and the island of the top plate;
# each stands over the group whose nets it joins, with the island of its top plate on its left and,
# on an inner net, the pad of its bottom plate on its right, at heights where both reach their buses;
# the VCS and VREF capacitors at the right end reach their tracks
SPOTS = {
    "CLB": (-15.2, 2.4, "beside", -1.3, 12.24, 4.8),
    "CLOAD": (8.9, 2.4, "beside", -1.3, 11.52),
    "CVCSB": (50.4, 2.4, "beside", -1.3, 11.52),
    "CSINK": (87.9, 2.4, "beside", -1.3, 2.88, 3.84),
    "CHALF": (129.4, 2.4, "beside", -1.3, 18.72),
    "CCS": (170.9, 2.5, "beside", -1.3),
    "CREF": (184.4, 9.9, "over", 2.0),
}

# worst dc current of the devices, mA, over typical and slow, -40 to 125 C, 3.23 to 3.57 V and 16 gates
# at 3 mW on the tracks, with 0 and 12 mA of VTT load on ecl_vtt, from a 0 V source at every collector,
# emitter and resistor end (schematic runs build/spice/den_cur_row_*, rounded up); it flows through
# both ends of a resistor and the collector and emitter of an hbt. By hand, the four XRSENSE carry
# what the followers give XRTERM, XRMIR and XQSINK, 0.466 + 0.279 + 1.156 = 1.901 mA, a quarter each.
CURRENTS = [
    (1.157, "QSINK"),
    (0.477, "QFOL1 QFOL2 QFOL3 QFOL4 RSENSE1 RSENSE2 RSENSE3 RSENSE4"),
    (0.467, "RTERM"),
    (0.377, "ROUT"),
    (0.331, "QODIO"),
    (0.303, "QOUT"),
    (0.295, "RFEED"),
    (0.292, "QCB RCT QCD"),
    (0.280, "RMIR QMD"),
    (0.279, "RHALF"),
    (0.278, "QSRC RSRC RLEVEL QSW"),
    (0.277, "QCAS"),
    (0.276, "QLOAD RLOAD"),
    (0.253, "RCB"),
    (0.232, "QRAIL1 QRAIL2 QRAIL3"),
    (0.181, "QCM"),
    (0.100, "RBLEED"),
    (0.091, "RCM1 RCM2"),
    (0.076, "QOUT2"),
    (0.071, "QREP QTOP RFLAT RTOP1 RTOP2"),
    (0.047, "RBYP1 RBYP2"),
    (0.001, "QCA"),
]
# the largest hbt base current is 0.003 mA (XQSINK, through XRBIAS); the VTT port takes what XRTERM,
# XQMD and XQSINK give it, VREF and VCS give the base currents of the 16 gates
BASE_MA = 0.004
PORT_MA = {"VTT": 1.902, "VREF": 0.010, "VCS": 0.010}
# a device not in the table
FLOOR_MA = 0.075
MARGIN = 1.25

# ways of 0.8 um take four cuts a pad (0.8 mA), of 1.25 um nine (1.8 mA); a wide Metal1 pin is lifted
# to a Metal2 strap as tall, with a row of Via1 along it
WIRES = {"VREF": 1.25, "vcsc": 0.8, "vcsd": 0.8, "rail": 0.8, "rail1": 0.8, "rail2": 0.8, "cdio": 0.8,
         "ctail": 0.8, "cref": 0.8, "load": 0.8, "fcol1": 0.8, "fcol2": 0.8, "fcol3": 0.8, "fcol4": 0.8, "half": 0.8, "casc": 0.8, "swe": 0.8,
         "level": 0.8, "srce": 0.8, "mirb": 0.8}
# buses need only the metal for half of what enters them
BUSES = {"VREF": 2.4, "fcol1": 0.6, "fcol2": 0.6, "fcol3": 0.6, "fcol4": 0.6, "vcsc": 0.5, "vcsd": 0.5, "rail": 0.4, "rail1": 0.3, "rail2": 0.3,
         "cdio": 0.4, "ctail": 0.4, "cref": 0.35, "load": 0.35, "half": 0.4, "casc": 0.4, "swe": 0.4,
         "level": 0.4, "srce": 0.4, "mirb": 0.4}
# short nets routed ahead of the long buses, which would take every height their pins reach
FIRST = ("fcol1", "fcol2", "fcol3", "fcol4", "vcsc", "loadb", "rail2", "rail1", "rail", "cdio")
# pins on rails and tracks, and pins of little current on the wide nets, which keep the narrow way
PIN_WIRES = {
    "QODIO.c": 0.8, "QCD.c": 0.8, "QCM.c": 0.8, "RFEED.minus": 0.8,
    "QRAIL3.e": 0.8, "RLOAD.minus": 0.8, "RCT.plus": 0.8, "RCB.plus": 0.8,
    "QLOAD.c": 0.8, "QOUT.e": 0.8, "RTERM.plus": 0.8, "QMD.e": 0.8, "QSINK.e": 1.5, "QSINK.c": 1.5,
    "RHALF.minus": 0.8, "RSENSE1.minus": 0.8, "RSENSE2.minus": 0.8, "RSENSE3.minus": 0.8, "RSENSE4.minus": 0.8,
    "RSRC.minus": 0.8,
    "QFOL1.e": 0.8, "QFOL2.e": 0.8, "QFOL3.e": 0.8, "QFOL4.e": 0.8, "RTERM.minus": 0.8, "RMIR.minus": 0.8,
    "QSW.b": 0.3, "QRAIL1.b": 0.3, "QRAIL2.b": 0.3, "QRAIL3.b": 0.3, "QCB.b": 0.3, "QOUT2.c": 0.3,
    "RBYP2.minus": 0.3, "RTOP1.plus": 0.3, "RCM2.minus": 0.3, "QCA.e": 0.3,
    "QFOL1.b": 0.3, "QFOL2.b": 0.3, "QFOL3.b": 0.3, "QFOL4.b": 0.3, "QMD.b": 0.3, "QSINK.b": 0.3,
}
# the followers feed XRTERM, XRMIR and XQSINK on a bus of their own, so that their 1.9 mA stays off
# the VREF track
LOCAL = {"VREF": ("QFOL1.e", "QFOL2.e", "QFOL3.e", "QFOL4.e", "RTERM.minus", "RMIR.minus", "QSINK.c")}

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
