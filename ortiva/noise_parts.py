"""Largest contributors to the input-referred noise."""

import argparse
import math
import re
import sys

MOSFET = re.compile(r"inoise_total\.(.+)\.msky130_fd_pr__\w+")
OTHER = re.compile(r"inoise_total_(.+?)(\.r(body|head\w*|end\w*))?")


def read_parts(path):
    """The integrated total and each instance's rms share, in A, from ngspice's 'print all' of noise2.

    Each device's integrated input-referred noise is rms, and their squares must add up to the total."""
    total, squares = None, {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:80]}")
            name, value = match[1], float(match[2])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is {value}")
            if name == "inoise_total":
                total = value
                continue
            if name.endswith(("_thermal", "_1overf")):
                continue
            part = MOSFET.fullmatch(name) or OTHER.fullmatch(name)
            if part:
                squares[part[1]] = squares.get(part[1], 0.0) + value * value
    if total is None or total <= 0 or not squares:
        raise ValueError(f"{path}: no positive inoise_total or no device contributions")
    whole = math.sqrt(sum(squares.values()))
    if abs(whole - total) > 0.01 * total:
        raise ValueError(f"{path}: the devices add up to {whole:.4g} A against a total of {total:.4g} A")
    return total, {name: math.sqrt(value) for name, value in squares.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the largest input-referred noise contributors.")
    parser.add_argument("file", help="noise_parts.txt written by the noise bench")
    parser.add_argument("--count", type=int, default=10)
    arguments = parser.parse_args(argv)
    try:
        total, parts = read_parts(arguments.file)
    except (OSError, ValueError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        return 1
    print(f"input-referred noise {total * 1e9:.1f} nA rms; largest contributors:")
    for name, share in sorted(parts.items(), key=lambda item: -item[1])[:arguments.count]:
        print(f"  {name:<40} {share * 1e9:7.1f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
