import math

import numpy as np
import pytest

from khasm import post
from test_measure import write_columns


def step_levels(time, rise_at, fall_at):
    return np.where((time >= rise_at) & (time < fall_at), 22.5e-3, 2.5e-3)


def step_run(tmp_path, tau_rise, tau_fall, rise_at=2.35e-6, fall_at=4.7e-6):
    time = np.linspace(0, 7.05e-6, 70501)
    out = np.full_like(time, 0.06)
    rising = (time >= rise_at) & (time < fall_at)
    out[rising] = 0.54 - 0.48 * np.exp(-(time[rising] - rise_at) / tau_rise)
    falling = time >= fall_at
    out[falling] = 0.06 + 0.48 * np.exp(-(time[falling] - fall_at) / tau_fall)
    write_columns(tmp_path / "step.txt", time, out, step_levels(time, rise_at, fall_at))
    return post.figures_step(tmp_path)


def test_step_overshoot_on_either_edge(tmp_path):
    time = np.linspace(0, 7.05e-6, 70501)
    vsh = step_levels(time, 2.35e-6, 4.7e-6)
    base = np.where(vsh > 10e-3, 0.54, 0.06)
    bump_up = 0.12 * np.exp(-(((time - 2.45e-6) / 20e-9) ** 2))
    write_columns(tmp_path / "step.txt", time, base + bump_up, vsh)
    assert post.figures_step(tmp_path)["overshoot_pct_fs"] == pytest.approx(20.0, abs=0.1)
    bump_down = 0.06 * np.exp(-(((time - 4.8e-6) / 20e-9) ** 2))
    write_columns(tmp_path / "step.txt", time, base - bump_down, vsh)
    assert post.figures_step(tmp_path)["overshoot_pct_fs"] == pytest.approx(10.0, abs=0.1)


def test_step_takes_the_slower_edge_in_both_orders(tmp_path):
    slow_rise = step_run(tmp_path, 40e-9, 10e-9)
    assert slow_rise["settle_ns"] == pytest.approx(40 * math.log(100), rel=0.02)
    assert slow_rise["settle_fall_ns"] == pytest.approx(10 * math.log(100), rel=0.05)
    slow_fall = step_run(tmp_path, 10e-9, 40e-9)
    assert slow_fall["settle_ns"] == pytest.approx(40 * math.log(100), rel=0.02)
    assert slow_fall["settle_rise_ns"] == pytest.approx(10 * math.log(100), rel=0.05)


def test_step_levels_read_too_soon_after_an_edge_fail(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        step_run(tmp_path, 10e-9, 10e-9, fall_at=4.5e-6)
    with pytest.raises(post.measure.MeasureError):
        step_run(tmp_path, 10e-9, 10e-9, rise_at=2e-6)


def test_settled_level_reads_the_window_before_its_end():
    time = np.linspace(0, 4e-6, 4001)
    ramp = time * 1e6
    # mean of t over 2.5 to 2.8 us, the samples past the end left out
    assert post.settled_level(time, ramp, 0.4e-6, 2.8e-6) == pytest.approx(2.65, abs=1e-6)
    assert post.settled_level(time, -ramp, 0.5e-6, 2.8e-6) == pytest.approx(-2.65, abs=1e-6)
    with pytest.raises(post.measure.MeasureError):
        post.settled_level(time, ramp, 0.6e-6, 2.8e-6)


def levels(code, bits, high=1.8):
    return [high * ((code >> bit) & 1) for bit in reversed(range(bits))]


def word(pair, ofs_code, gain_code):
    return pair << 10 | gain_code << 5 | ofs_code


def power_up_run(tmp_path, out_of_time, ofs_code=19, gain_code=24, ofs_400=5, gain_400=12, selected=0,
                 span=post.trim.RANGE_100MA, writes_at=(12.4e-6, 12.6e-6), end=15e-6):
    """Supply ramp to 10 us, 50% FS on the shunt from 10 us, the 100 mA range's pair written at 12.4 us and
    the 400 mA range's at 12.6 us, each on clock edges 10 ns and 30 ns after WE rises."""
    time = np.linspace(0, end, int(round(end / 0.25e-9)) + 1)
    vdd = np.minimum(time / 10e-6, 1.0) * 1.8
    vsh = np.where(time >= 10e-6, span.shunt_volts(50), 0.0)
    clk = np.zeros_like(time)
    we = np.zeros_like(time)
    for start in writes_at:
        we[(time >= start) & (time < start + 40e-9)] = 1.8
        for edge in (10e-9, 30e-9):
            clk[(time >= start + edge) & (time < start + edge + 10e-9)] = 1.8
    first = levels(word(0, ofs_code, gain_code), 11)
    second = levels(word(1, ofs_400, gain_400), 11)
    wdata = [np.where(time >= writes_at[1], b, np.where(time >= writes_at[0], a, 0.0)) for a, b in zip(first, second)]
    range_pin = np.full_like(time, 1.8 * selected)
    write_columns(tmp_path / "function.txt", time, out_of_time(time), vsh, vdd, clk, we, range_pin, *wdata)
    return post.figures_function(tmp_path)


def test_register_writes_read_each_edge_with_write_enable():
    time = np.arange(8) * 1e-9
    clk = np.array([0, 1.8, 0, 1.8, 0, 1.8, 1.8, 0])
    we = np.array([1.8, 1.8, 1.8, 1.8, 0, 0, 0, 0])
    wdata = [np.full(8, level) for level in levels(word(1, 3, 17), 11)]
    writes = post.register_writes(time, clk, we, wdata, 1.8)
    assert [at for at, _ in writes] == pytest.approx([1e-9, 3e-9])
    assert [written for _, written in writes] == [word(1, 3, 17)] * 2
    assert post.decoded(writes[0][1]) == (1, 3, 17)
    assert post.decoded(word(0, 17, 3)) == (0, 17, 3)
    with pytest.raises(post.measure.MeasureError):
        post.register_writes(time, clk, we, wdata[1:], 1.8)


def test_function_error_known_answer(tmp_path):
    # +1.5 mV of offset code and a gain of 1 + 8/384 on 12.5 mV: 0.343 V
    ideal = 24 * 14e-3 * (1 + 8 / 384)
    figures = power_up_run(tmp_path, lambda t: np.full_like(t, ideal + 0.006))
    assert figures["error_pct_fs"] == pytest.approx(1.0, abs=1e-3)
    assert (figures["range"], figures["ofs_code"], figures["gain_code"]) == (0, 19, 24)


def test_function_error_of_the_400ma_pair(tmp_path):
    # -2.5 mV of offset code and a gain of 6 (1 - 4/384) on 50 mV: 0.2850 V
    ideal = 6 * 47.5e-3 * (1 - 4 / 384)
    figures = power_up_run(tmp_path, lambda t: np.full_like(t, ideal - 0.003), selected=1, span=post.trim.RANGE_400MA)
    assert figures["error_pct_fs"] == pytest.approx(-0.5, abs=1e-3)
    assert (figures["range"], figures["ofs_code"], figures["gain_code"]) == (1, 5, 12)


def test_function_error_follows_the_offset_sign(tmp_path):
    # the same output read against -1.5 mV (sink code 3) lies 72 mV high
    ideal = 24 * 14e-3 * (1 + 8 / 384)
    figures = power_up_run(tmp_path, lambda t: np.full_like(t, ideal), ofs_code=3)
    assert figures["error_pct_fs"] == pytest.approx(24 * 3e-3 * (1 + 8 / 384) / 0.6 * 100, abs=1e-3)


def test_function_reads_the_pair_that_range_selects(tmp_path):
    # pairs swapped between the writes: the 100 mA range must still read the first write
    ideal = 24 * (12.5e-3 - 2.5e-3) * (1 - 4 / 384)
    figures = power_up_run(tmp_path, lambda t: np.full_like(t, ideal), ofs_code=5, gain_code=12,
                           ofs_400=19, gain_400=24)
    assert figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-3)
    assert (figures["ofs_code"], figures["gain_code"]) == (5, 12)


def test_power_up_peak_and_valid_time(tmp_path):
    # vdd passes 1.71 V at 9.5 us; out overshoots to 0.8 V at 9 us, then settles from 11 us
    def out(time):
        settling = 0.3 + 0.1 * np.exp(-np.maximum(time - 11e-6, 0) / 0.2e-6)
        spike = 0.8 * np.exp(-(((time - 9e-6) / 0.1e-6) ** 2))
        return np.where(time < 11e-6, 0.4, settling) + spike

    figures = power_up_run(tmp_path, out)
    assert figures["ramp_peak_v"] == pytest.approx(1.2, abs=0.01)
    # 11 us + 0.2 ln(0.1 / 0.006) us, counted from 9.5 us
    assert figures["valid_us"] == pytest.approx(1.5 + 0.2 * math.log(0.1 / 0.006), abs=0.01)


def test_write_settling_from_the_clock_edge(tmp_path):
    # 0.3 V at reset codes, then 0.36 V with a 20 ns time constant from the edge at 12.41 us
    def out(time):
        after = np.maximum(time - 12.41e-6, 0)
        return np.where(time < 12.41e-6, 0.3, 0.36 - 0.06 * np.exp(-after / 20e-9))

    figures = power_up_run(tmp_path, out)
    assert figures["write_settle_ns"] == pytest.approx(20 * math.log(0.06 / 0.006), abs=1.0)


def test_power_up_peak_after_the_ramp_is_not_counted(tmp_path):
    figures = power_up_run(tmp_path, lambda t: np.where((t > 10.2e-6) & (t < 10.4e-6), 0.9, 0.3))
    assert figures["ramp_peak_v"] == pytest.approx(0.3)


def test_write_before_the_supply_is_up_fails(tmp_path):
    time = np.linspace(0, 18e-6, 1801)
    ones = np.ones_like(time)
    early = np.where(time >= 5e-6, 1.8, 0.0)
    columns = [0.3 * ones, 12.5e-3 * ones, np.minimum(time / 10e-6, 1.0) * 1.8, early, early, 0 * ones] + [0 * ones] * 11
    write_columns(tmp_path / "function.txt", time, *columns)
    with pytest.raises(post.measure.MeasureError):
        post.figures_function(tmp_path)


def test_levels_read_too_soon_after_the_load_or_a_write_fail(tmp_path):
    flat = lambda t: np.full_like(t, 0.3)
    assert power_up_run(tmp_path, flat)["out_v"] == pytest.approx(0.3)
    # the reset level from 11.5 us, 1.5 us after the load steps on
    with pytest.raises(post.measure.MeasureError):
        power_up_run(tmp_path, flat, writes_at=(11.8e-6, 12.0e-6))
    # the final level from 14.2 us, 1.57 us after the last write
    with pytest.raises(post.measure.MeasureError):
        power_up_run(tmp_path, flat, end=14.5e-6)


def overload_run(tmp_path, clip, tau, end=14.4e-6):
    time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    on = (time >= 2.35e-6) & (time < 12.35e-6)
    vsh = np.where(on, 62.5e-3, 12.5e-3)
    out = np.where(on, clip, 0.3)
    after = time >= 12.35e-6
    out[after] = 0.3 + (clip - 0.3) * np.exp(-(time[after] - 12.35e-6) / tau)
    write_columns(tmp_path / "overload.txt", time, out, vsh)
    return post.figures_overload(tmp_path)


def test_overload_clip_and_recovery(tmp_path):
    figures = overload_run(tmp_path, 1.6, 50e-9)
    assert figures["clip_v"] == pytest.approx(1.6)
    assert figures["recovery_ns"] == pytest.approx(50 * math.log(1.3 / 0.006), rel=0.02)
    assert overload_run(tmp_path, 0.9, 20e-9)["recovery_ns"] == pytest.approx(20 * math.log(0.6 / 0.006), rel=0.05)


def test_overload_run_ending_soon_after_the_overload_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        overload_run(tmp_path, 1.6, 50e-9, end=13.5e-6)


def dropout_run(tmp_path, tau, supply=1.8, lowest=0.0, end=39.35e-6):
    time = np.linspace(0, end, int(round(end / 10e-9)) + 1)
    vdd = np.interp(time, [0, 2.35e-6, 3.35e-6, 23.35e-6, 24.35e-6], [supply, supply, lowest, lowest, supply])
    out = np.full_like(time, 0.3)
    out[(time > 2.35e-6) & (time < 24.35e-6)] = 0.0
    after = time >= 24.35e-6
    out[after] = 0.3 - 0.3 * np.exp(-(time[after] - 24.35e-6) / tau)
    write_columns(tmp_path / "dropout.txt", time, out, vdd)
    return post.figures_dropout(tmp_path)


def test_dropout_valid_time_from_the_supply_return(tmp_path):
    figures = dropout_run(tmp_path, 0.5e-6)
    assert figures["out_before_v"] == pytest.approx(0.3)
    # vdd passes 1.71 V at 24.3 us of a ramp that ends at 24.35 us
    assert figures["valid_us"] == pytest.approx(0.5 * math.log(50) + 0.05, rel=0.02)
    assert dropout_run(tmp_path, 1e-6, supply=1.71)["valid_us"] == pytest.approx(math.log(50) + 0.003, rel=0.02)


def test_dropout_without_a_loss_of_supply_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        dropout_run(tmp_path, 0.5e-6, lowest=1.0)


def test_dropout_that_never_settles_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        dropout_run(tmp_path, 5e-6)


def test_dropout_missing_or_garbled_run_fails(tmp_path):
    assert post.main(["post", "dropout", str(tmp_path)]) == 1
    (tmp_path / "dropout.txt").write_text("0 0.3 0 1.8\n1e-8 garbled 1e-8 1.8\n")
    assert post.main(["post", "dropout", str(tmp_path)]) == 1


def test_ac_chain_figures(tmp_path):
    freq = np.logspace(3, 9, 601)
    vsh = np.ones(len(freq), dtype=complex)
    v_rg = 1 / (1 + 1j * freq / 8e6)
    outr = v_rg * 24 / (1 + 1j * freq / 20e6)
    out = outr / (1 + 1j * freq / 10e6)
    write_columns(tmp_path / "ac.txt", freq, out, vsh, v_rg, outr, outr)
    figures = post.figures_ac(tmp_path)
    assert figures["loop_mhz"] == pytest.approx(8, rel=0.01)
    assert figures["d_mhz"] == pytest.approx(20, rel=0.01)
    assert figures["buffer_mhz"] == pytest.approx(10, rel=0.01)
    assert figures["gain_vv"] == pytest.approx(24, rel=1e-3)


@pytest.mark.parametrize("range_pin, gain", [(0.0, 24), (1.8, 6)])
def test_ripple_known_answer(tmp_path, range_pin, gain):
    freq = np.logspace(5, 7, 21)
    out = np.full(21, gain * 1e-2 + 0j)
    rail = np.ones(21) + 0j
    write_columns(tmp_path / "ripple_op.txt", np.zeros(1), [range_pin], [1.8])
    write_columns(tmp_path / "ripple.txt", freq, out, rail)
    assert post.figures_ripple(tmp_path)["rejection_db"] == pytest.approx(40.0, abs=1e-6)


def test_ripple_without_its_operating_point_fails(tmp_path):
    freq = np.logspace(5, 7, 21)
    write_columns(tmp_path / "ripple.txt", freq, np.full(21, 0.24 + 0j), np.ones(21) + 0j)
    assert post.main(["post", "ripple", str(tmp_path)]) == 1


def test_supply_sign(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    write_columns(tmp_path / "supply.txt", time, np.full_like(time, -0.8e-3))
    assert post.figures_supply(tmp_path)["idd_ma"] == pytest.approx(0.8)


def test_missing_run_file_fails(tmp_path):
    assert post.main(["post", "ac", str(tmp_path)]) == 1
    assert post.main(["post", "nobench", str(tmp_path)]) == 2


def test_garbled_run_file_fails(tmp_path, capsys):
    row = " ".join(["0 0.1"] * 17)
    (tmp_path / "function.txt").write_text(row + "\n" + row.replace("0.1", "garbled", 1) + "\n")
    assert post.main(["post", "function", str(tmp_path)]) == 1


def ota_levels(tmp_path, gain_of, level=None):
    if level is None:
        level = np.arange(0.05, 1.75001, 0.02)
    write_columns(tmp_path / "headroom_ota.txt", level, gain_of(level))


def loop_sweep(tmp_path):
    load_pct = np.linspace(5, 100, 96)
    gate = 1.2 - 0.005 * (load_pct - 5)
    outr = 0.6 * load_pct / 100
    x4 = np.full_like(load_pct, 1.1)
    d = x4 - 0.1 - 0.002 * load_pct
    # 100 uA in rg1 at full scale
    write_columns(tmp_path / "headroom_loop.txt", load_pct, gate, load_pct * 0.5e-3, outr, x4, d)


def ramp_gain(low, high, slope_db=200, peak_db=80):
    """Gain of 70 dB at low and high, rising slope_db per volt inside up to peak_db."""
    def gain_of(level):
        gain_db = np.minimum(70 + slope_db * np.minimum(level - low, high - level), peak_db)
        return 10 ** (gain_db / 20)
    return gain_of


def test_headroom_window_and_margins(tmp_path):
    loop_sweep(tmp_path)
    ota_levels(tmp_path, ramp_gain(0.3, 1.4), level=np.arange(0.05, 1.75001, 0.005))
    figures = post.figures_headroom(tmp_path)
    assert figures["swing_low_v"] == pytest.approx(0.3, abs=1e-4)
    assert figures["swing_high_v"] == pytest.approx(1.4, abs=1e-4)
    assert figures["gate_5_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["gate_100_v"] == pytest.approx(1.2 - 5.0 * 0.095, abs=1e-6)
    assert figures["margin_low_v"] == pytest.approx(0.725 - 0.3, abs=1e-4)
    assert figures["margin_high_v"] == pytest.approx(0.2, abs=1e-4)
    assert figures["ipass_100_ua"] == pytest.approx(100.0, rel=1e-6)
    assert figures["d_pass_100_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["d_cascode_100_v"] == pytest.approx(0.8 - 0.6, abs=1e-6)


def test_headroom_edges_between_grid_points(tmp_path):
    # on the 20 mV grid the nearest levels inside are 0.33 V and 1.39 V, 19 mV and 17 mV away
    loop_sweep(tmp_path)
    ota_levels(tmp_path, ramp_gain(0.311, 1.407))
    figures = post.figures_headroom(tmp_path)
    assert figures["swing_low_v"] == pytest.approx(0.311, abs=1e-4)
    assert figures["swing_high_v"] == pytest.approx(1.407, abs=1e-4)
    assert figures["margin_low_v"] == pytest.approx(0.725 - 0.311, abs=1e-4)
    assert figures["margin_high_v"] == pytest.approx(1.407 - 1.2, abs=1e-4)


def test_headroom_takes_the_widest_window():
    level = np.linspace(0, 1, 101)
    # 80 dB inside, 20 dB outside: each edge lies a sixth of a step beyond the last level inside
    for narrow, wide, edges in (((0.1, 0.2), (0.4, 0.9), (0.41, 0.89)), ((0.75, 0.85), (0.1, 0.6), (0.11, 0.59))):
        inside = ((level > narrow[0]) & (level < narrow[1])) | ((level > wide[0]) & (level < wide[1]))
        low, high = post.ota_swing(level, np.where(inside, 1e4, 10), 70)
        assert (low, high) == pytest.approx((edges[0] - 0.01 / 6, edges[1] + 0.01 / 6))


def test_headroom_without_gain_fails(tmp_path):
    loop_sweep(tmp_path)
    ota_levels(tmp_path, lambda level: np.full_like(level, 100.0))
    assert post.main(["post", "headroom", str(tmp_path)]) == 1


def test_headroom_level_left_unset_fails(tmp_path):
    loop_sweep(tmp_path)
    ota_levels(tmp_path, lambda level: np.where(np.isclose(level, 0.91), 0.0, ramp_gain(0.3, 1.4)(level)))
    assert post.main(["post", "headroom", str(tmp_path)]) == 1


def test_headroom_without_levels_fails(tmp_path):
    loop_sweep(tmp_path)
    assert post.main(["post", "headroom", str(tmp_path)]) == 1


def test_headroom_garbled_levels_fail(tmp_path):
    loop_sweep(tmp_path)
    ota_levels(tmp_path, ramp_gain(0.3, 1.4))
    path = tmp_path / "headroom_ota.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " garbled"
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["post", "headroom", str(tmp_path)]) == 1


def buffer_run(tmp_path, response, out_dc=6.05e-3, tap_dc=6e-3):
    freq = np.logspace(3, math.log10(2e9), 250)
    write_columns(tmp_path / "buffer_op.txt", np.array([1.0]), [out_dc], [tap_dc])
    write_columns(tmp_path / "buffer_ac.txt", freq, response(1j * freq), np.ones(len(freq)) + 0j)


def test_buffer_ac_single_pole(tmp_path):
    buffer_run(tmp_path, lambda s: 1 / (1 + s / 12e6))
    figures = post.figures_buffer_ac(tmp_path)
    assert figures["bw_mhz"] == pytest.approx(12.0, rel=0.01)
    assert figures["peak_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["error_uv"] == pytest.approx(50.0, abs=1e-6)


def test_buffer_ac_peaking_and_negative_error(tmp_path):
    # two poles with q = 1 at 10 MHz: 1.25 dB of peaking, -3 dB at 1.272 f0
    buffer_run(tmp_path, lambda s: 1 / (1 + s / 10e6 + (s / 10e6) ** 2), out_dc=5.9e-3)
    figures = post.figures_buffer_ac(tmp_path)
    assert figures["bw_mhz"] == pytest.approx(10 * math.sqrt(0.5 + math.sqrt(1.25)), rel=0.01)
    assert figures["peak_db"] == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.02)
    assert figures["error_uv"] == pytest.approx(-100.0, abs=1e-6)


def test_buffer_ac_rejects_a_buffer_that_does_not_follow(tmp_path):
    buffer_run(tmp_path, lambda s: 0.5 / (1 + s / 12e6))
    assert post.main(["post", "buffer_ac", str(tmp_path)]) == 1


def test_buffer_ac_missing_or_garbled_operating_point_fails(tmp_path):
    buffer_run(tmp_path, lambda s: 1 / (1 + s / 12e6))
    (tmp_path / "buffer_op.txt").unlink()
    assert post.main(["post", "buffer_ac", str(tmp_path)]) == 1
    (tmp_path / "buffer_op.txt").write_text("1 0.006 1 garbled\n")
    assert post.main(["post", "buffer_ac", str(tmp_path)]) == 1


def range_change_run(tmp_path, tau_up, tau_down, edges=((2.7e-6, 1.8), (5.05e-6, 0.0)), writes_at=(0.1e-6, 0.3e-6),
                     points=14801):
    time = np.linspace(0, 7.4e-6, points)
    range_pin = np.zeros_like(time)
    for at, level in edges:
        range_pin[time >= at] = level
    we = np.zeros_like(time)
    for start in writes_at:
        we[(time >= start) & (time < start + 40e-9)] = 1.8
    out = np.full_like(time, 0.3)
    up = (time >= 2.7e-6) & (time < 5.05e-6)
    out[up] = 0.075 + 0.225 * np.exp(-(time[up] - 2.7e-6) / tau_up)
    down = time >= 5.05e-6
    out[down] = 0.3 - 0.225 * np.exp(-(time[down] - 5.05e-6) / tau_down)
    write_columns(tmp_path / "range_change.txt", time, out, range_pin, np.full_like(time, 1.8), we)
    return post.figures_range_change(tmp_path)


def test_range_change_takes_the_slower_direction_in_both_orders(tmp_path):
    slow_up = range_change_run(tmp_path, 40e-9, 10e-9)
    assert slow_up["settle_ns"] == pytest.approx(40 * math.log(0.225 / 0.006), rel=0.02)
    assert slow_up["settle_down_ns"] == pytest.approx(10 * math.log(0.225 / 0.006), rel=0.05)
    slow_down = range_change_run(tmp_path, 10e-9, 40e-9)
    assert slow_down["settle_ns"] == pytest.approx(40 * math.log(0.225 / 0.006), rel=0.02)
    assert slow_down["settle_up_ns"] == pytest.approx(10 * math.log(0.225 / 0.006), rel=0.05)
    assert slow_down["out_100_v"] == pytest.approx(0.3)
    assert slow_down["out_400_v"] == pytest.approx(0.075, abs=1e-4)


def test_range_change_settles_between_coarse_points(tmp_path):
    # 10 ns points: the band is crossed at 145.0 ns, and the next point after it lies at 150 ns
    figures = range_change_run(tmp_path, 40e-9, 10e-9, points=741)
    assert figures["settle_ns"] == pytest.approx(40 * math.log(0.225 / 0.006), abs=0.5)


def test_range_change_levels_read_too_soon_after_a_write_fail(tmp_path):
    # the last write at 0.5 us leaves 1.9 us before the 100 mA range's window
    with pytest.raises(post.measure.MeasureError):
        range_change_run(tmp_path, 10e-9, 10e-9, writes_at=(0.1e-6, 0.5e-6))
    # a write after the range rises
    with pytest.raises(post.measure.MeasureError):
        range_change_run(tmp_path, 10e-9, 10e-9, writes_at=(0.1e-6, 3e-6))
    with pytest.raises(post.measure.MeasureError):
        range_change_run(tmp_path, 10e-9, 10e-9, writes_at=())


def test_range_change_without_a_fall_fails(tmp_path):
    with pytest.raises(post.measure.MeasureError):
        range_change_run(tmp_path, 10e-9, 10e-9, edges=((2e-6, 1.8),))
