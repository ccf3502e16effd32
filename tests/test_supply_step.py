import pytest

from hawser import results, supply_step


def write_log(folder, shifts, skip=None):
    values = {"clean_dark": 0.35, "clean_full": 1.05, "late_full": 1.0501}
    for instant in supply_step.INSTANTS:
        values[f"droop_full_{instant}"] = 1.05 + shifts.get(instant, 0.0)
        values[f"after_dark_{instant}"] = 0.35 + shifts.get("after_" + instant, 0.0)
    lines = [f"{name} = {value}" for name, value in values.items() if name != skip]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_known_droop_errors(tmp_path):
    write_log(tmp_path, {"reset": 0.0002, "column": -0.0009, "after_sample": 0.0003})
    figures = supply_step.measure(tmp_path)
    assert figures["error_mv"] == pytest.approx(0.9)
    assert figures["error_column_mv"] == pytest.approx(-0.9)
    assert figures["error_reset_mv"] == pytest.approx(0.2)
    assert figures["recovery_mv"] == pytest.approx(0.3)


def test_worst_instant_in_either_order(tmp_path):
    write_log(tmp_path, {"reset": -0.0007, "column": 0.0004})
    assert supply_step.measure(tmp_path)["error_mv"] == pytest.approx(0.7)
    write_log(tmp_path, {"reset": 0.0004, "column": -0.0007})
    assert supply_step.measure(tmp_path)["error_mv"] == pytest.approx(0.7)


def test_missing_instant_fails(tmp_path):
    write_log(tmp_path, {}, skip="droop_full_sample")
    with pytest.raises(results.MissingResult):
        supply_step.measure(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(results.MissingResult):
        supply_step.measure(tmp_path)
