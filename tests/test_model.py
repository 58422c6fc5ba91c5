import math
import os
import stat

import numpy as np
import pytest

from cobias import model, modelbench
from conftest import CASES

BASE = {"gm_s": 5e-3, "rfb_ohm": 3000.0, "cac_f": 60e-12, "cgate_f": 15e-12, "cgate_drain_held_f": 12.5e-12,
        "opamp_dc_gain": 1e12, "opamp_unity_hz": 1e22, "opamp_share": 0.02, "rp_ohm": math.inf}
SWEEP = 1e-3 * 10 ** (np.arange(111) / 10)


# EQUATIONS
def test_loop_gain_takes_alpha_and_the_opamp_gain():
    alpha = model.gate_share(60e-12, 15e-12)
    assert alpha == pytest.approx(0.8)
    # gm RFB alpha = 5 mS x 3 kOhm x 0.8 = 12, less the share 1000/1016 for A = 1000
    assert model.loop_gain(5e-3, 3000, alpha, 1e3) == pytest.approx(12 * 1000 / 1016, rel=1e-9)
    assert model.loop_gain(5e-3, 3000, alpha, 1e12) == pytest.approx(12, rel=1e-9)


def test_gate_share_falls_by_root_two_at_the_rp_corner():
    corner = 1 / (2 * math.pi * 1e11 * 75e-12)
    assert abs(model.gate_share(60e-12, 15e-12, corner, 1e11)) == pytest.approx(0.8 / math.sqrt(2), rel=1e-9)
    assert abs(model.gate_share(60e-12, 15e-12, 1e3 * corner, 1e11)) == pytest.approx(0.8, rel=1e-5)


def test_closed_loop_noise_against_a_hand_value():
    # T = 12, k = 75/72.5. MCS: (13 pA / 13 k)^2 = (0.96667 pA)^2. RFB: 4kT/RFB (12/13)^2 = 4.70564e-24 A^2/Hz at
    # 300 K. Op-amp: (5 mS x 26 nV x 0.02 / 13 k)^2 = (0.19333 pA)^2. Sum 5.67737e-24, so 2.38274 pA/rtHz.
    terms = model.closed_loop_noise(1e4, BASE, 300.0, (13e-12) ** 2, (26e-9) ** 2)
    assert math.sqrt(terms["mcs"]) == pytest.approx(0.966667e-12, rel=1e-5)
    assert terms["rfb"] == pytest.approx(4.70564e-24, rel=1e-5)
    assert math.sqrt(terms["opamp"]) == pytest.approx(0.193333e-12, rel=1e-5)
    assert terms["rp"] == 0
    assert math.sqrt(terms["total"]) == pytest.approx(2.38274e-12, rel=1e-5)


def test_rp_term_against_a_hand_value():
    # 4kT/RP = 1.65678e-31 A^2/Hz, |Z|^2 = 1/(1e-22 + (2 pi 1 kHz 75 pF)^2) = 4.50316e12 Ohm^2, times gm^2 over 13^2
    term = model.rp_term(1e3, 5e-3, 1e11, 60e-12, 15e-12, 300.0, 12.0)
    assert term == pytest.approx(1.10366e-25, rel=1e-4)


def test_paper_form_drops_alpha_and_the_rfb_factor():
    # 13 pA over 1 + gm RFB = 16, plus 4kT/RFB
    assert model.paper_noise((13e-12) ** 2, 5e-3, 3000, 300.0) == pytest.approx((13e-12 / 16) ** 2 + 5.52260e-24, rel=1e-5)


# PORT MEASUREMENTS
def write_curves(folder, gm=4.5e-3, rfb=3000.0, dc_gain=3e5, unity=5e6, cac=62e-12, cgate=11e-12, cgate_held=10.4e-12,
                 share=0.015, rp=1.2e11):
    """The port runs of benches/model/point.sp as the one-pole circuit of the model gives them."""
    frequency = SWEEP
    gain = model.opamp_gain(frequency, dc_gain, unity)
    alpha = model.gate_share(cac, cgate, frequency, rp)
    loop = model.loop_gain(gm, rfb, alpha, gain)
    miller = model.miller_factor(cac, cgate, cgate_held)
    held = gm * gain / (gain + 1 + gm * rfb)
    current = -gm * (gain + 1) / (gain + 1 + gm * rfb)
    omega = 2 * np.pi * frequency
    curves = {
        "gate_drive.txt": [current, current * rfb * gain / (gain + 1)],
        "tia_held.txt": [gain / (1 + gm * rfb)], "gate_closed.txt": [loop], "tia_closed.txt": [gain / 15],
        "vref_closed.txt": [gm * share / (miller * (1 + loop))], "vref_held.txt": [held],
        "gate_port.txt": [1 / (1j * omega * cgate), np.ones_like(omega)],
        "gate_port_drain_held.txt": [1 / (1j * omega * cgate_held)],
        "hold_port.txt": [1 / (1 / rp + 1j * omega * cac), np.zeros_like(omega)],
    }
    for name, vectors in curves.items():
        rows = [" ".join(f"{f:.10e} {v[index].real:.10e} {v[index].imag:.10e}" for v in vectors)
                for index, f in enumerate(frequency)]
        (folder / name).write_text("\n".join(rows) + "\n")


def test_port_runs_give_back_the_parameters(tmp_path):
    write_curves(tmp_path)
    point, curves = modelbench.point_parameters(tmp_path, 1400, {"code": 178, "current_ua": 400.2, "dgate_mv": 0.0})
    assert point["gm_s"] == pytest.approx(4.5e-3, rel=1e-6)
    assert point["rfb_ohm"] == pytest.approx(3000, rel=1e-6)
    assert point["opamp_dc_gain"] == pytest.approx(3e5, rel=1e-3)
    assert point["opamp_unity_hz"] == pytest.approx(5e6, rel=1e-3)
    assert point["cac_f"] == pytest.approx(62e-12, rel=1e-6)
    assert point["cgate_f"] == pytest.approx(11e-12, rel=1e-6)
    assert point["cgate_drain_held_f"] == pytest.approx(10.4e-12, rel=1e-6)
    assert point["alpha"] == pytest.approx(62 / 73, rel=1e-6)
    assert point["opamp_share"] == pytest.approx(0.015, rel=1e-4)
    assert point["rp_ohm"] == pytest.approx(1.2e11, rel=1e-3)
    assert point["loop_error_pct_10k"] == pytest.approx(0, abs=1e-3)


def test_opamp_fit_finds_one_pole():
    dc_gain, unity = modelbench.opamp_fit(SWEEP, model.opamp_gain(SWEEP, 2e5, 4e6))
    assert dc_gain == pytest.approx(2e5, rel=1e-6)
    assert unity == pytest.approx(4e6, rel=1e-6)


def test_missing_or_garbled_port_run_fails(tmp_path):
    write_curves(tmp_path)
    (tmp_path / "hold_port.txt").unlink()
    with pytest.raises(modelbench.BenchError, match="hold_port.txt is missing"):
        modelbench.point_parameters(tmp_path, 1400, {"code": 178, "current_ua": 400.0, "dgate_mv": 0.0})
    write_curves(tmp_path)
    text = (tmp_path / "gate_drive.txt").read_text().splitlines()
    (tmp_path / "gate_drive.txt").write_text("\n".join(text[:5] + ["1e-2 nan 0 1e-2 0 0"] + text[6:]) + "\n")
    with pytest.raises(modelbench.BenchError, match="finite"):
        modelbench.point_parameters(tmp_path, 1400, {"code": 178, "current_ua": 400.0, "dgate_mv": 0.0})
    write_curves(tmp_path)
    with pytest.raises(modelbench.BenchError, match="printed no current_ua"):
        modelbench.point_parameters(tmp_path, 1400, {"code": 178, "dgate_mv": 0.0})


# NET GROUPS
def test_core_devices_are_grouped_by_their_nets():
    ports, devices = modelbench.core_devices((CASES / "model_core.spice").read_text())
    groups = modelbench.assign(ports, devices)
    assert {name for name, group in groups.items() if group == "mcs"} == {"x0", "x1", "x15", "x16"}
    assert {name for name, group in groups.items() if group == "rfb"} == {"x4"}
    assert {name for name, group in groups.items() if group == "rp"} == {"x6", "x7"}
    assert groups["x2"] == groups["x3"] == groups["x5"] == groups["x8"] == groups["x14"] == groups["x17"] == "opamp"
    assert "cw0" not in groups
    assert modelbench.netlist_kind(devices) == "extracted"


def test_schematic_core_groups_its_pseudoresistor_instance():
    text = (CASES / "model_core.spice").read_text().replace(
        "X6 VB VB xrp_mid VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10\nX7 xrp_mid HOLD HOLD VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10",
        "XRP HOLD VB VB cobias_pseudores")
    ports, devices = modelbench.core_devices(text)
    groups = modelbench.assign(ports, devices)
    assert groups["xrp"] == "rp"
    assert modelbench.netlist_kind(devices) == "schematic"


def test_a_core_without_rfb_fails():
    text = (CASES / "model_core.spice").read_text().replace("X4 FB s VSS", "X4 FB t VSS")
    with pytest.raises(modelbench.BenchError, match="rfb"):
        modelbench.assign(*modelbench.core_devices(text))


# NOISE SPECTRUM CASE
# Per-device terms at 1 kHz and 10 kHz in A/rtHz, written as ngspice's ASCII raw file: MCS (x0, x1), RFB (x4),
# an op-amp device (x9), RP (x7), a bench resistor, and a DAC switch whose channel term the kit makes nan.
MCS0 = "onoise.m.xh.xdut.xcore.x0.msky130_fd_pr__pfet_g5v0d10v5"
MCS1 = "onoise.m.xh.xdut.xcore.x1.msky130_fd_pr__pfet_g5v0d10v5"
OPAMP = "onoise.m.xh.xdut.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5"
RP = "onoise.m.xh.xdut.xcore.x7.msky130_fd_pr__pfet_g5v0d10v5"
SWITCH = "onoise.m.xh.xdut.xdac.xb1.xs.msky130_fd_pr__nfet_g5v0d10v5"
SPECTRUM = [
    ("inoise_spectrum", 1.0, 1.0),
    (MCS0, 1e-12, 3e-13), (MCS0 + ".id", 6e-13, 3e-13), (MCS0 + ".1overf", 8e-13, 0.0),
    (MCS1, 0.0, 4e-13), (MCS1 + ".id", 0.0, 4e-13),
    ("onoise_r.xh.xdut.xcore.x4.x0.rbody", 1.2e-12, 1.2e-12), ("onoise_r.xh.xdut.xcore.x4.x0.rbody_thermal", 1.2e-12, 1.2e-12),
    ("onoise_r.xh.xdut.xcore.x4.x0.rhead", 5e-13, 5e-13), ("onoise_r.xh.xdut.xcore.x4.x0.rhead_thermal", 5e-13, 5e-13),
    (OPAMP, 2e-13, 1e-13), (OPAMP + ".id", 2e-13, 1e-13),
    (RP, 3e-14, 0.0), (RP + ".id", 3e-14, 0.0),
    ("onoise_r.xh.xpins.rvref", 2e-14, 2e-14), ("onoise_r.xh.xpins.rvref_thermal", 2e-14, 2e-14),
    (SWITCH, math.nan, math.nan), (SWITCH + ".id", math.nan, math.nan),
    ("onoise_spectrum", 1.65266451526013e-12, 1.396567220007687e-12),
]


def noise_raw(path):
    names = ["frequency"] + [name for name, *_ in SPECTRUM]
    lines = ["Title: * model grouping case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 2", "Variables:", "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names[1:], 1)]
    lines.append("Values:")
    for point, frequency in enumerate((1e3, 1e4)):
        values = [frequency] + [entry[1 + point] for entry in SPECTRUM]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" if math.isfinite(value) else "\tnan" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_terms_are_summed_by_group(tmp_path):
    groups = modelbench.assign(*modelbench.core_devices((CASES / "model_core.spice").read_text()))
    spectrum = noise_raw(tmp_path / "noise.raw")
    frequencies, noise, total = modelbench.grouped_noise(spectrum, groups)
    assert list(frequencies) == [1e3, 1e4]
    assert noise["mcs"] == pytest.approx([1e-12, 5e-13])
    assert noise["rfb"] == pytest.approx([1.3e-12, 1.3e-12])
    assert noise["opamp"] == pytest.approx([2e-13, 1e-13])
    assert noise["rp"] == pytest.approx([3e-14, 0], abs=1e-20)
    assert noise["other"] == pytest.approx([2e-14, 2e-14])

    text = spectrum.read_text()
    garbled = tmp_path / "short.raw"
    garbled.write_text(text.rsplit("\n\t", 3)[0] + "\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.grouped_noise(garbled, groups)
    stranger = tmp_path / "stranger.raw"
    stranger.write_text(text.replace("xcore.x9.", "xcore.x99."))
    with pytest.raises(modelbench.BenchError, match="no device"):
        modelbench.grouped_noise(stranger, groups)
    inside = tmp_path / "inside.raw"
    inside.write_text(text.replace("xdac.xb1.xs", "xcore.x2"))
    with pytest.raises(modelbench.BenchError, match="not finite"):
        modelbench.grouped_noise(inside, groups)


# THE COMMAND
def fake_ngspice(folder, body):
    """An ngspice on the PATH that only runs a shell body in the run folder."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


def bench(tmp_path, monkeypatch, capsys, body):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=5.0\n")
    for name, value in fake_ngspice(tmp_path / "bin", body).items():
        monkeypatch.setenv(name, value)
    status = modelbench.main(["--header", str(header), "--netlist", str(CASES / "model_core.spice"),
                              "--folder", str(tmp_path / "run"), "--corner", "tt"])
    return status, capsys.readouterr().out


def test_a_run_that_writes_nothing_fails(tmp_path, monkeypatch, capsys):
    status, out = bench(tmp_path, monkeypatch, capsys, 'echo "code = 178"')
    assert status == 1
    assert "error:" in out and "wrote no gate_closed.txt" in out
    assert "noise_error_pct" not in out


def test_a_run_that_writes_garbage_fails(tmp_path, monkeypatch, capsys):
    body = ("for name in gate_closed tia_closed vref_closed tia_held vref_held gate_drive gate_port gate_port_drain_held "
            "hold_port; do echo 'no numbers here' > $name.txt; done; echo x > held.raw; "
            'echo "code = 178"; echo "current_ua = 400"; echo "dgate_mv = 0"')
    status, out = bench(tmp_path, monkeypatch, capsys, body)
    assert status == 1
    assert "is not a row of numbers" in out
    assert "noise_error_pct" not in out


def test_an_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    status, out = bench(tmp_path, monkeypatch, capsys, 'echo "Error: no such vector v(gate)"')
    assert status == 1
    assert "ngspice failed" in out


def test_a_missing_header_fails(tmp_path, capsys):
    status = modelbench.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(CASES / "model_core.spice"),
                              "--folder", str(tmp_path), "--corner", "tt"])
    assert status == 1
    assert "none.spice is missing" in capsys.readouterr().out
