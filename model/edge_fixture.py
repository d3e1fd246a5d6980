#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# edge_fixture.py  edge-case test fixture from model bench records
# -----------------------------------------------------------------------------
"""Writes tests/cases/model/edge_cases.json from the model bench's record of
each corner of one run.

Usage: edge_fixture.py RUNS OUTPUT, where RUNS holds spec/model/CORNER/model.json
for tt, ss_cold and ff_hot.
"""

import json
import pathlib
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]


def rounded(value, digits=6):
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    return value


def corner_record(path):
    record = json.loads(path.read_text())
    edge = record["cases"]["edge"]
    kick = record["kicks"]["70mv"]
    physical = [[case["residual_v"], case["transistors_v"]]
                for case in record["cases"].values() if case.get("physical")]
    # Kick times keep ten digits, because the solver's steps near the edge
    # are a few picoseconds apart.
    return {
        "terms_v": rounded(edge["terms_v"]),
        "droop_v": rounded(edge["droop_v"]),
        "kick_time_s": rounded(kick["time_s"], 10),
        "kick_error_v": rounded(kick["error_v"]),
        "residual_v": rounded(edge["residual_v"]),
        "transistors_v": rounded(edge["transistors_v"]),
        "physical": rounded(physical),
    }


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = pathlib.Path(argv[1])
    fixture = {corner: corner_record(runs / "spec" / "model" / corner / "model.json") for corner in CORNERS}
    pathlib.Path(argv[2]).write_text(json.dumps(fixture) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
