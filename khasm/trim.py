"""Production trim of the offset and gain codes, run against any instrument.

The instrument gives one reading of OUT in volts for a load current in percent
of the selected range's full scale and a pair of codes:
instrument.read(load_pct, ofs_code, gain_code).
"""

import math
import numbers
from dataclasses import dataclass, field

# channel
OUT_MIN = 0.0
OUT_MAX = 0.8
CLIP_FLOOR = 0.030

# codes
OFS_RESET = 0
OFS_SIGN = 0x10
OFS_MAGNITUDE_MAX = 15
OFS_LSB = 0.5e-3
GAIN_RESET = 16
GAIN_MAX = 31
# tap k sits at 23 + k/16 units of the 24 at tap 16
GAIN_STEP = 1 / 384

# trim points
LOW_PCT = 10
HIGH_PCT = 80
# a channel still clipped at the first lift is read again at the full positive code
UNCLIP_MAGNITUDES = (8, 15)
DAC_STEP_LIMITS = (0.5, 1.5)


@dataclass(frozen=True)
class Range:
    """A measuring range: its full-scale shunt voltage, nominal gain at tap 16 and slope window."""

    name: str
    full_scale: float
    nominal_gain: float
    gain_window: float = 0.06

    @property
    def shunt_per_pct(self):
        return self.full_scale / 100

    def shunt_volts(self, load_pct):
        return load_pct * self.shunt_per_pct


# the offset dac and the offset stay input-referred millivolts in both ranges
RANGE_100MA = Range("100 mA", 25e-3, 24.0)
RANGE_400MA = Range("400 mA", 100e-3, 6.0)
RANGES = (RANGE_100MA, RANGE_400MA)

SHUNT_PER_PCT = RANGE_100MA.shunt_per_pct
NOMINAL_GAIN = RANGE_100MA.nominal_gain


class TrimError(RuntimeError):
    """The procedure stopped; the codes stay at their reset values."""

    def __init__(self, message, readings=()):
        super().__init__(message)
        self.readings = list(readings)
        self.ofs_code = OFS_RESET
        self.gain_code = GAIN_RESET


@dataclass(frozen=True)
class Reading:
    load_pct: float
    ofs_code: int
    gain_code: int
    volts: float


@dataclass
class TrimResult:
    ofs_code: int
    gain_code: int
    offset_mv: float
    gain_error_pct: float
    readings: list = field(default_factory=list)


@dataclass(frozen=True)
class Line:
    """A straight line through the low and high readings at one pair of codes."""

    ofs_code: int
    low: float
    high: float
    low_pct: float = LOW_PCT
    span: Range = RANGE_100MA

    @property
    def slope(self):
        return (self.high - self.low) / ((HIGH_PCT - self.low_pct) * self.span.shunt_per_pct)

    @property
    def intercept(self):
        """Input-referred offset at zero current, DAC correction included."""
        return self.low / self.slope - self.span.shunt_volts(self.low_pct)

    @property
    def gain_error_pct(self):
        return (self.slope / self.span.nominal_gain - 1) * 100


def shunt_volts(load_pct, span=RANGE_100MA):
    return span.shunt_volts(load_pct)


def ofs_value(code):
    """Signed magnitude of an offset code: bit 4 set sources (positive), clear sinks."""
    check_ofs_code(code)
    magnitude = code & OFS_MAGNITUDE_MAX
    return magnitude if code & OFS_SIGN else -magnitude


def ofs_code(value):
    """Offset code for a signed magnitude; zero maps to the reset code."""
    if not -OFS_MAGNITUDE_MAX <= value <= OFS_MAGNITUDE_MAX:
        raise TrimError(f"offset code {value:+d} is outside +-{OFS_MAGNITUDE_MAX}")
    return OFS_SIGN | value if value > 0 else -value


def gain_ratio(code):
    """Gain at a code over the gain at code 16."""
    check_gain_code(code)
    return 1 + (code - GAIN_RESET) * GAIN_STEP


def check_ofs_code(code):
    if not isinstance(code, numbers.Integral) or not 0 <= code <= OFS_SIGN | OFS_MAGNITUDE_MAX:
        raise TrimError(f"offset code {code!r} is out of range")


def check_gain_code(code):
    if not isinstance(code, numbers.Integral) or not 0 <= code <= GAIN_MAX:
        raise TrimError(f"gain code {code!r} is out of range")


def nearest(value):
    """Round half away from zero, so that equal offsets of either sign trim alike."""
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


class Trim:
    """One trim of one channel in one range; ofs_code and gain_code hold the reset codes until it succeeds.

    start_ofs is the offset code of the first reading, the 100 mA range's code when the 400 mA
    range is trimmed after it.
    """

    def __init__(self, instrument, span=RANGE_100MA, start_ofs=OFS_RESET):
        check_ofs_code(start_ofs)
        self.instrument = instrument
        self.span = span
        self.start_ofs = start_ofs
        self.readings = []
        self.ofs_code = OFS_RESET
        self.gain_code = GAIN_RESET

    def read(self, load_pct, ofs, gain):
        check_ofs_code(ofs)
        check_gain_code(gain)
        volts = self.instrument.read(load_pct, ofs, gain)
        valid = (isinstance(volts, numbers.Real) and not isinstance(volts, bool)
                 and math.isfinite(volts) and OUT_MIN <= volts <= OUT_MAX)
        if not valid:
            raise TrimError(f"reading {volts!r} at {load_pct} % is not a voltage in "
                            f"{OUT_MIN} to {OUT_MAX} V", self.readings)
        self.readings.append(Reading(load_pct, ofs, gain, float(volts)))
        return float(volts)

    def line(self, ofs):
        low = self.read(LOW_PCT, ofs, GAIN_RESET)
        high = self.read(HIGH_PCT, ofs, GAIN_RESET)
        return Line(ofs, low, high, span=self.span)

    def accept(self, line):
        nominal, window = self.span.nominal_gain, self.span.gain_window
        lowest, highest = nominal * (1 - window), nominal * (1 + window)
        if not lowest <= line.slope <= highest:
            raise TrimError(f"slope {line.slope:.3f} V/V at offset code {line.ofs_code} is "
                            f"outside {lowest:.2f} to {highest:.2f} V/V", self.readings)
        if line.low <= CLIP_FLOOR:
            raise TrimError(f"{LOW_PCT} % reading {line.low * 1e3:.1f} mV at offset code "
                            f"{line.ofs_code} is clipped", self.readings)
        return line

    def run(self):
        try:
            result = self.search()
        except TrimError as error:
            error.readings = list(self.readings)
            self.ofs_code, self.gain_code = OFS_RESET, GAIN_RESET
            raise
        self.ofs_code, self.gain_code = result.ofs_code, result.gain_code
        return result

    def search(self):
        # first estimate, with the offset dac lifting a clipped channel
        first = self.line(self.start_ofs)
        for magnitude in UNCLIP_MAGNITUDES:
            if first.low >= CLIP_FLOOR:
                break
            if magnitude > ofs_value(first.ofs_code):
                first = self.line(ofs_code(magnitude))
        first = self.accept(first)
        start = ofs_value(first.ofs_code)
        offset = first.intercept - start * OFS_LSB

        # nominal dac step, then one secant step on the measured one
        step = OFS_LSB
        last = first
        guess = ofs_code(nearest(-offset / OFS_LSB))
        if guess != first.ofs_code:
            second = self.accept(self.line(guess))
            moved = ofs_value(guess) - start
            step = (second.intercept - first.intercept) / moved
            low, high = (limit * OFS_LSB for limit in DAC_STEP_LIMITS)
            if not low <= step <= high:
                raise TrimError(f"measured offset step {step * 1e3:.3f} mV is outside "
                                f"{low * 1e3:.2f} to {high * 1e3:.2f} mV", self.readings)
            offset = first.intercept - start * step
            last = second
            final = ofs_code(nearest(ofs_value(guess) - second.intercept / step))
            if final != guess:
                last = self.accept(self.line(final))

        # gain from the slope at the final offset code
        gain_code = GAIN_RESET + nearest((self.span.nominal_gain / last.slope - 1) / GAIN_STEP)
        if not 0 <= gain_code <= GAIN_MAX:
            raise TrimError(f"gain code {gain_code} is out of range for slope "
                            f"{last.slope:.3f} V/V", self.readings)

        return TrimResult(
            ofs_code=last.ofs_code,
            gain_code=gain_code,
            offset_mv=offset * 1e3,
            gain_error_pct=first.gain_error_pct,
            readings=list(self.readings),
        )


def trim(instrument, span=RANGE_100MA, start_ofs=OFS_RESET):
    """Trim one channel in one range; raises TrimError and leaves the reset codes where it cannot."""
    return Trim(instrument, span, start_ofs).run()
