"""Model bench: block parameters fitted on ngspice, and the trimmed model held against the trimmed transistors."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from khasm import measure, model, post, trim, trim_bench
from khasm.spice_session import VALUE, NgspiceSession, SpiceError

ROOT = Path(__file__).resolve().parent.parent
TRIM_CONDITIONS = trim_bench.TRIM_CONDITIONS
TRANSFER_PCT = (5, 10, 20, 40, 60, 80, 100)
NOISE_PCT = (5, 100)
NOISE_BAND = (1e3, 5e6)
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

# operating points of the block deck
SOURCE_GATE = [round(0.10 + 0.05 * k, 3) for k in range(19)]
OTA_STEP = 0.5e-3
RG_DROP = 12.5e-3
CODES = [0] + list(range(1, 16)) + list(range(17, 32)) + [0]
TAP_LEVELS = [0.0, 0.015, 0.03, 0.06, 0.15, 0.3, 0.45, 0.6, 0.66]
SINK_FLOOR = 1e-6
PASS_CEILING = 150e-6
NOISE_PASS_CURRENT = 35e-6
NOISE_TAP = 0.3
NOISE_SWEEP = "dec 10 1k 10meg"
OP_ITERATIONS = 100
NOISE_OP_ITERATIONS = 300

BLOCK_DECK = """Khasm model bench, blocks held open
.include {header}
.include {netlist}
.param vgate_n={{vrail - 0.5}}

vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 0.1
xbias vdd 0 ib_ota ib_buf nb ib_dacn khasm_bias

* ota, output held through a choke so that .noise sees it open
vinp inp 0 {{vrail - {drop}}}
vinn inn inp dc 0 ac 1
xota vdd 0 inp inn g_ota ib_ota khasm_ota
lhold g_ota g_held 1g
vhold g_held 0 0.8

* pass device from a held x1 into the resistor array, through the range switch as in the 100 mA range
vsp sp 0 {{vrail}}
vx x 0 {{vrail - {drop}}}
vsn sn 0 {{vrail - {drop}}}
vrange range 0 0
xrange x x4 inn_mux g range sn nb vdd 0 khasm_range
vs x4 s 0
vgate g 0 0.8
xvcref sn vc nb 0 khasm_vcref
xpass g s outr_p vc nb 0 range khasm_pass
vo outr_p outr 0
xres sp x x4 outr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 khasm_rarray

* a second pass device fed with a current, as the loop feeds it, for the noise at outr
ipn 0 s_n {current}
vgn g_n 0 {{vgate_n}}
xpass_n g_n s_n outr_n vc nb 0 range khasm_pass
lon outr_n outr_held 1g
von outr_held 0 0.3
ion 0 outr_n dc 0 ac 1

* dac into a held x
vofs4 ofs4_src 0 0
vofs3 ofs3_src 0 0
vofs2 ofs2_src 0 0
vofs1 ofs1_src 0 0
vofs0 ofs0_src 0 0
rofs4 ofs4_src ofs4 1k
rofs3 ofs3_src ofs3 1k
rofs2 ofs2_src ofs2 1k
rofs1 ofs1_src ofs1 1k
rofs0 ofs0_src ofs0 1k
xdac xd xd ofs4 ofs3 ofs2 ofs1 ofs0 vdd 0 nb ib_dacn range khasm_dac
lxd xd xd_held 1g
vxd xd_held 0 {{vrail}}
ixd 0 xd dc 0 ac 1

* buffer into the adc load
vtap tap 0 dc 0.3 ac 1
xbuf tap out out vdd 0 ib_buf khasm_buf
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.end
"""

READ = ["i(vs)", "i(vo)", "i(vx)", "i(vxd)", "i(vhold)", "v(out)"] + [f"v(t{k})" for k in range(model.TAPS)]


class FitError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model_bench: {name} is not set")
    return value


def values(session, names):
    lines = session.command("print " + " ".join(names))
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unreadable value: {line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"no value printed for {', '.join(missing)}")
    result = [found[name.lower()] for name in names]
    if not all(math.isfinite(value) for value in result):
        raise SpiceError(f"a value of {names} is not finite")
    return result


def set_conditions(session, conditions):
    session.command(f"option itl1={OP_ITERATIONS}")
    session.command(f"alterparam vdd={conditions['vdd']}")
    session.command(f"alterparam vrail={conditions['vrail']}")
    session.command("reset")
    session.command(f"option temp={conditions['temp']}")


def set_code(session, code, vdd):
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0.0
        session.command(f"alter vofs{bit} dc={level}")


def noise_spectrum(session, folder, name, output, source):
    """Input-referred density of one .noise run, read back from its wrdata file."""
    # with no plots left, the run's spectrum is always noise1
    session.command("destroy all")
    session.command(f"noise {output} {source} {NOISE_SWEEP}")
    session.command("setplot noise1")
    path = folder / f"{name}.txt"
    session.command(f"wrdata {path.name} inoise_spectrum")
    session.command("destroy all")
    freq, (density,) = measure.read_wrdata(path, 1)
    return freq, np.abs(density)


def operate(session, vdd, gate, step, code, tap):
    session.command(f"alter vgate dc={gate}")
    session.command(f"alter vhold dc={gate}")
    session.command(f"alter vinn dc={-step}")
    set_code(session, code, vdd)
    session.command(f"alter vtap dc={tap}")
    session.command("op")
    row = dict(zip(READ, values(session, READ)), gate=gate, step=step, code=code, tap=tap)
    session.command("destroy all")
    return row


def sweep(session, conditions):
    """Every block at each operating point; the blocks share only their bias.

    The gate steps down in pairs (the second with the ota's input stepped) until the
    pass device carries PASS_CEILING. The dac codes and buffer levels ride along, and
    any codes left over are read with the gate held.
    """
    vx = conditions["vrail"] - RG_DROP
    vdd = conditions["vdd"]
    gated, held = [], []
    sweeping = True
    j = 0
    while True:
        pair = j // 2
        if j % 2 == 0 and (pair >= len(SOURCE_GATE) or (gated and gated[-1]["i(vs)"] > PASS_CEILING)):
            sweeping = False
        if not sweeping and j >= len(CODES) and j >= len(TAP_LEVELS):
            break
        vsg = SOURCE_GATE[pair] if sweeping else gated[-1]["vsg"]
        code = CODES[j] if j < len(CODES) else 0
        tap = TAP_LEVELS[min(j, len(TAP_LEVELS) - 1)]
        row = operate(session, vdd, vx - vsg, OTA_STEP * (j % 2) if sweeping else 0.0, code, tap)
        row["vsg"] = vsg
        row["index"] = j
        (gated if sweeping else held).append(row)
        j += 1
    return gated, gated + held


def fit_ota(rows):
    gates, inputs = [], []
    for held, stepped in zip(rows[0::2], rows[1::2]):
        if held["gate"] != stepped["gate"]:
            raise FitError("ota rows out of step")
        transconductance = (stepped["i(vhold)"] - held["i(vhold)"]) / OTA_STEP
        if transconductance == 0:
            raise FitError(f"ota has no gain at G = {held['gate']:.3f} V")
        gates.append(held["gate"])
        inputs.append(-held["i(vhold)"] / transconductance)
    order = np.argsort(gates)
    return model.Ota(list(np.asarray(gates)[order]), list(np.asarray(inputs)[order]))


def fit_pass(rows):
    held = rows[0::2]
    current = np.array([row["i(vs)"] for row in held])
    source_gate = np.array([row["vsg"] for row in held])
    # below a few nA the device is off, and its current no longer rises with Vsg
    on = current > 1e-8
    if on.sum() < 4 or np.any(np.diff(current[on]) <= 0):
        raise FitError("pass current does not rise with its source-gate voltage")
    # the sink is read only where the cascode still carries current, since D falls once the sink takes it all
    working = [row for row in held if row["i(vo)"] > SINK_FLOOR]
    if len(working) < 2:
        raise FitError("no operating point leaves current in the cascode")
    return model.PassDevice(list(current[on]), list(source_gate[on]), [row["i(vs)"] for row in working],
                            [row["i(vs)"] - row["i(vo)"] for row in working])


def fit_resistors(rows):
    rg = np.array([RG_DROP / (row["i(vs)"] + row["i(vx)"]) for row in rows])
    # the ratios are read where Rout carries between 5% and 110% of full scale
    carried = [row for row in rows if 2e-6 < row["i(vo)"] < 60e-6]
    if not carried:
        raise FitError("no operating point puts a working current into rout")
    taps = np.array([[row[f"v(t{k})"] / (row["i(vo)"] * rg.mean()) for k in range(model.TAPS)] for row in carried])
    spread = np.ptp(taps[:, 16]) / taps[:, 16].mean()
    return model.Resistors(float(rg.mean()), list(taps.mean(axis=0))), float(np.ptp(rg) / rg.mean()), spread


def fit_dac(rows):
    into_x = {}
    for row in sorted(rows, key=lambda row: row["index"])[:len(CODES)]:
        into_x.setdefault(row["code"], []).append(row["i(vxd)"])
    zero = into_x[0]
    if abs(zero[0] - zero[-1]) > 1e-9:
        raise FitError(f"dac current at code 0 moved from {zero[0]:.4e} to {zero[-1]:.4e} A")
    i0 = float(np.mean(zero))
    source = [into_x[trim.OFS_SIGN | m][0] - i0 for m in range(1, model.MAGNITUDES + 1)]
    sink = [i0 - into_x[m][0] for m in range(1, model.MAGNITUDES + 1)]
    return model.Dac(i0, source, sink)


def fit_buffer(rows):
    levels = {}
    for row in sorted(rows, key=lambda row: row["index"])[:len(TAP_LEVELS)]:
        levels[row["tap"]] = row["v(out)"]
    taps = np.array([tap for tap in levels if tap > 0])
    outs = np.array([levels[tap] for tap in taps])
    gain, offset = np.polyfit(taps, outs, 1)
    residual = float(np.max(np.abs(outs - (gain * taps + offset))))
    return model.Buffer(float(offset), float(gain), float(levels[0.0])), residual


def fit_noise(session, folder, conditions, pass_device, tag):
    vx = conditions["vrail"] - RG_DROP
    gate = vx - pass_device.vsg(NOISE_PASS_CURRENT)
    session.command(f"alter vgate dc={gate}")
    session.command(f"alter vhold dc={gate}")
    session.command(f"alter vgn dc={gate}")
    session.command("alter vinn dc=0")
    session.command(f"alter vtap dc={NOISE_TAP}")
    set_code(session, 0, conditions["vdd"])

    # a .noise run's operating point has no gmin stepping to fall back on
    session.command(f"option itl1={NOISE_OP_ITERATIONS}")
    spectra = {}
    runs = [("ota", "v(g_ota)", "vinn", 0), ("buffer", "v(out)", "vtap", 0), ("sink", "v(outr_n)", "ion", 0),
            ("i0", "v(xd)", "ixd", 0), ("dac_source_all", "v(xd)", "ixd", trim.OFS_SIGN | model.MAGNITUDES),
            ("dac_sink_all", "v(xd)", "ixd", model.MAGNITUDES)]
    freq = None
    for name, output, source, code in runs:
        set_code(session, code, conditions["vdd"])
        freq_run, spectra[name] = noise_spectrum(session, folder, f"noise_{tag}_{name}", output, source)
        if freq is not None and (len(freq_run) != len(freq) or np.any(freq_run != freq)):
            raise FitError("noise runs have different sweeps")
        freq = freq_run
    set_code(session, 0, conditions["vdd"])

    def units(total):
        return list(np.sqrt(np.maximum(total ** 2 - spectra["i0"] ** 2, 0)))

    return model.Noise(list(freq), list(spectra["ota"]), list(spectra["buffer"]), list(spectra["i0"]),
                       units(spectra["dac_source_all"]), units(spectra["dac_sink_all"]), list(spectra["sink"]))


def fit_blocks(session, folder, conditions, tag, checks):
    set_conditions(session, conditions)
    gated, rows = sweep(session, conditions)
    pass_device = fit_pass(gated)
    resistors, rg_spread, tap_spread = fit_resistors(gated)
    buffer, buffer_residual = fit_buffer(rows)
    blocks = model.Blocks(
        temp=conditions["temp"], vdd=conditions["vdd"], vrail=conditions["vrail"],
        ota=fit_ota(gated), pass_device=pass_device, resistors=resistors, dac=fit_dac(rows), buffer=buffer,
        noise=fit_noise(session, folder, conditions, pass_device, tag),
    )
    checks[tag] = {"rg_spread": rg_spread, "tap_spread": tap_spread, "buffer_residual_v": buffer_residual}
    return blocks


def open_blocks(folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "blocks.sp"
    deck.write_text(BLOCK_DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                                      drop=RG_DROP, current=NOISE_PASS_CURRENT))
    log = open(folder / "blocks.log", "w")
    return log, NgspiceSession(deck, folder, log)


def transistor_transfer(folder, corner):
    """Trim the transistors at the trim conditions, then read their transfer at the corner."""
    log, session = trim_bench.open_session(folder)
    with log, session:
        trimming = trim.Trim(trim_bench.SpiceChannel(session, TRIM_CONDITIONS))
        trimming.run()
        channel = trim_bench.SpiceChannel(session, corner)
        transfer = [channel.read(pct, trimming.ofs_code, trimming.gain_code) for pct in TRANSFER_PCT]
    return trimming.ofs_code, trimming.gain_code, transfer


def channel_noise(folder, load_pct):
    """The channel's .noise figure, run on the noise bench's own deck."""
    run = folder / f"noise_{load_pct}"
    run.mkdir(exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    lines = (ROOT / "benches" / "noise.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines[1:1] = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}",
                  f".param load_pct={load_pct}"]
    (run / "noise.sp").write_text("\n".join(lines) + "\n")
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SpiceError(f"noise deck at {load_pct}% exited with {result.returncode}")
    return post.figures_noise(run)["vn_uv"]


def agreement(modelled, transistors):
    """Largest difference of two transfers in % of full scale, and where it lies."""
    if len(modelled) != len(transistors) or not len(modelled):
        raise FitError(f"transfers of {len(modelled)} and {len(transistors)} points")
    difference = np.abs(np.subtract(modelled, transistors, dtype=float))
    if not np.all(np.isfinite(difference)):
        raise FitError("a transfer point is not a number")
    worst = int(difference.argmax())
    return float(difference[worst]) / model.FULL_SCALE * 100, worst


def operating_gate(channel, load_pct):
    return channel.operating_point(trim.shunt_volts(load_pct), trim.OFS_RESET, trim.GAIN_RESET)["gate"]


def block_figures(blocks):
    channel = model.Channel(blocks)
    gate_low, gate_high = operating_gate(channel, 5), operating_gate(channel, 100)
    resistors = blocks.resistors
    steps = blocks.dac_steps()
    return {
        "ota_offset_mv": blocks.ota.hold(operating_gate(channel, 50)) * 1e3,
        "ota_gain_5_db": 20 * math.log10(blocks.ota.gain(gate_low)),
        "ota_gain_100_db": 20 * math.log10(blocks.ota.gain(gate_high)),
        "gate_5_v": gate_low,
        "gate_100_v": gate_high,
        "i0_source_ua": blocks.dac.i0 * 1e6,
        "i0_sink_ua": blocks.pass_device.sink_current(blocks.dac.i0 + 25e-6) * 1e6,
        "rg_ohm": resistors.rg,
        "rout_over_rg": resistors.taps[trim.GAIN_RESET],
        "gain_step_pct": (resistors.taps[-1] - resistors.taps[0]) / (model.TAPS - 1) / resistors.taps[trim.GAIN_RESET] * 100,
        "dac_lsb_mv": float(np.mean(steps)) * 1e3,
        "dac_step_error_mv": blocks.dac_step_error() * 1e3,
        "buffer_offset_mv": blocks.buffer.offset * 1e3,
        "buffer_gain_error_pct": (blocks.buffer.gain - 1) * 100,
    }


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = {
        "temp": float(environment("SIGNOFF_TEMP")),
        "vdd": float(environment("SIGNOFF_VDD")),
        "vrail": float(environment("SIGNOFF_VRAIL")),
    }
    sample = os.environ.get("SIGNOFF_SEED", "")
    checks = {}
    figures = {}
    try:
        log, session = open_blocks(folder)
        with log, session:
            at_trim = fit_blocks(session, folder, TRIM_CONDITIONS, "trim", checks)
            at_corner = at_trim if corner == TRIM_CONDITIONS else fit_blocks(session, folder, corner, "corner", checks)

        result = trim.trim(model.Channel(at_trim))
        channel = model.Channel(at_corner)
        modelled = [channel.read(pct, result.ofs_code, result.gain_code) for pct in TRANSFER_PCT]
        figures["model_ofs_code"] = result.ofs_code
        figures["model_gain_code"] = result.gain_code
        figures["noise_model_uv"] = channel.noise_rms(*NOISE_BAND, result.ofs_code, result.gain_code) * 1e6
        for pct in NOISE_PCT:
            figures[f"noise_channel_{pct}_uv"] = channel_noise(folder, pct)

        # a mismatch sample draws the blocks apart from the channel's own devices
        if sample:
            print(f"model_bench: sample {sample}, the blocks and the channel have separate mismatch, "
                  "so the transistor trim is not compared", file=sys.stderr)
        else:
            ofs_code, gain_code, transistors = transistor_transfer(folder, corner)
            figures["agreement_pct_fs"], worst = agreement(modelled, transistors)
            figures["agreement_at_pct"] = TRANSFER_PCT[worst]
            figures["ofs_code"] = ofs_code
            figures["gain_code"] = gain_code
            figures["transfer"] = {"load_pct": list(TRANSFER_PCT), "model_v": modelled, "transistors_v": transistors}
    except (SpiceError, FitError, model.ModelError, measure.MeasureError, trim.TrimError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    figures.update(block_figures(at_corner))
    record = {
        "corner": environment("SIGNOFF_CORNER"),
        "process": environment("SIGNOFF_PROCESS"),
        "sample": sample,
        "figures": figures,
        "checks": checks,
        "trim": at_trim.to_dict(),
        "corner_blocks": at_corner.to_dict(),
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    for name, value in figures.items():
        if not isinstance(value, dict):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
