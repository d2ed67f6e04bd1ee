import sys

from ecl import cell

PINS = {
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VTT": ("INOUT", "POWER"),
    "VREF": ("OUTPUT", "ANALOG"),
    "VCS": ("OUTPUT", "ANALOG"),
}

# hbts by tier, left to right: name, Nx, collector, base, emitter
TIERS = [
    [("QRAIL3", 1, "rail1", "rail1", "VEE"),
     ("QREP", 1, "vcsi", "vcsi", "flat"),
     ("QSRC", 1, "level", "VCS", "srce"),
     ("QCA", 1, "vcsb", "vcsb", "ctail"),
     ("QCB", 1, "cdio", "cref", "ctail"),
     ("QLOAD", 4, "VCS", "VCS", "load")],
    [("QRAIL2", 1, "rail2", "rail2", "rail1"),
     ("QRAIL1", 1, "rail", "rail", "rail2"),
     ("QTOP", 1, "vcsb", "vcsb", "vcsi"),
     ("QOUT", 4, "vcsc", "vcsb", "VCS"),
     ("QOUT2", 1, "vcsc", "vcsb", "VCS"),
     ("QSW", 1, "casc", "VREF", "swe"),
     ("QCAS", 1, "half", "VCC", "casc")],
    [("QFOL1", 4, "VCC", "half", "VREF"),
     ("QFOL2", 4, "VCC", "half", "VREF"),
     ("QODIO", 1, "VCC", "VCC", "vcsd"),
     ("QCD", 1, "VCC", "VCC", "cdio"),
     ("QCM", 1, "VCC", "cmb", "cref")],
]

# resistors left to right: name, w, l, plus, minus
RESISTORS = [
    ("RLOAD", 2.0, 2.70, "load", "VEE"),
    ("RSRC", 1.0, 5.68, "srce", "VEE"),
    ("RFLAT", 1.0, 5.68, "flat", "VEE"),
    ("RLEVEL", 0.5, 17.68, "level", "swe"),
    ("RTOP1", 0.5, 10.85, "rail", "rtop"),
    ("RTOP2", 0.5, 10.85, "vcsb", "rtop"),
    ("RFEED", 1.0, 17.91, "rail", "VCC"),
    ("RBYP1", 0.5, 18.8, "byp", "VCC"),
    ("RBYP2", 0.5, 18.8, "byp", "vcsd"),
    ("ROUT", 1.0, 7.47, "vcsc", "vcsd"),
    ("RTERM", 1.0, 5.88, "VREF", "VTT"),
    ("RHALF", 1.0, 8.36, "half", "VCC"),
    ("RBLEED", 0.5, 18.8, "VEE", "VCS"),
    ("RCT", 0.5, 11.40, "VEE", "ctail"),
    ("RCB", 0.5, 18.8, "VEE", "cref"),
    ("RCM2", 0.5, 18.8, "cref", "cmb"),
    ("RCM1", 0.5, 9.2, "cmb", "VCC"),
]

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

PLAN = cell.Plan("ecl_bias", TIERS, RESISTORS, CAPACITORS, SPOTS, BANDS)


if __name__ == "__main__":
    cell.build(PLAN, sys.argv[1])
