import pytest

from crossings.run import CrossingError, binding, parse

OUTPUT = """ls_margin ss_cold temp=85.0: flips_at_start=1, vddl_min_v=1.53
loop ff_hot vdd=4.5 vddl=1.62 rs=1050: pm_tia_deg=76.2, pm_gate_deg=54.9
loop ff_hot vdd=4.5 vddl=1.62 rs=1750: pm_tia_deg=75.8, pm_gate_deg=80.3
row pm_tia, met on the schematic: 75.8 deg (at least 55) at ff_hot vdd=4.5 vddl=1.62 rs=1750
row pm_gate, missed on the schematic: 54.9 deg (at least 55) at ff_hot vdd=4.5 vddl=1.62 rs=1050
Not a sign-off. Schematic of cobias_ls; runs in build/signoff/cobias.sim.loop/spec
"""

CORNERS = {"pm_gate": None, "span_low": ["tt"]}


def test_keeps_the_result_lines_of_its_own_bench():
    results, _ = parse("loop", OUTPUT)
    assert len(results) == 2
    assert results[0].startswith("loop ff_hot vdd=4.5 vddl=1.62 rs=1050:")
    assert parse("ls_margin", OUTPUT)[0] == ["ls_margin ss_cold temp=85.0: flips_at_start=1, vddl_min_v=1.53"]


def test_takes_each_row_verdict_as_printed():
    _, rows = parse("loop", OUTPUT)
    assert [(row, missed) for row, missed, _ in rows] == [("pm_tia", False), ("pm_gate", True)]
    assert rows[1][2].startswith("row pm_gate, missed")


def test_a_row_stated_at_fewer_corners_counts_only_there():
    assert binding("span_low", "tt", CORNERS)
    assert not binding("span_low", "ss_cold", CORNERS)
    assert not binding("span_low", "ss_passlow", CORNERS)
    assert binding("pm_gate", "ss_passlow", CORNERS)
    assert binding("pm_gate", "ff_hot", CORNERS)


def test_a_row_without_a_verdict_fails():
    with pytest.raises(CrossingError):
        parse("settle", "settle tt: error_pct=0.1\nrow settle, not measured: no value\n")


def test_no_result_line_fails():
    with pytest.raises(CrossingError):
        parse("noise", OUTPUT)
