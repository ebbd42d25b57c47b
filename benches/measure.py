#!/usr/bin/env python3
"""Figures of the doubler's transient benches, from the tables that the decks write with wrdata."""

import argparse
import math
import sys

import numpy as np

NOMINAL_V = 2.0
MARKER_LEVEL = 0.5  # share of the marker's swing

# A load window whose cycle-averaged output still moves faster than this has not
# settled, and an idle run whose output is outside the trim range is not regulating.
DRIFT_MV_PER_US = 2.0
REGULATING_PCT = 4.0


class MeasureError(Exception):
    pass


# Waveform table

def read_table(path, needed):
    """Read an ngspice wrdata table written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    time = table[names[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table["time"] = time
    return table


# Primitives on piecewise-linear waveforms

def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _clip(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def integral(time, value, start, stop):
    t, v = _clip(time, value, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def positive_integral(time, value, start, stop):
    """Integral of max(value, 0), exact for a piecewise-linear waveform."""
    t, v = _clip(time, value, start, stop)
    v0, v1, dt = v[:-1], v[1:], np.diff(t)
    both = (v0 >= 0) & (v1 >= 0)
    area = np.where(both, 0.5 * (v0 + v1) * dt, 0.0)
    falling = (v0 > 0) & (v1 < 0)
    rising = (v0 < 0) & (v1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(falling | rising, v0 / (v0 - v1), 0.0)
    area += np.where(falling, 0.5 * v0 * share * dt, 0.0)
    area += np.where(rising, 0.5 * v1 * (1 - share) * dt, 0.0)
    return float(np.sum(area))


def marker_edges(table, marker, start=None, level=MARKER_LEVEL, rising=True):
    """Edges of a logic-level marker (a bottom plate), from start on."""
    value = table[marker]
    swing = float(np.max(value) - np.min(value))
    if swing <= 0:
        raise MeasureError(f"marker {marker} never moves")
    edges = crossings(table["time"], value, float(np.min(value)) + level * swing, rising)
    if start is not None:
        edges = edges[edges >= start]
    return edges


def whole_periods(edges, start, stop):
    """First and last marker edge inside [start, stop], at least one period apart."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two marker edges between {start:g} and {stop:g} s")
    return float(inside[0]), float(inside[-1])


def cycle_averages(time, value, edges):
    """Mean of value over each marker period: arrays of period start, period end and mean."""
    if len(edges) < 2:
        raise MeasureError("fewer than two marker edges")
    starts, stops = edges[:-1], edges[1:]
    means = np.array([mean(time, value, a, b) for a, b in zip(starts, stops)])
    return starts, stops, means


def drift(starts, stops, means):
    """Slope of the cycle averages against the period centres, V/s."""
    if len(means) < 3:
        raise MeasureError("fewer than three cell periods to judge the drift")
    centres = 0.5 * (starts + stops)
    return float(np.polyfit(centres, means, 1)[0])


def refuse_drift(time, vout, edges, where):
    """Refuse a window whose cycle-averaged output moves faster than DRIFT_MV_PER_US; return its slope, V/s."""
    slope = drift(*cycle_averages(time, vout, edges))
    if abs(slope) * 1e-3 > DRIFT_MV_PER_US:
        raise MeasureError(f"the output still moves by {slope * 1e-3:.3g} mV/us {where}")
    return slope


def hv_stress(table):
    """Largest gate-source or gate-drain voltage of the output and charge switches of one side."""
    pairs = [("gate", "top"), ("gate", "vout"), ("boost", "vin"), ("boost", "top")]
    return max(float(np.max(np.abs(table[a] - table[b]))) for a, b in pairs)


def gate_droop(table, first, last):
    """Well minus output-switch gate as its plate starts to fall (90 % of the swing), worst of the window."""
    falls = marker_edges(table, "marker", first, level=0.9, rising=False)
    falls = falls[falls <= last]
    if len(falls) == 0:
        raise MeasureError("the marker never falls inside the window")
    time = table["time"]
    return max(float(np.interp(t, time, table["well"]) - np.interp(t, time, table["gate"])) for t in falls)


STRESS = ["gate", "top", "boost", "vout", "vin"]


# Bench figures

def load_figures(table, start, switches):
    """Steady state at the load: output, ripple, efficiency and reverse charge over whole cell periods."""
    time = table["time"]
    first, last = whole_periods(marker_edges(table, "marker"), start, time[-1])
    vout = mean(time, table["vout"], first, last)
    vin = mean(time, table["vin"], first, last)
    if vout <= vin:
        raise MeasureError(f"the output sits at {vout:.4g} V, not above vin ({vin:.4g} V): the doubler does not pump")
    edges = marker_edges(table, "marker", first)
    slope = refuse_drift(time, table["vout"], edges[edges <= last], "in the window")
    _, window = _clip(time, table["vout"], first, last)
    power_out = mean(time, table["vout"] * table["iout"], first, last)
    power_in = mean(time, table["vin"] * table["ivin"], first, last) + mean(time, table["vdd"] * table["ivdd"], first, last)
    if power_in <= 0:
        raise MeasureError("no power flows into vin and vdd")
    delivered = sum(positive_integral(time, table[name], first, last) for name in switches)
    returned = sum(positive_integral(time, -table[name], first, last) for name in switches)
    if delivered <= 0:
        raise MeasureError("the output switches deliver no charge")
    figures = {
        "vout_v": vout,
        "untrimmed_error_pct": 100 * (vout / NOMINAL_V - 1),
        "ripple_mv": 1e3 * float(np.max(window) - np.min(window)),
        "efficiency_pct": 100 * power_out / power_in,
        "reverse_charge_pct": 100 * returned / delivered,
        "periods": len(marker_edges(table, "marker", first)) - len(marker_edges(table, "marker", last)),
        "window_us": 1e6 * (last - first),
        "drift_mv_per_us": slope * 1e-3,
        "iout_ma": 1e3 * mean(time, table["iout"], first, last),
    }
    if "vctrl" in table:
        figures["vctrl_v"] = mean(time, table["vctrl"], first, last)
    if "well" in table and "gate" in table:
        figures["gate_droop_v"] = gate_droop(table, first, last)
    if all(name in table for name in STRESS):
        figures["hv_stress_v"] = hv_stress(table)
    return figures


def idle_figures(table, start):
    """Mean input current with no load, over the run from start on."""
    time = table["time"]
    current = mean(time, table["ivin"], start, time[-1]) + mean(time, table["ivdd"], start, time[-1])
    figures = {"input_current_ua": 1e6 * current}
    if "vout" in table:
        figures["vout_v"] = mean(time, table["vout"], start, time[-1])
        if abs(figures["vout_v"] / NOMINAL_V - 1) * 100 > REGULATING_PCT:
            raise MeasureError(f"the output sits at {figures['vout_v']:.4g} V, out of regulation")
    if "vctrl" in table:
        figures["vctrl_v"] = mean(time, table["vctrl"], start, time[-1])
    return figures


def half_period_edges(table, start=None):
    """Rising and falling marker edges together, so that each interval holds half a cell period."""
    edges = np.sort(np.concatenate((marker_edges(table, "marker", start), marker_edges(table, "marker", start, rising=False))))
    return edges


def tail_fit(time, value, shortest=0.1e-6, longest=100e-6, count=61):
    """Best monotonic tail a + b exp(-(t - t0) / tau) or straight line through the samples.

    The time constant is searched on a log grid, and a and b come from least squares at each one;
    the fit with the least squared error is kept. Returns its residual and time constant (inf for the line).
    """
    if len(time) < 4:
        raise MeasureError("fewer than four samples to fit a tail")
    span = time - time[0]
    best = None
    for tau in list(np.geomspace(shortest, longest, count)) + [math.inf]:
        shape = span if math.isinf(tau) else np.exp(-span / tau)
        basis = np.column_stack((np.ones_like(span), shape))
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        residual = value - basis @ coefficients
        error = float(np.sum(residual ** 2))
        if best is None or error < best[0]:
            best = (error, tau, residual)
    return best[2], best[1]


def step_figures(table, step, settled_span=1e-6, band_pct=1.0, ringing_from=4e-6, ringing_to=6e-6, final_span=1e-6):
    """Load-step recovery on the cycle-averaged output, from a settled output before the step."""
    time = table["time"]
    if not time[0] <= step - settled_span < step < time[-1]:
        raise MeasureError(f"the step at {step:g} s leaves no settled span of {settled_span:g} s before it in the run")
    before = half_period_edges(table, step - settled_span)
    refuse_drift(time, table["vout"], before[before <= step], "before the step")
    starts, stops, means = cycle_averages(time, table["vout"], marker_edges(table, "marker"))
    if stops[-1] < time[-1] - final_span:
        raise MeasureError("the marker stops before the final span")
    final = mean(time, table["vout"], time[-1] - final_span, time[-1])
    after = stops > step
    if not np.any(after):
        raise MeasureError("no cell period ends after the step")
    starts, stops, means = starts[after], stops[after], means[after]
    outside = np.nonzero(np.abs(means - final) > band_pct / 100 * final)[0]
    settle = 0.0 if len(outside) == 0 else float(stops[outside[-1]] - step)
    # Overshoot counts only from the post-step minimum on, because the 0.1 mA
    # output may sit above the 0.5 mA one before the loop has reacted.
    lowest = int(np.argmin(means))
    droop = final - float(means[lowest])
    overshoot = max(0.0, float(np.max(means[lowest:])) - final)
    # Ringing is what is left about the best monotonic tail, so that a slow
    # approach to the final value does not read as ringing.
    ring = (starts >= step + ringing_from) & (stops <= step + ringing_to)
    if np.count_nonzero(ring) < 4:
        raise MeasureError("fewer than four cell periods in the ringing window")
    centres = 0.5 * (starts[ring] + stops[ring])
    residual, tau = tail_fit(centres, means[ring])
    figures = {
        "settle_us": 1e6 * settle,
        "overshoot_pct": 100 * overshoot / final,
        "ringing_mv": 1e3 * float(np.max(residual) - np.min(residual)),
        "ringing_spread_mv": 1e3 * float(np.max(means[ring]) - np.min(means[ring])),
        "tail_tau_us": 1e6 * tau if math.isfinite(tau) else 1e3,
        "droop_mv": 1e3 * droop,
        "final_v": final,
    }
    if "iout" in table:
        figures["iout_before_ma"] = 1e3 * mean(time, table["iout"], step - settled_span, step)
        figures["iout_final_ma"] = 1e3 * mean(time, table["iout"], time[-1] - final_span, time[-1])
    if all(name in table for name in STRESS):
        figures["hv_stress_v"] = hv_stress(table)
    if "top" in table:
        figures["top_min_v"] = float(np.min(table["top"]))
    return figures


def ramp_figures(table, target, tops, final_span=1e-6):
    """Start-up: first time the output reaches target, the lowest top plate, and the peak past the final value."""
    time = table["time"]
    reached = crossings(time, table["vout"], target)
    if len(reached) == 0:
        raise MeasureError(f"the output never reaches {target:g} V")
    figures = {
        "rise_us": 1e6 * float(reached[0]),
        "top_min_v": min(float(np.min(table[name])) for name in tops),
    }
    if "marker" in table:
        if time[-1] - final_span <= reached[0]:
            raise MeasureError("the run ends before the output has settled")
        final = mean(time, table["vout"], time[-1] - final_span, time[-1])
        _, stops, means = cycle_averages(time, table["vout"], marker_edges(table, "marker"))
        peak = float(np.max(means[stops > reached[0]]))
        figures["final_v"] = final
        figures["overshoot_pct"] = 100 * max(0.0, peak - final) / final
    if all(name in table for name in STRESS):
        figures["hv_stress_v"] = hv_stress(table)
    return figures


def restep_figures(table, back, tops, span=0.2e-6):
    """Load reapplied at back after the VCO has parked: lowest top plate from then on, and the output's dip."""
    time = table["time"]
    if not time[0] <= back - span < back < time[-1]:
        raise MeasureError(f"the load returns at {back:g} s, outside the run")
    after = time >= back
    before = mean(time, table["vout"], back - span, back)
    figures = {
        "top_min_v": min(float(np.min(table[name][after])) for name in tops),
        "dip_mv": 1e3 * (before - float(np.min(table["vout"][after]))),
        "vout_before_v": before,
    }
    if "vctrl" in table:
        figures["vctrl_parked_v"] = mean(time, table["vctrl"], back - span, back)
    return figures


def toggle_figures(table, tops, band_pct=1.0, span=0.5e-6):
    """en taken low and back while loaded: time until the output is back in its band, and the lowest top plate."""
    time = table["time"]
    en = table["en"]
    half = 0.5 * float(np.max(en))
    falls = crossings(time, en, half, rising=False)
    if len(falls) == 0:
        raise MeasureError("en never falls")
    fall = float(falls[-1])
    backs = crossings(time, en, half)
    backs = backs[backs > fall]
    if len(backs) == 0:
        raise MeasureError("en never comes back after it falls")
    back = float(backs[0])
    before = mean(time, table["vout"], fall - span, fall)
    edges = marker_edges(table, "marker", fall - span)
    refuse_drift(time, table["vout"], edges[edges <= fall], "before en falls")
    starts, stops, means = cycle_averages(time, table["vout"], marker_edges(table, "marker", back))
    outside = np.nonzero(np.abs(means - before) > band_pct / 100 * before)[0]
    if len(outside) and outside[-1] == len(means) - 1:
        raise MeasureError("the output is not back in its band by the end of the run")
    if len(means) < 3:
        raise MeasureError("fewer than three cell periods after en comes back")
    after = time >= fall
    figures = {
        "recover_us": 0.0 if len(outside) == 0 else 1e6 * (float(stops[outside[-1]]) - back),
        "top_min_v": min(float(np.min(table[name][after])) for name in tops),
        "vout_before_v": before,
        "vout_low_v": float(np.min(table["vout"][after])),
    }
    if all(name in table for name in STRESS):
        figures["hv_stress_v"] = hv_stress(table)
    return figures


# Command line

def check_end(table, end):
    """A run that stops early (ngspice's 'timestep too small') still writes its table."""
    last = float(table["time"][-1])
    if last < end * (1 - 1e-6):
        raise MeasureError(f"the table ends at {last * 1e6:.4g} us, before the run's end at {end * 1e6:.4g} us")


def window_start(table, args):
    """Start of the measured window, given outright or as a length before the end of the run."""
    if args.start is not None:
        return args.start
    if args.last <= 0:
        raise MeasureError("--last must be positive")
    return float(table["time"][-1]) - args.last


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["load", "idle", "step", "ramp", "restep", "toggle"])
    parser.add_argument("table")
    parser.add_argument("--from", dest="start", type=float, help="start of the measured window, s")
    parser.add_argument("--last", type=float, help="length of the measured window at the end of the run, s")
    parser.add_argument("--step", type=float, help="time of the load step, or of the load's return in restep, s")
    parser.add_argument("--settled", type=float, default=1e-6, help="span before the step that must not drift, s")
    parser.add_argument("--target", type=float, default=1.96, help="start-up target, V")
    parser.add_argument("--switches", default="", help="comma-separated switch-current columns")
    parser.add_argument("--tops", default="", help="comma-separated top-plate columns")
    parser.add_argument("--end", type=float, required=True,
                        help="stop time of the deck's transient, s; a table that ends earlier is from a run that stopped")
    args = parser.parse_args(argv)

    def read(needed):
        table = read_table(args.table, needed)
        check_end(table, args.end)
        return table

    switches = [name for name in args.switches.split(",") if name]
    tops = [name for name in args.tops.split(",") if name]
    try:
        if (args.start is None) == (args.last is None) and args.bench in ("load", "idle"):
            raise MeasureError(f"{args.bench} needs one of --from and --last")
        if args.bench == "load":
            if not switches:
                raise MeasureError("load needs --switches")
            table = read(["vout", "iout", "vin", "ivin", "vdd", "ivdd", "marker"] + switches)
            figures = load_figures(table, window_start(table, args), switches)
        elif args.bench == "idle":
            table = read(["ivin", "ivdd", "vout"])
            figures = idle_figures(table, window_start(table, args))
        elif args.bench == "step":
            if args.step is None:
                raise MeasureError("step needs --step")
            figures = step_figures(read(["vout", "marker"]), args.step, settled_span=args.settled)
        elif args.bench == "ramp":
            if not tops:
                raise MeasureError("ramp needs --tops")
            figures = ramp_figures(read(["vout"] + tops), args.target, tops)
        elif args.bench == "restep":
            if not tops or args.step is None:
                raise MeasureError("restep needs --tops and --step")
            figures = restep_figures(read(["vout"] + tops), args.step, tops)
        else:
            if not tops:
                raise MeasureError("toggle needs --tops")
            figures = toggle_figures(read(["vout", "marker", "en"] + tops), tops)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"measure {args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
