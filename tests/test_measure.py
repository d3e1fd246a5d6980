# -----------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# -----------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_table(path, names, columns):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_window(path, values):
    path.write_text("".join(f"{key} {value:.9e}\n" for key, value in values.items()))


# -----------------------------------------------------------------------------
# Frequency domain
# -----------------------------------------------------------------------------

FREQ = np.logspace(1, 8, 701)


def test_bandwidth_of_single_pole():
    response = 20 / (1 + 1j * FREQ / 300e3)
    assert measure.bandwidth(FREQ, response) == pytest.approx(300e3, rel=0.01)


def test_bandwidth_without_crossing_fails():
    with pytest.raises(MeasureError):
        measure.bandwidth(FREQ, 20 + 0 * FREQ)


def test_closed_loop_gain_at_10_hz_of_a_pole_there():
    freq = np.logspace(0, 8, 801)
    response = 20 / (1 + 1j * freq / 10)
    assert measure.gain_at(freq, response, 10) == pytest.approx(20 / math.sqrt(2), rel=1e-3)


def test_closed_loop_gain_reads_the_asked_frequency():
    freq = np.logspace(0, 8, 801)
    response = 20 / (1 + 1j * freq / 100)
    assert measure.gain_at(freq, response, 10) == pytest.approx(20 / math.sqrt(1.01), rel=1e-3)
    assert measure.gain_at(freq, response, 1000) == pytest.approx(20 / math.sqrt(101), rel=1e-2)


def test_closed_loop_gain_outside_the_sweep_fails():
    freq = np.logspace(2, 8, 601)
    with pytest.raises(MeasureError):
        measure.gain_at(freq, 20 + 0 * freq, 10)


def two_pole_loop(dc_gain, pole1, pole2):
    s = 1j * FREQ
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    loop = two_pole_loop(1000, 1e3, 2e6)
    # Unity near 1 MHz, where the second pole adds atan(1/2) of lag.
    unity_expected = 1e3 * 1000 / math.sqrt(1 + (1e6 / 2e6) ** 2) ** 1
    margin, unity = measure.phase_margin(FREQ, loop)
    exact = 180 - math.degrees(math.atan(unity / 1e3)) - math.degrees(math.atan(unity / 2e6))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 55 < margin < 70
    assert unity == pytest.approx(unity_expected, rel=0.1)


def test_positive_feedback_gives_negative_margin():
    margin, unity = measure.phase_margin(FREQ, -two_pole_loop(1000, 1e3, 2e6))
    exact = -math.degrees(math.atan(unity / 1e3)) - math.degrees(math.atan(unity / 2e6))
    assert margin == pytest.approx(exact, abs=0.5)


def test_latched_loop_has_no_margin():
    margin, unity = measure.phase_margin(FREQ, -1e-3 + 0 * FREQ)
    assert margin == -180
    assert math.isnan(unity)


def test_loop_below_unity_of_right_sense_has_no_margin():
    margin, unity = measure.phase_margin(FREQ, 1e-3 + 0 * FREQ)
    assert margin == -180
    assert math.isnan(unity)


def test_collapsed_loop_has_no_margin():
    # A latched driver leaves T near zero with a sign set by rounding, and
    # some gain through capacitance that rises with frequency.
    loop = 3e-16 - 5e-15j + 4e-12j * FREQ / 100
    margin, unity = measure.phase_margin(FREQ, loop)
    assert margin == -180
    assert math.isnan(unity)


def test_loop_that_never_falls_below_unity_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, 1e3 + 0 * FREQ)


def run_probe_case(sign, folder):
    deck = (CASES / "loop_probe.sp").read_text().replace("{sign}", sign)
    (folder / "probe.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, check=True, timeout=60)
    return measure.bench_loop(folder)


def test_probe_on_known_loop(tmp_path):
    # Driver gain 1000 with a 10 kHz pole, 10 kohm into 10 kohm || 1 pF: T = 500 at DC,
    # unity near 5 MHz, and the load pole at 1/(2 pi 5 kohm 0.5 pF) = 63.7 MHz.
    figures = run_probe_case("-", tmp_path)
    unity = 5e6
    exact = 180 - math.degrees(math.atan(unity / 1e4)) - math.degrees(math.atan(unity / 63.7e6))
    assert figures["dc_loop_sign"] == 1
    assert figures["ugf_khz"] == pytest.approx(unity / 1e3, rel=0.05)
    assert figures["pm_deg"] == pytest.approx(exact, abs=1.0)


def test_probe_on_positive_loop(tmp_path):
    figures = run_probe_case("", tmp_path)
    assert figures["dc_loop_sign"] == -1
    assert figures["pm_deg"] < 0


def test_dc_sign_both_ways():
    loop = two_pole_loop(1000, 1e3, 2e6)
    assert measure.dc_sign(loop) == 1
    assert measure.dc_sign(-loop) == -1


# -----------------------------------------------------------------------------
# DC gain in service
# -----------------------------------------------------------------------------

def gain_sweep(gain, out_mid=1.4, offset=12e-6):
    output = out_mid + np.array([-0.02, 0.0, 0.02])
    return output, offset + (output - out_mid) / gain


def test_dc_gain_of_known_amplifier():
    output, error = gain_sweep(2e5)
    assert measure.dc_gain(output, error) == pytest.approx(2e5, rel=1e-6)


def test_dc_gain_sweep_in_either_direction():
    output, error = gain_sweep(1e5)
    assert measure.dc_gain(output[::-1], error[::-1]) == pytest.approx(1e5, rel=1e-6)


def test_dc_gain_of_wrong_sign_fails():
    output, error = gain_sweep(1e5)
    with pytest.raises(MeasureError):
        measure.dc_gain(output, -error)


def test_dc_gain_without_error_change_fails():
    with pytest.raises(MeasureError):
        measure.dc_gain([1.38, 1.4, 1.42], [5e-6, 5e-6, 5e-6])


def test_gain_bench_in_decibels(tmp_path):
    output, error = gain_sweep(10 ** (106 / 20), out_mid=0.1)
    write_table(tmp_path / "gain.dat", ["v(v-sweep)", "vout", "verr"],
                [[0.004, 0.005, 0.006], output, error])
    figures = measure.bench_gain(tmp_path)
    assert figures["a1_db"] == pytest.approx(106.0, abs=0.01)
    assert figures["out_v"] == pytest.approx(0.1)


def test_gain_bench_garbled_fails(tmp_path):
    (tmp_path / "gain.dat").write_text("v(v-sweep) vout verr\n0.004 0.08 1e-6\n0.005 garbled 2e-6\n")
    with pytest.raises(MeasureError):
        measure.bench_gain(tmp_path)


def test_noise_density_at_ten_kilohertz():
    white = 40e-9
    corner = 2e3
    density = white * np.sqrt(1 + corner / FREQ)
    expected = white * math.sqrt(1 + corner / 1e4)
    assert measure.density_at(FREQ, density, 1e4) == pytest.approx(expected, rel=0.01)


def test_noise_outside_sweep_fails():
    with pytest.raises(MeasureError):
        measure.density_at(FREQ[FREQ > 2e4], 40e-9 + 0 * FREQ[FREQ > 2e4], 1e4)


# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

def stepped_error(means, period=1e-6, start=10e-6, points=200):
    """An error that takes a given mean in each period, with a ripple that averages to zero."""
    time = [0.0]
    value = [0.0]
    for index, mean in enumerate(means):
        grid = start + index * period + np.linspace(0, period, points)
        ripple = 50e-6 * np.sin(2 * np.pi * (grid - grid[0]) / period)
        grid[-1] -= 1e-12
        time += list(grid)
        value += list(mean + ripple)
    time.append(start + len(means) * period + 5 * period)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_period_means_recover_each_mean():
    means = [10e-6, -20e-6, 30e-6, 5e-6]
    time, value = stepped_error(means)
    found = measure.period_means(time, value, 10e-6, 14e-6, 1e-6)
    assert found == pytest.approx(means, abs=0.5e-6)


def test_period_means_need_whole_periods():
    time, value = stepped_error([1e-6, 2e-6])
    with pytest.raises(MeasureError):
        measure.period_means(time, value, 10e-6, 11.5e-6, 1e-6)


def test_window_outside_run_fails():
    time, value = stepped_error([1e-6])
    with pytest.raises(MeasureError):
        measure.mean_over(time, value, 0, 1e-3)


def test_signed_worst_in_both_orders():
    assert measure.signed_worst([12.0, -31.0, 30.0]) == -31.0
    assert measure.signed_worst([30.0, -31.0, 12.0]) == -31.0
    assert measure.signed_worst([-12.0, 31.0, -30.0]) == 31.0
    assert measure.signed_worst([-30.0, 31.0, -12.0]) == 31.0


def test_peak_excursion_keeps_sign():
    time = np.linspace(0, 10e-6, 1001)
    dip = 0.5 - 0.2 * np.exp(-((time - 5e-6) / 0.3e-6) ** 2)
    assert measure.peak_excursion(time, dip, 4e-6, 6e-6, 0.5) == pytest.approx(-0.2, abs=1e-3)
    assert measure.peak_excursion(time, 1.0 - dip, 4e-6, 6e-6, 0.5) == pytest.approx(0.2, abs=1e-3)


# -----------------------------------------------------------------------------
# Whole benches from files
# -----------------------------------------------------------------------------

def corr1_pulses(time, closes, width=4.5e-6, vdd=1.8):
    """A corr1 control that closes at each given time for width, 1 ns edges."""
    control = np.zeros_like(time)
    for close in closes:
        control += vdd * np.clip((time - close) / 1e-9, 0, 1) * np.clip((close + width - time) / 1e-9, 0, 1)
    return control


def hold_run(tmp_path, means, delay=0.0):
    time, value = stepped_error(means)
    lead = np.linspace(0, 10e-6, 10001)[:-1]
    time = np.concatenate((lead, time[1:-1], [time[-2] + 0.5e-6]))
    value = np.concatenate((0 * lead, value[1:-1], [value[-2]]))
    corr1 = corr1_pulses(time, [10e-6 - 4.5e-6 - 1e-9])
    write_table(tmp_path / "hold.dat", ["time", "verr", "corr1"], [time, value, corr1])
    write_window(tmp_path / "window.txt", {"delay": delay, "period": 1e-6})
    return measure.bench_hold(tmp_path)


def test_hold_bench_offset_and_drift(tmp_path):
    figures = hold_run(tmp_path, [20e-6, 22e-6, 25e-6, 31e-6])
    assert figures["offset_uv"] == pytest.approx(31.0, abs=0.5)
    assert figures["drift_uv"] == pytest.approx(11.0, abs=0.5)


def test_hold_bench_drift_downwards(tmp_path):
    figures = hold_run(tmp_path, [-5e-6, -10e-6, -12e-6, -40e-6])
    assert figures["offset_uv"] == pytest.approx(-40.0, abs=0.5)
    assert figures["drift_uv"] == pytest.approx(-35.0, abs=0.5)


def test_hold_bench_delay_leaves_out_early_periods(tmp_path):
    figures = hold_run(tmp_path, [-90e-6, 22e-6, 25e-6, 31e-6], delay=1e-6)
    assert figures["offset_uv"] == pytest.approx(31.0, abs=0.5)
    assert figures["drift_uv"] == pytest.approx(9.0, abs=0.5)


def test_hold_bench_without_corr1_edge_fails(tmp_path):
    time, value = stepped_error([1e-6, 2e-6])
    write_table(tmp_path / "hold.dat", ["time", "verr", "corr1"], [time, value, 0 * time])
    write_window(tmp_path / "window.txt", {"delay": 0, "period": 1e-6})
    with pytest.raises(MeasureError):
        measure.bench_hold(tmp_path)


def edge_run(tmp_path, change, ratio, edge=10.1e-6, descending=False):
    """A hold run with an edge after corr1 opens, and its k1 sweep.

    The hold difference dips by 80 uV over the first microsecond after the
    edge and settles change away from its level before.
    """
    time, value = stepped_error([2e-6] * 30)
    lead = np.linspace(0, 10e-6, 10001)[:-1]
    time = np.concatenate((lead, time[1:-1], [time[-2] + 0.5e-6]))
    value = np.concatenate((0 * lead, value[1:-1], [value[-2]]))
    corr1 = corr1_pulses(time, [10e-6 - 4.5e-6 - 1e-9])
    after = time - edge
    dip = -80e-6 * np.sin(np.pi * np.clip(after / 1e-6, 0, 1)) ** 2
    hold = 2e-3 + dip + change * np.clip(after / 1.5e-6, 0, 1)
    write_table(tmp_path / "hold.dat", ["time", "verr", "corr1", "vhold"], [time, value, corr1, hold])
    write_window(tmp_path / "window.txt", {"delay": 3.1e-6, "period": 1e-6, "edge": edge})
    levels = np.array([-3e-3, 2e-3, 7e-3])
    if descending:
        levels = levels[::-1]
    write_table(tmp_path / "k1.dat", ["vhold", "verr"], [levels, 4e-4 + ratio * levels])
    return measure.bench_hold(tmp_path)


def test_edge_coupling_referred_through_the_adjust_ratio(tmp_path):
    # 40 uV more on holdp at 1/20 is -2 uV at the input
    figures = edge_run(tmp_path, 40e-6, -1 / 20)
    assert figures["edge_coupling_uv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["adjust_ratio"] == pytest.approx(20.0, rel=1e-6)
    assert figures["offset_uv"] == pytest.approx(2.0, abs=0.5)


def test_edge_coupling_keeps_its_sign(tmp_path):
    figures = edge_run(tmp_path, -40e-6, -1 / 20, descending=True)
    assert figures["edge_coupling_uv"] == pytest.approx(2.0, abs=0.01)
    figures = edge_run(tmp_path, -40e-6, 1 / 10)
    assert figures["edge_coupling_uv"] == pytest.approx(-4.0, abs=0.01)


def test_edge_before_corr1_opens_gives_no_coupling(tmp_path):
    figures = edge_run(tmp_path, 40e-6, -1 / 20, edge=9e-6)
    assert "edge_coupling_uv" not in figures


def test_edge_without_its_sweep_fails(tmp_path):
    edge_run(tmp_path, 40e-6, -1 / 20)
    (tmp_path / "k1.dat").unlink()
    with pytest.raises(MeasureError):
        measure.bench_hold(tmp_path)


def test_edge_with_garbled_sweep_fails(tmp_path):
    edge_run(tmp_path, 40e-6, -1 / 20)
    (tmp_path / "k1.dat").write_text("vhold verr\n-3e-3 4e-4\n2e-3 x\n7e-3 3e-4\n")
    with pytest.raises(MeasureError):
        measure.bench_hold(tmp_path)


@pytest.mark.parametrize("ratio", [0.0, -1 / 400, -1.0])
def test_edge_with_a_clipped_sweep_fails(tmp_path, ratio):
    with pytest.raises(MeasureError):
        edge_run(tmp_path, 40e-6, ratio)


def test_edge_without_hold_column_fails(tmp_path):
    edge_run(tmp_path, 40e-6, -1 / 20)
    data = measure.read_table(tmp_path / "hold.dat")
    write_table(tmp_path / "hold.dat", ["time", "verr", "corr1"], [data["time"], data["verr"], data["corr1"]])
    with pytest.raises(MeasureError):
        measure.bench_hold(tmp_path)


def test_control_edges_in_order():
    time = np.linspace(0, 20e-6, 20001)
    closes, opens = measure.control_edges(time, corr1_pulses(time, [2e-6, 12e-6]))
    assert closes == pytest.approx([2.0005e-6, 12.0005e-6], abs=2e-9)
    assert opens == pytest.approx([6.5005e-6, 16.5005e-6], abs=2e-9)


FRAME_START = 4e-6
FRAME = 32e-6


def count_time(frame, count):
    """Time of a count of a frame (frames from 1), for the synthetic runs."""
    return FRAME_START + (frame - 1) * FRAME + count * 1e-6


def test_system_bench_figures(tmp_path):
    time = np.linspace(0, count_time(5, 22), 160001)
    corr1 = corr1_pulses(time, [count_time(frame, 19.5) for frame in range(1, 6)])
    verr = np.where(time < count_time(1, 24), 2e-3, -15e-6)
    glitch_at = count_time(4, 20.5)
    vout = 0.1 + 0.3 * np.exp(-((time - glitch_at) / 0.2e-6) ** 2)
    isupply = np.where((time > count_time(3, 24)) & (time < count_time(4, 24)), -75e-6, -10e-6)
    vready = np.where(time < 35e-6, 0.0, 1.8)
    write_table(tmp_path / "system.dat", ["time", "verr", "vout", "isupply", "vready", "corr1"],
                [time, verr, vout, isupply, vready, corr1])
    write_window(tmp_path / "window.txt", {"period": 1e-6})
    figures = measure.bench_system(tmp_path)
    assert figures["offset_before_uv"] == pytest.approx(2000, rel=1e-3)
    assert figures["offset_after_uv"] == pytest.approx(-15, abs=0.1)
    assert figures["glitch_mv"] == pytest.approx(300, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(75, rel=1e-3)
    assert figures["ready_us"] == pytest.approx(35, abs=0.01)


def acquisition_run(tmp_path, third, fourth):
    """A system run whose error is third over the hold interval after the third
    correct step and fourth after the fourth, each a (start, end) ramp."""
    time = np.linspace(0, count_time(5, 22), 160001)
    corr1 = corr1_pulses(time, [count_time(frame, 19.5) for frame in range(1, 6)])
    verr = np.full_like(time, 3e-3)
    for frame, (start, end) in ((3, third), (4, fourth)):
        begin, stop = count_time(frame, 24), count_time(frame + 1, 19)
        inside = (time >= begin - 0.1e-6) & (time <= stop + 0.1e-6)
        verr[inside] = np.interp(time[inside], [begin, stop], [start, end])
    write_table(tmp_path / "system.dat", ["time", "verr", "vout", "isupply", "vready", "corr1"],
                [time, verr, 0.1 + 0 * time, -75e-6 + 0 * time, 1.8 * (time > 35e-6), corr1])
    write_window(tmp_path / "window.txt", {"period": 1e-6})
    return measure.bench_system(tmp_path)


def test_acquisition_takes_the_worst_of_both_hold_intervals(tmp_path):
    # Period means of a ramp over 27 periods lie from 1/54 to 53/54 of the way.
    figures = acquisition_run(tmp_path, (-30e-6, -30e-6), (10e-6, 37e-6))
    assert figures["acquired_uv"] == pytest.approx(36.5, abs=0.01)
    assert figures["acquired_drift_uv"] == pytest.approx(26.0, abs=0.01)
    assert figures["offset_after_uv"] == pytest.approx(36.5, abs=0.01)


def test_acquisition_worst_in_either_order(tmp_path):
    figures = acquisition_run(tmp_path, (-60e-6, -60e-6), (10e-6, 37e-6))
    assert figures["acquired_uv"] == pytest.approx(-60.0, abs=0.01)
    assert figures["offset_after_uv"] == pytest.approx(36.5, abs=0.01)
    figures = acquisition_run(tmp_path, (10e-6, 37e-6), (-60e-6, -60e-6))
    assert figures["acquired_uv"] == pytest.approx(-60.0, abs=0.01)
    assert figures["acquired_drift_uv"] == pytest.approx(26.0, abs=0.01)


def test_acquisition_drift_keeps_its_sign(tmp_path):
    figures = acquisition_run(tmp_path, (5e-6, 5e-6), (37e-6, -17e-6))
    assert figures["acquired_drift_uv"] == pytest.approx(-52.0, abs=0.01)
    figures = acquisition_run(tmp_path, (37e-6, 10e-6), (-5e-6, 20e-6))
    assert figures["acquired_drift_uv"] == pytest.approx(-26.0, abs=0.01)


def test_system_bench_with_four_correct_steps_fails(tmp_path):
    time = np.linspace(0, count_time(5, 22), 16001)
    corr1 = corr1_pulses(time, [count_time(frame, 19.5) for frame in range(1, 5)])
    write_table(tmp_path / "system.dat", ["time", "verr", "vout", "isupply", "vready", "corr1"],
                [time, 0 * time, 0 * time, 0 * time, time, corr1])
    write_window(tmp_path / "window.txt", {"period": 1e-6})
    with pytest.raises(MeasureError):
        measure.bench_system(tmp_path)


def sequencer_controls(time, blank_rise=None, blank_fall=None, keep_all=False, vdd=1.8):
    """corr1, null2, busy and stale of the sequencer, clock by clock.

    Count 0 of frame 1 starts at FRAME_START. Raw blank passes two stages, a
    frame that sees it at counts 12 to 19 waits, and count 0 follows two
    edges after the second stage falls. keep_all lets every frame run through.
    """
    edges = FRAME_START + 1e-6 * np.arange(int((time[-1] - FRAME_START) / 1e-6) + 1)

    def blank_at(t):
        return blank_rise is not None and blank_rise <= t < (blank_fall if blank_fall is not None else math.inf)

    count, waiting, resume, age = 0, False, False, 65
    stages = [False, False]
    states = []
    for index, edge in enumerate(edges):
        if index > 0:
            synced = stages[1]
            corrected = not waiting and count == 23
            if waiting:
                if resume:
                    waiting, count = False, 0
                resume = waiting and not synced
            else:
                count = (count + 1) % 32
                if synced and 12 <= count <= 19 and not keep_all:
                    waiting = True
            age = 0 if corrected else min(age + 1, 65)
        stages = [blank_at(edge), stages[0]]
        states.append((edge, count, waiting, age > 64))

    # a switch opens at the rising edge and closes half a clock later
    def control(closed_counts, delay):
        levels = np.zeros_like(time)
        before = False
        for edge, count, waiting, _ in states:
            now = not waiting and closed_counts[0] <= count < closed_counts[1]
            if now and before:
                levels[(time >= edge) & (time < edge + delay)] = vdd
            if now:
                levels[(time >= edge + delay) & (time < edge + 1e-6)] = vdd
            before = now
        return levels

    corr1 = control((19, 24), 0.5e-6)
    null2 = control((5, 10), 0.5e-6)
    busy = control((14, 24), 0.0)
    stale = np.zeros_like(time)
    for edge, _, _, late in states:
        stale[(time >= edge) & (time < edge + 1e-6)] = vdd if late else 0.0
    stale[time < edges[0]] = vdd
    return corr1, null2, busy, stale


def load_edge_run(tmp_path, errors, start=(4, 13.9), ramp=10e-6, window=None, levels=(0.005, 0.07),
                  blank=True, settle=3e-6, keep_all=False, stop=None):
    """A whole-circuit run with a load edge and blank from its start to settle after its end.

    errors maps the number of a correct step (from 1) to the error held from
    corr1 opening on.
    """
    stop = stop or count_time(8, 22)
    time = np.linspace(0, stop, int(round(stop / 5e-9)) + 1)
    edge_start = count_time(*start)
    edge_end = edge_start + ramp
    blank_rise, blank_fall = (edge_start, edge_end + settle) if blank else (None, None)
    corr1, null2, busy, stale = sequencer_controls(time, blank_rise, blank_fall, keep_all)
    vblank = np.where((time >= edge_start) & (time < edge_end + settle), 1.8, 0.0) if blank else 0 * time

    # error stepped at each corr1 opening, and large over the edge
    _, openings = measure.control_edges(time, corr1)
    verr = np.zeros_like(time)
    for number, opening in enumerate(openings, start=1):
        if number in errors:
            verr = np.where(time >= opening, errors[number], verr)
    shunt = levels[0] + (levels[1] - levels[0]) * np.clip((time - edge_start) / ramp, 0, 1)
    verr = np.where((time > edge_start) & (time < edge_end + 1e-6) & (levels[0] != levels[1]), -3e-3, verr)

    write_table(tmp_path / "load_edge.dat", ["time", "verr", "vshunt", "corr1", "null2", "busy", "stale", "vblank"],
                [time, verr, shunt, corr1, null2, busy, stale, vblank])
    settings = {"period": 1e-6, "settle": settle, "rest": 1, "skip": 0, "intervals": 2, "vdd": 1.8}
    settings.update(window or {"lead_busy": 0.1e-6})
    write_window(tmp_path / "window.txt", settings)
    return measure.bench_load_edge(tmp_path)


def test_load_edge_announced(tmp_path):
    figures = load_edge_run(tmp_path, {3: 4e-6, 4: -12e-6, 5: 7e-6, 6: 30e-6})
    assert figures["offset_uv"] == pytest.approx(-12, abs=0.1)
    assert figures["corr1_skipped"] == 1
    assert figures["edge_us"] == pytest.approx(10, rel=0.01)


def test_load_edge_restart_follows_blank(tmp_path):
    # blank falls at count 26.9 of frame 4 and the frame restarts at count 30
    figures = load_edge_run(tmp_path, {3: 4e-6, 4: -12e-6, 5: 7e-6})
    assert figures["restart_us"] == pytest.approx(30 + 19.5 - 26.9, abs=0.01)
    assert figures["stale_after"] == 0
    assert "stale_held" not in figures


def test_load_edge_rest_of_interval_counts(tmp_path):
    figures = load_edge_run(tmp_path, {3: 44e-6, 4: -12e-6, 5: 7e-6})
    assert figures["offset_uv"] == pytest.approx(44, abs=0.1)


def test_load_edge_unannounced_keeps_stored_error(tmp_path):
    # corr1 of frame 4 stores the ramp's lag, and frame 5 corrects it
    figures = load_edge_run(tmp_path, {3: 4e-6, 4: -800e-6, 5: 9e-6, 6: 7e-6, 7: 30e-6}, blank=False)
    assert figures["offset_uv"] == pytest.approx(-800, abs=1)
    assert figures["corr1_skipped"] == 0
    assert "restart_us" not in figures


def test_load_edge_recovery_takes_next_interval_only(tmp_path):
    window = {"lead_corr1": 0.5e-6, "rest": 0, "skip": 1, "intervals": 1}
    figures = load_edge_run(tmp_path, {3: 4e-6, 4: -18e-3, 5: 21e-6, 6: 35e-6},
                            start=(4, 23.5), ramp=1e-9, window=window, blank=False)
    assert figures["offset_uv"] == pytest.approx(21, abs=0.1)


def test_load_edge_falling(tmp_path):
    figures = load_edge_run(tmp_path, {3: -9e-6, 4: 14e-6, 5: -41e-6, 6: 90e-6}, levels=(0.07, 0.005))
    assert figures["offset_uv"] == pytest.approx(-41, abs=0.1)
    assert figures["corr1_skipped"] == 1
    assert figures["edge_us"] == pytest.approx(10, rel=0.01)


def test_load_edge_falling_rest_of_interval_counts(tmp_path):
    figures = load_edge_run(tmp_path, {3: -130e-6, 4: 14e-6, 5: -41e-6}, levels=(0.07, 0.005))
    assert figures["offset_uv"] == pytest.approx(-130, abs=0.1)


def test_load_edge_falling_step(tmp_path):
    figures = load_edge_run(tmp_path, {3: 6e-6, 4: -2e-6, 5: 3e-6}, ramp=20e-9, levels=(0.07, 0.005))
    assert figures["offset_uv"] == pytest.approx(6, abs=0.1)
    assert figures["edge_us"] == pytest.approx(0.02, rel=0.05)


def test_load_edge_falling_out_of_place_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_edge_run(tmp_path, {3: 4e-6}, start=(4, 12.9), levels=(0.07, 0.005))


def test_load_edge_shunt_that_comes_back_fails(tmp_path):
    load_edge_run(tmp_path, {3: 4e-6, 4: -12e-6, 5: 7e-6}, levels=(0.005, 0.005))
    data = measure.read_table(tmp_path / "load_edge.dat")
    pulse = (data["time"] > count_time(5, 2)) & (data["time"] < count_time(5, 4))
    data["vshunt"] = np.where(pulse, 0.07, data["vshunt"])
    names = ["time", "verr", "vshunt", "corr1", "null2", "busy", "stale", "vblank"]
    write_table(tmp_path / "load_edge.dat", names, [data[name] for name in names])
    with pytest.raises(MeasureError):
        measure.bench_load_edge(tmp_path)


def test_load_edge_without_edge_or_blank_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_edge_run(tmp_path, {3: 4e-6}, levels=(0.07, 0.07), blank=False)


def test_load_edge_out_of_place_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_edge_run(tmp_path, {3: 4e-6}, start=(4, 12.9))


def test_load_edge_past_the_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_edge_run(tmp_path, {3: 4e-6}, start=(7, 13.9))


def test_load_edge_without_vdd_fails(tmp_path):
    load_edge_run(tmp_path, {3: 4e-6, 4: -12e-6, 5: 7e-6})
    window = measure.read_window(tmp_path / "window.txt")
    del window["vdd"]
    write_window(tmp_path / "window.txt", window)
    with pytest.raises(MeasureError):
        measure.bench_load_edge(tmp_path)


def test_load_edge_without_stale_column_fails(tmp_path):
    load_edge_run(tmp_path, {3: 4e-6, 4: -12e-6, 5: 7e-6})
    data = measure.read_table(tmp_path / "load_edge.dat")
    names = ["time", "verr", "vshunt", "corr1", "null2", "busy", "vblank"]
    write_table(tmp_path / "load_edge.dat", names, [data[name] for name in names])
    with pytest.raises(MeasureError):
        measure.bench_load_edge(tmp_path)


# -----------------------------------------------------------------------------
# Blank held over many frames
# -----------------------------------------------------------------------------

HELD = 317e-6


def held_run(tmp_path, errors, keep_all=False, **options):
    window = {"lead_busy": 0.5e-6, "rest": 0, "intervals": 1}
    return load_edge_run(tmp_path, errors, start=(4, 13.5), ramp=HELD, levels=(0.005, 0.005),
                         window=window, keep_all=keep_all, stop=count_time(18, 0), **options)


def test_blank_held_figures(tmp_path):
    # blank falls at count 13.5 of frame 14, seen low at count 16, count 0 at 17
    figures = held_run(tmp_path, {3: 6e-6, 4: -23e-6, 5: 2e-6})
    assert figures["corr1_skipped"] == 1
    assert figures["stale_held"] == 1
    assert figures["held_offset_uv"] == pytest.approx(6, abs=0.1)
    assert figures["restart_us"] == pytest.approx(17 + 19.5 - 13.5, abs=0.01)
    assert figures["stale_after"] == 0
    assert figures["offset_uv"] == pytest.approx(-23, abs=0.1)
    assert figures["edge_us"] == 0


def test_blank_held_offset_takes_the_last_frame(tmp_path):
    figures = held_run(tmp_path, {3: 6e-6, 4: -23e-6, 5: 2e-6})
    data = measure.read_table(tmp_path / "load_edge.dat")
    time = data["time"]
    fall = count_time(14, 13.5)
    # the error drifts up over the held frames, so the last frame is worst
    drift = np.where((time > count_time(4, 24)) & (time < fall), 40e-6 * (time - count_time(4, 24)) / HELD, 0)
    data["verr"] = data["verr"] + drift
    names = ["time", "verr", "vshunt", "corr1", "null2", "busy", "stale", "vblank"]
    write_table(tmp_path / "load_edge.dat", names, [data[name] for name in names])
    figures = measure.bench_load_edge(tmp_path)
    assert 6 + 35 < figures["held_offset_uv"] < 6 + 40


def test_blank_held_with_stale_low_is_seen(tmp_path):
    held_run(tmp_path, {3: 6e-6, 4: -23e-6})
    data = measure.read_table(tmp_path / "load_edge.dat")
    data["stale"] = np.where(data["time"] > count_time(12, 0), 0.0, data["stale"])
    names = ["time", "verr", "vshunt", "corr1", "null2", "busy", "stale", "vblank"]
    write_table(tmp_path / "load_edge.dat", names, [data[name] for name in names])
    figures = measure.bench_load_edge(tmp_path)
    assert figures["stale_held"] == 0


def test_blank_held_run_through_is_seen(tmp_path):
    # every frame runs through blank, so no correct step is withheld
    figures = held_run(tmp_path, {3: 6e-6}, keep_all=True)
    assert figures["corr1_skipped"] == 0
    assert figures["restart_us"] < 19.5


def test_withheld_frames_counts_only_frames_without_correct_step():
    period = 1e-6
    starts = [5.5e-6, 37.5e-6, 69.5e-6, 101.5e-6]
    closed = [19.5e-6, 69.5e-6 + 14e-6]
    assert measure.withheld_frames(starts, closed, 200e-6, period) == 2
    assert measure.withheld_frames(starts, closed, 60e-6, period) == 1
    assert measure.withheld_frames(list(reversed(starts)), list(reversed(closed)), 200e-6, period) == 2


def test_logic_level_needs_a_supply():
    time = np.linspace(0, 1e-6, 11)
    assert list(measure.logic_level(np.array([0.0, 1.0, 0.8]), 1.8)) == [0.0, 1.0, 0.0]
    with pytest.raises(MeasureError):
        measure.logic_level(time, 0.0)


def test_ready_that_never_rises_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.first_rise(time, 0 * time, 0.9)


def test_settling_time_of_exponential():
    time = np.linspace(0, 60e-6, 6001)
    current = 2e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 1e-6))
    # within 2 % once exp(-t / tau) < 0.02, 3.91 time constants after the start
    assert measure.settling_time(time, current, 0.02) == pytest.approx(13.91e-6, abs=0.05e-6)
    assert measure.settling_time(time, current, 0.04) == pytest.approx(13.22e-6, abs=0.05e-6)


def test_settling_takes_the_slower_sink(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    fast = 2e-6 * (1 - np.exp(-time / 1e-6))
    slow = 2e-6 * (1 - np.exp(-time / 3e-6))
    for first, second in ((fast, slow), (slow, fast)):
        write_table(tmp_path / "startup.dat", ["time", "i1", "i2", "idd", "vref"],
                    [time, first, second, 0 * time + 7e-6, 0 * time + 0.4])
        figures = measure.bench_startup(tmp_path)
        assert figures["settle_us"] == pytest.approx(3 * 3.91, abs=0.1)


def test_bias_that_never_starts_never_settles():
    time = np.linspace(0, 60e-6, 601)
    assert measure.settling_time(time, 1e-11 + 0 * time, 0.02) == pytest.approx(60e-6)


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_hold(tmp_path)


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "ac.dat", ["frequency", "v(in)"], [FREQ, FREQ * 0 + 1])
    with pytest.raises(MeasureError):
        measure.bench_ac(tmp_path)


@pytest.mark.parametrize("case", ["garbled_row", "nan_value", "short_row"])
def test_garbled_hold_data_fails(case):
    with pytest.raises(MeasureError):
        measure.bench_hold(CASES / "measure" / case)


def test_command_exits_non_zero_on_garbled_data():
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "measure.py"), "hold", str(CASES / "measure" / "garbled_row")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_prints_figures(tmp_path):
    response = 20 / (1 + 1j * FREQ / 300e3)
    write_table(tmp_path / "ac.dat", ["frequency", "v(out)", "v(out)"], [FREQ, response.real, response.imag])
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "ac", str(tmp_path)],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["bw_khz"]) == pytest.approx(300, rel=0.01)
    assert float(figures["gain_10hz"]) == pytest.approx(20, rel=1e-4)
