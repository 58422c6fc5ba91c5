import pytest

from crossings.run import CrossingError, judge, parse

OUTPUT = """ls_margin ss_cold temp=85.0: flips_at_start=1, vddl_min_v=1.53
loop ff_hot vdd=4.5 vddl=1.62 rs=1050: pm_tia_deg=76.2, pm_gate_deg=54.9
loop ff_hot vdd=4.5 vddl=1.62 rs=1750: pm_tia_deg=75.8, pm_gate_deg=80.3
row pm_gate, missed on the schematic: 54.9 deg (at least 55) at ff_hot
settle tt: error_pct=0.0056393..0.0056694
Not a sign-off. Schematic of cobias_ls; runs in build/signoff/cobias.sim.loop/spec
"""

ROWS = {
    "loop.pm_gate_deg": [("pm_gate", 55, None, None)],
    "settle.error_pct": [("settle", -0.5, 0.5, None)],
    "function.imin_ua": [("span_low", None, 200, ["tt"])],
}


def test_reads_each_point_of_its_own_bench():
    points = parse("loop", OUTPUT)
    assert [conditions for conditions, _, _ in points] == ["vdd=4.5 vddl=1.62 rs=1050", "vdd=4.5 vddl=1.62 rs=1750"]
    assert points[0][1]["pm_gate_deg"] == (54.9, 54.9)
    assert points[1][1]["pm_tia_deg"] == (75.8, 75.8)


def test_reads_a_range_in_either_order():
    assert parse("settle", OUTPUT)[0][1]["error_pct"] == (0.0056393, 0.0056694)
    assert parse("settle", "settle tt: error_pct=0.6..-0.7\n")[0][1]["error_pct"] == (-0.7, 0.6)


def test_judges_both_ends_of_a_range():
    assert judge("settle", {"error_pct": (-0.7, 0.1)}, ROWS) == ["settle -0.7 < -0.5"]
    assert judge("settle", {"error_pct": (-0.1, 0.7)}, ROWS) == ["settle 0.7 > 0.5"]
    assert judge("settle", {"error_pct": (-0.1, 0.1)}, ROWS) == []


def test_judges_a_minimum_and_ignores_figures_without_rows():
    assert judge("loop", {"pm_gate_deg": (54.9, 54.9), "pm_tia_deg": (10.0, 10.0)}, ROWS) == ["pm_gate 54.9 < 55"]
    assert judge("loop", {"pm_gate_deg": (110.0, 110.0)}, ROWS) == []


def test_a_nan_misses_its_row():
    assert judge("loop", {"pm_gate_deg": (float("nan"), float("nan"))}, ROWS) == ["pm_gate pm_gate_deg is nan"]


def test_a_garbled_figure_fails():
    with pytest.raises(CrossingError):
        parse("settle", "settle tt: error_pct=0.1, held=oops\n")


def test_no_result_line_fails():
    with pytest.raises(CrossingError):
        parse("noise", OUTPUT)


def test_a_row_held_at_fewer_corners_judges_only_there():
    assert judge("function", {"imin_ua": (204.7, 204.7)}, ROWS, "tt") == ["span_low 204.7 > 200"]
    assert judge("function", {"imin_ua": (204.7, 204.7)}, ROWS, "ss_cold") == []
    assert judge("function", {"imin_ua": (204.7, 204.7)}, ROWS, "ss_passlow") == []


def test_counts_the_figures_that_signoff_left_out():
    conditions, figures, more = parse("dac_transfer", "dac_transfer tt: lsb_na=73.5, dnl_lsb=0.12 and 28 more\n")[0]
    assert figures["dnl_lsb"] == (0.12, 0.12)
    assert more == 28
