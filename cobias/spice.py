"""ngspice runs of the project's decks at a process corner, outside the sign-off command."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cobias.limits.toml"
CONFIG = ROOT / "signoff" / "cobias.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"no such command|Unable to open|^Undefined parameter|is not a valid .* line|"
                   r"^Too (?:few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"^Warning from checkvalid|^Warning: (?:upper|lower) limit|^Warning : IC on non-existent node", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    vdd: float = 5.0
    temp: float = 27.0
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=lambda: {"vddl": 1.8})

    def __str__(self):
        passives = f", res {self.res}, cap {self.cap}" * (self.res != "typ")
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C{passives})"


def named_corners():
    """The sign-off corners, as the limits file gives them."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {})))
            for entry in table["corner"]}


def corner(name, temp=None, vdd=None, vddl=None, res=None, cap=None):
    """A sign-off corner by name, or a bare process (tt ss ff sf fs) at 5 V and 27 C, with any condition changed."""
    known = named_corners()
    if name in known:
        chosen = known[name]
    elif name in PROCESSES:
        chosen = Corner(name, name)
    else:
        raise ValueError(f"unknown corner {name!r}: use one of {', '.join(dict.fromkeys([*known, *PROCESSES]))}")
    changes = {key: value for key, value in (("temp", temp), ("vdd", vdd), ("res", res), ("cap", cap)) if value is not None}
    for part in ("res", "cap"):
        if changes.get(part, "typ") not in PASSIVES:
            raise ValueError(f"{part} is one of {', '.join(PASSIVES)}, not {changes[part]!r}")
    chosen = replace(chosen, **changes)
    if (chosen.res == "typ") != (chosen.cap == "typ"):
        raise ValueError("the kit moves res and cap together: give both as low or high, or neither")
    if not 0 < chosen.vdd <= 6 or not -60 <= chosen.temp <= 180:
        raise ValueError(f"vdd {chosen.vdd} V or temp {chosen.temp} C is outside what the models cover")
    if vddl is not None:
        chosen = replace(chosen, params=chosen.params | {"vddl": float(vddl)})
    return chosen


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise ValueError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = line.split()
        if line.startswith(".include "):
            yield f".include {path.parent / words[1].strip(chr(34) + chr(39))}"
        elif line.startswith("."):
            yield line


def models(chosen, mismatch=False):
    """The kit's model cards for this corner. The kit pairs passive corners with typical transistors only, so they are swapped in."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise SimulationError(f"the kit's model library {library} is missing: set PDK_ROOT")
    lines = list(_section(library, chosen.process + "_mm" * mismatch))
    text = "\n".join(lines)
    if chosen.res != "typ":
        text = text.replace("res_nom", f"res_{chosen.res}").replace("cap_nom", f"cap_{chosen.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{chosen.res}__cap_{chosen.cap}")
    return text


def header(chosen, seed=None):
    lines = [models(chosen, seed is not None), f".option seed={seed or 1}", f".temp {chosen.temp:g}", f".param vdd={chosen.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in chosen.params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice's start-up file for a run folder: one thread, and the kit's compatibility mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}


def leaf_cells():
    """The schematics of the leaf cells that the sign-off configuration lists. Decks hold only the levels above."""
    library = tomllib.loads(CONFIG.read_text())["library"]
    return [ROOT / library["schematic"].replace("{cell}", name) for name in library["cells"]]


def cells_netlist(folder):
    """A file that includes every leaf cell, as the sign-off command's netlist does."""
    path = Path(folder) / "cells.spice"
    path.write_text("".join(f".include {cell}\n" for cell in leaf_cells()))
    return path


def deck_body(path):
    """A deck less its title and .end, with its relative includes made absolute so that it runs from any folder."""
    path = Path(path).resolve()
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        match = re.match(r"""(\.inc\w*)\s+['"]?([^'"\s]+)['"]?\s*$""", line.strip(), re.I)
        if match and not Path(match[2]).is_absolute():
            target = (path.parent / match[2]).resolve()
            if not target.exists():
                raise SimulationError(f"{path.name} includes {match[2]}, which does not exist")
            line = f".include {target}"
        elif re.match(r"\.lib\b", line.strip(), re.I):
            raise SimulationError(f"{path.name}: a deck has no .lib of its own; the corner supplies the models")
        if line.strip().lower() != ".end":
            body.append(line)
    return "\n".join(body)


def values(text):
    """{name: [values]} of the lines 'name = number' in a log. A measure that failed gives nan."""
    found = {}
    for name in re.findall(r"(?mi)^\s*(?:error: measure\s+|\.?meas\w*\s+\w+\s+)(\w+)\b.*failed", text):
        found.setdefault(name.lower(), []).append(math.nan)
    for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found.setdefault(name.lower(), []).append(float(number))
    return found


def errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line) and "measure" not in line.lower()]


def run(deck, chosen, folder, params=None, seed=None, minutes=30):
    """Run a deck at a corner in its own folder. Returns the log's text; any ngspice error raises SimulationError."""
    folder = Path(folder)
    environment = spiceinit(folder)
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    # The corner's parameters come after the deck's, because the last .param wins.
    body = deck_body(deck)
    # A block bench includes its own block; a macro bench gets every leaf cell, as under the sign-off command.
    own = any(f".include {cell}" in body for cell in leaf_cells())
    cells = "" if own else f".include {cells_netlist(folder)}\n"
    text = f"* {Path(deck).stem} at {chosen}\n{header(chosen, seed)}{cells}{body}\n{header_params(chosen)}{extra}.end\n"
    path = folder / f"{Path(deck).stem}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} took more than {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    found = errors(log)
    if found or done.returncode:
        raise SimulationError(f"ngspice failed on {path}: {found[0] if found else f'exit code {done.returncode}'}")
    return log


def header_params(chosen):
    return f".param vdd={chosen.vdd:g}\n" + "".join(f".param {name}={value}\n" for name, value in chosen.params.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobias.spice", description="Run a deck at a corner and print its figures.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddl", type=float)
    parser.add_argument("--res")
    parser.add_argument("--cap")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", "-p", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", default=None)
    parser.add_argument("--log", action="store_true", help="print the whole log")
    args = parser.parse_args(argv)
    try:
        chosen = corner(args.corner, args.temp, args.vdd, args.vddl, args.res, args.cap)
        params = dict(item.split("=", 1) for item in args.param if "=" in item)
        if len(params) != len(args.param):
            raise ValueError("--param takes NAME=VALUE")
        folder = Path(args.out or ROOT / "build" / "sim" / Path(args.deck).stem / chosen.name)
        log = run(args.deck, chosen, folder, params, args.seed)
    except (ValueError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.log:
        print(log)
    print(f"{Path(args.deck).stem} at {chosen}")
    for name, numbers in values(log).items():
        print(f"{name} = " + " ".join(f"{number:.6g}" for number in numbers))
    return 0


if __name__ == "__main__":
    sys.exit(main())
