"""Phase margins of a loop gain written by ngspice's wrdata (frequency, real, imaginary)."""

import argparse
import math
import os
import sys
from pathlib import Path


class LoopError(ValueError):
    pass


def read(path):
    """(frequencies, loop gains) from a wrdata file of one complex vector."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path} is missing")
    frequencies, gains = [], []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise LoopError(f"{path}, line {number}: expected frequency, real and imaginary parts, got {line.strip()!r}") from None
        if not all(map(math.isfinite, (frequency, real, imaginary))) or frequency <= 0:
            raise LoopError(f"{path}, line {number}: {line.strip()!r} is not a finite point")
        if frequencies and frequency <= frequencies[-1]:
            raise LoopError(f"{path}, line {number}: the frequencies do not rise")
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))
    if len(frequencies) < 3:
        raise LoopError(f"{path} holds {len(frequencies)} points")
    return frequencies, gains


def phases(gains):
    """The phase in degrees, continuous along the sweep and taken within 180 degrees of zero where the gain peaks."""
    unwrapped = [math.degrees(math.atan2(gains[0].imag, gains[0].real))]
    for previous, gain in zip(gains, gains[1:]):
        step = math.degrees(math.atan2((gain / previous).imag, (gain / previous).real))
        unwrapped.append(unwrapped[-1] + step)
    peak = max(range(len(gains)), key=lambda index: abs(gains[index]))
    turns = round(unwrapped[peak] / 360)
    return [phase - 360 * turns for phase in unwrapped]


def crossings(frequencies, gains):
    """(frequency, phase margin) at every unity crossing, interpolated in log frequency and log magnitude."""
    phase = phases(gains)
    found = []
    for index in range(len(gains) - 1):
        low, high = math.log(abs(gains[index])), math.log(abs(gains[index + 1]))
        if (low >= 0) != (high >= 0):
            share = low / (low - high)
            frequency = math.exp(math.log(frequencies[index]) + share * (math.log(frequencies[index + 1]) - math.log(frequencies[index])))
            at = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((frequency, 180 - abs(at)))
    return found


def margin(frequencies, gains, starts_below=False):
    """(worst margin in degrees, its frequency). The sweep must end below unity, and start below it where the loop
    has a lower crossing (starts_below), so that no crossing lies outside it."""
    if abs(gains[-1]) >= 1:
        raise LoopError(f"the loop gain is still {abs(gains[-1]):.3g} at {frequencies[-1]:.3g} Hz, where the sweep ends")
    if starts_below and abs(gains[0]) >= 1:
        raise LoopError(f"the loop gain is already {abs(gains[0]):.3g} at {frequencies[0]:.3g} Hz, where the sweep starts")
    peak = max(gains, key=abs)
    if peak.real <= 0:
        raise LoopError(f"the loop gain is {peak:.3g} where it peaks, so the feedback there is not negative")
    found = crossings(frequencies, gains)
    if not found:
        raise LoopError("the loop gain never crosses unity")
    frequency, worst = min(found, key=lambda pair: pair[1])
    return worst, frequency, len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobias.loopgain", description="Phase margins of the loop bench.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        results = [(name, *margin(*read(folder / f"loop_{name}.txt"), starts_below=name == "gate")) for name in ("tia", "gate")]
    except LoopError as error:
        print(f"error: {error}")
        return 1
    for name, worst, frequency, count in results:
        print(f"pm_{name}_deg = {worst:.6g}")
        print(f"f_{name}_hz = {frequency:.6g}")
        print(f"crossings_{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
