"""Runs the shortest bench of each block at the five crossings and writes doc/crossings.md."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAIN = "signoff/cobias.toml"
PASSIVES = "crossings/cobias_crossings.toml"

# CROSSINGS
# name, configuration, corner, conditions changed from that corner, words for the table
CROSSINGS = [
    ("ss_hot", MAIN, "ss_cold", ["temp=85"], "ss, 4.5 V, 85 C, res and cap high, VDDL 1.62 V"),
    ("ff_low", MAIN, "ff_hot", ["vdd=4.5", "vddl=1.62"], "ff, 4.5 V, 85 C, res and cap low, VDDL 1.62 V"),
    ("ff_cold", MAIN, "ff_hot", ["temp=0"], "ff, 5.5 V, 0 C, res and cap low, VDDL 1.98 V"),
    ("ss_passlow", PASSIVES, "ss_passlow", [], "ss, 4.5 V, 0 C, res and cap low, VDDL 1.62 V"),
    ("ff_passhigh", PASSIVES, "ff_passhigh", [], "ff, 5.5 V, 85 C, res and cap high, VDDL 1.98 V"),
]

# BENCHES
# Macro benches first, then the DAC's and the level shifter's block benches.
BENCHES = {
    "function": [],
    "settle": [],
    "loop": ["rs=1050,1750"],
    "noise": [],
    "dac_transfer": [],
    "dac_settle": [],
    "dac_startup": [],
    "ls_switch": [],
    "ls_margin": [],
    "ls_powerup": [],
    "ls_vddl_ripple": [],
}

RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=[-\d.e+]+)*): (?P<figures>.*)$")
NUMBER = r"(?:[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan)"
FIGURE = re.compile(rf"^(?P<name>\w+)=(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?$")


class CrossingError(Exception):
    pass


# The DAC has no logic supply, and signoff refuses a condition that a deck never uses.
NO_VDDL = {"dac_transfer", "dac_settle", "dac_startup"}


def command(bench, crossing):
    name, config, corner, conditions, _ = crossing
    words = ["signoff", "sim", config, bench, "--corner", corner]
    if bench in NO_VDDL:
        conditions = [one for one in conditions if not one.startswith("vddl=")]
    for condition in conditions + BENCHES[bench]:
        words += ["--at", condition]
    return words


def parse(bench, text):
    """Every result line of one `signoff sim` run, as (conditions, {figure: (low, high)}, figures left out)."""
    results = []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        figures = {}
        # signoff sim prints at most 30 figures a point and says how many it left out.
        shown, more = match["figures"], 0
        tail = re.search(r" and (\d+) more$", shown)
        if tail:
            shown, more = shown[: tail.start()], int(tail[1])
        for item in shown.split(", "):
            found = FIGURE.match(item.strip())
            if not found:
                raise CrossingError(f"{bench}: cannot read {item!r} in {line!r}")
            low = float(found["low"])
            high = float(found["high"]) if found["high"] else low
            figures[found["name"]] = (min(low, high), max(low, high))
        results.append((match["at"].strip(), figures, more))
    if not results:
        raise CrossingError(f"{bench}: no result line in the output")
    return results


def limits():
    """Figure name (bench.figure) to a list of (row, min, max, corners) from the macro's rows."""
    rows = {}
    for path in ("signoff/cobias.limits.toml", MAIN):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows.setdefault(spec["figure"], []).append(
                (spec["name"], spec.get("min"), spec.get("max"), spec.get("corners")))
    return rows


def judge(bench, figures, rows, corner=None):
    """Rows missed by these figures, each as 'row figure' text; both ends of a range count.

    A row that names its corners is judged only at crossings made from one of them."""
    missed = []
    for name, (low, high) in figures.items():
        for row, least, most, corners in rows.get(f"{bench}.{name}", []):
            if corners and corner not in corners:
                continue
            if low != low or high != high:
                missed.append(f"{row} {name} is nan")
            elif least is not None and low < least:
                missed.append(f"{row} {low:.4g} < {least:g}")
            elif most is not None and high > most:
                missed.append(f"{row} {high:.4g} > {most:g}")
    return missed


def run(bench, crossing, logs, from_logs=False):
    words = command(bench, crossing)
    log = logs / f"{bench}.{crossing[0]}.log"
    if from_logs:
        if not log.exists():
            raise CrossingError(f"no log {log.relative_to(ROOT)}")
        first, _, text = log.read_text().partition("\n")
        code, _, said = first.partition(" ")
        if said != " ".join(words):
            raise CrossingError(f"{log.relative_to(ROOT)} holds another command: {said}")
        return check(bench, words, int(code), text)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(f"{done.returncode} {' '.join(words)}\n{text}")
    return check(bench, words, done.returncode, text)


def check(bench, words, returncode, text):
    # Exit 1 also means a row was missed, which the report judges itself from the figures.
    if returncode not in (0, 1):
        raise CrossingError(f"{' '.join(words)} exited with {returncode}")
    if re.search(r"ngspice: error|error:", text, re.IGNORECASE):
        raise CrossingError(f"{' '.join(words)} reported an error")
    return parse(bench, text)


def report(outcomes, rows, day):
    lines = [
        "<!-- Generated by crossings/run.py (make crossings) from its last run. Do not edit. -->",
        "# Crossings",
        "",
        "The three locked corners put fast transistors with low passives at 5.5 V and 85 C, and slow",
        "ones with high passives at 4.5 V and 0 C. The crossings below move one condition at a time",
        "off those pairings. Each block's shortest benches ran once at each crossing, outside CI, on",
        f"{day}: the macro's benches on the extracted core, the DAC's and the level shifter's on their",
        "schematics. A figure that has a row of the specification or of our own is judged",
        "against it where the row holds at the corner the crossing was made from. The passive",
        "crossings were made from no locked corner, so only rows that hold at every corner judge them.",
        "",
        "| Crossing | Conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {words} |" for name, _, _, _, words in CROSSINGS]
    misses = []
    for bench in BENCHES:
        lines += ["", f"## {bench}", ""]
        for crossing in CROSSINGS:
            outcome = outcomes[(bench, crossing[0])]
            lines.append(f"`{' '.join(command(bench, crossing))}`")
            lines.append("")
            if isinstance(outcome, Exception):
                lines += [f"- could not run: {outcome}", ""]
                misses.append(f"{bench} at {crossing[0]}: could not run")
                continue
            for conditions, figures, more in outcome:
                shown = ", ".join(
                    f"{name} = {low:.5g}" if low == high else f"{name} = {low:.5g} to {high:.5g}"
                    for name, (low, high) in figures.items()
                )
                missed = judge(bench, figures, rows, crossing[2])
                verdict = "Misses " + "; ".join(missed) if missed else "No row missed"
                label = f" ({conditions})" if conditions else ""
                unseen = f" ({more} more figures not printed by signoff sim)" if more else ""
                lines.append(f"- {crossing[0]}{label}: {shown}{unseen}. {verdict}.")
                misses += [f"{bench} at {crossing[0]}{label}: {one}" for one in missed]
            lines.append("")
    lines += ["## Rows missed", ""]
    lines += [f"- {one}" for one in misses] if misses else ["None."]
    return "\n".join(lines) + "\n", misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="benches run side by side")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--from-logs", action="store_true", help="write the report from the last run's logs")
    options = parser.parse_args()

    logs = ROOT / "build" / "crossings"
    logs.mkdir(parents=True, exist_ok=True)

    # A bench's crossings share its run folder, so they run in turn, and benches side by side.
    def one_bench(bench):
        outcome = {}
        for crossing in CROSSINGS:
            try:
                outcome[(bench, crossing[0])] = run(bench, crossing, logs, options.from_logs)
            except CrossingError as error:
                outcome[(bench, crossing[0])] = error
            print(f"{bench} {crossing[0]} done", flush=True)
        return outcome

    outcomes = {}
    with ThreadPoolExecutor(options.jobs) as pool:
        for outcome in pool.map(one_bench, BENCHES):
            outcomes.update(outcome)

    day = datetime.date.fromtimestamp(max(log.stat().st_mtime for log in logs.glob("*.log"))).isoformat()
    text, misses = report(outcomes, limits(), day)
    (ROOT / options.out).write_text(text)
    print(f"wrote {options.out}; {len(misses)} rows missed or runs failed")
    for one in misses:
        print(f"  {one}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
