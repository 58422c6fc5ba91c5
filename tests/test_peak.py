import pytest

from cobias import spice

CASE = spice.ROOT / "tests" / "cases" / "peak_known.sp"


def excursion(tmp_path, **params):
    log = spice.run(CASE, spice.corner("tt"), tmp_path, params)
    return spice.values(log)["excursion"][-1]


def test_a_deeper_fall_is_the_peak(tmp_path):
    assert excursion(tmp_path) == pytest.approx(5.0, rel=1e-3)


def test_a_higher_rise_is_the_peak(tmp_path):
    assert excursion(tmp_path, high=7, low=-2) == pytest.approx(7.0, rel=1e-3)


def test_the_window_leaves_the_spike_out(tmp_path):
    assert excursion(tmp_path, high=2, low=-1) == pytest.approx(2.0, rel=1e-3)


def test_a_missing_vector_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(CASE.read_text().replace("v(signal)", "v(nowhere)").replace("../../benches", str(spice.ROOT / "benches")))
    with pytest.raises(spice.SimulationError):
        spice.run(broken, spice.corner("tt"), tmp_path / "run")
