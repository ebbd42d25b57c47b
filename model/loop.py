#!/usr/bin/env python3
"""Loop gain of the doubler's regulation loop from block figures: crossover, phase margin and output
tail at three corners and three loads.

The loop, from vout back to vout (s in rad/us):
  divider   vfb / vout = (Gu + s Cff) / (Gt + s Ct)       Gt, Ct: everything on the tap, Cff included
  OTA       i / vfb    = gm / (1 + s / w2)                 gm and w2 at the operating vctrl
  vctrl     vctrl / i  = 1 / (go + s Cp + 1 / (Rz + 1 / (s Cc)))
  VCO       f_clk falls by K_vco a volt of vctrl: the slope of the rate curve's segment there
  pump      vout = 2 vin - I Rout,  Rout = Rssl + Rfsl,  Rssl = 1 / (8 f_cell C_F),  f_cell = f_clk / 4
            vout / f_clk = (dI/df) Rout / (1 + s Rout Cout) e^(-s Td)
            dI/df = I Rssl / (f_clk Rout),  Td = half a packet interval = 1 / (2 x 8 f_cell)
The VCO's sign and the pump's cancel, so L is positive at low frequency and the margin is 180 + angle(L).

Units: V, uA, MOhm, pF, us, MHz and uS, so that R C is in us and gm R is a pure number.
Every figure comes from model/figures.toml, which names the run that printed it.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

P = np.poly1d
FIGURES = Path(__file__).with_name("figures.toml")
CORNERS = ("tt", "slow_cold", "fast_hot")
LOADS_UA = (100, 300, 500)
VOUT = 2.0
CELLS = 4
PACKETS = 8  # packets a cell period: four cells, two flying capacitors each
FLYING_PF = 12.0  # nominal flying capacitor; the output bank is the same MIM and follows its corner

# figures each block must give; lists are curves against a level
NEEDED = {
    "supply": ["vin_v"],
    "ota": ["out_v", "gm_us", "second_pole_mhz"],
    "ota_dc": ["gain_db_0v5", "gain_db", "gain_db_0v9"],
    "vco": ["vctrl_v", "clk_mhz"],
    "pump": ["c_fly_pf"],
    "fsl": ["cell_resistance_ohm", "period_ns"],
    "comp": ["rz_kohm", "cc_pf", "out_v", "vctrl_pf", "upper_us", "feedforward_pf", "tap_us", "tap_pf"],
}
CURVES = {"out_v", "gm_us", "second_pole_mhz", "vctrl_v", "clk_mhz", "vctrl_pf"}
DESIGN = ["output_pf", "load_pf", "flying_in_output"]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not a number")
    return float(value)


def curve(value, where):
    if not isinstance(value, list) or len(value) < 2:
        raise ValueError(f"{where}: needs a list of at least two numbers")
    return np.array([number(item, where) for item in value])


def rising(levels, values, where):
    if levels.shape != values.shape:
        raise ValueError(f"{where}: one value a level")
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"{where}: the levels must rise")


def read_figures(text):
    """Figures of every corner, checked: each block names its run and every figure is a number."""
    data = tomllib.loads(text)
    design = data.get("design")
    if not isinstance(design, dict):
        raise ValueError("no [design] table")
    figures = {"design": {name: number(design.get(name), f"design.{name}") for name in DESIGN}}
    for corner in CORNERS:
        blocks = data.get(corner)
        if not isinstance(blocks, dict):
            raise ValueError(f"no figures for the corner {corner}")
        figures[corner] = {}
        for block, names in NEEDED.items():
            table, where = blocks.get(block), f"{corner}.{block}"
            if not isinstance(table, dict) or not isinstance(table.get("run"), str) or not table["run"].strip():
                raise ValueError(f"{where}: no table naming the run it comes from")
            figures[corner][block] = {"run": table["run"]}
            for name in names:
                read = curve if name in CURVES else number
                figures[corner][block][name] = read(table.get(name), f"{where}.{name}")
        ota, comp, vco = figures[corner]["ota"], figures[corner]["comp"], figures[corner]["vco"]
        rising(ota["out_v"], ota["gm_us"], f"{corner}.ota.gm_us")
        rising(ota["out_v"], ota["second_pole_mhz"], f"{corner}.ota.second_pole_mhz")
        rising(comp["out_v"], comp["vctrl_pf"], f"{corner}.comp.vctrl_pf")
        rising(vco["vctrl_v"], vco["clk_mhz"], f"{corner}.vco.clk_mhz")
        if np.any(np.diff(vco["clk_mhz"]) >= 0):
            raise ValueError(f"{corner}.vco: the rate must fall as vctrl rises")
        if np.any(ota["gm_us"] <= 0) or np.any(ota["second_pole_mhz"] <= 0):
            raise ValueError(f"{corner}.ota: gm and the second pole must be positive")
    return figures


def vco_point(curve, f_clk):
    """vctrl and K_vco (MHz/V, the slope of the curve's segment) where the rate curve gives f_clk."""
    volts, rates = curve["vctrl_v"], curve["clk_mhz"]
    if not rates[-1] < f_clk <= rates[0]:
        raise ValueError(f"clk {f_clk:.1f} MHz is outside the VCO's range {rates[-1]:.1f} to {rates[0]:.1f} MHz")
    i = np.flatnonzero(rates >= f_clk)[-1]
    k_vco = (rates[i] - rates[i + 1]) / (volts[i + 1] - volts[i])
    return volts[i] + (rates[i] - f_clk) / k_vco, k_vco


def r_fsl(corner):
    """The whole pump's fast-switching-limit resistance (MOhm) from one cell's resistance at the
    switch_charge run's period: R_cell = T / (2 C_F) + R_FSL,cell, and four cells in parallel."""
    c_f, period = corner["pump"]["c_fly_pf"], corner["fsl"]["period_ns"] * 1e-3
    return (corner["fsl"]["cell_resistance_ohm"] * 1e-6 - period / (2 * c_f)) / CELLS


def operating_point(corner, load_ua):
    """Pump and VCO at one load: the clk rate that holds 2.0 V, and what the loop sees there."""
    c_f = corner["pump"]["c_fly_pf"]
    r_out = (2 * corner["supply"]["vin_v"] - VOUT) / load_ua
    r_ssl = r_out - r_fsl(corner)
    if r_ssl <= 0:
        raise ValueError(f"the pump cannot hold {VOUT} V at {load_ua} uA")
    f_cell = 1 / (PACKETS * c_f * r_ssl)
    f_clk = 4 * f_cell  # clk runs at four times the cell rate
    vctrl, k_vco = vco_point(corner["vco"], f_clk)
    return {"load_ua": load_ua, "c_f": c_f, "r_out": r_out, "r_ssl": r_ssl, "f_clk": f_clk, "vctrl": vctrl,
            "k_vco": k_vco, "di_df": load_ua * r_ssl / (f_clk * r_out), "delay_us": 1 / (2 * PACKETS * f_cell)}


def divider(corner):
    comp = corner["comp"]
    return P([comp["feedforward_pf"], comp["upper_us"]]), P([comp["tap_pf"], comp["tap_us"]])


def ota(corner, vctrl):
    levels = corner["ota"]["out_v"]
    gm = np.interp(vctrl, levels, corner["ota"]["gm_us"])
    w2 = 2 * math.pi * np.interp(vctrl, levels, corner["ota"]["second_pole_mhz"])
    return P([gm]), P([1 / w2, 1])


def output_conductance(corner, vctrl):
    """go = gm / a0, with the OTA's DC gain read at vctrl from its ota_dc points."""
    dc = corner["ota_dc"]
    gain_db = np.interp(vctrl, [0.5, 0.65, 0.9], [dc["gain_db_0v5"], dc["gain_db"], dc["gain_db_0v9"]])
    return np.interp(vctrl, corner["ota"]["out_v"], corner["ota"]["gm_us"]) / 10 ** (gain_db / 20)


def vctrl_node(corner, vctrl):
    comp = corner["comp"]
    rz, cc = comp["rz_kohm"] * 1e-3, comp["cc_pf"]
    # Where the OTA's boost is on, it answers vctrl through the mirror's delay and the comp bench
    # reads the node below zero at 1 MHz. That is no capacitor above the crossover, so it is taken
    # as zero, which leaves out a little lead.
    cp = max(np.interp(vctrl, comp["out_v"], comp["vctrl_pf"]), 0.0)
    zero = P([rz * cc, 1])
    return zero, P([cp, output_conductance(corner, vctrl)]) * zero + P([cc, 0])


def pump(design, op):
    c_out = (design["output_pf"] / FLYING_PF + design["flying_in_output"]) * op["c_f"] + design["load_pf"]
    return P([op["di_df"] * op["r_out"]]), P([op["r_out"] * c_out, 1])


def loop(figures, corner_name, load_ua, kvco_scale=1.0):
    """Numerator, denominator (s in rad/us) and delay of the loop at one corner and load."""
    corner = figures[corner_name]
    op = operating_point(corner, load_ua)
    num, den = P([op["k_vco"] * kvco_scale]), P([1])
    for block_num, block_den in (divider(corner), ota(corner, op["vctrl"]), vctrl_node(corner, op["vctrl"]),
                                 pump(figures["design"], op)):
        num, den = num * block_num, den * block_den
    return num, den, op["delay_us"], op


def margin(gain, f_lo=1e-4, f_hi=1e3, per_decade=400):
    """Crossover (MHz) and phase margin (degrees) of a loop gain given as a function of s in rad/us.

    The crossover is the last frequency where |L| falls through 1."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), int(per_decade * math.log10(f_hi / f_lo)) + 1)
    h = gain(2j * math.pi * f)
    level = np.log(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if len(falls) == 0:
        raise ValueError("the loop gain does not fall through 1 between the frequency limits")
    i = falls[-1]
    share = level[i] / (level[i] - level[i + 1])
    f_c = math.exp(math.log(f[i]) + share * math.log(f[i + 1] / f[i]))
    return f_c, 180 + phase[i] + share * (phase[i + 1] - phase[i])


def tail(num, den, delay, share=0.05):
    """Time constant (us) of the slowest closed-loop pole that carries at least `share` of the error
    after a step of the target, e(s) = 1 / (s (1 + L)); the delay as its second-order Pade form."""
    pade_num = P([delay ** 2 / 12, -delay / 2, 1])
    pade_den = P([delay ** 2 / 12, delay / 2, 1])
    open_den = den * pade_den
    closed = open_den + num * pade_num
    poles = closed.roots
    if np.any(poles.real >= 0):
        return math.inf
    residues = np.abs(open_den(poles) / (poles * closed.deriv()(poles)))
    return 1 / np.min(-poles.real[residues >= share])


def grid(figures, kvco_scale=1.0):
    """Crossover, margin, tail and the operating point at every corner and load."""
    rows = []
    for corner in CORNERS:
        for load in LOADS_UA:
            num, den, delay, op = loop(figures, corner, load, kvco_scale)
            f_c, pm = margin(lambda s: num(s) / den(s) * np.exp(-s * delay))
            rows.append({"corner": corner, "crossover_mhz": f_c, "margin_deg": pm, "tail_us": tail(num, den, delay),
                         "gm_us": ota(figures[corner], op["vctrl"])[0].c[0], **op})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("figures", nargs="?", default=FIGURES, type=Path)
    parser.add_argument("--kvco-scale", type=float, default=1.0, help="scale every K_vco, to see how the loop depends on it")
    args = parser.parse_args()
    rows = grid(read_figures(args.figures.read_text()), args.kvco_scale)
    print(f"{'corner':10} {'load':>5} {'clk':>6} {'vctrl':>6} {'K_vco':>6} {'gm':>5} {'delay':>6} {'crossover':>9} {'margin':>7} {'tail':>5}")
    print(f"{'':10} {'uA':>5} {'MHz':>6} {'V':>6} {'MHz/V':>6} {'uS':>5} {'ns':>6} {'MHz':>9} {'deg':>7} {'us':>5}")
    for row in rows:
        print(f"{row['corner']:10} {row['load_ua']:5.0f} {row['f_clk']:6.1f} {row['vctrl']:6.3f} {row['k_vco']:6.0f} {row['gm_us']:5.1f}"
              f" {row['delay_us'] * 1e3:6.1f} {row['crossover_mhz']:9.3f} {row['margin_deg']:7.1f} {row['tail_us']:5.2f}")
    worst = min(rows, key=lambda row: row["margin_deg"])
    slow = next(row for row in rows if row["corner"] == "slow_cold" and row["load_ua"] == 500)
    print(f"phase_margin_deg = {worst['margin_deg']:.2f}")
    print(f"crossover_mhz_slow_cold_0p5ma = {slow['crossover_mhz']:.3f}")
    print(f"tail_us_max = {max(row['tail_us'] for row in rows):.2f}")


if __name__ == "__main__":
    sys.exit(main())
