"""MB1's isolation at the low end: S21 and S11 with MB1's series switch, against no switch and a grounded gate."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from baflin import design, short  # noqa: E402

FOLDER = design.ROOT / "build" / "studies" / "isolation"
SWITCHED_IN = "RFOUT OUT2 OUT3 OUT4 VDD 0 buffers"
SWITCHED_OUT = "RFOUT OUT2 OUT3 OUT4 0 VDD buffers"


def dut(sizing, sink, number, isolated, gate_grounded=False):
    text = short.design_dut(sizing).replace(f"IB1 VDD IB1 {sizing['bench']['sink_reference_ua']:g}u", "IB1 VDD IB1 0")
    text = text.replace(f"IB{number} VDD IB{number} 0", f"IB{number} VDD IB{number} {sink:g}u")
    if isolated:
        text = text.replace(SWITCHED_IN, SWITCHED_OUT)
    if gate_grounded:
        # the plan's first isolation: MB1's gate pulled to VSS by a 10 ohm switch
        text += "\nRGROUND X2.G1 0 10"
    return text


def main(corner="tt_27"):
    _, sizing = design.load()
    cells = [short.NETLISTS / "lna_core.spice", short.NETLISTS / "buffers.spice", short.NETLISTS / "attenuator.spice"]
    head = short.header(corner, cells)
    sink = sizing["bench"]["sink_reference_ua"]
    states = [
        ("maximum gain, MB1's path switched in", dut(sizing, sink, 1, False)),
        ("MB4 on, MB1's path switched in", dut(sizing, sink, 4, False)),
        ("MB4 on, MB1's path switched out", dut(sizing, sink, 4, True)),
        ("MB4 on, MB1's gate grounded instead", dut(sizing, sink, 4, False, gate_grounded=True)),
    ]
    print(f"| State at {corner}, schematic lna_core | S21 (dB) | S11 worst, 470 to 880 MHz (dB) |")
    print("|---|---|---|")
    for index, (label, text) in enumerate(states):
        deck = short.render("sparam", f"isolation study, {label}", head, short.design_source(sizing), text)
        found = short.run("sparam", FOLDER / f"state{index}", deck)
        print(f"| {label} | {found['s21_db']:.2f} | {found['s11_db']:.1f} at {found['s11_mhz']:.0f} MHz |")


if __name__ == "__main__":
    main(*sys.argv[1:])
