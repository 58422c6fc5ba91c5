import pytest

from conftest import CASES, errors, figure, run_deck

CASE = CASES / "peak_known.sp"


def excursion(tmp_path, **params):
    return figure(run_deck(CASE, tmp_path, **params), "excursion")


def test_a_deeper_fall_is_the_peak(tmp_path):
    assert excursion(tmp_path) == pytest.approx(5.0, rel=1e-3)


def test_a_higher_rise_is_the_peak(tmp_path):
    assert excursion(tmp_path, high=7, low=-2) == pytest.approx(7.0, rel=1e-3)


def test_the_window_leaves_the_spike_out(tmp_path):
    assert excursion(tmp_path, high=2, low=-1) == pytest.approx(2.0, rel=1e-3)


def test_a_missing_vector_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(CASE.read_text().replace("v(signal)", "v(nowhere)").replace("../../benches", str(CASES.parent.parent / "benches")))
    log = run_deck(broken, tmp_path / "run")
    assert errors(log) and "excursion =" not in log
