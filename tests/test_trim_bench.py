import pytest

from khasm import trim
from khasm.trim_bench import PRETRIM_LOW_PCT, SpiceChannel, corner_errors, errors


def readings(low_pct, offset_v, gain, span=trim.RANGE_100MA):
    low = gain * (span.shunt_volts(low_pct) + offset_v)
    high = gain * (span.shunt_volts(trim.HIGH_PCT) + offset_v)
    return low, high


@pytest.mark.parametrize("low_pct", [trim.LOW_PCT, PRETRIM_LOW_PCT])
@pytest.mark.parametrize("offset_mv, gain_error_pct", [(0.3, 1.0), (-0.7, -0.5), (1.2, -2.0), (-2.5, 3.0)])
def test_errors_known_answer(low_pct, offset_mv, gain_error_pct):
    low, high = readings(low_pct, offset_mv * 1e-3, 24 * (1 + gain_error_pct / 100))
    offset, gain_error = errors(low_pct, low, high)
    assert offset == pytest.approx(offset_mv, abs=1e-9)
    assert gain_error == pytest.approx(gain_error_pct, abs=1e-9)


@pytest.mark.parametrize("offset_mv, gain_error_pct", [(0.3, 1.0), (-2.5, -3.0)])
def test_errors_known_answer_in_the_400ma_range(offset_mv, gain_error_pct):
    span = trim.RANGE_400MA
    low, high = readings(trim.LOW_PCT, offset_mv * 1e-3, 6 * (1 + gain_error_pct / 100), span)
    offset, gain_error = errors(trim.LOW_PCT, low, high, span)
    assert offset == pytest.approx(offset_mv, abs=1e-9)
    assert gain_error == pytest.approx(gain_error_pct, abs=1e-9)
    # read as the 100 mA range, the same readings give a quarter of the offset
    assert errors(trim.LOW_PCT, low, high)[0] == pytest.approx(offset_mv / 4, abs=1e-9)


class Line:
    """A channel with a straight transfer, read at any load."""

    def __init__(self, offset_v, gain, span=trim.RANGE_100MA):
        self.offset_v = offset_v
        self.gain = gain
        self.span = span
        self.loads = []

    def read(self, load_pct, ofs_code, gain_code):
        self.loads.append(load_pct)
        return self.gain * (self.span.shunt_volts(load_pct) + self.offset_v)


def test_corner_errors_read_the_points_asked_for():
    channel = Line(-2.5e-3, 24 * 0.97)
    offset, gain_error = corner_errors(channel, trim.OFS_RESET, trim.GAIN_RESET, PRETRIM_LOW_PCT)
    assert channel.loads == [PRETRIM_LOW_PCT, trim.HIGH_PCT]
    assert offset == pytest.approx(-2.5, abs=1e-9)
    assert gain_error == pytest.approx(-3.0, abs=1e-9)


class FakeSession:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def value(self, expression):
        return 0.123


def test_channel_sets_codes_load_and_conditions_before_each_reading():
    session = FakeSession()
    channel = SpiceChannel(session, {"temp": -40.0, "vdd": 1.71, "vrail": 1.1})
    assert channel.read(80, 21, 17) == 0.123
    assert "alterparam load_pct=80" in session.commands
    assert "alterparam ofs_code=21" in session.commands
    assert "alterparam gain_code=17" in session.commands
    assert "alterparam vdd=1.71" in session.commands
    assert "alterparam vrail=1.1" in session.commands
    # reset reloads the deck's temperature, so the corner's comes after it
    assert session.commands.index("option temp=-40.0") > session.commands.index("reset")
    assert session.commands[-1] == "op"


def test_corner_errors_in_the_400ma_range():
    channel = Line(1.1e-3, 6 * 1.004, trim.RANGE_400MA)
    offset, gain_error = corner_errors(channel, trim.OFS_RESET, trim.GAIN_RESET, trim.LOW_PCT)
    assert offset == pytest.approx(1.1, abs=1e-9)
    assert gain_error == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("span, index", [(trim.RANGE_100MA, 0), (trim.RANGE_400MA, 1)])
def test_channel_selects_its_range(span, index):
    session = FakeSession()
    SpiceChannel(session, {"temp": 27.0, "vdd": 1.8, "vrail": 1.3}, span).read(10, 0, 16)
    assert f"alterparam range={index}" in session.commands
    assert session.commands.index(f"alterparam range={index}") < session.commands.index("reset")


def test_reversed_channel_negates_the_load():
    session = FakeSession()
    SpiceChannel(session, {"temp": 27.0, "vdd": 1.8, "vrail": 1.3}, direction=-1).read(10, 0, 16)
    assert "alterparam load_pct=-10" in session.commands
