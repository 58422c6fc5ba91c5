import math
import os
import re
import subprocess
import sys

import pytest

from cobias import trim

ROOT = trim.ROOT


def linear(offset, lsb):
    return lambda code: offset + lsb * code


def test_nominal_codes_of_both_sensors():
    assert trim.nominal_code(1050) == 184
    assert trim.nominal_code(1750) == 48


def test_monotonic_transfer_finds_nearest_code():
    code, drop, tried = trim.search(linear(99.3, 2.0))
    assert code == 160 and drop == pytest.approx(419.3)
    assert len(tried) <= 8 + 4


def test_nearest_code_is_taken_above_or_below_the_target():
    # 420 lies 0.6 mV above code 160 in one transfer and 0.6 mV below code 161 in the other.
    assert trim.search(linear(99.4, 2.0))[0] == 160
    assert trim.search(linear(97.4, 2.0))[0] == 161


def test_a_transfer_twice_as_steep_gives_another_code():
    assert trim.search(linear(99.3, 4.0))[0] == 80


def test_non_monotonic_step_still_gives_nearest_code():
    # A step down of 1.5 LSB at the MSB transition: 127 is exact, but the MSB trial lands on 128.
    def stepped(code):
        return 150 + 2 * code - 3 * (code >= 128)

    code, drop, _ = trim.search(stepped, target=404)
    assert (code, drop) == (127, 404)
    brute = min(range(256), key=lambda other: (abs(stepped(other) - 404), other))
    assert code == brute


def test_larger_step_is_mended_by_the_walk():
    def stepped(code):
        return 150 + 2 * code - 5 * (code >= 128)

    assert trim.search(stepped, target=404)[0] == 127


def test_a_drop_that_is_not_a_number_fails():
    with pytest.raises(trim.TrimError, match="code 128"):
        trim.search(lambda code: math.nan)


def test_worse_error_in_both_orders():
    assert trim.worse(0.3, -1.2) == -1.2
    assert trim.worse(-1.2, 0.3) == -1.2
    assert trim.worse(1.5, -0.4) == 1.5
    assert trim.worse(-0.4, 1.5) == 1.5


# DECK OPTIONS
def options(text):
    card = next(line for line in text.splitlines() if line.startswith(".option"))
    return dict(re.findall(r"(\w+)=(\S+)", card))


def test_shunt_is_no_smaller_than_gmin():
    found = options(trim.deck("header.spice", "cells.spice", 1050, 184))
    gmin, shunt = float(found["gmin"]), 1 / float(found["rshunt"])
    assert gmin <= shunt <= 1e-16


def test_shunt_moves_the_released_gate_by_under_a_microvolt():
    # Every node at most at VDDH (5.5 V) into the window's resistance from the gate to VB.
    text = trim.deck("header.spice", "cells.spice", 1750, 48)
    window = float(re.search(r"^Rwindow \S+ \S+ (\S+)$", text, re.M)[1])
    assert window == pytest.approx(trim.WINDOW_S / trim.CAC_F, rel=1e-3)
    assert 5.5 / float(options(text)["rshunt"]) * window < 1e-6


def run_trim(tmp_path, header, netlist):
    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RS": "1050"}
    return subprocess.run([sys.executable, "-m", "cobias.trim"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def conditions(tmp_path):
    """A header with the conditions and no models: the netlist fails before any device is needed."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=5 vddl=1.8\n")
    return header


def test_garbled_netlist_fails_with_a_clear_error(tmp_path):
    done = run_trim(tmp_path, conditions(tmp_path), ROOT / "tests" / "cases" / "garbled_cells.spice")
    assert done.returncode == 1
    assert done.stdout.startswith("error: ngspice failed") and "code =" not in done.stdout


def test_missing_netlist_fails_with_a_clear_error(tmp_path):
    done = run_trim(tmp_path, conditions(tmp_path), tmp_path / "absent.spice")
    assert done.returncode == 1
    assert done.stdout.startswith("error:") and "absent.spice" in done.stdout and "code =" not in done.stdout


# ONE-SAMPLE HEADER
def test_header_of_a_mismatch_sample_at_a_bare_process():
    lines = trim.header("ff", temp=85, vdd=4.5, seed=7).split("\n")
    assert lines[0].endswith('/sky130A/libs.tech/combined/sky130.lib.spice" ff_mm') and lines[0].startswith('.lib "')
    assert lines[1:6] == [".option seed=7", ".temp 85", ".param vdd=4.5", ".param vddl=1.8", ""]


def test_header_without_a_seed_takes_the_plain_section_and_the_corner_conditions():
    lines = trim.header("tt", vddl=1.62).split("\n")
    assert lines[0].endswith(" tt") and not any("seed" in line for line in lines)
    assert lines[1:4] == [".temp 27", ".param vdd=5", ".param vddl=1.62"]


def test_unknown_corner_fails_clearly():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        trim.header("nokit")


def test_a_corner_with_swapped_passives_is_sent_to_the_sign_off_command():
    with pytest.raises(ValueError, match="signoff sim signoff/cobias.toml trim --corner ss_cold"):
        trim.header("ss_cold")
    with pytest.raises(ValueError, match="seed is 1 or more"):
        trim.header("tt", seed=0)


def test_wrong_corner_on_the_command_line(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "cobias.trim", "--corner", "ff_hot", "--out", str(tmp_path)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout.startswith("error: ff_hot moves the passives")


# SHARED NGSPICE
# libngspice holds one circuit a process, so each case runs in its own.
def shared(tmp_path, deck, *commands):
    (tmp_path / "case.sp").write_text(deck)
    script = ("import sys\nfrom cobias.ngshared import Ngspice, SimulationError\nspice = Ngspice()\ntry:\n"
              f"    spice.source({str(tmp_path / 'case.sp')!r})\n"
              + "".join(f"    spice.command({command!r})\n" for command in commands)
              + "    print('v(a) =', spice.value('v(a)'))\nexcept SimulationError as error:\n    print(f'failed: {error}')\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


DIVIDER = "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.end\n"


def test_shared_ngspice_reads_a_good_operating_point(tmp_path):
    assert shared(tmp_path, DIVIDER, "op") == "v(a) = 2.0"


def test_shared_ngspice_fails_on_a_failed_operating_point(tmp_path):
    singular = DIVIDER.replace("V1 a 0 2", "V1 a 0 2\nV2 a 0 3")
    assert shared(tmp_path, singular, "op").startswith("failed: ngspice failed on 'op': Error")


def test_shared_ngspice_fails_on_a_transient_operating_point(tmp_path):
    # A gate on no DC path: every stepping fails, and ngspice falls back to a transient operating point.
    floating = DIVIDER.replace("R2 b 0 1k", "R2 b 0 1k\nC1 b c 1p\nM1 a c 0 0 nm\n.model nm nmos level=1")
    assert shared(tmp_path, floating, "op") == "failed: 'op' found no operating point of its own"
    (tmp_path / "shunted").mkdir()
    assert shared(tmp_path / "shunted", floating.replace(".end", ".option rshunt=1e18\n.end"), "op") == "v(a) = 2.0"


def test_shared_ngspice_fails_on_an_undefined_parameter(tmp_path):
    assert shared(tmp_path, DIVIDER.replace("V1 a 0 2", "V1 a 0 {nothere}")).startswith("failed: ngspice failed on 'source")


def test_shared_ngspice_fails_on_a_vector_that_does_not_exist(tmp_path):
    assert shared(tmp_path, DIVIDER, "op", "let x = v(nowhere)*2").startswith("failed: ngspice failed on 'let")
    (tmp_path / "other").mkdir()
    assert shared(tmp_path / "other", DIVIDER).startswith("failed: ngspice has no real vector v(a)")


# CODE HELD OVER TEMPERATURE AND SUPPLY
class FakeNgspice:
    """A macro whose drop is 250 mV + 1 mV a code, 2 mV/V of VDDH, plus an offset at each temperature. The header
    stands at 85 C and 4.5 V, so a trim that kept the header's conditions would find another code."""

    def __init__(self, offsets):
        self.offsets, self.log = offsets, ""
        self.params = {"code": 0, "vdd": 4.5, "vddl": 1.62}
        self.temp = 85.0

    def source(self, path):
        pass

    def command(self, line):
        if line == "reset":
            self.temp = 85.0
        elif line.startswith("alterparam"):
            name, value = line.split()[1], line.split()[-1]
            self.params[name] = float(value)
        elif line.startswith("option temp"):
            self.temp = float(line.split()[-1])

    def value(self, name):
        assert name == "v(isense)"
        drop = 250 + self.params["code"] + 2 * (self.params["vdd"] - 5.0) + self.offsets[self.temp]
        return drop / 1050 / 1000


def held_with(monkeypatch, tmp_path, offsets):
    monkeypatch.setattr(trim, "Ngspice", lambda: FakeNgspice(offsets))
    return trim.held("header.spice", "cells.spice", 1050, tmp_path)


def test_held_code_is_trimmed_at_27_c_and_5_v(monkeypatch, tmp_path):
    result = held_with(monkeypatch, tmp_path, {27.0: 0.0, 0.0: -3.1, 85.0: 2.2})
    assert result["code"] == 170 and result["trimmed_error_mv"] == pytest.approx(0, abs=1e-9)


def test_held_reads_each_end_of_the_range(monkeypatch, tmp_path):
    result = held_with(monkeypatch, tmp_path, {27.0: 0.0, 0.0: -3.1, 85.0: 2.2})
    assert result["error_0c_4p5v_mv"] == pytest.approx(-4.1)
    assert result["error_0c_5p5v_mv"] == pytest.approx(-2.1)
    assert result["error_85c_4p5v_mv"] == pytest.approx(1.2)
    assert result["error_85c_5p5v_mv"] == pytest.approx(3.2)


def test_held_error_is_the_worst_read_in_both_orders(monkeypatch, tmp_path):
    assert held_with(monkeypatch, tmp_path, {27.0: 0.0, 0.0: -3.1, 85.0: 2.2})["error_mv"] == pytest.approx(-4.1)
    assert held_with(monkeypatch, tmp_path, {27.0: 0.0, 0.0: -1.0, 85.0: 4.0})["error_mv"] == pytest.approx(5.0)


def test_held_read_that_is_not_a_number_fails(monkeypatch, tmp_path):
    with pytest.raises(trim.TrimError):
        held_with(monkeypatch, tmp_path, {27.0: 0.0, 0.0: -1.0, 85.0: math.nan})


def test_held_deck_converges_with_its_own_gmin_and_a_matching_shunt():
    found = options(trim.deck("header.spice", "cells.spice", 1050, 184, trim.HELD_GMIN_S))
    assert float(found["gmin"]) == trim.HELD_GMIN_S and float(found["rshunt"]) == 1 / trim.HELD_GMIN_S
