import sys

from ecl import cell
from layout.ecl_bias import RAIL_AND_CLAMP

# a block beside the rows: its output never meets a row's VREF track
ROW = False

PINS = {
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VREF_FIXED": ("OUTPUT", "ANALOG"),
    "VCS": ("OUTPUT", "ANALOG"),
}

# three groups, each with its hbts by tier and its resistors right of them, so that their nets stay
# inside the group: the flat-current sources with their cascode and divider, the VCS followers with
# their load and the diode that matches them, then the rail, the replica source and the clamp

# hbts of the first group by tier, left to right: name, Nx, collector, base, emitter
TIERS = [
    [("QCAS", 2, "VREF_FIXED", "tap", "casce")],
    [("QSRC1", 4, "level", "VCS", "srce"),
     ("QSRC2", 4, "level", "VCS", "srce"),
     ("QSRC3", 4, "level", "VCS", "srce"),
     ("QSRC4", 4, "level", "VCS", "srce")],
    [("QSRC5", 4, "level", "VCS", "srce"),
     ("QSRC6", 4, "level", "VCS", "srce"),
     ("QSRC7", 4, "level", "VCS", "srce"),
     ("QSRC8", 4, "level", "VCS", "srce")],
]

# its resistors left to right: name, w, l, plus, minus
RESISTORS = [
    ("RSTR", 3.25, 11.505, "VREF_FIXED", "VCC"),
    ("RLEVEL", 3.25, 7.24, "casce", "level"),
    ("RTAP", 0.5, 15.92, "tap", "VCC"),
    ("RTAPB1", 0.5, 18.8, "tap", "tapb1"),
    ("RTAPB2", 0.5, 18.8, "tapb2", "tapb1"),
    ("RTAPB3", 0.5, 18.8, "VEE", "tapb2"),
    ("RSRC", 25.55, 11.53, "VEE", "srce"),
]

SECTIONS = [
    ([[("QLOAD", 4, "VCS", "VCS", "load")],
      [("QOUT", 4, "vcsc", "vcsb", "VCS"),
       ("QOUT2", 1, "vcsc", "vcsb", "VCS")],
      [("QODIO", 1, "VCC", "VCC", "vcsd"),
       ("QTOP", 1, "vcsb", "vcsb", "vcsi")]],
     [("RLOAD", 2.0, 2.70, "load", "VEE"),
      ("ROUT", 1.35, 10.165, "vcsc", "vcsd"),
      ("RBYP2", 0.5, 18.8, "byp", "vcsd"),
      ("RBYP1", 0.5, 18.8, "byp", "VCC")]),
    RAIL_AND_CLAMP,
]

# decoupling capacitors: name, w, l, top plate, bottom plate
CAPACITORS = [
    ("CCS", 10.0, 10.0, "VCS", "VEE"),
    ("CREF", 24.0, 17.0, "VREF_FIXED", "VCC"),
]

# both capacitors reach their tracks from the left, through islands between them
SPOTS = {
    "CCS": (2.4, 2.5, "beside", -1.3),
    "CREF": (18.0, 2.5, "beside", -1.3),
}

# VREF_FIXED gets a Metal3 height of its own, clear of every row track
OWN_TRACKS = {"VREF_FIXED": (11.28, 0.6)}

# free Metal3 heights for buses; the row's VREF, VTT and VDD heights are free here
BANDS = [1.92, 2.4, 2.88, 3.36, 3.84, 4.32, 4.8, 5.28, 5.76, 7.44, 7.92, 8.4,
         8.88, 9.36, 9.84, 10.32, 12.24, 12.72, 13.2, 13.68, 14.16, 14.64, 15.12,
         15.6, 16.08, 16.56, 17.04, 17.52, 18.0, 18.24, 18.72, 19.2, 19.68, 20.16,
         20.64, 21.12]

# worst dc current of the devices, mA, over typical and slow, -40 to 125 C, 3.23 to 3.57 V and 16 gates
# at 3 mW on the outputs, from a 0 V source on every pin and port (schematic runs
# build/spice/den_cur_fixed_*, rounded up); it flows through both ends of a resistor and the collector
# and emitter of an hbt. By hand, XRSTR carries VCC - VREF_FIXED = 0.956 V (run
# den_cur_fixed_typical_m40_3p57) over 931 Ohm at -40 C, 1.027 mA.
CURRENTS = [
    (1.028, "RSRC"),
    (1.027, "QCAS RLEVEL RSTR"),
    (0.378, "ROUT"),
    (0.332, "QODIO"),
    (0.303, "QOUT"),
    (0.295, "RFEED"),
    (0.292, "QCB RCT"),
    (0.291, "QCD"),
    (0.276, "QLOAD RLOAD"),
    (0.252, "RCB"),
    (0.231, "QRAIL1 QRAIL2 QRAIL3"),
    (0.181, "QCM"),
    (0.129, "QSRC1 QSRC2 QSRC3 QSRC4 QSRC5 QSRC6 QSRC7 QSRC8"),
    (0.099, "RBLEED"),
    (0.098, "RTAP"),
    (0.097, "RTAPB1 RTAPB2 RTAPB3"),
    (0.090, "RCM1 RCM2"),
    (0.076, "QOUT2"),
    (0.071, "QREP QTOP RFLAT RTOP1 RTOP2"),
    (0.047, "RBYP1 RBYP2"),
    (0.001, "QCA"),
]
# the largest hbt base current is 0.0038 mA (XQCAS); VREF_FIXED and VCS give the base currents of the
# 16 gates
BASE_MA = 0.004
PORT_MA = {"VREF_FIXED": 0.007, "VCS": 0.010}
# a device not in the table
FLOOR_MA = 0.075
MARGIN = 1.25

# ways of 0.5 um take one cut a pad (0.2 mA), of 0.8 um four (0.8 mA), of 1.3 um nine (1.8 mA), and a
# 1.8 um way ends on a rail in pads as tall as the rail with eight (1.6 mA); a wide Metal1 pin is lifted
# to a Metal2 strap as tall, with a row of Via1 along it (seven on XRSTR)
WIRES = {"VREF_FIXED": 1.3, "level": 1.3, "srce": 1.3, "casce": 1.3, "vcsc": 0.8, "vcsd": 0.8, "rail": 0.8,
         "rail1": 0.8, "rail2": 0.8, "cdio": 0.8, "ctail": 0.8, "cref": 0.8, "load": 0.8}
# buses need only the metal for half of what enters them
BUSES = {"vcsc": 0.5, "vcsd": 0.5, "rail": 0.4, "rail1": 0.3, "rail2": 0.3, "cdio": 0.4, "ctail": 0.4,
         "cref": 0.35, "load": 0.35}
# short nets routed ahead of the long buses, which would take every height their pins reach
FIRST = ("level", "casce", "rail2", "rail1")
# pins on rails and tracks, and pins of little current on the wide nets, which keep the narrow way;
# the source collectors are lifted, because 0.16 mA is more than a Metal1 stub carries
PIN_WIRES = {
    "QODIO.c": 0.8, "QCD.c": 0.8, "QCM.c": 0.8, "RFEED.minus": 0.8, "RSTR.minus": 1.8,
    "QRAIL3.e": 0.8, "RLOAD.minus": 0.8, "RCT.plus": 0.8, "RCB.plus": 0.8, "RSRC.plus": 1.8,
    "QLOAD.c": 0.8, "QOUT.e": 0.8,
    "QSRC1.c": 0.5, "QSRC2.c": 0.5, "QSRC3.c": 0.5, "QSRC4.c": 0.5, "QSRC5.c": 0.5, "QSRC6.c": 0.5,
    "QSRC7.c": 0.5, "QSRC8.c": 0.5,
    "QSRC1.e": 0.3, "QSRC2.e": 0.3, "QSRC3.e": 0.3, "QSRC4.e": 0.3, "QSRC5.e": 0.3, "QSRC6.e": 0.3,
    "QSRC7.e": 0.3, "QSRC8.e": 0.3,
    "QRAIL1.b": 0.3, "QRAIL2.b": 0.3, "QRAIL3.b": 0.3, "QCB.b": 0.3, "QOUT2.c": 0.3,
    "RBYP2.minus": 0.3, "RTOP1.plus": 0.3, "RCM2.minus": 0.3, "QCA.e": 0.3,
}
# the cascode feeds XRSTR on a bus of its own, so that their 1.03 mA stays off the output pin
LOCAL = {"VREF_FIXED": ("QCAS.c", "RSTR.plus")}

PLAN = cell.Plan("ecl_bias_fixed", TIERS, RESISTORS, CAPACITORS, SPOTS, BANDS,
                 tracks=("VCS",), own_tracks=OWN_TRACKS, reserved=("VCS",), sections=SECTIONS, wires=WIRES,
                 pin_wires=PIN_WIRES, buses=BUSES, first=FIRST, local=LOCAL)


def shortfalls(wiring, currents=CURRENTS, ports=PORT_MA, base=BASE_MA, floor=FLOOR_MA, margin=MARGIN,
               density=None):
    """ways, buses, track runs, resistor joins and resistor ends that carry less than margin times their
    current; wiring is the report of cell.build"""
    return cell.shortfalls("ecl_bias_fixed", wiring, currents, ports, base, floor, margin, density)


CELL = cell.Script("ecl_bias_fixed", PINS, PLAN, row=ROW)

if __name__ == "__main__":
    CELL.main(sys.argv[1:])
