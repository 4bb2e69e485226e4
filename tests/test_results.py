# ---------------------------------------------------------------------------
# test_results.py  Sources that the datasheet gives its rows
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results                                # noqa: E402


@pytest.mark.parametrize("row, source", [
    ("Model, 1 s of frames at 600 mV, 1 uW load, storage from 1.0 V: rail lowest", "model"),
    ("Model, rail load stepped from 1 uW to 3 uW and back: rail highest", "model"),
    ("Model, start from reset with COLD high: frames until both paths have left the start mode",
     "model"),
    ("7. Model efficiency against the transistors, points", "model against extracted"),
    ("Stretch: efficiency from a 300 mV source, on the model", "model"),
    ("Controller: worst hold slack at slow and fast corners, 5% derate", "RTL and its flow"),
    ("PMOS on-time code step, largest", "schematic"),
    ("Paths whose on-time code settled in one-frame runs before the eight-packet run",
     "extracted, one-shot schematic"),
    ("5. Output comparator threshold at the divided node, before trim, three sigma, "
     "schematic mismatch", "extracted"),
    ("Divider ratio error against 1/2", "extracted"),
    ("LX lowest over the whole eight-packet window", "extracted, one-shot schematic"),
])
def test_each_row_names_its_source(row, source):
    assert results.source_of(row) == source
