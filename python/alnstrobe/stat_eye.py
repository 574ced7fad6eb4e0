# ---------------------------------------------------------------------------
# stat_eye.py    statistical eye, bathtub and budgets of the lane model
# ---------------------------------------------------------------------------
"""Error rate of one slicer from the pulse responses, noise and jitter.

At a sampling instant t after the centre of bit 0, the slicer input is

    v(t) = baseline + d_0 h(t) + sum_{j != 0} d_j h(t - jT)
                    + sum_j [ a_j A(t - jT) + b_j B(t - jT) ]

with every bit independent and equally likely 0 or 1. The sum X over all
cursors except the main one has the distribution

    p_X = conv_j ( delta(x)/2 + delta(x - c_j)/2 ),

built on a voltage grid with each cursor rounded to the grid. With
Gaussian noise of rms sigma and threshold V_th, the error rate is

    BER_v(t) = 1/2 sum_x p_X(x) [ Phi((V_th - baseline - h(t) - x)/sigma)
                                  + Q((V_th - baseline - x)/sigma) ].

Jitter moves the sampling instant by +-DJ/2 with equal weight (dual
Dirac) plus a Gaussian of rms RJ:

    BER(t) = 1/2 sum_{s = +-1} E_tau[ BER_v(t + s DJ/2 + tau) ],
    tau ~ N(0, RJ^2).

The eye width at an error rate is the length of the interval around the
best instant where BER(t) stays at or below it. The neighbours' phase
sweep delays A and B together by a fraction of T and takes the narrowest
eye over one UI.
"""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

from .model import PulseTable
from .model_params import Pulse

TARGET = 1e-12
FLOOR = 1e-200
PHASE_STEPS = 20


class StatEyeError(ValueError):
    """A statistical eye that cannot be computed from its inputs."""


def q_function(x):
    """Gaussian tail probability Q(x), element by element.

    Tails below 1e-200 are returned as 0, because denormal products in the
    sums that follow run a hundred times slower.
    """
    x = np.asarray(x, dtype=float)
    tail = np.vectorize(lambda value: 0.5 * math.erfc(value / math.sqrt(2)), otypes=[float])(x)
    tail[tail < FLOOR] = 0.0
    return tail


# ---------------------------------------------------------------------------
# Cursors and level distribution
# ---------------------------------------------------------------------------

def cursors(pulses, t):
    """Victim, lower and upper neighbour cursors for bit 0 sampled at frame time t.

    Returns (j, values) over every bit j whose pulse reaches t, values
    holding the victim, lower and upper neighbour rows.
    """
    j, values = pulses.cursors(np.array([t]))
    return j[0], values[:, 0, :]


def level_distribution(cursor_values, step):
    """Distribution of sum_j d_j c_j on a grid of `step` volts.

    Returns (low, pmf) with pmf[i] the probability of (low + i) * step.
    """
    offsets = np.rint(np.asarray(cursor_values, dtype=float) / step).astype(np.int64)
    offsets = offsets[offsets != 0]
    low = int(offsets[offsets < 0].sum())
    high = int(offsets[offsets > 0].sum())
    pmf = np.zeros(high - low + 1)
    pmf[-low] = 1.0
    for offset in offsets:
        halved = 0.5 * pmf
        if offset > 0:
            halved[offset:] += halved[:-offset].copy()
        else:
            halved[:offset] += halved[-offset:].copy()
        pmf = halved
    return low, pmf


class Decision:
    """Error probabilities of one slicer, threshold and noise fixed.

    Levels are whole multiples of `step`. Tail probabilities are tabled
    once over the levels in use, because the same levels recur at every
    sampling instant.
    """

    def __init__(self, threshold, sigma, step):
        if not (math.isfinite(sigma) and sigma >= 0):
            raise StatEyeError(f"noise must be finite and not negative, got {sigma}")
        if not step > 0:
            raise StatEyeError(f"voltage step must be positive, got {step}")
        self.threshold = threshold
        self.sigma = sigma
        self.step = step
        self.low = 0
        self.below = self.above = np.empty(0)

    def _cover(self, low, high):
        if self.below.size and low >= self.low and high < self.low + self.below.size:
            return
        if self.below.size:
            low, high = min(low, self.low), max(high, self.low + self.below.size - 1)
        margin = (high - low) // 4 + 16
        self.low = low - margin
        levels = self.step * np.arange(self.low, high + margin + 1)
        if self.sigma == 0:
            self.below = np.where(levels < self.threshold, 1.0, np.where(levels == self.threshold, 0.5, 0.0))
            self.above = 1.0 - self.below
        else:
            self.below = q_function((levels - self.threshold) / self.sigma)
            self.above = q_function((self.threshold - levels) / self.sigma)

    def error_rate(self, main, others):
        """Error rate of a decision on bit 0 of cursor `main` among `others`."""
        main_index = int(round(main / self.step))
        low, pmf = level_distribution(others, self.step)
        self._cover(min(low, low + main_index), max(low, low + main_index) + pmf.size)
        zero = low - self.low
        one = zero + main_index
        # Products are summed without BLAS, whose threads slow a short dot
        # product a thousandfold on a loaded machine.
        wrong_one = (pmf * self.below[one:one + pmf.size]).sum()
        wrong_zero = (pmf * self.above[zero:zero + pmf.size]).sum()
        return 0.5 * (wrong_one + wrong_zero)


# ---------------------------------------------------------------------------
# Bathtub in time
# ---------------------------------------------------------------------------

class Bathtub(NamedTuple):
    offset_s: np.ndarray      # sampling instant after the bit centre
    error_rate: np.ndarray    # with noise and jitter
    voltage_rate: np.ndarray  # with noise only
    width_ui: float           # at the target rate
    target: float


def gaussian_bin_masses(centres, width, sigma):
    """Gaussian mass of bins of `width` centred at `centres`, tails kept exact."""
    centres = np.asarray(centres, dtype=float)
    if sigma == 0:
        return (np.abs(centres) < width / 2).astype(float) + 0.5 * (np.abs(centres) == width / 2)
    upper = (centres + width / 2) / sigma
    lower = (centres - width / 2) / sigma
    right = q_function(lower) - q_function(upper)
    left = q_function(-upper) - q_function(-lower)
    return np.where(centres > 0, right, left)


def bathtub(pulses, threshold, noise_v_rms, rj_s_rms, dj_s_pp, centre_s,
            step_s=0.5e-12, step_v=None, target=TARGET, reach_ui=0.75):
    """Error rate against sampling instant over bit 0, with noise and jitter.

    `threshold` is the slicer threshold (Vref plus residual offset) and
    `centre_s` the frame time of the centre of bit 0.
    """
    for name, value in (("noise_v_rms", noise_v_rms), ("rj_s_rms", rj_s_rms), ("dj_s_pp", dj_s_pp)):
        if not (math.isfinite(value) and value >= 0):
            raise StatEyeError(f"{name} must be finite and not negative, got {value}")
    if not step_s > 0:
        raise StatEyeError(f"time step must be positive, got {step_s}")
    ui = pulses.ui
    if step_v is None:
        step_v = noise_v_rms / 10 if noise_v_rms > 0 else 0.1e-3

    # time grid, with the dual-Dirac shift a whole number of steps
    half_dj = dj_s_pp / 2
    if half_dj > 0:
        step_s = half_dj / math.ceil(half_dj / step_s)
    shift = int(round(half_dj / step_s))
    spread = int(math.ceil(8 * rj_s_rms / step_s))
    reach = int(math.ceil(reach_ui * ui / step_s))
    extended = np.arange(-reach - shift - spread, reach + shift + spread + 1) * step_s

    decision = Decision(threshold - pulses.baseline, noise_v_rms, step_v)
    voltage = np.empty(extended.size)
    for k, offset in enumerate(extended):
        j, values = cursors(pulses, centre_s + offset)
        main = values[0][j == 0]
        others = np.concatenate((values[0][j != 0], values[1], values[2]))
        voltage[k] = decision.error_rate(main[0] if main.size else 0.0, others)

    # jitter: Gaussian then dual Dirac
    kernel = gaussian_bin_masses(np.arange(-spread, spread + 1) * step_s, step_s, rj_s_rms)
    smeared = np.convolve(voltage, kernel, mode="valid")
    inner = smeared.size - 2 * shift
    total = 0.5 * (smeared[:inner] + smeared[2 * shift:2 * shift + inner])
    offsets = extended[shift + spread:shift + spread + inner]
    core = slice(shift, shift + inner)
    return Bathtub(offsets, total, voltage[spread:spread + smeared.size][core],
                   eye_width(offsets, total, target) / ui, target)


def eye_width(offsets, error_rate, target=TARGET):
    """Width (s) of the interval around the best instant with rate <= target.

    Edges are placed by interpolating log10 of the rate between grid points.
    """
    rate = np.maximum(np.asarray(error_rate, dtype=float), 1e-300)
    best = int(np.argmin(rate))
    if rate[best] > target:
        return 0.0
    log_rate, log_target = np.log10(rate), math.log10(target)

    def edge(direction):
        k = best
        while 0 <= k + direction < rate.size and rate[k + direction] <= target:
            k += direction
        if not 0 <= k + direction < rate.size:
            raise StatEyeError("error rate stays below the target to the end of the grid")
        outside = k + direction
        fraction = (log_target - log_rate[k]) / (log_rate[outside] - log_rate[k])
        return offsets[k] + fraction * (offsets[outside] - offsets[k])

    return float(edge(1) - edge(-1))


def error_rate_at(tub, offset_s):
    """Estimated error rate at one sampling instant, interpolated in log."""
    if not tub.offset_s[0] <= offset_s <= tub.offset_s[-1]:
        raise StatEyeError(f"instant {offset_s:.3e} s lies outside the bathtub")
    log_rate = np.log10(np.maximum(tub.error_rate, FLOOR / 10))
    rate = float(10 ** np.interp(offset_s, tub.offset_s, log_rate))
    return 0.0 if rate < FLOOR else rate


# ---------------------------------------------------------------------------
# Neighbour phase
# ---------------------------------------------------------------------------

class PhasePoint(NamedTuple):
    delay_s: float      # of the neighbours' edges after the victim's
    width_ui: float


def delayed_neighbours(pulse, delay_s):
    """Pulse responses with both neighbours delayed by delay_s.

    The grid grows by the delay at both ends, so that no part of a
    response is cut.
    """
    if not math.isfinite(delay_s):
        raise StatEyeError(f"neighbour delay must be finite, got {delay_s}")
    pad = int(math.ceil(abs(delay_s) / pulse.dt_s)) + 1
    count = pulse.victim_v.size
    source = pulse.dt_s * np.arange(count)
    grid = pulse.dt_s * np.arange(-pad, count + pad)

    def moved(values, delay):
        return np.interp(grid - delay, source, values, left=0.0, right=0.0)

    return Pulse(dt_s=pulse.dt_s, t0_s=pulse.t0_s - pad * pulse.dt_s,
                 victim_v=moved(pulse.victim_v, 0.0),
                 neighbour_a_v=moved(pulse.neighbour_a_v, delay_s),
                 neighbour_b_v=moved(pulse.neighbour_b_v, delay_s),
                 baseline_v=pulse.baseline_v)


def phase_sweep(params, threshold, noise_v_rms, rj_s_rms, dj_s_pp, steps=PHASE_STEPS, target=TARGET):
    """Eye width at the target rate for neighbour phases k UI / steps.

    Phases of half a UI or more are taken as the same phase one UI earlier,
    since every bit is independent, so the delays run from -UI/2 to UI/2.
    """
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise StatEyeError(f"phase steps must be a whole number of at least 1, got {steps!r}")
    ui = params.ui_s
    points = []
    for k in range(steps):
        delay = k * ui / steps
        if 2 * k >= steps:
            delay -= ui
        pulses = PulseTable(delayed_neighbours(params.pulse, delay), ui)
        tub = bathtub(pulses, threshold, noise_v_rms, rj_s_rms, dj_s_pp, pulses.bit_centre_s(),
                      target=target)
        points.append(PhasePoint(delay, tub.width_ui))
    return points


def worst_phase(points):
    """The point of the narrowest eye, the first of equals."""
    if not points:
        raise StatEyeError("no neighbour phases to pick the worst of")
    return min(points, key=lambda point: point.width_ui)


def format_phase_sweep(points, target=TARGET):
    lines = [f"Eye width at {target:.0e} against the neighbours' delay", ""]
    lines += [f"  {point.delay_s * 1e12:8.1f} ps  {point.width_ui:8.4f} UI" for point in points]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Voltage bathtub
# ---------------------------------------------------------------------------

def eye_height(pulses, offset_s, centre_s, noise_v_rms, step_v=None, target=TARGET):
    """Vertical opening (V) at one instant where the rate stays at or below target.

    With no noise this is the inner eye, h(t) less the sum of every other
    cursor's magnitude.
    """
    j, values = cursors(pulses, centre_s + offset_s)
    main = float(values[0][j == 0][0]) if np.any(j == 0) else 0.0
    others = np.concatenate((values[0][j != 0], values[1], values[2]))
    if noise_v_rms == 0:
        return max(main - float(np.abs(others).sum()), 0.0)
    step = step_v or noise_v_rms / 10
    low, pmf = level_distribution(others, step)
    main_index = int(round(main / step))
    count = pmf.size
    spread = int(math.ceil(10 * noise_v_rms / step))

    # rates at every threshold index t, by convolution with the noise tails
    t_first, t_last = low - spread, low + max(main_index, 0) + count + spread
    one_first = t_first - low - main_index - count + 1
    below_one = q_function(-np.arange(one_first, t_last - low - main_index + 1) * step / noise_v_rms)
    zero_first = t_first - low - count + 1
    above_zero = q_function(np.arange(zero_first, t_last - low + 1) * step / noise_v_rms)
    wrong_one = np.convolve(below_one, pmf, "valid")
    wrong_zero = np.convolve(above_zero, pmf, "valid")
    thresholds = step * np.arange(t_first, t_last + 1)
    rate = 0.5 * (wrong_one + wrong_zero)
    try:
        return eye_width(thresholds, rate, target)
    except StatEyeError:
        return 0.0


# ---------------------------------------------------------------------------
# Deterministic eye on a pattern
# ---------------------------------------------------------------------------

def slicer_waveform(pulses, victim_bits, lower_bits, upper_bits, t):
    """Noise-free slicer input for serial bits from index 0, at frame times t."""
    j, values = pulses.cursors(np.asarray(t, dtype=float))
    count = len(victim_bits)
    inside = (j >= 0) & (j < count)
    index = np.clip(j, 0, count - 1)
    v = np.full(np.shape(t), pulses.baseline)
    for row, bits in enumerate((victim_bits, lower_bits, upper_bits)):
        if bits is None:
            continue
        bits = np.asarray(bits, dtype=float)
        if bits.size != count:
            raise StatEyeError(f"neighbour pattern has {bits.size} bits, the victim {count}")
        v += (bits[index] * inside * values[row]).sum(axis=-1)
    return v


def deterministic_eye(params, delay_code, threshold, victim_bits, lower_bits, upper_bits,
                      first_word, skip_bits=16, step_s=1e-12):
    """Eye of each slicer at the threshold, as the lane measures it on transistors.

    The strobe starts at word `first_word`. Crossings are taken from
    `skip_bits` after the first strobe edge's sampling instant to the end
    of the pattern. Returns (rise, fall) margins from the lane measurement.
    """
    from .lane_measure import eye_margins

    pulses = PulseTable(params.pulse, params.ui_s)
    ui = params.ui_s
    count = len(victim_bits)
    start = first_word * 8 * ui + params.strobe.rise_sample_s[delay_code] + skip_bits * ui
    stop = params.pulse.t0_s + (count - 1) * ui
    if not stop - start > 4 * ui:
        raise StatEyeError("pattern too short for an eye after the skipped bits")
    t = np.arange(start - 2 * ui, stop + 2 * ui, step_s)
    v = slicer_waveform(pulses, victim_bits, lower_bits, upper_bits, t)

    first_clk = first_word * 8 * ui + params.strobe.rise_sample_s[delay_code]
    rise_edges = first_clk + 2 * ui * np.arange(int((stop - first_clk) / (2 * ui)) + 3)
    fall_edges = rise_edges + params.strobe.fall_sample_s[delay_code] - params.strobe.rise_sample_s[delay_code]
    return (eye_margins(t, v, threshold, rise_edges, ui, start=start, stop=stop),
            eye_margins(t, v, threshold, fall_edges, ui, start=start, stop=stop))


# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------

class Budget(NamedTuple):
    name: str
    value: float
    unit: str
    limit: float    # nan where the figure is only reported
    sense: str      # "at most" or "at least"


def budgets(params, delay_code, vref_code, noise_v_rms=1e-3, rj_s_rms=2e-12, dj_s_pp=20e-12,
            offset_sigma_v=None, residual_offset_v=0.0, target=TARGET):
    """Offset, skew and crosstalk figures at one delay and Vref code.

    The error rates are estimated at a threshold of Vref plus the residual
    offset that calibration leaves.
    """
    from .model import OFFSET_SIGMA_V

    offset_sigma_v = OFFSET_SIGMA_V if offset_sigma_v is None else offset_sigma_v
    for name, code in (("delay", delay_code), ("Vref", vref_code)):
        if not 0 <= code < len(params.vref_v):
            raise StatEyeError(f"{name} code must be 0 to {len(params.vref_v) - 1}, got {code}")
    pulses = PulseTable(params.pulse, params.ui_s)
    ui = params.ui_s
    centre = pulses.bit_centre_s()
    strobe = params.strobe
    trim = params.slicer.trim_v
    vref = params.vref_v

    # sampling instant of the rise slicer, relative to the centre of its bit
    position = (strobe.rise_sample_s[delay_code] - centre) / ui
    offset_s = (position - round(position)) * ui
    j, values = cursors(pulses, centre + offset_s)
    main = float(values[0][j == 0][0]) if np.any(j == 0) else 0.0
    isi = float(np.abs(values[0][j != 0]).sum())
    crosstalk = float(np.abs(values[1:]).sum())
    crosstalk_rms = float(math.sqrt((values[1:] ** 2).sum() / 4))
    _, across = pulses.cursors(centre + np.linspace(-ui / 2, ui / 2, 101))
    crosstalk_peak = float(np.maximum(np.clip(across[1:], 0, None).sum(axis=(0, -1)),
                                      -np.clip(across[1:], None, 0).sum(axis=(0, -1))).max())

    # offset and Vref
    trim_step = float(np.max(np.abs(np.diff(trim[28:37]))))
    vref_step = float(np.max(np.abs(np.diff(vref))))
    trim_reach = float(min(-trim[0], trim[-1]))

    # timing
    delay_step = float(np.max(np.abs(np.diff(strobe.rise_sample_s))))
    skew = float(strobe.fall_sample_s[delay_code] - strobe.rise_sample_s[delay_code] - ui)

    tub = bathtub(pulses, vref[vref_code] + residual_offset_v, noise_v_rms, rj_s_rms, dj_s_pp, centre,
                  target=target)
    fall_offset = offset_s + skew
    rate_fall = error_rate_at(tub, fall_offset) if abs(fall_offset) < 0.75 * ui else 0.5

    most, least, nan = "at most", "at least", math.nan
    return [
        Budget("residual offset after trim, half the largest step near code 32", 1e3 * trim_step / 2, "mV", 12.0, most),
        Budget("trim reach in units of the measured offset sigma", trim_reach / offset_sigma_v, "sigma", 6.0, least),
        Budget("Vref set-point error, 2/3 of the largest step", 1e3 * 2 * vref_step / 3, "mV", 7.0, most),
        Budget("crosstalk from both neighbours, largest swing from quiet in the UI", 1e3 * crosstalk_peak,
               "mV", 150.0, most),
        Budget("crosstalk from both neighbours, eye closure at the instant", 1e3 * crosstalk, "mV", nan, most),
        Budget("crosstalk from both neighbours, rms at the instant", 1e3 * crosstalk_rms, "mV", nan, most),
        Budget("victim ISI, worst case", 1e3 * isi, "mV", nan, most),
        Budget("inner eye height without noise", 1e3 * (main - isi - crosstalk), "mV", nan, least),
        Budget(f"eye height at {target:.0e}", 1e3 * eye_height(pulses, offset_s, centre, noise_v_rms, target=target),
               "mV", nan, least),
        Budget("sampling instant after the bit centre", 1e12 * offset_s, "ps", nan, most),
        Budget("clk to clkb skew from one half period", 1e12 * skew, "ps", 10.0, most),
        Budget("largest delay step (centring error)", 1e12 * delay_step, "ps", 25.0, most),
        Budget(f"eye width at {target:.0e}", tub.width_ui, "UI", 0.3, least),
        Budget("estimated error rate, rise slicer", error_rate_at(tub, offset_s), "", nan, most),
        Budget("estimated error rate, fall slicer", rate_fall, "", nan, most),
    ]


def format_budgets(rows, title):
    """Budget rows as an aligned table under a title."""
    lines = [title, ""]
    for row in rows:
        if row.unit:
            value = f"{row.value:10.2f}"
        elif row.value < FLOOR:
            value = f"<{FLOOR:.0e}"
        else:
            value = f"{row.value:.2e}"
        limit = "" if math.isnan(row.limit) else f"{row.sense} {row.limit:g}"
        lines.append(f"  {row.name:<64} {value:>10} {row.unit:<6} {limit}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    from .model_params import ModelParamsError, load

    parser = argparse.ArgumentParser(description="Budgets and estimated eye of the lane model")
    parser.add_argument("params", help="model parameter file (JSON)")
    parser.add_argument("--delay-code", type=int, required=True)
    parser.add_argument("--vref-code", type=int, required=True)
    parser.add_argument("--noise", type=float, default=1e-3, help="rms noise at the slicer (V)")
    parser.add_argument("--rj", type=float, default=2e-12, help="rms random jitter (s)")
    parser.add_argument("--dj", type=float, default=20e-12, help="peak-to-peak dual-Dirac jitter (s)")
    parser.add_argument("--offset", type=float, default=0.0, help="residual slicer offset after trim (V)")
    options = parser.parse_args(argv)

    try:
        params = load(options.params)
        rows = budgets(params, options.delay_code, options.vref_code, options.noise, options.rj, options.dj,
                       residual_offset_v=options.offset)
    except (ModelParamsError, StatEyeError, IndexError) as error:
        print(f"stat_eye: {error}", file=sys.stderr)
        return 1
    title = (f"Model estimate, corner {params.corner}, delay code {options.delay_code}, "
             f"Vref code {options.vref_code}, from {params.source.run}. Noise "
             f"{options.noise * 1e3:g} mV rms, jitter {options.rj * 1e12:g} ps rms random "
             f"and {options.dj * 1e12:g} ps peak-to-peak dual Dirac, residual offset "
             f"{options.offset * 1e3:g} mV.")
    print(format_budgets(rows, title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
