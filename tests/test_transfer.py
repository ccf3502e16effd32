import pytest

from hawser import inl, results, swing, transfer

INL_LEVELS = [0.05 + 0.09 * index for index in range(11)]


def test_straight_transfer_has_no_inl():
    outputs = [0.35 + 0.7 * level for level in INL_LEVELS]
    assert transfer.inl_percent(INL_LEVELS, outputs) == pytest.approx(0, abs=1e-9)


def test_bow_of_known_size():
    # a parabola through both ends bowing 2.1 mV at mid-scale is 0.3% of 0.7 V
    bow = 2.1e-3
    outputs = [0.35 + 0.7 * level + bow * 4 * (level - 0.05) * (0.95 - level) / 0.9 ** 2 for level in INL_LEVELS]
    assert transfer.inl_percent(INL_LEVELS, outputs) == pytest.approx(0.3, rel=1e-6)


def test_inl_takes_the_worst_in_either_order():
    outputs = [0.35 + 0.7 * level for level in INL_LEVELS]
    outputs[3] += 1e-3
    outputs[7] -= 2e-3
    forward = transfer.inl_percent(INL_LEVELS, outputs)
    backward = transfer.inl_percent(INL_LEVELS[::-1], outputs[::-1])
    assert forward == backward == pytest.approx(2e-3 / 0.7 * 100)


def test_inl_needs_matching_reads():
    with pytest.raises(results.MissingResult):
        transfer.inl_percent(INL_LEVELS, [0.35])


SWING_LEVELS = [0, 0.5, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3]


def test_swing_stops_at_first_bent_read():
    outputs = [0.35 + 0.7 * level for level in SWING_LEVELS]
    outputs[5] = 0.35 + 0.7 * 1.15 - 0.01  # 1.15 bent by 10 mV, more than 7 mV
    outputs[6] = 0.35 + 0.7 * 1.2  # a later straight read no longer counts
    assert transfer.linear_swing(SWING_LEVELS, outputs) == pytest.approx(0.7 * 1.1)


def test_swing_with_clipped_output():
    outputs = [min(0.35 + 0.7 * level, 1.1) for level in SWING_LEVELS]
    assert transfer.linear_swing(SWING_LEVELS, outputs) == pytest.approx(0.7 * 1.05)


def test_swing_takes_its_line_from_dark_and_half_scale():
    # a gain of 0.5 V per full scale is still linear: swing is in volts, not in full scales
    outputs = [0.35 + 0.5 * level for level in SWING_LEVELS]
    assert transfer.linear_swing(SWING_LEVELS, outputs) == pytest.approx(0.65)


def test_swing_needs_dark_and_half_scale():
    with pytest.raises(results.MissingResult):
        transfer.linear_swing([0.25, 1.0], [0.5, 1.0])


def test_module_reads_every_level(tmp_path):
    lines = [f"inl_level_{index} = {level}\ninl_out_{index} = {0.35 + 0.7 * level}\n" for index, level in enumerate(INL_LEVELS)]
    (tmp_path / "run.log").write_text("".join(lines))
    assert inl.measure(tmp_path)["inl_pct_fs"] == pytest.approx(0, abs=1e-6)
    (tmp_path / "run.log").write_text("".join(lines[:-1]))
    with pytest.raises(results.MissingResult):
        inl.measure(tmp_path)


def test_swing_module_fails_on_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text("swing_level_0 = failed\n")
    with pytest.raises(results.MissingResult):
        swing.measure(tmp_path)
