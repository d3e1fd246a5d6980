# -----------------------------------------------------------------------------
# test_model.py  known answers for the model, its bench and its budget
# -----------------------------------------------------------------------------
import json
import math
import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import bench  # noqa: E402
import budget  # noqa: E402
import decks  # noqa: E402
import stayzero_model as model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def write_table(path, names, columns):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Adjust pairs
# -----------------------------------------------------------------------------

LEVELS = np.linspace(0.10, 0.70, 31)
OFFSETS = -(LEVELS - 0.40) / 19


def test_hold_level_and_slope_of_a_linear_sweep():
    assert model.hold_level(LEVELS, OFFSETS, 1e-3) == pytest.approx(0.40 - 0.019, abs=1e-9)
    assert model.hold_level(LEVELS, OFFSETS, -1e-3) == pytest.approx(0.40 + 0.019, abs=1e-9)
    assert model.adjust_slope(LEVELS, OFFSETS, 0.3) == pytest.approx(-1 / 19, rel=1e-9)


def test_hold_level_in_either_order_of_the_sweep():
    assert model.hold_level(LEVELS[::-1], OFFSETS[::-1], 2e-3) == pytest.approx(0.40 - 0.038, abs=1e-9)


def test_hold_level_outside_the_range_fails():
    with pytest.raises(model.ModelError):
        model.hold_level(LEVELS, OFFSETS, 0.02)


def test_adjust_sweep_that_turns_back_fails():
    with pytest.raises(model.ModelError):
        model.hold_level(LEVELS, np.abs(OFFSETS), 1e-3)


def test_level_where_the_slope_falls():
    # |s| = 1/19 - 0.15 (V - 0.4)^2 falls to 0.8 of its peak 0.265 V either side
    offsets = -(LEVELS - 0.40) / 19 + 0.05 * (LEVELS - 0.40) ** 3
    reach = math.sqrt(0.2 / 19 / 0.15)
    assert model.level_for_offset_ratio(LEVELS, offsets, 0.8, 1) == pytest.approx(0.40 + reach, abs=0.021)
    assert model.level_for_offset_ratio(LEVELS, offsets, 0.8, -1) == pytest.approx(0.40 - reach, abs=0.021)
    assert model.level_for_offset_ratio(LEVELS[::-1], offsets[::-1], 0.8, 1) > 0.6


# -----------------------------------------------------------------------------
# Residual terms
# -----------------------------------------------------------------------------

def test_injection_and_droop_carry_the_slope_sign():
    # 0.1 fC more on the p side of 5 pF is 20 uV on the hold, 1 uV at k = 20
    assert model.injection(0.1e-15, 0.0, 5e-12, -1 / 20) == pytest.approx(-1e-6)
    assert model.injection(0.0, 0.1e-15, 5e-12, -1 / 20) == pytest.approx(1e-6)
    assert model.droop(10e-12, 0.0, 27.5e-6, 5e-12, -1 / 20) == pytest.approx(-2.75e-6)


def test_op2_residual_adds_injection_and_droop():
    # 0.1 fC and 10 pA for 14 us on 5 pF are 20 and 28 uV on hold2
    assert model.op2_residual(0.1e-15, 0.0, 10e-12, 0.0, 5e-12, 1 / 14, 14e-6) == pytest.approx(48e-6 / 14)
    assert model.op2_residual(0.0, 0.1e-15, 0.0, 10e-12, 5e-12, 1 / 14, 14e-6) == pytest.approx(-48e-6 / 14)


def test_finite_gain_of_a_linear_transfer():
    out = np.linspace(0.05, 0.9, 86)
    needed = out / 30000
    assert model.finite_gain(out, needed, 0.25, 0.40) == pytest.approx(-0.15 / 30000)
    assert model.finite_gain(out[::-1], needed[::-1], 0.40, 0.25) == pytest.approx(0.15 / 30000)


def test_finite_gain_outside_the_sweep_fails():
    out = np.linspace(0.2, 0.9, 8)
    with pytest.raises(model.ModelError):
        model.finite_gain(out, out / 1e4, 0.1, 0.4)


def test_first_order_settling():
    tau = model.time_constant(320e3, -0.05, -0.05)
    assert tau == pytest.approx(1 / (2 * math.pi * 320e3))
    assert model.time_constant(320e3, -0.05, -0.025) == pytest.approx(2 * tau)
    assert model.settling(8.5e-3, 4.5e-6, tau) == pytest.approx(8.5e-3 * math.exp(-4.5e-6 / tau))


FREQ = np.logspace(0, 9, 361)


@pytest.mark.parametrize("time", [0.3e-6, 1e-6, 2e-6])
def test_step_remainder_of_a_one_pole_loop(time):
    dc_gain, pole = 1000, 400.0
    gain = dc_gain / (1 + 1j * FREQ / pole)
    exact = dc_gain / (1 + dc_gain) * math.exp(-(1 + dc_gain) * 2 * math.pi * pole * time)
    assert model.step_remainder(FREQ, gain, time) == pytest.approx(exact, rel=0.01)


def test_step_remainder_is_faster_for_a_faster_loop():
    gain = 1000 / (1 + 1j * FREQ / 400.0)
    slow = model.step_remainder(FREQ, gain, 1e-6)
    fast = model.step_remainder(FREQ, 2 * gain, 1e-6)
    assert fast == pytest.approx(slow ** 2, rel=0.05)


def test_step_remainder_needs_rising_frequencies():
    with pytest.raises(model.ModelError):
        model.step_remainder(FREQ[::-1], 1000 / (1 + 1j * FREQ[::-1] / 400.0), 1e-6)


# -----------------------------------------------------------------------------
# Residual over the hold interval
# -----------------------------------------------------------------------------

def test_period_means_of_a_ramp():
    means = model.period_means(1e-6, 2.0, hold=27.5e-6, period=1e-6)
    assert len(means) == 27
    assert means[0] == pytest.approx(1e-6 + 1e-6)
    assert means[-1] == pytest.approx(1e-6 + 2.0 * 26.5e-6)


def test_residual_keeps_the_worst_period_with_its_sign():
    # a droop that runs against the constant part is worst at the start
    assert model.residual({"a": 10e-6}, -0.1) == pytest.approx(10e-6 - 0.05e-6)
    assert model.residual({"a": -10e-6}, 0.1) == pytest.approx(-10e-6 + 0.05e-6)
    # one that runs with it is worst at the end
    assert model.residual({"a": 10e-6}, 0.1) == pytest.approx(10e-6 + 0.1 * 26.5e-6)
    assert model.residual({"a": 1e-6, "b": -3e-6}, 0.0) == pytest.approx(-2e-6)


# 10 uV for 0.2 us from 4 us after corr1 opens
PULSE = (np.array([4e-6, 4.2e-6 - 1e-12, 4.2e-6, 6e-6]), np.array([10e-6, 10e-6, 0.0, 0.0]))


def test_kick_lands_in_the_period_that_holds_it():
    means = model.period_means(0.0, 0.0, hold=27.5e-6, period=1e-6, kick=PULSE)
    assert means[4] == pytest.approx(2e-6, rel=1e-4)
    assert np.count_nonzero(np.abs(means) > 1e-12) == 1


def test_kick_split_by_a_delayed_window():
    means = model.period_means(0.0, 0.0, hold=27.5e-6, period=1e-6, delay=3.1e-6, kick=PULSE)
    assert len(means) == 24
    assert means[0] == pytest.approx(1e-6, rel=1e-4)
    assert means[1] == pytest.approx(1e-6, rel=1e-4)
    assert model.residual({"a": -3e-6}, 0.0, delay=3.1e-6, kick=PULSE) == pytest.approx(-3e-6)
    assert model.residual({"a": 3e-6}, 0.0, delay=3.1e-6, kick=PULSE) == pytest.approx(4e-6)


def test_kick_with_falling_times_fails():
    with pytest.raises(model.ModelError):
        model.period_means(0.0, 0.0, kick=(PULSE[0][::-1], PULSE[1]))


def test_op1_finite_gain_over_an_edge():
    # 1.3 V at 80 dB is 130 uV, at 100 dB 13 uV
    assert model.op1_finite_gain(1.3, 1e4) == pytest.approx(130e-6)
    assert model.op1_finite_gain(-1.3, 1e5) == pytest.approx(-13e-6)
    with pytest.raises(model.ModelError):
        model.op1_finite_gain(1.3, -1e4)


# -----------------------------------------------------------------------------
# Gain and noise
# -----------------------------------------------------------------------------

def test_gain_error_parts():
    ratio_part, loop_part, total = model.gain_error(0.05, 19.8)
    assert ratio_part == pytest.approx(0.0)
    assert loop_part == pytest.approx(-0.01)
    assert total == pytest.approx(-0.01)
    ratio_part, loop_part, total = model.gain_error(1 / 20.2, 20.2 * 0.99)
    assert ratio_part == pytest.approx(0.01)
    assert loop_part == pytest.approx(-0.01)


def test_gain_error_needs_positive_values():
    with pytest.raises(model.ModelError):
        model.gain_error(0.05, -19.8)


def test_sampled_variance_and_folded_density():
    # 40 nV/rtHz over 630 kHz in both steps gives about 45 uV rms
    variance = model.sampled_variance(30e-9, 26.46e-9, 400e3, 400e3)
    expected = (30e-9 ** 2 + 26.46e-9 ** 2) * math.pi / 2 * 400e3 + 26.46e-9 ** 2 * math.pi / 2 * 400e3
    assert variance == pytest.approx(expected)
    # 40 uV rms held 27.5 us of 32 us is 275 nV/rtHz at DC, 242 nV/rtHz at 10 kHz
    assert model.folded_density(1.6e-9, 0.0) == pytest.approx(275e-9, rel=1e-3)
    x = math.pi * 1e4 * 27.5e-6
    assert model.folded_density(1.6e-9, 1e4) == pytest.approx(275e-9 * math.sin(x) / x, rel=1e-3)
    assert model.total_density(30e-9, 40e-9) == pytest.approx(50e-9)


# -----------------------------------------------------------------------------
# Agreement with the transistors
# -----------------------------------------------------------------------------

# offset_uv of the hold bench for the six cases at ff_hot, and the model's
# figures for them (signoff sim, corner ff_hot)
FF_HOT = [
    (-6.31e-6, -6.11e-6),
    (9.40e-6, 10.35e-6),
    (37.31e-6, 42.25e-6),
    (-8.02e-6, -7.67e-6),
    (49.19e-6, 50.08e-6),
    (-45.36e-6, -44.37e-6),
]


def test_agreement_over_the_cases_above_the_threshold():
    worst, count = model.agreement(FF_HOT, 30e-6)
    assert count == 3
    assert worst == pytest.approx(4.94e-6, abs=0.01e-6)


def test_agreement_picks_the_worst_in_either_order():
    pairs = [(40e-6, 45e-6), (-40e-6, -50e-6), (6e-6, 7e-6)]
    assert model.agreement(pairs, 5e-6)[0] == pytest.approx(10e-6)
    assert model.agreement(pairs[::-1], 5e-6)[0] == pytest.approx(10e-6)


def test_agreement_over_fewer_than_three_cases_fails():
    with pytest.raises(model.ModelError):
        model.agreement([(0.0, 10e-6), (0.0, 50e-6), (0.0, 40e-6)], 30e-6)
    with pytest.raises(model.ModelError):
        model.agreement([(0.0, 10e-6), (0.0, 50e-6), (0.0, 4e-6)], 5e-6)
    with pytest.raises(model.ModelError):
        model.agreement([], 5e-6)


# The edge case and the physical cases from the model bench's record at each
# corner of a sign-off run, written by model/edge_fixture.py: terms, droop and
# the selector's kick of the edge case, and model and transistor residuals.
EDGE_RUNS = json.loads((CASES / "edge_cases.json").read_text())


def edge_model(run, without=()):
    terms = {key: value for key, value in run["terms_v"].items() if key not in without}
    kick = (np.array(run["kick_time_s"]), np.array(run["kick_error_v"]))
    return model.residual(terms, run["droop_v"] / model.HOLD, delay=bench.EDGE["delay"], kick=kick)


@pytest.mark.parametrize("corner", sorted(EDGE_RUNS))
def test_edge_model_as_the_bench_made_it(corner):
    run = EDGE_RUNS[corner]
    assert edge_model(run) == pytest.approx(run["residual_v"], abs=0.01e-6)


@pytest.mark.parametrize("corner", sorted(EDGE_RUNS))
def test_finite_gain_terms_bring_the_edge_model_closer(corner):
    run = EDGE_RUNS[corner]
    without = edge_model(run, ("op1_finite_gain", "finite_gain")) - run["transistors_v"]
    assert abs(edge_model(run) - run["transistors_v"]) < abs(without)


def test_edge_model_without_finite_gain_terms_fails_its_row():
    misses = [edge_model(run, ("op1_finite_gain", "finite_gain")) - run["transistors_v"]
              for run in EDGE_RUNS.values()]
    assert max(abs(miss) for miss in misses) > 3e-6


def test_edge_model_without_the_selector_kick_misses():
    run = EDGE_RUNS["tt"]
    flat = model.residual(run["terms_v"], run["droop_v"] / model.HOLD, delay=bench.EDGE["delay"])
    assert abs(flat - run["transistors_v"]) > abs(edge_model(run) - run["transistors_v"])


@pytest.mark.parametrize("corner", sorted(EDGE_RUNS))
def test_physical_cases_agree(corner):
    worst, count = model.agreement(EDGE_RUNS[corner]["physical"], bench.THRESHOLD, bench.LEAST_CASES)
    assert worst <= 15e-6
    assert count >= 3


def test_a_model_that_predicts_zero_fails_on_the_physical_cases():
    worst = max(model.agreement([(0.0, measured) for _, measured in run["physical"]],
                                bench.THRESHOLD, bench.LEAST_CASES)[0] for run in EDGE_RUNS.values())
    assert worst > 15e-6


# -----------------------------------------------------------------------------
# Bench measurements
# -----------------------------------------------------------------------------

def test_op1_sweep_takes_the_offset_on_the_secant():
    levels, offsets, outputs, vref = bench.op1_sweep(CASES / "sweep_op1.txt")
    assert list(levels) == pytest.approx([0.38, 0.40, 0.42])
    assert list(offsets) == pytest.approx([1.03e-3, 2e-5, -0.98e-3], abs=1e-10)
    assert vref == pytest.approx((0.3975 * 2 + 0.3977) / 3)


@pytest.mark.parametrize("name", ["garbled_points.txt", "short_points.txt", "missing.txt"])
def test_garbled_or_missing_points_fail(name):
    with pytest.raises(bench.BenchError):
        bench.op1_sweep(CASES / name)


def test_null_levels_and_shift_ratio():
    found = bench.null_levels(CASES / "shift.txt")
    assert found[0.005] == pytest.approx(0.3205)
    assert found[-0.012] == pytest.approx(0.573)
    # a shift of +5 mV nulls at the level whose offset is -5 mV
    assert bench.shift_ratio(LEVELS, OFFSETS, 0.005, 0.40 + 0.095) == pytest.approx(-1.0)
    with pytest.raises(bench.BenchError):
        bench.shift_ratio(LEVELS, OFFSETS, 0.005, 0.40)


def test_monotonic_part_keeps_the_longest_run():
    x = np.array([0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.45, 0.3, 1.9])
    y = np.arange(len(x), dtype=float)
    part_x, part_y = bench.monotonic_part(x, y, 0.05, 1.75)
    assert list(part_x) == [0.1, 0.2, 0.3, 0.4, 0.5]
    assert list(part_y) == [1, 2, 3, 4, 5]
    part_x, _ = bench.monotonic_part(x[::-1], y, 0.05, 1.75)
    assert list(part_x) == [0.5, 0.4, 0.3, 0.2, 0.1]
    with pytest.raises(bench.BenchError):
        bench.monotonic_part(np.array([0.1, 0.1, 0.1]), np.zeros(3), 0.05, 1.75)


def test_pedestal_of_a_known_jump():
    time = np.linspace(0, 30e-6, 30001)
    value = 0.4 + np.where(time < 4e-6, 0.0, -80e-6 + 2.0 * (time - 4e-6))
    jump, slope = bench.pedestal(time, value, 4e-6, 19.5e-6)
    assert jump == pytest.approx(-80e-6, abs=1e-9)
    assert slope == pytest.approx(2.0, rel=1e-6)


def test_hold_alone_reads_each_side_and_the_calibration(tmp_path):
    time = np.linspace(0, decks.HOLD_ALONE_STOP, 32001)
    after = time >= decks.OPEN
    p = 0.25 + after * (-90e-6 + 1.0 * (time - decks.OPEN))
    n = 0.40 + after * (-80e-6 - 0.5 * (time - decks.OPEN))
    calibration = 0.39 + (time >= decks.CALIBRATION) * 0.7e-3
    write_table(tmp_path / "hold_alone.dat",
                ["time", "v(holdp_0)", "v(holdn_0)", "v(holdp_1)", "v(holdn_1)"],
                [time, p, n, calibration, calibration])
    holds, jump = bench.hold_alone(tmp_path / "hold_alone.dat", 1)
    assert holds[0]["p"][0] == pytest.approx(-90e-6, abs=1e-9)
    assert holds[0]["n"][0] == pytest.approx(-80e-6, abs=1e-9)
    assert holds[0]["p"][1] == pytest.approx(1.0, rel=1e-6)
    assert holds[0]["n"][1] == pytest.approx(-0.5, rel=1e-6)
    assert jump == pytest.approx(0.7e-3, rel=1e-4)


def test_hold_alone_without_a_column_fails(tmp_path):
    time = np.linspace(0, decks.HOLD_ALONE_STOP, 1001)
    write_table(tmp_path / "hold_alone.dat", ["time", "v(holdp_0)"], [time, 0 * time])
    with pytest.raises(MeasureError):
        bench.hold_alone(tmp_path / "hold_alone.dat", 1)


def test_figures_of_a_bench_measurement():
    values = bench.measured("hold", CASES.parent / "measure" / "clean")
    assert values["offset_uv"] == pytest.approx(2.40625, abs=1e-3)
    assert values["drift_uv"] == pytest.approx(-1.15625, abs=1e-3)


def test_figure_that_is_not_finite_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(bench.measure.BENCHES, "hold", lambda folder: {"offset_uv": float("nan")})
    with pytest.raises(bench.BenchError):
        bench.measured("hold", tmp_path)


def test_garbled_bench_data_fails():
    with pytest.raises(MeasureError):
        bench.measured("hold", CASES.parent / "measure" / "garbled_row")


def test_project_deck_takes_the_cells_from_signoff():
    text = decks.project_deck(CASES / "deck.sp", "/h/header.spice", "/h/cells.spice", {"vin": 0.07},
                              ["cextra hold2p extra 5f"])
    lines = text.splitlines()
    assert lines[0].startswith("* bench:")
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert not any("../ip/" in line for line in lines)
    assert f".include {CASES / 'trim.inc'}" in lines
    assert lines.index("cextra hold2p extra 5f") == lines.index(".control") - 1
    assert lines[-2:] == [".param vin=0.07", ".end"]


def test_project_deck_keeps_the_top_level_alone():
    text = decks.project_deck(CASES / "top_deck.sp", "/h/header.spice", "/h/cells.spice", {})
    lines = text.splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [".include /h/header.spice", ".include /h/cells.spice",
                        f".include {(CASES.parent / 'ip' / 'stayzero.spice').resolve()}"]


def test_project_deck_without_an_end_fails():
    with pytest.raises(decks.DeckError):
        decks.project_deck(CASES / "no_end.sp", "h", "n", {})


def test_wire_loads_come_from_the_top_level():
    top = (ROOT / "ip" / "stayzero.spice").read_text()
    for line in decks.wire_loads(["inp", "fb", "out2", "inn2"]).splitlines():
        name, node, ground, value = line.split()
        assert ground == "0"
        assert f"{name} {node} vss {value}" in " ".join(top.split())


def test_wire_loads_take_a_tag_and_the_deck_names():
    lines = decks.wire_loads(["hold2p", "out2"], "_3", {"hold2p": "holdp"}).splitlines()
    assert lines[0].startswith("cw_holdp_3 holdp_3 0 ")
    assert lines[1].startswith("cw_out2_3 out2_3 0 ")


def test_wire_load_of_an_unknown_node_fails():
    with pytest.raises(decks.DeckError):
        decks.wire_loads(["nowhere"])


def test_selector_kick_carries_the_top_level_loads():
    text = decks.selector_kick("h", "n", 0.005, 0.4)
    assert decks.wire_loads(["inp", "out", "fb", "out2", "vref", "inn2", "ib1", "ib2"]) in text


def test_bench_without_its_netlist_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), str(tmp_path)],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Model of one case
# -----------------------------------------------------------------------------

QUIET = (np.array([4e-6, 5e-6]), np.zeros(2))


def synthetic_blocks():
    """Linear adjust sweeps (k1 = 19, k2 = 14), OP2 gain 30000, 10 uV more pedestal on the p side."""
    levels = np.linspace(0.05, 0.75, 71)
    loop = (FREQ, 1e5 / (1 + 1j * FREQ / 10.0))
    sweep = {"op1_levels": levels, "op1_offsets": -(levels - 0.40) / 19,
             "op2_levels": levels, "op2_offsets": (levels - 0.40) / 14}
    return {
        "sweeps": {decks.VIN_LOW: sweep},
        "holds2": {(decks.VIN_LOW, 0.0): 0.40},
        "transfers": {(decks.VIN_LOW, 0.0): (levels, levels / 30000)},
        "pedestal": {"levels": np.array([0.3, 0.5]), "jump_p": np.array([-90e-6, -90e-6]),
                     "jump_n": np.array([-80e-6, -80e-6]), "slope_p": np.array([0.0, 0.0]),
                     "slope_n": np.array([0.0, 0.0])},
        "c_hold": 5.7e-12 - 5e-15,
        "loop_correct": loop, "loop_null": loop,
        "crossover_correct": 1e6, "crossover_null": 1e6,
        "slope1_loop": -1 / 19, "slope2_loop": 1 / 14,
        "kicks": {decks.VIN_LOW: QUIET, 0.07: QUIET}, "op1_edge": 128e-6,
    }


def test_evaluate_adds_the_terms_with_their_signs():
    case = {"vin": decks.VIN_LOW, "vos1": 1.9e-3, "dvt_op2": 0.0, "extra": 1}
    result = bench.evaluate(case, synthetic_blocks())
    terms = result["terms_v"]
    slope2 = 1 / 14 - 1 / 30000
    # 4 fC on 5.7 pF is 0.70 mV on hold2
    assert terms["extra_charge"] == pytest.approx(slope2 * 4e-15 / 5.7e-12)
    assert terms["op2_residual"] == pytest.approx(slope2 * -10e-6)
    assert result["hold1_v"] == pytest.approx(0.40 - 19 * (1.9e-3 + sum(terms.values()) - terms["injection"]),
                                              abs=1e-6)
    assert terms["finite_gain"] == pytest.approx((result["hold1_v"] - 0.40) / 30000, rel=1e-6)
    assert terms["injection"] == pytest.approx(10e-6 / 19)
    assert abs(terms["settling_correct"]) < 1e-9
    assert result["residual_v"] == pytest.approx(sum(terms.values()))


def test_evaluate_turns_with_the_extra_charge():
    blocks = synthetic_blocks()
    up = bench.evaluate({"vin": decks.VIN_LOW, "vos1": 0.0, "dvt_op2": 0.0, "extra": 1}, blocks)
    down = bench.evaluate({"vin": decks.VIN_LOW, "vos1": 0.0, "dvt_op2": 0.0, "extra": -1}, blocks)
    assert up["residual_v"] > 45e-6
    assert down["residual_v"] < -45e-6


def test_edge_case_adds_op1_gain_error_over_its_window():
    blocks = synthetic_blocks()
    nominal = bench.evaluate({"vin": decks.VIN_LOW, "vos1": 0.0, "dvt_op2": 0.0, "extra": 0}, blocks)
    edge = bench.evaluate(bench.physical_cases()[0], blocks)
    assert edge["terms_v"]["op1_finite_gain"] == pytest.approx(128e-6)
    assert edge["hold1_v"] == pytest.approx(nominal["hold1_v"])
    assert edge["residual_v"] == pytest.approx(nominal["residual_v"] + 128e-6, abs=1e-9)


def test_physical_cases():
    cases = {case["name"]: case for case in bench.physical_cases()}
    assert cases["edge"]["edge"] and cases["edge"]["vin"] == decks.VIN_LOW
    assert cases["low_supply_plus"]["vos1"] == pytest.approx(0.009)
    assert cases["low_supply_minus"]["vos1"] == pytest.approx(-0.009)
    assert {case["supply"] for name, case in cases.items() if name != "edge"} == {1.7}
    assert all(case["physical"] for case in cases.values())
    assert bench.shunt_after(cases["edge"]) == 0.07


def test_edge_case_is_the_hold_rows_own():
    rows = tomllib.loads((ROOT / "signoff" / "stayzero.toml").read_text())["spec"]
    for name in ("edge_after_correct", "edge_coupling"):
        (row,) = [row for row in rows if row["name"] == name]
        assert row["at"] == pytest.approx(bench.EDGE)
        assert "corners" not in row


def test_case_shunt_level_keeps_op1_off_ground():
    assert bench.case_vin(0.17, 0.40) == decks.VIN_LOW
    assert bench.case_vin(0.63, 0.40) == decks.VIN_HIGH
    assert bench.case_vin(0.40, 0.17) == decks.VIN_HIGH


def test_sized_cases_stay_inside_the_window():
    levels = np.linspace(0.05, 0.75, 71)
    sweep = {"op1_levels": levels, "op1_offsets": -(levels - 0.40) / 19,
             "op2_levels": levels, "op2_offsets": (levels - 0.40) / 14, "shift_ratio": -1.0}
    cases = {case["name"]: case for case in bench.sized_cases(sweep)}
    # a flat slope never falls to 80 %, so each hold goes 20 mV inside the window
    assert cases["vos1_low"]["vos1"] == pytest.approx(0.23 / 19, abs=1e-5)
    assert cases["vos1_high"]["vos1"] == pytest.approx(-0.23 / 19, abs=1e-5)
    assert cases["dvt_op2_low"]["dvt_op2"] == pytest.approx(0.23 / 14, abs=1e-5)
    assert cases["vos1_low"]["vin"] == decks.VIN_LOW
    assert cases["dvt_op2_low"]["vin"] == decks.VIN_HIGH
    assert [cases[name]["extra"] for name in ("extra_up", "extra_down")] == [1, -1]
    assert [name for name, case in cases.items() if not case["physical"]] == ["extra_up", "extra_down"]


def test_worst_case_in_either_order():
    results = {"a": {"residual_v": -6e-6}, "b": {"residual_v": 5e-6}}
    assert bench.worst_case(results, ["a", "b"]) == "a"
    assert bench.worst_case(results, ["b", "a"]) == "a"
    with pytest.raises(bench.BenchError):
        bench.worst_case(results, [])


def test_distinct_levels():
    assert bench.distinct([0.4, 0.17, 0.401, 0.1705, 0.63]) == [0.17, 0.4, 0.63]


# -----------------------------------------------------------------------------
# Error budget
# -----------------------------------------------------------------------------

def corner_record(corner, scale):
    terms = {"finite_gain": -4e-6 * scale, "injection": 0.2e-6, "op2_residual": -0.6e-6,
             "settling_correct": -0.02e-6, "settling_null": 0.01e-6, "extra_charge": 0.0}
    return {
        "corner": corner, "vdd_v": 1.8, "temp_c": 27.0, "agreement_v": 0.3e-6 * scale, "cases_compared": 6,
        "edge_difference_v": 0.4e-6 * scale, "threshold_v": 5e-6,
        "edge": {"output_change_v": 1.3, "gain": 10150.0 / scale, "op1_finite_gain_v": 128.08e-6 * scale},
        "budget_case": "budget_plus",
        "cases": {"budget_plus": {"terms_v": terms, "droop_v": -0.3e-6, "residual_v": -5.0e-6 * scale}},
        "gain": {"ratio_error": 0.0, "loop_error": -0.0087, "total_error": -0.0087},
        "noise": {"amplify_v_rthz": 36.4e-9, "folded_v_rthz": 353e-9, "total_v_rthz": 355e-9},
    }


def test_budget_table_holds_every_corner(tmp_path):
    paths = []
    for corner, scale in (("tt", 1.0), ("ss_cold", 2.0)):
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "model.json").write_text(json.dumps(corner_record(corner, scale)))
        paths.append(folder)
    text = budget.document(paths)
    assert text.startswith(".. Generated by model/budget.py")
    assert "tt" in text and "ss_cold" in text
    assert "-4.00" in text and "-8.00" in text
    assert "-10.00" in text
    assert "353" in text
    # 1.3 V over 10150 and over half of that
    assert "128.08" in text and "256.16" in text
    assert "80.1" in text and "74.1" in text


def test_budget_of_a_record_without_the_edge_fails(tmp_path):
    record = corner_record("tt", 1.0)
    del record["edge"]
    (tmp_path / "model.json").write_text(json.dumps(record))
    with pytest.raises(budget.BudgetError):
        budget.document([tmp_path])


def test_budget_without_a_run_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.document([tmp_path])
