"""Production trim of the bias current: a binary search of the code in one ngspice run."""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

from .ngshared import Ngspice, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cobias.toml"
CORNERS = ROOT / "crossings" / "cobias_process.toml"

TARGET_MV = 420.0
BITS = 8
FIXED_UA = 11.5
LSB_UA = 0.0735
RATIO = 16
RELEASE_S = 1e-6
SETTLE_S = 20e-6
WINDOW_S = 10.0
CAC_F = 60e-12
GMIN_S = 1e-18
# The held reads need no released gate, and at ff and 0 C the operating point found from scratch fails at
# gmin 1e-18 and converges at 1e-16 (the drop moves by under 1 nV).
HELD_GMIN_S = 1e-16

# Production trim conditions, and the ends of the operating range at which a held code is read
PRODUCTION = {"temp": 27.0, "vdd": 5.0, "vddl": 1.8}
OPERATING = [{"temp": temp, "vdd": vdd, "vddl": vddl} for temp in (0.0, 85.0) for vdd, vddl in ((4.5, 1.62), (5.5, 1.98))]


class TrimError(RuntimeError):
    pass


def nominal_code(rs):
    """The code that the nominal transfer I = 16 (11.5 uA + code x 73.5 nA) gives for 420 mV across rs."""
    current_ua = TARGET_MV / rs * 1000
    return min(2 ** BITS - 1, max(0, round((current_ua / RATIO - FIXED_UA) / LSB_UA)))


def search(drop, target=TARGET_MV, bits=BITS, reach=2):
    """(code, drop, tried): the code whose drop is nearest the target. A successive approximation from the MSB keeps
    each bit whose drop stays at or below the target. A step down at a major transition can leave it on the far side
    of that step, so the codes within reach of the result are tried too, again from the best, until none is nearer.
    drop(code) returns millivolts."""
    tried = {}

    def measure(code):
        if code not in tried:
            value = drop(code)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"the drop at code {code} is {value!r}")
            tried[code] = float(value)
        return tried[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if measure(trial) <= target:
            code = trial
    while True:
        around = [other for other in range(code - reach, code + reach + 1) if 0 <= other < 2 ** bits]
        nearest = min(around, key=lambda other: (abs(measure(other) - target), other))
        if nearest == code:
            return code, tried[code], tried
        code = nearest


def worse(*errors):
    """The error of largest magnitude."""
    return max(errors, key=abs)


def deck(header, netlist, rs, code, gmin=GMIN_S):
    return "\n".join([
        "* cobias trim search",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {ROOT / 'circuits' / 'cobias.spice'}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".param rs={rs:g} code={code} held=1",
        # The extracted core, finger by finger, needs more than the default 100 Newton iterations for some
        # mismatch samples at ss_cold, where the operating point otherwise falls back to a transient one.
        # ngspice's gmin stepping ends with one Newton pass that takes its last step's conductance off every
        # node, down to the shunt. RP's middle node sees little more than that step under reset when cold, and
        # that pass failed for some samples at gmin 1e-16 without a shunt. With the shunt no smaller than gmin,
        # the last pass repeats a converged step. Its 1e-18 S moves the released gate by under 1 uV.
        f".option gmin={gmin:g} rshunt={1 / gmin:g} method=gear itl1=500",
        "VDDH vddh 0 {vdd}",
        "VDDL vddl 0 {vddl}",
        f"Vrstctl rstctl 0 pwl(0 {{held}} {RELEASE_S:g} {{held}} {RELEASE_S + 1e-9:g} 0)",
        "XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code} rs={rs}",
        # Released, the gate hangs on the pseudo-resistor, which reaches 1e17 Ohm when cold, and ngspice resolves
        # the current at HOLD only to about 1e-18 A. A resistor of the window over CAC from the gate to VB makes
        # the released operating point the gate's level after that window: a leak I moves it by I times the
        # smaller of the pseudo-resistor and the window's resistance, which is what the gate reaches by then.
        f"Rwindow xh.xdut.gate xh.xdut.xopen.vb {WINDOW_S / CAC_F:.4g}",
        ".end",
    ]) + "\n"


class Bench:
    """The macro in one ngspice, with the sensor rs on IOUT."""

    def __init__(self, header, netlist, rs, folder, gmin=GMIN_S):
        self.rs, self.folder = rs, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "trim.sp"
        path.write_text(deck(header, netlist, rs, nominal_code(rs), gmin))
        self.ngspice = Ngspice()
        self.operating_points = 0
        self.conditions = {}
        try:
            self.ngspice.source(path)
        finally:
            self.save()

    def save(self):
        (self.folder / "trim.log").write_text(self.ngspice.log)

    def _set(self, code, held):
        self.ngspice.command(f"alterparam code = {code}")
        self.ngspice.command(f"alterparam held = {held}")
        for name in ("vdd", "vddl"):
            if name in self.conditions:
                self.ngspice.command(f"alterparam {name} = {self.conditions[name]:g}")
        self.ngspice.command("reset")
        # reset takes the temperature back to the header's .temp
        if "temp" in self.conditions:
            self.ngspice.command(f"option temp = {self.conditions['temp']:g}")

    def held_drop(self, code):
        """Sensor drop in mV at a code, under reset."""
        self._set(code, 1)
        self.ngspice.command("op")
        self.operating_points += 1
        return self.ngspice.value("v(isense)") * self.rs * 1000

    def released_drop(self, code):
        """(drop in mV, gate less VB in mV) at a code, released, as the gate stands 10 s after release. The deck's gmin
        sits far below the pseudo-resistor's conductance, because an option command in ngspice does not reach the
        devices."""
        self._set(code, 0)
        self.ngspice.command("op")
        gate = self.ngspice.value("v(xh.xdut.gate)") - self.ngspice.value("v(xh.xdut.xopen.vb)")
        return self.ngspice.value("v(isense)") * self.rs * 1000, gate * 1000

    def settled_drop(self, code):
        """Drop in mV 20 us after release, from the held operating point at a code."""
        self._set(code, 1)
        self.ngspice.command(f"tran 10n {RELEASE_S + SETTLE_S:g}")
        times = self.ngspice.vector("time")
        if abs(times[-1] - (RELEASE_S + SETTLE_S)) > 1e-9:
            raise TrimError(f"the transient ended at {times[-1]:g} s")
        return self.ngspice.value("v(isense)") * self.rs * 1000


def trim(header, netlist, rs, folder):
    """The figures of one trim: pre-trim error, the searched code, and the worse of the two released checks."""
    bench = Bench(header, netlist, rs, folder)
    try:
        pretrim_code = nominal_code(rs)
        pretrim = bench.held_drop(pretrim_code)
        code, held, tried = search(bench.held_drop)
        settled = bench.settled_drop(code)
        released, gate = bench.released_drop(code)
    finally:
        bench.save()
    errors = {"tran": settled - TARGET_MV, "op": released - TARGET_MV}
    worse_error = worse(errors["tran"], errors["op"])
    return {
        "pretrim_code": pretrim_code, "pretrim_drop_mv": pretrim, "pretrim_error_mv": pretrim - TARGET_MV,
        "code": code, "held_drop_mv": held, "held_error_mv": held - TARGET_MV, "codes_tried": len(tried),
        "error_tran_mv": errors["tran"], "error_op_mv": errors["op"], "error_mv": worse_error, "dgate_mv": gate,
    }


def held(header, netlist, rs, folder):
    """The production trim at 27 C, 5.0 V and 1.8 V, with the code then held and the drop read at each end of the
    operating range. The process, passives and mismatch are the header's."""
    bench = Bench(header, netlist, rs, folder, HELD_GMIN_S)
    try:
        bench.conditions = dict(PRODUCTION)
        code, trimmed, _ = search(bench.held_drop)
        reads = []
        for conditions in OPERATING:
            bench.conditions = dict(conditions)
            drop = bench.held_drop(code)
            if not math.isfinite(drop):
                raise TrimError(f"the held drop at {conditions} is {drop!r}")
            reads.append((conditions, drop))
    finally:
        bench.save()
    result = {"code": code, "trimmed_error_mv": trimmed - TARGET_MV}
    for conditions, drop in reads:
        result[f"error_{conditions['temp']:g}c_{conditions['vdd']:g}v_mv".replace(".", "p")] = drop - TARGET_MV
    result["error_mv"] = worse(*(drop - TARGET_MV for _, drop in reads))
    return result


# ONE-SAMPLE RUNS OUTSIDE SIGN-OFF
def corners(path=CORNERS):
    """Corner entries by name, from a configuration and the files it includes."""
    table = tomllib.loads(Path(path).read_text())
    included = table.get("include", [])
    found = {}
    for name in [included] if isinstance(included, str) else included:
        found |= corners(ROOT / name)
    return found | {entry["name"]: entry for entry in table.get("corner", [])}


def header(corner="tt", temp=None, vdd=None, vddl=None, seed=None):
    """Models and conditions for one run at a corner of the kit's own, through ngspice's .lib of the kit."""
    known = corners()
    if corner not in known:
        raise ValueError(f"unknown corner {corner!r}: use one of {', '.join(known)}")
    entry = known[corner]
    if "res" in entry or "cap" in entry:
        raise ValueError(f"{corner} moves the passives apart from the transistors, which the kit's sections do not: "
                         f"run it with signoff sim signoff/cobias.toml trim --corner {corner}")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise ValueError(f"the kit's model library {library} is missing: set PDK_ROOT")
    if seed is not None and seed < 1:
        raise ValueError("a seed is 1 or more")
    params = dict(entry.get("params", {}))
    if vddl is not None:
        params["vddl"] = vddl
    lines = [f'.lib "{library}" {entry["process"]}' + "_mm" * (seed is not None)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {entry['temp'] if temp is None else temp:g}", f".param vdd={entry['vdd'] if vdd is None else vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def schematics(folder):
    """A netlist of the leaf cells' schematics, as the sign-off configuration names them."""
    library = tomllib.loads(CONFIG.read_text())["library"]
    path = Path(folder) / "cells.spice"
    path.write_text("".join(f".include {ROOT / library['schematic'].replace('{cell}', name)}\n" for name in library["cells"]))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobias.trim", description="Trim the bias current for 420 mV across a sensor.")
    parser.add_argument("--rs", type=float, default=float(os.environ.get("SIGNOFF_RS", 1400)), help="sensor resistance, Ohm")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddl", type=float)
    parser.add_argument("--seed", type=int, help="a mismatch sample (1 or more)")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--held", action="store_true", help="trim at 27 C, 5.0 V and 1.8 V, then hold the code and read "
                        "the drop at 0 and 85 C with each end of the supplies")
    args = parser.parse_args(argv)
    try:
        if not 500 <= args.rs <= 5000:
            raise ValueError(f"a sensor of {args.rs:g} Ohm is outside 500 to 5000 Ohm")
        if "SIGNOFF_HEADER" in os.environ:
            header_path, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        else:
            text = header(args.corner, args.temp, args.vdd, args.vddl, args.seed)
            name = "_".join([args.corner] + [f"{key}{value:g}" for key, value in
                                             (("temp", args.temp), ("vdd", args.vdd), ("vddl", args.vddl)) if value is not None])
            folder = Path(args.out or ROOT / "build" / "trim" / f"{name}_rs{args.rs:g}_seed{args.seed or 0}")
            folder.mkdir(parents=True, exist_ok=True)
            header_path = folder / "header.spice"
            header_path.write_text(text)
            netlist = schematics(folder)
            print(f"trim at {args.corner}, rs {args.rs:g} Ohm, leaf cells from their schematics"
                  + f", mismatch sample {args.seed}" * (args.seed is not None))
            print(text.rstrip())
        result = (held if args.held else trim)(header_path, netlist, args.rs, folder)
    except (ValueError, SimulationError, TrimError) as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.held:
        print(f"trimmed at 27 C, 5.0 V and 1.8 V: code {result['code']}, {TARGET_MV + result['trimmed_error_mv']:.2f} mV; "
              f"held, worst {TARGET_MV + result['error_mv']:.2f} mV over 0 and 85 C and the supply ends")
        return 0
    print(f"before trim: code {result['pretrim_code']}, sensor drop {result['pretrim_drop_mv']:.2f} mV")
    print(f"after trim: code {result['code']}, sensor drop {result['held_drop_mv']:.2f} mV held, "
          f"{TARGET_MV + result['error_tran_mv']:.2f} mV 20 us after release, {TARGET_MV + result['error_op_mv']:.2f} mV released and settled for 10 s (.op)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
