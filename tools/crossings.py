#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# crossings.py  block benches at the corner crossings
# -----------------------------------------------------------------------------
"""Runs each block's shortest bench once at every crossing corner of
crossings/crossings.toml and writes the rows that signoff judged into an
reStructuredText table.

Usage: crossings.py OUTPUT.rst [JOBS]
"""

import concurrent.futures
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
RUNS = ROOT / "build" / "crossings"

CORNERS = {
    "ss_cold_rclow":  "ss, -40 C, 1.7 V, poly and MIM low",
    "ff_hot_lowv":    "ff, 125 C, 1.7 V, poly and MIM low",
    "ss_hot_lowv":    "ss, 125 C, 1.7 V, poly and MIM high",
    "ff_cold_rchigh": "ff, -40 C, 1.9 V, poly and MIM high",
    "sf":             "sf, 27 C, 1.8 V",
    "fs":             "fs, 27 C, 1.8 V",
}

# shortest bench of each block
BENCHES = {
    "startup":     "bias",
    "loop_vref":   "bias (vref buffer)",
    "ac":          "az_core and fbnet",
    "gain":        "az_core and fbnet",
    "loop_signal": "az_core and fbnet",
    "noise":       "az_core and fbnet",
    "loop_null2":  "op2 and hold",
    "loop_null1":  "op2, insw and az_core",
    "hold":        "every block, correct and hold",
}

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossingError(Exception):
    pass


def read_table(path):
    """Rows of the markdown table that signoff leaves in spec/table.md."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_row(lines[0]) != COLUMNS:
        raise CrossingError(f"{path}: unknown header")
    rows = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(COLUMNS):
            raise CrossingError(f"{path}: unparsed line '{line}'")
        rows.append(dict(zip(COLUMNS, cells)))
    if not rows:
        raise CrossingError(f"{path}: no rows")
    return rows


def split_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise CrossingError(f"unparsed line '{line}'")
    return [cell.strip() for cell in line[1:-1].split("|")]


def run(bench, corner):
    folder = RUNS / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "-j", "1",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RUNS / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)
    return read_table(folder / "spec" / "table.md")


def write_rst(path, results):
    lines = [
        "=====================================",
        "stayzero block benches at crossings",
        "=====================================",
        "",
        "Written by tools/crossings.py (make crossings) from one run of each block's",
        "shortest bench at each crossing corner of crossings/crossings.toml, on the",
        "schematic. Do not edit by hand. The status is signoff's own verdict of",
        "each row, and the worst value is over the row's inputs and samples.",
        "",
    ]
    for number, (corner, about) in enumerate(CORNERS.items(), start=1):
        title = f"{number} {corner} ({about})"
        lines += [title, "=" * len(title), "", f"The rows at {corner} are given below.", ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Row",
                  "     - Limit", "     - Worst", "     - Where", "     - Status"]
        for bench in BENCHES:
            for row in results[(bench, corner)]:
                worst = f"{row['Worst']} {row['Unit']}".strip()
                lines += [f"   * - {bench}", f"     - {row['Row']}", f"     - {row['Limit'] or 'none'}",
                          f"     - {worst}", f"     - {row['Where']}", f"     - {row['Status']}"]
        lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: crossings.py OUTPUT.rst [JOBS]", file=sys.stderr)
        return 2
    jobs = int(argv[2]) if len(argv) == 3 else 4
    RUNS.mkdir(parents=True, exist_ok=True)
    pairs = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    results = {}
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run, *pair): pair for pair in pairs}
        for future in concurrent.futures.as_completed(futures):
            pair = futures[future]
            try:
                results[pair] = future.result()
            except CrossingError as error:
                failed.append(f"{pair[0]} at {pair[1]}: {error}")
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    write_rst(argv[1], results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
