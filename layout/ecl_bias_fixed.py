import sys

from ecl import cell

# a block beside the rows: its output never meets a row's VREF track
ROW = False

PINS = {
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VREF_FIXED": ("OUTPUT", "ANALOG"),
    "VCS": ("OUTPUT", "ANALOG"),
}

# hbts by tier, left to right: name, Nx, collector, base, emitter
TIERS = [
    [("QSRC1", 4, "level", "VCS", "srce"),
     ("QSRC2", 4, "level", "VCS", "srce"),
     ("QRAIL3", 1, "rail1", "rail1", "VEE"),
     ("QREP", 1, "vcsi", "vcsi", "flat"),
     ("QCA", 1, "vcsb", "vcsb", "ctail"),
     ("QCB", 1, "cdio", "cref", "ctail"),
     ("QLOAD", 4, "VCS", "VCS", "load")],
    [("QSRC3", 4, "level", "VCS", "srce"),
     ("QSRC4", 4, "level", "VCS", "srce"),
     ("QRAIL2", 1, "rail2", "rail2", "rail1"),
     ("QRAIL1", 1, "rail", "rail", "rail2"),
     ("QTOP", 1, "vcsb", "vcsb", "vcsi"),
     ("QOUT", 4, "vcsc", "vcsb", "VCS"),
     ("QOUT2", 1, "vcsc", "vcsb", "VCS"),
     ("QCAS", 2, "VREF_FIXED", "tap", "casce")],
    [("QSRC5", 4, "level", "VCS", "srce"),
     ("QSRC6", 4, "level", "VCS", "srce"),
     ("QSRC7", 4, "level", "VCS", "srce"),
     ("QSRC8", 4, "level", "VCS", "srce"),
     ("QODIO", 1, "VCC", "VCC", "vcsd"),
     ("QCD", 1, "VCC", "VCC", "cdio"),
     ("QCM", 1, "VCC", "cmb", "cref")],
]

# resistors left to right: name, w, l, plus, minus
RESISTORS = [
    ("RSRC", 9.24, 4.0, "srce", "VEE"),
    ("RLEVEL", 1.845, 4.0, "level", "casce"),
    ("RLOAD", 2.0, 2.70, "load", "VEE"),
    ("RFLAT", 1.0, 5.68, "flat", "VEE"),
    ("RTOP1", 0.5, 10.85, "rail", "rtop"),
    ("RTOP2", 0.5, 10.85, "vcsb", "rtop"),
    ("RFEED", 1.0, 17.91, "rail", "VCC"),
    ("RBYP1", 0.5, 18.8, "byp", "VCC"),
    ("RBYP2", 0.5, 18.8, "byp", "vcsd"),
    ("ROUT", 1.0, 7.47, "vcsc", "vcsd"),
    ("RBLEED", 0.5, 18.8, "VEE", "VCS"),
    ("RCT", 0.5, 11.40, "VEE", "ctail"),
    ("RCB", 0.5, 18.8, "VEE", "cref"),
    ("RCM2", 0.5, 18.8, "cref", "cmb"),
    ("RCM1", 0.5, 9.2, "cmb", "VCC"),
    ("RSTR", 1.18, 4.03, "VREF_FIXED", "VCC"),
    ("RTAP", 0.5, 15.92, "tap", "VCC"),
    ("RTAPB1", 0.5, 18.8, "tap", "tapb1"),
    ("RTAPB2", 0.5, 18.8, "tapb2", "tapb1"),
    ("RTAPB3", 0.5, 18.8, "VEE", "tapb2"),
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

PLAN = cell.Plan("ecl_bias_fixed", TIERS, RESISTORS, CAPACITORS, SPOTS, BANDS,
                 tracks=("VCS",), own_tracks=OWN_TRACKS, reserved=("VCS",))


if __name__ == "__main__":
    cell.build(PLAN, sys.argv[1])
