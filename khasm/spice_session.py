"""An ngspice process held open in pipe mode, so one mismatch sample serves many operating points."""

import math
import re
import subprocess
from pathlib import Path

MARKER = "@@khasm-done@@"
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
TRANSISTOR = re.compile(r"^\s*\d+\s*:\s*(m\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")

# optran's first three fields switch the plain Newton step, gmin stepping and source stepping;
# a zero step deselects its own transient operating point, which ends wherever 10 us of settling
# leaves the circuit
NEWTON = "optran 1 0 0 0 10u 0"
SOURCE_STEPPING = "optran 0 0 1 0 10u 0"
GMIN_STEPPING = "optran 0 1 0 0 10u 0"

HALVINGS = 2


class SpiceError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def failure(lines):
    """The first line that reports an error, or None."""
    return next((line.strip() for line in lines
                 if "error" in line.lower() or "fatal" in line.lower()), None)


class NgspiceSession:
    def __init__(self, deck, folder, log=None):
        self.folder = Path(folder).resolve()
        self.log = log
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.command("set num_threads=1")
        self.transistors = None
        self.applied = {}
        self.held = None
        self.family = None
        self.method = None

    def command(self, text, check=True):
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"ngspice ended during {text[:80]!r}: {' | '.join(lines[-5:])}")
            if line.strip() == MARKER:
                break
            lines.append(line.rstrip("\n"))
        if self.log is not None:
            self.log.write(f"> {text}\n" + "".join(f"  {line}\n" for line in lines))
        error = failure(lines)
        if check and error is not None:
            raise SpiceError(f"{text[:80]!r}: {error}")
        return lines

    def value(self, expression):
        lines = self.command(f"print {expression}")
        for line in lines:
            match = VALUE.match(line)
            if match:
                number = float(match.group(2))
                if not math.isfinite(number):
                    raise SpiceError(f"{expression} is not finite")
                return number
        raise SpiceError(f"no value printed for {expression}: {lines}")

    # operating points
    def operating_point(self, settings, switches=(), family=None):
        """Solve the operating point at settings, starting Newton's method from the held solution.

        settings maps each independent source to its dc value, and 'temp' to the temperature.
        A step that Newton's method can't take is halved, the switches (sources that take only
        their two logic levels) going straight to their new values, and each point reached on
        the way is held. Where that fails too, or where family differs from the held solution's,
        the operating point is found by gmin stepping, or else by source stepping, and held.
        """
        if self.held is not None and set(self.held) != set(settings):
            raise SpiceError(f"settings {sorted(settings)} differ from the held {sorted(self.held)}")
        # every op adds a plot, and each plot slows alter down
        self.command("destroy all")
        if self.held is not None and family == self.family and self.reach(settings, set(switches), HALVINGS):
            return
        self.apply(settings)
        for method in (GMIN_STEPPING, SOURCE_STEPPING):
            lines = self.solve(method)
            if failure(lines) is None:
                break
        else:
            raise SpiceError(f"no operating point at {settings}: {failure(lines)}")
        self.hold(settings)
        self.family = family

    def reach(self, settings, switches, halvings):
        self.apply(settings)
        if failure(self.solve(NEWTON)) is None:
            return True
        middle = {name: value if name in switches else (self.held[name] + value) / 2
                  for name, value in settings.items()}
        if halvings == 0 or middle == settings:
            return False
        if not self.reach(middle, switches, halvings - 1):
            return False
        self.hold(middle)
        return self.reach(settings, switches, halvings - 1)

    def apply(self, settings):
        for name, value in settings.items():
            if self.applied.get(name) == value:
                continue
            if name == "temp":
                self.command(f"option temp={value!r}")
            else:
                self.command(f"alter {name} dc = {value!r}")
            self.applied[name] = value

    def solve(self, method):
        if method != self.method:
            self.command(method)
            self.method = method
        lines = self.command("op", check=False)
        if failure(lines) is None and any("transient op" in line.lower() for line in lines):
            raise SpiceError("op ended in a transient operating point")
        return lines

    def hold(self, settings):
        """Keep the present solution as the transistors' initial conditions, where the next op starts."""
        voltages = self.node_voltages()
        lines = []
        for name, drain, gate, source, bulk in self.transistor_list():
            try:
                terminals = [voltages[node] - voltages[source] for node in (drain, gate, bulk)]
            except KeyError as error:
                raise SpiceError(f"no voltage printed for node {error} of {name}") from None
            lines.append(f"alter {name} ic = [ {' '.join(f'{volts:.6e}' for volts in terminals)} ]")
        # a script runs its alter lines about ten times faster than the prompt does
        script = self.folder / "hold.sp"
        script.write_text("*ng_script\n.control\n" + "\n".join(lines) + "\n.endc\n")
        self.command(f"source {script}")
        self.held = dict(settings)

    def transistor_list(self):
        if self.transistors is None:
            self.transistors = [match.groups() for line in self.command("listing e")
                                for match in [TRANSISTOR.match(line)] if match]
        return self.transistors

    def node_voltages(self):
        voltages = {"0": 0.0}
        for line in self.command("print all"):
            match = VALUE.match(line)
            if match:
                voltages[match.group(1)] = float(match.group(2))
        return voltages

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
