"""Electrical table of the datasheet, from the values table of one signoff run.

Usage: python3 -m khasm.datasheet VALUES_CSV RST_OUT README
"""

import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = [ROOT / "signoff" / "khasm.limits.toml", ROOT / "signoff" / "khasm.toml"]
TYPICAL = "tt"
SAMPLE = re.compile(r"\s*sample \d+")

# row, what the datasheet calls it, which netlist the figure comes from
EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
LINES = [
    ("bandwidth", "-3 dB bandwidth", EXTRACTED),
    ("settling", "settling to 1%, 10% to 90% FS step", EXTRACTED),
    ("offset_trimmed", "input offset after trim", EXTRACTED),
    ("gain_error_trimmed", "gain error after trim", EXTRACTED),
    ("offset_pretrim", "input offset before trim", EXTRACTED),
    ("gain_error_pretrim", "gain error before trim", EXTRACTED),
    ("pm_sense_loop", "sense-loop phase margin", EXTRACTED),
    ("pm_buffer", "buffer phase margin", SCHEMATIC),
    ("supply_current", "supply current at full scale", EXTRACTED),
    ("noise", "input noise, 1 kHz to 5 MHz", EXTRACTED),
    ("ripple_rejection", "rail ripple rejection at 1 MHz", EXTRACTED),
    ("function_corners", "output error from power-up, codes written", EXTRACTED),
    ("startup", "bias start-up, current over final", SCHEMATIC),
    ("model_agreement", "model against transistors, trimmed transfer", "model and extracted core"),
    ("logic_setup_slack", "register setup slack, slow and fast", "routed gates"),
    ("logic_hold_slack", "register hold slack, slow and fast", "routed gates"),
]

# rows of the design's own and the register's checks
DESIGN_LINES = [
    ("bandwidth_low_residual", "bandwidth, 5% FS, residual offset -0.5 mV", EXTRACTED),
    ("bandwidth_low_residual_1mv", "bandwidth, 5% FS, residual offset -1.0 mV", EXTRACTED),
    ("loop_gain_low", "sense-loop gain at 5% FS", EXTRACTED),
    ("pm_sense_loop_dac", "sense-loop phase margin, 100% FS, OFS 15, 0, 31", EXTRACTED),
    ("pm_sense_loop_dac_low", "sense-loop phase margin, 5% FS, OFS 0, 31", EXTRACTED),
    ("pm_bias_loop", "bias-loop phase margin", SCHEMATIC),
    ("gate_headroom_low", "pass gate above the OTA's 70 dB span, full scale", EXTRACTED),
    ("gate_headroom_high", "OTA's 70 dB span above the pass gate, 5% FS", EXTRACTED),
    ("ota_gain", "OTA gain at the corner's gate voltage", EXTRACTED),
    ("d_headroom_pass", "drop across the pass device, full scale", EXTRACTED),
    ("d_headroom_cascode", "drop across the output cascode, full scale", EXTRACTED),
    ("d_headroom_sink", "D for the I0 sink, 5% FS, -1.0 mV", EXTRACTED),
    ("buffer_crossover", "buffer crossover", SCHEMATIC),
    ("pm_buffer_near_zero", "buffer phase margin at 6 mV", SCHEMATIC),
    ("buffer_crossover_near_zero", "buffer crossover at 6 mV", SCHEMATIC),
    ("buffer_bandwidth_near_zero", "buffer closed-loop bandwidth", SCHEMATIC),
    ("step_overshoot", "overshoot on the 10% to 90% FS step", EXTRACTED),
    ("gain_code_inside", "gain code found by trim", EXTRACTED),
    ("trim_swapped_rejected", "trim with reversed current rejected", EXTRACTED),
    ("dac_step", "largest DAC step error", "model of the extracted core"),
    ("logic_bench", "register testbench failures", "RTL, Icarus"),
    ("logic_route", "register routing violations", "routed gates"),
    ("power_up_peak", "OUT's peak during the supply ramp", EXTRACTED),
    ("power_up_valid", "OUT valid after VDD reaches 1.71 V", EXTRACTED),
    ("restart", "bias current after 20 us at 0 V, over final", SCHEMATIC),
    ("power_return_valid", "OUT valid after 20 us at 0 V", EXTRACTED),
    ("overload_clip", "OUT's peak during an overload", EXTRACTED),
    ("overload_recovery", "recovery to 1% FS after an overload", EXTRACTED),
    ("rail_current_unpowered", "rail current with VDD at 0 V", EXTRACTED),
    ("vdd_unpowered", "VDD lifted by the rail with VDD open, lower bound 10 us after the rail", EXTRACTED),
]

# rows of the 400 mA range
RANGE_LINES = [
    ("bandwidth_400", "-3 dB bandwidth", EXTRACTED),
    ("settling_400", "settling to 1%, 40 to 360 mA step", EXTRACTED),
    ("offset_trimmed_400", "input offset after trim", EXTRACTED),
    ("gain_error_trimmed_400", "gain error after trim", EXTRACTED),
    ("offset_pretrim_400", "input offset before trim", EXTRACTED),
    ("gain_error_pretrim_400", "gain error before trim", EXTRACTED),
    ("gain_code_inside_400", "gain code found by trim", EXTRACTED),
    ("trim_swapped_rejected_400", "trim with reversed current rejected", EXTRACTED),
    ("pm_sense_loop_400", "sense-loop phase margin", EXTRACTED),
    ("pm_sense_loop_dac_400", "sense-loop phase margin, 100% FS, OFS 15, 0, 31", EXTRACTED),
    ("pm_sense_loop_dac_low_400", "sense-loop phase margin, 5% FS, OFS 0, 31", EXTRACTED),
    ("pm_buffer_400", "buffer phase margin", SCHEMATIC),
    ("loop_gain_low_400", "sense-loop gain at 5% FS", EXTRACTED),
    ("bandwidth_low_residual_400", "bandwidth, 5% FS, residual offset -0.5 mV", EXTRACTED),
    ("supply_current_400", "supply current at full scale", EXTRACTED),
    ("noise_400", "input noise, 1 kHz to 5 MHz", EXTRACTED),
    ("ripple_rejection_400", "rail ripple rejection at 1 MHz", EXTRACTED),
    ("function_corners_400", "output error from power-up, codes written", EXTRACTED),
    ("d_headroom_pass_400", "drop across the pass device, full scale", EXTRACTED),
    ("d_headroom_cascode_400", "drop across the output cascode, full scale", EXTRACTED),
    ("d_headroom_sink_400", "D for the I0 sink, 5% FS, -1.0 mV", EXTRACTED),
    ("gate_headroom_low_400", "pass gate above the OTA's 70 dB span, full scale", EXTRACTED),
    ("gate_headroom_high_400", "OTA's 70 dB span above the pass gate, 5% FS", EXTRACTED),
    ("ota_gain_400", "OTA gain at the corner's gate voltage", EXTRACTED),
    ("range_change", "OUT settled to 1% FS after RANGE changes", EXTRACTED,
     "50 mA, OFS 19 and OFS 5 in the two pairs"),
]


class TableError(ValueError):
    pass


@dataclass
class Line:
    label: str
    condition: str
    low: float
    typical: float
    high: float
    low_at: str
    high_at: str
    unit: str
    limit: str
    source: str
    words: str = ""


def read_values(path):
    """Values of each row as (corner, condition, value), condition without the sample number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    rows = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value is not finite")
            corner, _, condition = SAMPLE.sub("", record["where"]).partition(" ")
            rows.setdefault(record["row"], []).append((corner, condition, value))
    return rows


def limits():
    specs = {}
    for path in LIMITS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            specs[spec["name"]] = spec
    return specs


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"+/-{high:g}" if low == -high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"{low:g} min"
    elif high is not None:
        text = f"{high:g} max"
    else:
        return "reported"
    return text + (" (stretch)" if spec.get("stretch") else "")


def summarise(values, label, unit, limit, source):
    """One line a condition: lowest and highest over corners and samples, median at typical."""
    lines = []
    for condition in dict.fromkeys(condition for _, condition, _ in values):
        points = [(value, corner) for corner, where, value in values if where == condition]
        typical = [value for value, corner in points if corner == TYPICAL]
        if not typical:
            raise TableError(f"{label} {condition}: no value at {TYPICAL}")
        low, low_at = min(points)
        high, high_at = max(points)
        lines.append(Line(label, condition, low, statistics.median(typical), high, low_at, high_at,
                          unit, limit, source))
    return lines


def table(values, rows=LINES):
    """Lines of the rows in order; a row's fourth item, where it has one, names its conditions."""
    specs = limits()
    lines = []
    for row, label, source, *words in rows:
        if row not in values:
            raise TableError(f"the run has no values of {row}")
        spec = specs[row]
        for line in summarise(values[row], label, spec.get("unit", ""), limit_text(spec), source):
            line.words = " ".join(words)
            lines.append(line)
    return lines


CONDITIONS = [
    (re.compile(r"load_pct=(\S+)"), r"\1% FS"),
    (re.compile(r"ramp_us=(\S+)"), r"ramp \1 us"),
    (re.compile(r"ofs_code=(\S+)"), r"OFS \1"),
    (re.compile(r"gain_code=(\S+)"), r"GAIN \1"),
    (re.compile(r"overload_ma=(\S+)"), r"\1 mA"),
]

# the range is named by the table that a line sits in
UNNAMED = re.compile(r"range=\S+")


def condition_text(condition):
    items = []
    for item in condition.split():
        if UNNAMED.fullmatch(item):
            continue
        for pattern, words in CONDITIONS:
            item = pattern.sub(words, item)
        items.append(item)
    return ", ".join(items)


def cells(line):
    # a row judged at typical alone has no spread to show
    spread = line.low_at != TYPICAL or line.high_at != TYPICAL
    low = f"{line.low:.4g} ({line.low_at})" if spread else ""
    high = f"{line.high:.4g} ({line.high_at})" if spread else ""
    condition = line.words or condition_text(line.condition)
    return [line.label, condition, low, f"{line.typical:.4g}", high, line.unit, line.limit, line.source]


HEADER = ["parameter", "condition", "min", "typ", "max", "unit", "limit", "from"]


def list_table(header, rows):
    """Lines of a reStructuredText list table with one header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def restructured(lines, run):
    text = [f".. written by python3 -m khasm.datasheet from the values of {run}; do not edit", ""]
    text += list_table(HEADER, [cells(line) for line in lines])
    return "\n".join(text) + "\n"


def markdown(lines):
    rows = [HEADER, ["---"] * len(HEADER)] + [cells(line) for line in lines]
    return "\n".join("| " + " | ".join(row) + " |" for row in rows) + "\n"


BEGIN = "<!-- electrical table, written by python3 -m khasm.datasheet -->"
END = "<!-- end of the electrical table -->"
DESIGN_BEGIN = "<!-- design rows, written by python3 -m khasm.datasheet -->"
DESIGN_END = "<!-- end of the design rows -->"
RANGE_BEGIN = "<!-- 400 mA range, written by python3 -m khasm.datasheet -->"
RANGE_END = "<!-- end of the 400 mA range -->"


def into_readme(text, table_text, begin=BEGIN, end_marker=END):
    """The README with the part between two markers replaced."""
    start, end = text.find(begin), text.find(end_marker)
    if start < 0 or end < start:
        raise TableError("the README has no place marked for the table")
    return text[:start + len(begin)] + "\n\n" + table_text + "\n" + text[end:]


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    readme = Path(argv[3])
    try:
        values = read_values(argv[1])
        lines, design, ranged = table(values), table(values, DESIGN_LINES), table(values, RANGE_LINES)
        text = into_readme(readme.read_text(), markdown(lines))
        text = into_readme(text, markdown(design), DESIGN_BEGIN, DESIGN_END)
        text = into_readme(text, markdown(ranged), RANGE_BEGIN, RANGE_END)
    except (TableError, KeyError, OSError) as error:
        print(f"khasm.datasheet: {error}", file=sys.stderr)
        return 1
    run = "signoff run signoff/khasm.toml"
    Path(argv[2]).write_text(restructured(lines, run))
    Path(argv[2]).with_name("design_rows.rst").write_text(restructured(design, run))
    Path(argv[2]).with_name("range_rows.rst").write_text(restructured(ranged, run))
    readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
