"""Figures of the transistor benches, printed as 'name = value' for signoff.

Each bench deck writes its vectors with wrdata into its run folder; this reads
them back after the run.  Usage: python3 -m khasm.post BENCH [RUN_FOLDER]
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from khasm import measure, trim

FULL_SCALE = 0.6
VDD_MIN = 1.71
SHUNT = 0.25
RG_UNIT = 500.0


def figures_ac(folder):
    freq, (out, vsh, v_rg, outr, tap) = measure.read_wrdata(folder / "ac.txt", 5)
    response = out / vsh
    return {
        "bw_mhz": measure.bandwidth(freq, response) / 1e6,
        "gain_vv": abs(response[0]),
        # the chain's stages: loop to the whole of rg, rg current to OUTR through D, buffer. The rail's
        # inductance lifts the rg drop above the loop's crossover, so the loop's pole is read at 45 deg.
        "loop_mhz": measure.phase_lag(freq, v_rg / vsh, 45) / 1e6,
        "d_mhz": measure.bandwidth(freq, outr / v_rg) / 1e6,
        "buffer_mhz": measure.bandwidth(freq, out / tap) / 1e6,
    }


def probe_loop_gain(folder, extra=0):
    freq, (v_driver, v_load, *rest) = measure.read_wrdata(folder / "tv.txt", 2 + extra)
    freq_i, (i_probe,) = measure.read_wrdata(folder / "ti.txt", 1)
    if len(freq_i) != len(freq) or np.any(freq_i != freq):
        raise measure.MeasureError("the two probe runs have different sweeps")
    return freq, measure.loop_gain_from_probe(v_driver, v_load, i_probe), v_driver, rest


def loop_figures(freq, gain):
    unity, margin = measure.phase_margin(freq, gain)
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6, "loop_gain_db": 20 * math.log10(abs(gain[0]))}


def figures_loop(folder):
    freq, gain, v_driver, (v_inn,) = probe_loop_gain(folder, extra=1)
    figures = loop_figures(freq, gain)
    # ota input is sn - inn with sn quiet, so its gain is -v(driver)/v(inn)
    figures["ota_gain_db"] = 20 * math.log10(abs(v_driver[0] / v_inn[0]))
    return figures


def figures_buffer(folder):
    freq, gain, _, _ = probe_loop_gain(folder)
    return loop_figures(freq, gain)


def figures_buffer_ac(folder):
    _, (out_dc, tap_dc) = measure.read_wrdata(folder / "buffer_op.txt", 2)
    freq, (out, tap) = measure.read_wrdata(folder / "buffer_ac.txt", 2)
    response = out / tap
    # the -3 dB point is relative to the first point, so a buffer that does not follow stops here
    if not 0.9 < abs(response[0]) < 1.1:
        raise measure.MeasureError(f"the buffer's low-frequency gain is {abs(response[0]):.3g}, not 1")
    magnitude = np.abs(response)
    return {
        "bw_mhz": measure.bandwidth(freq, response) / 1e6,
        "peak_db": 20 * math.log10(magnitude.max() / magnitude[0]),
        "error_uv": (out_dc[0] - tap_dc[0]) * 1e6,
    }


# a level is read over a window that starts 2 us after its event, because the range switch's
# tail takes about 1 us to decay
SETTLING = 2e-6
LEVEL_WINDOW = 0.3e-6


def pulse(time, vsh):
    """Start and end of the one pulse of the shunt voltage, with the last samples before each edge."""
    middle = (vsh.min() + vsh.max()) / 2
    above = vsh > middle
    edges = np.nonzero(np.diff(above.astype(int)))[0]
    if len(edges) != 2 or not above[edges[0] + 1] or above[edges[1] + 1]:
        raise measure.MeasureError("the load does not step up once and down once")
    return edges


def settled_level(time, value, event, end):
    """Mean of value over the window that ends at end, which must start 2 us after event."""
    start = end - LEVEL_WINDOW
    if start < event + SETTLING:
        raise measure.MeasureError(f"a level is read from {start * 1e6:.4g} us, less than "
                                   f"{SETTLING * 1e6:g} us after its event at {event * 1e6:.4g} us")
    held = time <= end
    return measure.mean_after(time[held], value[held], start)


def figures_step(folder):
    time, (out, vsh) = measure.read_wrdata(folder / "step.txt", 2)
    edges = pulse(time, vsh)
    t_rise, t_fall = time[edges[0]], time[edges[1]]
    first = time < t_fall
    low = settled_level(time, out, time[0], t_rise)
    high = settled_level(time, out, t_rise, t_fall)
    low_end = settled_level(time, out, t_fall, time[-1])
    rise = measure.settling_time(time[first], out[first], t_rise, low, high)
    fall = measure.settling_time(time, out, t_fall, high, low_end)
    overshoot = max(out[first].max() - high, low_end - out[time >= t_fall].min())
    return {
        "settle_ns": max(rise, fall) * 1e9,
        "settle_rise_ns": rise * 1e9,
        "settle_fall_ns": fall * 1e9,
        "overshoot_pct_fs": overshoot / FULL_SCALE * 100,
    }


def figures_supply(folder):
    time, (current,) = measure.read_wrdata(folder / "supply.txt", 1)
    # ngspice gives a source's current into its positive node
    return {"idd_ma": -measure.mean_after(time, current, 0.5 * time[-1]) * 1e3}


def figures_noise(folder):
    freq, (density,) = measure.read_wrdata(folder / "noise.txt", 1)
    # input source is the load current: referred to the shunt's voltage
    return {"vn_uv": measure.rms_noise(freq, density, 1e3, 5e6) * SHUNT * 1e6}


def selected_range(range_pin, supply):
    """The range that the RANGE pin's level selects."""
    return trim.RANGES[int(range_pin > supply / 2)]


def figures_ripple(folder):
    _, (range_pin, supply) = measure.read_wrdata(folder / "ripple_op.txt", 2)
    freq, (out, rail) = measure.read_wrdata(folder / "ripple.txt", 2)
    at = np.argmin(np.abs(freq - 1e6))
    if abs(freq[at] - 1e6) > 1:
        raise measure.MeasureError("the ripple run has no point at 1 MHz")
    referred = abs(out[at]) / selected_range(range_pin[0], supply[0]).nominal_gain
    return {"rejection_db": 20 * math.log10(abs(rail[at]) / referred)}


WDATA_BITS = 11


def register_writes(time, clk, we, wdata, supply):
    """(time, word) of every write: WDATA (bit 10 first) at each rising clock edge with WE high."""
    if len(wdata) != WDATA_BITS:
        raise measure.MeasureError(f"{len(wdata)} WDATA lines, not {WDATA_BITS}")
    half = supply / 2
    edges = np.nonzero((clk[:-1] < half) & (clk[1:] >= half))[0] + 1
    writes = []
    for index in edges:
        if we[index] > half:
            word = int("".join(str(int(line[index] > half)) for line in wdata), 2)
            writes.append((time[index], word))
    return writes


def decoded(word):
    """Pair, offset code and gain code of a written word."""
    return word >> 10, word & 31, word >> 5 & 31


def ideal_out(vsh, ofs_code, gain_code, span=trim.RANGE_100MA):
    """OUT of an ideal channel at a pair of codes."""
    return span.nominal_gain * (vsh + trim.ofs_value(ofs_code) * trim.OFS_LSB) * trim.gain_ratio(gain_code)


def supply_up_level(supply):
    """Level at which VDD counts as up: 1.71 V, or a few mV under a supply that settles short of it."""
    # a 1.71 V corner's supply sits a few mV short of 1.71 V behind its source resistance
    return min(VDD_MIN, supply - 0.005)


def figures_function(folder):
    time, (out, vsh, vdd, clk, we, range_pin, *wdata) = measure.read_wrdata(folder / "function.txt", 17)
    supply = vdd[-1]
    span = selected_range(range_pin[-1], supply)
    selected = trim.RANGES.index(span)
    every_write = register_writes(time, clk, we, wdata, supply)
    writes = [(at, word) for at, word in every_write if decoded(word)[0] == selected]
    if not writes:
        raise measure.MeasureError(f"no write reaches the pair of range {selected}")
    write, word = writes[-1]
    # the pair's first edge of its last burst of writes
    edge = min(at for at, other in writes if other == word and at > write - 0.1e-6)
    _, ofs_code, gain_code = decoded(word)

    last_write = every_write[-1][0]
    vout = settled_level(time, out, last_write, time[-1])
    vin = settled_level(time, vsh, last_write, time[-1])

    supply_up = measure.rise_time(time, vdd, supply_up_level(supply))
    load_on = measure.rise_time(time, vsh, 0.5 * vin)
    ramp = time < load_on

    # reset codes until the first write, then the written pairs
    first_write = measure.rise_time(time, we, supply / 2)
    if first_write < supply_up + 2e-6:
        raise measure.MeasureError("the write comes less than 2 us after the supply")
    before = time < first_write
    reset_level = settled_level(time[before], out[before], load_on, first_write)
    band = 0.01 * FULL_SCALE
    return {
        "error_pct_fs": (vout - ideal_out(vin, ofs_code, gain_code, span)) / FULL_SCALE * 100,
        "out_v": vout,
        "range": selected,
        "ofs_code": ofs_code,
        "gain_code": gain_code,
        "ramp_peak_v": out[ramp].max(),
        "valid_us": measure.settling_time(time[before], out[before], supply_up, out[0], reset_level,
                                          absolute=band) * 1e6,
        "write_settle_ns": measure.settling_time(time, out, edge, reset_level, vout, absolute=band) * 1e9,
    }


def figures_overload(folder):
    time, (out, vsh) = measure.read_wrdata(folder / "overload.txt", 2)
    edges = pulse(time, vsh)
    t_start, t_end = time[edges[0]], time[edges[1]]
    if time[-1] < t_end + SETTLING:
        raise measure.MeasureError("the run ends less than 2 us after the overload")
    before = settled_level(time, out, time[0], t_start)
    during = (time > t_start) & (time < t_end)
    return {
        "clip_v": out[during].max(),
        "recovery_ns": measure.settling_time(time, out, t_end, out[edges[1]], before,
                                             absolute=0.01 * FULL_SCALE) * 1e9,
    }


def figures_range_change(folder):
    time, (out, range_pin, vdd, we) = measure.read_wrdata(folder / "range_change.txt", 4)
    half = vdd[-1] / 2
    high = range_pin > half
    edges = np.nonzero(np.diff(high.astype(int)))[0]
    if len(edges) != 2 or high[edges[0]] or not high[edges[0] + 1] or high[edges[1] + 1]:
        raise measure.MeasureError("the range does not rise once and fall once")
    t_up, t_down = time[edges[0] + 1], time[edges[1] + 1]
    enabled = np.nonzero(we > half)[0]
    if len(enabled) == 0 or time[enabled[-1]] > t_up:
        raise measure.MeasureError("the code pairs are not written before the range rises")
    band = 0.01 * FULL_SCALE

    # each range's own level at the end of its stretch
    low_range = settled_level(time, out, time[enabled[-1]], t_up)
    high_range = settled_level(time, out, t_up, t_down)
    low_again = settled_level(time, out, t_down, time[-1])
    held = time < t_down
    up = measure.settling_time(time[held], out[held], t_up, low_range, high_range, absolute=band)
    down = measure.settling_time(time, out, t_down, high_range, low_again, absolute=band)
    return {
        "settle_ns": max(up, down) * 1e9,
        "settle_up_ns": up * 1e9,
        "settle_down_ns": down * 1e9,
        "out_100_v": low_range,
        "out_400_v": high_range,
    }


def figures_dropout(folder):
    time, (out, vdd) = measure.read_wrdata(folder / "dropout.txt", 2)
    supply = vdd[0]
    falling = np.nonzero(vdd < supply - 0.005)[0]
    if len(falling) == 0:
        raise measure.MeasureError("the supply does not fall from its level")
    t_down = time[falling[0] - 1]
    lowest = np.argmin(vdd)
    if vdd[lowest] > 0.1:
        raise measure.MeasureError(f"the supply falls only to {vdd[lowest]:.3g} V")
    t_back = measure.rise_time(time[lowest:], vdd[lowest:], supply_up_level(supply))
    before = settled_level(time, out, time[0], t_down)
    return {
        "valid_us": measure.settling_time(time, out, t_back, out[lowest], before,
                                          absolute=0.01 * FULL_SCALE) * 1e6,
        "out_before_v": before,
    }


def ota_swing(level, gain, floor_db):
    """Output span over which the open ota's gain stays above floor_db."""
    gain = np.abs(np.asarray(gain))
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(gain)
    return measure.gain_window(level, gain_db, floor_db)


def figures_headroom(folder):
    load_pct, (gate, v_rg1, outr, x4, d) = measure.read_wrdata(folder / "headroom_loop.txt", 5)
    level, (gain,) = measure.read_wrdata(folder / "headroom_ota.txt", 1)
    swing_low, swing_high = ota_swing(level, gain, 70)
    gate_full = np.interp(100, load_pct, gate)
    gate_low_load = np.interp(5, load_pct, gate)
    return {
        "gate_100_v": gate_full,
        "gate_5_v": gate_low_load,
        "swing_low_v": swing_low,
        "swing_high_v": swing_high,
        "margin_low_v": gate_full - swing_low,
        "margin_high_v": swing_high - gate_low_load,
        # rg1 carries the whole rg current in either range
        "ipass_100_ua": np.interp(100, load_pct, v_rg1) / RG_UNIT * 1e6,
        "outr_100_v": np.interp(100, load_pct, outr),
        # drain node of the pass device: across the pass device and the cascode
        "d_pass_100_v": np.interp(100, load_pct, x4 - d),
        "d_cascode_100_v": np.interp(100, load_pct, d - outr),
    }


def figures_sequence(folder):
    time, (i_sp, i_sn, vdd_open, i_vdd) = measure.read_wrdata(folder / "sequence.txt", 4)
    start = time[-1] - 2e-6
    return {
        "rail_current_ma": (measure.mean_after(time, i_sp, start) + measure.mean_after(time, i_sn, start)) * 1e3,
        "vdd_open_v": measure.mean_after(time, vdd_open, start),
        "vdd_held_current_ma": -measure.mean_after(time, i_vdd, start) * 1e3,
    }


BENCHES = {
    "sequence": figures_sequence,
    "headroom": figures_headroom,
    "ac": figures_ac,
    "loop": figures_loop,
    "buffer": figures_buffer,
    "buffer_ac": figures_buffer_ac,
    "step": figures_step,
    "supply": figures_supply,
    "noise": figures_noise,
    "ripple": figures_ripple,
    "function": figures_function,
    "overload": figures_overload,
    "range_change": figures_range_change,
    "dropout": figures_dropout,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m khasm.post {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"khasm.post: no run folder {folder}", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[argv[1]](folder)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"khasm.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"khasm.post {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
