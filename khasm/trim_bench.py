"""Trim bench on the transistors, run by signoff once for each corner and mismatch sample.

The channel is trimmed at 27 C, 1.8 V and rail 1.3 V on the corner's process,
then read at the corner's own temperature, supply and rail with the codes found.
The 100 mA range is trimmed first, then the 400 mA range from its offset code,
as a tester does. The whole run is one ngspice process, so every reading sees
the same sample.
"""

import os
import sys
from pathlib import Path

from khasm import trim
from khasm.spice_session import NgspiceSession, SpiceError

ROOT = Path(__file__).resolve().parent.parent
TRIM_CONDITIONS = {"temp": 27.0, "vdd": 1.8, "vrail": 1.3}

# an untrimmed part with an offset of -2.5 mV reads its 10% point at the output floor,
# so the figures before trim come from the 30% and 80% points
PRETRIM_LOW_PCT = 30

# the fixture's range and code drivers, which take only their two logic levels
SWITCHES = ("vrange",) + tuple(f"v{pin}{bit}" for pin in ("ofs", "gain") for bit in range(5))

DECK = """Khasm trim bench
.include {header}
.include {netlist}
.include {root}/spice/khasm_core.spice
.include {root}/spice/khasm_analog.spice
.include {fixture}
.param load_pct=10
* klu, not sparse: an op takes about a third less time, and this deck runs no .noise
.option klu

vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 0.1
vrail rail_src 0 {{vrail}}
ipa load 0 {{load_pct*full_scale/100}}

xdut vdd 0 sp sn out range ofs4 ofs3 ofs2 ofs1 ofs0 gain4 gain3 gain2 gain1 gain0 khasm_analog
.end
"""


class SpiceChannel:
    """The instrument: one reading of OUT at a load, a pair of codes, a range and the set conditions.

    A direction of -1 reverses the load current, as a shunt wired backwards would.
    """

    def __init__(self, session, conditions, span=trim.RANGE_100MA, direction=1):
        self.session = session
        self.conditions = dict(conditions)
        self.span = span
        self.direction = direction

    def read(self, load_pct, ofs_code, gain_code):
        settings = self.settings(load_pct, ofs_code, gain_code)
        # Newton's method never reached one range, or one direction of the load, from the
        # other's solution, so each is continued on its own
        self.session.operating_point(settings, SWITCHES, family=(self.span.name, self.direction))
        return self.session.value("v(out)")

    def settings(self, load_pct, ofs_code, gain_code):
        """The fixture's source values for one reading, as its parameters would set them."""
        vdd = self.conditions["vdd"]
        selected = trim.RANGES.index(self.span)
        full_scale = 0.1 + 0.3 * selected
        settings = {
            "temp": self.conditions["temp"],
            "vsupply": vdd,
            "vrail": self.conditions["vrail"],
            "ipa": self.direction * load_pct * full_scale / 100,
            "vrange": vdd * selected,
        }
        for pin, code in (("ofs", ofs_code), ("gain", gain_code)):
            for bit in range(5):
                settings[f"v{pin}{bit}"] = vdd * (code >> bit & 1)
        return settings


def errors(low_pct, low, high, span=trim.RANGE_100MA):
    """Input-referred offset in mV and gain error in percent of readings at low_pct and the 80% point."""
    line = trim.Line(0, low, high, low_pct, span)
    return line.intercept * 1e3, line.gain_error_pct


def corner_errors(channel, ofs_code, gain_code, low_pct):
    low = channel.read(low_pct, ofs_code, gain_code)
    high = channel.read(trim.HIGH_PCT, ofs_code, gain_code)
    return errors(low_pct, low, high, channel.span)


def suffix(span):
    return "" if span is trim.RANGE_100MA else "_400"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim_bench: {name} is not set")
    return value


def open_session(folder):
    # the kit's mismatch expressions need ngspice's hspice mode, whoever starts the run
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(
        header=environment("SIGNOFF_HEADER"),
        netlist=environment("SIGNOFF_NETLIST"),
        root=ROOT,
        fixture=ROOT / "benches" / "fixture.spice",
    ).replace("$ROOT", str(ROOT)))
    log = open(folder / "session.log", "w")
    return log, NgspiceSession(deck, folder, log)


def attempt(trimming):
    """Run one trim: True where it found codes, False where it stopped at the reset codes."""
    try:
        trimming.run()
    except trim.TrimError as error:
        print(f"trim stopped: {error}", file=sys.stderr)
        return False
    return True


def trim_and_read(folder):
    corner = {
        "temp": float(environment("SIGNOFF_TEMP")),
        "vdd": float(environment("SIGNOFF_VDD")),
        "vrail": float(environment("SIGNOFF_VRAIL")),
    }
    figures = {}
    log, session = open_session(folder)
    with log, session:
        start = trim.OFS_RESET
        for span in trim.RANGES:
            trimming = trim.Trim(SpiceChannel(session, TRIM_CONDITIONS, span), span, start)
            trimmed = int(attempt(trimming))
            at_corner = SpiceChannel(session, corner, span)
            pretrim = corner_errors(at_corner, trim.OFS_RESET, trim.GAIN_RESET, PRETRIM_LOW_PCT)
            after = corner_errors(at_corner, trimming.ofs_code, trimming.gain_code, trim.LOW_PCT)
            tag = suffix(span)
            figures.update({
                f"offset{tag}_mv": after[0],
                f"gain_error{tag}_pct": after[1],
                f"offset_pretrim{tag}_mv": pretrim[0],
                f"gain_error_pretrim{tag}_pct": pretrim[1],
                f"ofs_code{tag}": trimming.ofs_code,
                f"gain_code{tag}": trimming.gain_code,
                f"trimmed{tag}": trimmed,
                f"readings{tag}": len(trimming.readings),
            })
            start = trimming.ofs_code

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def trim_swapped(folder):
    """Trim with the load current reversed; in each range the procedure must stop and keep the reset codes."""
    figures = {}
    log, session = open_session(folder)
    with log, session:
        for span in trim.RANGES:
            pretrim = corner_errors(SpiceChannel(session, TRIM_CONDITIONS, span), trim.OFS_RESET, trim.GAIN_RESET,
                                    PRETRIM_LOW_PCT)
            trimming = trim.Trim(SpiceChannel(session, TRIM_CONDITIONS, span, direction=-1), span)
            rejected = int(not attempt(trimming))
            at_reset = (trimming.ofs_code, trimming.gain_code) == (trim.OFS_RESET, trim.GAIN_RESET)
            tag = suffix(span)
            figures[f"offset_pretrim{tag}_mv"] = pretrim[0]
            figures[f"rejected{tag}"] = rejected if at_reset else 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if argv[1:] not in ([], ["--swapped"]):
        print("usage: python3 -m khasm.trim_bench [--swapped]", file=sys.stderr)
        return 2
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        if argv[1:]:
            trim_swapped(folder)
        else:
            trim_and_read(folder)
    except SpiceError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
