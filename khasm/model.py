"""Behavioural model of the channel, built from parameters fitted on its blocks.

The loop holds X below SN by the input vid(G) that the OTA needs for its
output to sit at the pass gate G, so the current through Rg is
(Vsh + vid) / Rg. The pass device carries that current, the DAC's current
and I0, with G = X - Vsg(I). Rout takes what the I0 sink leaves, and the
buffer copies the tap:

    OUT = a_buf * t(k) * Rg * (Ipass - Isink) + vos_buf
"""

import json
import math
from dataclasses import asdict, dataclass, field, replace

import numpy as np

from khasm import measure, trim

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FULL_SCALE = 0.6
TAPS = 32
MAGNITUDES = trim.OFS_MAGNITUDE_MAX
BITS = 4
ITERATIONS = 50
SETTLED = 1e-12


class ModelError(ValueError):
    pass


def ascending(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: needs two or more finite values")
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{name}: not rising")
    return values


def finite(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: not finite")
    if length is not None and values.shape != (length,):
        raise ModelError(f"{name}: {values.shape} values, {length} expected")
    return values


@dataclass
class Ota:
    """Input (INP - INN) that holds the output at each gate voltage, with no output current."""

    gate: list
    input: list

    def __post_init__(self):
        self._gate = ascending("ota gate", self.gate)
        self._input = finite("ota input", self.input, len(self._gate))

    def hold(self, gate):
        return float(np.interp(gate, self._gate, self._input))

    def gain(self, gate):
        """DC gain dG / dvid over the grid step around the gate voltage."""
        k = int(np.clip(np.searchsorted(self._gate, gate) - 1, 0, len(self._gate) - 2))
        rise = self._input[k + 1] - self._input[k]
        return math.inf if rise <= 0 else (self._gate[k + 1] - self._gate[k]) / rise


@dataclass
class PassDevice:
    """Source-gate voltage of the pass device, and the I0 sink's current at D, against the pass current."""

    current: list
    source_gate: list
    sink_at: list
    sink: list

    def __post_init__(self):
        self._log_current = np.log(ascending("pass current", self.current))
        self._source_gate = finite("pass source_gate", self.source_gate, len(self._log_current))
        self._log_sink_at = np.log(ascending("pass sink_at", self.sink_at))
        self._sink = finite("pass sink", self.sink, len(self._log_sink_at))

    def vsg(self, current):
        return float(np.interp(math.log(current), self._log_current, self._source_gate))

    def sink_current(self, current):
        return float(np.interp(math.log(current), self._log_sink_at, self._sink))


@dataclass
class Resistors:
    """Rg, and the resistance from each tap to VSS over Rg."""

    rg: float
    taps: list

    def __post_init__(self):
        if not (isinstance(self.rg, (int, float)) and math.isfinite(self.rg) and self.rg > 0):
            raise ModelError(f"rg {self.rg!r} is not a resistance")
        ratios = finite("taps", self.taps, TAPS)
        if np.any(ratios <= 0):
            raise ModelError("taps: a ratio is not positive")


@dataclass
class Dac:
    """I0 sourced into X at code 0, and the current each magnitude adds (source) or removes (sink)."""

    i0: float
    source: list
    sink: list

    def __post_init__(self):
        finite("dac source", self.source, MAGNITUDES)
        finite("dac sink", self.sink, MAGNITUDES)
        if not (isinstance(self.i0, (int, float)) and math.isfinite(self.i0) and self.i0 > 0):
            raise ModelError(f"i0 {self.i0!r} is not a current")

    def current(self, code):
        trim.check_ofs_code(code)
        magnitude = code & MAGNITUDES
        if magnitude == 0:
            return 0.0
        if code & trim.OFS_SIGN:
            return self.source[magnitude - 1]
        return -self.sink[magnitude - 1]


@dataclass
class Buffer:
    offset: float
    gain: float
    floor: float

    def out(self, tap):
        return max(self.gain * tap + self.offset, self.floor)


@dataclass
class Noise:
    """Densities per root hertz: OTA and buffer at their inputs, currents into X and out of D."""

    freq: list
    ota: list
    buffer: list
    i0: list
    dac_source: list
    dac_sink: list
    sink: list

    def __post_init__(self):
        freq = ascending("noise freq", self.freq)
        for name in ("ota", "buffer", "i0", "dac_source", "dac_sink", "sink"):
            finite(f"noise {name}", getattr(self, name), len(freq))


@dataclass
class Blocks:
    """Every fitted parameter at one temperature, supply and rail."""

    temp: float
    vdd: float
    vrail: float
    ota: Ota
    pass_device: PassDevice
    resistors: Resistors
    dac: Dac
    buffer: Buffer
    noise: Noise

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(
                temp=float(data["temp"]),
                vdd=float(data["vdd"]),
                vrail=float(data["vrail"]),
                ota=Ota(**data["ota"]),
                pass_device=PassDevice(**data["pass_device"]),
                resistors=Resistors(**data["resistors"]),
                dac=Dac(**data["dac"]),
                buffer=Buffer(**data["buffer"]),
                noise=Noise(**data["noise"]),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"block parameters: {error!s}") from None

    def to_dict(self):
        return asdict(self)

    def dac_volts(self, value):
        """Input-referred correction of a signed offset magnitude."""
        return self.dac.current(trim.ofs_code(value)) * self.resistors.rg

    def dac_steps(self):
        """Input-referred step between each pair of neighbouring codes, from -15 to +15."""
        levels = [self.dac_volts(value) for value in range(-MAGNITUDES, MAGNITUDES + 1)]
        return np.diff(levels)

    def dac_step_error(self):
        return float(np.max(np.abs(self.dac_steps() - trim.OFS_LSB)))


@dataclass
class Mismatch:
    """One sample's departures from the nominal blocks: offsets in volts, the rest relative.

    A dac bit's error is taken over I0's of the same side, which shares its gate line.
    """

    ota_offset: float = 0.0
    i0_source: float = 0.0
    i0_sink: float = 0.0
    dac_source: list = field(default_factory=lambda: [0.0] * BITS)
    dac_sink: list = field(default_factory=lambda: [0.0] * BITS)
    rg: float = 0.0
    rout: float = 0.0
    taps: list = field(default_factory=lambda: [0.0] * TAPS)
    buffer_offset: float = 0.0


def bit_errors(currents, errors):
    """Each magnitude's current with its bits' relative errors applied to the bits' own currents."""
    currents = list(currents)
    bits = [currents[2 ** bit - 1] for bit in range(BITS)]
    moved = []
    for magnitude in range(1, MAGNITUDES + 1):
        shift = sum(bits[bit] * errors[bit] for bit in range(BITS) if magnitude >> bit & 1)
        moved.append(currents[magnitude - 1] + shift)
    return moved


def with_mismatch(blocks, mismatch):
    ota = Ota(blocks.ota.gate, list(np.asarray(blocks.ota.input) + mismatch.ota_offset))
    device = blocks.pass_device
    pass_device = replace(device, sink=list(np.asarray(device.sink) * (1 + mismatch.i0_sink)))
    # rout moves every tap ratio alike; taps are each tap's own departure along the fine string
    resistors = Resistors(
        blocks.resistors.rg * (1 + mismatch.rg),
        list(np.asarray(blocks.resistors.taps) * (1 + mismatch.rout) * (1 + np.asarray(mismatch.taps))),
    )
    # the dac's units share their gate lines with I0's, so each bit moves with I0 and then by its own error
    dac = Dac(
        blocks.dac.i0 * (1 + mismatch.i0_source),
        list(np.asarray(bit_errors(blocks.dac.source, mismatch.dac_source)) * (1 + mismatch.i0_source)),
        list(np.asarray(bit_errors(blocks.dac.sink, mismatch.dac_sink)) * (1 + mismatch.i0_sink)),
    )
    buffer = replace(blocks.buffer, offset=blocks.buffer.offset + mismatch.buffer_offset)
    return replace(blocks, ota=ota, pass_device=pass_device, resistors=resistors, dac=dac, buffer=buffer)


class Channel:
    """The trim's instrument: read(load_pct, ofs_code, gain_code) gives OUT in volts."""

    # the model's blocks are measured in the 100 mA range only
    span = trim.RANGE_100MA

    def __init__(self, blocks):
        self.blocks = blocks

    def operating_point(self, vsh, ofs_code, gain_code):
        trim.check_gain_code(gain_code)
        blocks = self.blocks
        rg = blocks.resistors.rg
        injected = blocks.dac.i0 + blocks.dac.current(ofs_code)

        # the loop: vid depends on G only through the ota's finite gain
        vid = blocks.ota.hold(blocks.vrail - vsh - blocks.pass_device.vsg(max(injected + vsh / rg, 1e-9)))
        for _ in range(ITERATIONS):
            pass_current = (vsh + vid) / rg + injected
            if pass_current <= 0:
                return {"vid": vid, "gate": math.nan, "pass": pass_current, "outr": 0.0, "tap": 0.0,
                        "out": blocks.buffer.out(0.0)}
            gate = blocks.vrail - vsh - vid - blocks.pass_device.vsg(pass_current)
            settled = blocks.ota.hold(gate)
            if abs(settled - vid) < SETTLED:
                vid = settled
                break
            vid = settled
        else:
            raise ModelError(f"loop did not settle at {vsh * 1e3:.3f} mV, codes {ofs_code} and {gain_code}")

        pass_current = (vsh + vid) / rg + injected
        gate = blocks.vrail - vsh - vid - blocks.pass_device.vsg(pass_current)
        outr = max(pass_current - blocks.pass_device.sink_current(pass_current), 0.0)
        tap = outr * rg * blocks.resistors.taps[gain_code]
        return {"vid": vid, "gate": gate, "pass": pass_current, "outr": outr, "tap": tap, "out": blocks.buffer.out(tap)}

    def out(self, vsh, ofs_code, gain_code):
        return self.operating_point(vsh, ofs_code, gain_code)["out"]

    def read(self, load_pct, ofs_code, gain_code):
        return self.out(trim.shunt_volts(load_pct), ofs_code, gain_code)

    def noise_density(self, ofs_code=trim.OFS_RESET, gain_code=trim.GAIN_RESET):
        """Input-referred density per root hertz, and its frequencies."""
        blocks = self.blocks
        noise = blocks.noise
        rg = blocks.resistors.rg
        ratio = blocks.resistors.taps[gain_code]
        thermal = 4 * BOLTZMANN * (blocks.temp + KELVIN) * rg
        magnitude = ofs_code & MAGNITUDES
        units = (np.asarray(noise.dac_source) if ofs_code & trim.OFS_SIGN else np.asarray(noise.dac_sink)) ** 2
        power = (np.asarray(noise.ota) ** 2
                 + thermal * (1 + 1 / ratio)
                 + (np.asarray(noise.i0) ** 2 + units * magnitude / MAGNITUDES + np.asarray(noise.sink) ** 2) * rg ** 2
                 + (np.asarray(noise.buffer) / ratio) ** 2)
        return np.asarray(noise.freq), np.sqrt(power)

    def noise_rms(self, low, high, ofs_code=trim.OFS_RESET, gain_code=trim.GAIN_RESET):
        freq, density = self.noise_density(ofs_code, gain_code)
        try:
            return measure.rms_noise(freq, density, low, high)
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None


def load(path):
    """Blocks at the trim conditions and at the corner's own, from a model bench's file."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(data, dict) or "trim" not in data or "corner_blocks" not in data:
        raise ModelError(f"{path}: no trim and corner blocks")
    return data, Blocks.from_dict(data["trim"]), Blocks.from_dict(data["corner_blocks"])


def trimmed_errors(trim_blocks, corner_blocks):
    """Trim on the trim conditions' blocks, then offset (mV) and gain error (%) at the corner's."""
    result = trim.trim(Channel(trim_blocks))
    channel = Channel(corner_blocks)
    low = channel.read(trim.LOW_PCT, result.ofs_code, result.gain_code)
    high = channel.read(trim.HIGH_PCT, result.ofs_code, result.gain_code)
    line = trim.Line(0, low, high)
    return result, line.intercept * 1e3, line.gain_error_pct


def mismatch_between(nominal, sample, gate):
    """The departures that take the nominal blocks to a sample's, with the ota read at one gate voltage."""
    current = nominal.dac.i0 + 25e-6
    before, after = nominal.resistors.taps, sample.resistors.taps
    centre = trim.GAIN_RESET
    source = sample.dac.i0 / nominal.dac.i0 - 1
    sink = sample.pass_device.sink_current(current) / nominal.pass_device.sink_current(current) - 1
    return Mismatch(
        ota_offset=sample.ota.hold(gate) - nominal.ota.hold(gate),
        i0_source=source,
        i0_sink=sink,
        dac_source=[sample.dac.source[2 ** bit - 1] / nominal.dac.source[2 ** bit - 1] / (1 + source) - 1
                    for bit in range(BITS)],
        dac_sink=[sample.dac.sink[2 ** bit - 1] / nominal.dac.sink[2 ** bit - 1] / (1 + sink) - 1
                  for bit in range(BITS)],
        rg=sample.resistors.rg / nominal.resistors.rg - 1,
        rout=after[centre] / before[centre] - 1,
        taps=[(after[k] / after[centre]) / (before[k] / before[centre]) - 1 for k in range(TAPS)],
        buffer_offset=sample.buffer.offset - nominal.buffer.offset,
    )


def spread(mismatches):
    """Standard deviation of every field over the samples, as a Mismatch."""
    if len(mismatches) < 2:
        raise ModelError(f"{len(mismatches)} samples give no spread")
    fields = asdict(mismatches[0]).keys()
    return Mismatch(**{name: np.std([np.asarray(getattr(m, name), dtype=float) for m in mismatches],
                                    axis=0, ddof=1).tolist() for name in fields})


def draw(rng, sigma):
    """One sample with each field normal and independent, of the given spreads."""
    values = {}
    for name, width in asdict(sigma).items():
        width = np.asarray(width, dtype=float)
        values[name] = (rng.standard_normal(width.shape) * width).tolist()
    return Mismatch(**values)
