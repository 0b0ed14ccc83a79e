#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings outside sign-off, and write crossings/results.rst."""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/khasm_crossings.toml"
RESULTS = ROOT / "crossings" / "results.rst"
BENCHES = ["loop", "ac", "buffer", "headroom"]
WORKERS = 3
CORES_EACH = 2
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
    # every run needs a folder of its own, because signoff empties it first
    out = f"build/crossings/{corner}/{bench}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(CORES_EACH), "--out", out],
                            cwd=ROOT, capture_output=True, text=True)
    return judged(result.returncode, result.stdout, result.stderr)


def judged(returncode, stdout, stderr):
    """Rows of a finished run; signoff sim exits 1 where a row is missed, and that run still counts."""
    if returncode not in (0, 1):
        raise CrossingError(f"exited {returncode}: {stderr.strip()[-300:]}")
    rows = parse_rows(stdout)
    missed = any(verdict == "missed" for _, verdict, _ in rows)
    if missed != (returncode == 1):
        raise CrossingError(f"exited {returncode} with {'a' if missed else 'no'} missed row: {stderr.strip()[-300:]}")
    return rows


def attempt(job):
    corner, bench = job
    try:
        rows = run(bench, corner)
    except CrossingError as error:
        return corner, bench, None, f"{bench} at {corner}: {error}"
    print(f"{corner} {bench}: {sum(verdict == 'missed' for _, verdict, _ in rows)} missed", flush=True)
    return corner, bench, rows, None


def table(results):
    lines = [
        "Crossings",
        "=========",
        "",
        "Written by ``make crossings`` (scripts/crossings.py) from ``signoff sim`` runs at the",
        "crossing corners of crossings/khasm_crossings.toml, with the drawn core extracted.",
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
    jobs = [(corner, bench) for corner in crossing_corners() for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(attempt, jobs))

    results = []
    failures = []
    for corner, bench, rows, failure in outcomes:
        if failure is not None:
            failures.append(failure)
            results.append((corner, bench, "(run)", "missed", "the run failed"))
        else:
            results += [(corner, bench, *row) for row in rows]
    RESULTS.write_text(table(results))
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
