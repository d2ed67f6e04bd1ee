import sys

from ecl import cell
from layout.ecl_buf_conv_p1 import FLOOR_MA, MARGIN, PINS, TURNED, buffer

# placement as in ecl_buf_conv_p1; the emitter resistor stands on the shelf under a collector
# resistor, the level resistor is too long for a stack
SHELF = [["RE", "RCA"], "RCR"]
RESISTORS = ["RLEV", "RPN", "RPY"]

SIGNALS = {"A": (2, 3.36, 6.0), "Y_N": (73, 9.36, 12.72), "Y": (82, 9.36, 12.72)}

# worst dc current of the devices, mA, as in ecl_buf_conv_p1 (schematic runs
# build/layout/spice/cur_buf_*, rounded up). By hand, XRPY carries the high output, 2.874 V at 125 C
# and 3.57 V (run cur_buf_levels_typical_125), over 8.10 kOhm at 27 C, 0.355 mA; the run gives
# 0.350 mA, because the resistor rises with temperature. Three contacts at each end of a 1 um rppd
# carry 0.45 mA.
CURRENTS = [
    (0.350, "FN FY RPN RPY"),
    (0.291, "QA QR KA KR QS RCA RCR RLEV RE"),
]
# base currents were not run; the largest emitter current over a current gain of 100 is 0.0035 mA
BASE_MA = 0.004
PORT_MA = {"VREF": 0.004, "VCS": 0.004}

# ways of 0.8 um take four cuts a pad (0.8 mA); a wide Metal1 pin is lifted to a Metal2 strap as tall.
# The outputs take 0.9 um, so that the Metal1 join between the pieces of a follower resistor carries
# 0.45 mA, and each end of those resistors grows a Metal1 pad as tall, which holds two rows of two
# Via1 (0.8 mA) under its strap, where the bare 1 um pin holds two
WIRES = {"ca": 0.8, "cr": 0.8, "na": 0.8, "nr": 0.8, "tail": 0.8, "src": 0.8, "es": 0.8, "Y": 0.9, "Y_N": 0.9}
# pins on the rails, and the follower bases, which keep the narrow way; ends are named as drawn, the
# bottom end of a resistor being its plus end
PIN_WIRES = {
    "RCA.minus": 0.8, "RCR.minus": 0.8, "FN.c": 0.8, "FY.c": 0.8, "RE.plus": 0.8, "RPN.plus": 0.9, "RPY.plus": 0.9,
    "FN.b": 0.3, "FY.b": 0.3,
}
PADS = ("RPN.plus", "RPN.minus", "RPY.plus", "RPY.minus")
# the outputs run over the shelf, clear of the switch's buses under the VTT track
OUTPUT_BANDS = [16.08, 18.24, 18.72, 19.2, 19.68, 20.16, 20.64, 21.12]


def plan(text=None):
    return buffer("ecl_buf_conv_p3", SHELF, RESISTORS, SIGNALS, text, (*TURNED, "RLEV"), wires=WIRES,
                  pin_wires=PIN_WIRES, pads=PADS, net_bands={"Y": OUTPUT_BANDS, "Y_N": OUTPUT_BANDS})


def shortfalls(wiring, currents=CURRENTS, ports=PORT_MA, base=BASE_MA, floor=FLOOR_MA, margin=MARGIN, density=None):
    """ways, buses, track runs, resistor joins and resistor ends that carry less than margin times their
    current; wiring is the report of cell.build"""
    return cell.shortfalls("ecl_buf_conv_p3", wiring, currents, ports, base, floor, margin, density)


CELL = cell.Script("ecl_buf_conv_p3", PINS, plan)

if __name__ == "__main__":
    CELL.main(sys.argv[1:])
