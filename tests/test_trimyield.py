import os
import shutil
import subprocess

import pytest

from cobias import trimyield
from cobias.trimyield import BlockRunError

ROOT = trimyield.ROOT
CASES = ROOT / "tests" / "cases"
FIXED_UA = 11.5
LSB_UA = 0.0735
MIRROR = {1050.0: 16.0, 1750.0: 16.0}


def ideal(units=(1, 2, 4, 8, 16, 32, 64, 128)):
    return {"fixed_ua": FIXED_UA, "legs_ua": [LSB_UA * count for count in units], "mirror": dict(MIRROR), "sampled": []}


def gap_range(low_units, high_units, mirror=16.0):
    """Sensors whose 420 mV lies more than 2 mV inside the band between two reachable currents."""
    low_ua = mirror * (FIXED_UA + low_units * LSB_UA)
    high_ua = mirror * (FIXED_UA + high_units * LSB_UA)
    return (420 + 2) / high_ua * 1000, (420 - 2) / low_ua * 1000


# TRIM YIELD
def test_perfect_transfer_trims_every_sensor():
    result = trimyield.trim_yield(ideal())
    assert result["trim_yield_pct"] == 100.0
    assert len(result["error_mv"]) == 1000 and result["limit_mv"] == 2.0
    assert max(abs(error) for error in result["error_mv"]) < 1.1  # half an LSB at 1.75 kOhm
    assert sum(result["histogram"]["counts"]) == 1000
    assert len(result["histogram"]["edges_mv"]) == len(result["histogram"]["counts"]) + 1


def test_gap_of_32_lsb_loses_the_sensors_inside_it():
    # Bit 6 at 32 units: no code gives between 95 and 128 units, 1.26 to 1.41 kOhm at a mirror of 16.
    low, high = gap_range(95, 128)
    assert 1255 < low < 1265 and 1410 < high < 1420
    result = trimyield.trim_yield(ideal((1, 2, 4, 8, 16, 32, 32, 128)))
    expected = 100 * (1 - (high - low) / 700)
    assert result["trim_yield_pct"] == pytest.approx(expected, abs=3)
    failed = [rs for rs, error in zip(result["rs_ohm"], result["error_mv"]) if abs(error) > 2]
    assert failed and all(low - 1 < rs < high + 1 for rs in failed)


def test_smaller_gap_loses_fewer_sensors():
    # Bit 6 at 48 units: the gap runs from 111 to 128 units.
    low, high = gap_range(111, 128)
    result = trimyield.trim_yield(ideal((1, 2, 4, 8, 16, 32, 48, 128)))
    assert result["trim_yield_pct"] == pytest.approx(100 * (1 - (high - low) / 700), abs=3)
    failed = [rs for rs, error in zip(result["rs_ohm"], result["error_mv"]) if abs(error) > 2]
    assert failed and all(low - 1 < rs < high + 1 for rs in failed)


def test_sampled_instances_are_taken_in_turn():
    good, gapped = ideal(), ideal((1, 2, 4, 8, 16, 32, 32, 128))
    transfer = ideal()
    transfer["sampled"] = [{"fixed_ua": good["fixed_ua"], "legs_ua": good["legs_ua"]},
                           {"fixed_ua": gapped["fixed_ua"], "legs_ua": gapped["legs_ua"]}]
    both = trimyield.trim_yield(transfer)["trim_yield_pct"]
    alone = trimyield.trim_yield(gapped)["trim_yield_pct"]
    assert both == pytest.approx((100 + alone) / 2, abs=3)
    transfer["sampled"].reverse()
    assert trimyield.trim_yield(transfer)["trim_yield_pct"] == pytest.approx(both, abs=3)


def test_mirror_is_interpolated_between_the_sensors():
    assert trimyield.mirror_at({1050.0: 16.0, 1750.0: 17.0}, 1400) == pytest.approx(16.5)
    assert trimyield.mirror_at({1750.0: 17.0, 1050.0: 16.0}, 1225) == pytest.approx(16.25)
    assert trimyield.mirror_at({1050.0: 16.0, 1750.0: 17.0}, 1000) == pytest.approx(16.0)


def test_higher_mirror_gain_raises_the_untrimmed_drop():
    # At a mirror of 17 the gap sits at lower resistances than at 16.
    gapped = ideal((1, 2, 4, 8, 16, 32, 32, 128))
    gapped["mirror"] = {1050.0: 17.0, 1750.0: 17.0}
    low, high = gap_range(95, 128, 17.0)
    result = trimyield.trim_yield(gapped)
    failed = [rs for rs, error in zip(result["rs_ohm"], result["error_mv"]) if abs(error) > 2]
    assert failed and all(low - 1 < rs < high + 1 for rs in failed)


def test_instance_with_wrong_leg_count_fails():
    transfer = ideal()
    transfer["sampled"] = [{"fixed_ua": FIXED_UA, "legs_ua": [LSB_UA] * 7}]
    with pytest.raises(ValueError):
        trimyield.trim_yield(transfer)


# BLOCK-RUN OUTPUT
def legs_log():
    return (CASES / "yield_legs.log").read_text()


def test_leg_figures_are_read():
    values = trimyield.figures(legs_log(), trimyield.LEGS)
    assert values["fixed_ua"] == pytest.approx(11.499966445)
    assert values["leg7_ua"] == pytest.approx(9.4026922213)


@pytest.mark.parametrize("change", [
    lambda log: log.replace("leg3_ua = 5.8778000334e-01\n", ""),
    lambda log: log.replace("leg3_ua = 5.8778000334e-01", "leg3_ua = 5.87.78e-01"),
    lambda log: log.replace("leg3_ua = 5.8778000334e-01", "leg3_ua = nan"),
    lambda log: log + "leg3_ua = 6.0e-01\n",
    lambda log: log + "Error: no such vector leg3\n",
    lambda log: "",
])
def test_missing_or_garbled_leg_figures_fail(change):
    with pytest.raises(BlockRunError):
        trimyield.figures(change(legs_log()), trimyield.LEGS)


def test_failing_ngspice_run_fails(tmp_path):
    text = "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(b)\nlet fixed_ua = 1\nprint fixed_ua\n.endc\n.end\n"
    with pytest.raises(BlockRunError):
        trimyield.run(tmp_path / "broken", text, ["fixed_ua"])


def test_run_without_the_figure_fails(tmp_path):
    text = "* quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BlockRunError, match="printed no"):
        trimyield.run(tmp_path / "quiet", text, ["fixed_ua"])


# KIT RUNS
def kit_header(folder, extra=""):
    library = f'{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice'
    header = folder / "header.spice"
    header.write_text(f'* tt\n.lib "{library}" tt\n{extra}.temp 27\n.param vdd=5.0\n.param vddl=1.8\n')
    return header


def test_mismatch_is_switched_on_after_the_header_and_seeded(tmp_path):
    header = kit_header(tmp_path)
    netlist = ROOT / "circuits" / "cobias_dac.spice"
    nominal = trimyield.legs_run(header, netlist, tmp_path / "nominal")
    seeded = trimyield.run(tmp_path / "nominal_seed", trimyield.deck("dac_legs.sp", header, netlist, [".option seed=2"]),
                           trimyield.LEGS)
    assert seeded["fixed_ua"] == nominal["fixed_ua"] and seeded["leg7_ua"] == nominal["legs_ua"][7]
    first = trimyield.legs_run(header, netlist, tmp_path / "first", seed=1)
    second = trimyield.legs_run(header, netlist, tmp_path / "second", seed=2)
    assert first != nominal and second != nominal and first != second
    assert first["fixed_ua"] == pytest.approx(nominal["fixed_ua"], rel=0.1)

    # A sampled header from the sign-off command carries its own seed, and the deck's must win over it.
    other = tmp_path / "other"
    other.mkdir()
    again = trimyield.legs_run(kit_header(other, ".option seed=5\n"), netlist, tmp_path / "again", seed=1)
    assert again == first


# PLANTED FAULT
def test_dac_bit6_fault_drops_the_trim_yield(tmp_path):
    header = kit_header(tmp_path)
    copy = tmp_path / "copy"
    (copy / "circuits").mkdir(parents=True)
    shutil.copy(ROOT / "circuits" / "cobias_dac.spice", copy / "circuits")
    patch = ROOT / "tests" / "faults" / "dac_bit6.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)

    results = {}
    for name, netlist in (("intact", ROOT / "circuits" / "cobias_dac.spice"),
                          ("fault", copy / "circuits" / "cobias_dac.spice")):
        legs = trimyield.legs_run(header, netlist, tmp_path / name)
        results[name] = legs | {"mirror": dict(MIRROR), "sampled": []}
    assert results["fault"]["legs_ua"][6] == pytest.approx(results["intact"]["legs_ua"][5], rel=0.02)
    assert results["intact"]["legs_ua"][6] == pytest.approx(2 * results["intact"]["legs_ua"][5], rel=0.02)

    intact = trimyield.trim_yield(results["intact"])
    fault = trimyield.trim_yield(results["fault"])
    assert intact["trim_yield_pct"] == 100.0
    assert fault["trim_yield_pct"] < 85
    failed = [rs for rs, error in zip(fault["rs_ohm"], fault["error_mv"]) if abs(error) > 2]
    assert failed and min(failed) > 1240 and max(failed) < 1430
