"""Bias-current noise at a fixed code, held by reset or with the loop closed, from the runs of the noise_held bench."""

import argparse
import sys
from pathlib import Path

from .noiseterms import NoiseError, held, released

SWITCH = "xh.xdut.xopen.xsw"


def runs(folder):
    """The run folders of the noise_held bench under a `signoff sim` output folder."""
    found = sorted(path.parent for path in Path(folder).glob("spec/noise_held/*/held.raw"))
    if not found:
        raise NoiseError(f"{folder} holds no run of the noise_held bench")
    return found


def noise(run, reset):
    """{frequency: A/rtHz} of one run: 10 kHz alone under reset, without the switch's own term, or 1 and 10 kHz released."""
    if reset:
        return {1e4: held(run, SWITCH)[0]}
    return released(run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobias.noise", description=__doc__)
    parser.add_argument("folder", help="the output folder of signoff sim")
    parser.add_argument("--reset", default="0", help="1 for the loop opened by reset, 0 for the loop closed")
    args = parser.parse_args(argv)
    try:
        if args.reset not in ("0", "1"):
            raise NoiseError(f"RESET is 0 (loop closed) or 1 (held by reset), not {args.reset!r}")
        results = [(run, noise(run, args.reset == "1")) for run in runs(args.folder)]
    except NoiseError as error:
        print(f"error: {error}")
        return 1
    state = "held by reset, the switch's own term left out" if args.reset == "1" else "loop closed"
    for run, spectrum in results:
        print(f"{run.name}, {state}:")
        for frequency, value in sorted(spectrum.items()):
            print(f"  noise at {frequency / 1e3:g} kHz = {value * 1e12:.3f} pA/rtHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
