#!/usr/bin/env python3
"""Types out spice/geldub.spice, the top level: blocks, the kit's MIM capacitors and their wire loads."""

CELLS = 4

# MIM unit, 63.2 um square: 5.99 pF at 1.5 fF/um2, under the 5625 um2 of MIM.g
UNIT = "w=63.2u l=63.2u"
UNIT_AREA_UM2 = 63.2 * 63.2

# Bottom plate (Metal5) to substrate, about 8 aF/um2 with fringe
PLATE_F_PER_UM2 = 8e-18

FLYING_UNITS = 2  # 12 pF a flying capacitor
OUTPUT_UNITS = 20  # 120 pF on vout

RESERVOIR = "w=21.6u l=21.6u"  # 0.70 pF, over ten times the output switch gate and its shifter
BOOST = "w=12u l=12u"  # 0.22 pF, lifts gn by about 0.85 of the kick
# Loop compensation (model/loop.py, doc/design_note.rst, Loop)
# The zero sits near 0.6 MHz, low enough for the phase margin at fast_hot and
# 0.1 mA, where the half-packet delay is longest and the pump is already an
# integrator; rppd holds it there, where rhigh would fall to 60 % when hot and
# raise it to 0.9 MHz. The OTA's light-load gm (14 to 16 uS) sets the resistor that
# crosses that point near 1.3 MHz, and with it the capacitor.
COMPENSATION = UNIT  # cap_cmim, 6.0 pF, one unit of the flying and output banks
COMPENSATION_R = "rppd w=0.5u l=21.5u b=3"  # 45 kohm, four legs


def femto(farads):
    return f"{farads * 1e15:.0f}f"


def cell(k):
    plate = femto(FLYING_UNITS * UNIT_AREA_UM2 * PLATE_F_PER_UM2)
    lines = [
        f"* Cell {k}",
        f"Xdrv{k} drv_a{k} drv_b{k} plate_a{k} plate_b{k} vin vss cap_driver",
        f"Xsw{k} top_a{k} top_b{k} out_a{k} out_b{k} well_a{k} well_b{k} gn_a{k} gn_b{k} kick_a{k} kick_b{k}"
        f" vin vout vdd vss pon_a{k} pon_b{k} non_a{k} non_b{k} switch_cell",
    ]
    for side in "ab":
        for unit in range(FLYING_UNITS):
            lines.append(f"XCf{side}{k}_{unit} top_{side}{k} plate_{side}{k} cap_cmim {UNIT}")
        lines += [
            f"Cplate_{side}{k} plate_{side}{k} vss {plate}",
            f"XCw{side}{k} well_{side}{k} vss cap_cmim {RESERVOIR}",
            f"XCb{side}{k} gn_{side}{k} kick_{side}{k} cap_cmim {BOOST}",
            f"Ckick_{side}{k} kick_{side}{k} vss 5f",
            f"Vsense_{side}{k} out_{side}{k} vout 0",  # current probe, a wire
        ]
    return lines


def main():
    ports = " ".join(f"drv_a{k} drv_b{k} pon_a{k} pon_b{k} non_a{k} non_b{k} plate_a{k} plate_b{k}" for k in range(CELLS))
    lines = [
        "* Geldub top level, typed out by spice/make_top.py (edit the script, not this file)",
        "",
        ".include bias.spice",
        ".include fb_divider.spice",
        ".include ota.spice",
        ".include vco.spice",
        ".include soft_start.spice",
        ".include phase_gen.spice",
        ".include precharge.spice",
        ".include cap_driver.spice",
        ".include switch_cell.spice",
        "",
        ".subckt geldub vin vdd vss vout vref en trim0 trim1 trim2 trim3",
        "",
        "* Loop",
        "Xbias nbias vdd vss bias",
        "Xdivider vout vfb trim0 trim1 trim2 trim3 vdd vss fb_divider",
        "Xota vfb vref vctrl nbias vdd vss ota",
        "Xvco vctrl en clk nbias vdd vss vco",
        "Xsoft en vfb vdd vss soft_start",
        f"XRcomp vctrl comp vss {COMPENSATION_R}",
        f"XCcomp comp vss cap_cmim {COMPENSATION}",
        "Cvctrl vctrl vss 20f",
        "Cvfb vfb vss 10f",
        "Cclk clk vss 20f",
        "",
        "* Phases and precharge",
        f"Xphase clk en pre_on {ports} vdd vss phase_gen",
        "Xprecharge vin vout pre_on vdd vss precharge",
        "",
    ]
    lines += [
        "* Each output switch reaches vout through a 0 V current probe, so the benches",
        "* can split delivered and returned charge switch by switch.",
        "",
    ]
    for k in range(CELLS):
        lines += cell(k) + [""]
    lines.append("* Output capacitor")
    lines += [f"XCout{unit} vout vss cap_cmim {UNIT}" for unit in range(OUTPUT_UNITS)]
    lines += ["", ".ends geldub"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
