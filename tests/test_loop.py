import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402

# A loop that reduces to L = w0 / s e^(-s Td): a flat divider of 0.4, a flat OTA with no output
# conductance, Rz = 0, no capacitance on vctrl or vout, no R_FSL, and a straight VCO of 100 MHz/V.
# At 100 uA: Rout = 0.4 V / 100 uA = 4 kOhm, f_cell = 1 / (8 x 12 pF x 4 kOhm) = 2.604 MHz,
# f_clk = 10.42 MHz, Td = 1 / (16 f_cell) = 24 ns, and vout/f_clk = I Rssl / f_clk = 38.4 mV/MHz.
CC_PF = 10.0
PERIOD_NS = 100.0
C_F_PF = 12.0


def corner_text(name, gm_us, vco_rates="[100, 0]", cell_ohm=None, run='"build/test"'):
    cell_ohm = PERIOD_NS * 1e-9 / (2 * C_F_PF * 1e-12) if cell_ohm is None else cell_ohm
    return f"""
[{name}.supply]
run = {run}
vin_v = 1.2
[{name}.ota]
run = "build/test"
out_v = [0, 2]
gm_us = [{gm_us}, {gm_us}]
second_pole_mhz = [1e9, 1e9]
[{name}.ota_dc]
run = "build/test"
gain_db_0v5 = 400
gain_db = 400
gain_db_0v9 = 400
[{name}.vco]
run = "build/test"
vctrl_v = [0, 1]
clk_mhz = {vco_rates}
[{name}.pump]
run = "build/test"
c_fly_pf = {C_F_PF}
[{name}.fsl]
run = "build/test"
cell_resistance_ohm = {cell_ohm}
period_ns = {PERIOD_NS}
[{name}.comp]
run = "build/test"
rz_kohm = 0
cc_pf = {CC_PF}
out_v = [0, 2]
vctrl_pf = [0, 0]
upper_us = 0.4
feedforward_pf = 0.4
tap_us = 1.0
tap_pf = 1.0
"""


def figures_text(gm_us=200.0, **garble):
    design = "[design]\noutput_pf = 0\nload_pf = 1e-9\nflying_in_output = 0\n"
    return design + "".join(corner_text(name, gm_us, **(garble if name == "fast_hot" else {}))
                             for name in loop.CORNERS)


def integrator(gm_us):
    """w0 (rad/us) and Td (us) of the synthetic loop at 100 uA."""
    r_out = 0.4 / 100
    f_cell = 1 / (8 * C_F_PF * r_out)
    f_clk = 4 * f_cell
    return 0.4 * gm_us / CC_PF * 100 * (100 * r_out / f_clk), 1 / (16 * f_cell)


def test_pure_integrator_crosses_where_its_gain_is_one():
    f_c, pm = loop.margin(lambda s: 2 * math.pi * 0.5 / s)
    assert f_c == pytest.approx(0.5, rel=1e-3)
    assert pm == pytest.approx(90, abs=0.05)


def test_delay_takes_its_phase_at_the_crossover():
    # w0 Td = pi / 4 leaves 45 degrees; twice the delay would leave 0, the wrong sign 135
    w0 = 2 * math.pi * 2.0
    f_c, pm = loop.margin(lambda s: w0 / s * np.exp(-s * (math.pi / 4) / w0))
    assert f_c == pytest.approx(2.0, rel=1e-3)
    assert pm == pytest.approx(45, abs=0.1)


def test_whole_chain_known_answer():
    w0, delay = integrator(200.0)
    expected_pm = 90 - math.degrees(w0 * delay)
    assert 40 < expected_pm < 60  # the delay matters, so a factor of two in it shows
    figures = loop.read_figures(figures_text(200.0))
    row = next(row for row in loop.grid(figures) if row["corner"] == "tt" and row["load_ua"] == 100)
    assert row["f_clk"] == pytest.approx(4 / (8 * C_F_PF * 0.004), rel=1e-9)
    assert row["delay_us"] == pytest.approx(delay, rel=1e-9)
    assert row["k_vco"] == pytest.approx(100, rel=1e-9)
    assert row["crossover_mhz"] == pytest.approx(w0 / (2 * math.pi), rel=2e-3)
    assert row["margin_deg"] == pytest.approx(expected_pm, abs=0.2)
    # a plain integrator's closed loop is one pole at w0 (the Pade form of the delay moves it a little)
    slow = loop.grid(loop.read_figures(figures_text(5.0)))[0]
    assert slow["tail_us"] == pytest.approx(1 / integrator(5.0)[0], rel=0.02)


def test_pump_gain_is_the_slope_of_its_output():
    figures = loop.read_figures(figures_text(cell_ohm=5000))
    corner = figures["fast_hot"]
    op = loop.operating_point(corner, 300)
    c_f, r_fsl = C_F_PF, loop.r_fsl(corner)

    def vout(f_clk):
        return 2 * 1.2 - 300 * (1 / (2 * f_clk * c_f) + r_fsl)

    step = 1e-4 * op["f_clk"]
    slope = (vout(op["f_clk"] + step) - vout(op["f_clk"] - step)) / (2 * step)
    assert vout(op["f_clk"]) == pytest.approx(loop.VOUT, abs=1e-9)
    assert op["di_df"] * op["r_out"] == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("garble", [
    {"run": '""'},
    {"vco_rates": "[0, 100]"},
    {"vco_rates": "[100, 50, 0]"},
    {"vco_rates": '"fast"'},
    {"cell_ohm": "nan"},
])
def test_garbled_figures_raise(garble):
    with pytest.raises(ValueError):
        loop.grid(loop.read_figures(figures_text(**garble)))


def test_load_beyond_the_pump_raises():
    # a cell resistance of 100 kOhm leaves no drop for the switched capacitors at 100 uA
    with pytest.raises(ValueError):
        loop.grid(loop.read_figures(figures_text(cell_ohm=1e5)))


def test_missing_block_raises():
    text = figures_text().replace("[tt.pump]", "[tt.pumps]")
    with pytest.raises(ValueError):
        loop.read_figures(text)


def test_benches_use_the_top_levels_compensation():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_top", ROOT / "spice" / "make_top.py")
    make_top = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_top)
    for bench in ("comp.sp", "loop_dc.sp", "soft_start.sp"):
        text = (ROOT / "benches" / bench).read_text()
        resistors = re.findall(r"^XRcomp\S* \S+ \S+ \S+ (.*)$", text, re.M)
        capacitors = re.findall(r"^XCcomp\S* \S+ \S+ cap_cmim (.*)$", text, re.M)
        assert resistors and capacitors, bench
        assert set(resistors) == {make_top.COMPENSATION_R}, bench
        assert set(capacitors) == {make_top.COMPENSATION}, bench


def test_landed_figures_meet_the_loop_rows():
    rows = loop.grid(loop.read_figures(loop.FIGURES.read_text()))
    assert min(row["margin_deg"] for row in rows) >= 45
    slow = next(row for row in rows if row["corner"] == "slow_cold" and row["load_ua"] == 500)
    assert slow["crossover_mhz"] >= 0.3
