import pytest

from hawser import results, ripple


def test_error_is_the_larger_change_in_millivolts():
    clean = {"dark": 0.35, "full": 1.05}
    assert ripple.worst_change_mv(clean, {"dark": [0.3504], "full": [1.0488]}) == pytest.approx(1.2)
    assert ripple.worst_change_mv(clean, {"dark": [0.3488], "full": [1.0504]}) == pytest.approx(1.2)


def test_worst_phase_is_taken_in_either_order():
    clean = {"dark": 0.35, "full": 1.05}
    assert ripple.worst_change_mv(clean, {"full": [1.0503, 1.0470, 1.0501]}) == pytest.approx(3.0)
    assert ripple.worst_change_mv(clean, {"full": [1.0501, 1.0470, 1.0503]}) == pytest.approx(3.0)


def test_disturbed_read_without_its_clean_twin_fails():
    with pytest.raises(results.MissingResult):
        ripple.worst_change_mv({"dark": 0.35}, {"full": [1.05]})
    with pytest.raises(results.MissingResult):
        ripple.worst_change_mv({"dark": 0.35}, {"dark": []})


def write_log(folder, skip=None, garble=None):
    lines = ["clean_dark = 0.35", "clean_full = 1.05"]
    for phase in range(ripple.PHASES):
        lines.append(f"ripple_dark_{phase} = {0.35 + 1e-4 * phase}")
        lines.append(f"ripple_full_{phase} = {1.05 - 2e-4 * phase}")
    lines = [line for line in lines if not (skip and line.startswith(skip + " "))]
    if garble:
        lines = [f"{garble} = nan(0x)" if line.startswith(garble + " ") else line for line in lines]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_measure_reads_every_phase(tmp_path):
    write_log(tmp_path)
    figures = ripple.measure(tmp_path)
    assert figures["error_mv"] == pytest.approx(1.4)
    assert figures["dark_error_mv"] == pytest.approx(0.7)
    assert figures["full_error_mv"] == pytest.approx(1.4)


def test_missing_phase_fails(tmp_path):
    write_log(tmp_path, skip="ripple_full_7")
    with pytest.raises(results.MissingResult):
        ripple.measure(tmp_path)


def test_garbled_read_fails(tmp_path):
    write_log(tmp_path, garble="clean_full")
    with pytest.raises(results.MissingResult):
        ripple.measure(tmp_path)
