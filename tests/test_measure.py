import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

PERIOD = 62.5e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def steady_idle_table(tmp_path):
    """10 us of a steady idle run: 30 uA in all, output at 2.0 V."""
    time = np.linspace(0, 10e-6, 1001)
    return write_table(tmp_path / "idle.txt", {"time": time, "ivin": np.full_like(time, 2e-5), "ivdd": np.full_like(time, 1e-5),
                                               "vout": np.full_like(time, 2.0)})


def square(time, period, high=1.2, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def load_columns(time, switch_a, switch_b):
    return {
        "time": time,
        "vout": 2.01 + 0.005 * np.sin(2 * np.pi * time / PERIOD),
        "iout": np.full_like(time, 0.5e-3),
        "vin": np.full_like(time, 1.2),
        "ivin": np.full_like(time, 1.1e-3),
        "vdd": np.full_like(time, 1.2),
        "ivdd": np.full_like(time, 0.1e-3),
        "marker": square(time, PERIOD, delay=PERIOD / 4),
        "isw0": switch_a,
        "isw1": switch_b,
    }


# Load bench

def test_load_known_answer(tmp_path):
    time = np.linspace(0, 40 * PERIOD, 40 * 400 + 1)
    phase = (time % PERIOD) / PERIOD
    # 1 mA forward for 40 % of each period, 0.1 mA back for 10 %
    switch = np.where(phase < 0.4, 1e-3, np.where(phase < 0.5, -0.1e-3, 0.0))
    table = measure.read_table(write_table(tmp_path / "load.txt", load_columns(time, switch, switch)), [])
    figures = measure.load_figures(table, 10 * PERIOD, ["isw0", "isw1"])
    assert figures["vout_v"] == pytest.approx(2.01, abs=1e-5)
    assert figures["untrimmed_error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 2.01 * 0.5 / (1.2 * 1.2), rel=1e-4)
    # the square currents are sampled, so their edges ramp over one row
    assert figures["reverse_charge_pct"] == pytest.approx(100 * 0.1 * 0.1 / (1.0 * 0.4), rel=2e-2)
    assert figures["periods"] == 29


def test_load_output_under_vin_is_refused(tmp_path):
    time = np.linspace(0, 40 * PERIOD, 40 * 400 + 1)
    switch = np.full_like(time, 0.5e-3)
    columns = load_columns(time, switch, switch)
    # collapsed output: steady, with a small ripple, but 1.5 V below vin
    columns["vout"] = -0.3 + 0.0002 * np.sin(2 * np.pi * time / PERIOD)
    table = measure.read_table(write_table(tmp_path / "load.txt", columns), [])
    with pytest.raises(measure.MeasureError, match="does not pump"):
        measure.load_figures(table, 10 * PERIOD, ["isw0", "isw1"])


def test_load_reverse_charge_sums_unequal_switches_either_order(tmp_path):
    time = np.linspace(0, 20 * PERIOD, 20 * 400 + 1)
    phase = (time % PERIOD) / PERIOD
    clean = np.where(phase < 0.5, 1e-3, 0.0)
    leaky = np.where(phase < 0.5, 1e-3, -0.2e-3)
    results = []
    for order in [(clean, leaky), (leaky, clean)]:
        table = measure.read_table(write_table(tmp_path / "load.txt", load_columns(time, *order)), [])
        results.append(measure.load_figures(table, 5 * PERIOD, ["isw0", "isw1"])["reverse_charge_pct"])
    assert results[0] == pytest.approx(results[1], rel=1e-9)
    assert results[0] == pytest.approx(100 * 0.2 * 0.5 / (2 * 0.5), rel=2e-2)


def test_load_ripple_takes_the_largest_swing_wherever_it_is(tmp_path):
    time = np.linspace(0, 20 * PERIOD, 20 * 400 + 1)
    columns = load_columns(time, np.full_like(time, 1e-3), np.full_like(time, 1e-3))
    early = (time > 6 * PERIOD) & (time < 6.2 * PERIOD)
    late = (time > 16 * PERIOD) & (time < 16.2 * PERIOD)
    for high, low in [(early, late), (late, early)]:
        columns["vout"] = 2.0 + 0.012 * high - 0.008 * low
        table = measure.read_table(write_table(tmp_path / "load.txt", columns), [])
        assert measure.load_figures(table, 5 * PERIOD, ["isw0", "isw1"])["ripple_mv"] == pytest.approx(20.0, rel=1e-6)


def test_positive_integral_is_exact_across_a_zero_crossing():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, -1.0, -1.0])
    assert measure.positive_integral(time, value, 0.0, 2.0) == pytest.approx(0.25)
    assert measure.positive_integral(time, -value, 0.0, 2.0) == pytest.approx(1.25)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, time, 0.5, 1.5)


# Step bench

def step_columns(time, response):
    return {"time": time, "vout": response, "marker": square(time, PERIOD)}


def bump(time, centre, height, width=0.3e-6):
    return height * np.exp(-(((time - centre) / width) ** 2))


def test_step_known_answer(tmp_path):
    time = np.linspace(0, 7e-6, 7 * 16000 + 1)
    step = 1e-6
    # 100 mV droop at 1.9 us, then 30 mV of overshoot at 2.8 us, both flat before the step
    response = 2.0 - bump(time, 1.9e-6, 0.1) + bump(time, 2.8e-6, 0.03)
    table = measure.read_table(write_table(tmp_path / "step.txt", step_columns(time, response)), [])
    figures = measure.step_figures(table, step)
    assert figures["final_v"] == pytest.approx(2.0, abs=1e-4)
    assert figures["droop_mv"] == pytest.approx(100, rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(1.5, rel=0.02)
    # the overshoot falls back into the 20 mV band at 2.8 + 0.3 * sqrt(ln 1.5) us
    assert figures["settle_us"] == pytest.approx(1.8 + 0.3 * math.sqrt(math.log(1.5)), abs=0.07)
    assert figures["ringing_mv"] < 0.1


def test_step_ringing_is_seen_in_the_late_window(tmp_path):
    time = np.linspace(0, 7e-6, 7 * 16000 + 1)
    response = 2.0 + 0.003 * np.sin(2 * np.pi * time / 1e-6) * (time > 5e-6) * (time < 6.5e-6)
    table = measure.read_table(write_table(tmp_path / "step.txt", step_columns(time, response)), [])
    assert measure.step_figures(table, 1e-6)["ringing_mv"] == pytest.approx(6.0, rel=0.05)


def test_step_overshoot_picks_the_larger_of_two_peaks_in_either_order(tmp_path):
    time = np.linspace(0, 7e-6, 7 * 16000 + 1)
    dip = bump(time, 1.9e-6, 0.05)
    for first, second in [(0.01, 0.04), (0.04, 0.01)]:
        response = 2.0 - dip + bump(time, 2.8e-6, first) + bump(time, 3.8e-6, second)
        table = measure.read_table(write_table(tmp_path / "step.txt", step_columns(time, response)), [])
        assert measure.step_figures(table, 1e-6)["overshoot_pct"] == pytest.approx(2.0, rel=0.02)


def test_step_higher_level_before_the_step_is_no_overshoot(tmp_path):
    time = np.linspace(0, 7e-6, 7 * 16000 + 1)
    # 20 mV above the final value at 0.1 mA, fading after the step into a
    # 60 mV dip at 1.5 us, then 8 mV of overshoot at 2.5 us
    after = np.clip(time - 1e-6, 0, None)
    response = 2.0 + 0.02 * np.exp(-after / 0.2e-6) - bump(time, 1.5e-6, 0.06) + bump(time, 2.5e-6, 0.008)
    table = measure.read_table(write_table(tmp_path / "step.txt", step_columns(time, response)), [])
    figures = measure.step_figures(table, 1e-6)
    assert figures["overshoot_pct"] == pytest.approx(0.4, rel=0.03)
    assert figures["droop_mv"] == pytest.approx(58.4, rel=0.03)

def tail_response(time, step, amplitude, tau=3e-6):
    """Output that approaches 2.0 V after the step with one slow time constant, flat before it."""
    after = np.clip(time - step, 0, None)
    return 2.0 - amplitude * np.exp(-after / tau) * (time > step) - amplitude * (time <= step)


@pytest.mark.parametrize("amplitude", [0.05, -0.05])
def test_step_slow_tail_is_no_ringing_from_either_side(tmp_path, amplitude):
    time = np.linspace(0, 8e-6, 8 * 16000 + 1)
    table = measure.read_table(write_table(tmp_path / "step.txt", step_columns(time, tail_response(time, 1e-6, amplitude))), [])
    figures = measure.step_figures(table, 1e-6)
    # the window's own spread, about 50 mV x (exp(-4/3) - exp(-2)), is a tail and no ringing
    assert figures["ringing_spread_mv"] > 5.5
    assert figures["ringing_mv"] < 0.2
    assert figures["tail_tau_us"] == pytest.approx(3.0, rel=0.1)


def test_step_ringing_on_a_tail_is_seen(tmp_path):
    time = np.linspace(0, 8e-6, 8 * 16000 + 1)
    # 3 mV of 1 MHz ringing on the slow tail, 6 mV peak to peak
    ringing = 0.003 * np.sin(2 * np.pi * (time - 1e-6) / 1e-6) * (time > 1e-6)
    table = measure.read_table(write_table(tmp_path / "step.txt", step_columns(time, tail_response(time, 1e-6, 0.05) + ringing)), [])
    # the fitted tail takes a little of the ringing's slope, so it reads up to 15 % high
    assert measure.step_figures(table, 1e-6)["ringing_mv"] == pytest.approx(6.0, rel=0.15)


def test_step_from_a_moving_output_is_refused(tmp_path):
    time = np.linspace(0, 8e-6, 8 * 16000 + 1)
    # still rising by 5 mV/us when the load steps
    response = 1.99 + 5e3 * np.clip(time, None, 1e-6)
    table = measure.read_table(write_table(tmp_path / "step.txt", step_columns(time, response)), [])
    with pytest.raises(measure.MeasureError, match="before the step"):
        measure.step_figures(table, 1e-6)


def test_step_without_a_settled_span_before_it_fails(tmp_path):
    time = np.linspace(0, 8e-6, 8 * 16000 + 1)
    table = measure.read_table(write_table(tmp_path / "step.txt", step_columns(time, np.full_like(time, 2.0))), [])
    with pytest.raises(measure.MeasureError, match="settled span"):
        measure.step_figures(table, 0.5e-6)


def test_step_settled_span_from_the_command_line(tmp_path):
    time = np.linspace(0, 9e-6, 9 * 16000 + 1)
    # rising by 40 mV/us until 1.0 us, flat from there to the step at 2 us
    response = 1.96 + 4e4 * np.clip(time, None, 1e-6)
    path = write_table(tmp_path / "step.txt", step_columns(time, response))
    command = ["step", str(path), "--step", "2e-6", "--end", "9e-6"]
    assert measure.main(command) == 0
    assert measure.main(command + ["--settled", "1.5e-6"]) == 1
    with pytest.raises(SystemExit):
        measure.main(command + ["--settled", "1.5 us"])


# Ramp and idle benches

def test_ramp_known_answer_and_lowest_top_in_either_order(tmp_path):
    time = np.linspace(0, 30e-6, 3001)
    vout = np.clip(time / 10e-6, 0, 1) * 1.2 + np.clip((time - 12e-6) / 5e-6, 0, 1) * 0.8
    high = 1.2 + 0 * time
    low = 1.2 - 0.25 * ((time > 13e-6) & (time < 14e-6))
    for top_a, top_b in [(high, low), (low, high)]:
        columns = {"time": time, "vout": vout, "top_a": top_a, "top_b": top_b}
        table = measure.read_table(write_table(tmp_path / "ramp.txt", columns), [])
        figures = measure.ramp_figures(table, 1.96, ["top_a", "top_b"])
        assert figures["rise_us"] == pytest.approx(12 + 5 * 0.76 / 0.8, abs=0.02)
        assert figures["top_min_v"] == pytest.approx(0.95, abs=1e-9)


def test_idle_known_answer(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    columns = {"time": time, "ivin": 20e-6 + 10e-6 * np.sin(2e6 * np.pi * time), "ivdd": np.full_like(time, 15e-6)}
    table = measure.read_table(write_table(tmp_path / "idle.txt", columns), [])
    assert measure.idle_figures(table, 5e-6)["input_current_ua"] == pytest.approx(35.0, rel=1e-3)


def test_load_drift_known_answer_and_a_moving_output_is_refused(tmp_path):
    time = np.linspace(0, 40 * PERIOD, 40 * 400 + 1)
    switch = np.where((time % PERIOD) / PERIOD < 0.5, 1e-3, 0.0)
    columns = load_columns(time, switch, switch)
    columns["vout"] = columns["vout"] + 1.5e3 * (time - time[-1])  # rising 1.5 mV/us
    table = measure.read_table(write_table(tmp_path / "load.txt", columns), [])
    assert measure.load_figures(table, 10 * PERIOD, ["isw0", "isw1"])["drift_mv_per_us"] == pytest.approx(1.5, rel=1e-2)
    for slope in (4e3, -4e3):
        columns["vout"] = 2.01 + slope * (time - time[-1])
        table = measure.read_table(write_table(tmp_path / "load.txt", columns), [])
        with pytest.raises(measure.MeasureError, match="still moves"):
            measure.load_figures(table, 10 * PERIOD, ["isw0", "isw1"])


@pytest.mark.parametrize("level", [1.9, 2.1])
def test_idle_out_of_regulation_is_refused(tmp_path, level):
    time = np.linspace(0, 10e-6, 1001)
    columns = {"time": time, "ivin": np.full_like(time, 2e-5), "ivdd": np.full_like(time, 1e-5), "vout": np.full_like(time, level)}
    table = measure.read_table(write_table(tmp_path / "idle.txt", columns), [])
    with pytest.raises(measure.MeasureError, match="out of regulation"):
        measure.idle_figures(table, 5e-6)


def test_cli_window_at_the_end_of_the_run(tmp_path, capsys):
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 8e-6, 100e-6, 20e-6)
    path = write_table(tmp_path / "idle.txt", {"time": time, "ivin": current, "ivdd": np.full_like(time, 1e-5),
                                               "vout": np.full_like(time, 2.0)})
    assert measure.main(["idle", str(path), "--last", "2e-6", "--end", "10e-6"]) == 0
    assert capsys.readouterr().out.split("\n")[0] == "input_current_ua = 30"


@pytest.mark.parametrize("window", [[], ["--from", "1e-6", "--last", "1e-6"], ["--last=-1e-6"]])
def test_cli_needs_exactly_one_sound_window(tmp_path, window):
    path = steady_idle_table(tmp_path)
    assert measure.main(["idle", str(path), "--end", "10e-6"] + window) == 1


@pytest.mark.parametrize("end, code", [("10e-6", 0), ("10.5e-6", 1), ("20e-6", 1)])
def test_cli_table_that_stops_before_the_run_end_fails(tmp_path, capsys, end, code):
    path = steady_idle_table(tmp_path)
    assert measure.main(["idle", str(path), "--last", "2e-6", "--end", end]) == code
    if code:
        assert "before the run's end" in capsys.readouterr().err


def test_cli_without_the_run_end_fails(tmp_path):
    path = steady_idle_table(tmp_path)
    with pytest.raises(SystemExit):
        measure.main(["idle", str(path), "--last", "2e-6"])


# Restep bench

def test_restep_known_answer_and_lowest_top_in_either_order(tmp_path):
    time = np.linspace(0, 6e-6, 6001)
    # parked at 2.03 V, a 90 mV dip after the load returns at 4 us
    vout = 2.03 - 0.09 * np.exp(-(((time - 4.3e-6) / 0.2e-6) ** 2)) * (time > 4e-6)
    high = np.full_like(time, 1.2)
    # a deeper dip before the load returns must not count
    low = 1.2 - 1.6 * ((time > 1e-6) & (time < 1.1e-6)) - 1.4 * ((time > 4.2e-6) & (time < 4.25e-6))
    for top_a, top_b in [(high, low), (low, high)]:
        columns = {"time": time, "vout": vout, "top_a": top_a, "top_b": top_b}
        table = measure.read_table(write_table(tmp_path / "restep.txt", columns), [])
        figures = measure.restep_figures(table, 4e-6, ["top_a", "top_b"])
        assert figures["top_min_v"] == pytest.approx(-0.2, abs=1e-9)
        assert figures["dip_mv"] == pytest.approx(90, rel=1e-3)


def test_restep_outside_the_run_fails(tmp_path):
    time = np.linspace(0, 3e-6, 301)
    path = write_table(tmp_path / "restep.txt", {"time": time, "vout": np.full_like(time, 2.0), "top": np.full_like(time, 1.2)})
    assert measure.main(["restep", str(path), "--step", "4e-6", "--tops", "top", "--end", "3e-6"]) == 1


# en toggle

def toggle_columns(time, vout, top_a, top_b):
    en = np.where((time > 0.5e-6) & ((time < 3e-6) | (time > 5e-6)), 1.2, 0.0)
    marker = square(time, PERIOD) * ((time < 3e-6) | (time > 5e-6))
    return {"time": time, "vout": vout, "en": en, "marker": marker, "top_a": top_a, "top_b": top_b}


def test_toggle_known_answer_and_lowest_top_in_either_order(tmp_path):
    time = np.linspace(0, 9e-6, 9 * 16000 + 1)
    # 2.0 V, down to 1.2 V while en is low, back along a 1 us ramp from 5.2 us
    vout = np.where(time < 3e-6, 2.0, 1.2 + 0.8 * np.clip((time - 5.2e-6) / 1e-6, 0, 1))
    high = np.full_like(time, 1.2)
    low = 1.2 - 1.35 * ((time > 5.3e-6) & (time < 5.4e-6))
    for top_a, top_b in [(high, low), (low, high)]:
        table = measure.read_table(write_table(tmp_path / "toggle.txt", toggle_columns(time, vout, top_a, top_b)), [])
        figures = measure.toggle_figures(table, ["top_a", "top_b"])
        assert figures["top_min_v"] == pytest.approx(-0.15, abs=1e-9)
        assert figures["vout_before_v"] == pytest.approx(2.0, abs=1e-4)
        # en is back at 5 us, and the output is within 20 mV of 2.0 V from
        # 5.2 + 0.975 us on, give or take half a cell period
        assert figures["recover_us"] == pytest.approx(0.2 + 0.975, abs=0.035)


def test_toggle_that_never_recovers_fails(tmp_path):
    time = np.linspace(0, 9e-6, 9 * 16000 + 1)
    vout = np.where(time < 3e-6, 2.0, 1.9)
    table = measure.read_table(write_table(tmp_path / "toggle.txt", toggle_columns(time, vout, vout, vout)), [])
    with pytest.raises(measure.MeasureError, match="not back"):
        measure.toggle_figures(table, ["top_a", "top_b"])


def test_toggle_before_settling_fails(tmp_path):
    time = np.linspace(0, 9e-6, 9 * 16000 + 1)
    # still rising by 20 mV/us when en falls at 3 us
    vout = np.where(time < 3e-6, 1.94 + 0.02e6 * time, 1.2 + 0.8 * np.clip((time - 5.2e-6) / 1e-6, 0, 1))
    table = measure.read_table(write_table(tmp_path / "toggle.txt", toggle_columns(time, vout, vout, vout)), [])
    with pytest.raises(measure.MeasureError, match="before en falls"):
        measure.toggle_figures(table, ["top_a", "top_b"])


def test_toggle_without_en_returning_fails(tmp_path):
    time = np.linspace(0, 9e-6, 9001)
    columns = toggle_columns(time, np.full_like(time, 2.0), np.full_like(time, 1.2), np.full_like(time, 1.2))
    columns["en"] = np.where((time > 0.5e-6) & (time < 3e-6), 1.2, 0.0)
    path = write_table(tmp_path / "toggle.txt", columns)
    assert measure.main(["toggle", str(path), "--tops", "top_a,top_b", "--end", "9e-6"]) == 1


# Bad input

def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["idle", str(tmp_path / "none.txt"), "--from", "1e-6", "--end", "1e-6"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_table(tmp_path / "idle.txt", {"time": time, "ivin": time})
    assert measure.main(["idle", str(path), "--from", "0", "--end", "1e-6"]) == 1


@pytest.mark.parametrize("garble", ["text", "short", "nan", "backwards", "empty"])
def test_garbled_table_fails(tmp_path, garble):
    path = tmp_path / "idle.txt"
    lines = ["time ivin ivdd", "0 1e-6 1e-6", "1e-6 1e-6 1e-6", "2e-6 1e-6 1e-6"]
    if garble == "text":
        lines[2] = "1e-6 lots 1e-6"
    elif garble == "short":
        lines[2] = "1e-6 1e-6"
    elif garble == "nan":
        lines[2] = "1e-6 nan 1e-6"
    elif garble == "backwards":
        lines[3] = "0.5e-6 1e-6 1e-6"
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["idle", str(path), "--from", "0", "--end", "2e-6"]) == 1


def test_load_without_marker_edges_fails(tmp_path):
    time = np.linspace(0, 20 * PERIOD, 2001)
    columns = load_columns(time, np.full_like(time, 1e-3), np.full_like(time, 1e-3))
    columns["marker"] = np.full_like(time, 1.2)
    path = write_table(tmp_path / "load.txt", columns)
    assert measure.main(["load", str(path), "--from", "0", "--switches", "isw0,isw1", "--end", str(20 * PERIOD)]) == 1


def test_cli_prints_figures(tmp_path, capsys):
    path = steady_idle_table(tmp_path)
    assert measure.main(["idle", str(path), "--from", "1e-6", "--end", "10e-6"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["input_current_ua = 30", "vout_v = 2"]


# Stress and gate droop

def test_hv_stress_takes_the_largest_pair_in_either_place():
    time = np.linspace(0, 1e-6, 101)
    flat = np.full_like(time, 1.2)
    for boost_peak, gate_low in [(3.1, 0.0), (2.0, -0.9)]:
        table = {"time": time, "vin": flat, "vout": flat + 0.8, "top": flat * 2,
                 "gate": np.where(time > 0.5e-6, gate_low, 2.4), "boost": np.where(time < 0.2e-6, boost_peak, 1.2)}
        expected = max(boost_peak - 1.2, 2.4 - gate_low, boost_peak - 2.4)
        assert measure.hv_stress(table) == pytest.approx(expected)


def test_gate_droop_at_the_worst_plate_fall_in_either_order():
    time = np.linspace(0, 10 * PERIOD, 10 * 400 + 1)
    marker = square(time, PERIOD)
    well = np.full_like(time, 2.4)
    for early, late in [(0.15, 0.05), (0.05, 0.15)]:
        gate = well - np.where(time < 5 * PERIOD, early, late)
        table = {"time": time, "marker": marker, "well": well, "gate": gate}
        assert measure.gate_droop(table, 0, time[-1]) == pytest.approx(0.15, abs=1e-6)


def test_ramp_overshoot_against_the_settled_output(tmp_path):
    time = np.linspace(0, 20e-6, 20 * 16000 + 1)
    vout = np.clip(time / 10e-6, 0, 1) * 1.2 + np.clip((time - 11e-6) / 1e-6, 0, 1) * 0.8
    vout = vout + bump(time, 13e-6, 0.04, width=0.5e-6)
    columns = {"time": time, "vout": vout, "top": np.full_like(time, 1.2), "marker": square(time, PERIOD)}
    table = measure.read_table(write_table(tmp_path / "ramp.txt", columns), [])
    figures = measure.ramp_figures(table, 1.96, ["top"])
    assert figures["final_v"] == pytest.approx(2.0, abs=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(2.0, rel=0.02)
    assert figures["rise_us"] == pytest.approx(11.95, abs=0.02)


def test_ramp_that_ends_at_its_crossing_cannot_give_an_overshoot(tmp_path):
    time = np.linspace(0, 12e-6, 12001)
    columns = {"time": time, "vout": time / 12e-6 * 1.97, "top": np.full_like(time, 1.2), "marker": square(time, PERIOD)}
    table = measure.read_table(write_table(tmp_path / "ramp.txt", columns), [])
    with pytest.raises(measure.MeasureError):
        measure.ramp_figures(table, 1.96, ["top"])
