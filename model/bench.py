#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bench.py  model bench: block runs, model, transistor cases
# -----------------------------------------------------------------------------
"""Command bench of the model, run once for each corner by signoff.

Usage: bench.py [FOLDER]. FOLDER defaults to $SIGNOFF_DIR. SIGNOFF_CASES=0
leaves out the transistor hold cases and agreement_uv. Any failed run or parse
exits non-zero and prints no figures.
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import decks  # noqa: E402
import stayzero_model as model  # noqa: E402
from decks import VIN_HIGH, VIN_LOW  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, column, density_at, loop_gain, mean_over, read_table  # noqa: E402


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

WINDOW = (0.15, 0.65)           # hold window
TARGET_RATIO = 0.8              # shifted cases keep 80 % of the peak adjust gm
BUDGET_SHIFT = 0.009            # OP1 and OP2 offsets 9 mV apart, 3 sigma
SHIFT_TEST = 0.005              # threshold shift that gives the sense of dvt_op2

# The edge case of the hold bench (row edge_after_correct): a 5 to 70 mV step
# 0.1 us after corr1 opens, measured from 3 us after the step
EDGE = {"vin": VIN_LOW, "vstep": 0.065, "tstep": 47.1e-6, "delay": 3.1e-6}
LOW_SUPPLY = 1.7                # supply of the 9 mV physical cases
SELECTOR_OPENS = 4e-6           # sense1 opens 4 us after corr1 in the hold bench

# The threshold-shift and 9 mV cases leave 3 to 12 uV at tt and ss_cold, and
# the edge case falls to 13 uV or less once OP1 has 100 dB, so a threshold at
# twice the 15 uV limit would compare almost none of them. A case counts from
# 5 uV, which leaves out only residuals within a few microvolts of zero, where
# agreement says nothing. Extra-charge cases never count.
THRESHOLD = 5e-6
LEAST_CASES = 3

WHITE = 100e3                   # white part of each amplifier's input noise
NOISE_AT = 10e3

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|timestep too small|singular matrix", re.IGNORECASE)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(folder, name, text):
    """One deck in batch, in a fresh folder of its own."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else result.returncode})")


def measured(bench, folder):
    """Figures of one of the project's bench measurements (tools/measure.py)."""
    values = measure.BENCHES[bench](folder)
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"measure.py {bench} {folder.name}: {name} is not finite")
    return values


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def read_points(path, key, count):
    """Lines 'key x y ...' that a control block echoed into a file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] != key or len(words) != count + 1:
            raise BenchError(f"{path}: unparsed line '{line}'")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise BenchError(f"{path}: unparsed line '{line}'") from None
    if not rows:
        raise BenchError(f"{path}: no points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: value that is not finite")
    return data


def op1_sweep(path):
    """OP1's adjust sweep: levels, offsets at the nulled output, outputs and vref.

    Each level holds two operating points, (source a, input error d_a) and
    (b, d_b). The offset is the source at which the input error is zero, on
    the secant through them.
    """
    data = read_points(path, "point", 7)
    data = data[np.argsort(data[:, 0])]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: repeated level")
    level, first, first_diff, second, second_diff, out, vref = data.T
    offsets = second.copy()
    moved = np.abs(second_diff - first_diff) > 1e-12
    offsets[moved] = (second - second_diff * (second - first) / (second_diff - first_diff))[moved]
    return level, offsets, out, float(np.mean(vref))


def monotonic_part(x, y, low, high):
    """The longest run of points with x inside [low, high] and x moving one way."""
    x = np.asarray(x)
    y = np.asarray(y)
    runs = []
    start = None
    direction = 0
    for index, value in enumerate(x):
        if not low <= value <= high:
            if start is not None:
                runs.append((start, index))
            start = None
            continue
        if start is None:
            start, direction = index, 0
            continue
        step = np.sign(value - x[index - 1])
        if step == 0 or (direction and step != direction):
            runs.append((start, index))
            start, direction = (index, 0) if step == 0 else (index - 1, step)
        else:
            direction = step
    if start is not None:
        runs.append((start, len(x)))
    first, stop = max(runs, key=lambda run: run[1] - run[0], default=(0, 0))
    if stop - first < 3:
        raise BenchError("sweep has no usable range")
    return x[first:stop], y[first:stop]


def op2_sweep(path, vdd):
    """Hold levels and the input offsets that null OP2 there."""
    data = read_table(path)
    return monotonic_part(column(data, "vhold"), column(data, "v-sweep"), 0.05, vdd - 0.15)


def op2_transfer(path, vdd):
    """OP2's output levels and the input it needs at each."""
    data = read_table(path)
    return monotonic_part(column(data, "vout"), column(data, "vneed"), 0.05, vdd - 0.15)


def fit_line(time, value, start, stop):
    """Least-squares line over [start, stop]: its slope and its value at start."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError("too few samples to fit a hold slope")
    slope, intercept = np.polyfit(time[inside] - start, value[inside], 1)
    return float(slope), float(intercept)


def pedestal(time, value, edge, stop):
    """Jump of a hold node at a switch edge, and its slope after the edge.

    The level before is the mean from 0.3 to 0.05 us before the edge. The level
    after is a line fitted from 0.5 us after the edge to stop, taken back to
    the edge.
    """
    time = np.asarray(time)
    value = np.asarray(value)
    before = mean_over(time, value, edge - 0.3e-6, edge - 0.05e-6)
    slope, after = fit_line(time, value, edge + 0.5e-6, stop)
    return after - slope * 0.5e-6 - before, slope


def hold_alone(path, count):
    """Pedestal and slope of each side of each hold, and the calibration jump."""
    data = read_table(path)
    time = column(data, "time")
    holds = []
    for index in range(count):
        holds.append({side: pedestal(time, column(data, f"v(hold{side}_{index})"), decks.OPEN,
                                     decks.CALIBRATION - 0.5e-6)
                      for side in ("p", "n")})
    node = column(data, f"v(holdp_{count})")
    slope, _ = fit_line(time, node, decks.OPEN + 0.5e-6, decks.CALIBRATION - 0.1e-6)
    jump, _ = pedestal(time, node - slope * time, decks.CALIBRATION, decks.HOLD_ALONE_STOP)
    if jump <= 0:
        raise BenchError("the extra charge did not raise the hold node")
    return holds, jump


def noise_density(path, frequencies):
    data = read_table(path)
    return [density_at(column(data, "frequency"), column(data, "inoise_spectrum"), frequency)
            for frequency in frequencies]


def offset_at(levels, offsets, level):
    order = np.argsort(levels)
    levels, offsets = np.asarray(levels)[order], np.asarray(offsets)[order]
    if not levels[0] <= level <= levels[-1]:
        raise BenchError(f"level {level:.3f} V lies outside the sweep")
    return float(np.interp(level, levels, offsets))


def null_levels(path):
    """Hold level that OP2 nulls to, for each threshold shift on xinp."""
    return {round(shift, 7): level for shift, level in read_points(path, "shift", 2)}


def shift_ratio(levels, offsets, shift, level):
    """Input offset that a threshold shift on xinp stands for, per volt of shift."""
    ratio = offset_at(levels, offsets, level) / shift
    if not 0.7 < abs(ratio) < 1.3:
        raise BenchError(f"a threshold shift on OP2's xinp moves its offset by {ratio:.2f} of itself")
    return ratio


def loop_data(folder):
    """Frequencies and loop gain of a Middlebrook loop bench."""
    data = read_table(pathlib.Path(folder) / "loop.dat")
    return column(data, "frequency"), loop_gain(column(data, "vv"), column(data, "ii"))


# -----------------------------------------------------------------------------
# Model of one case
# -----------------------------------------------------------------------------

def interpolate(levels, values, level):
    order = np.argsort(levels)
    return float(np.interp(level, np.asarray(levels)[order], np.asarray(values)[order]))


def transfer_slope(transfer, level):
    out_levels, needed = transfer
    order = np.argsort(out_levels)
    out_levels, needed = out_levels[order], needed[order]
    return float(np.interp(level, out_levels, np.gradient(needed, out_levels)))


def distinct(levels, spacing=2e-3):
    """Sorted levels, each at least spacing above the last one kept."""
    kept = []
    for level in sorted(levels):
        if not kept or level - kept[-1] >= spacing:
            kept.append(level)
    return kept


def state(case):
    """OP2's state in a case: its shunt level and its threshold shift."""
    return case["vin"], round(case["dvt_op2"], 7)


def hold_levels(case, blocks):
    """Hold levels of a case before its residual is known."""
    sweep = blocks["sweeps"][case["vin"]]
    hold1 = model.hold_level(sweep["op1_levels"], sweep["op1_offsets"], case["vos1"])
    return hold1, blocks["holds2"][state(case)]


def evaluate(case, blocks):
    """Terms and residual of one case from the block results.

    case holds vin, vos1, dvt_op2 and extra (the sign of the bench's extra
    charge, 0 for none). blocks holds the sweeps, holds and loops of the corner.
    """
    sweep = blocks["sweeps"][case["vin"]]
    levels1, offsets1 = sweep["op1_levels"], sweep["op1_offsets"]
    hold2 = blocks["holds2"][state(case)]
    transfer = blocks["transfers"][state(case)]
    slope2 = model.adjust_slope(sweep["op2_levels"], sweep["op2_offsets"], hold2) - transfer_slope(transfer, hold2)

    c_hold = blocks["c_hold"]
    side = blocks["pedestal"]

    def hold(level):
        """Charge and leakage current of each side of a hold opened at level."""
        return [c_hold * interpolate(side["levels"], side[key], level)
                for key in ("jump_p", "jump_n", "slope_p", "slope_n")]

    charge_p2, charge_n2, current_p2, current_n2 = hold(hold2)
    extra = case["extra"] * decks.EXTRA_CAP * decks.EXTRA_STEP
    terms = {
        "op2_residual": model.op2_residual(charge_p2, charge_n2, current_p2, current_n2, c_hold, slope2),
        "extra_charge": model.injection(extra, 0.0, c_hold + decks.EXTRA_CAP, slope2),
    }
    freq1, gain1 = blocks["loop_correct"]
    freq2, gain2 = blocks["loop_null"]

    # hold1 follows the residual of the correct step, which barely moves with
    # it, so three passes settle both
    needed = terms["op2_residual"] + terms["extra_charge"]
    for _ in range(3):
        hold1 = model.hold_level(levels1, offsets1, case["vos1"] + needed)
        slope1 = model.adjust_slope(levels1, offsets1, hold1)
        terms["finite_gain"] = model.finite_gain(*transfer, hold1, hold2)
        start1 = slope1 * (hold2 - hold1)
        start2 = slope2 * (hold1 - hold2)
        scale1 = slope1 / blocks["slope1_loop"]
        scale2 = slope2 / blocks["slope2_loop"]
        terms["settling_correct"] = start1 * model.step_remainder(freq1, scale1 * gain1, model.CLOSED)
        terms["settling_null"] = start2 * model.step_remainder(freq2, scale2 * gain2, model.CLOSED)
        needed = sum(terms.values())

    first_order = (
        model.settling(start1, model.CLOSED,
                       model.time_constant(blocks["crossover_correct"], blocks["slope1_loop"], slope1))
        + model.settling(start2, model.CLOSED,
                         model.time_constant(blocks["crossover_null"], blocks["slope2_loop"], slope2)))
    charge_p1, charge_n1, current_p1, current_n1 = hold(hold1)
    terms["injection"] = model.injection(charge_p1, charge_n1, c_hold, slope1)
    ramp = model.droop(current_p1, current_n1, 1.0, c_hold, slope1)

    # an edge after corr1 opens leaves OP1's gain error over the move
    delay = 0.0
    if case.get("edge"):
        terms["op1_finite_gain"] = blocks["op1_edge"]
        delay = EDGE["delay"]
    kick = blocks["kicks"][shunt_after(case)]
    return {
        "hold1_v": hold1, "hold2_v": hold2, "slope1": slope1, "slope2": slope2,
        "hold1_charges_c": [charge_p1, charge_n1], "hold1_currents_a": [current_p1, current_n1],
        "hold2_charges_c": [charge_p2, charge_n2], "hold2_currents_a": [current_p2, current_n2],
        "settling_first_order_v": first_order, "terms_v": terms,
        "droop_v": model.droop(current_p1, current_n1, model.HOLD, c_hold, slope1),
        "residual_v": model.residual(terms, ramp, delay=delay, kick=kick),
    }


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def case_vin(hold1, hold2):
    """Shunt level of a case, so that OP1 never clips in the correct step.

    When corr1 closes, hold1 is pulled to OP2's output near the hold2 level and
    OP1's output moves the same way, by 20 times the adjust pair's share. At
    5 mV it has 0.1 V below it, at 70 mV it has 1.4 V below it.
    """
    return VIN_LOW if hold2 >= hold1 else VIN_HIGH


def sized_cases(sweep):
    """Threshold shifts that put one hold near each end of the window.

    Each shift puts its hold where the adjust gm has fallen to TARGET_RATIO of
    its peak, but never closer than 20 mV to either end of the hold window.
    The extra-charge cases follow, which never count towards agreement.
    """
    hold1 = model.hold_level(sweep["op1_levels"], sweep["op1_offsets"], 0.0)
    hold2 = model.hold_level(sweep["op2_levels"], sweep["op2_offsets"], 0.0)
    cases = []
    for name, levels, offsets, scale in (
            ("vos1", sweep["op1_levels"], sweep["op1_offsets"], 1.0),
            ("dvt_op2", sweep["op2_levels"], sweep["op2_offsets"], sweep["shift_ratio"])):
        for side, label in ((-1, "low"), (1, "high")):
            level = model.level_for_offset_ratio(levels, offsets, TARGET_RATIO, side)
            level = min(max(level, WINDOW[0] + 0.02), WINDOW[1] - 0.02)
            case = {"name": f"{name}_{label}", "vos1": 0.0, "dvt_op2": 0.0, "extra": 0, "physical": True}
            case[name] = round(offset_at(levels, offsets, level) / scale, 5)
            case["vin"] = case_vin(level, hold2) if name == "vos1" else case_vin(hold1, level)
            cases.append(case)
    for sign, label in ((1, "up"), (-1, "down")):
        cases.append({"name": f"extra_{label}", "vin": VIN_LOW, "vos1": 0.0, "dvt_op2": 0.0, "extra": sign,
                      "physical": False})
    return cases


def physical_cases():
    """The edge case, and OP1 and OP2 offsets 9 mV apart at the low supply, either sign."""
    cases = [{"name": "edge", "vin": EDGE["vin"], "vos1": 0.0, "dvt_op2": 0.0, "extra": 0, "edge": True,
              "physical": True}]
    cases += [{"name": f"low_supply_{label}", "vin": VIN_LOW, "vos1": sign * BUDGET_SHIFT, "dvt_op2": 0.0,
               "extra": 0, "supply": LOW_SUPPLY, "physical": True}
              for sign, label in ((1, "plus"), (-1, "minus"))]
    return cases


def worst_case(results, names):
    """Name of the case whose residual has the largest magnitude."""
    if not names:
        raise BenchError("no case to pick a worst from")
    return max(names, key=lambda name: abs(results[name]["residual_v"]))


def budget_cases():
    """OP1 and OP2 offsets 9 mV apart, either sign, at the low end of the shunt range."""
    return [{"name": f"budget_{label}", "vin": VIN_LOW, "vos1": sign * BUDGET_SHIFT, "dvt_op2": 0.0, "extra": 0}
            for sign, label in ((1, "plus"), (-1, "minus"))]


def shunt_after(case):
    """Shunt level over the measured window of a case."""
    return round(case["vin"] + (EDGE["vstep"] if case.get("edge") else 0.0), 6)


# -----------------------------------------------------------------------------
# Corner run
# -----------------------------------------------------------------------------

def tag(vin):
    return f"{vin * 1e3:g}mv"


def adjust_sweeps(folder, header, netlist, vin, vdd):
    """Both adjust sweeps at one shunt level, and what a shift on xinp stands for."""
    name = f"sweep_op1_{tag(vin)}"
    levels_up = np.round(np.arange(0.40, 0.7201, 0.02), 4)
    levels_down = np.round(np.arange(0.38, 0.0799, -0.02), 4)
    simulate(folder / name, name, decks.sweep_op1(header, netlist, vin, levels_up, levels_down))
    levels1, offsets1, outputs, vref = op1_sweep(folder / name / "sweep_op1.txt")
    if np.max(np.abs(outputs - 20 * vin)) > 0.01:
        raise BenchError(f"{name}: OP1's output left 20 vin by more than 10 mV")

    name = f"sweep_op2_{tag(vin)}"
    simulate(folder / name, name, decks.null_op2(header, netlist, vin, [SHIFT_TEST], sweep=True))
    levels2, offsets2 = op2_sweep(folder / name / "sweep_op2.dat", vdd)
    ratio = shift_ratio(levels2, offsets2, SHIFT_TEST, null_levels(folder / name / "shift.txt")[SHIFT_TEST])
    return {"op1_levels": levels1, "op1_offsets": offsets1, "op2_levels": levels2, "op2_offsets": offsets2,
            "shift_ratio": ratio, "vref": vref}


def loop_crossover(folder, name, header, netlist):
    """Crossover, margin and loop gain of one of the project's loop benches."""
    deck = ROOT / "benches" / f"{name}.sp"
    simulate(folder, name, decks.project_deck(deck, header, netlist, {"vin": VIN_LOW}))
    values = measured("loop", folder)
    if "ugf_khz" not in values or values.get("dc_loop_sign") != 1:
        raise BenchError(f"{name}: loop has no crossover or the wrong sense")
    return values["ugf_khz"] * 1e3, values["pm_deg"], loop_data(folder)


def read_kick(path):
    """Input error that the selector adds after corr1 opens, against the level before."""
    data = read_table(path)
    time = column(data, "time")
    error = column(data, "verr")
    base = mean_over(time, error, decks.KICK_AT - 0.5e-6, decks.KICK_AT - 0.01e-6)
    after = time >= decks.KICK_AT - 0.01e-6
    return time[after] - decks.KICK_AT + SELECTOR_OPENS, error[after] - base


def edge_gain(folder, header, netlist):
    """OP1's output move over the edge and its gain over that move, from the gain bench.

    The bench sweeps the shunt from one end of the edge to the other, its hold
    trimmed in the middle, so its gain is delta_out over the input error's
    change between those ends.
    """
    low, high = EDGE["vin"], EDGE["vin"] + EDGE["vstep"]
    params = {"vin": (low + high) / 2, "step": (high - low) / 2}
    simulate(folder, "gain", decks.project_deck(ROOT / "benches" / "gain.sp", header, netlist, params))
    output = column(read_table(folder / "gain.dat"), "vout")
    if output.size != 3:
        raise BenchError(f"gain: {output.size} points where the edge's two ends and its middle were swept")
    return float(output[-1] - output[0]), 10 ** (measured("gain", folder)["a1_db"] / 20)


def hold_case(folder, header, netlist, case):
    """offset_uv of the hold bench for one case, in volts."""
    params = {"vin": case["vin"], "vos1": case["vos1"], "dvt_op2": case["dvt_op2"]}
    if case.get("edge"):
        params.update(EDGE)
    if case.get("supply"):
        params["vdd"] = case["supply"]
    extra = []
    if case["extra"]:
        extra = (["* bench-only extra charge on hold2p just after null2 opens"]
                 + decks.extra_charge("xdut.hold2p", case["extra"], decks.EXTRA_TIME) + [""])
    simulate(folder, "hold", decks.project_deck(ROOT / "benches" / "hold.sp", header, netlist, params, extra))
    return measured("hold", folder)["offset_uv"] * 1e-6


def supply_blocks(folder, header, netlist, vdd, every, low=None):
    """Block results at one supply for the cases given.

    Sweeps of both adjust pairs (low holds those at VIN_LOW if they were
    run), OP2's hold level and transfer in each of its states, the hold alone
    at every hold level, both nulling loops and the selector's kick at every
    shunt level of the cases.
    """
    if low is None:
        low = adjust_sweeps(folder, header, netlist, VIN_LOW, vdd)
    sweeps = {VIN_LOW: low}
    if any(case["vin"] == VIN_HIGH for case in every):
        sweeps[VIN_HIGH] = adjust_sweeps(folder, header, netlist, VIN_HIGH, vdd)

    # OP2's hold level and transfer in each of its states
    holds2, transfers = {}, {}
    for vin in sweeps:
        shifts = sorted({state(case)[1] for case in every if case["vin"] == vin})
        name = f"null_op2_{tag(vin)}"
        simulate(folder / name, name, decks.null_op2(header, netlist, vin, shifts, sweep=False))
        found = null_levels(folder / name / "shift.txt")
        runs = [(shift, found[shift]) for shift in shifts]
        name = f"transfer_op2_{tag(vin)}"
        simulate(folder / name, name, decks.transfer_op2(header, netlist, vin, runs))
        for index, (shift, level) in enumerate(runs):
            holds2[(vin, shift)] = level
            transfers[(vin, shift)] = op2_transfer(folder / name / f"transfer_{index}.dat", vdd)
    blocks = {"sweeps": sweeps, "holds2": holds2, "transfers": transfers}

    # hold alone at every hold level
    levels = distinct(level for case in every for level in hold_levels(case, blocks))
    drives = [offset_at(low["op2_levels"], low["op2_offsets"], level) for level in levels]
    simulate(folder / "hold_alone", "hold_alone", decks.hold_alone(header, netlist, drives))
    holds, extra_jump = hold_alone(folder / "hold_alone" / "hold_alone.dat", len(drives))
    pedestal = {"levels": np.array(levels)}
    for index, key in enumerate(("jump", "slope")):
        for side in ("p", "n"):
            pedestal[f"{key}_{side}"] = np.array([hold[side][index] for hold in holds])
    c_hold = decks.EXTRA_CAP * decks.EXTRA_STEP / extra_jump - decks.EXTRA_CAP

    # nulling loops
    crossover_correct, margin_correct, loop_correct = loop_crossover(folder / "loop_null1", "loop_null1",
                                                                      header, netlist)
    crossover_null, margin_null, loop_null = loop_crossover(folder / "loop_null2", "loop_null2", header, netlist)

    # selector kick at each shunt level over a measured window
    trim = model.hold_level(low["op1_levels"], low["op1_offsets"], 0.0)
    kicks = {}
    for vin in sorted({shunt_after(case) for case in every}):
        name = f"kick_{tag(vin)}"
        simulate(folder / name, name, decks.selector_kick(header, netlist, vin, trim))
        kicks[vin] = read_kick(folder / name / "kick.dat")

    blocks.update({
        "pedestal": pedestal, "c_hold": c_hold, "extra_jump": extra_jump, "trim": trim,
        "crossover_correct": crossover_correct, "crossover_null": crossover_null,
        "margin_correct": margin_correct, "margin_null": margin_null,
        "loop_correct": loop_correct, "loop_null": loop_null, "kicks": kicks,
        "slope1_loop": model.adjust_slope(low["op1_levels"], low["op1_offsets"], trim),
        "slope2_loop": model.adjust_slope(low["op2_levels"], low["op2_offsets"], holds2[(VIN_LOW, 0.0)]),
    })
    return blocks


def run(folder, header, netlist, vdd, with_cases):
    nominal = {"name": "nominal", "vin": VIN_LOW, "vos1": 0.0, "dvt_op2": 0.0, "extra": 0}
    low = adjust_sweeps(folder, header, netlist, VIN_LOW, vdd)
    cases = sized_cases(low) + physical_cases() if with_cases else []
    here = [case for case in cases if not case.get("supply") or abs(case["supply"] - vdd) < 1e-6]
    away = [case for case in cases if case not in here]
    every = [nominal] + budget_cases() + here
    blocks = supply_blocks(folder, header, netlist, vdd, every, low)

    # cases at the low supply, with their own blocks unless the corner is there
    supplies = {}
    if away:
        low_header = folder / "low_supply" / "header.spice"
        low_header.parent.mkdir(parents=True, exist_ok=True)
        low_header.write_text(pathlib.Path(header).read_text() + f"\n.param vdd={LOW_SUPPLY}\n")
        supplies[LOW_SUPPLY] = supply_blocks(folder / "low_supply", str(low_header), netlist, LOW_SUPPLY, away)

    # OP1's gain over the edge
    output_change, edge_gain_value = edge_gain(folder / "gain_edge", header, netlist)
    op1_edge = model.op1_finite_gain(output_change, edge_gain_value)
    blocks["op1_edge"] = op1_edge
    for other in supplies.values():
        other["op1_edge"] = op1_edge

    # amplify phase
    trim = blocks["trim"]
    simulate(folder / "amplify", "amplify", decks.amplify(header, netlist, VIN_LOW, trim))
    inp, fb = read_points(folder / "amplify" / "trim.txt", "trim", 2)[0]
    if abs(inp - fb) > 20e-6:
        raise BenchError(f"amplify: trim leaves {(inp - fb) * 1e6:.1f} uV at the input")
    (gain,) = read_points(folder / "amplify" / "gain.txt", "gain", 1)[0]
    amplify, op1_white = noise_density(folder / "amplify" / "noise.dat", [NOISE_AT, WHITE])
    simulate(folder / "ratio", "ratio", decks.ratio(header, netlist, VIN_LOW))
    fb_level, out_level = read_points(folder / "ratio" / "ratio.txt", "ratio", 2)[0]
    ratio_part, loop_part, gain_total = model.gain_error(fb_level / out_level, gain)

    # noise
    simulate(folder / "noise_op2", "noise_op2", decks.noise_op2(header, netlist, VIN_LOW))
    (op2_white,) = noise_density(folder / "noise_op2" / "noise_op2.dat", [WHITE])
    variance = model.sampled_variance(op1_white, op2_white, blocks["crossover_correct"], blocks["crossover_null"])
    folded = model.folded_density(variance, NOISE_AT)

    # model of every case
    results = {case["name"]: dict(case, **evaluate(case, blocks)) for case in every}
    results.update({case["name"]: dict(case, **evaluate(case, supplies[case["supply"]])) for case in away})

    # transistor cases
    record = {}
    if with_cases:
        pairs = []
        for case in cases:
            measured_v = hold_case(folder / f"hold_{case['name']}", header, netlist, case)
            result = results[case["name"]]
            result["transistors_v"] = measured_v
            result["compared"] = case["physical"] and abs(measured_v) >= THRESHOLD
            if case["physical"]:
                pairs.append((result["residual_v"], measured_v))
        try:
            record["agreement_v"], record["cases_compared"] = model.agreement(pairs, THRESHOLD, LEAST_CASES)
        except model.ModelError as error:
            raise BenchError(f"agreement: {error}") from None
        edge = results["edge"]
        record["edge_difference_v"] = edge["residual_v"] - edge["transistors_v"]

    budget = worst_case(results, [case["name"] for case in budget_cases()])
    record.update({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd_v": vdd,
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "threshold_v": THRESHOLD,
        "vref_v": low["vref"],
        "trim_v": trim,
        "hold_capacitance_f": blocks["c_hold"],
        "extra_jump_v": blocks["extra_jump"],
        "crossover_correct_hz": blocks["crossover_correct"], "margin_correct_deg": blocks["margin_correct"],
        "crossover_null_hz": blocks["crossover_null"], "margin_null_deg": blocks["margin_null"],
        "sweeps": {tag(vin): sweep for vin, sweep in blocks["sweeps"].items()},
        "op2_states": {f"{tag(vin)} dvt_op2 {shift:g}": {"hold2_v": blocks["holds2"][(vin, shift)],
                                                          "transfer_out_v": blocks["transfers"][(vin, shift)][0],
                                                          "transfer_needed_v": blocks["transfers"][(vin, shift)][1]}
                       for vin, shift in blocks["holds2"]},
        "pedestal": blocks["pedestal"],
        "kicks": {tag(vin): {"time_s": kick[0], "error_v": kick[1]} for vin, kick in blocks["kicks"].items()},
        "edge": {"vin_v": EDGE["vin"], "step_v": EDGE["vstep"], "output_change_v": output_change,
                 "gain": edge_gain_value, "op1_finite_gain_v": op1_edge},
        "gain": {"closed_loop": gain, "divider_ratio": fb_level / out_level, "ratio_error": ratio_part,
                 "loop_error": loop_part, "total_error": gain_total},
        "noise": {"amplify_v_rthz": amplify, "op1_white_v_rthz": op1_white, "op2_white_v_rthz": op2_white,
                  "sampled_variance_v2": variance, "folded_v_rthz": folded,
                  "total_v_rthz": model.total_density(amplify, folded)},
        "budget_case": budget,
        "cases": results,
    })
    return record


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def report(record):
    """Figures as signoff reads them, the model's own prefixed model_."""
    worst = record["cases"][record["budget_case"]]
    terms = worst["terms_v"]
    lines = []
    if "agreement_v" in record:
        lines += [("agreement_uv", record["agreement_v"] * 1e6), ("cases_compared", record["cases_compared"]),
                  ("model_edge_uv", record["edge_difference_v"] * 1e6)]
    lines += [
        ("model_finite_gain_uv", terms["finite_gain"] * 1e6),
        ("model_op1_edge_uv", record["edge"]["op1_finite_gain_v"] * 1e6),
        ("model_injection_uv", terms["injection"] * 1e6),
        ("model_op2_residual_uv", terms["op2_residual"] * 1e6),
        ("model_droop_uv", worst["droop_v"] * 1e6),
        ("model_settling_correct_uv", terms["settling_correct"] * 1e6),
        ("model_settling_null_uv", terms["settling_null"] * 1e6),
        ("model_total_uv", worst["residual_v"] * 1e6),
        ("model_gain_error_pct", record["gain"]["total_error"] * 100),
        ("model_noise_amplify_nv", record["noise"]["amplify_v_rthz"] * 1e9),
        ("model_noise_folded_nv", record["noise"]["folded_v_rthz"] * 1e9),
        ("model_noise_total_nv", record["noise"]["total_v_rthz"] * 1e9),
    ]
    return "\n".join(f"{name} = {value:.6g}" for name, value in lines)


def jsonable(value):
    if isinstance(value, dict):
        return {str(key): jsonable(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [jsonable(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, np.bool_):
        return bool(value)
    return value


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        with_cases = float(os.environ.get("SIGNOFF_CASES", "1")) != 0
        for path in (header, netlist):
            if not pathlib.Path(path).is_file():
                raise BenchError(f"{path}: missing")
        if not folder.is_dir():
            raise BenchError(f"{folder}: no run folder")
        record = run(folder, header, netlist, vdd, with_cases)
        text = report(record)
        (folder / "model.json").write_text(json.dumps(jsonable(record), indent=1) + "\n")
    except (BenchError, decks.DeckError, MeasureError, model.ModelError, KeyError, ValueError, OSError) as error:
        print(f"bench.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
