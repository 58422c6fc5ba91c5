import json
import shutil

import pytest

from cobias import datasheet
from conftest import CASES

CONFIG = "tests/cases/datasheet.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "datasheet_run", folder)
    return folder


def rows(folder=CASES / "datasheet_run"):
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    return datasheet.results(datasheet.configuration(CONFIG), folder, pending)


def lines_of(found):
    return {row.name: line for row, line in zip(found, datasheet.results_table(found, CORNERS).split("\n")[2:])}


# RESULTS TABLE
def test_a_row_at_three_corners_gives_the_worst_of_each():
    # Two sensors at each corner, the worse one first at tt and second at ss_cold and ff_hot.
    line = lines_of(rows())["trim_error"]
    assert line == ("| `trim_error` | Sensor drop after trim less 420 mV | at least -2, at most 2 mV | -1.5 | 1.8 | 0.4 "
                    "| extracted core | met |")


def test_the_worst_over_every_corner_is_the_nearest_its_limit():
    trim = next(row for row in rows() if row.name == "trim_error")
    assert (trim.worst, trim.where) == ("1.8", "ss_cold rs=1750")


def test_a_row_stated_at_one_corner_leaves_the_others_blank():
    assert lines_of(rows())["overhead_power"].endswith("| at most 2.7 mW | 0.236 |  |  | extracted core | met |")


def test_a_missed_row_is_marked_on_its_schematic():
    assert lines_of(rows())["ls_gate_source"].endswith("| at most 5.5 V | 5.01 | 4.5 | 5.51 | schematic | missed |")


def test_a_shifter_row_names_the_extracted_shifter_where_the_shifter_is_drawn():
    config = datasheet.configuration(CONFIG)
    config["cell"] = config.get("cell", []) + [{"name": "cobias_ls", "layout": "build/layout/cobias_ls.gds"}]
    found = datasheet.results(config, CASES / "datasheet_run", datasheet.read_pending(CASES / "datasheet_pending"))
    lines = lines_of(found)
    assert lines["ls_gate_source"].endswith("| extracted shifter | missed |")
    assert lines["overhead_power"].endswith("| extracted core | met |")


def test_a_pending_row_gives_its_reason():
    line = lines_of(rows())["model_noise"]
    assert line.endswith("| not measured | not measured | not measured | model | pending: the model bench is not built yet |")


def test_the_worst_takes_the_smaller_margin_in_both_orders():
    entries = [{"value": -1.5}, {"value": 1.8}]
    assert datasheet.worst(entries, -2, 2)["value"] == 1.8
    assert datasheet.worst(entries[::-1], -2, 2)["value"] == 1.8
    assert datasheet.worst([{"value": 5.51}, {"value": 4.5}], None, 5.5)["value"] == 5.51
    assert datasheet.worst([{"value": 60.0}, {"value": 56.0}], 55, None)["value"] == 56.0
    assert datasheet.worst(entries, None, None) is None


# MISSING OR GARBLED RUN
def test_a_missing_report_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        rows(folder)


def test_a_report_without_its_spec_check_fails(tmp_path):
    folder = run_copy(tmp_path)
    report = json.loads((folder / "report.json").read_text())
    del report["checks"]["spec"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        rows(folder)


def test_a_report_that_disagrees_with_the_table_fails(tmp_path):
    folder = run_copy(tmp_path)
    text = (folder / "report.json").read_text().replace('"name": "trim_error", "status": "pass"', '"name": "trim_error", "status": "fail"')
    (folder / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="trim_error: report.json says fail"):
        rows(folder)


def test_a_table_without_a_row_fails(tmp_path):
    folder = run_copy(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if "Overhead" not in line))
    with pytest.raises(datasheet.DatasheetError, match="3 rows"):
        rows(folder)


def test_a_garbled_value_fails(tmp_path):
    folder = run_copy(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("5.51,V", "5.5x,V"))
    with pytest.raises(datasheet.DatasheetError, match="line 11"):
        rows(folder)
    values.write_text("row,where,value\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        rows(folder)


def test_a_limit_changed_since_the_run_fails(tmp_path):
    folder = run_copy(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at most 2.7 |", "| at most 3 |"))
    with pytest.raises(datasheet.DatasheetError, match="overhead_power: the run's limit"):
        rows(folder)


def test_the_command_fails_without_a_run(tmp_path, capsys):
    assert datasheet.main(["--build", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "cobias/report.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


# MODEL
def model_copy(tmp_path, corner="tt", change=None):
    model = json.loads((CASES / "datasheet_model.json").read_text())
    model["corner"] = corner
    if change:
        change(model)
    path = tmp_path / corner / "model.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model))
    return path


def test_the_model_example_reads(tmp_path):
    model = datasheet.read_model(model_copy(tmp_path), "tt")
    assert model["transfer"]["current_ua"][255] > model["transfer"]["current_ua"][0]


@pytest.mark.parametrize("change, message", [
    (lambda model: model.pop("drift"), "has no drift"),
    (lambda model: model["yield"]["histogram"]["counts"].pop(), "counts holds 15 values, not 16"),
    (lambda model: model["noise"]["model_pa"].__setitem__(3, None), "model_pa holds None"),
    (lambda model: model["transfer"]["codes"].pop(), "codes must run from 0 to 255"),
    (lambda model: model["loop"].pop("1750"), "has no 1750"),
    (lambda model: model.__setitem__("netlist", "layout"), "not extracted or schematic"),
    (lambda model: model["noise"]["frequency_hz"].__setitem__(8, 12000.0), "no point at 10 kHz"),
])
def test_a_model_with_a_section_missing_or_garbled_fails(tmp_path, change, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_model(model_copy(tmp_path, change=change), "tt")


def test_a_model_of_another_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="for corner tt, not ff_hot"):
        datasheet.read_model(model_copy(tmp_path), "ff_hot")
    with pytest.raises(datasheet.DatasheetError, match="ss_cold/model.json is missing"):
        datasheet.models(tmp_path, ["tt", "ss_cold"])


def drift_rows(slopes):
    """Rows whose drift RP leaves linear, so 10 fA moves 0.5 mV in 50 / slope seconds."""
    return {"drift": {"rows": [{"rs_ohm": rs, "slope_uv_per_s_per_fa": slope, "final_mv_per_fa": 100.0, "gm_s": 4e-3,
                                "rp_linear_v": 1e-6, "tau_s": 1e5} for rs, slope in zip((1050, 1750), slopes)]}}


def test_refresh_takes_the_shortest_drift_time_in_both_orders():
    assert datasheet.refresh({"tt": drift_rows((5, 8)), "ss_cold": drift_rows((4, 10))}) == (5.0, "ss_cold", 1750)
    assert datasheet.refresh({"ss_cold": drift_rows((10, 4)), "tt": drift_rows((8, 5))}) == (5.0, "ss_cold", 1050)


def test_refresh_follows_rp_where_it_bends_the_drift():
    # ff_hot-like row: 1 fA settles at 0.59 mV with tau 57.5 s, so 10 fA reaches 0.5 mV in 5.09 s, not 108 / 10.
    row = {"rs_ohm": 1750, "slope_uv_per_s_per_fa": 10.26, "final_mv_per_fa": 0.58995, "gm_s": 2.906e-3,
           "rp_linear_v": 6.79e-3, "tau_s": 57.4994}
    time, corner, sensor = datasheet.refresh({"ff_hot": {"drift": {"rows": [row]}}})
    assert abs(time - 5.092) < 0.01 and (corner, sensor) == ("ff_hot", 1750)


# README
def test_readme_results_are_written_between_the_markers():
    run = {"path": "signoff/cobias.toml", "report": {"verdict": "FAIL"}, "corner_words": ["tt (5 V, 27 C)"],
           "written": datasheet.datetime.datetime(2026, 1, 2, 3, 4, tzinfo=datasheet.datetime.timezone.utc), "rows": rows()}
    text = f"# x\n## Results\n\n{datasheet.README_START}\nold table\n{datasheet.README_END}\n\nAfter.\n"
    written = datasheet.readme(text, run)
    assert "old table" not in written and written.endswith(f"{datasheet.README_END}\n\nAfter.\n")
    assert "| Sensor drop after trim less 420 mV | at least -2, at most 2 mV | 1.8 mV | ss_cold rs=1750 |" in written
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.readme("# x\n## Results\n", run)
