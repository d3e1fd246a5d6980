# -----------------------------------------------------------------------------
# test_datasheet_plots.py  known answers for the datasheet plots
# -----------------------------------------------------------------------------
import json
import math
import pathlib
import struct
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
PERIOD = 1e-6
FREQ = np.logspace(1, 8, 281)


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_complex(path, names, values):
    """frequency, then each complex vector as two columns of one name."""
    headers, columns = ["frequency"], [FREQ]
    for name, value in zip(names, values):
        headers += [name, name]
        columns += [value.real, value.imag]
    write_table(path, headers, columns)


# -----------------------------------------------------------------------------
# Synthetic run folder
# -----------------------------------------------------------------------------

def system_run(path, before=1e-3, after=2e-6):
    """Five frames of the system bench's waveforms with known figures.

    Frame f starts at 4.5 + 32 (f - 1) us, corr1 is closed from count 19.5 to
    count 24, verr steps from before to after when corr1 first opens, with a
    clock-rate ripple that averages to zero over each period, out rises by
    20 mV while corr1 is closed, and ready rises at 100.5 us.
    """
    time = np.arange(0, 152.6e-6, 10e-9)
    starts = 4.5e-6 + 32e-6 * np.arange(5)
    closed = np.zeros_like(time)
    for start in starts:
        closed += np.interp(time, start + np.array([19.5, 19.501, 24, 24.001]) * 1e-6, [0, 1, 1, 0],
                            left=0, right=0)
    error = np.where(time < starts[0] + 24e-6, before, after)
    error = error + 1e-4 * np.sin(2 * math.pi * time / PERIOD)
    out = 0.1 + 0.02 * closed
    supply = np.full_like(time, -67.9e-6)
    ready = np.interp(time, [100.5e-6, 100.501e-6], [0, 1.8])
    path.mkdir(parents=True, exist_ok=True)
    write_table(path / "system.dat", ["time", "verr", "vout", "isupply", "vready", "corr1"],
                [time, error, out, supply, ready, 1.8 * closed])
    (path / "window.txt").write_text("period 1e-6\n")


def loop_injections(loop, split=1.5):
    """vv and ii of Middlebrook's two injections for a loop gain T.

    The voltage-injection ratio is taken as split * T, and the current ratio
    follows from T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = split * loop
    ti = (loop * tv + 2 * loop + 1) / (tv - loop)
    return -tv / (1 + tv), -1 / (1 + ti)


def two_pole(dc_gain, pole1, pole2):
    s = 1j * FREQ
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


@pytest.fixture
def folder(tmp_path):
    spec = tmp_path / "run" / "spec"
    system_run(spec / "system" / "tt_vin_0.005_sample_1")
    for corner in ("tt", "ff_hot"):
        write_complex(spec / "ac" / f"{corner}_vin_0.005" / "ac.dat", ["v(out)"],
                      [20 / (1 + 1j * FREQ / 300e3)])
        write_table(spec / "noise" / corner / "noise.dat", ["frequency", "inoise_spectrum"],
                    [FREQ, 40e-9 + 0 * FREQ])
    for bench in plots.LOOP_BENCHES:
        write_complex(spec / bench / "tt" / "loop.dat", ["vv", "ii"],
                      loop_injections(two_pole(1000, 1e3, 2e6)))
    return tmp_path / "run"


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_offset_frames_gives_each_clock_mean(folder):
    run = folder / "spec" / "system" / "tt_vin_0.005_sample_1"
    centres, means, intervals = plots.offset_frames(run)
    assert centres[0] == pytest.approx(1.0e-6, abs=10e-9)
    assert np.allclose(np.diff(centres), PERIOD)
    before = means[centres < 28.5e-6]
    after = means[centres > 28.5e-6]
    assert len(before) == 28 and len(after) == 124
    assert before == pytest.approx(np.full(28, 1e-3), rel=0.01)
    assert after == pytest.approx(np.full(124, 2e-6), abs=2e-8)
    assert len(intervals) == 5
    assert intervals[0] == pytest.approx((24e-6, 28.5e-6), abs=10e-9)
    assert intervals[3] == pytest.approx((120e-6, 124.5e-6), abs=10e-9)


def test_offset_frames_keeps_the_sign(tmp_path):
    system_run(tmp_path, before=-1e-3, after=-2e-6)
    centres, means, _ = plots.offset_frames(tmp_path)
    assert means[centres > 28.5e-6] == pytest.approx(np.full(124, -2e-6), abs=2e-8)


def test_offset_frames_without_corr1_fails(folder):
    run = folder / "spec" / "system" / "tt_vin_0.005_sample_1"
    data = (run / "system.dat").read_text().splitlines()
    (run / "system.dat").write_text("\n".join(" ".join(line.split()[:5]) for line in data) + "\n")
    with pytest.raises(PlotError, match="corr1"):
        plots.offset_frames(run)


def test_system_figures(folder):
    figures = plots.system_figures(folder / "spec" / "system" / "tt_vin_0.005_sample_1")
    assert figures["offset_before_uv"] == pytest.approx(1000, rel=0.01)
    assert figures["offset_after_uv"] == pytest.approx(2, abs=0.02)
    assert figures["glitch_mv"] == pytest.approx(20, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(67.9, rel=1e-3)
    assert figures["ready_us"] == pytest.approx(100.5, abs=0.01)


def test_response_of_single_pole(folder):
    freq, gain_db, gain, bandwidth = plots.response(folder / "spec" / "ac" / "tt_vin_0.005")
    assert gain == pytest.approx(20, rel=1e-3)
    assert gain_db[0] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert bandwidth == pytest.approx(300e3, rel=0.01)


def test_loop_curve_of_two_pole_loop(folder):
    freq, gain_db, phase, margin, unity = plots.loop_curve(folder / "spec" / "loop_null1" / "tt")
    assert gain_db[0] == pytest.approx(60, abs=0.01)
    assert phase[0] == pytest.approx(0, abs=1)
    exact = 180 - math.degrees(math.atan(unity / 1e3)) - math.degrees(math.atan(unity / 2e6))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 60 < margin < 70
    assert unity == pytest.approx(0.89e6, rel=0.05)


def test_noise_density_in_nanovolts(folder):
    freq, density, at = plots.noise_density(folder / "spec" / "noise" / "tt")
    assert density == pytest.approx(np.full(len(freq), 40.0))
    assert at == pytest.approx(40.0)


# -----------------------------------------------------------------------------
# Run folders and the model hook
# -----------------------------------------------------------------------------

def test_split_run():
    assert plots.split_run("ss_cold_vin_0.005_sample_2", CORNERS) == ("ss_cold", "vin 0.005 sample 2")
    assert plots.split_run("tt", CORNERS) == ("tt", "")
    with pytest.raises(PlotError):
        plots.split_run("nokit_vin_0.005", CORNERS)


def test_runs_in_corner_order_across_folders(folder, tmp_path):
    other = tmp_path / "other"
    write_table(other / "spec" / "noise" / "ss_cold" / "noise.dat", ["frequency", "inoise_spectrum"],
                [FREQ, 30e-9 + 0 * FREQ])
    found = plots.runs([folder, other], "noise", CORNERS)
    assert [corner for corner, _, _ in found] == ["tt", "ss_cold", "ff_hot"]
    found = plots.runs([other, folder], "noise", CORNERS)
    assert [corner for corner, _, _ in found] == ["tt", "ss_cold", "ff_hot"]


def test_same_run_in_two_folders_fails(folder, tmp_path):
    other = tmp_path / "other"
    write_table(other / "spec" / "noise" / "tt" / "noise.dat", ["frequency", "inoise_spectrum"],
                [FREQ, 30e-9 + 0 * FREQ])
    with pytest.raises(PlotError, match="two|and"):
        plots.runs([folder, other], "noise", CORNERS)


def test_model_hook(folder):
    assert plots.model_folded_noise([folder], CORNERS) == {}
    run = folder / "spec" / plots.MODEL_BENCH / "tt"
    run.mkdir(parents=True)
    with pytest.raises(PlotError, match="missing"):
        plots.model_folded_noise([folder], CORNERS)
    (run / plots.MODEL_FILE).write_text(json.dumps({"other": 1}))
    with pytest.raises(PlotError, match=plots.MODEL_FOLDED_FIELD):
        plots.model_folded_noise([folder], CORNERS)
    (run / plots.MODEL_FILE).write_text(json.dumps({plots.MODEL_SECTION: {plots.MODEL_FOLDED_FIELD: 240e-9}}))
    assert plots.model_folded_noise([folder], CORNERS)["tt"] == pytest.approx([240.0])


# -----------------------------------------------------------------------------
# Whole script
# -----------------------------------------------------------------------------

NAMES = ["datasheet_offset.png", "datasheet_system.png", "datasheet_response.png",
         "datasheet_loops.png", "datasheet_noise.png"]


def test_main_writes_small_plots(folder, tmp_path):
    doc = tmp_path / "doc"
    assert plots.main(["datasheet_plots.py", "--doc", str(doc), str(folder)]) == 0
    for name in NAMES:
        path = doc / name
        assert path.stat().st_size < 100_000
        assert png_size(path) == (700, 450)


@pytest.mark.parametrize("damage", ["missing_bench", "garbled_row", "missing_window"])
def test_main_fails_on_bad_input(folder, tmp_path, capsys, damage):
    spec = folder / "spec"
    if damage == "missing_bench":
        for path in sorted((spec / "noise").rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        (spec / "noise").rmdir()
    elif damage == "garbled_row":
        path = spec / "ac" / "ff_hot_vin_0.005" / "ac.dat"
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        (spec / "system" / "tt_vin_0.005_sample_1" / "window.txt").unlink()
    doc = tmp_path / "doc"
    assert plots.main(["datasheet_plots.py", "--doc", str(doc), str(folder)]) == 1
    assert "datasheet_plots.py:" in capsys.readouterr().err


def test_main_fails_on_unknown_corner(folder, tmp_path):
    doc = tmp_path / "doc"
    assert plots.main(["datasheet_plots.py", "--corner", "nokit", "--doc", str(doc), str(folder)]) == 1


def test_main_reads_the_model_estimate(folder, tmp_path, capsys):
    run = folder / "spec" / plots.MODEL_BENCH / "tt"
    run.mkdir(parents=True)
    (run / plots.MODEL_FILE).write_text(json.dumps({plots.MODEL_SECTION: {plots.MODEL_FOLDED_FIELD: 240e-9}}))
    assert plots.main(["datasheet_plots.py", "--doc", str(tmp_path / "doc"), str(folder)]) == 0
    assert "model tt: folded_nv = 240" in capsys.readouterr().out
