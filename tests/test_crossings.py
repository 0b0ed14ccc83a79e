import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

RUN = """loop fs_cold load_pct=5: pm_deg=80.1, ugf_mhz=14
row pm_sense_loop, met on the schematic: 58.1685 deg (at least 50) at fs_cold load_pct=100; 2 values from 58.169 to 79.848
row bandwidth, missed on the schematic: 3.28992 MHz (at least 4) at fs_cold load_pct=5.0; 6 values from 3.2899 to 16.096, 1 outside
Not a sign-off.
"""


def test_rows_are_read_in_order():
    rows = crossings.parse_rows(RUN)
    assert [(row, verdict) for row, verdict, _ in rows] == [("pm_sense_loop", "met"), ("bandwidth", "missed")]
    assert rows[1][2].startswith("3.28992 MHz (at least 4)")


def test_a_run_without_rows_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows("loop fs_cold load_pct=5: pm_deg=80.1\nNot a sign-off.\n")


def test_a_garbled_row_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows("row pm_sense_loop met 58 deg\n")


def test_table_counts_misses():
    text = crossings.table([("fs_cold", "ac", "bandwidth", "missed", "3.3 MHz"),
                            ("fs_cold", "loop", "pm_sense_loop", "met", "58 deg")])
    assert "2 rows judged, 1 missed." in text


def test_a_run_with_a_missed_row_exits_1_and_counts():
    rows = crossings.judged(1, RUN, "")
    assert [verdict for _, verdict, _ in rows] == ["met", "missed"]


def test_an_exit_that_disagrees_with_the_rows_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.judged(0, RUN, "")
    with pytest.raises(crossings.CrossingError):
        crossings.judged(1, RUN.replace("missed on", "met on"), "")
    with pytest.raises(crossings.CrossingError):
        crossings.judged(2, RUN, "SIGNOFF ERROR")
