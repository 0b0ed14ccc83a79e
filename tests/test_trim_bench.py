import re

import pytest

from khasm import trim
from khasm.trim_bench import DECK, PRETRIM_LOW_PCT, ROOT, SWITCHES, SpiceChannel, corner_errors, errors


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


def test_corner_errors_in_the_400ma_range():
    channel = Line(1.1e-3, 6 * 1.004, trim.RANGE_400MA)
    offset, gain_error = corner_errors(channel, trim.OFS_RESET, trim.GAIN_RESET, trim.LOW_PCT)
    assert offset == pytest.approx(1.1, abs=1e-9)
    assert gain_error == pytest.approx(0.4, abs=1e-9)


class FakeSession:
    """Records the settings of each op and each value read after it."""

    def __init__(self):
        self.calls = []

    def operating_point(self, settings, switches=(), family=None):
        self.calls.append(("op", dict(settings), tuple(switches), family))

    def value(self, expression):
        self.calls.append(("value", expression))
        return 0.123


CORNER = {"temp": -40.0, "vdd": 1.71, "vrail": 1.1}
TRIM_CONDITIONS = {"temp": 27.0, "vdd": 1.8, "vrail": 1.3}


def test_channel_sets_codes_load_and_conditions_before_each_reading():
    session = FakeSession()
    channel = SpiceChannel(session, CORNER)
    assert channel.read(80, 21, 17) == 0.123
    (kind, settings, switches, family), reading = session.calls
    assert kind == "op" and reading == ("value", "v(out)")
    high = 1.71
    assert settings == {
        "temp": -40.0, "vsupply": 1.71, "vrail": 1.1, "ipa": pytest.approx(0.08, rel=1e-12), "vrange": 0.0,
        # 21 = 10101 and 17 = 10001, bit 0 on vofs0 and vgain0
        "vofs0": high, "vofs1": 0.0, "vofs2": high, "vofs3": 0.0, "vofs4": high,
        "vgain0": high, "vgain1": 0.0, "vgain2": 0.0, "vgain3": 0.0, "vgain4": high,
    }
    assert set(switches) == {"vrange"} | {f"v{pin}{bit}" for pin in ("ofs", "gain") for bit in range(5)}


def test_each_reading_sets_its_own_codes_and_load():
    session = FakeSession()
    channel = SpiceChannel(session, TRIM_CONDITIONS)
    channel.read(10, 1, 30)
    channel.read(30, 16, 2)
    first, second = (call[1] for call in session.calls if call[0] == "op")
    assert (first["ipa"], second["ipa"]) == (pytest.approx(0.01), pytest.approx(0.03))
    assert [first[f"vofs{bit}"] for bit in range(5)] == [1.8, 0.0, 0.0, 0.0, 0.0]
    assert [second[f"vofs{bit}"] for bit in range(5)] == [0.0, 0.0, 0.0, 0.0, 1.8]
    assert [first[f"vgain{bit}"] for bit in range(5)] == [0.0, 1.8, 1.8, 1.8, 1.8]
    assert [second[f"vgain{bit}"] for bit in range(5)] == [0.0, 1.8, 0.0, 0.0, 0.0]
    assert [call[0] for call in session.calls] == ["op", "value", "op", "value"]


@pytest.mark.parametrize("span, pin, full_scale", [(trim.RANGE_100MA, 0.0, 0.1), (trim.RANGE_400MA, 1.8, 0.4)])
def test_channel_selects_its_range(span, pin, full_scale):
    session = FakeSession()
    SpiceChannel(session, TRIM_CONDITIONS, span).read(10, 0, 16)
    settings = session.calls[0][1]
    assert settings["vrange"] == pin
    assert settings["ipa"] == pytest.approx(full_scale / 10, rel=1e-12)


def test_ranges_and_load_directions_are_continued_apart():
    session = FakeSession()
    for span in trim.RANGES:
        for direction in (1, -1):
            SpiceChannel(session, TRIM_CONDITIONS, span, direction).read(10, 0, 16)
    families = [call[3] for call in session.calls if call[0] == "op"]
    assert len(set(families)) == 4
    session.calls.clear()
    SpiceChannel(session, CORNER).read(80, 3, 5)
    assert session.calls[0][3] == families[0]


def test_reversed_channel_negates_the_load():
    session = FakeSession()
    SpiceChannel(session, TRIM_CONDITIONS, direction=-1).read(10, 0, 16)
    assert session.calls[0][1]["ipa"] == pytest.approx(-0.01, rel=1e-12)


def test_every_setting_drives_a_source_of_the_deck():
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    sources = {match.group(1).lower() for match in re.finditer(r"^([vi]\w+)\s", DECK + fixture, re.MULTILINE)}
    settings = SpiceChannel(FakeSession(), TRIM_CONDITIONS).settings(10, 0, 16)
    assert set(settings) - {"temp"} <= sources
    assert set(SWITCHES) <= set(settings)
