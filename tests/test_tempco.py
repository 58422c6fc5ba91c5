import pytest

from conftest import CASES, ROOT, errors, figure, run_deck

BENCH = ROOT / "benches" / "blocks" / "dac_tempco.sp"


def run(tmp_path, k0, k255, q=0.0, dac=CASES / "tempco_dac.spice"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "case.sp"
    deck.write_text(f"* dac tempco case\n.param vdd=5 k0={k0:g} k255={k255:g} q={q:g}\n.include {dac}\n.include {BENCH}\n")
    return run_deck(deck, tmp_path / "run")


def test_a_current_rising_at_85_c_gives_its_change(tmp_path):
    assert figure(run(tmp_path, 0.0, 1e-4), "tempco_pct") == pytest.approx(0.58, rel=1e-3)


def test_the_larger_change_is_taken_in_both_orders(tmp_path):
    assert figure(run(tmp_path / "a", -2e-4, 1e-4), "tempco_pct") == pytest.approx(-1.16, rel=1e-3)
    assert figure(run(tmp_path / "b", 1e-4, -2e-4), "tempco_pct") == pytest.approx(-1.16, rel=1e-3)


def test_a_change_at_0_c_is_taken_when_it_is_larger(tmp_path):
    # At code 255 the bow gives +0.2295 % at 0 C and nothing at 85 C, against -0.058 % at 85 C for code 0.
    assert figure(run(tmp_path, -1e-5, 0.0, q=1e-6), "tempco_pct") == pytest.approx(0.2295, rel=1e-3)


def test_a_missing_dac_fails(tmp_path):
    log = run(tmp_path, 0.0, 1e-4, dac=tmp_path / "absent.spice")
    assert errors(log) or "tempco_pct =" not in log
