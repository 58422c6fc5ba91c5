import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .model import transfer
from .trim import BITS, TARGET_MV, search

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LIMIT_MV = 2.0
SENSORS_OHM = (1050.0, 1750.0)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", re.M | re.I)
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"iteration limit reached|Transient op started|singular matrix|no such command|Unable to open|"
                   r"^Undefined parameter|could not find a valid modelname|^Warning: (?:upper|lower) limit|"
                   r"^Warning from checkvalid|failed!", re.M)


# The sign-off command's own start-up lines. HSPICE compatibility changes how the kit's subcircuits take their
# parameters: without it, dac_legs at tt gives 12.7 uA for the fixed leg and bits 2 to 7 come out 10 % high.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BlockRunError(RuntimeError):
    pass


# BLOCK RUNS
def deck(name, header, netlist, options=(), cards=()):
    """A deck of benches/model with the corner's models and cells after its title line. Options go before the
    header, because ngspice keeps the first seed that a deck gives, and cards just before the control block, where
    a .param or an option card overrides the deck's own. The deck's includes are made absolute, so that it runs
    from its run folder."""
    source = DECKS / name
    title, *body = source.read_text().splitlines()

    def absolute(match):
        return f"{match[1]}{(source.parent / match[2]).resolve()}"

    body = [re.sub(r"^(\s*\.include\s+)(\S+)", absolute, line, flags=re.I) for line in body]
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), None)
    if control is None:
        raise BlockRunError(f"{source} has no control block")
    return "\n".join([title, *options, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
                      *body[:control], *cards, *body[control:]]) + "\n"


def figures(log, names):
    """Every figure that a run printed as "name = number", keyed in lower case. An error line, or a wanted name
    that is missing, repeated with another value or not a finite number, fails."""
    found = ERROR.search(log)
    if found:
        raise BlockRunError(f"the run failed: {found[0].strip()}")
    values = {}
    for name, text in FIGURE.findall(log):
        name = name.lower()
        value = float(text)
        if name in values and values[name] != value:
            raise BlockRunError(f"{name} is printed twice, as {values[name]:g} and {value:g}")
        values[name] = value
    for name in names:
        if name.lower() not in values:
            raise BlockRunError(f"the run printed no {name}")
        if not math.isfinite(values[name.lower()]):
            raise BlockRunError(f"the run printed {name} = {values[name.lower()]}")
    return values


def run(folder, text, names):
    """One ngspice process, on one thread, in its own folder. Returns every figure it printed, names in lower
    case, once the wanted ones are found. Its notes and warnings go to run.err, apart from the figures, because
    the two streams would otherwise break each other's lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        environment = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                stderr=err).returncode
    output = (folder / "run.log").read_text(errors="replace")
    notes = (folder / "run.err").read_text(errors="replace")
    if status:
        raise BlockRunError(f"ngspice exited with {status} in {folder}")
    try:
        found = ERROR.search(notes)
        if found:
            raise BlockRunError(f"the run failed: {found[0].strip()}")
        return figures(output, names)
    except BlockRunError as error:
        raise BlockRunError(f"{folder}: {error}") from None


LEGS = ["fixed_ua", *(f"leg{bit}_ua" for bit in range(BITS)), "repeat_ua"]


def legs_run(header, netlist, folder, seed=None):
    """Fixed and switched leg currents (uA) of one DAC. With a seed, the kit's mismatch is switched on after the
    header and drawn from that seed."""
    if seed is None:
        text = deck("dac_legs.sp", header, netlist)
    else:
        text = deck("dac_legs.sp", header, netlist, [f".option seed={seed}"], [".param MC_MM_SWITCH=1"])
    values = run(folder, text, LEGS)
    if not math.isclose(values["repeat_ua"], values["fixed_ua"], rel_tol=1e-9, abs_tol=1e-9):
        raise BlockRunError(f"{folder}: code 0 moved from {values['fixed_ua']:.9g} to {values['repeat_ua']:.9g} uA "
                            "within one run")
    return {"fixed_ua": values["fixed_ua"], "legs_ua": [values[f"leg{bit}_ua"] for bit in range(BITS)]}


def mirror_run(header, netlist, folder):
    names = [f"{kind}_{rs:.0f}" for rs in SENSORS_OHM for kind in ("code", "replica_ua", "iout_ua", "mirror")]
    values = run(folder, deck("dac_mirror.sp", header, netlist), names)
    return {rs: {kind: values[f"{kind}_{rs:.0f}"] for kind in ("code", "replica_ua", "iout_ua", "mirror")}
            for rs in SENSORS_OHM}


def transfer_runs(header, netlist, folder, samples=20):
    """DAC legs (nominal, and one mismatch sample for each seed 1..samples) and the mirror gain under reset."""
    folder = Path(folder)
    nominal = legs_run(header, netlist, folder / "dac_nominal")

    # MISMATCH SWITCH
    # The header has the kit's mismatch off. A second nominal run with another seed must give the same legs, and
    # every sample must differ from the nominal run and from the others, or the later .param did not take.
    again = run(folder / "dac_nominal_seed", deck("dac_legs.sp", header, netlist, [".option seed=2"]), LEGS)
    if not math.isclose(again["fixed_ua"], nominal["fixed_ua"], rel_tol=1e-9) or not all(
            math.isclose(again[f"leg{bit}_ua"], nominal["legs_ua"][bit], rel_tol=1e-9) for bit in range(BITS)):
        raise BlockRunError("the nominal legs change with the seed, so the header does not switch mismatch off")
    sampled = [legs_run(header, netlist, folder / f"dac_sample_{seed}", seed) for seed in range(1, samples + 1)]
    vectors = [tuple([entry["fixed_ua"], *entry["legs_ua"]]) for entry in [nominal, *sampled]]
    if len(set(vectors)) != len(vectors):
        raise BlockRunError("two mismatch samples, or a sample and the nominal run, gave the same legs")

    mirror = mirror_run(header, netlist, folder / "dac_mirror")
    spread = np.array([[entry["fixed_ua"], *entry["legs_ua"]] for entry in sampled])
    reference = np.array([nominal["fixed_ua"], *nominal["legs_ua"]])
    return {
        "fixed_ua": nominal["fixed_ua"], "legs_ua": nominal["legs_ua"],
        "mirror": {rs: entry["mirror"] for rs, entry in mirror.items()},
        "sampled": sampled,
        "seeds": list(range(1, samples + 1)),
        "mirror_runs": mirror,
        "spread_pct": (100 * spread.std(axis=0, ddof=1) / reference).tolist() if samples > 1 else None,
    }


# TRIM YIELD
def mirror_at(mirror, rs):
    """Mirror gain at a sensor, linear in resistance between the measured sensors and held beyond them."""
    points = sorted((float(key), value) for key, value in mirror.items())
    return float(np.interp(rs, [point[0] for point in points], [point[1] for point in points]))


def trim_yield(transfer_data, sensors=1000, seed=1, bins=40):
    """Share of sensors, drawn uniformly from 1.05 to 1.75 kOhm, that the trim search brings within +-2 mV of
    420 mV on the model's transfer. Sensor k takes mismatch sample k modulo the number of samples, so every DAC is
    a whole sampled instance and keeps the shift that all its legs share through the one reference diode. Drawing
    each leg apart with its own spread would turn that shift, which the trim removes, into DNL. Without samples
    every sensor takes the nominal legs."""
    rng = np.random.default_rng(seed)
    resistances = rng.uniform(SENSORS_OHM[0], SENSORS_OHM[1], sensors)
    instances = transfer_data.get("sampled") or [{"fixed_ua": transfer_data["fixed_ua"],
                                                  "legs_ua": transfer_data["legs_ua"]}]
    for instance in instances:
        if len(instance["legs_ua"]) != BITS:
            raise ValueError(f"a DAC instance has {len(instance['legs_ua'])} legs, not {BITS}")
    errors = []
    for index, rs in enumerate(resistances):
        instance = instances[index % len(instances)]
        gain = mirror_at(transfer_data["mirror"], rs)

        def drop(code):
            return transfer(code, instance["fixed_ua"], instance["legs_ua"], gain) * rs / 1000

        _code, found, _tried = search(drop, TARGET_MV, BITS)
        errors.append(found - TARGET_MV)
    errors = np.array(errors)
    within = np.abs(errors) <= LIMIT_MV
    edge = max(LIMIT_MV * 2, math.ceil(np.abs(errors).max() * 2) / 2)
    counts, edges = np.histogram(errors, bins=bins, range=(-edge, edge))
    return {
        "trim_yield_pct": float(100 * within.mean()),
        "error_mv": errors.tolist(),
        "histogram": {"edges_mv": edges.tolist(), "counts": counts.tolist()},
        "limit_mv": LIMIT_MV,
        "sensors": sensors,
        "seed": seed,
        "rs_ohm": resistances.tolist(),
    }
