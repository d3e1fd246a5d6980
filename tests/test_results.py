# -----------------------------------------------------------------------------
# test_results.py  results tables from a small report
# -----------------------------------------------------------------------------
import hashlib
import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import results  # noqa: E402
from results import ResultsError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "results"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def rows_of(root):
    text, lines = results.tables(root, root / "runs", "stayzero", "HEAD", case=True)
    start = lines.index("| Row | Limit | Worst | Where | Status | Bench |") + 2
    end = lines.index("", start) if "" in lines[start:] else len(lines)
    table = lines[start:end]
    return text, {line.split("(`")[1].split("`)")[0]: [cell.strip() for cell in line.split("|")[2:-1]]
                  for line in table}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_rows_of_a_small_report(case):
    text, rows = rows_of(case)
    assert rows["offset_after_az"] == ["+-50 uV", "13.9 uV", "ss_cold vin=0.07", "met", "hold"]
    assert rows["pm_signal"] == ["at least 50 deg", "59.91 deg", "ff_hot vin=0.07", "met", "loop_signal"]
    assert rows["offset_stretch"][3] == "stretch, met"
    assert rows["hold_load_step"] == ["+-50 uV", "-18862 uV", "tt vin=0.005 vstep=0.065", "not met, pending", "hold"]
    assert rows["null1_sense"][:2] == ["at least 1", "1"]
    assert list(rows) == ["offset_after_az", "pm_signal", "offset_stretch", "hold_load_step", "null1_sense",
                          "offset_before", "seq_bench"]
    assert "-9.44 to 13.9 uV, 6 values" in text


def test_stretch_row_without_a_limit_is_printed_only(case):
    _, rows = rows_of(case)
    assert rows["offset_before"][:4] == ["none", "160.2 uV", "tt vin=0.005 sample 1", "printed only"]


def test_command_that_simulates_no_corner_names_none(case):
    _, rows = rows_of(case)
    assert rows["seq_bench"] == ["at most 0", "0", "no corner", "met", "seq_bench"]
    assert rows["null1_sense"][2] == "tt"


def test_printed_figures_by_corner(case):
    text, _ = rows_of(case)
    assert "68.4 to 75.5 uA at tt, 113.8 uA at ff_hot" in text
    figures = results.tables(case, case / "runs", "stayzero", "HEAD", case=True)[1]
    assert "| Closed-loop gain at 10 Hz (`gain_10hz`) | 19.9996 at tt, 19.993 at ss_cold | ac |" in figures
    assert "6.1 to 77.4 mV at tt, 4.5 mV at ff_hot" in text
    assert "19.9996 at tt, 19.993 at ss_cold" in text
    assert "2 uA at tt, 1.34 uA at ss_cold" in text


@pytest.mark.parametrize("order", [(75.5, 68.4), (68.4, 75.5)])
def test_spread_in_either_order(order):
    values = {"tt": list(order), "ss_cold": [44.0]}
    assert results.spread_by_corner(values, "uA", ["tt", "ss_cold", "ff_hot"]) == "68.4 to 75.5 uA at tt, 44 uA at ss_cold"


def test_unmet_row_without_pending_entry(case):
    (case / "signoff" / "pending").write_text("")
    _, rows = rows_of(case)
    assert rows["hold_load_step"][3] == "not met"


def test_limits_and_numbers():
    assert results.limit({"min": -50, "max": 50, "unit": "uV"}) == "+-50 uV"
    assert results.limit({"min": 1, "max": 1}) == "1"
    assert results.limit({"max": 150, "unit": "uA"}) == "at most 150 uA"
    assert results.limit({"min": -3, "max": 5, "unit": "uV"}) == "-3 to 5 uV"
    assert results.number(0.955) == "0.955"
    assert results.number(0.9549) == "0.9549"
    assert results.number(-18862.4) == "-18862"
    assert results.number(19.9996, 6) == "19.9996"


def test_command_writes_tables_between_markers(case, tmp_path):
    readme = case / "README.md"
    subprocess.run([sys.executable, str(ROOT / "tools" / "results.py"), "--root", str(case),
                    "--runs", str(case / "runs"), "--doc", str(tmp_path), "--readme", str(readme), "--case",
                    "stayzero", "az_core"], check=True)
    text = readme.read_text()
    assert "old rows" not in text
    assert text.index("Between the tables.") > text.index("| Offset after a load step")
    assert text.index("<!-- results az_core begin -->") < text.index("`core_offset`")
    assert "which no sign-off run of the design wrote" in " ".join((tmp_path / "results_az_core.rst").read_text().split())
    assert "``hold_load_step``" in (tmp_path / "results_stayzero.rst").read_text()


def test_default_configurations_without_a_report_fail(case, tmp_path):
    readme = case / "README.md"
    before = readme.read_text()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "results.py"), "--root", str(case),
                             "--runs", str(case / "runs"), "--doc", str(tmp_path), "--readme", str(readme),
                             "--case"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "acquire" in result.stderr
    assert readme.read_text() == before
    assert not list(tmp_path.glob("results_*.rst"))


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def edit_report(root, change):
    path = root / "runs" / "stayzero" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_missing_report_fails(case):
    (case / "runs" / "stayzero" / "report.json").unlink()
    with pytest.raises(ResultsError):
        rows_of(case)


def test_missing_figure_fails(case):
    edit_report(case, lambda report: report["figures"].pop("spec.pm_signal"))
    with pytest.raises(ResultsError):
        rows_of(case)


def test_missing_row_item_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"]["items"].pop(0))
    with pytest.raises(ResultsError):
        rows_of(case)


def test_missing_stretch_note_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"].update(notes=[]))
    with pytest.raises(ResultsError):
        rows_of(case)


def test_figure_that_disagrees_with_its_result_fails(case):
    edit_report(case, lambda report: report["figures"].update({"spec.pm_signal": 29.95}))
    with pytest.raises(ResultsError):
        rows_of(case)


def test_garbled_result_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"]["items"][1].update(text="59.91 deg"))
    with pytest.raises(ResultsError):
        rows_of(case)


def test_report_without_spec_check_fails(case):
    edit_report(case, lambda report: report["checks"].pop("spec"))
    with pytest.raises(ResultsError):
        rows_of(case)


def test_missing_printed_figure_fails(case):
    shutil.rmtree(case / "runs" / "stayzero" / "spec" / "startup")
    with pytest.raises(ResultsError):
        rows_of(case)


def test_garbled_printed_figure_fails(case):
    (case / "runs" / "stayzero" / "spec" / "ac" / "tt_vin_0.005" / "post.log").write_text("gain_10hz = 2O.0\n")
    with pytest.raises(ResultsError):
        rows_of(case)


def test_readme_without_markers_fails(case, tmp_path):
    (case / "README.md").write_text("# no markers\n")
    code = results.main(["results.py", "--root", str(case), "--runs", str(case / "runs"), "--doc", str(tmp_path),
                         "--readme", str(case / "README.md"), "--case"])
    assert code != 0
    assert not (tmp_path / "results_stayzero.rst").exists()


# -----------------------------------------------------------------------------
# Commit of the run
# -----------------------------------------------------------------------------

def git(folder, *words):
    return subprocess.run(["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@example.com",
                           *words], check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def repo(tmp_path):
    folder = tmp_path / "repo"
    (folder / "ip").mkdir(parents=True)
    (folder / "ip" / "op1.spice").write_text("* op1\n")
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "first")
    return folder


def report_of(*files):
    return {"inputs": {str(path.relative_to(path.parents[1])): hashlib.sha256(path.read_bytes()).hexdigest()
                       for path in files} | {"build/layout/az_core.gds": "0" * 64}}


def test_commit_whose_files_the_run_read(repo):
    report = report_of(repo / "ip" / "op1.spice")
    assert results.run_commit(report, repo) == git(repo, "rev-parse", "HEAD")


def test_run_of_a_changed_file_names_no_commit(repo):
    (repo / "ip" / "op1.spice").write_text("* op1, changed\n")
    report = report_of(repo / "ip" / "op1.spice")
    with pytest.raises(ResultsError):
        results.run_commit(report, repo)


def test_input_named_through_a_bench_folder_is_compared(repo):
    digest = hashlib.sha256(b"* op1\n").hexdigest()
    report = {"inputs": {"benches/../ip/op1.spice": digest}}
    assert results.run_commit(report, repo) == git(repo, "rev-parse", "HEAD")
    report["inputs"]["benches/../ip/op1.spice"] = hashlib.sha256(b"* op1, changed\n").hexdigest()
    with pytest.raises(ResultsError):
        results.run_commit(report, repo)


def test_run_with_no_tracked_input_names_no_commit(repo):
    with pytest.raises(ResultsError):
        results.run_commit({"inputs": {}}, repo)
