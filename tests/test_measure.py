import math

import numpy as np
import pytest

from khasm import measure


def write_columns(path, scale, *vectors):
    columns = [scale]
    for vector in vectors:
        vector = np.asarray(vector)
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    # wrdata repeats the scale before every vector
    rows = np.column_stack(columns[1:])
    np.savetxt(path, rows)


def test_bandwidth_of_first_order_pole():
    freq = np.logspace(3, 9, 601)
    response = 24 / (1 + 1j * freq / 4e6)
    assert measure.bandwidth(freq, response) == pytest.approx(4e6, rel=0.01)


def test_bandwidth_needs_a_fall():
    freq = np.logspace(3, 5, 50)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, np.ones(50))


def two_pole_loop(freq, dc_gain=1000, pole1=1e4, pole2=50e6):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(2, 10, 2001)
    unity, margin = measure.phase_margin(freq, two_pole_loop(freq))
    fine = np.logspace(6, 8, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole_loop(fine)) - 1))]
    exact_margin = 180 + math.degrees(np.angle(two_pole_loop(np.array([exact])))[0])
    assert unity == pytest.approx(exact, rel=0.005)
    assert margin == pytest.approx(exact_margin, abs=0.3)
    assert 50 < margin < 90


def test_phase_margin_sees_a_lower_margin_with_a_lower_pole():
    freq = np.logspace(2, 10, 2001)
    _, wide = measure.phase_margin(freq, two_pole_loop(freq, pole2=100e6))
    _, narrow = measure.phase_margin(freq, two_pole_loop(freq, pole2=10e6))
    assert narrow < wide - 20


def test_probe_combination_recovers_the_loop_gain():
    freq = np.logspace(3, 9, 301)
    s = 1j * freq
    gain = 3000 / (1 + s / 1e4)
    z_out = 50e3 / (1 + s / 1e8)
    z_load = 1 / (s * 1e-12) + 2e3

    # voltage injection: v_load - v_driver = 1
    current = 1 / (z_load + gain * z_load + z_out)
    v_load = current * z_load
    v_driver = v_load - 1

    # current injection: one ampere into the joined node
    v_node = 1 / (1 / z_load + (1 + gain) / z_out)
    i_probe = -v_node / z_load

    expected = gain * z_load / (z_load + z_out)
    result = measure.loop_gain_from_probe(v_driver, v_load, i_probe)
    assert np.allclose(result, expected, rtol=1e-9)


def exponential_step(tau, start, final, t_step=1e-6, end=3e-6):
    time = np.linspace(0, end, 30001)
    value = np.where(time < t_step, start, final + (start - final) * np.exp(-(time - t_step) / tau))
    return time, value


@pytest.mark.parametrize("start, final", [(0.06, 0.54), (0.54, 0.06)])
def test_settling_of_an_exponential_in_both_directions(start, final):
    time, value = exponential_step(20e-9, start, final)
    settle = measure.settling_time(time, value, 1e-6, start, final)
    assert settle == pytest.approx(20e-9 * math.log(100), rel=0.01)


@pytest.mark.parametrize("start, final", [(0.06, 0.54), (0.54, 0.06)])
def test_settling_entry_read_between_coarse_samples(start, final):
    # 10 ns samples: the band is entered at 184.2 ns, and the next sample after it lies at 190 ns
    time = np.arange(0, 1e-6, 10e-9)
    value = final + (start - final) * np.exp(-time / 40e-9)
    settle = measure.settling_time(time, value, 0, start, final)
    assert settle == pytest.approx(40e-9 * math.log(100), abs=0.5e-9)


def test_settling_entry_from_above_onto_the_far_side_of_final():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([1.0, 0.8, 0.495, 0.5])
    # the upper edge of the band, 0.51, is crossed at 1 + 0.29 / 0.305
    assert measure.settling_time(time, value, 0, 1.0, 0.5, absolute=0.01) == pytest.approx(1 + 0.29 / 0.305)


def test_settling_that_never_settles_fails():
    time, value = exponential_step(5e-6, 0.06, 0.54)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 1e-6, 0.06, 0.54)


def test_rms_of_a_flat_density():
    freq = np.logspace(2, 8, 121)
    density = np.full_like(freq, 10e-9)
    expected = 10e-9 * math.sqrt(5e6 - 1e3)
    assert measure.rms_noise(freq, density, 1e3, 5e6) == pytest.approx(expected, rel=0.002)


def test_rms_needs_the_whole_band():
    freq = np.logspace(4, 8, 50)
    with pytest.raises(measure.MeasureError):
        measure.rms_noise(freq, np.ones(50), 1e3, 5e6)


def test_read_wrdata_complex_and_real(tmp_path):
    freq = np.array([1e3, 1e4, 1e5])
    out = np.array([1 + 2j, 3 - 1j, 0.5j])
    vsh = np.array([1.0, 1.0, 1.0]) + 0j
    write_columns(tmp_path / "ac.txt", freq, out, vsh)
    scale, (first, second) = measure.read_wrdata(tmp_path / "ac.txt", 2)
    assert np.allclose(scale, freq)
    assert np.allclose(first, out)
    assert np.allclose(second, vsh)

    time = np.array([0.0, 1e-9, 2e-9])
    write_columns(tmp_path / "tran.txt", time, np.array([0.1, 0.2, 0.3]))
    scale, (value,) = measure.read_wrdata(tmp_path / "tran.txt", 1)
    assert np.allclose(value, [0.1, 0.2, 0.3])


@pytest.mark.parametrize("text", [
    "",
    "1.0 2.0\n2.0 nan-ish\n",
    "1.0 2.0\n2.0\n",
    "1.0 2.0 3.0 4.0\n2.0 2.0 3.0 4.0\n",
    "2.0 1.0\n1.0 1.0\n",
    "1.0 nan\n2.0 1.0\n",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_rise_time_interpolates():
    time = np.linspace(0, 10e-6, 11)
    assert measure.rise_time(time, time / 10e-6 * 1.8, 1.71) == pytest.approx(9.5e-6)


def test_rise_time_never_reached_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(time, np.full_like(time, 1.0), 1.71)


def test_settling_time_in_an_absolute_band():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.3 + 0.3 * np.exp(-time / 1e-6)
    assert measure.settling_time(time, value, 0, 0.6, 0.3, absolute=0.006) == pytest.approx(
        1e-6 * math.log(50), rel=0.01)


def test_phase_lag_of_a_single_pole():
    freq = np.logspace(3, 9, 601)
    response = 2.0 / (1 + 1j * freq / 8e6)
    assert measure.phase_lag(freq, response, 45) == pytest.approx(8e6, rel=0.01)
    assert measure.phase_lag(freq, response, 60) == pytest.approx(8e6 * math.tan(math.radians(60)), rel=0.01)


def test_phase_lag_of_a_rising_response():
    # a pole at 10 MHz and a zero at 40 MHz: the magnitude never falls 3 dB, the lag passes 45 deg
    freq = np.logspace(3, 9, 601)
    response = (1 + 1j * freq / 40e6) / (1 + 1j * freq / 10e6) ** 2
    assert measure.phase_lag(freq, response, 45) < 10e6


def test_phase_lag_that_never_comes_fails():
    freq = np.logspace(3, 9, 601)
    with pytest.raises(measure.MeasureError):
        measure.phase_lag(freq, 1 / (1 + 1j * freq / 1e12), 45)
    with pytest.raises(measure.MeasureError):
        measure.phase_lag(freq, np.zeros(601, dtype=complex), 45)


def test_gain_window_interpolates_both_edges():
    level = np.arange(0.0, 1.001, 0.1)
    gain_db = np.array([40, 60, 75, 80, 80, 80, 80, 80, 65, 50, 40], dtype=float)
    low, high = measure.gain_window(level, gain_db, 70)
    assert low == pytest.approx(0.1 + 0.1 * 10 / 15)
    assert high == pytest.approx(0.7 + 0.1 * 10 / 15)


def test_gain_window_widest_in_both_orders():
    level = np.arange(0.0, 1.001, 0.1)
    short_first = np.array([40, 80, 40, 80, 80, 80, 80, 40, 40, 40, 40], dtype=float)
    for gain_db, expected in ((short_first, (0.25, 0.65)), (short_first[::-1], (0.35, 0.75))):
        assert measure.gain_window(level, gain_db, 60) == pytest.approx(expected)


def test_gain_window_at_the_end_of_the_sweep():
    level = np.linspace(0.2, 1.0, 5)
    assert measure.gain_window(level, np.array([80, 80, 80, 60, 40.0]), 70) == pytest.approx((0.2, 0.7))


@pytest.mark.parametrize("level, gain_db", [
    (np.linspace(0, 1, 5), np.full(5, 50.0)),
    (np.linspace(0, 1, 5), np.array([50, 80, np.nan, 80, 50])),
    (np.array([0, 0.2, 0.2, 0.6, 0.8]), np.array([50, 80, 80, 80, 50.0])),
    (np.linspace(0, 1, 5), np.array([50, 80, 80, 50.0])),
])
def test_gain_window_refuses_bad_input(level, gain_db):
    with pytest.raises(measure.MeasureError):
        measure.gain_window(level, gain_db, 70)
