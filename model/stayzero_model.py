# -----------------------------------------------------------------------------
# stayzero_model.py  residual offset, gain error and noise of stayzero
# -----------------------------------------------------------------------------
"""Equations of the auto-zero model.

Voltages are in volts, times in seconds and charges in coulombs. Input-referred
offsets follow the hold bench: the residual is V(inp) - V(fb) of OP1 over the
hold interval, so a slope s = de/dV of an adjust sweep carries its own sign and
k = 1/|s| is the adjust ratio, about 19 in mid window.

The model's residual is compared with the transistors' offset_uv as that figure
is made: the residual is a constant plus a ramp (droop of hold1), it is averaged
over each whole clock period from the opening of corr1 to the end of the hold
interval, and the period mean of largest magnitude is kept with its sign.
"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import frame  # noqa: E402


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Frame timing
# -----------------------------------------------------------------------------
# A switch closes half a clock after the count that starts its step, and
# opens at the count that ends it.

_TIMING = frame.read_frame()
CLOCK = _TIMING["clock_period"]
FRAME = _TIMING["frame_clocks"] * CLOCK
CLOSED = (_TIMING["count_store1"] - _TIMING["count_correct1"] - 0.5) * CLOCK
HOLD = (_TIMING["frame_clocks"] - _TIMING["count_store1"] + _TIMING["count_correct1"] + 0.5) * CLOCK
NULL_TO_CORRECT = (_TIMING["count_store1"] - _TIMING["count_store2"]) * CLOCK


# -----------------------------------------------------------------------------
# Adjust pairs
# -----------------------------------------------------------------------------

def _monotonic(levels, offsets):
    levels = np.asarray(levels, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if levels.size < 3 or levels.shape != offsets.shape:
        raise ModelError("adjust sweep needs three or more matching points")
    order = np.argsort(levels)
    levels, offsets = levels[order], offsets[order]
    steps = np.diff(offsets)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise ModelError("adjust sweep is not monotonic")
    return levels, offsets


def hold_level(levels, offsets, offset):
    """Hold voltage V at which the adjust sweep e(V) gives the input offset.

    e(V_hold) = offset, solved by linear interpolation of the sweep.
    """
    levels, offsets = _monotonic(levels, offsets)
    if offsets[0] > offsets[-1]:
        levels, offsets = levels[::-1], offsets[::-1]
    if not offsets[0] <= offset <= offsets[-1]:
        raise ModelError(f"offset {offset * 1e3:.3f} mV lies outside the adjust range "
                         f"{offsets[0] * 1e3:.3f} to {offsets[-1] * 1e3:.3f} mV")
    return float(np.interp(offset, offsets, levels))


def adjust_slope(levels, offsets, level):
    """Local slope s = de/dV of the adjust sweep at a hold voltage.

    k = 1/|s| is the adjust ratio, about 19 in mid window.
    """
    levels, offsets = _monotonic(levels, offsets)
    if not levels[0] <= level <= levels[-1]:
        raise ModelError(f"hold level {level:.3f} V lies outside the sweep")
    return float(np.interp(level, levels, np.gradient(offsets, levels)))


def level_for_offset_ratio(levels, offsets, ratio, side):
    """Hold voltage on one side of the window where |s| falls to ratio of its peak.

    side is -1 for the low end of the window and +1 for the high end.
    """
    levels, offsets = _monotonic(levels, offsets)
    slope = np.abs(np.gradient(offsets, levels))
    peak = int(np.argmax(slope))
    if side < 0:
        part = slice(0, peak + 1)
    else:
        part = slice(peak, len(levels))
    candidates = levels[part][slope[part] >= ratio * slope[peak]]
    return float(candidates.min() if side < 0 else candidates.max())


# -----------------------------------------------------------------------------
# Residual terms
# -----------------------------------------------------------------------------

def injection(charge_p, charge_n, c_hold, slope):
    """Input offset left by the charge that each hold side takes when it opens.

    e_inj = (Q_p - Q_n) / C_hold / k, with 1/k taken as the signed slope s.
    """
    return (charge_p - charge_n) / c_hold * slope


def droop(current_p, current_n, time, c_hold, slope):
    """Input offset from leakage of the two hold sides after a time.

    e_droop = (I_p - I_n) t / C_hold / k.
    """
    return (current_p - current_n) * time / c_hold * slope


def finite_gain(out_levels, inputs_needed, hold1, hold2):
    """Input that OP2 needs to hold OP1's level, against its own null level.

    e_gain = V_in2(V_hold1) - V_in2(V_hold2), from one DC sweep of OP2's
    transfer with its hold frozen at V_hold2.
    """
    out_levels, inputs_needed = np.asarray(out_levels, dtype=float), np.asarray(inputs_needed, dtype=float)
    order = np.argsort(out_levels)
    out_levels, inputs_needed = out_levels[order], inputs_needed[order]
    for level in (hold1, hold2):
        if not out_levels[0] <= level <= out_levels[-1]:
            raise ModelError(f"OP2 output level {level:.3f} V lies outside its transfer sweep")
    return float(np.interp(hold1, out_levels, inputs_needed) - np.interp(hold2, out_levels, inputs_needed))


def time_constant(crossover, slope_there, slope_here):
    """Time constant of a nulling loop at another hold level.

    tau = 1 / (2 pi f_c), and f_c scales with the adjust slope, so a loop
    measured at slope s0 runs at f_c s / s0 where the slope is s.
    """
    return abs(slope_there / slope_here) / (2 * math.pi * crossover)


def settling(start, closed, tau):
    """First-order bound of the error left by one nulling step.

    e_settle = V_start exp(-t_closed / tau).
    """
    return start * math.exp(-closed / tau)


def step_remainder(freq, loop_gain, time, points=200001):
    """Share of a step that a loop has still to remove after a time.

    The error of a loop to a step is g(t), the step response of 1/(1 + T):
    g(t) = 1 + (2/pi) int_0^inf (Re[1/(1 + T(jw))] - 1) sin(w t) / w dw.
    The result is g(t) less the loop's static error, 1/(1 + T) at the lowest
    frequency, which the finite-gain term already holds.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if freq.size < 10 or np.any(np.diff(freq) <= 0):
        raise ModelError("loop gain needs ten or more rising frequencies")
    omega = 2 * math.pi * freq
    below = np.real(1 / (1 + loop_gain)) - 1
    grid = np.geomspace(omega[0], omega[-1], points)
    curve = np.interp(np.log(grid), np.log(omega), below)
    x = grid * time
    integral = np.trapezoid(curve * np.sin(x) / grid, grid)
    # below the first frequency the curve is flat and sin(x) ~ x
    first = omega[0] * time
    integral += below[0] * (first - first ** 3 / 18)
    return 1 + 2 / math.pi * integral - (1 + below[0])


def op1_finite_gain(output_change, gain):
    """Input error that an output move leaves until the next correct step.

    e_edge = delta_out / A1, with A1 the gain over the move itself, which
    the gain bench gives from the input error at both ends.
    """
    if gain <= 0:
        raise ModelError("OP1's gain must be positive")
    return output_change / gain


def op2_residual(charge_p, charge_n, current_p, current_n, c_hold, slope2, time=NULL_TO_CORRECT):
    """OP2's own offset when corr1 opens, passed on to OP1.

    e_op2 = ((Q_p - Q_n) + (I_p - I_n) t) / C_hold / k2 on hold2, from null2
    opening to corr1 opening: OP2 nulls OP1 to the input that it needs itself.
    """
    return injection(charge_p, charge_n, c_hold, slope2) + droop(current_p, current_n, time, c_hold, slope2)


# -----------------------------------------------------------------------------
# Residual over the hold interval
# -----------------------------------------------------------------------------

def period_means(constant, ramp, hold=HOLD, period=CLOCK, delay=0.0, kick=None):
    """Means of e(t) = constant + ramp t + kick(t) over each whole period from delay to the end of the hold.

    kick holds the times and values of a short disturbance, zero outside them.
    """
    count = int(math.floor((hold - delay) / period + 1e-9))
    if count < 1:
        raise ModelError("hold interval shorter than one period")
    starts = delay + np.arange(count) * period
    means = constant + ramp * (starts + 0.5 * period)
    if kick is not None:
        means = means + disturbance_means(*kick, starts, period)
    return means


def disturbance_means(time, value, starts, period):
    """Mean of a sampled disturbance over each period, taken as zero outside its samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("disturbance needs two or more rising times")
    means = []
    for start in starts:
        low, high = max(start, time[0]), min(start + period, time[-1])
        if high <= low:
            means.append(0.0)
            continue
        inside = (time > low) & (time < high)
        grid = np.concatenate(([low], time[inside], [high]))
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / period)
    return np.array(means)


def signed_worst(values):
    """Value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("nothing to pick a worst from")
    return max(values, key=abs)


def residual(terms, ramp, hold=HOLD, period=CLOCK, delay=0.0, kick=None):
    """Model offset as the hold bench reports it.

    e(t) = sum of the constant terms + ramp t + kick(t) from corr1 opening,
    averaged over each clock period from delay to the end of the hold
    interval, signed worst of those means.
    """
    return signed_worst(period_means(sum(terms.values()), ramp, hold, period, delay, kick))


# -----------------------------------------------------------------------------
# Gain error
# -----------------------------------------------------------------------------

def gain_error(ratio, closed_loop_gain, nominal=20.0):
    """Gain error split into the divider's ratio error and 1/(A1 beta).

    The divider gives 1/beta = 1/ratio, the loop gives G = (1/beta) / (1 + 1/(A1 beta)).
    Returns (ratio part, loop part, total), each relative to the nominal gain.
    """
    if ratio <= 0 or closed_loop_gain <= 0:
        raise ModelError("gain and divider ratio must be positive")
    ideal = 1 / ratio
    return ideal / nominal - 1, closed_loop_gain / ideal - 1, closed_loop_gain / nominal - 1


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def noise_bandwidth(crossover):
    """Noise bandwidth of a first-order nulling loop: NBW = pi/2 f_c."""
    return math.pi / 2 * crossover


def sampled_variance(op1_white, op2_white, crossover_correct, crossover_null):
    """Variance held on the input each frame.

    sigma^2 = (e1^2 + e2^2) NBW_correct + e2^2 NBW_null: the correct step
    samples OP1 and OP2 together, and OP2's own null sample is passed on.
    """
    return ((op1_white ** 2 + op2_white ** 2) * noise_bandwidth(crossover_correct)
            + op2_white ** 2 * noise_bandwidth(crossover_null))


def folded_density(variance, frequency, hold=HOLD, frame=FRAME):
    """One-sided density of a sample held for t_hold of every frame.

    S(f) = 2 sigma^2 t_hold^2 / T_frame sinc^2(pi f t_hold).
    """
    x = math.pi * frequency * hold
    sinc = 1.0 if x == 0 else math.sin(x) / x
    return math.sqrt(2 * variance / frame) * hold * abs(sinc)


def total_density(amplify, folded):
    return math.hypot(amplify, folded)


# -----------------------------------------------------------------------------
# Agreement with the transistors
# -----------------------------------------------------------------------------

def agreement(cases, threshold, least=3):
    """Worst |model - transistors| over cases whose transistor offset is at least threshold.

    cases holds (model, transistors) pairs in volts. Fewer than least cases
    above the threshold give no agreement at all.
    """
    compared = [(model, measured) for model, measured in cases if abs(measured) >= threshold]
    if len(compared) < least:
        raise ModelError(f"only {len(compared)} case(s) reach {threshold * 1e6:.0f} uV, {least} needed")
    return max(abs(model - measured) for model, measured in compared), len(compared)
