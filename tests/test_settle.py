import math

import pytest

from hawser import results, settle


def exponential(tau, drift=0.0, edge=1e-6, step=0.7, end=6.5e-6, points=6000):
    times = [end * index / points for index in range(points + 1)]
    values = [0.0 if time < edge else step * (1 - math.exp(-(time - edge) / tau)) + drift * (time - edge) for time in times]
    return times, values


def test_exponential_settles_at_known_time():
    tau = 150e-9
    times, values = exponential(tau)
    found, slope = settle.settling(times, values, 1e-6)
    assert found == pytest.approx(tau * math.log(0.7 / 0.5e-3), abs=5e-9)
    assert slope == pytest.approx(0, abs=1e-3)


def test_slower_amplifier_takes_twice_as_long():
    fast, _ = settle.settling(*exponential(100e-9), 1e-6)
    slow, _ = settle.settling(*exponential(200e-9), 1e-6)
    assert slow / fast == pytest.approx(2, rel=0.02)


def test_drift_is_fitted_not_counted_as_settling():
    drift = 400.0  # 0.4 mV/us
    times, values = exponential(150e-9, drift=drift)
    found, slope = settle.settling(times, values, 1e-6)
    assert slope == pytest.approx(drift, rel=0.01)
    assert found < 1.2e-6


def test_falling_step_settles_the_same():
    times, values = exponential(150e-9)
    rising, _ = settle.settling(times, values, 1e-6)
    falling, _ = settle.settling(times, [-value for value in values], 1e-6)
    assert falling == pytest.approx(rising)


def test_later_read_after_the_fit_window_is_not_judged():
    times, values = exponential(150e-9, end=12e-6, points=12000)
    values = [value + (0.3 if time > 6.5e-6 else 0.0) for time, value in zip(times, values)]
    found, _ = settle.settling(times, values, 1e-6)
    assert found == pytest.approx(150e-9 * math.log(0.7 / 0.5e-3), abs=5e-9)


def test_waveform_ending_early_fails():
    times, values = exponential(150e-9, end=4e-6)
    with pytest.raises(results.MissingResult):
        settle.settling(times, values, 1e-6)


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("t_row_edge = 1e-6\n")
    with pytest.raises(results.MissingResult):
        settle.measure(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("t_row_edge = 1e-6\n")
    (tmp_path / "stored.txt").write_text("0 0\n1e-6 nan?\n")
    with pytest.raises(results.MissingResult):
        settle.measure(tmp_path)


def test_measure_reads_run_folder(tmp_path):
    times, values = exponential(150e-9)
    (tmp_path / "run.log").write_text("t_row_edge              =  1.000000e-06\n")
    (tmp_path / "stored.txt").write_text("".join(f" {time:.9e} {value:.9e}\n" for time, value in zip(times, values)))
    found = settle.measure(tmp_path)
    assert found["t_settle_us"] == pytest.approx(0.15 * math.log(1400), abs=0.01)
