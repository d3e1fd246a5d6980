#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# measure.py  figures from the benches' ngspice data
# -----------------------------------------------------------------------------
"""Reads what a bench wrote with wrdata and prints its figures as 'name = value'.

Usage: measure.py BENCH [FOLDER]. FOLDER defaults to $SIGNOFF_DIR, else the
current folder. Any missing file, missing column, garbled line or failed
measurement raises MeasureError and exits non-zero, so the run is void.
"""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import frame  # noqa: E402


class MeasureError(Exception):
    pass


try:
    FRAME = frame.read_frame()
except frame.FrameError as error:
    raise SystemExit(f"measure.py: {error}") from None


# -----------------------------------------------------------------------------
# Input files
# -----------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector appears as two columns of the same name, which are joined
    into one complex array.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    columns = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name):
    key = name.lower()
    if key not in columns:
        raise MeasureError(f"no column {name}")
    return columns[key]


def read_window(path):
    """Key and number pairs, one a line, that a bench echoes into a file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: unparsed line '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: unparsed line '{line}'") from None
    return values


# -----------------------------------------------------------------------------
# Frequency domain
# -----------------------------------------------------------------------------

def _crossing(x, y, level):
    """First x where y falls through level, interpolated on log x."""
    below = np.nonzero(y < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no downward crossing")
    k = below[0]
    fraction = (y[k - 1] - level) / (y[k - 1] - y[k])
    return math.exp(math.log(x[k - 1]) + fraction * (math.log(x[k]) - math.log(x[k - 1])))


def bandwidth(freq, response):
    """-3 dB frequency of a low-pass response, relative to its first point."""
    magnitude = np.abs(np.asarray(response))
    if magnitude[0] <= 0:
        raise MeasureError("no gain at the lowest frequency")
    return _crossing(np.asarray(freq), magnitude / magnitude[0], 1 / math.sqrt(2))


def gain_at(freq, response, at):
    """Magnitude of a response at one frequency, interpolated on log frequency."""
    freq = np.asarray(freq)
    magnitude = np.abs(np.asarray(response))
    if freq.size < 2 or not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not rise")
    return float(np.interp(math.log(at), np.log(freq), magnitude))


LATCHED_MARGIN = -180.0


def loop_gain(driver_voltage, probe_current):
    """Loop gain T from Middlebrook's two injections at one break point.

    The bench breaks the loop with a series source `vinj LOAD DRIVER ac 1` and a
    shunt source `iinj 0 DRIVER ac 1`, one excited at a time. driver_voltage is
    v(DRIVER) of the voltage run and probe_current is i(vinj) of the current run.
    """
    driver_voltage = np.asarray(driver_voltage)
    probe_current = np.asarray(probe_current)
    voltage_ratio = -driver_voltage / (driver_voltage + 1)
    current_ratio = -(1 + probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, gain):
    """Phase margin and unity-gain frequency of a loop gain T.

    T is positive at DC for negative feedback, and the closed loop goes as
    1 / (1 + T). A loop that is positive at DC starts at -180 degrees, so its
    margin comes out negative, and LATCHED_MARGIN where it never reaches unity.
    """
    freq = np.asarray(freq)
    gain = np.asarray(gain)
    if np.all(np.abs(gain) < 1):
        # A loop that never reaches unity gain has latched its driver at a
        # rail or lost its gain, so it has no crossover and cannot null. A
        # latched driver leaves T near zero at DC, whose sign is noise.
        return LATCHED_MARGIN, math.nan
    unity = _crossing(freq, np.abs(gain), 1.0)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = -180.0 if gain.real[0] < 0 else 0.0
    phase -= 360.0 * round((phase[0] - start) / 360.0)
    phase_at_unity = np.interp(math.log(unity), np.log(freq), phase)
    return 180.0 + phase_at_unity, unity


def dc_sign(gain):
    return 1 if np.asarray(gain).real[0] > 0 else -1


def density_at(freq, density, at):
    """Noise density at one frequency, interpolated on log-log axes."""
    freq = np.asarray(freq)
    density = np.abs(np.asarray(density))
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")
    return math.exp(np.interp(math.log(at), np.log(freq), np.log(density)))


# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

def mean_over(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    time = np.asarray(time)
    value = np.asarray(value)
    if stop <= start:
        raise MeasureError("empty window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def period_means(time, value, start, stop, period):
    """Means over each whole period of [start, stop]."""
    count = int(round((stop - start) / period))
    if count < 1 or abs(count * period - (stop - start)) > 1e-3 * period:
        raise MeasureError("window is not a whole number of periods")
    return [mean_over(time, value, start + k * period, start + (k + 1) * period) for k in range(count)]


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


def first_rise(time, value, level):
    """First time a waveform rises through level, interpolated."""
    time = np.asarray(time)
    value = np.asarray(value)
    above = np.nonzero(value >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("no rising crossing")
    k = above[0]
    return time[k - 1] + (level - value[k - 1]) / (value[k] - value[k - 1]) * (time[k] - time[k - 1])


def crossings(time, value, level, rising=True):
    """Every time a waveform crosses level in one direction, interpolated."""
    time = np.asarray(time)
    value = np.asarray(value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return list(time[index] + fraction * (time[index + 1] - time[index]))


def control_edges(time, control):
    """Closing (rising) and opening (falling) times of a switch control."""
    time = np.asarray(time)
    control = np.asarray(control)
    swing = np.max(control) - np.min(control)
    if swing <= 0:
        return [], []
    level = np.min(control) + 0.5 * swing
    return crossings(time, control, level, True), crossings(time, control, level, False)


def on_grid(start, stop, period):
    """The stop of the longest window of whole periods from start, near stop.

    Rising and falling control edges differ by a few nanoseconds, so a window
    between them is rounded to whole periods, within 5 % of one.
    """
    count = math.floor((stop - start) / period + 0.05)
    if count < 1:
        raise MeasureError("window shorter than one period")
    return start + count * period


def nth(edges, index, what):
    if index >= len(edges):
        raise MeasureError(f"{what}: only {len(edges)} in the run")
    return edges[index]


def peak_excursion(time, value, start, stop, level):
    """Largest distance from level within [start, stop], with its sign."""
    time = np.asarray(time)
    value = np.asarray(value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples in the window")
    return signed_worst(list(value[inside] - level))


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

CLOSED_LOOP_AT = 10.0           # Hz, where the closed-loop gain is read


def bench_ac(folder):
    data = read_table(folder / "ac.dat")
    freq, out = column(data, "frequency"), column(data, "v(out)")
    return {"bw_khz": bandwidth(freq, out) / 1e3, "gain_10hz": gain_at(freq, out, CLOSED_LOOP_AT)}


def bench_loop(folder):
    data = read_table(folder / "loop.dat")
    gain = loop_gain(column(data, "vv"), column(data, "ii"))
    margin, unity = phase_margin(column(data, "frequency"), gain)
    figures = {"pm_deg": margin, "dc_loop_sign": dc_sign(gain)}
    if not math.isnan(unity):
        figures["ugf_khz"] = unity / 1e3
    return figures


def dc_gain(output, error):
    """Gain from the change of input error between the ends of a DC sweep.

    The loop holds out = A (v(inp) - v(fb)) + constant, so A is the output's
    change over the input error's change, positive for negative feedback.
    """
    output = np.asarray(output)
    error = np.asarray(error)
    if output.size < 2:
        raise MeasureError("fewer than two DC points")
    change = error[-1] - error[0]
    if change == 0:
        raise MeasureError("input error does not change over the sweep")
    gain = (output[-1] - output[0]) / change
    if gain <= 0:
        raise MeasureError(f"input error moves with the output (gain {gain:.3g})")
    return gain


def bench_gain(folder):
    data = read_table(folder / "gain.dat")
    output = column(data, "vout")
    gain = dc_gain(output, column(data, "verr"))
    return {"a1_db": 20 * math.log10(gain), "out_v": float(np.median(output))}


def bench_noise(folder):
    data = read_table(folder / "noise.dat")
    density = column(data, "inoise_spectrum")
    return {"vn_10k_nv": density_at(column(data, "frequency"), density, 1e4) * 1e9}


COUPLING_AFTER = 3e-6           # hold difference taken 3 us after the edge
COUPLING_SPAN = 20e-9           # and averaged over 20 ns
RATIO_RANGE = (1 / 100, 1 / 5)  # plausible |de/dV| of the adjust pair


def adjust_ratio(hold, error):
    """Input error change per volt of hold difference, from a DC sweep.

    Signed, so a pair for which a rise of holdp lowers the error gives a
    negative ratio. One outside RATIO_RANGE means that the sweep clipped.
    """
    hold = np.asarray(hold)
    error = np.asarray(error)
    if hold.size < 3 or np.ptp(hold) <= 0:
        raise MeasureError("adjust sweep needs three or more hold levels")
    ratio = float(np.polyfit(hold, error, 1)[0])
    if not RATIO_RANGE[0] <= abs(ratio) <= RATIO_RANGE[1]:
        raise MeasureError(f"adjust ratio {ratio:.4g} lies outside the adjust pair's range")
    return ratio


def hold_coupling(time, hold, edge, ratio):
    """Change of the hold difference across an edge, referred to the input.

    The level before is the mean of the 20 ns that end 5 ns before the edge,
    the level after the mean of 20 ns centred COUPLING_AFTER after it.
    """
    before = mean_over(time, hold, edge - COUPLING_SPAN - 5e-9, edge - 5e-9)
    middle = edge + COUPLING_AFTER
    after = mean_over(time, hold, middle - COUPLING_SPAN / 2, middle + COUPLING_SPAN / 2)
    return (after - before) * ratio


def bench_hold(folder):
    """Offset over the hold interval that starts when the last corr1 opens.

    The window starts delay after that edge and runs over whole clock periods
    to the end of the run. A run whose shunt edge lies inside that hold
    interval also gives the coupling onto the hold across the edge.
    """
    data = read_table(folder / "hold.dat")
    window = read_window(folder / "window.txt")
    time = column(data, "time")
    error = column(data, "verr")
    period = window["period"]
    _, opened = control_edges(time, column(data, "corr1"))
    if not opened:
        raise MeasureError("corr1 never opens")
    start = opened[-1] + window["delay"]
    stop = start + math.floor((time[-1] - start) / period + 1e-6) * period
    means = period_means(time, error, start, stop, period)
    figures = {"offset_uv": signed_worst(means) * 1e6, "drift_uv": (means[-1] - means[0]) * 1e6}

    # coupling across an edge after corr1 opens
    if "edge" in window and window["edge"] > opened[-1]:
        sweep = read_table(folder / "k1.dat")
        ratio = adjust_ratio(column(sweep, "vhold"), column(sweep, "verr"))
        coupling = hold_coupling(time, column(data, "vhold"), window["edge"], ratio)
        figures.update({"edge_coupling_uv": coupling * 1e6, "adjust_ratio": -1 / ratio})
    return figures


def bench_system(folder):
    """Figures of the whole circuit, with windows from the simulated corr1 edges.

    Counts are clocks from the start of a frame, so corr1 closes at count 19.5
    and opens at count 24 of each frame in which it runs.
    """
    data = read_table(folder / "system.dat")
    window = read_window(folder / "window.txt")
    time = column(data, "time")
    error = column(data, "verr")
    period = window["period"]
    closed, opened = control_edges(time, column(data, "corr1"))
    first_close = nth(closed, 0, "corr1 closings")

    # first frame, counts 0 to 14, before any correction
    before = period_means(time, error, first_close - 19.5 * period, first_close - 5.5 * period, period)

    # hold intervals after the third and fourth correct steps, each up to
    # count 19 of the next frame
    held = []
    for index in (2, 3):
        start = nth(opened, index, "corr1 openings")
        stop = nth(closed, index + 1, "corr1 closings") - 0.5 * period
        held.append(period_means(time, error, start, on_grid(start, stop, period), period))
    after_start = nth(opened, 3, "corr1 openings")
    after = held[-1]

    # fourth correct step, from half a clock before corr1 closes until it opens
    output = column(data, "vout")
    glitch_start = nth(closed, 3, "corr1 closings") - 0.5 * period
    level = mean_over(time, output, glitch_start - period, glitch_start)
    glitch = peak_excursion(time, output, glitch_start, after_start, level)

    # one frame, between the third and fourth openings of corr1
    supply = -column(data, "isupply")
    frame_start = nth(opened, 2, "corr1 openings")
    if abs(after_start - frame_start - 32 * period) > 0.05 * period:
        raise MeasureError("corr1 openings are not one frame apart")
    idd = mean_over(time, supply, frame_start, after_start)

    ready = column(data, "vready")
    ready_time = first_rise(time, ready, 0.5 * np.max(ready))
    return {
        "ready_us": ready_time * 1e6,
        "offset_before_uv": signed_worst(before) * 1e6,
        "offset_after_uv": signed_worst(after) * 1e6,
        "acquired_uv": signed_worst(held[0] + held[1]) * 1e6,
        "acquired_drift_uv": signed_worst([means[-1] - means[0] for means in held]) * 1e6,
        "glitch_mv": abs(glitch) * 1e3,
        "idd_ua": idd * 1e6,
    }


PLACEMENT_TOLERANCE = 0.05


def logic_level(value, vdd):
    """A control as 0 and 1 at half the supply."""
    if not vdd > 0:
        raise MeasureError("no supply for the logic level")
    return (np.asarray(value) > 0.5 * vdd).astype(float)


def withheld_frames(starts, closed, stop, period):
    """Frames started before stop whose correct step never closed corr1.

    A frame starts as null2 closes, at half a clock past its count, and corr1
    closes the same number of clocks later as the counts of the two steps
    differ, unless the frame was withheld.
    """
    delay = (FRAME["count_correct1"] - FRAME["count_null2"]) * period
    tolerance = PLACEMENT_TOLERANCE * period
    return sum(1 for start in starts
               if start < stop and not any(abs(t - start - delay) < tolerance for t in closed))


def bench_load_edge(folder):
    """Offset after a load edge, with windows from the simulated control edges.

    The edge is found in the shunt voltage, from its first to its last level,
    in either direction. A run with a flat shunt has blank alone, and its rise
    stands for the edge. The event's start must lie lead_busy before a rise of
    busy, or lead_corr1 before an opening of corr1, within 5 % of a clock
    period. The first window runs from settle after the event's end, on the
    clock grid, to count 19 of the frame in which corr1 next closes (rest =
    1). Of the hold intervals that start after that window, or after the
    event's end and blank's fall with rest = 0, skip are passed over and
    intervals more are measured, each from corr1 opening to count 19 of the
    next frame.

    When blank falls within the run, the time from its fall to the next
    closing of corr1 is given, with stale after that correct step. When blank
    stays high past the age at which the last correction goes stale, the
    least value of stale from then to blank's fall is given, with the offset
    over the last frame before the fall.
    """
    data = read_table(folder / "load_edge.dat")
    window = read_window(folder / "window.txt")
    time = column(data, "time")
    error = column(data, "verr")
    shunt = column(data, "vshunt")
    period = window["period"]
    if "vdd" not in window:
        raise MeasureError("window.txt gives no vdd")
    vdd = window["vdd"]
    blank = logic_level(column(data, "vblank"), vdd)
    stale = logic_level(column(data, "stale"), vdd)

    # blank's rise and fall, as the load driver drives them
    blank_rises = crossings(time, blank, 0.5, True)
    blank_falls = crossings(time, blank, 0.5, False)

    # edge in the shunt voltage, rising or falling, or blank's rise alone
    swing = shunt[-1] - shunt[0]
    if abs(swing) >= 1e-3:
        rising = swing > 0
        edge_start = nth(crossings(time, shunt, shunt[0] + 0.001 * swing, rising), 0, "edge starts")
        edge_end = nth(crossings(time, shunt, shunt[0] + 0.999 * swing, rising), 0, "edge ends")
    elif np.ptp(shunt) > 1e-3:
        raise MeasureError("the shunt moves and comes back, which no case of the bench does")
    elif blank_rises:
        edge_start = edge_end = blank_rises[0]
    else:
        raise MeasureError("no load edge and no blank in the run")

    # placement against the sequencer
    closed, opened = control_edges(time, column(data, "corr1"))
    busy_rises, _ = control_edges(time, column(data, "busy"))
    frame_starts, _ = control_edges(time, column(data, "null2"))
    if "lead_busy" in window:
        anchors, lead = busy_rises, window["lead_busy"]
    elif "lead_corr1" in window:
        anchors, lead = opened, window["lead_corr1"]
    else:
        raise MeasureError("window.txt gives no lead_busy or lead_corr1")
    if not anchors or min(abs(t - edge_start - lead) for t in anchors) > PLACEMENT_TOLERANCE * period:
        raise MeasureError("the edge does not start where the bench places it")

    def hold_end(start):
        """Count 19 of the frame in which corr1 next closes after start."""
        return min(t for t in closed + [math.inf] if t > start) - 0.5 * period

    released = [t for t in blank_falls if t > edge_start]
    windows = []
    after = edge_end
    if window["rest"]:
        grid = nth(opened, 0, "corr1 openings")
        start = grid + math.ceil((edge_end + window["settle"] - grid) / period - 1e-6) * period
        windows.append((start, hold_end(start)))
        after = start
    elif released:
        after = max(after, released[0])
    later = [t for t in opened if t > after]
    for k in range(int(window["skip"]), int(window["skip"] + window["intervals"])):
        start = nth(later, k, "corr1 openings after the edge")
        windows.append((start, hold_end(start)))

    means = []
    for start, stop in windows:
        if not math.isfinite(stop):
            raise MeasureError("a hold interval runs past the end of the run")
        means += period_means(time, error, start, on_grid(start, stop, period), period)

    figures = {
        "offset_uv": signed_worst(means) * 1e6,
        "corr1_skipped": withheld_frames(frame_starts, closed, windows[-1][1], period),
        "edge_us": (edge_end - edge_start) * 1e6,
    }

    # restart after blank falls
    if released:
        release = released[0]
        restarted = nth([t for t in closed if t > release], 0, "corr1 closings after blank falls")
        reopened = nth([t for t in opened if t > restarted], 0, "corr1 openings after blank falls")
        settled = reopened + period
        stop = hold_end(reopened)
        if not math.isfinite(stop) or stop <= settled:
            raise MeasureError("the hold interval after the restart runs past the end of the run")
        figures["restart_us"] = (restarted - release) * 1e6
        figures["stale_after"] = float(np.max(stale[(time >= settled) & (time <= stop)]))

    # stale while blank is held
    held_from = blank_rises[0] if blank_rises else math.inf
    last = [t for t in opened if t < held_from]
    if last and released:
        stale_from = last[-1] + (FRAME["stale_clocks"] + 2) * period
        release = released[0]
        if release - stale_from >= period:
            inside = (time >= stale_from) & (time <= release)
            figures["stale_held"] = float(np.min(stale[inside]))
            frame_length = FRAME["frame_clocks"] * period
            held_stop = on_grid(last[-1], release, period)
            held = period_means(time, error, held_stop - frame_length, held_stop, period)
            figures["held_offset_uv"] = signed_worst(held) * 1e6
    return figures


START_CURRENT = 0.1e-6


def settling_time(time, value, band):
    """Time after which value stays within band (relative) of its last sample.

    A current that ends below START_CURRENT never started, so it never settles
    and the whole run is returned.
    """
    time = np.asarray(time)
    value = np.asarray(value)
    final = value[-1]
    if abs(final) < START_CURRENT:
        return time[-1]
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if outside.size == 0:
        return time[0]
    k = outside[-1]
    return time[min(k + 1, len(time) - 1)]


def bench_startup(folder):
    data = read_table(folder / "startup.dat")
    time = column(data, "time")
    sink1 = column(data, "i1")
    sink2 = column(data, "i2")
    settle = max(settling_time(time, sink1, 0.02), settling_time(time, sink2, 0.02))
    return {
        "settle_us": settle * 1e6,
        "ib1_ua": sink1[-1] * 1e6,
        "ib2_ua": sink2[-1] * 1e6,
        "idd_ua": column(data, "idd")[-1] * 1e6,
        "vref_v": column(data, "vref")[-1],
    }


BENCHES = {
    "ac": bench_ac,
    "gain": bench_gain,
    "loop": bench_loop,
    "noise": bench_noise,
    "hold": bench_hold,
    "system": bench_system,
    "load_edge": bench_load_edge,
    "startup": bench_startup,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
