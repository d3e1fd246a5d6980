# -----------------------------------------------------------------------------
# test_seq_flow.py  known answers for the sequencer flow figures
# -----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import seq_figures  # noqa: E402
from seq_figures import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq_flow"
SCRIPT = ROOT / "flow" / "seq_figures.py"


def run_script(slow, fast, report, log):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--slow", str(slow), "--fast", str(fast),
         "--route-report", str(report), "--route-log", str(log)],
        capture_output=True, text=True)


# -----------------------------------------------------------------------------
# OpenSTA logs
# -----------------------------------------------------------------------------

def test_known_slack():
    assert seq_figures.read_slack(CASES / "sta_known.log") == (297.3446, 0.8291)


def test_negative_hold_keeps_its_sign_with_min_first():
    setup, hold = seq_figures.read_slack(CASES / "sta_negative.log")
    assert setup == 12.5
    assert hold == -0.0421


def test_corners_keep_their_names_in_both_orders():
    known, negative = CASES / "sta_known.log", CASES / "sta_negative.log"
    report, log = CASES / "route_clean.rpt", CASES / "route_clean.log"
    values = seq_figures.figures(known, negative, report, log)
    assert values["setup_slack_slow_ns"] == 297.3446
    assert values["hold_slack_fast_ns"] == -0.0421
    values = seq_figures.figures(negative, known, report, log)
    assert values["hold_slack_slow_ns"] == -0.0421
    assert values["setup_slack_fast_ns"] == 297.3446


@pytest.mark.parametrize("name", ["sta_garbled.log", "sta_picoseconds.log", "sta_no_hold.log", "sta_missing.log"])
def test_unusable_sta_log_fails(name):
    with pytest.raises(FigureError):
        seq_figures.read_slack(CASES / name)


def test_repeated_slack_fails(tmp_path):
    text = (CASES / "sta_known.log").read_text() + "worst slack max 1.0000\n"
    (tmp_path / "sta.log").write_text(text)
    with pytest.raises(FigureError):
        seq_figures.read_slack(tmp_path / "sta.log")


# -----------------------------------------------------------------------------
# Detailed router
# -----------------------------------------------------------------------------

def test_clean_route():
    assert seq_figures.count_violations(CASES / "route_clean.rpt", CASES / "route_clean.log") == 0


def test_three_violations():
    assert seq_figures.count_violations(CASES / "route_three.rpt", CASES / "route_three.log") == 3


def test_report_disagreeing_with_router_fails():
    with pytest.raises(FigureError):
        seq_figures.count_violations(CASES / "route_clean.rpt", CASES / "route_three.log")
    with pytest.raises(FigureError):
        seq_figures.count_violations(CASES / "route_three.rpt", CASES / "route_clean.log")


@pytest.mark.parametrize("report, log", [
    ("route_garbled.rpt", "route_three.log"),
    ("route_missing.rpt", "route_clean.log"),
    ("route_clean.rpt", "route_missing.log"),
    ("route_clean.rpt", "sta_known.log"),
])
def test_unusable_route_files_fail(report, log):
    with pytest.raises(FigureError):
        seq_figures.count_violations(CASES / report, CASES / log)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_prints_five_figures():
    result = run_script(CASES / "sta_known.log", CASES / "sta_negative.log",
                        CASES / "route_three.rpt", CASES / "route_three.log")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "setup_slack_slow_ns = 297.3446",
        "hold_slack_slow_ns = 0.8291",
        "setup_slack_fast_ns = 12.5000",
        "hold_slack_fast_ns = -0.0421",
        "route_violations = 3",
    ]


def test_command_fails_without_figures():
    result = run_script(CASES / "sta_known.log", CASES / "sta_garbled.log",
                        CASES / "route_clean.rpt", CASES / "route_clean.log")
    assert result.returncode != 0
    assert "=" not in result.stdout
