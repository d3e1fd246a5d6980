# -----------------------------------------------------------------------------
# frame.py  frame timing shared with the benches
# -----------------------------------------------------------------------------
"""Reads benches/frame.inc, the one definition of the sequencer's frame timing."""

import pathlib
import re

FRAME_FILE = pathlib.Path(__file__).resolve().parents[1] / "benches" / "frame.inc"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NAMES = ("clock_period", "frame_clocks", "count_null2", "count_store2", "count_sense1",
         "count_correct1", "count_store1", "count_repeat", "stale_clocks", "reset_release",
         "first_count")


class FrameError(Exception):
    pass


def spice_number(text):
    """A plain SPICE number with an optional scale suffix, as 4.5u or 32."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise FrameError(f"unparsed number '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_frame(path=FRAME_FILE):
    """Every .param of the file, each a number, and every name of NAMES present."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FrameError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() != ".param":
            raise FrameError(f"{path}: unparsed line '{line}'")
        for word in words[1:]:
            name, sign, value = word.partition("=")
            if not sign or not name:
                raise FrameError(f"{path}: unparsed line '{line}'")
            values[name.lower()] = spice_number(value)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FrameError(f"{path}: no {', '.join(missing)}")
    return values
