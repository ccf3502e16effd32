import pytest

from hawser import results, ripple


def test_error_is_the_larger_change_in_millivolts():
    clean = {"dark": 0.35, "full": 1.05}
    assert ripple.ripple_error_mv(clean, {"dark": 0.3504, "full": 1.0488}) == pytest.approx(1.2)
    assert ripple.ripple_error_mv(clean, {"dark": 0.3488, "full": 1.0504}) == pytest.approx(1.2)


def test_missing_read_fails(tmp_path):
    (tmp_path / "run.log").write_text("clean_dark = 0.35\nclean_full = 1.05\nripple_dark = 0.35\n")
    with pytest.raises(results.MissingResult):
        ripple.measure(tmp_path)
