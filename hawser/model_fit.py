"""Parameters of the real-number channel model, fitted to the block simulations of one corner."""

import math

from .results import MissingResult
from .settle import fitted_line

FULL_SCALE_FC = 70.0

# charges of the CTIA deck's three rows, and the readout deck's steps over the reset level
# (three on the line and one at the top of the swing)
CTIA_CHARGES_FC = (17.5, 52.5, 91.0)
READOUT_STEPS = 4

# a 130% read this far under the line through the other two has met the CTIA's swing limit
SATURATION_V = 1e-3

# bands of the settling fit, as shares of the step and as errors from the final value
SLEW_FROM, SLEW_TO = 0.3, 0.7
TAIL_FROM_V, TAIL_TO_V = 30e-3, 1e-3

CTIA_FIGURES = [f"{name}_{row}" for name in ("reset", "vr", "vs") for row in range(3)] + ["edge_1", "sample_1"]
READOUT_FIGURES = ([f"{name}_{step}" for name in ("vr", "vs", "out") for step in range(READOUT_STEPS)]
                   + ["col_on", "col_off", "bus_reset", "droop_v_per_us"])


def crossing(times, values, level, after, rising):
    """First time after `after` at which the waveform passes level, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (before < 0 <= now) if rising else (before > 0 >= now):
            share = before / (before - now) if before != now else 0.0
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MissingResult(f"the waveform never passes {level:.4f} V after {after * 1e9:.0f} ns")


def settling(times, values, edge, end):
    """Delay, slew rate and time constant of one step, from edge to end (s and V).

    The step is taken as a dead time, a ramp at the slew rate and a single-pole
    tail. The slew rate is read between 30 and 70% of the step, the time
    constant from the last passes through 30 mV and 1 mV of the final value,
    and the dead time makes the model pass 30 mV when the waveform does.
    """
    window = [(time, value) for time, value in zip(times, values) if edge <= time <= end]
    if len(window) < 10:
        raise MissingResult("the step waveform holds too few points")
    times, values = [time for time, _ in window], [value for _, value in window]
    start, final = values[0], values[-1]
    step = final - start
    if abs(step) < 10 * TAIL_FROM_V:
        raise MissingResult(f"a step of {step * 1e3:.1f} mV is too small to fit")
    rising = step > 0

    low = crossing(times, values, start + SLEW_FROM * step, edge, rising)
    high = crossing(times, values, start + SLEW_TO * step, low, rising)
    slew = (SLEW_TO - SLEW_FROM) * abs(step) / (high - low)

    def last_outside(band):
        last = None
        for time, value in zip(times, values):
            if abs(value - final) > band:
                last = time
        if last is None or last >= times[-1]:
            raise MissingResult(f"the step never stays within {band * 1e3:.0f} mV")
        return last

    far, near = last_outside(TAIL_FROM_V), last_outside(TAIL_TO_V)
    if near <= far:
        raise MissingResult("the tail of the step is not monotonic enough to fit")
    tau = (near - far) / math.log(TAIL_FROM_V / TAIL_TO_V)

    # the ramp ends slew*tau from the final value, then the tail decays to 30 mV
    ramp = max(abs(step) - slew * tau, 0.0) / slew
    tail = tau * math.log(min(slew * tau, abs(step)) / TAIL_FROM_V)
    delay = (far - edge) - ramp - tail
    return {"delay_ns": max(delay, 0.0) * 1e9, "slew_v_per_us": slew * 1e-6, "tau_ns": tau * 1e9}


def fit(ctia, readout, ctia_wave, readout_wave):
    """Model parameters from the CTIA deck's and the readout deck's figures and step waveforms.

    ctia and readout map figure names to numbers as the decks print them;
    each wave is a pair of lists (times in s, volts).
    """
    missing = [name for name in CTIA_FIGURES if name not in ctia]
    missing += [name for name in READOUT_FIGURES if name not in readout]
    if missing:
        raise MissingResult("figures missing from the block decks: " + ", ".join(missing))

    # CTIA: reset level, the step at its release, and the charge gain from the
    # 25% and 75% rows. The 130% row shows where the output stops: under the
    # line it is the clip level, and on it the highest level known to be linear
    reset_v = sum(ctia[f"reset_{row}"] for row in range(3)) / 3
    release_v = sum(ctia[f"vr_{row}"] - ctia[f"reset_{row}"] for row in range(3)) / 3
    signal = [ctia[f"vs_{row}"] - ctia[f"vr_{row}"] for row in range(3)]
    gain, dark = fitted_line(CTIA_CHARGES_FC[:2], signal[:2])
    if not 0.002 < gain < 0.05:
        raise MissingResult(f"a CTIA gain of {gain * 1e3:.2f} mV/fC is outside any working channel")
    on_line = dark + gain * CTIA_CHARGES_FC[2]
    saturated = signal[2] < on_line - SATURATION_V
    top_v = ctia["vs_2"]

    ctia_step = settling(*ctia_wave, ctia["edge_1"], ctia["sample_1"])

    # readout: output against the stored difference from the three lower steps,
    # its top as for the CTIA, its settling and its bus-reset level
    points = [(readout[f"vs_{step}"] - readout[f"vr_{step}"], readout[f"out_{step}"]) for step in range(READOUT_STEPS)]
    readout_gain, zero_v = fitted_line(*zip(*points[:3]))
    if not 0.8 < readout_gain < 1.2:
        raise MissingResult(f"a readout gain of {readout_gain:.3f} is outside any working channel")
    worst = max(abs(out - (zero_v + readout_gain * step)) for step, out in points[:3])
    top_step, top_out = points[3]
    readout_saturated = top_out < zero_v + readout_gain * top_step - SATURATION_V
    readout_step = settling(*readout_wave, readout["col_on"], readout["col_off"])

    return {
        "ctia_reset_v": reset_v,
        "ctia_release_v": release_v,
        "ctia_gain_v_per_fc": gain,
        "ctia_dark_v": dark,
        "ctia_max_v": top_v,
        "ctia_saturated": 1.0 if saturated else 0.0,
        "ctia_delay_ns": ctia_step["delay_ns"],
        "ctia_slew_v_per_us": ctia_step["slew_v_per_us"],
        "ctia_tau_ns": ctia_step["tau_ns"],
        "droop_v_per_us": readout["droop_v_per_us"],
        "readout_zero_v": zero_v,
        "readout_gain": readout_gain,
        "readout_fit_error_v": worst,
        "readout_max_v": top_out,
        "readout_saturated": 1.0 if readout_saturated else 0.0,
        "bus_reset_v": readout["bus_reset"],
        "readout_delay_ns": readout_step["delay_ns"],
        "readout_slew_v_per_us": readout_step["slew_v_per_us"],
        "readout_tau_ns": readout_step["tau_ns"],
    }


# parameters that the model reads as plusargs; the rest are the fit's own diagnostics
MODEL_PARAMETERS = ["ctia_reset_v", "ctia_release_v", "ctia_gain_v_per_fc", "ctia_dark_v", "ctia_max_v",
                    "ctia_delay_ns", "ctia_slew_v_per_us", "ctia_tau_ns", "droop_v_per_us", "readout_zero_v",
                    "readout_gain", "readout_max_v", "bus_reset_v", "readout_delay_ns", "readout_slew_v_per_us", "readout_tau_ns"]


def plusargs(parameters, temp_c=None):
    """Verilator plusargs that hand the fitted parameters to the model."""
    args = [f"+{name}={parameters[name]:.9g}" for name in MODEL_PARAMETERS]
    if temp_c is not None:
        args.append(f"+temp_c={temp_c:g}")
    return args
