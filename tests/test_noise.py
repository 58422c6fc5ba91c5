import math
import shutil

import pytest

from cobias import noise, noiseterms
from conftest import CASES, figure, run_deck

KT4_OVER_3K = 4 * 1.380649e-23 * 300.15 / 3000


def run_case(tmp_path, **params):
    log = run_deck(CASES / "noise_resistor.sp", tmp_path, **params)
    return figure(log, "in_pa"), tmp_path / "released.raw"


def test_lone_3k_resistor_at_27c_gives_2p35_pa(tmp_path):
    figure, raw = run_case(tmp_path)
    assert figure == pytest.approx(2.35, rel=0.02)
    assert figure == pytest.approx(math.sqrt(KT4_OVER_3K) * 1e12, rel=0.005)
    total, apart, dropped = noiseterms.summed(*noiseterms.read_raw(raw), 1e4)
    assert total * 1e12 == pytest.approx(figure, rel=1e-4) and apart == 0 and dropped == []
    assert noiseterms.released(tmp_path)[1e4] == pytest.approx(total)


def test_a_resistor_of_twice_the_value_reads_lower(tmp_path):
    figure, _ = run_case(tmp_path, rload="6k")
    assert figure == pytest.approx(2.35 / math.sqrt(2), rel=0.02)


def test_noiseless_source_gives_zero(tmp_path):
    figure, raw = run_case(tmp_path, noisy=0)
    assert figure == 0
    with pytest.raises(noiseterms.NoiseError, match="no per-device terms"):
        noiseterms.summed(*noiseterms.read_raw(raw), 1e4)


def test_held_sum_leaves_the_switch_out_and_reports_it_apart():
    names, rows = noiseterms.read_raw(CASES / "held_switch_spectrum.txt")
    total, apart, dropped = noiseterms.summed(names, rows, 1e4, ("xh.xdut.xopen.xsw",))
    assert total == pytest.approx(math.sqrt(3 ** 2 + 2 ** 2 + 6 ** 2) * 1e-12)
    assert apart == pytest.approx(2e-12) and dropped == []
    total, _, _ = noiseterms.summed(names, rows, 1e3, ("xh.xdut.xopen.xsw",))
    assert total == pytest.approx(math.sqrt(3 ** 2 + 4 ** 2 + 2 ** 2) * 1e-12)


def test_a_fully_on_switch_elsewhere_is_left_out_and_named():
    names, rows = noiseterms.read_raw(CASES / "held_switch_spectrum.txt")
    total, apart, dropped = noiseterms.summed(names, rows, 1e4)
    assert total == pytest.approx(math.sqrt(3 ** 2 + 2 ** 2 + 2 ** 2 + 6 ** 2) * 1e-12) and apart == 0
    assert len(dropped) == 1 and dropped[0].endswith("nfet_g5v0d10v5.id")


def test_a_term_that_is_not_a_number_on_another_device_fails(tmp_path):
    text = (CASES / "held_switch_spectrum.txt").read_text().replace("\t3.0e-12\n\t2.0e-12\n\tnan", "\tnan\n\t2.0e-12\n\tnan")
    (tmp_path / "pmos.raw").write_text(text)
    with pytest.raises(noiseterms.NoiseError, match="pfet_g5v0d10v5.id is nan"):
        noiseterms.summed(*noiseterms.read_raw(tmp_path / "pmos.raw"), 1e4, ("xh.xdut.xopen.xsw",))
    with pytest.raises(noiseterms.NoiseError, match="no noise term belongs"):
        noiseterms.summed(*noiseterms.read_raw(CASES / "held_switch_spectrum.txt"), 1e4, ("xh.xdut.xopen.xother",))


def test_missing_frequency_fails():
    with pytest.raises(noiseterms.NoiseError, match="100 Hz"):
        noiseterms.summed(*noiseterms.read_raw(CASES / "held_switch_spectrum.txt"), 100)


def test_released_sum_must_agree_with_the_total(tmp_path):
    # The hand-written spectrum's total is nan, as a negative term would leave it.
    shutil.copy(CASES / "held_switch_spectrum.txt", tmp_path / "released.raw")
    with pytest.raises(noiseterms.NoiseError, match="ngspice's total"):
        noiseterms.released(tmp_path)


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(noiseterms.NoiseError, match="missing"):
        noiseterms.read_raw(tmp_path / "held.raw")
    text = (CASES / "held_switch_spectrum.txt").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) - 60])
    with pytest.raises(noiseterms.NoiseError, match="cut short"):
        noiseterms.read_raw(tmp_path / "cut.raw")
    (tmp_path / "word.raw").write_text(text.replace("6.0e-12", "6.0e-1x", 1))
    with pytest.raises(noiseterms.NoiseError, match="no number"):
        noiseterms.read_raw(tmp_path / "word.raw")
    (tmp_path / "other.raw").write_text(text.replace("Noise Spectral Density Curves", "AC Analysis"))
    with pytest.raises(noiseterms.NoiseError, match="no noise spectrum"):
        noiseterms.read_raw(tmp_path / "other.raw")


def test_post_script_fails_without_its_files(tmp_path, capsys):
    assert noiseterms.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")
    shutil.copy(CASES / "held_switch_spectrum.txt", tmp_path / "held.raw")
    assert noiseterms.main([str(tmp_path), "--held"]) == 1


def test_make_noise_reads_the_held_run_without_the_switch(tmp_path, capsys):
    run = tmp_path / "spec" / "noise_held" / "tt_fixed_255.0_rs_1400.0"
    run.mkdir(parents=True)
    shutil.copy(CASES / "held_switch_spectrum.txt", run / "held.raw")
    assert noise.main([str(tmp_path), "--reset", "1"]) == 0
    assert "noise at 10 kHz = 7.000 pA/rtHz" in capsys.readouterr().out
    assert noise.main([str(tmp_path), "--reset", "0"]) == 1
    assert "released.raw is missing" in capsys.readouterr().out


def test_make_noise_fails_without_a_run(tmp_path, capsys):
    assert noise.main([str(tmp_path), "--reset", "1"]) == 1
    assert "no run of the noise_held bench" in capsys.readouterr().out
