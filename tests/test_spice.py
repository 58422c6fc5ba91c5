import math
import subprocess
import sys

import pytest

from cobias import spice

ROOT = spice.ROOT


def test_named_corners_come_from_the_limits():
    cold = spice.corner("ss_cold")
    assert (cold.process, cold.vdd, cold.temp, cold.res, cold.params["vddl"]) == ("ss", 4.5, 0, "high", 1.62)
    assert spice.corner("ff", temp=85, vdd=4.5).temp == 85


def test_wrong_corner_name_fails_clearly():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        spice.corner("nokit")


def test_wrong_corner_name_on_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "cobias.spice", "benches/function.sp", "--corner", "nokit"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "unknown corner 'nokit'" in done.stderr


def test_passives_move_together():
    with pytest.raises(ValueError, match="together"):
        spice.corner("tt", res="high")
    assert "res_high" in spice.models(spice.corner("tt", res="high", cap="high"))


def test_values_reads_figures_and_failed_measures():
    log = "imin_ua = 1.8e+02\nnoise: 3 points\nerror: measure  imax failed\n di_ua = -2.5e-1 \n"
    found = spice.values(log)
    assert found["imin_ua"] == [180.0] and found["di_ua"] == [-0.25] and math.isnan(found["imax"][0])


def test_a_deck_error_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(nowhere)*2\nprint x\n.endc\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, spice.corner("tt"), tmp_path / "run")


def test_printing_a_vector_that_does_not_exist_raises(tmp_path):
    deck = tmp_path / "typo.sp"
    deck.write_text("* typo\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n")
    with pytest.raises(spice.SimulationError, match="checkvalid"):
        spice.run(deck, spice.corner("tt"), tmp_path / "run")
