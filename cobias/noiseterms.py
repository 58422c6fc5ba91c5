"""Bias-current noise summed from the per-device terms of an ngspice .noise run."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

TOTALS = ("onoise_spectrum", "inoise_spectrum")


class NoiseError(ValueError):
    pass


def read_raw(path):
    """(names, rows) of an ASCII raw file of ngspice's noise spectrum; rows[k][0] is the frequency."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not re.search(r"(?m)^Plotname: Noise Spectral Density Curves", text):
        raise NoiseError(f"{path} holds no noise spectrum")
    try:
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", text)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", text)[1])
        head, values = text.split("\nValues:\n", 1)
    except (TypeError, ValueError):
        raise NoiseError(f"{path} has no raw header") from None
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head.split("\nVariables:\n", 1)[-1])
    words = values.split()
    if len(names) != count or names[:1] != ["frequency"] or len(words) != points * (count + 1):
        raise NoiseError(f"{path} is cut short or garbled ({len(names)} of {count} names, {len(words)} numbers)")
    rows = []
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise NoiseError(f"{path}: point {point} is out of order")
        try:
            rows.append([float(word) for word in chunk[1:]])
        except ValueError:
            raise NoiseError(f"{path}: point {point} holds a word that is no number") from None
    return names, rows


def leaves(names):
    """The noise generators: every term that no other term extends (a device total is extended by its parts)."""
    terms = [name for name in names if name.startswith("onoise") and name not in TOTALS]
    return [name for name in terms if not any(other != name and other.startswith((name + ".", name + "_")) for other in terms)]


def at(names, rows, frequency):
    for row in rows:
        if math.isclose(row[0], frequency, rel_tol=1e-6):
            return dict(zip(names, row))
    raise NoiseError(f"the spectrum has no point at {frequency:g} Hz")


def summed(names, rows, frequency, apart=()):
    """(total, apart, dropped) in A/rtHz at a frequency: the root sum of squares of every generator outside the
    devices named in apart, the same over those devices, and the generators left out as not finite. The kit makes
    the channel noise of a fully-on nfet_g5v0d10v5 negative, which ngspice writes as nan, so such a term is left
    out and named. A term of any other device that is not finite fails."""
    values = at(names, rows, frequency)
    generators = leaves(names)
    if not generators:
        raise NoiseError("the spectrum has no per-device terms (run .noise with points per summary)")
    inside = [name for name in generators if any(f".{device.lower()}." in name.lower() for device in apart)]
    for device in apart:
        if not any(f".{device.lower()}." in name.lower() for name in generators):
            raise NoiseError(f"no noise term belongs to {device}")
    dropped = [name for name in generators if not math.isfinite(values[name])]
    broken = [name for name in dropped if name not in inside and "nfet_g5v0d10v5" not in name]
    if broken:
        raise NoiseError(f"{broken[0]} is {values[broken[0]]} at {frequency:g} Hz")
    total = math.sqrt(sum(values[name] ** 2 for name in generators if name not in inside and name not in dropped))
    part = math.sqrt(sum(values[name] ** 2 for name in inside if name not in dropped))
    return total, part, [name for name in dropped if name not in inside]


def released(folder):
    """{frequency: A/rtHz} of the released loop. The sum of terms must agree with ngspice's total within 1 %,
    which shows that the terms left out as not finite do not matter."""
    names, rows = read_raw(Path(folder) / "released.raw")
    found = {}
    for frequency in (1e3, 1e4):
        total, _, dropped = summed(names, rows, frequency)
        reported = at(names, rows, frequency)["onoise_spectrum"]
        if not math.isfinite(reported) or abs(total - reported) > 0.01 * reported:
            raise NoiseError(f"the terms sum to {total:.4g} A/rtHz at {frequency:g} Hz against ngspice's total of {reported:.4g}"
                             + f", with {len(dropped)} terms left out as not finite" * bool(dropped))
        found[frequency] = total
    return found


def held(folder, switch):
    """(A/rtHz at 10 kHz without the reset switch, the switch's own finite terms) under reset."""
    total, part, _ = summed(*read_raw(Path(folder) / "held.raw"), 1e4, (switch,))
    return total, part


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobias.noiseterms",
                                     description="Noise of the noise benches, summed from their per-device terms.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--held", action="store_true", help="also the held spectrum, and the ratio of the two")
    parser.add_argument("--switch", default="xh.xdut.xopen.xsw", help="the reset switch, reported apart")
    args = parser.parse_args(argv)
    try:
        closed = released(args.folder)
        if args.held:
            under_reset, switch = held(args.folder, args.switch)
    except NoiseError as error:
        print(f"error: {error}")
        return 1
    if closed[1e4] <= 0:
        print("error: the released noise is zero")
        return 1
    print(f"in_1k_pa = {closed[1e3] * 1e12:.6g}")
    print(f"in_10k_pa = {closed[1e4] * 1e12:.6g}")
    if args.held:
        print(f"in_held_pa = {under_reset * 1e12:.6g}")
        print(f"switch_pa = {switch * 1e12:.6g}")
        print(f"reset_ratio = {under_reset / closed[1e4]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
