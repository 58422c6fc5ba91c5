"""Bias-current noise at a fixed code, held by reset or released, from the noise_held bench."""

import argparse
import sys
from pathlib import Path

from . import spice
from .noiseterms import held, released

DECK = spice.ROOT / "benches" / "noise_held.sp"


def run(code, reset, chosen, rs=1400, folder=None):
    """(A/rtHz at 1 and 10 kHz, or at 10 kHz alone when held, and the bias current in uA) at a code."""
    folder = Path(folder or spice.ROOT / "build" / "noise" / f"{chosen.name}_code{code}")
    log = spice.run(DECK, chosen, folder, {"fixed": code, "rs": rs})
    figures = spice.values(log)
    if reset:
        return {1e4: held(folder, "xh.xdut.xopen.xsw")[0]}, figures["ibias_held_ua"][-1]
    return released(folder), figures["ibias_released_ua"][-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobias.noise", description="Bias-current noise at a fixed code.")
    parser.add_argument("--code", required=True)
    parser.add_argument("--reset", default="0")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--rs", type=float, default=1400)
    args = parser.parse_args(argv)
    try:
        if not args.code.isdigit() or not 0 <= int(args.code) <= 255:
            raise ValueError(f"CODE is a whole number from 0 to 255, not {args.code!r}")
        if args.reset not in ("0", "1"):
            raise ValueError(f"RESET is 0 (loop closed) or 1 (held by reset), not {args.reset!r}")
        chosen = spice.corner(args.corner, args.temp, args.vdd)
        noise, current = run(int(args.code), args.reset == "1", chosen, args.rs)
    except (ValueError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    state = "held by reset (the switch's own term left out)" if args.reset == "1" else "loop closed"
    print(f"code {args.code} at {chosen}, {args.rs:g} Ohm, {state}: {current:.2f} uA")
    for frequency, value in sorted(noise.items()):
        print(f"noise at {frequency / 1e3:g} kHz = {value * 1e12:.3f} pA/rtHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
