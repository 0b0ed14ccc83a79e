import math

import pytest

from khasm import trim
from khasm.trim import TrimError

MV = 1e-3


class Channel:
    """Ideal channel: OUT = clip(G (Vsh + Vos + Vdac) + Vbuf, 0, 0.8), in the 100 mA range unless told."""

    def __init__(self, vos, gain_error=0.0, buffer_offset=2 * MV, dac_lsb=0.5 * MV, sign=1, span=trim.RANGE_100MA):
        self.span = span
        self.vos = vos
        self.gain_error = gain_error
        self.buffer_offset = buffer_offset
        self.dac_lsb = dac_lsb
        self.sign = sign
        self.reads = []

    def gain(self, gain_code):
        # 23 coarse units below the fine string, 1/16 unit a tap
        return self.span.nominal_gain * (1 + self.gain_error) * (23 + gain_code / 16) / 24

    def dac(self, ofs_code):
        magnitude = ofs_code & 0xF
        return magnitude * self.dac_lsb * (1 if ofs_code & 0x10 else -1)

    def exact(self, load_pct, ofs_code, gain_code):
        shunt = self.sign * load_pct * self.span.full_scale / 100
        out = self.gain(gain_code) * (shunt + self.vos + self.dac(ofs_code)) + self.buffer_offset
        return min(max(out, 0.0), 0.8)

    def read(self, load_pct, ofs_code, gain_code):
        self.reads.append((load_pct, ofs_code, gain_code))
        return self.exact(load_pct, ofs_code, gain_code)

    def best_codes(self):
        """Codes that a perfect search would find, by trying every one."""
        def residual(code):
            return abs(self.vos + self.buffer_offset / self.gain(16) + self.dac(code))
        ofs = min(range(32), key=residual)
        gain = min(range(32), key=lambda code: abs(self.gain(code) - self.span.nominal_gain))
        return ofs, gain


class Garbled(Channel):
    def __init__(self, bad, at_call=1, **options):
        super().__init__(**options)
        self.bad = bad
        self.at_call = at_call

    def read(self, load_pct, ofs_code, gain_code):
        value = super().read(load_pct, ofs_code, gain_code)
        return self.bad if len(self.reads) == self.at_call else value


class HalvedHigh(Channel):
    def read(self, load_pct, ofs_code, gain_code):
        value = super().read(load_pct, ofs_code, gain_code)
        return value / 2 if load_pct == 80 else value


class Floor(Channel):
    def read(self, load_pct, ofs_code, gain_code):
        super().read(load_pct, ofs_code, gain_code)
        return 1e-6 if load_pct == 80 else 0.0


def assert_reset(error):
    assert error.ofs_code == 0
    assert error.gain_code == 16


def failed_trim(channel, start_ofs=0):
    session = trim.Trim(channel, channel.span, start_ofs)
    with pytest.raises(TrimError) as caught:
        session.run()
    assert (session.ofs_code, session.gain_code) == (0, 16)
    assert_reset(caught.value)
    return caught.value


# codes

def test_offset_code_is_sign_magnitude():
    assert trim.ofs_value(0) == 0
    assert trim.ofs_value(16) == 0
    assert trim.ofs_value(24) == 8
    assert trim.ofs_value(8) == -8
    assert trim.ofs_value(31) == 15
    assert trim.ofs_code(8) == 24
    assert trim.ofs_code(-8) == 8
    assert trim.ofs_code(0) == 0


def test_gain_ratio_follows_the_taps():
    assert trim.gain_ratio(16) == 1
    assert trim.gain_ratio(0) == pytest.approx(23 / 24, abs=1e-12)
    assert trim.gain_ratio(31) == pytest.approx((23 + 31 / 16) / 24, abs=1e-12)


@pytest.mark.parametrize("code", [-1, 32, 2.0, None])
def test_codes_out_of_range_are_refused(code):
    with pytest.raises(TrimError):
        trim.ofs_value(code)
    with pytest.raises(TrimError):
        trim.gain_ratio(code)


# known answers

def test_known_answer():
    channel = Channel(vos=1.3 * MV, gain_error=0.02)
    result = trim.trim(channel)
    assert (result.ofs_code, result.gain_code) == (3, 8)
    assert (result.ofs_code, result.gain_code) == channel.best_codes()
    # input-referred offset includes the buffer's 2 mV over the gain
    assert result.offset_mv == pytest.approx(1.3 + 2 / 24.48, abs=1e-6)
    assert result.gain_error_pct == pytest.approx(2.0, abs=1e-6)


def test_small_positive_offset_keeps_reset_offset_code():
    channel = Channel(vos=0.1 * MV, gain_error=-0.01)
    result = trim.trim(channel)
    assert (result.ofs_code, result.gain_code) == (0, 20)
    assert (result.ofs_code, result.gain_code) == channel.best_codes()
    assert result.offset_mv == pytest.approx(0.1 + 2 / 23.76, abs=1e-6)
    assert result.gain_error_pct == pytest.approx(-1.0, abs=1e-6)
    assert len(result.readings) == 2


def test_clipped_channel_is_read_again_with_the_dac_lifting_it():
    channel = Channel(vos=-4.0 * MV, gain_error=0.01)
    result = trim.trim(channel)
    assert (result.ofs_code, result.gain_code) == (24, 12)
    assert (result.ofs_code, result.gain_code) == channel.best_codes()
    assert [read[1] for read in channel.reads] == [0, 0, 24, 24]
    assert result.offset_mv == pytest.approx(-4.0 + 2 / 24.24, abs=1e-6)
    assert result.gain_error_pct == pytest.approx(1.0, abs=1e-6)


def test_readings_are_reported():
    channel = Channel(vos=-1.2 * MV)
    result = trim.trim(channel)
    assert [(r.load_pct, r.ofs_code, r.gain_code) for r in result.readings] == channel.reads
    for reading in result.readings:
        assert reading.volts == channel.exact(reading.load_pct, reading.ofs_code, reading.gain_code)


@pytest.mark.parametrize("vos_mv", [-5.0, -3.3, -0.6, 0.0, 0.9, 2.6, 5.4, 7.4])
@pytest.mark.parametrize("gain_error", [-0.035, 0.0, 0.03])
def test_sweep_finds_the_best_codes(vos_mv, gain_error):
    channel = Channel(vos=vos_mv * MV, gain_error=gain_error)
    result = trim.trim(channel)
    assert (result.ofs_code, result.gain_code) == channel.best_codes()
    assert result.gain_error_pct == pytest.approx(gain_error * 100, abs=1e-6)


# secant step

def test_secant_step_corrects_a_large_dac_step():
    channel = Channel(vos=7.0 * MV, dac_lsb=0.55 * MV)
    result = trim.trim(channel)
    # 14 on the nominal step, 13 on the measured one
    assert result.ofs_code == 13
    assert result.ofs_code == channel.best_codes()[0]
    assert [read[1] for read in channel.reads] == [0, 0, 14, 14, 13, 13]
    assert result.offset_mv == pytest.approx(7.0 + 2 / 24, abs=1e-6)


def test_secant_step_on_a_large_dac_step_for_a_clipped_channel():
    channel = Channel(vos=-5.0 * MV, dac_lsb=0.55 * MV)
    result = trim.trim(channel)
    assert result.ofs_code == channel.best_codes()[0] == 16 + 9
    assert [read[1] for read in channel.reads] == [0, 0, 24, 24, 25, 25]
    assert result.offset_mv == pytest.approx(-5.0 + 2 / 24, abs=1e-6)


def test_no_secant_step_when_the_code_holds():
    channel = Channel(vos=-0.1 * MV)
    trim.trim(channel)
    assert [read[1] for read in channel.reads] == [0, 0]


# failures

def test_swapped_sign_currents_fail():
    error = failed_trim(Channel(vos=-3.0 * MV, sign=-1))
    assert str(error).startswith("slope")


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "0.06", 5.0, -0.01, True])
@pytest.mark.parametrize("at_call", [1, 2, 4])
def test_garbled_reading_fails(bad, at_call):
    channel = Garbled(bad, at_call=at_call, vos=2.1 * MV)
    error = failed_trim(channel)
    assert len(channel.reads) == at_call
    assert len(error.readings) == at_call - 1


def test_floor_readings_fail():
    failed_trim(Floor(vos=0.0))


def test_halved_high_reading_fails():
    error = failed_trim(HalvedHigh(vos=0.5 * MV))
    assert str(error).startswith("slope")


def test_doubled_gain_fails():
    failed_trim(Channel(vos=0.0, gain_error=1.0))


@pytest.mark.parametrize("gain_error", [-0.065, 0.065])
def test_slope_outside_window_fails(gain_error):
    error = failed_trim(Channel(vos=0.0, gain_error=gain_error))
    assert str(error).startswith("slope")


@pytest.mark.parametrize("gain_error", [-0.055, 0.05])
def test_gain_code_out_of_range_fails(gain_error):
    error = failed_trim(Channel(vos=0.0, gain_error=gain_error))
    assert "gain code" in str(error)


def test_offset_out_of_range_fails_rather_than_clamps():
    error = failed_trim(Channel(vos=9.0 * MV))
    assert "offset code" in str(error)


def test_offset_out_of_range_after_the_lift_fails():
    failed_trim(Channel(vos=-9.0 * MV))


def test_channel_still_clipped_after_both_lifts_fails():
    # the 10% point reads 0 V at code 31, so the slope is already out of its window
    error = failed_trim(Channel(vos=-12.0 * MV))
    assert [reading.ofs_code for reading in error.readings] == [0, 0, 24, 24, 31, 31]


def test_first_lift_reaches_minus_5_3_mv():
    channel = Channel(vos=-5.2 * MV)
    assert trim.trim(channel).ofs_code == 16 + 10
    assert [read[1] for read in channel.reads][:4] == [0, 0, 24, 24]


def test_second_lift_reaches_the_end_of_the_dac():
    channel = Channel(vos=-6.0 * MV)
    result = trim.trim(channel)
    assert (result.ofs_code, result.gain_code) == channel.best_codes()
    assert result.ofs_code == 16 + 12
    assert [read[1] for read in channel.reads][:6] == [0, 0, 24, 24, 31, 31]
    assert result.offset_mv == pytest.approx(-6.0 + 2 / 24, abs=1e-6)


def test_offset_past_the_dac_after_the_second_lift_fails():
    error = failed_trim(Channel(vos=-8.5 * MV))
    assert "offset code" in str(error)
    error = failed_trim(Channel(vos=-9.2 * MV))
    assert "clipped" in str(error)


def test_dac_of_the_wrong_polarity_fails():
    failed_trim(Channel(vos=3.0 * MV, dac_lsb=-0.5 * MV))


def test_dac_step_twice_nominal_fails():
    failed_trim(Channel(vos=5.0 * MV, dac_lsb=1.0 * MV))


def test_failed_retrim_returns_to_reset():
    session = trim.Trim(Channel(vos=2.0 * MV, gain_error=0.02))
    session.run()
    assert (session.ofs_code, session.gain_code) == (4, 8)
    session.instrument = Channel(vos=2.0 * MV, sign=-1)
    with pytest.raises(TrimError):
        session.run()
    assert (session.ofs_code, session.gain_code) == (0, 16)


# the 400 mA range

def range_400(vos, **options):
    return Channel(vos, span=trim.RANGE_400MA, **options)


def test_ranges_share_the_input_referred_dac_step():
    assert trim.RANGE_100MA.shunt_volts(100) == pytest.approx(25 * MV)
    assert trim.RANGE_400MA.shunt_volts(100) == pytest.approx(100 * MV)
    assert trim.RANGE_400MA.shunt_volts(10) == pytest.approx(10 * MV)
    assert trim.RANGE_400MA.nominal_gain * trim.RANGE_400MA.full_scale == pytest.approx(0.6)


def test_400ma_known_answer():
    channel = range_400(vos=1.3 * MV, gain_error=0.02)
    result = trim.trim(channel, trim.RANGE_400MA)
    # 1.3 mV plus the buffer's 2 mV over 6.12 V/V, corrected by three sink steps
    assert (result.ofs_code, result.gain_code) == (3, 8)
    assert (result.ofs_code, result.gain_code) == channel.best_codes()
    assert result.offset_mv == pytest.approx(1.3 + 2 / 6.12, abs=1e-6)
    assert result.gain_error_pct == pytest.approx(2.0, abs=1e-6)
    assert [read[0] for read in channel.reads] == [10, 80, 10, 80]


def test_400ma_starts_from_the_100ma_code():
    channel = range_400(vos=-2.2 * MV, gain_error=-0.01)
    result = trim.trim(channel, trim.RANGE_400MA, start_ofs=16 + 4)
    assert (result.ofs_code, result.gain_code) == channel.best_codes() == (16 + 4, 20)
    # the first line is read at the starting code, and it already holds
    assert [read[1] for read in channel.reads] == [20, 20]
    assert result.offset_mv == pytest.approx(-2.2 + 2 / 5.94, abs=1e-6)


@pytest.mark.parametrize("vos_mv", [-7.0, -4.1, -0.3, 0.0, 1.7, 4.4, 7.2])
@pytest.mark.parametrize("gain_error", [-0.035, 0.0, 0.03])
@pytest.mark.parametrize("start_ofs", [0, 3, 16 + 5])
def test_400ma_sweep_finds_the_best_codes(vos_mv, gain_error, start_ofs):
    channel = range_400(vos=vos_mv * MV, gain_error=gain_error)
    result = trim.trim(channel, trim.RANGE_400MA, start_ofs)
    assert (result.ofs_code, result.gain_code) == channel.best_codes()
    assert result.gain_error_pct == pytest.approx(gain_error * 100, abs=1e-6)


def test_400ma_channel_past_the_first_lift():
    # -7.3 mV leaves the 10% point at 18 mV, clipped, and +8 corrects only 4 mV of it
    channel = range_400(vos=-7.3 * MV)
    result = trim.trim(channel, trim.RANGE_400MA)
    assert [read[1] for read in channel.reads][:4] == [0, 0, 24, 24]
    assert result.ofs_code == channel.best_codes()[0] == 16 + 14
    assert result.offset_mv == pytest.approx(-7.3 + 2 / 6, abs=1e-6)


def test_400ma_clipped_start_code_is_lifted():
    channel = range_400(vos=-7.3 * MV)
    trim.trim(channel, trim.RANGE_400MA, start_ofs=5)
    assert [read[1] for read in channel.reads][:4] == [5, 5, 24, 24]


def test_400ma_swapped_sign_currents_fail():
    error = failed_trim(range_400(vos=-3.0 * MV, sign=-1))
    assert str(error).startswith("slope")


@pytest.mark.parametrize("bad", [None, math.nan, "0.06", 5.0, -0.01])
@pytest.mark.parametrize("at_call", [1, 2, 4])
def test_400ma_garbled_reading_fails(bad, at_call):
    channel = Garbled(bad, at_call=at_call, vos=2.1 * MV, span=trim.RANGE_400MA)
    error = failed_trim(channel, start_ofs=3)
    assert len(channel.reads) == at_call
    assert len(error.readings) == at_call - 1


def test_400ma_offset_past_the_dac_fails():
    error = failed_trim(range_400(vos=9.0 * MV))
    assert "offset code" in str(error)


def test_100ma_constants_refuse_a_400ma_channel():
    # read with the 100 mA range's shunt voltages, the slope looks right but every intercept
    # is a quarter of the true one, so the first code is -1 and the step reads 0.125 mV
    channel = range_400(vos=2.0 * MV)
    with pytest.raises(TrimError) as caught:
        trim.trim(channel)
    assert str(caught.value).startswith("measured offset step 0.125 mV")
