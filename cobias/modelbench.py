"""The model bench: block runs of the macro at one corner, the model's parameters read at the core's ports, and the
model against the transistors."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .noiseterms import NoiseError, leaves, read_raw
from .trimyield import ERROR, FIGURE, NUMBER

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
NOISE_RS_OHM = 1400.0
NOISE_TARGET_A = 400e-6
SENSORS_OHM = (1050.0, 1750.0)
TARGET_V = 0.42
COMPARE_HZ = 1e4
PARAMETER_HZ = 100.0
RP_HZ = 1e-3
LEAK_FA = 10.0
SAMPLES = 20
TRANSIENT_CORNERS = ("tt", "ff_hot")
GROUPS = ("mcs", "rfb", "opamp", "rp", "other")
OTHER_LIMIT = 0.1
NOISE_SWEEP = {"decade_points": 10, "start_hz": 10, "stop_hz": 1e6}  # the noise bench, from 10 Hz to 1 MHz


class BenchError(RuntimeError):
    pass


# RUNS
def deck(name, header, netlist, params=None):
    """A deck of benches/model, or the noise bench, with the corner's models and cells after its title line, its own includes made
    absolute so that it runs from its run folder, and any parameters given last so that they win."""
    source = DECKS / name
    if not source.exists():
        raise BenchError(f"{source} is missing")
    title, *body = source.read_text().splitlines()
    body = [re.sub(r"^(\s*\.include\s+)(\S+)", lambda match: f"{match[1]}{(source.parent / match[2]).resolve()}",
                   line, flags=re.I) for line in body]
    end = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if end:
        body = body[:end[-1]]
    cards = [f".param {key}={value}" for key, value in (params or {}).items()]
    return "\n".join([title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", *body,
                      *cards, ".end"]) + "\n"


def simulate(folder, text, outputs=()):
    """One ngspice run on one thread in its own folder. Returns {name: value} of the lines "name = number" that it
    printed. An error line, a non-zero exit or a missing output file fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    (folder / "run.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    (folder / "run.log").write_text(done.stdout)
    (folder / "run.err").write_text(done.stderr)
    found = ERROR.search(done.stdout + "\n" + done.stderr)
    if found:
        raise BenchError(f"{folder}: ngspice failed: {found[0].strip()}")
    if done.returncode:
        raise BenchError(f"{folder}: ngspice exited with {done.returncode}")
    for output in outputs:
        if not (folder / output).exists():
            raise BenchError(f"{folder}: the run wrote no {output}")
    values = {}
    for name, number in FIGURE.findall(done.stdout):
        values[name.lower()] = float(number)
    return values


def figure(values, name, where):
    if name not in values:
        raise BenchError(f"{where}: the run printed no {name}")
    if not math.isfinite(values[name]):
        raise BenchError(f"{where}: the run printed {name} = {values[name]}")
    return values[name]


def read_wrdata(path, count=1):
    """(frequencies, [complex vector] * count) from ngspice's wrdata of count complex vectors."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path}, line {number}: {line.strip()!r} is not a row of numbers") from None
        if len(words) != 3 * count or not all(map(math.isfinite, words)):
            raise BenchError(f"{path}, line {number}: expected {count} finite complex values with their frequency")
        if any(words[3 * index] != words[0] for index in range(count)):
            raise BenchError(f"{path}, line {number}: the vectors disagree on the frequency")
        rows.append(words)
    if len(rows) < 3:
        raise BenchError(f"{path} holds {len(rows)} points")
    table = np.array(rows)
    frequencies = table[:, 0]
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"{path}: the frequencies do not rise from above zero")
    return frequencies, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def at(frequencies, values, frequency):
    """The value at a frequency of the sweep, which must hold it."""
    index = int(np.argmin(np.abs(np.log(frequencies / frequency))))
    if not math.isclose(frequencies[index], frequency, rel_tol=1e-6):
        raise BenchError(f"the sweep has no point at {frequency:g} Hz")
    return values[index]


def on(frequencies, values, wanted):
    return np.array([at(frequencies, values, frequency) for frequency in wanted])


# NET GROUPS
def core_devices(netlist_text):
    """(ports, {instance: (nets, model)}) of the cobias_core subcircuit, names in lower case as ngspice has them.
    Capacitors make no noise and are left out."""
    found = re.search(r"^\.subckt\s+cobias_core\b(.*?)$(.*?)^\.ends\b", netlist_text, re.S | re.M | re.I)
    if not found:
        raise BenchError("the netlist has no cobias_core subcircuit")
    body = re.sub(r"\n\+", " ", found[2])
    ports = found[1].lower().split()
    devices = {}
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.$" or words[0][0].lower() == "c":
            continue
        name = words[0].lower()
        if name[0] not in "xrmd":
            raise BenchError(f"cobias_core holds {words[0]}, which the model cannot group")
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise BenchError(f"cobias_core: {line.strip()!r} has no nets and model")
        devices[name] = ([net.lower() for net in plain[:-1]], plain[-1].lower())
    if not devices:
        raise BenchError("cobias_core holds no devices")
    return ports, devices


def pseudoresistor(ports, devices):
    """The devices between VB and HOLD: those on VB, HOLD and inner nets that no other device touches, joined through
    those inner nets into a group that reaches both VB and HOLD."""
    ends = {"vb", "hold"}
    chosen = {name for name, (nets, _) in devices.items() if all(net in ends or net not in ports for net in nets)}
    while True:
        outside = {net for name, (nets, _) in devices.items() if name not in chosen for net in nets}
        dropped = {name for name in chosen if any(net not in ends and net in outside for net in devices[name][0])}
        if not dropped:
            break
        chosen -= dropped
    found = set()
    left = set(chosen)
    while left:
        cluster = {left.pop()}
        while True:
            inner = {net for name in cluster for net in devices[name][0] if net not in ends}
            joined = {name for name in left if inner & set(devices[name][0])}
            if not joined:
                break
            cluster |= joined
            left -= joined
        if ends <= {net for name in cluster for net in devices[name][0]}:
            found |= cluster
    return found


def assign(ports, devices):
    """{instance: group} for every device of the core. MCS is every pfet with its gate on GATE and a channel terminal
    on S or IOUT, with its cascodes, the pfets from IOUT with their gates on VSS. RFB is the resistor between FB and
    S, RP the devices between VB and HOLD, and the op-amp the rest."""
    groups = {}
    rp = pseudoresistor(ports, devices)
    for name, (nets, kind) in devices.items():
        channel = (nets[0], nets[2]) if len(nets) >= 3 else ()
        if "pfet" in kind and channel and ((nets[1] == "gate" and {"s", "iout"} & set(channel))
                                           or (nets[1] == "vss" and "iout" in channel)):
            groups[name] = "mcs"
        elif ("res" in kind or name.startswith("r")) and set(nets[:2]) == {"fb", "s"}:
            groups[name] = "rfb"
        elif name in rp:
            groups[name] = "rp"
        else:
            groups[name] = "opamp"
    for group in ("mcs", "rfb", "rp", "opamp"):
        if group not in groups.values():
            raise BenchError(f"no device of cobias_core falls in the {group} group")
    return groups


def term_group(term, groups):
    """The group of a noise term of ngspice: that of its core device, or "other" outside the core."""
    found = re.search(r"\.xcore\.([^.]+)\.", term.lower())
    if not found:
        return "other"
    if found[1] not in groups:
        raise BenchError(f"the noise term {term} belongs to no device of the netlist's cobias_core")
    return groups[found[1]]


def grouped_noise(path, groups):
    """(frequencies, {group: A/rtHz}, ngspice's total) of a .noise run written with its per-device terms. The kit makes
    the channel noise of a fully-on nfet_g5v0d10v5 negative, which ngspice writes as nan, so such a term outside the
    core is left out. The groups must sum to ngspice's total within 1 %."""
    try:
        names, rows = read_raw(path)
    except NoiseError as error:
        raise BenchError(str(error)) from None
    table = np.array(rows)
    if "onoise_spectrum" not in names:
        raise BenchError(f"{path} has no onoise_spectrum")
    generators = leaves(names)
    if not generators:
        raise BenchError(f"{path} has no per-device terms")
    column = {name: index for index, name in enumerate(names)}
    power = {group: np.zeros(len(table)) for group in GROUPS}
    for term in generators:
        values = table[:, column[term]]
        group = term_group(term, groups)
        if not np.all(np.isfinite(values)):
            if group != "other" or "nfet_g5v0d10v5" not in term:
                raise BenchError(f"{path}: the noise term {term} is not finite")
            continue
        power[group] += values ** 2
    total = table[:, column["onoise_spectrum"]]
    summed = np.sqrt(sum(power.values()))
    if not np.all(np.isfinite(total)) or np.any(np.abs(summed - total) > 0.01 * total):
        worst = int(np.argmax(np.abs(summed - total) / total))
        raise BenchError(f"{path}: the terms sum to {summed[worst]:.4g} A/rtHz at {table[worst, 0]:g} Hz against "
                         f"ngspice's total of {total[worst]:.4g}")
    return table[:, 0], {group: np.sqrt(value) for group, value in power.items()}, total


def netlist_kind(devices):
    return "extracted" if all(kind.startswith("sky130_") for _, kind in devices.values()) else "schematic"


def temperature(header_text):
    found = re.findall(r"^\s*\.temp\s+(" + NUMBER + r")\s*$", header_text, re.M | re.I)
    if not found:
        raise BenchError("the header sets no .temp")
    return model.kelvin(float(found[-1]))


# PARAMETERS
def opamp_fit(frequencies, gain):
    """(A0, fu) of the one-pole A(f) = A0 / (1 + j f A0 / fu) through the measured gain: 1/A = 1/A0 + j f / fu, so
    1/A0 is the real part of 1/A below 1 kHz and 1/fu the median of Im(1/A) / f from 10 Hz to 100 kHz."""
    inverse = 1 / gain
    low = frequencies <= 1e3
    band = (frequencies >= 10) & (frequencies <= 1e5)
    dc_gain = 1 / np.median(inverse.real[low])
    unity = 1 / np.median(inverse.imag[band] / frequencies[band])
    if not dc_gain > 0 or not unity > 0:
        raise BenchError(f"the op-amp's gain does not fit one pole (A0 {dc_gain:.3g}, fu {unity:.3g} Hz)")
    return dc_gain, unity


def point_parameters(folder, rs_ohm, values):
    """The model's parameters of one point from the port runs of benches/model/point.sp, at PARAMETER_HZ where
    nothing but the op-amp has a pole, and its loop gains."""
    folder = Path(folder)
    frequencies, (drive_current, drive_fb) = read_wrdata(folder / "gate_drive.txt", 2)
    _, (tia_held,) = read_wrdata(folder / "tia_held.txt")
    _, (gate_closed,) = read_wrdata(folder / "gate_closed.txt")
    _, (tia_closed,) = read_wrdata(folder / "tia_closed.txt")
    _, (vref_closed,) = read_wrdata(folder / "vref_closed.txt")
    _, (vref_held,) = read_wrdata(folder / "vref_held.txt")
    _, (gate_voltage, _gate_current) = read_wrdata(folder / "gate_port.txt", 2)
    _, (gate_voltage_drain_held,) = read_wrdata(folder / "gate_port_drain_held.txt")
    _, (hold_voltage, hold_fb) = read_wrdata(folder / "hold_port.txt", 2)
    for name, other in (("tia_held", tia_held), ("gate_closed", gate_closed), ("vref_closed", vref_closed),
                        ("gate_port", gate_voltage), ("hold_port", hold_voltage)):
        if len(other) != len(frequencies):
            raise BenchError(f"{folder}: {name} and gate_drive have different sweeps")

    # GM, RFB AND A
    # The gate is driven with the TIA loop alone closed: i = -gm vg (A + 1) / (A + 1 + gm RFB), and the TIA output
    # is vo = i RFB A / (A + 1). Its loop gain with the gate held is A / (1 + gm RFB). A few rounds settle all three.
    driven = at(frequencies, -drive_current, PARAMETER_HZ)
    returned = at(frequencies, drive_fb / drive_current, PARAMETER_HZ)
    gm, rfb, here = abs(driven), abs(returned), np.inf
    for _ in range(4):
        rfb = abs(returned * (1 + 1 / here))
        gm = abs(driven / (1 - driven * rfb / (here + 1)))
        gain = tia_held * (1 + gm * rfb)
        here = at(frequencies, gain, PARAMETER_HZ)
    dc_gain, unity = opamp_fit(frequencies, gain)

    # CAPACITANCES
    omega = 2 * np.pi * PARAMETER_HZ
    cgate = (1 / at(frequencies, gate_voltage, PARAMETER_HZ)).imag / omega
    cgate_drain_held = (1 / at(frequencies, gate_voltage_drain_held, PARAMETER_HZ)).imag / omega
    cac = (1 / at(frequencies, hold_voltage - hold_fb, PARAMETER_HZ)).imag / omega
    # RP from the real part of HOLD's admittance at the lowest frequency, less the part through CAC. It holds the
    # gmin conductances of the junctions on HOLD too, which matters only where RP is beyond 1e15 Ohm.
    lowest = frequencies[0]
    if not math.isclose(lowest, RP_HZ, rel_tol=1e-6):
        raise BenchError(f"{folder}: the sweeps start at {lowest:g} Hz, not {RP_HZ:g} Hz")
    admittance = (1 - 2j * np.pi * lowest * cac * (hold_voltage[0] - hold_fb[0])) / hold_voltage[0]
    rp = 1 / admittance.real if admittance.real > 0 else np.inf
    for name, value in (("gm", gm), ("RFB", rfb), ("Cg", cgate), ("Cg with the drain held", cgate_drain_held),
                        ("CAC", cac)):
        if not value > 0 or not math.isfinite(value):
            raise BenchError(f"{folder}: {name} comes out as {value:g}")

    # OP-AMP SHARE
    # A VREF drive stands for the op-amp's input noise. Closed, the current is gm r vn / (k (1 + T)), and with the
    # gate held it is gm vn (within A / (A + 1 + gm RFB)), so r follows with T measured by Tian.
    miller = model.miller_factor(cac, cgate, cgate_drain_held)
    share = abs(at(frequencies, vref_closed / vref_held * miller * (1 + gate_closed), PARAMETER_HZ))

    point = {
        "rs_ohm": rs_ohm, "code": int(round(figure(values, "code", folder))),
        "current_ua": figure(values, "current_ua", folder), "gm_s": gm, "rfb_ohm": rfb, "cac_f": cac,
        "cgate_f": cgate, "alpha": model.gate_share(cac, cgate), "opamp_dc_gain": dc_gain, "opamp_unity_hz": unity,
        "cgate_drain_held_f": cgate_drain_held, "miller": miller, "opamp_share": share, "rp_ohm": rp,
        "dgate_mv": figure(values, "dgate_mv", folder),
    }
    loop = model.loop_gain(gm, rfb, model.gate_share(cac, cgate, frequencies, rp),
                           model.opamp_gain(frequencies, dc_gain, unity))
    curves = {"frequency_hz": frequencies, "gate_measured": gate_closed, "gate_model": loop, "tia_measured": tia_closed,
              "opamp_measured": gain, "vref_held": vref_held}
    point["loop_model_10k"] = abs(at(frequencies, loop, COMPARE_HZ))
    point["loop_tian_10k"] = abs(at(frequencies, gate_closed, COMPARE_HZ))
    point["loop_error_pct_10k"] = 100 * (point["loop_model_10k"] - point["loop_tian_10k"]) / point["loop_tian_10k"]
    return point, curves


def run_point(header, netlist, folder, rs_ohm, target_a, spectrum):
    outputs = ["gate_closed.txt", "tia_closed.txt", "vref_closed.txt", "tia_held.txt", "vref_held.txt", "gate_drive.txt",
               "gate_port.txt", "gate_port_drain_held.txt", "hold_port.txt"] + ["held.raw"] * spectrum
    text = deck("point.sp", header, netlist, {"rs": f"{rs_ohm:g}", "target": f"{target_a:.6g}", "spectrum": int(spectrum)})
    values = simulate(folder, text, outputs)
    return point_parameters(folder, rs_ohm, values)


# NOISE
def noise_comparison(point, curves, held_path, released_path, groups, temperature_k):
    """The model's closed-loop noise from the gate-held run against the macro's own .noise, both grouped by nets."""
    frequencies, held, _ = grouped_noise(held_path, groups)
    released_frequencies, transistor, total = grouped_noise(released_path, groups)
    if len(frequencies) != len(released_frequencies) or not np.allclose(frequencies, released_frequencies, rtol=1e-6):
        raise BenchError("the gate-held and released noise runs have different sweeps")
    vref_held = on(curves["frequency_hz"], curves["vref_held"], frequencies)
    input_v2 = held["opamp"] ** 2 / np.abs(vref_held) ** 2
    terms = model.closed_loop_noise(frequencies, point, temperature_k, held["mcs"] ** 2, input_v2)
    paper = model.paper_noise(held["mcs"] ** 2, point["gm_s"], point["rfb_ohm"], temperature_k)
    modelled = np.sqrt(terms["total"])
    transistor_10k = at(frequencies, total, COMPARE_HZ)
    other_share = at(frequencies, transistor["other"], COMPARE_HZ) / transistor_10k
    if other_share > OTHER_LIMIT:
        raise BenchError(f"{100 * other_share:.1f} % of the noise at 10 kHz comes from outside the model's terms")
    return {
        "frequency_hz": frequencies, "transistor_pa": total * 1e12, "model_pa": modelled * 1e12,
        "terms_pa": {name: np.sqrt(terms[name]) * 1e12 for name in ("mcs", "rfb", "opamp", "rp")},
        "transistor_terms_pa": {name: transistor[name] * 1e12 for name in GROUPS},
        "open_loop_mcs_pa": held["mcs"] * 1e12, "opamp_input_nv": np.sqrt(input_v2) * 1e9,
        "paper_pa": np.sqrt(paper) * 1e12,
        "error_pct_10k": 100 * (at(frequencies, modelled, COMPARE_HZ) - transistor_10k) / transistor_10k,
        "paper_error_pct_10k": 100 * (at(frequencies, np.sqrt(paper), COMPARE_HZ) - transistor_10k) / transistor_10k,
    }


# YIELD AND DRIFT
def yield_and_drift(header, netlist, folder, points):
    try:
        from . import drift, trimyield
    except ImportError as error:
        raise BenchError(f"the yield and drift model is missing: {error}") from None
    folder = Path(folder)
    transfer = trimyield.transfer_runs(header, netlist, folder / "transfer", SAMPLES)
    trimmed = trimyield.trim_yield(transfer, sensors=1000, seed=1)
    rp = drift.rp_runs(header, netlist, folder / "rp")
    sensors = [{key: point[key] for key in ("rs_ohm", "current_ua", "gm_s", "rfb_ohm", "cac_f", "cgate_f",
                                            "opamp_dc_gain")} for point in points if point["rs_ohm"] in SENSORS_OHM]
    rows = drift.table(sensors, rp)
    return transfer, trimmed, rp, rows, drift.refresh_interval(rows, leak_fa=LEAK_FA)


def leak_check(header, netlist, folder, corner):
    """The drift of a released transient with 1 fA onto HOLD, at the corners where RP bends it within the run."""
    if corner not in TRANSIENT_CORNERS:
        return None
    from . import drift
    return drift.check_transient(header, netlist, Path(folder) / "leak", SENSORS_OHM[1])


# REPORT
def plain(value):
    """JSON-ready copies of numpy values, complex ones as [re, im]."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return [plain(item) for item in value.tolist()]
    if isinstance(value, (complex, np.complexfloating)):
        return [float(value.real), float(value.imag)]
    if isinstance(value, (np.floating, float)):
        return float(value) if math.isfinite(value) else None
    if isinstance(value, np.integer):
        return int(value)
    return value


def show(points, noise, temperature_k):
    print("Model parameters, read at the core's ports (k is the Miller factor, r the op-amp share, RP from HOLD to VB)")
    print(f"  {'rs':>6} {'code':>5} {'I uA':>8} {'gm mS':>7} {'RFB':>7} {'CAC pF':>7} {'Cg pF':>6} {'alpha':>6} "
          f"{'A0 dB':>6} {'fu MHz':>6} {'k':>6} {'r':>7} {'RP Ohm':>8} {'T(10k)':>7} {'Tian':>7}")
    for point in points:
        print(f"  {point['rs_ohm']:6.0f} {point['code']:5d} {point['current_ua']:8.2f} {point['gm_s'] * 1e3:7.4f} "
              f"{point['rfb_ohm']:7.1f} {point['cac_f'] * 1e12:7.3f} {point['cgate_f'] * 1e12:6.3f} {point['alpha']:6.4f} "
              f"{20 * math.log10(point['opamp_dc_gain']):6.1f} {point['opamp_unity_hz'] / 1e6:6.3f} {point['miller']:6.4f} "
              f"{point['opamp_share']:7.5f} {point['rp_ohm']:8.2g} {point['loop_model_10k']:7.3f} {point['loop_tian_10k']:7.3f}")
    print("Bias-current noise at 1.4 kOhm and 400 uA, model against transistors (pA/rtHz)")
    print(f"  {'f Hz':>8} {'model':>7} {'trans.':>7} {'err %':>6} | {'MCS':>11} {'RFB':>11} {'op-amp':>11} {'RP':>11} "
          f"{'other':>6} {'eq.(2)':>7}")
    for frequency in (10, 100, 1e3, 1e4, 1e5, 1e6):
        pick = lambda values: at(noise["frequency_hz"], values, frequency)
        modelled, transistor = pick(noise["model_pa"]), pick(noise["transistor_pa"])
        pairs = " ".join(f"{pick(noise['terms_pa'][name]):5.3f}/{pick(noise['transistor_terms_pa'][name]):5.3f}"
                         for name in ("mcs", "rfb", "opamp", "rp"))
        print(f"  {frequency:8.0f} {modelled:7.4f} {transistor:7.4f} {100 * (modelled - transistor) / transistor:6.2f} | "
              f"{pairs} {pick(noise['transistor_terms_pa']['other']):6.4f} {pick(noise['paper_pa']):7.4f}")
    print("  Each term is given as model/transistor. The last column is equation (2) as printed in the paper.")
    first = points[0]
    rfb = math.sqrt(4 * model.BOLTZMANN * temperature_k / first["rfb_ohm"]) * 1e12
    exact = at(noise["frequency_hz"], noise["terms_pa"]["rfb"], COMPARE_HZ)
    print(f"  RFB alone at 10 kHz: {exact:.3f} pA with |T/(1+T)|, {rfb:.3f} pA as 4kT/RFB ({100 * (rfb / exact - 1):+.1f} %).")
    print("  The kit's models give the off devices on HOLD (RP and the reset switch) almost no noise at zero bias, while")
    print("  the model keeps 4kT/RP, so below a few hundred hertz the model's RP term stands above the transistors.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobias.modelbench",
                                     description="Model parameters from block runs at a corner, and the model against the transistors.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args(argv)
    # Line by line, so that a run stopped at its time limit still shows the figures it reached.
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    try:
        for name in ("header", "netlist", "folder", "corner"):
            if not getattr(args, name):
                raise BenchError(f"no {name}: run under signoff, or give --{name}")
        header, netlist, folder = Path(args.header), Path(args.netlist), Path(args.folder)
        for path in (header, netlist):
            if not path.exists():
                raise BenchError(f"{path} is missing")
        temperature_k = temperature(header.read_text())
        ports, devices = core_devices(netlist.read_text())
        groups = assign(ports, devices)

        # BLOCK RUNS
        points, curves = [], {}
        for rs_ohm, target_a in ((NOISE_RS_OHM, NOISE_TARGET_A), *((rs, TARGET_V / rs) for rs in SENSORS_OHM)):
            point, curve = run_point(header, netlist, folder / f"point_{rs_ohm:.0f}", rs_ohm, target_a,
                                     rs_ohm == NOISE_RS_OHM)
            points.append(point)
            curves[rs_ohm] = curve
        released = simulate(folder / "noise", deck("../noise.sp", header, netlist, NOISE_SWEEP), ["released.raw"])
        if figure(released, "code", folder / "noise") != points[0]["code"]:
            raise BenchError(f"the noise run found code {released['code']:g}, the port runs {points[0]['code']}")
        noise = noise_comparison(points[0], curves[NOISE_RS_OHM], folder / "point_1400" / "held.raw",
                                 folder / "noise" / "released.raw", groups, temperature_k)
        show(points, noise, temperature_k)
        first = points[0]
        print(f"noise_error_pct = {noise['error_pct_10k']:.4g}")
        print(f"in_model_10k_pa = {at(noise['frequency_hz'], noise['model_pa'], COMPARE_HZ):.5g}")
        print(f"in_transistor_10k_pa = {at(noise['frequency_hz'], noise['transistor_pa'], COMPARE_HZ):.5g}")
        print(f"paper_error_pct = {noise['paper_error_pct_10k']:.4g}")
        print(f"gm_ms = {first['gm_s'] * 1e3:.5g}")
        print(f"rfb_ohm = {first['rfb_ohm']:.5g}")
        print(f"cac_pf = {first['cac_f'] * 1e12:.5g}")
        print(f"cgate_pf = {first['cgate_f'] * 1e12:.5g}")
        print(f"alpha = {first['alpha']:.5g}")
        print(f"opamp_gain_db = {20 * math.log10(first['opamp_dc_gain']):.4g}")
        print(f"opamp_share = {first['opamp_share']:.4g}")
        for point in points[1:]:
            print(f"loop_model_10k_{point['rs_ohm']:.0f} = {point['loop_model_10k']:.5g}")
            print(f"loop_tian_10k_{point['rs_ohm']:.0f} = {point['loop_tian_10k']:.5g}")

        # YIELD AND DRIFT
        transfer, trimmed, rp, rows, refresh = yield_and_drift(header, netlist, folder, points)
        print(f"trim_yield_pct = {trimmed['trim_yield_pct']:.4g}")
        for row in rows:
            print(f"drift_1fa_{row['rs_ohm']:.0f}_uv_per_s = {row['slope_uv_per_s_per_fa']:.4g}")
            if row["time_to_quarter_window_s_per_fa"] is None:
                print(f"1 fA never moves the drop at {row['rs_ohm']:.0f} Ohm by a quarter of the window")
            else:
                print(f"quarter_window_1fa_{row['rs_ohm']:.0f}_s = {row['time_to_quarter_window_s_per_fa']:.4g}")
        if refresh is None:
            print(f"{LEAK_FA:g} fA never moves the drop by a quarter of the window, so RESET needs no refresh")
        else:
            print(f"refresh_10fa_s = {refresh:.4g}")
        print(f"RP from HOLD to VB: {rp['rp_ohm']:.3g} Ohm, linear to {rp['rp_linear_v'] * 1000:.3g} mV")
        check = leak_check(header, netlist, folder, args.corner)
        if check is not None:
            print("leak transient: " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                                for key, value in check.items() if not isinstance(value, (list, dict))))
    except (BenchError, RuntimeError, ValueError) as error:
        print(f"error: {error}")
        return 1

    mirror = {str(int(float(key))): value for key, value in transfer["mirror"].items()}
    midway = sum(mirror.values()) / len(mirror)
    report = {
        "corner": args.corner, "netlist": netlist_kind(devices), "temperature_k": temperature_k,
        "points": points,
        "loop": {f"{rs:.0f}": {key: curves[rs][key] for key in ("frequency_hz", "gate_measured", "gate_model", "tia_measured")}
                 for rs in SENSORS_OHM},
        "noise": noise,
        "transfer": {"codes": list(range(256)),
                     "current_ua": [model.transfer(code, transfer["fixed_ua"], transfer["legs_ua"], midway) for code in range(256)],
                     "mirror_used": midway, "fixed_ua": transfer["fixed_ua"], "legs_ua": transfer["legs_ua"],
                     "mirror": mirror},
        "yield": {key: trimmed[key] for key in ("trim_yield_pct", "sensors", "seed", "limit_mv", "histogram")},
        "drift": {"rows": rows, "check": check, "refresh_10fa_s": refresh, "rp": rp},
    }
    (folder / "model.json").write_text(json.dumps(plain(report), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
