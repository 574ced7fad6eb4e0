# ---------------------------------------------------------------------------
# model_params.py    lane model parameters from the block benches
# ---------------------------------------------------------------------------
"""Parameters of the lane model, in SI units, with JSON load and save.

Frame time 0 is the c4 rising edge that launches transmit word 0, and word
n launches at n * 4 ns. Serial slot k of word n leaves the transmit pad at
n * 4 ns + tx_latency_s + k * ui_s.

A pulse response is the receive-pad voltage for a single 1 in slot 0 of
word 0, on the victim or on its lower (a) or upper (b) neighbour with the
victim at 0, less the all-zeros response baseline_v. Sample i lies at
t0_s + i * dt_s. Strobe times are the buffered clk rise (rise slicers) and
the next clkb rise (fall slicers) caused by the strobe rising edge sent in
slot 0 of word 0, one figure per delay code.

After the strobe starts from rest, every edge that leaves its pad
strobe_drift.time_s[i] after the first one reaches the slicer clocks
strobe_drift.delay_s[i] later than the strobe times say, interpolated in
between and 0 beyond the last point, where the curve ends at 0.

A slicer's threshold is Vref plus offset_v plus trim_v[code], with trim_v
taken relative to code 32 and rising with the code. Polarity +1 means the
slicer reads 1 when the pad lies above its threshold. A file may carry a
top-level "note" besides the keys of ModelParams, and nothing else.
"""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

CODES = 64
TRIM_MID = 32


class ModelParamsError(ValueError):
    """A parameter file or value that the model cannot use."""


# ---------------------------------------------------------------------------
# Field readers
# ---------------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelParamsError(f"{where} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelParamsError(f"{where} is not finite ({value})")
    return value


def _integer(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelParamsError(f"{where} must be an integer, got {value!r}")
    return int(value)


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise ModelParamsError(f"{where} must be a non-empty string, got {value!r}")
    return value


def _array(value, where, length=None, minimum_length=1):
    if isinstance(value, (str, bytes, dict)) or not hasattr(value, "__len__"):
        raise ModelParamsError(f"{where} must be a list of numbers, got {type(value).__name__}")
    items = [_number(item, f"{where}[{k}]") for k, item in enumerate(value)]
    if length is not None and len(items) != length:
        raise ModelParamsError(f"{where} must hold {length} values, got {len(items)}")
    if len(items) < minimum_length:
        raise ModelParamsError(f"{where} must hold at least {minimum_length} values, got {len(items)}")
    array = np.array(items, dtype=float)
    array.setflags(write=False)
    return array


def _table(value, where, keys):
    if not isinstance(value, dict):
        raise ModelParamsError(f"{where} must be a table, got {type(value).__name__}")
    missing = [key for key in keys if key not in value]
    if missing:
        raise ModelParamsError(f"{where} lacks {', '.join(missing)}")
    extra = sorted(set(value) - set(keys))
    if extra:
        raise ModelParamsError(f"{where} has unknown keys {', '.join(extra)}")
    return value


def _require(condition, message):
    if not condition:
        raise ModelParamsError(message)


# ---------------------------------------------------------------------------
# Parameter groups
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Pulse:
    dt_s: float
    t0_s: float
    victim_v: np.ndarray
    neighbour_a_v: np.ndarray
    neighbour_b_v: np.ndarray
    baseline_v: float

    @classmethod
    def from_dict(cls, data, where="pulse"):
        data = _table(data, where, [f.name for f in fields(cls)])
        victim = _array(data["victim_v"], f"{where}.victim_v", minimum_length=2)
        pulse = cls(
            dt_s=_number(data["dt_s"], f"{where}.dt_s"),
            t0_s=_number(data["t0_s"], f"{where}.t0_s"),
            victim_v=victim,
            neighbour_a_v=_array(data["neighbour_a_v"], f"{where}.neighbour_a_v", victim.size),
            neighbour_b_v=_array(data["neighbour_b_v"], f"{where}.neighbour_b_v", victim.size),
            baseline_v=_number(data["baseline_v"], f"{where}.baseline_v"))
        _require(pulse.dt_s > 0, f"{where}.dt_s must be positive, got {pulse.dt_s}")
        _require(pulse.t0_s >= 0, f"{where}.t0_s must not be negative, got {pulse.t0_s}")
        return pulse

    @property
    def times_s(self):
        return self.t0_s + self.dt_s * np.arange(self.victim_v.size)


@dataclass(frozen=True)
class Strobe:
    rise_sample_s: np.ndarray
    fall_sample_s: np.ndarray

    @classmethod
    def from_dict(cls, data, where="strobe"):
        data = _table(data, where, [f.name for f in fields(cls)])
        return cls(rise_sample_s=_array(data["rise_sample_s"], f"{where}.rise_sample_s", CODES),
                   fall_sample_s=_array(data["fall_sample_s"], f"{where}.fall_sample_s", CODES))


@dataclass(frozen=True)
class StrobeDrift:
    time_s: np.ndarray
    delay_s: np.ndarray

    LIMIT_S = 100e-12

    @classmethod
    def from_dict(cls, data, where="strobe_drift"):
        data = _table(data, where, ["time_s", "delay_s"])
        times = _array(data["time_s"], f"{where}.time_s", minimum_length=2)
        drift = cls(time_s=times, delay_s=_array(data["delay_s"], f"{where}.delay_s", times.size))
        _require(times[0] >= 0, f"{where}.time_s must not be negative, got {times[0]}")
        _require(np.all(np.diff(times) > 0), f"{where}.time_s must rise at every point")
        _require(np.all(np.abs(drift.delay_s) < cls.LIMIT_S),
                 f"{where}.delay_s must lie within {cls.LIMIT_S * 1e12:.0f} ps")
        _require(drift.delay_s[-1] == 0, f"{where}.delay_s must end at 0, got {drift.delay_s[-1]}")
        return drift

    def at(self, since_s):
        """Delay change of an edge `since_s` after the strobe started."""
        if not 0 <= since_s <= self.time_s[-1]:
            return 0.0
        return float(np.interp(since_s, self.time_s, self.delay_s))


@dataclass(frozen=True)
class Slicer:
    offset_v: float
    trim_v: np.ndarray
    polarity: int

    @classmethod
    def from_dict(cls, data, where="slicer"):
        data = _table(data, where, [f.name for f in fields(cls)])
        slicer = cls(offset_v=_number(data["offset_v"], f"{where}.offset_v"),
                     trim_v=_array(data["trim_v"], f"{where}.trim_v", CODES),
                     polarity=_integer(data["polarity"], f"{where}.polarity"))
        _require(slicer.polarity in (1, -1), f"{where}.polarity must be +1 or -1, got {slicer.polarity}")
        _require(abs(slicer.trim_v[TRIM_MID]) < 1e-9,
                 f"{where}.trim_v is relative to code {TRIM_MID}, whose value must be 0, "
                 f"got {slicer.trim_v[TRIM_MID]}")
        return slicer


@dataclass(frozen=True)
class Divider:
    """Divide-by-four of rx_clock_buffer and the deserializer registers.

    After its reset, clk4 rises after clk rises f, f + 4, f + 8 and so on,
    f being first_clk4_after_rise. clk4_delay_s is the time from that clk
    rise to the clk4 rise at the deserializers. shift_delay_s is the time
    from a shift register's clock rise to the change of its outputs, the
    mean over rising and falling outputs. A clk4 copy is clean when no
    shift register input of the output register changes between
    copy_setup_s before and copy_hold_s after the clk4 rise.
    """

    first_clk4_after_rise: int
    clk4_delay_s: float
    shift_delay_s: float
    copy_setup_s: float
    copy_hold_s: float

    @classmethod
    def from_dict(cls, data, where="divider"):
        data = _table(data, where, [f.name for f in fields(cls)])
        divider = cls(first_clk4_after_rise=_integer(data["first_clk4_after_rise"],
                                                     f"{where}.first_clk4_after_rise"),
                      clk4_delay_s=_number(data["clk4_delay_s"], f"{where}.clk4_delay_s"),
                      shift_delay_s=_number(data["shift_delay_s"], f"{where}.shift_delay_s"),
                      copy_setup_s=_number(data["copy_setup_s"], f"{where}.copy_setup_s"),
                      copy_hold_s=_number(data["copy_hold_s"], f"{where}.copy_hold_s"))
        _require(1 <= divider.first_clk4_after_rise <= 4,
                 f"{where}.first_clk4_after_rise must be 1 to 4, got {divider.first_clk4_after_rise}")
        _require(0 < divider.clk4_delay_s < 1e-9,
                 f"{where}.clk4_delay_s must lie inside one strobe period, got {divider.clk4_delay_s}")
        _require(0 < divider.shift_delay_s < 0.5e-9,
                 f"{where}.shift_delay_s must lie inside half a strobe period, "
                 f"got {divider.shift_delay_s}")
        for name in ("copy_setup_s", "copy_hold_s"):
            value = getattr(divider, name)
            _require(abs(value) < 0.5e-9, f"{where}.{name} must lie within half a strobe period "
                                          f"of the clk4 rise, got {value}")
        _require(divider.copy_setup_s + divider.copy_hold_s > 0,
                 f"{where}.copy_setup_s plus copy_hold_s must be positive, got "
                 f"{divider.copy_setup_s} and {divider.copy_hold_s}")
        return divider


@dataclass(frozen=True)
class Source:
    run: str
    netlist: str

    @classmethod
    def from_dict(cls, data, where="source"):
        data = _table(data, where, [f.name for f in fields(cls)])
        return cls(run=_text(data["run"], f"{where}.run"),
                   netlist=_text(data["netlist"], f"{where}.netlist"))


# ---------------------------------------------------------------------------
# Whole parameter set
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class ModelParams:
    corner: str
    vdd: float
    ui_s: float
    tx_latency_s: float
    pulse: Pulse
    strobe: Strobe
    vref_v: np.ndarray
    slicer: Slicer
    wake_s: float
    strobe_drift: StrobeDrift
    divider: Divider
    source: Source
    note: str = ""

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelParamsError(f"parameters must be a table, got {type(data).__name__}")
        keys = [f.name for f in fields(cls) if f.name != "note"]
        _table({key: value for key, value in data.items() if key != "note"}, "parameters", keys)
        params = cls(
            corner=_text(data["corner"], "corner"),
            vdd=_number(data["vdd"], "vdd"),
            ui_s=_number(data["ui_s"], "ui_s"),
            tx_latency_s=_number(data["tx_latency_s"], "tx_latency_s"),
            pulse=Pulse.from_dict(data["pulse"]),
            strobe=Strobe.from_dict(data["strobe"]),
            vref_v=_array(data["vref_v"], "vref_v", CODES),
            slicer=Slicer.from_dict(data["slicer"]),
            wake_s=_number(data["wake_s"], "wake_s"),
            strobe_drift=StrobeDrift.from_dict(data["strobe_drift"]),
            divider=Divider.from_dict(data["divider"]),
            source=Source.from_dict(data["source"]),
            note=_text(data["note"], "note") if "note" in data else "")
        params._check()
        return params

    def _check(self):
        _require(self.vdd > 0, f"vdd must be positive, got {self.vdd}")
        _require(self.ui_s > 0, f"ui_s must be positive, got {self.ui_s}")
        _require(self.tx_latency_s > 0, f"tx_latency_s must be positive, got {self.tx_latency_s}")
        _require(self.wake_s >= 0, f"wake_s must not be negative, got {self.wake_s}")
        _require(np.all((self.vref_v > 0) & (self.vref_v < self.vdd)),
                 "vref_v must lie between 0 and vdd at every code")

        # strobe
        rise, fall = self.strobe.rise_sample_s, self.strobe.fall_sample_s
        _require(np.all(rise > self.tx_latency_s),
                 "strobe.rise_sample_s must follow the strobe leaving its pad (tx_latency_s)")
        gap = fall - rise
        _require(np.all((gap > 0) & (gap < 2 * self.ui_s)),
                 "strobe.fall_sample_s must be the clkb rise within 2 UI after each clk rise, "
                 f"got {gap.min():.3e} to {gap.max():.3e} s")

    def to_dict(self):
        def plain(value):
            if isinstance(value, np.ndarray):
                return [float(x) for x in value]
            if hasattr(value, "__dataclass_fields__"):
                return {f.name: plain(getattr(value, f.name)) for f in fields(value)}
            return value

        data = {}
        if self.note:
            data["note"] = self.note
        for f in fields(self):
            if f.name != "note":
                data[f.name] = plain(getattr(self, f.name))
        return data


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def load(path):
    """Read and check a parameter file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelParamsError(f"{path}: cannot read ({error.strerror})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelParamsError(f"{path}: not JSON ({error})") from error
    try:
        return ModelParams.from_dict(data)
    except ModelParamsError as error:
        raise ModelParamsError(f"{path}: {error}") from error


def save(params, path):
    """Write a parameter set as JSON, after checking it."""
    data = params.to_dict()
    ModelParams.from_dict(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
