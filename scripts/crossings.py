#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings outside sign-off, and write crossings/results.rst."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/khasm_crossings.toml"
RESULTS = ROOT / "crossings" / "results.rst"
BENCHES = ["loop", "ac", "buffer", "headroom"]
ROW = re.compile(r"^row (\S+), (met|missed)( on the \w+)?: (.+)$")


class CrossingError(RuntimeError):
    pass


def crossing_corners():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [corner["name"] for corner in config["corner"]]


def parse_rows(text):
    """Rows judged by one 'signoff sim' run: (row, verdict, detail) in the order printed."""
    rows = []
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                raise CrossingError(f"unreadable row line: {line!r}")
            rows.append((match.group(1), match.group(2), match.group(4)))
    if not rows:
        raise CrossingError("the run judged no row")
    return rows


def run(bench, corner):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"{bench} at {corner} exited {result.returncode}: {result.stderr.strip()[-300:]}")
    return parse_rows(result.stdout)


def table(results):
    lines = [
        "Crossings",
        "=========",
        "",
        "Written by ``make crossings`` (scripts/crossings.py) from ``signoff sim`` runs of the",
        "schematic netlists at the crossing corners of crossings/khasm_crossings.toml.",
        "Every row that a bench judges is listed, misses included.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - bench",
        "     - row",
        "     - verdict",
        "     - worst value",
    ]
    for corner, bench, row, verdict, detail in results:
        lines += [f"   * - {corner}", f"     - {bench}", f"     - {row}", f"     - {verdict}", f"     - {detail}"]
    misses = sum(1 for *_, verdict, _ in results if verdict == "missed")
    lines += ["", f"{len(results)} rows judged, {misses} missed.", ""]
    return "\n".join(lines)


def main():
    results = []
    failures = []
    for corner in crossing_corners():
        for bench in BENCHES:
            try:
                rows = run(bench, corner)
            except CrossingError as error:
                failures.append(str(error))
                results.append((corner, bench, "(run)", "missed", "the run failed"))
                continue
            results += [(corner, bench, *row) for row in rows]
            print(f"{corner} {bench}: {sum(verdict == 'missed' for _, verdict, _ in rows)} missed", flush=True)
    RESULTS.write_text(table(results))
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
