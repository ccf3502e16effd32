import math

import pytest

from hawser import model_bench, model_fit
from hawser.results import MissingResult


def settle(start, target, elapsed, delay, slew, tau):
    """The model's step: dead time, ramp at the slew rate, single-pole tail (s, V, V/s)."""
    elapsed -= delay
    if elapsed <= 0:
        return start
    size, sign = abs(target - start), math.copysign(1, target - start)
    knee = slew * tau
    if size <= knee:
        return target - sign * size * math.exp(-elapsed / tau)
    ramp = (size - knee) / slew
    if elapsed < ramp:
        return start + sign * slew * elapsed
    return target - sign * knee * math.exp(-(elapsed - ramp) / tau)


def step_wave(start, target, edge, end, delay, slew, tau, points=4000):
    times = [end * index / points for index in range(points + 1)]
    return times, [start if time < edge else settle(start, target, time - edge, delay, slew, tau) for time in times]


def blocks(gain=0.01, dark=-0.003, zero=0.347, readout_gain=1.002, release=0.004):
    ctia = {"edge_1": 2e-6, "sample_1": 3.5e-6}
    for row, charge in enumerate(model_fit.CTIA_CHARGES_FC):
        ctia[f"reset_{row}"] = 0.5
        ctia[f"vr_{row}"] = 0.5 + release
        ctia[f"vs_{row}"] = 0.5 + release + dark + gain * min(charge, 80.0)
    readout = {"col_on": 1e-6, "col_off": 3.5e-6, "bus_reset": 0.499, "droop_v_per_us": -2e-5}
    for step, difference in enumerate((0.1, 0.35, 0.6, 1.05)):
        readout[f"vr_{step}"] = 0.5
        readout[f"vs_{step}"] = 0.5 + difference
        readout[f"out_{step}"] = min(zero + readout_gain * difference, 1.3)
    ctia_wave = step_wave(0.504, 1.02, 2e-6, 3.5e-6, 90e-9, 1.4e6, 80e-9)
    readout_wave = step_wave(0.499, 0.948, 1e-6, 3.5e-6, 20e-9, 0.45e6, 200e-9)
    return ctia, readout, ctia_wave, readout_wave


def test_known_answer():
    found = model_fit.fit(*blocks())
    assert found["ctia_gain_v_per_fc"] == pytest.approx(0.01, rel=1e-9)
    assert found["ctia_dark_v"] == pytest.approx(-0.003, abs=1e-9)
    assert found["ctia_release_v"] == pytest.approx(0.004, abs=1e-9)
    assert found["readout_gain"] == pytest.approx(1.002, rel=1e-9)
    assert found["readout_zero_v"] == pytest.approx(0.347, abs=1e-9)
    assert found["ctia_slew_v_per_us"] == pytest.approx(1.4, rel=0.01)
    assert found["ctia_tau_ns"] == pytest.approx(80, rel=0.02)
    assert found["ctia_delay_ns"] == pytest.approx(90, abs=3)
    assert found["readout_tau_ns"] == pytest.approx(200, rel=0.02)
    assert found["droop_v_per_us"] == -2e-5


def test_factor_of_two_and_sign_are_seen():
    doubled = model_fit.fit(*blocks(gain=0.02, dark=0.003))
    assert doubled["ctia_gain_v_per_fc"] == pytest.approx(0.02, rel=1e-9)
    assert doubled["ctia_dark_v"] > 0


def test_saturation_is_flagged_with_its_level():
    # the third row is written at 80 fC, far under the 91 fC line
    found = model_fit.fit(*blocks())
    assert found["ctia_saturated"] == 1.0
    assert found["ctia_max_v"] == pytest.approx(0.5 + 0.004 - 0.003 + 0.8)
    assert found["readout_saturated"] == 1.0
    assert found["readout_max_v"] == pytest.approx(1.3)


def test_missing_figure_fails():
    ctia, readout, ctia_wave, readout_wave = blocks()
    del ctia["vs_1"]
    with pytest.raises(MissingResult, match="vs_1"):
        model_fit.fit(ctia, readout, ctia_wave, readout_wave)


def test_garbled_waveform_fails():
    ctia, readout, ctia_wave, readout_wave = blocks()
    flat = (ctia_wave[0], [0.5] * len(ctia_wave[0]))
    with pytest.raises(MissingResult):
        model_fit.fit(ctia, readout, flat, readout_wave)


def test_gain_out_of_any_channel_fails():
    with pytest.raises(MissingResult, match="CTIA gain"):
        model_fit.fit(*blocks(gain=0.1))


def test_sweep_linearity_of_a_line_with_a_bump():
    outputs = [0.35 + 0.0007 * code + (0.0014 if code == 500 else 0.0) for code in range(1301)]
    found = model_bench.sweep_linearity(outputs)
    assert found["inl_pct_fs"] == pytest.approx(0.2, rel=1e-3)


def test_sweep_swing_stops_at_the_clip():
    outputs = [0.35 + min(0.0007 * code, 0.75) for code in range(1301)]
    assert model_bench.sweep_linearity(outputs)["swing_v"] == pytest.approx(0.75)


def test_short_sweep_fails():
    with pytest.raises(MissingResult):
        model_bench.sweep_linearity([0.35] * 1300)


def test_model_reads_in_order():
    assert model_bench.model_reads("read 0 0.0 0.344\nread 1 35.0 0.689\nreads = 2\n", 2) == [(0.0, 0.344), (35.0, 0.689)]


@pytest.mark.parametrize("text", ["read 0 0.0 0.344\n", "read 0 0.0 0.344\nread 2 35.0 0.689\n",
                                  "read 0 0.0 0.344\nread 1 35.0 nope\n", ""])
def test_short_or_garbled_model_run_fails(text):
    with pytest.raises(MissingResult):
        model_bench.model_reads(text, 2)
