#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_plots.py  datasheet figures from sign-off run folders
# -----------------------------------------------------------------------------
"""Draws the datasheet's plots from the run folders that `signoff run` or
`signoff sim --out FOLDER` leaves (FOLDER/spec/BENCH/CORNER_PARAMS/), and
prints the figures that it reads off them.

Usage: datasheet_plots.py [--corner tt] [--doc doc] FOLDER [FOLDER ...]

The runs of each bench are gathered from every FOLDER that holds it. A missing
bench, file or column, or a garbled line, stops the script with exit status 1.
"""

import argparse
import json
import math
import pathlib
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "stayzero.limits.toml"

SIZE_IN = (7.0, 4.5)
DPI = 100

OFFSET_LIMIT_UV = 50.0
BANDWIDTH_LIMIT_HZ = 200e3
NOISE_LIMIT_NV = 60.0
NOISE_AT_HZ = 1e4
LOOP_BENCHES = ["loop_signal", "loop_null1", "loop_null2", "loop_vref"]

# The model bench writes its figures as JSON in each of its run folders. Its
# field names are not settled, so the file and the field are named here once.
MODEL_BENCH = "model"
MODEL_FILE = "model.json"
MODEL_SECTION = "noise"
MODEL_FOLDED_FIELD = "folded_v_rthz"


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def corner_names(limits=LIMITS):
    path = pathlib.Path(limits)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        names = [corner["name"] for corner in tomllib.loads(path.read_text())["corner"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: no corners ({error})") from None
    if not names:
        raise PlotError(f"{path}: no corners")
    return names


def split_run(name, corners):
    """Corner and the rest of a run folder's name (tt_vin_0.005 -> tt, vin 0.005)."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, ""
        if name.startswith(corner + "_"):
            return corner, name[len(corner) + 1:].replace("_", " ")
    raise PlotError(f"run folder {name}: no known corner")


def bench_folders(folders, bench):
    found = [pathlib.Path(folder) / "spec" / bench for folder in folders]
    found = [path for path in found if path.is_dir()]
    if not found:
        raise PlotError(f"no run of {bench} in {', '.join(str(f) for f in folders)}")
    return found


def runs(folders, bench, corners, only=None):
    """(corner, label, path) of every run of a bench, in corner order.

    Runs are gathered from every folder that holds the bench. A run found in
    two folders is an error, because either could be the one meant.
    """
    found = {}
    for path in bench_folders(folders, bench):
        for run in sorted(p for p in path.iterdir() if p.is_dir()):
            corner, rest = split_run(run.name, corners)
            if only is not None and corner != only:
                continue
            if run.name in found:
                raise PlotError(f"{bench} run {run.name} in {found[run.name][2]} and {run}")
            found[run.name] = (corner, f"{corner} {rest}".strip(), run)
    if not found:
        raise PlotError(f"no runs of {bench}" + (f" at {only}" if only else ""))
    return sorted(found.values(), key=lambda item: (corners.index(item[0]), item[1]))


def sources(found):
    return ", ".join(sorted({str(run.parent) for *_, run in found}))


def read(path):
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def column(data, name, path):
    try:
        return measure.column(data, name)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def offset_frames(path):
    """Clock-period means of verr over a system run, and corr1's closed intervals.

    The grid of periods is anchored on the first opening of corr1, which falls
    on a rising clock edge, so each mean covers one clock from edge to edge.
    """
    data = read(path / "system.dat")
    try:
        period = measure.read_window(path / "window.txt")["period"]
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    except KeyError:
        raise PlotError(f"{path / 'window.txt'}: no period") from None
    time = column(data, "time", path)
    error = column(data, "verr", path)
    closed, opened = measure.control_edges(time, column(data, "corr1", path))
    if not opened:
        raise PlotError(f"{path}: corr1 never opens")

    first = opened[0] - math.floor((opened[0] - time[0]) / period + 1e-6) * period
    count = math.floor((time[-1] - first) / period + 1e-6)
    starts = first + period * np.arange(count)
    means = [measure.mean_over(time, error, start, start + period) for start in starts]

    intervals = []
    for close in closed:
        later = [open_ for open_ in opened if open_ > close]
        intervals.append((close, later[0] if later else time[-1]))
    return starts + 0.5 * period, np.array(means), intervals


def system_figures(path):
    """The system bench's own figures of one run, from tools/measure.py."""
    try:
        return measure.bench_system(path)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def response(path):
    """Closed-loop gain in dB, its value at 10 Hz and its -3 dB point, as measure.py reads them."""
    data = read(path / "ac.dat")
    freq = column(data, "frequency", path)
    out = column(data, "v(out)", path)
    try:
        figures = measure.bench_ac(path)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return freq, 20 * np.log10(np.abs(out)), figures["gain_10hz"], figures["bw_khz"] * 1e3


def loop_curve(path):
    """Loop gain T from a loop bench's two injections, its phase and margin.

    The phase starts at 0 degrees for a loop that is negative at DC, so the
    margin is 180 degrees plus the phase at unity gain.
    """
    data = read(path / "loop.dat")
    freq = column(data, "frequency", path)
    gain = measure.loop_gain(column(data, "vv", path), column(data, "ii", path))
    margin, unity = measure.phase_margin(freq, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = -180.0 if gain.real[0] < 0 else 0.0
    phase -= 360.0 * round((phase[0] - start) / 360.0)
    return freq, 20 * np.log10(np.abs(gain)), phase, margin, unity


def noise_density(path):
    """Input noise density in nV/rtHz, and its value at 10 kHz."""
    data = read(path / "noise.dat")
    freq = column(data, "frequency", path)
    density = np.abs(column(data, "inoise_spectrum", path)) * 1e9
    try:
        at = measure.density_at(freq, density, NOISE_AT_HZ)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return freq, density, at


def model_folded_noise(folders, corners):
    """Folded noise of the model at each corner, {} when no folder holds a model run."""
    if not any((pathlib.Path(folder) / "spec" / MODEL_BENCH).is_dir() for folder in folders):
        return {}
    folded = {}
    for corner, _, path in runs(folders, MODEL_BENCH, corners):
        file = path / MODEL_FILE
        if not file.is_file():
            raise PlotError(f"{file}: missing")
        try:
            value = float(json.loads(file.read_text())[MODEL_SECTION][MODEL_FOLDED_FIELD]) * 1e9
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise PlotError(f"{file}: no {MODEL_FOLDED_FIELD} ({error})") from None
        if not math.isfinite(value) or value <= 0:
            raise PlotError(f"{file}: {MODEL_FOLDED_FIELD} = {value}")
        folded.setdefault(corner, []).append(value)
    return folded


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def new_figure(rows=1, share=True):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=share, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": "Written by tools/datasheet_plots.py"})
    plt.close(figure)


def offset_limits(axis):
    for limit in (-OFFSET_LIMIT_UV, OFFSET_LIMIT_UV):
        axis.axhline(limit, color="red", linewidth=0.8, linestyle="--")


def draw_offset(found, path):
    figure, (axis,) = new_figure()
    for index, (_, label, run) in enumerate(found):
        centres, means, intervals = offset_frames(run)
        axis.plot(centres * 1e6, means * 1e6, ".-", markersize=3, linewidth=0.8, label=label)
        if index == 0:
            for close, open_ in intervals:
                axis.axvspan(close * 1e6, open_ * 1e6, color="0.85", linewidth=0)
    offset_limits(axis)
    axis.set_yscale("symlog", linthresh=1.0)
    axis.set_xlabel("time (us), corr1 closed in grey")
    axis.set_ylabel("V(inp) - V(inn), mean per clock (uV)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, path)


def draw_system(found, corners, path):
    figure, (offset, glitch) = new_figure(2)
    order = [corner for corner in corners if any(c == corner for c, _, _ in found)]
    lines = []
    for corner, label, run in found:
        figures = system_figures(run)
        lines.append(f"system {label}: " + ", ".join(f"{k} = {v:.4g}" for k, v in figures.items()))
        mates = [r for c, _, r in found if c == corner]
        x = order.index(corner) + 0.3 * (mates.index(run) + 0.5 - len(mates) / 2) / len(mates)
        first = run == found[0][2]
        offset.plot(x, figures["offset_before_uv"], "o", markerfacecolor="none", color="C0",
                    label="before nulling" if first else None)
        offset.plot(x, figures["offset_after_uv"], "o", color="C1",
                    label="after the third cycle" if first else None)
        glitch.plot(x, figures["glitch_mv"], "o", color="C2")
    offset_limits(offset)
    offset.set_yscale("symlog", linthresh=1.0)
    offset.set_ylabel("offset (uV)")
    offset.legend(fontsize=7)
    glitch.set_ylabel("glitch, correct step (mV)")
    glitch.set_ylim(bottom=0)
    glitch.set_xticks(range(len(order)), order)
    glitch.set_xlim(-0.6, len(order) - 0.4)
    for axis in (offset, glitch):
        axis.grid(True, which="major", linewidth=0.3)
    save(figure, path)
    return lines


def draw_response(found, path):
    figure, (axis,) = new_figure()
    lines = []
    for _, label, run in found:
        freq, gain_db, gain, bandwidth = response(run)
        lines.append(f"ac {label}: gain_10hz = {gain:.4g}, bw_khz = {bandwidth / 1e3:.4g}")
        axis.semilogx(freq, gain_db, linewidth=0.9, label=f"{label}, {bandwidth / 1e3:.0f} kHz")
    axis.axvline(BANDWIDTH_LIMIT_HZ, color="red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out / shunt (dB)")
    axis.set_ylim(-40, 35)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, title="-3 dB", title_fontsize=7)
    save(figure, path)
    return lines


def draw_loops(found, path):
    figure, (magnitude, phase) = new_figure(2)
    lines = []
    for bench, label, run in found:
        freq, gain_db, degrees, margin, unity = loop_curve(run)
        name = f"{bench} {label}".strip()
        lines.append(f"{name}: pm_deg = {margin:.4g}, ugf_khz = {unity / 1e3:.4g}")
        magnitude.semilogx(freq, gain_db, linewidth=0.9, label=f"{name}, {margin:.1f} deg")
        phase.semilogx(freq, degrees, linewidth=0.9)
    magnitude.axhline(0, color="0.3", linewidth=0.6)
    phase.axhline(-180, color="0.3", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 120)
    phase.set_ylabel("phase of T (deg)")
    phase.set_ylim(-270, 45)
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=6, title="phase margin", title_fontsize=6)
    save(figure, path)
    return lines


def draw_noise(found, folded, path):
    figure, (axis,) = new_figure()
    lines = []
    for corner, label, run in found:
        freq, density, at = noise_density(run)
        lines.append(f"noise {label}: vn_10k_nv = {at:.4g}")
        line, = axis.loglog(freq, density, linewidth=0.9, label=f"{label}, {at:.1f} at 10 kHz")
        # the model runs with and without hold cases give the same noise
        for value in sorted(set(folded.get(corner, []))):
            lines.append(f"model {corner}: folded_nv = {value:.4g}")
            axis.axhline(value, color=line.get_color(), linewidth=0.9, linestyle=":",
                         label=f"{corner} model, folded, {value:.0f}")
    axis.axhline(NOISE_LIMIT_NV, color="red", linewidth=0.8, linestyle="--")
    axis.axvline(NOISE_AT_HZ, color="0.5", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, path)
    return lines


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def make_plots(folders, doc, corner, limits=LIMITS):
    """Writes every plot into doc, and returns the lines to print."""
    corners = corner_names(limits)
    if corner not in corners:
        raise PlotError(f"unknown corner {corner}")
    doc = pathlib.Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    lines = []

    found = runs(folders, "system", corners, corner)
    draw_offset(found, doc / "datasheet_offset.png")
    lines.append(f"{doc / 'datasheet_offset.png'}  from {sources(found)}")

    found = runs(folders, "system", corners)
    lines += draw_system(found, corners, doc / "datasheet_system.png")
    lines.append(f"{doc / 'datasheet_system.png'}  from {sources(found)}")

    found = runs(folders, "ac", corners)
    lines += draw_response(found, doc / "datasheet_response.png")
    lines.append(f"{doc / 'datasheet_response.png'}  from {sources(found)}")

    found = []
    for bench in LOOP_BENCHES:
        found += [(bench, label.removeprefix(corner).strip(), run)
                  for _, label, run in runs(folders, bench, corners, corner)]
    lines += draw_loops(found, doc / "datasheet_loops.png")
    lines.append(f"{doc / 'datasheet_loops.png'}  from {sources(found)}")

    folded = model_folded_noise(folders, corners)
    if not folded:
        print("note: no model run, so the noise plot has no folded estimate", file=sys.stderr)
    found = runs(folders, "noise", corners)
    lines += draw_noise(found, folded, doc / "datasheet_noise.png")
    lines.append(f"{doc / 'datasheet_noise.png'}  from {sources(found)}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from sign-off run folders")
    parser.add_argument("folders", nargs="+", metavar="FOLDER")
    parser.add_argument("--corner", default="tt", help="corner of the offset and loop plots")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the PNGs")
    parser.add_argument("--limits", default=str(LIMITS), help="file that names the corners")
    args = parser.parse_args(argv[1:])
    try:
        lines = make_plots(args.folders, args.doc, args.corner, args.limits)
    except PlotError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
