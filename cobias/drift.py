import math
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from .trimyield import BlockRunError, deck, run

WINDOW_MV = 2.0
SHARE = 0.25
LINEAR_DEVIATION = 0.10
GMIN = (1e-20, 1e-22)

# The node between RP's two devices, and the stacks of the DAC's idle legs, have no conductance above 1e-16 S at
# ss_cold, and every operating point there falls back to a transient one unless each node has 1e-18 S to ground.
# That is under 1 % of RP's conductance at every corner, and rp_runs checks it.
RSHUNT_OHM = 1e18
LEAK_A = 1e-15
DURATION_S = 200.0

# Newton stops when a node moves less than reltol times its voltage plus vntol. At reltol 1e-5 that is 9 uV on the
# gate, against about 200 uV that 1 fA builds there in 200 s at tt, and abstol stays ten times below the leak.
# ngspice finds no operating point of the macro at reltol 1e-6, and at 1.75 kOhm it needs more than the default 100
# Newton iterations. The shunt is left out: with it, the first steps after release at tt fall below ngspice's
# smallest step at an idle DAC stack.
TRANSIENT_OPTIONS = ".option gmin=1e-20 itl1=500 method=gear reltol=1e-5 vntol=1e-9 abstol=1e-16"


# PSEUDO-RESISTOR
def linear_range(offsets, conductances, deviation=LINEAR_DEVIATION):
    """(R0, limit): the small-signal resistance at zero offset, and the smallest offset magnitude at which the
    chord resistance V/I(V) leaves R0 by the given share on either side. I(V) is the integral of the small-signal
    conductance from zero. Where the chord stays within it up to the last offset, that offset is the limit."""
    points = sorted(zip(offsets, conductances))
    if not any(offset == 0 for offset, _ in points):
        raise BlockRunError("the conductance sweep has no point at zero offset")
    if any(conductance <= 0 or not math.isfinite(conductance) for _, conductance in points):
        raise BlockRunError("a conductance of the sweep is not positive")
    zero = next(conductance for offset, conductance in points if offset == 0)
    resistance = 1 / zero
    limits = []
    for side in (1, -1):
        branch = sorted(((abs(offset), conductance) for offset, conductance in points if offset * side > 0))
        if len(branch) < 3:
            raise BlockRunError("the conductance sweep has fewer than three offsets on one side")
        voltage, current, previous, limit = 0.0, 0.0, 0.0, None
        last_conductance = zero
        for magnitude, conductance in branch:
            current += (conductance + last_conductance) / 2 * (magnitude - voltage)
            here = abs(magnitude / current / resistance - 1)
            if here > deviation:
                limit = voltage + (magnitude - voltage) * (deviation - previous) / (here - previous)
                break
            voltage, previous, last_conductance = magnitude, here, conductance
        limits.append(branch[-1][0] if limit is None else limit)
    return resistance, min(limits), limits


def rp_run(header, netlist, folder, gmin):
    cards = [f".option gmin={gmin:g} rshunt={RSHUNT_OHM:g} itl1=500"]
    values = run(folder, deck("rp_hold.sp", header, netlist, cards=cards),
                 ["code", "ibias_ua", "vb_v", "offset_0", "conductance_0", "current_0"])
    sweep = []
    while f"offset_{len(sweep)}" in values:
        index = len(sweep)
        for name in (f"conductance_{index}", f"current_{index}"):
            if name not in values or not math.isfinite(values[name]):
                raise BlockRunError(f"{folder}: point {index} of the conductance sweep has no {name.split('_')[0]}")
        sweep.append((values[f"offset_{index}"], values[f"conductance_{index}"], values[f"current_{index}"]))
    offsets = [point[0] for point in sweep]
    conductances = [point[1] for point in sweep]
    resistance, limit, limits = linear_range(offsets, conductances)
    return {"gmin_s": gmin, "code": int(values["code"]), "ibias_ua": values["ibias_ua"], "vb_v": values["vb_v"],
            "rp_ohm": resistance, "rp_linear_v": limit, "rp_linear_above_v": limits[0], "rp_linear_below_v": limits[1],
            "offsets_v": offsets, "conductances_s": conductances, "dc_currents_a": [point[2] for point in sweep]}


def rp_runs(header, netlist, folder):
    """RP seen from HOLD to VB at the released operating point of the 1.05 kOhm sensor, and the offset up to which
    it stays linear. It is run at two values of gmin, and must not move between them."""
    folder = Path(folder)
    runs = [rp_run(header, netlist, folder / f"rp_gmin_{gmin:.0e}", gmin) for gmin in GMIN]
    first, second = runs
    if not math.isclose(first["rp_ohm"], second["rp_ohm"], rel_tol=0.01):
        raise BlockRunError(f"RP moves with gmin: {first['rp_ohm']:.4g} Ohm at {first['gmin_s']:g} S and "
                            f"{second['rp_ohm']:.4g} Ohm at {second['gmin_s']:g} S")
    if not math.isclose(first["rp_linear_v"], second["rp_linear_v"], rel_tol=0.05):
        raise BlockRunError(f"RP's linear range moves with gmin: {first['rp_linear_v']:.4g} V and "
                            f"{second['rp_linear_v']:.4g} V")
    if first["rp_ohm"] / RSHUNT_OHM > 0.01:
        raise BlockRunError(f"the 1e-18 S shunt on HOLD is more than 1 % of RP's conductance "
                            f"(RP {first['rp_ohm']:.4g} Ohm)")
    return {"rp_ohm": first["rp_ohm"], "rp_linear_v": first["rp_linear_v"], "rshunt_ohm": RSHUNT_OHM, "runs": runs}


# DRIFT TABLE
def effective_capacitance(point):
    """Capacitance that a leak onto HOLD charges: CAC, raised by the loop that moves FB against the gate, plus the
    rest of the gate's capacitance."""
    loop = point["gm_s"] * point["rfb_ohm"]
    gain = point["opamp_dc_gain"]
    return point["cac_f"] * (1 + loop * gain / (gain + 1 + loop)) + point["cgate_f"]


def time_to_level(row, leak_fa, level_mv):
    """Seconds until a leak moves the sensor drop by level_mv, or None if it never does. While the gate stays in
    RP's linear range the drift follows RP and C_eff exponentially; past it, RP is left out, which gives the
    shortest time that any RP can give, since RP only ever pulls the gate back."""
    if leak_fa <= 0 or level_mv <= 0:
        raise ValueError("the leak and the level must be positive")
    slope = row["slope_uv_per_s_per_fa"] * leak_fa / 1000
    final = row["final_mv_per_fa"] * leak_fa
    gate_v = level_mv / 1000 / (row["gm_s"] * row["rs_ohm"])
    if gate_v > row["rp_linear_v"]:
        return level_mv / slope
    if final <= level_mv:
        return None
    return -row["tau_s"] * math.log1p(-level_mv / final)


def table(points, rp):
    """One row a sensor: the drop's slope and its time to a quarter of the trim window for 1 fA, the value at which
    RP stops it (None where RP times the leak leaves RP's linear range) and the time constant."""
    rows = []
    for point in points:
        capacitance = effective_capacitance(point)
        gain = point["gm_s"] * point["rs_ohm"]
        settle_v = LEAK_A * rp["rp_ohm"]
        row = {
            "rs_ohm": point["rs_ohm"],
            "current_ua": point.get("current_ua"),
            "gm_s": point["gm_s"],
            "c_eff_f": capacitance,
            "rp_ohm": rp["rp_ohm"],
            "rp_linear_v": rp["rp_linear_v"],
            "slope_uv_per_s_per_fa": LEAK_A / capacitance * gain * 1e6,
            "final_mv_per_fa": settle_v * gain * 1000,
            "settled_mv_per_fa": settle_v * gain * 1000 if settle_v <= rp["rp_linear_v"] else None,
            "tau_s": rp["rp_ohm"] * capacitance,
        }
        row["time_to_quarter_window_s_per_fa"] = time_to_level(row, 1.0, SHARE * WINDOW_MV)
        rows.append(row)
    return rows


def refresh_interval(rows, leak_fa=10.0, share=SHARE):
    """The shortest time, over every row given (corners and sensors), for a leak to move the drop by a share of the
    2 mV window: the RESET refresh interval. None if no row ever gets there."""
    if not rows:
        raise ValueError("no drift rows")
    times = [time_to_level(row, leak_fa, share * WINDOW_MV) for row in rows]
    reached = [time for time in times if time is not None]
    return min(reached) if reached else None


# RELEASED TRANSIENT
def trajectory(path, duration):
    """(time, current, gate) columns of a wrdata file, which must end at the transient's end time."""
    path = Path(path)
    if not path.exists():
        raise BlockRunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(isense)", "v(xh.xdut.gate)"]:
        raise BlockRunError(f"{path} does not start with its column names")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockRunError(f"{path} has a line that is not three numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 20 or not np.isfinite(data).all():
        raise BlockRunError(f"{path} is not a table of three finite columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BlockRunError(f"{path}: time does not rise")
    if not math.isclose(data[-1, 0], duration, rel_tol=1e-6):
        raise BlockRunError(f"{path}: the transient ended at {data[-1, 0]:.6g} s, not {duration:g} s")
    return data


def drift_fit(times, difference):
    """(initial slope, tau or None) of difference = slope tau (1 - exp(-t/tau)). tau is None where the run is too
    short to bend the curve (a fitted tau beyond the run's own length)."""
    def model(t, slope, rate):
        x = rate * t
        safe = np.where(x > 1e-12, x, 1.0)
        return slope * t * np.where(x > 1e-12, -np.expm1(-safe) / safe, 1.0)

    start = [difference[-1] / times[-1], 1 / times[-1]]
    (slope, rate), _ = curve_fit(model, times, difference, p0=start, bounds=([-np.inf, 0], [np.inf, np.inf]))
    tau = float(1 / rate) if rate > 0 and 1 / rate < times[-1] else None
    return float(slope), tau


def check_transient(header, netlist, folder, rs_ohm, duration=DURATION_S):
    """The drop's drift under 1 fA onto HOLD from a released transient of the macro at its trimmed code, against the
    same release without the leak. Meant for tt and ff_hot: at ss_cold RP is too large to bend the curve."""
    folder = Path(folder)
    cards = [f".param rs={rs_ohm:g} duration={duration:g} leak={LEAK_A:g}", TRANSIENT_OPTIONS]
    values = run(folder, deck("leak_release.sp", header, netlist, cards=cards),
                 ["code", "end_leak_s", "end_none_s"])
    for name in ("end_leak_s", "end_none_s"):
        if not math.isclose(values[name], duration, rel_tol=1e-6):
            raise BlockRunError(f"{folder}: the transient ended at {values[name]:.6g} s, not {duration:g} s")
    with_leak = trajectory(folder / "leak_with.txt", duration)
    without = trajectory(folder / "leak_without.txt", duration)

    # DIFFERENCE AFTER RELEASE
    release = 1e-6
    keep = with_leak[:, 0] >= duration / 100
    times = with_leak[keep, 0] - release
    drop = (with_leak[keep, 1] - np.interp(with_leak[keep, 0], without[:, 0], without[:, 1])) * rs_ohm
    gate = with_leak[-1, 2] - without[-1, 2]
    slope, tau = drift_fit(times, drop)
    return {
        "rs_ohm": rs_ohm, "code": int(values["code"]), "leak_fa": LEAK_A * 1e15, "duration_s": duration,
        "slope_uv_per_s_per_fa": abs(slope) * 1e6, "drop_falls": bool(slope < 0), "tau_s": tau,
        "difference_end_mv": float(drop[-1]) * 1000, "gate_difference_end_mv": float(gate) * 1000,
        "held_drop_mv": float(with_leak[0, 1]) * rs_ohm * 1000, "options": TRANSIENT_OPTIONS,
    }
