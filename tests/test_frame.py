# -----------------------------------------------------------------------------
# test_frame.py  frame timing read from benches/frame.inc
# -----------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import frame  # noqa: E402


def test_project_frame():
    timing = frame.read_frame()
    assert timing["clock_period"] == pytest.approx(1e-6)
    assert timing["frame_clocks"] == 32
    assert timing["count_correct1"] - timing["count_null2"] == 14
    assert timing["first_count"] == pytest.approx(22.5e-6)


@pytest.mark.parametrize("text, value", [("4.5u", 4.5e-6), ("32", 32.0), ("2MEG", 2e6), ("-1.5e-3", -1.5e-3),
                                         (".5n", 0.5e-9)])
def test_spice_numbers(text, value):
    assert frame.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["4.5us", "{2*clock}", "", "u"])
def test_unparsed_numbers_fail(text):
    with pytest.raises(frame.FrameError):
        frame.spice_number(text)


def copy_with(tmp_path, old, new):
    text = frame.FRAME_FILE.read_text()
    assert old in text
    path = tmp_path / "frame.inc"
    path.write_text(text.replace(old, new))
    return path


def test_changed_value_is_read(tmp_path):
    timing = frame.read_frame(copy_with(tmp_path, ".param stale_clocks=64", ".param stale_clocks=96"))
    assert timing["stale_clocks"] == 96


@pytest.mark.parametrize("old, new", [(".param stale_clocks=64", "* no stale age"),
                                      (".param frame_clocks=32", ".param frame_clocks"),
                                      (".param frame_clocks=32", ".func frame_clocks() {32}")])
def test_missing_or_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(frame.FrameError):
        frame.read_frame(copy_with(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(frame.FrameError):
        frame.read_frame(tmp_path / "frame.inc")


# -----------------------------------------------------------------------------
# RTL and logic bench against the frame
# -----------------------------------------------------------------------------

def test_rtl_follows_frame():
    timing = frame.read_frame()
    text = (ROOT / "rtl" / "az_sequencer.sv").read_text()
    steps = [int(value) for value in re.findall(r"count_next < 5'd(\d+)\) *closed_next", text)]
    assert steps == [int(timing[name]) for name in ("count_null2", "count_store2", "count_sense1",
                                                    "count_correct1", "count_store1", "count_repeat")]
    assert re.search(r"localparam int StaleClocks = (\d+);", text).group(1) == str(int(timing["stale_clocks"]))
    assert f"count == 5'd{int(timing['frame_clocks']) - 1})" in text


def test_logic_bench_follows_frame():
    timing = frame.read_frame()
    text = (ROOT / "verif" / "seq_bench.sv").read_text()
    clocks = [int(value) for value in re.search(r"step_clocks \[Steps\] = '\{([^}]*)\}", text).group(1).split(",")]
    counts = [0, timing["count_null2"], timing["count_store2"], timing["count_sense1"], timing["count_correct1"],
              timing["count_store1"], timing["count_repeat"], timing["frame_clocks"]]
    assert clocks == [int(later - earlier) for earlier, later in zip(counts, counts[1:])]
    assert re.search(r"localparam int StaleAge += (\d+);", text).group(1) == str(int(timing["stale_clocks"]))
    assert re.search(r"localparam int FrameClocks += (\d+);", text).group(1) == str(int(timing["frame_clocks"]))
