import sys

from ecl import cell

PINS = {
    "A": ("INPUT", "SIGNAL"),
    "Y": ("OUTPUT", "SIGNAL"),
    "Y_N": ("OUTPUT", "SIGNAL"),
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VTT": ("INOUT", "POWER"),
    "VREF": ("INPUT", "ANALOG"),
    "VCS": ("INPUT", "ANALOG"),
}

# placement by name, shared by both conventional buffers; nets, Nx and sizes come from the schematic

# hbts by tier from the bottom: the switch and its source, the cascodes over the switch, the
# followers over the cascodes; the collector resistors sit on a shelf over the source
TIERS = [["QA", "QR", "QS"], ["KA", "KR"], ["FN", "FY"]]

# the VCC end of each collector resistor at the top, next to its rail, and the VEE end of the
# emitter and follower resistors at the bottom
TURNED = ("RCA", "RCR", "RE", "RPN", "RPY")

# free Metal3 heights for buses, between the rails and the bias tracks, as in the bias cells
BANDS = [1.92, 2.4, 2.88, 3.36, 3.84, 4.32, 4.8, 5.28, 5.76, 7.44,
         8.88, 9.36, 9.84, 10.32, 10.8, 11.28, 11.76, 12.24, 12.72,
         16.08, 18.24, 18.72, 19.2, 19.68, 20.16, 20.64, 21.12]

# VTT only passes through; the bias tracks feed the switch and the source
TRACKS = ("VREF", "VCS")
PASSING = ("VTT",)

# the kit's salicide-block space (Sal.b, 0.42 um) and implant space (EXTB.c, 0.31 um) need far less
# than the bias cells' 1.6 um between resistors; 1.0 um leaves a riser between two columns. The last
# column stands 0.5 um from the right edge, where its blocks keep those spaces from any neighbour.
GAP = 1.0
RIGHT_MARGIN = 0.5 - GAP

SHELF = ["RCA", "RCR", "RE"]
RESISTORS = ["RLEV", "RPN", "RPY"]

# signal pins as (pin grid column, bottom, top): A left of the switch under the VCS track, the
# outputs between the follower resistors under the VTT track, where no bus crosses
SIGNALS = {"A": (2, 3.36, 6.0), "Y_N": (47, 9.36, 12.72), "Y": (57, 9.36, 12.72)}

# worst dc current of the devices, mA, over typical and slow, -40 to 125 C and 3.23 to 3.57 V, with
# the input high and low, each buffer driving another one, fed by ecl_bias and ecl_vtt (schematic
# runs build/layout/spice/cur_buf_*, rounded up); it flows through both ends of a resistor and the
# collector and emitter of an hbt. By hand, XRPY carries the high output, 2.872 V at 125 C and 3.57 V
# (run cur_buf_levels_typical_125), over 23.79 kOhm at 27 C, 0.121 mA; the run gives 0.1198 mA,
# because the resistor rises with temperature. One contact at each end of a 0.5 um rppd carries
# 0.15 mA, the rounded figure times the margin, and 0.2 % more than the run's 0.1198 mA times it.
CURRENTS = [
    (0.120, "FN FY RPN RPY"),
    (0.091, "QA QR KA KR QS RCA RCR RLEV RE"),
]
# base currents were not run; the largest emitter current over a current gain of 100 is 0.0012 mA.
# The inputs and outputs carry base currents of the gates around.
BASE_MA = 0.002
PORT_MA = {"VREF": 0.002, "VCS": 0.002}
FLOOR_MA = 0.075
MARGIN = 1.25

# the followers' collectors leave their 0.24 um Metal1 pins on a Metal2 strap, because a Metal1
# stub that thin carries 0.12 mA
PIN_WIRES = {"FN.c": 0.5, "FY.c": 0.5}


def buffer(name, shelf, resistors, signals, text=None, turned=TURNED, **options):
    """the plan of a conventional buffer from its schematic, cdl/NAME.cdl or text"""
    return cell.schematic_plan(name, [(TIERS, resistors)], BANDS, text, shelf=shelf, turned=turned, tracks=TRACKS,
                               passing=PASSING, signals=signals, gap=GAP, right_margin=RIGHT_MARGIN, **options)


def plan(text=None):
    return buffer("ecl_buf_conv_p1", SHELF, RESISTORS, SIGNALS, text, pin_wires=PIN_WIRES)


def shortfalls(wiring, currents=CURRENTS, ports=PORT_MA, base=BASE_MA, floor=FLOOR_MA, margin=MARGIN, density=None):
    """ways, buses, track runs, resistor joins and resistor ends that carry less than margin times their
    current; wiring is the report of cell.build"""
    return cell.shortfalls("ecl_buf_conv_p1", wiring, currents, ports, base, floor, margin, density)


CELL = cell.Script("ecl_buf_conv_p1", PINS, plan)

if __name__ == "__main__":
    CELL.main(sys.argv[1:])
