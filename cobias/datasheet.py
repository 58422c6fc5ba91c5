"""doc/datasheet.md, its plots and the README's results, from the last sign-off runs and the model bench."""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .drift import time_to_level
from .loopgain import LoopError, phases, read as read_loop

ROOT = Path(__file__).resolve().parent.parent
MAIN = "signoff/cobias.toml"
CORE = "signoff/cobias_core.toml"
PENDING = "signoff/pending"
BUILD = "build/signoff"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(?P<state>met|missed|not measured|measured)(?: on the \w+)?(?P<stretch> \(stretch\))?$")
README_START = "<!-- Results: written by make datasheet from the last sign-off run. Do not edit by hand. -->"
README_END = "<!-- End of the results written by make datasheet. -->"
SENSORS = ("1050", "1750")
QUARTER_WINDOW_MV = 0.5
LEAK_FA = 10
AREA_BUDGET_UM2 = 150000


class DatasheetError(Exception):
    pass


# INPUT FILES
def _text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{_name(path)} is missing")
    return path.read_text(errors="replace")


def _name(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def _toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{_name(path)} is no valid TOML: {error}") from None


def _json(path):
    try:
        return json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{_name(path)} is no valid JSON: {error}") from None


def _need(table, key, kind, where):
    """table[key], which must be of this type."""
    if not isinstance(table, dict) or key not in table:
        raise DatasheetError(f"{where} has no {key}")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{where}: {key} is {value!r}, not a finite number")
        return float(value)
    if not isinstance(value, kind):
        raise DatasheetError(f"{where}: {key} is a {type(value).__name__}, not a {kind.__name__}")
    return value


def _numbers(table, key, where, length=None):
    values = _need(table, key, list, where)
    if length is not None and len(values) != length:
        raise DatasheetError(f"{where}: {key} holds {len(values)} values, not {length}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{where}: {key} holds {value!r}, not a finite number")
    return [float(value) for value in values]


# CONFIGURATION
def _merged(path, root):
    table = _toml(Path(root) / path)
    merged = {key: [] for key in ("corner", "bench", "cell", "spec")}
    merged["library"] = {}
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = _merged(name, root)
        for key in ("corner", "bench", "cell", "spec"):
            merged[key] += inner[key]
        merged["library"] |= inner["library"]
    for key in ("corner", "bench", "cell", "spec"):
        merged[key] += table.get(key, [])
    merged["library"] |= table.get("library", {})
    merged["name"] = table.get("name", Path(path).stem)
    return merged


def configuration(path, root=ROOT):
    """A sign-off configuration with the files it includes: its name, corners, benches, cells and rows in order."""
    merged = _merged(path, root) | {"path": str(path), "root": Path(root)}
    if not merged["corner"] or not merged["spec"]:
        raise DatasheetError(f"{path} and its includes name no corner or no row")
    return merged


def extracted(config, name):
    """Whether the configuration simulates a cell from its extraction: a [[cell]] with a layout, or a library of
    drawn cells that holds it."""
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == name and cell.get("layout")]
    library = config["library"]
    return bool(cells) or (name in library.get("cells", []) and bool(library.get("layout")))


def netlist_of(spec, config):
    """Where a row's figure comes from: the model, the extracted core (with the level shifters as the configuration
    has them and the DAC from its schematic), the extracted shifter alone or a schematic alone."""
    bench_name = spec["figure"].split(".")[0]
    if bench_name == "model":
        return "model"
    benches = {bench["name"]: bench for bench in config["bench"]}
    if bench_name not in benches:
        raise DatasheetError(f"row {spec['name']}: no bench {bench_name} in {config['path']}")
    bench = benches[bench_name]
    if "command" in bench:
        cells = bench.get("cell", [])
        with_core = "cobias_core" in ([cells] if isinstance(cells, str) else cells)
    else:
        deck = _text(config["root"] / bench["deck"])
        with_core = bool(re.search(r"\bcobias\.spice\b|\bcobias_core\b", deck))
    if not with_core:
        shifter = "command" not in bench and re.search(r"\bcobias_ls\b", deck)
        return "extracted shifter" if shifter and extracted(config, "cobias_ls") else "schematic"
    return "extracted core" if extracted(config, "cobias_core") else "schematic"


# RUN TABLES
def read_table(path):
    """The rows of a run's spec/table.md as dicts of its columns."""
    lines = [line.strip() for line in _text(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not cells or cells[0] != TABLE_COLUMNS or len(cells) < 2 or set("".join(cells[1])) - set("-: "):
        raise DatasheetError(f"{_name(path)} does not start with the columns {', '.join(TABLE_COLUMNS)}")
    rows = []
    for number, row in enumerate(cells[2:], 3):
        if not lines[number - 1].startswith("|") or len(row) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{_name(path)}, line {number}: expected {len(TABLE_COLUMNS)} columns")
        rows.append(dict(zip(TABLE_COLUMNS, row)))
    return rows


def read_values(path):
    """The rows of a run's spec/values.csv, each value a finite number."""
    text = _text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_COLUMNS:
        raise DatasheetError(f"{_name(path)} does not start with the columns {','.join(VALUES_COLUMNS)}")
    values = []
    for number, row in enumerate(reader, 2):
        if len(row) != len(VALUES_COLUMNS):
            raise DatasheetError(f"{_name(path)}, line {number}: expected {len(VALUES_COLUMNS)} columns")
        entry = dict(zip(VALUES_COLUMNS, row))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            entry["value"] = math.nan
        if not math.isfinite(entry["value"]) or not entry["where"]:
            raise DatasheetError(f"{_name(path)}, line {number}: {row[2]!r} at {row[1]!r} is no finite figure")
        values.append(entry)
    return values


def read_pending(path):
    """{key: reason} of the open items."""
    found = {}
    for line in _text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found[key] = reason.strip()
    return found


def read_report(path):
    report = _json(path)
    _need(report, "verdict", str, _name(path))
    checks = _need(report, "checks", dict, _name(path))
    for name, check in checks.items():
        _need(check, "status", str, f"{_name(path)}, check {name}")
        _need(check, "items", list, f"{_name(path)}, check {name}")
    return report


# RESULTS
@dataclass
class Result:
    name: str
    about: str
    limit: str
    unit: str
    netlist: str
    status: str
    stretch: bool
    figures: dict = field(default_factory=dict)
    worst: str = ""
    where: str = ""


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    return f"{value:.4g}"


def limit_words(low, high):
    if low is not None and high is not None:
        return f"at least {low:g}, at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "no limit"


def worst(entries, low, high):
    """The entry nearest its limit or furthest past it. A row with no limit has no worst."""
    if low is None and high is None:
        return None

    def margin(entry):
        return min(math.inf if high is None else high - entry["value"], math.inf if low is None else entry["value"] - low)

    return min(entries, key=margin)


def figure_words(entries, low, high):
    if not entries:
        return ""
    chosen = worst(entries, low, high)
    if chosen is not None:
        return number(chosen["value"])
    least, greatest = min(entry["value"] for entry in entries), max(entry["value"] for entry in entries)
    return number(least) if least == greatest else f"{number(least)} to {number(greatest)}"


def pending_reason(pending, config_name, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config_name}:spec:{row}", key) or key == row:
            return reason
    return ""


def status_words(state, stretch, item, reason):
    """met, missed or reported, with (stretch), out of reach and the open item's reason where they apply."""
    if state == "not measured":
        return f"pending: {reason}" if reason else "not measured"
    words = {"met": "met", "missed": "missed", "measured": "reported"}[state]
    if stretch and state != "measured":
        words += " (stretch)"
    if state == "missed":
        if item and item.get("may_stand"):
            words += ", out of reach"
        if reason:
            words += f": {reason}"
    return words


def results(config, folder, pending):
    """One Result for each row of the configuration, from a run's report.json, spec/table.md and spec/values.csv."""
    folder = Path(folder)
    report = read_report(folder / "report.json")
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{_name(folder / 'report.json')} has no spec check")
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"]}
    corners = [corner["name"] for corner in config["corner"]]
    by_about = {}
    for line in table:
        by_about.setdefault(line["Row"], []).append(line)
    names = {spec["name"] for spec in config["spec"]}
    for entry in values:
        if entry["row"] not in names:
            raise DatasheetError(f"{_name(folder / 'spec' / 'values.csv')} holds row {entry['row']}, which {config['path']} does not have")
        if entry["where"].split()[0] not in corners:
            raise DatasheetError(f"{_name(folder / 'spec' / 'values.csv')}: {entry['where']!r} is at no corner of {config['path']}")
    if len(table) != len(config["spec"]):
        raise DatasheetError(f"{_name(folder / 'spec' / 'table.md')} has {len(table)} rows and {config['path']} {len(config['spec'])}")
    found = []
    for spec in config["spec"]:
        name, about = spec["name"], spec.get("about", spec["name"])
        lines = by_about.get(about, [])
        if len(lines) != 1:
            raise DatasheetError(f"{_name(folder / 'spec' / 'table.md')} has {len(lines)} lines for row {name} ({about!r})")
        line = lines[0]
        low, high = spec.get("min"), spec.get("max")
        if line["Limit"] != limit_words(low, high):
            raise DatasheetError(f"row {name}: the run's limit is {line['Limit']!r}, the configuration's {limit_words(low, high)!r}")
        state = STATUS.match(line["Status"])
        if not state:
            raise DatasheetError(f"row {name}: unknown status {line['Status']!r}")
        stretch = bool(spec.get("stretch"))
        if bool(state["stretch"]) != stretch:
            raise DatasheetError(f"row {name}: the run and the configuration disagree on whether it is a stretch row")
        item = items.get(name)
        if not stretch:
            if item is None:
                raise DatasheetError(f"{_name(folder / 'report.json')} has no item for row {name}")
            if (item.get("status") == "pass") != (state["state"] == "met"):
                raise DatasheetError(f"row {name}: report.json says {item.get('status')} and table.md {line['Status']!r}")
        own = [entry for entry in values if entry["row"] == name]
        if state["state"] != "not measured" and not own:
            raise DatasheetError(f"row {name} is {line['Status']!r} in table.md but has no value in values.csv")
        result = Result(name, about, limit_words(low, high), spec.get("unit", ""), netlist_of(spec, config),
                        status_words(state["state"], stretch, item, pending_reason(pending, config["name"], name)), stretch)
        if low is None and high is None:
            result.limit = "none (reported)"
        elif result.unit:
            result.limit += f" {result.unit}"
        stated = spec.get("corners") or corners
        for corner in corners:
            at_corner = [entry for entry in own if entry["where"].split()[0] == corner]
            if corner in stated or at_corner:
                result.figures[corner] = figure_words(at_corner, low, high) or "not measured"
        if own:
            chosen = worst(own, low, high)
            result.worst = number(chosen["value"]) if chosen else figure_words(own, low, high)
            result.where = chosen["where"] if chosen else ""
        found.append(result)
    return found


def results_table(rows, corners):
    lines = ["| Row | Measures | Limit | " + " | ".join(corners) + " | Netlist | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        figures = " | ".join(row.figures.get(corner, "") for corner in corners)
        lines.append(f"| `{row.name}` | {row.about} | {row.limit} | {figures} | {row.netlist} | {row.status} |")
    return "\n".join(lines)


def summary_table(rows):
    lines = ["| Row | Limit | Worst | Where | Netlist | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        worst_words = f"{row.worst} {row.unit}".strip() if row.worst else ""
        lines.append(f"| {row.about} | {row.limit} | {worst_words} | {row.where} | {row.netlist} | {row.status} |")
    return "\n".join(lines)


# RUN NAMES
def provenance(report_path, report):
    """(time the report was written, words on how its recorded inputs compare with the last commit)."""
    written = datetime.datetime.fromtimestamp(Path(report_path).stat().st_mtime, datetime.timezone.utc)
    inputs = report.get("inputs", {})
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return written, "the repository's commit could not be read"
    recorded = {os.path.normpath(path): digest for path, digest in inputs.items()}
    tracked, differ = 0, []
    for path, digest in sorted(recorded.items()):
        done = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT, capture_output=True)
        if done.returncode:
            continue
        tracked += 1
        if hashlib.sha256(done.stdout).hexdigest() != digest:
            differ.append(path)
    if not tracked:
        return written, f"none of its recorded inputs is committed at {head}"
    if not differ:
        return written, f"its {tracked} committed inputs (decks, cells, patches) match commit {head}"
    verb = "differs" if len(differ) == 1 else "differ"
    return written, f"{len(differ)} of its {tracked} committed inputs {verb} from commit {head} ({', '.join(differ)})"


def stamp(moment):
    return moment.strftime("%Y-%m-%d %H:%M UTC")


# MODEL
def read_model(path, corner):
    """A model.json of the model bench, with every section the datasheet uses checked."""
    model = _json(path)
    where = _name(path)
    if _need(model, "corner", str, where) != corner:
        raise DatasheetError(f"{where} is for corner {model['corner']}, not {corner}")
    points = _need(model, "points", list, where)
    if sorted(_need(point, "rs_ohm", float, f"{where}, points") for point in points) != [1050.0, 1400.0, 1750.0]:
        raise DatasheetError(f"{where}: points must hold rs_ohm 1050, 1400 and 1750")
    for point in points:
        for key in ("code", "current_ua", "gm_s", "rfb_ohm", "alpha"):
            _need(point, key, float, f"{where}, point at {point['rs_ohm']:g} Ohm")
    if _need(model, "netlist", str, where) not in ("extracted", "schematic"):
        raise DatasheetError(f"{where}: netlist is {model['netlist']!r}, not extracted or schematic")
    noise = _need(model, "noise", dict, where)
    frequencies = _numbers(noise, "frequency_hz", f"{where}, noise")
    if len(frequencies) < 2 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise DatasheetError(f"{where}, noise: frequency_hz must rise over two points or more")
    if not any(math.isclose(frequency, 1e4, rel_tol=0.01) for frequency in frequencies):
        raise DatasheetError(f"{where}, noise: frequency_hz has no point at 10 kHz")
    for key in ("transistor_pa", "model_pa"):
        _numbers(noise, key, f"{where}, noise", len(frequencies))
    _need(noise, "error_pct_10k", float, f"{where}, noise")
    transfer = _need(model, "transfer", dict, where)
    codes = _numbers(transfer, "codes", f"{where}, transfer")
    if codes != [float(code) for code in range(256)]:
        raise DatasheetError(f"{where}, transfer: codes must run from 0 to 255")
    _numbers(transfer, "current_ua", f"{where}, transfer", 256)
    result = _need(model, "yield", dict, where)
    _need(result, "trim_yield_pct", float, f"{where}, yield")
    _need(result, "limit_mv", float, f"{where}, yield")
    histogram = _need(result, "histogram", dict, f"{where}, yield")
    edges = _numbers(histogram, "edges_mv", f"{where}, yield histogram")
    _numbers(histogram, "counts", f"{where}, yield histogram", len(edges) - 1)
    drift = _need(model, "drift", dict, where)
    rows = _need(drift, "rows", list, f"{where}, drift")
    if sorted(_need(row, "rs_ohm", float, f"{where}, drift") for row in rows) != [1050.0, 1750.0]:
        raise DatasheetError(f"{where}, drift: rows must hold rs_ohm 1050 and 1750")
    for row in rows:
        for key in ("slope_uv_per_s_per_fa", "time_to_quarter_window_s_per_fa", "tau_s"):
            value = _need(row, key, float, f"{where}, drift row at {row['rs_ohm']:g} Ohm")
            if value <= 0:
                raise DatasheetError(f"{where}, drift row at {row['rs_ohm']:g} Ohm: {key} is {value:g}")
        if row.get("settled_mv_per_fa") is not None:
            _need(row, "settled_mv_per_fa", float, f"{where}, drift row at {row['rs_ohm']:g} Ohm")
    loop = _need(model, "loop", dict, where)
    for sensor in SENSORS:
        gains = _need(loop, sensor, dict, f"{where}, loop")
        count = len(_numbers(gains, "frequency_hz", f"{where}, loop {sensor}"))
        for key in ("gate_measured", "gate_model"):
            pairs = _need(gains, key, list, f"{where}, loop {sensor}")
            if len(pairs) != count or any(not isinstance(pair, list) or len(pair) != 2 for pair in pairs):
                raise DatasheetError(f"{where}, loop {sensor}: {key} must hold {count} [re, im] pairs")
    return model


def models(folder, corners):
    """The model.json of every corner. The model bench of `signoff run signoff/cobias.toml` writes them."""
    missing = [corner for corner in corners if not (Path(folder) / corner / "model.json").is_file()]
    if missing:
        raise DatasheetError(f"{_name(Path(folder) / missing[0] / 'model.json')} is missing: the model bench of "
                             f"signoff run {MAIN} writes it")
    return {corner: read_model(Path(folder) / corner / "model.json", corner) for corner in corners}


def refresh(models_by_corner):
    """(seconds between RESET pulses, corner, sensor): the shortest time over every corner and sensor for a 10 fA leak
    to move the drop by a quarter of the trim window. The time is not a tenth of the 1 fA time where RP bends the drift."""
    times = []
    for corner, model in models_by_corner.items():
        for row in model["drift"]["rows"]:
            time = time_to_level(row, LEAK_FA, QUARTER_WINDOW_MV)
            if time is not None:
                times.append((time, corner, row["rs_ohm"]))
    if not times:
        raise DatasheetError(f"no drift row reaches {QUARTER_WINDOW_MV:g} mV at {LEAK_FA} fA")
    return min(times)


# PLOTS
def plots(folder, models_by_corner, trim_values, out):
    """The PNG plots of doc/, about 640 x 400 pixels each. Returns their file names."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FormatStrFormatter
    from PIL import Image

    out = Path(out)
    corners = list(models_by_corner)
    colours = dict(zip(corners, ("tab:blue", "tab:red", "tab:green", "tab:purple")))
    written = []

    # A palette of 64 colours keeps each file near 20 kB.
    def save(figure, name):
        figure.tight_layout()
        figure.savefig(out / name, dpi=100)
        plt.close(figure)
        with Image.open(out / name) as image:
            image.convert("RGB").quantize(64).save(out / name, optimize=True)
        written.append(name)

    # NOISE
    figure, axis = plt.subplots(figsize=(6.4, 4))
    for corner, model in models_by_corner.items():
        noise = model["noise"]
        axis.loglog(noise["frequency_hz"], noise["transistor_pa"], color=colours[corner], label=f"{corner} transistors")
        axis.loglog(noise["frequency_hz"], noise["model_pa"], color=colours[corner], linestyle="--", label=f"{corner} model")
    axis.plot([1e4], [4.5], marker="v", color="black", linestyle="none", label="limit at 10 kHz")
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("bias-current noise (pA/rtHz)")
    axis.set_title("Noise at 400 uA into 1.4 kOhm")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "noise.png")

    # TRANSFER
    figure, axis = plt.subplots(figsize=(6.4, 4))
    for corner, model in models_by_corner.items():
        axis.plot(model["transfer"]["codes"], model["transfer"]["current_ua"], color=colours[corner], label=corner)
    axis.axhline(200, color="black", linewidth=0.8, linestyle=":")
    axis.axhline(470, color="black", linewidth=0.8, linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("bias current (uA)")
    axis.set_title("Current against code (model), span limits at tt dotted")
    axis.set_xlim(0, 255)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "transfer.png")

    # LOOP GAINS
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4), sharex=True)
    for sensor, style in zip(SENSORS, ("-", "--")):
        for loop, colour in (("tia", "tab:blue"), ("gate", "tab:red")):
            path = Path(folder) / "spec" / "loop" / f"tt_rs_{sensor}" / f"loop_{loop}.txt"
            try:
                frequencies, gains = read_loop(path)
            except LoopError as error:
                raise DatasheetError(str(error)) from None
            label = f"{loop.upper() if loop == 'tia' else loop} loop, {int(sensor) / 1000:g} kOhm"
            magnitude.loglog(frequencies, [abs(gain) for gain in gains], color=colour, linestyle=style, label=label)
            phase.semilogx(frequencies, phases(gains), color=colour, linestyle=style)
    magnitude.axhline(1, color="black", linewidth=0.8)
    magnitude.set_ylabel("|T|")
    magnitude.set_title("Loop gains at tt (loop bench, Tian injection)")
    magnitude.legend(fontsize=7, ncol=2)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="major", linewidth=0.3)
    save(figure, "loop.png")

    # TRIM ERROR
    figure, (samples, sensors) = plt.subplots(1, 2, figsize=(6.4, 4), sharex=True)
    limit = models_by_corner[corners[0]]["yield"]["limit_mv"]
    bins = [limit * (step / 10 - 1) for step in range(21)]
    stacked = [[entry["value"] for entry in trim_values if entry["where"].split()[0] == corner] for corner in corners]
    samples.hist(stacked, bins=bins, stacked=True, color=[colours[corner] for corner in corners], label=corners)
    samples.set_title(f"Transistors, {sum(map(len, stacked))} trims", fontsize=10)
    samples.set_ylabel("count")
    samples.legend(fontsize=7)
    for corner, model in models_by_corner.items():
        histogram = model["yield"]["histogram"]
        sensors.stairs(histogram["counts"], histogram["edges_mv"], color=colours[corner],
                       label=f"{corner} {model['yield']['trim_yield_pct']:.1f} %")
    sensors.set_title(f"Model, {models_by_corner[corners[0]]['yield'].get('sensors', 1000)} sensors a corner", fontsize=10)
    sensors.legend(fontsize=7, title="yield", title_fontsize=7)
    for axis in (samples, sensors):
        axis.axvline(-limit, color="black", linewidth=0.8)
        axis.axvline(limit, color="black", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    figure.supxlabel("sensor drop after trim less 420 mV, worst over 0 to 85 C for the transistors (mV)", fontsize=10)
    save(figure, "trim.png")

    # DRIFT
    figure, axis = plt.subplots(figsize=(6.4, 4))
    times = [10 ** (step / 20) for step in range(121)]
    for corner, model in models_by_corner.items():
        for row in sorted(model["drift"]["rows"], key=lambda row: row["rs_ohm"]):
            settled = row.get("settled_mv_per_fa")
            if settled is None:
                drop = [row["slope_uv_per_s_per_fa"] * 1e-3 * time for time in times]
            else:
                drop = [settled * (1 - math.exp(-time / row["tau_s"])) for time in times]
            style = "-" if row["rs_ohm"] == 1050 else "--"
            axis.loglog(times, drop, color=colours[corner], linestyle=style, label=f"{corner}, {row['rs_ohm'] / 1000:g} kOhm")
    axis.axhline(QUARTER_WINDOW_MV, color="black", linewidth=0.8)
    axis.set_ylim(1e-4, 10)
    axis.set_xlabel("time after release (s)")
    axis.set_ylabel("sensor drop moved per fA (mV)")
    axis.set_title("Drift for 1 fA onto HOLD (model)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "drift.png")
    return written


# DOCUMENTS
def duration(seconds):
    if seconds < 120:
        return f"{seconds:.0f} s"
    if seconds < 7200:
        return f"{seconds / 60:.0f} minutes"
    return f"{seconds / 3600:.1f} hours"


PINS = """| Pin | Type | Direction | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|---|---|
| VDDH | power | input | 4.5 | 5.0 | 5.5 | V | core, op-amp and level shifters |
| VDDL | power | input | 1.62 | 1.8 | 1.98 | V | input stage of the level shifters |
| VSS | ground | | | 0 | | V | |
| VREF | analog | input | | 2.0 | | V | through at most 10 Ohm; sources the replica and DAC current, up to 30 uA |
| IREF | analog | input | | 10 | | uA | current into the pin; biases the DAC and the op-amp |
| TRIM7..TRIM0 | digital | input | 0 | | VDDL | V | trim code, TRIM7 is the MSB |
| RESET | digital | input | 0 | | VDDL | V | high ties the gate of MCS to the replica's |
| IOUT | analog | output | 184 | | 484 | uA | into the sensor to VSS (nominal span), 0.42 V across a trimmed sensor |"""

CAPTIONS = {
    "noise.png": "Bias-current noise at 400 uA into 1.4 kOhm, transistor .noise (solid) and model (dashed). Below a few "
                 "hundred hertz at ff_hot the model stands above the transistors, because it gives HOLD's resistance "
                 "(mostly the off reset switch) a thermal noise of 4kT/R, which the kit's models give the off devices "
                 "at zero bias almost none of.",
    "transfer.png": "Bias current against trim code, from the model's transfer at each corner.",
    "loop.png": "TIA and gate loop gains at tt for both sensors, from the loop bench.",
    "trim.png": "Sensor drop less 420 mV on transistors with the code trimmed at 27 C, 5.0 V and 1.8 V and held at 0 and "
                "85 C and each end of the supplies (nominal and 5 mismatch samples, 2 sensors, 3 processes), and of the "
                "model's sensors trimmed at each corner.",
    "drift.png": "Sensor drop moved by 1 fA of leakage onto HOLD against time after release, from the model.",
}


def datasheet(run, core, model_folder, models_by_corner, refresh_figures, plotted):
    corners = run["corners"]
    every, slow_corner, slow_sensor = refresh_figures
    area = core_area(core)
    lines = [
        f"<!-- Generated by make datasheet (cobias/datasheet.py) from `signoff run {run['path']}` of "
        f"{stamp(run['written'])}, `signoff run {core['path']}` of {stamp(core['written'])} and "
        f"{_name(model_folder)}/<corner>/model.json. Do not edit. -->",
        "# cobias datasheet",
        "",
        "cobias is a SKY130 hard macro that biases a tunnelling-magnetoresistive sensor of 1.05 to 1.75 kOhm with a "
        "trimmed, low-noise current. A 5 V PMOS current source (MCS) feeds the sensor through 16 cascodes with their "
        "gates on VSS. Its source is the virtual ground of a transimpedance amplifier (TIA) that holds it at VREF and "
        "carries the whole bias current through a 3 kOhm feedback resistor, and the TIA output is AC-coupled through 60 pF back to the gate of MCS. The loop divides "
        "the noise of MCS by its gain, which leaves mostly the noise of the feedback resistor (\"A TMR sensing "
        "microsystem with an ultra-low-noise current bias and a 10-bit current DAC\", Section II.A, equations (1) "
        "and (2)).",
        "",
        "The DC current is set apart from the loop. A 1:16 replica of MCS, with a cascode of its own so that both see "
        "the same source-drain voltage, carries a fixed 11.5 uA plus an 8-bit DAC in steps of 73.5 nA, so the nominal transfer is I = 16 (11.5 uA + code x 73.5 nA), 184 to 484 uA. The replica's "
        "gate voltage reaches MCS through a pseudo-resistor, and RESET ties the two gates together. The core (MCS and "
        "its cascodes, the replica, the op-amp, the feedback resistor, the coupling capacitor and the pseudo-resistor), "
        "the DAC and the level shifter are drawn. The top cell, which places them with the reset switch, is drawn in "
        "part.",
        "",
        "## Pins",
        "",
        PINS,
        "",
        "## Power-up and trim",
        "",
        "- Power up with RESET high, in either supply order, with VREF and IREF present. With VREF open or IREF "
        "missing, the sensor current can exceed 5 uA during a supply ramp and for a short time after a fast one.",
        "- Hold RESET high for at least 50 us after power-up and after every change of the trim code. A shorter pulse "
        "leaves an error in the current that the coupling capacitor then holds for seconds.",
        "- Release RESET. The current is within 0.5 % of its held value 20 us later.",
        "- The trim search runs once in production, at 27 C with VDDH at 5.0 V and VDDL at 1.8 V, with RESET high. Each "
        "step sets a code, waits 50 us and reads the sensor drop, and the code whose drop is nearest 420 mV is kept and "
        "then held over 0 to 85 C and the whole supply range.",
        f"- In operation, pulse RESET high for 50 us at least every {duration(every)}. The gate of MCS keeps its level "
        "on the coupling capacitor, and leakage onto it, which the device models do not contain, moves the sensor drop. "
        f"The model's shortest time for {LEAK_FA} fA to move the drop by {QUARTER_WINDOW_MV:g} mV, a quarter of the 2 mV "
        f"trim window, is {duration(every)} ({slow_corner}, {float(slow_sensor) / 1000:g} kOhm), over every corner and "
        "both sensors, so this interval holds for leakage up to 10 fA.",
        "",
        "## Results",
        "",
        f"The figures are from `signoff run {run['path']}`, whose verdict was SIGNOFF {run['report']['verdict']}. "
        f"Its report.json holds no date or commit. The file was written on {stamp(run['written'])}, and "
        f"{run['commit']}. The corners are {', '.join(run['corner_words'])}.",
        "",
        "In the macro's rows the core and the level shifters are simulated from their extractions, and the DAC from "
        "its schematic, which LVS matches to the drawn DAC. The level shifter's own rows run it alone from its "
        "extraction, and the model's rows come from the model bench. Each figure is the worst at its corner over the "
        "row's sensors and mismatch samples. A blank is a corner at which the row is not stated.",
        "",
        results_table(run["rows"], corners),
        "",
        "The open items are listed in signoff/pending, and the crossings of these corners are in "
        "[crossings.md](crossings.md).",
        "",
        "### Drawn core",
        "",
        f"`signoff run {core['path']}` gave SIGNOFF {core['report']['verdict']}. Its report.json was written on "
        f"{stamp(core['written'])}, and {core['commit']}.",
        "",
        "| Check | Status | Result |",
        "|---|---|---|",
    ]
    for name in ("drc", "lvs", "pex", "faults"):
        check = core["report"]["checks"].get(name)
        if check is None or not check["items"]:
            raise DatasheetError(f"{_name(core['folder'] / 'report.json')} has no {name} check with items")
        for item in check["items"]:
            lines.append(f"| {name} {item.get('name', '')} | {item.get('status', '')} | {item.get('text', '')} |")
    lines.append(f"| area | {'pass' if area <= AREA_BUDGET_UM2 else 'fail'} | {area:,.0f} um2, against the budget of "
                 f"{AREA_BUDGET_UM2:,.0f} um2 |")
    lines += ["", results_table(core["rows"], corners), ""]

    # MODEL
    netlists = sorted({model["netlist"] for model in models_by_corner.values()})
    sensors = sorted({model["yield"].get("sensors", 1000) for model in models_by_corner.values()})
    lines += ["## Model", "",
              "The model bench fits the loop, noise and transfer equations of cobias/model.py to block runs of the "
              f"{' and '.join(netlists)} core at each corner. Its noise is compared with the transistor .noise of the "
              f"same corner, and its transfer gives the trim yield over {', '.join(map(str, sensors))} sensors drawn from "
              "1.05 to 1.75 kOhm.", "",
              "| Corner | Transistors at 10 kHz | Model at 10 kHz | Model error | gm RFB at 1.05 kOhm | Trim yield "
              "| 1 fA moves 0.5 mV in |",
              "|---|---|---|---|---|---|---|"]
    for corner, model in models_by_corner.items():
        noise = model["noise"]
        frequencies = noise["frequency_hz"]
        index = next(position for position, frequency in enumerate(frequencies) if math.isclose(frequency, 1e4, rel_tol=0.01))
        point = next(point for point in model["points"] if point["rs_ohm"] == 1050)
        shortest = min(row["time_to_quarter_window_s_per_fa"] for row in model["drift"]["rows"])
        lines.append(f"| {corner} | {number(noise['transistor_pa'][index])} pA/rtHz | {number(noise['model_pa'][index])} "
                     f"pA/rtHz | {noise['error_pct_10k']:+.2f} % | {point['gm_s'] * point['rfb_ohm']:.1f} | "
                     f"{model['yield']['trim_yield_pct']:.1f} % | {duration(shortest)} |")
    lines.append("")
    for name in plotted:
        lines += [f"![{name[:-4]}]({name})", "", CAPTIONS[name], ""]
    lines += ["## Layout", "", f"The drawn core measures {area:,.0f} um2.", "", "![cobias_core](layout.png)", ""]
    return "\n".join(lines)


def core_area(core):
    area = core["report"].get("figures", {}).get("cobias_core.area_um2")
    if not isinstance(area, (int, float)) or not area > 0:
        raise DatasheetError(f"{_name(core['folder'] / 'report.json')} has no figure cobias_core.area_um2")
    return float(area)


def readme(text, run, core=None):
    """The README with its results written between the markers, the drawn core's row and area after the macro's."""
    if text.count(README_START) != 1 or text.count(README_END) != 1 or text.index(README_START) > text.index(README_END):
        raise DatasheetError("README.md has no results markers, or more than one pair")
    corners = ", ".join(run["corner_words"])
    block = [README_START, "",
             f"From `signoff run {run['path']}` (SIGNOFF {run['report']['verdict']}), whose report.json was written on "
             f"{stamp(run['written'])}, worst over the corners {corners}. The figures at each corner are in "
             "doc/datasheet.md.",
             "", summary_table(run["rows"] + (core["rows"] if core else []))]
    if core:
        area = core_area(core)
        block.append(f"| Core area, against its budget | at most 0.15 mm2 | {area / 1e6:.4f} mm2 | | layout | "
                     f"{'met' if area <= AREA_BUDGET_UM2 else 'missed'} |")
    block += ["", README_END]
    head, rest = text.split(README_START)
    return head + "\n".join(block) + rest.split(README_END, 1)[1]


def corner_words(config):
    words = []
    for corner in config["corner"]:
        passives = f", res and cap {corner['res']}" if "res" in corner else ""
        vddl = corner.get("params", {}).get("vddl")
        process = "" if corner["process"] == corner["name"] else f"{corner['process']}, "
        words.append(f"{corner['name']} ({process}{corner['vdd']:g} V, {corner['temp']:g} C{passives}"
                     + (f", VDDL {vddl:g} V)" if vddl is not None else ")"))
    return words


def run_of(path, folder, pending):
    config = configuration(path)
    report = read_report(Path(folder) / "report.json")
    written, commit = provenance(Path(folder) / "report.json", report)
    return {"path": path, "folder": Path(folder), "report": report, "written": written, "commit": commit,
            "corners": [corner["name"] for corner in config["corner"]], "corner_words": corner_words(config),
            "rows": results(config, folder, pending), "values": read_values(Path(folder) / "spec" / "values.csv")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobias.datasheet", description=__doc__)
    parser.add_argument("--build", default=ROOT / BUILD, type=Path, help="the sign-off output folder")
    parser.add_argument("--model", type=Path, help="folder of <corner>/model.json (default: the run's spec/model)")
    parser.add_argument("--out", default=ROOT / "doc", type=Path, help="folder for datasheet.md and its plots")
    parser.add_argument("--readme", default=ROOT / "README.md", type=Path)
    args = parser.parse_args(argv)
    try:
        pending = read_pending(ROOT / PENDING)
        run = run_of(MAIN, args.build / "cobias", pending)
        core = run_of(CORE, args.build / "cobias_core", pending)
        by_corner = models(args.model or args.build / "cobias" / "spec" / "model", run["corners"])
        readme_text = readme(_text(args.readme), run, core)
        args.out.mkdir(parents=True, exist_ok=True)
        trims = [entry for entry in run["values"] if entry["row"] in ("trim_held", "trim_held_mismatch")]
        if not trims:
            raise DatasheetError("values.csv has no trim_held figures")
        plotted = plots(run["folder"], by_corner, trims, args.out)
        model_folder = args.model or args.build / "cobias" / "spec" / "model"
        text = datasheet(run, core, model_folder, by_corner, refresh(by_corner), plotted)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (args.out / "datasheet.md").write_text(text)
    args.readme.write_text(readme_text)
    print(f"wrote {_name(args.out / 'datasheet.md')}, {', '.join(plotted)} and the results of {_name(args.readme)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
