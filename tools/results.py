#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# results.py  results tables from the reports of sign-off runs
# -----------------------------------------------------------------------------
"""Writes the datasheet's and the README's results tables from report.json.

Usage: results.py [--runs FOLDER] [--commit REV] [--root FOLDER] [--doc FOLDER]
                  [--readme FILE] [--case] [NAME ...]

Each NAME (default: stayzero, az_core and acquire) is a configuration signoff/NAME.toml
under the root whose whole run left FOLDER/NAME/report.json (FOLDER defaults
to build/signoff). The rows come from the configuration, their figures from
the report, and the figures that no row bounds from the run's own folders.
The commit is the one whose tracked files have the hashes that the report
lists as its inputs. With --case the report is a test report, which no run
made, and the tables say so. A missing report, row, figure or printed figure
fails.
"""

import argparse
import hashlib
import json
import math
import pathlib
import posixpath
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAMES = ("stayzero", "az_core", "acquire")


class ResultsError(Exception):
    pass


# -----------------------------------------------------------------------------
# Figures that no row bounds
# -----------------------------------------------------------------------------

# bench, figure, parameter, unit, significant digits
PRINTED = {
    "stayzero": [
        ("ac", "gain_10hz", "Closed-loop gain at 10 Hz", "", 6),
        ("system", "idd_ua", "Supply current, mean over one frame", "uA", 4),
        ("system", "glitch_mv", "Output glitch in the correct step of the fourth frame", "mV", 4),
        ("system", "ready_us", "``ready`` rises at, with ``rst_n`` released at 20 us", "us", 4),
        ("startup", "ib1_ua", "Bias current of the OP1 sink", "uA", 3),
        ("startup", "ib2_ua", "Bias current of the OP2 sink", "uA", 3),
        ("startup", "vref_v", "vref", "V", 3),
    ],
    "az_core": [],
    "acquire": [
        ("system", "offset_before_uv", "Offset before the first correct step, OP1's start", "uV", 4),
    ],
}

# README markers, around the table of each configuration
BEGIN = "<!-- results {name} begin -->"
END = "<!-- results {name} end -->"


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_config(root, name):
    """Rows and corner names of signoff/NAME.toml with the files that it includes."""
    path = root / "signoff" / f"{name}.toml"
    rows, corners, seen = [], [], set()

    def load(file):
        if file in seen:
            raise ResultsError(f"{file}: included twice")
        seen.add(file)
        if not file.is_file():
            raise ResultsError(f"{file}: missing")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{file}: {error}") from None
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            load(root / other)
        rows.extend(data.get("spec", []))
        corners.extend(corner["name"] for corner in data.get("corner", []))

    load(path)
    if not rows:
        raise ResultsError(f"{path}: no [[spec]] row")
    return rows, corners


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "spec" not in report.get("checks", {}):
        raise ResultsError(f"{path}: the run has no spec check")
    return report


def read_pending(root):
    path = root / "signoff" / "pending"
    if not path.is_file():
        return []
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


# -----------------------------------------------------------------------------
# Commit of the run
# -----------------------------------------------------------------------------

def git(root, *words):
    result = subprocess.run(["git", "-C", str(root), *words], capture_output=True)
    if result.returncode != 0:
        raise ResultsError(f"git {' '.join(words)}: {result.stderr.decode().strip()}")
    return result.stdout


def run_commit(report, root, rev="HEAD"):
    """The commit whose tracked inputs of the run have the report's hashes."""
    commit = git(root, "rev-parse", "--verify", f"{rev}^{{commit}}").decode().strip()
    # signoff names a bench's includes as written, such as benches/../ip/op1.spice
    inputs = {posixpath.normpath(path): digest for path, digest in (report.get("inputs") or {}).items()}
    tracked = set(git(root, "ls-tree", "-r", "--name-only", commit).decode().splitlines())
    compared = [path for path in sorted(inputs) if path in tracked]
    if not compared:
        raise ResultsError(f"no input of the run is tracked at {commit[:12]}")
    for path in compared:
        digest = hashlib.sha256(git(root, "show", f"{commit}:{path}")).hexdigest()
        if digest != inputs[path]:
            raise ResultsError(f"{path} at {commit[:12]} is not the file that the run read")
    return commit


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

TEXT = re.compile(
    r"^(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limits>[^)]*)\) at (?P<where>.*?)"
    r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>[^,]+)(?:, (?P<outside>\d+) outside)?)?$")


def number(value, digits=4):
    """A figure as the tables print it: so many significant digits, no exponent."""
    value = float(value)
    if not math.isfinite(value):
        raise ResultsError(f"figure {value} is not finite")
    if abs(value) >= 10 ** digits or value == int(value):
        return f"{value:.0f}"
    return f"{float(f'{value:.{digits}g}'):.{digits}g}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"{number(low)}{unit}"
        if low == -high:
            return f"+-{number(high)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    return "none"


def row_text(report, name, stretch):
    """The result text of one row: its item's, or a stretch row's note."""
    spec = report["checks"]["spec"]
    if stretch:
        for note in spec.get("notes", []):
            found = re.match(rf"stretch row {re.escape(name)}, ([^:]*): (.*)$", note)
            if found:
                return found.group(1), found.group(2)
        raise ResultsError(f"stretch row {name}: not in the report")
    items = {item["name"]: item for item in spec.get("items", [])}
    item = items.get(f"{name}/schematic") or items.get(name)
    if item is None:
        raise ResultsError(f"row {name}: not in the report")
    return item["status"], item.get("text", "")


def cornerless(report):
    """Benches that the run names as commands that simulate no corner."""
    for note in report["checks"]["spec"].get("notes", []):
        found = re.match(r"commands that simulate no corner: (.*)$", note)
        if found:
            return set(re.findall(r"(?:^|\), )(\w+) \(", found.group(1)))
    return set()


def result(report, row, pending, config):
    """Worst value, where, spread and status of one row."""
    name = row["name"]
    figures = report.get("figures", {})
    key = next((key for key in (f"spec.{name}", f"spec.{name}.schematic") if key in figures), None)
    if key is None:
        raise ResultsError(f"row {name}: no figure spec.{name} in the report")
    status, text = row_text(report, name, row.get("stretch", False))
    found = TEXT.match(text)
    if not found:
        raise ResultsError(f"row {name}: unparsed result '{text}'")
    value = float(figures[key])
    if abs(value - float(found["value"])) > 1e-6 * max(1.0, abs(value)):
        raise ResultsError(f"row {name}: figure {value} differs from its result '{text}'")
    unit = f" {row['unit']}" if row.get("unit") else ""
    spread = ""
    if found["count"]:
        spread = f"{number(found['least'])} to {number(found['greatest'])}{unit}, {found['count']} values"
    if limit(row) == "none":
        words = "printed only"
    elif row.get("stretch"):
        words = "stretch, " + ("met" if status.startswith("met") else "not met")
    elif status == "pass":
        words = "met"
    else:
        listed = any(key in (f"{config}:spec:{name}", f"{config}:spec:*", f"{config}:*") for key in pending)
        words = "not met, pending" if listed else "not met"
    return {
        "name": name,
        "about": row.get("about", name),
        "limit": limit(row),
        "worst": f"{number(value)}{unit}",
        "where": "no corner" if row["figure"].split(".")[0] in cornerless(report) else found["where"],
        "spread": spread,
        "status": words,
        "bench": row["figure"].split(".")[0],
    }


# -----------------------------------------------------------------------------
# Printed figures
# -----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


def printed(run, bench, figure, corners):
    """{corner: [values]} of one printed figure over the run folders of a bench."""
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise ResultsError(f"{folder}: missing")
    values = {}
    for point in sorted(folder.iterdir()):
        corner = next((name for name in sorted(corners, key=len, reverse=True)
                       if point.name == name or point.name.startswith(name + "_")), None)
        if corner is None or not point.is_dir():
            continue
        for log in ("run.log", "post.log"):
            path = point / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                found = FIGURE.match(line)
                if found and found.group(1) == figure:
                    try:
                        values.setdefault(corner, []).append(float(found.group(2)))
                    except ValueError:
                        raise ResultsError(f"{path}: unparsed figure '{line.strip()}'") from None
    if not values:
        raise ResultsError(f"{folder}: no run printed {figure}")
    return values


def spread_by_corner(values, unit, corners, digits=4):
    parts = []
    for corner in corners:
        if corner in values:
            low, high = number(min(values[corner]), digits), number(max(values[corner]), digits)
            shown = low if low == high else f"{low} to {high}"
            parts.append(f"{shown}{' ' + unit if unit else ''} at {corner}")
    return ", ".join(parts)


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def lead(name, report, commit, source):
    if commit is None:
        return f"from the test report ``{source}``, which no sign-off run of the design wrote"
    verdict = report.get("verdict", "unknown")
    left = report.get("not_run") or []
    words = f"verdict {verdict}" + (f", with {', '.join(left)} not run" if left else "")
    return (f"from the report of ``signoff run signoff/{name}.toml`` on the files of commit "
            f"``{commit[:12]}`` ({words})")


def rst_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def rst(name, config, report, commit, source, results, figures):
    lines = [
        f".. Generated by tools/results.py from {source}.",
        "   Edit the script or rerun it (make results), not this file.",
        "",
        *textwrap.wrap(f"The rows of ``{config}`` are given in the table below, "
                       + lead(name, report, commit, source)
                       + ". The worst value is taken over corners, inputs and samples.", 79,
                       break_on_hyphens=False),
        "",
    ]
    rows = [(f"{item['about']} (``{item['name']}``)", item["limit"], item["worst"], item["where"],
             item["spread"], item["status"], item["bench"]) for item in results]
    lines += rst_table(("Parameter", "Limit", "Worst", "Where", "Spread", "Status", "Bench"),
                       rows, (34, 10, 10, 14, 14, 8, 10))
    if figures:
        lines += ["", "The same run printed the figures below, which no row bounds.", ""]
        lines += rst_table(("Parameter", "Figure", "Values", "Bench"), figures, (34, 12, 44, 10))
    return "\n".join(lines) + "\n"


def markdown(name, report, commit, source, results, figures):
    lines = [
        f"Written by `tools/results.py` {lead(name, report, commit, source).replace('``', '`')}.",
        "",
        "| Row | Limit | Worst | Where | Status | Bench |",
        "|---|---|---|---|---|---|",
    ]
    for item in results:
        cells = [f"{item['about']} (`{item['name']}`)", item["limit"], item["worst"], item["where"],
                 item["status"], item["bench"]]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    if figures:
        lines += ["", "The same run printed the figures below, which no row bounds.", "",
                  "| Figure | Values | Bench |", "|---|---|---|"]
        for about, figure, values, bench in figures:
            lines.append(f"| {about} ({figure}) | {values} | {bench} |".replace("``", "`"))
    return lines


def replace_between(text, name, lines):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"README.md: no single pair of markers {begin} and {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def tables(root, runs, name, rev, case=False):
    rows, corners = read_config(root, name)
    path = pathlib.Path(runs) / name / "report.json"
    report = read_report(path)
    commit = None if case else run_commit(report, root, rev)
    source = shown(path, root)
    pending = read_pending(root)
    results = [result(report, row, pending, name) for row in rows]
    figures = []
    for bench, figure, about, unit, digits in PRINTED.get(name, []):
        values = printed(path.parent, bench, figure, corners)
        figures.append((about, f"``{figure}``", spread_by_corner(values, unit, corners, digits), bench))
    config = shown(root / "signoff" / f"{name}.toml", root)
    return (rst(name, config, report, commit, source, results, figures),
            markdown(name, report, commit, source, results, figures))


def shown(path, root):
    path = pathlib.Path(path).resolve()
    for base in (ROOT, pathlib.Path(root).resolve()):
        if path.is_relative_to(base):
            return str(path.relative_to(base))
    return str(path)


def main(argv):
    parser = argparse.ArgumentParser(description="results tables from sign-off reports")
    parser.add_argument("names", nargs="*", default=list(NAMES))
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--commit", default="HEAD")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--case", action="store_true", help="the reports are test reports")
    args = parser.parse_args(argv[1:])
    root = pathlib.Path(args.root)
    readme_path = pathlib.Path(args.readme)
    try:
        written = {name: tables(root, args.runs, name, args.commit, args.case) for name in args.names}
        if not readme_path.is_file():
            raise ResultsError(f"{readme_path}: missing")
        readme = readme_path.read_text()
        for name, (_, lines) in written.items():
            readme = replace_between(readme, name, lines)
    except ResultsError as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    for name, (text, _) in written.items():
        (pathlib.Path(args.doc) / f"results_{name}.rst").write_text(text)
    readme_path.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
