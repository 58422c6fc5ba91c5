import math
import os
import subprocess
import sys

import pytest

from cobias import trim

ROOT = trim.spice.ROOT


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


def run_trim(tmp_path, header, netlist):
    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RS": "1050"}
    return subprocess.run([sys.executable, "-m", "cobias.trim"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_garbled_netlist_fails_with_a_clear_error(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(trim.spice.header(trim.spice.corner("tt")))
    done = run_trim(tmp_path, header, ROOT / "tests" / "cases" / "garbled_cells.spice")
    assert done.returncode == 1
    assert done.stdout.startswith("error: ngspice failed") and "code =" not in done.stdout


def test_missing_netlist_fails_with_a_clear_error(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(trim.spice.header(trim.spice.corner("tt")))
    done = run_trim(tmp_path, header, tmp_path / "absent.spice")
    assert done.returncode == 1
    assert done.stdout.startswith("error:") and "code =" not in done.stdout
