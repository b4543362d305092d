"""PRBS photocurrent stimulus."""

import argparse
import sys
from pathlib import Path

import numpy as np

BIT_PERIOD = 4e-9
EDGE_TIME = 200e-12
PRBS7_PERIOD = 127


class StimulusError(ValueError):
    """A stimulus plan that can't be written."""


def prbs7(count, skip=0):
    """Return ``count`` bits of PRBS7 (x^7 + x^6 + 1) after ``skip`` bits.

    The register starts at all ones and each output bit is
    x[n] = x[n-6] xor x[n-7], so the sequence opens with seven ones and six
    zeros and repeats every 127 bits.
    """
    if count < 0 or skip < 0:
        raise StimulusError("PRBS7 count and skip must not be negative")
    history = [1] * 7
    bits = []
    for index in range(skip + count):
        if index < 7:
            bit = 1
        else:
            bit = history[-6] ^ history[-7]
            history = history[1:] + [bit]
        if index >= skip:
            bits.append(bit)
    return bits


def parse_pattern(text):
    """Turn a pattern into bits: 'prbs7/COUNT', 'prbs7/COUNT/SKIP' or '0110...'."""
    text = text.strip()
    if text.startswith("prbs7/"):
        fields = text.split("/")[1:]
        if len(fields) not in (1, 2) or not all(field.isdigit() for field in fields):
            raise StimulusError(f"pattern '{text}': expected prbs7/COUNT or prbs7/COUNT/SKIP")
        count = int(fields[0])
        skip = int(fields[1]) if len(fields) == 2 else 0
        return prbs7(count, skip)
    if text and set(text) <= {"0", "1"}:
        return [int(character) for character in text]
    raise StimulusError(f"pattern '{text}': expected prbs7/COUNT[/SKIP] or a string of 0 and 1")


def _step_points(changes, edge):
    # Turn (time, level) steps into PWL corners, each ramp centred on its time
    times = [0.0]
    levels = [0.0]
    for time, level in changes:
        if level == levels[-1]:
            continue
        times += [time - edge / 2, time + edge / 2]
        levels += [levels[-1], level]
    return np.array(times), np.array(levels)


def pwl_points(segments, offsets=(), period=BIT_PERIOD, edge=EDGE_TIME):
    """Corner points of the photocurrent, in seconds and amperes.

    ``segments`` is a list of (start, bits, peak): bit k of a segment occupies
    start + k * period to start + (k + 1) * period, carrying ``peak`` for a one
    and nothing for a zero, and the current returns to zero after the last
    bit. The 50 % point of every edge falls on a bit boundary. ``offsets`` is
    a list of (time, current) steps of a constant current added to the data,
    which is zero before its first step.
    """
    if not period > 0 or not edge > 0 or edge >= period:
        raise StimulusError("the edge time must be positive and shorter than the bit period")

    # Check and order the segments
    ordered = sorted(segments, key=lambda segment: segment[0])
    last_end = None
    for start, bits, peak in ordered:
        if not np.isfinite(start) or not np.isfinite(peak):
            raise StimulusError(f"segment at {start} s: start and peak must be finite")
        if start - edge / 2 < 0:
            raise StimulusError(f"segment at {start} s starts before time zero")
        if not bits:
            raise StimulusError(f"segment at {start} s has no bits")
        if any(bit not in (0, 1) for bit in bits):
            raise StimulusError(f"segment at {start} s holds a bit that is not 0 or 1")
        if last_end is not None and start - edge / 2 < last_end + edge / 2:
            raise StimulusError(f"segment at {start} s overlaps the one before")
        last_end = start + len(bits) * period

    # Build the data steps
    data_changes = []
    for start, bits, peak in ordered:
        for index, bit in enumerate(bits):
            data_changes.append((start + index * period, peak * bit))
        data_changes.append((start + len(bits) * period, 0.0))
    data_times, data_levels = _step_points(data_changes, edge)

    # Build the offset steps
    offset_changes = sorted(offsets)
    for (first, _), (second, _) in zip(offset_changes, offset_changes[1:]):
        if second - first < edge:
            raise StimulusError(f"offset steps at {first} s and {second} s are closer than one edge")
    for time, current in offset_changes:
        if not np.isfinite(time) or not np.isfinite(current) or time - edge / 2 < 0:
            raise StimulusError(f"offset step at {time} s is not finite or starts before time zero")
    offset_times, offset_levels = _step_points(offset_changes, edge)

    # Sum the two on the union of their corners
    times = np.unique(np.concatenate([data_times, offset_times]))
    currents = np.interp(times, data_times, data_levels) + np.interp(times, offset_times, offset_levels)

    # Drop corners inside flat stretches
    keep = np.ones(len(times), dtype=bool)
    keep[1:-1] = ~((currents[1:-1] == currents[:-2]) & (currents[1:-1] == currents[2:]))
    return times[keep], currents[keep]


def source_text(name, positive, negative, times, currents, title="PRBS photocurrent"):
    """Format an ngspice PWL current source."""
    pairs = [f"{time:.6e} {current:.6e}" for time, current in zip(times, currents)]
    lines = [f"* {title}", f"{name} {positive} {negative} PWL("]
    for index in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[index:index + 4]))
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


def _parse_segment(text):
    fields = text.split(":")
    if len(fields) != 3:
        raise StimulusError(f"segment '{text}': expected START_NS:PEAK_UA:PATTERN")
    try:
        start = float(fields[0]) * 1e-9
        peak = float(fields[1]) * 1e-6
    except ValueError:
        raise StimulusError(f"segment '{text}': start and peak must be numbers") from None
    return start, parse_pattern(fields[2]), peak


def _parse_offset(text):
    fields = text.split(":")
    try:
        if len(fields) != 2:
            raise ValueError
        return float(fields[0]) * 1e-9, float(fields[1]) * 1e-6
    except ValueError:
        raise StimulusError(f"offset '{text}': expected TIME_NS:CURRENT_UA") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ortiva.prbs",
        description="Write a PWL photocurrent source for the PRBS bench.",
    )
    parser.add_argument("output", help="file to write (an .include for the deck)")
    parser.add_argument("--name", default="iphoto", help="source name (default iphoto)")
    parser.add_argument("--nodes", nargs=2, metavar=("POSITIVE", "NEGATIVE"), required=True,
                        help="current flows from POSITIVE through the source to NEGATIVE")
    parser.add_argument("--segment", action="append", default=[], required=True,
                        metavar="START_NS:PEAK_UA:PATTERN",
                        help="data segment; PATTERN is prbs7/COUNT, prbs7/COUNT/SKIP or bits such as 0110")
    parser.add_argument("--offset", action="append", default=[], metavar="TIME_NS:CURRENT_UA",
                        help="constant current that steps to CURRENT_UA at TIME_NS")
    parser.add_argument("--period-ns", type=float, default=BIT_PERIOD * 1e9)
    parser.add_argument("--edge-ps", type=float, default=EDGE_TIME * 1e12)
    arguments = parser.parse_args(argv)

    try:
        segments = [_parse_segment(text) for text in arguments.segment]
        offsets = [_parse_offset(text) for text in arguments.offset]
        times, currents = pwl_points(segments, offsets, arguments.period_ns * 1e-9,
                                     arguments.edge_ps * 1e-12)
    except StimulusError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the source and report the plan
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(source_text(arguments.name, *arguments.nodes, times, currents))
    for start, bits, peak in segments:
        end = start + len(bits) * arguments.period_ns * 1e-9
        print(f"segment: {len(bits)} bits at {peak * 1e6:g} uA, {start * 1e9:g} to {end * 1e9:g} ns")
    print(f"wrote {output} with {len(times)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
