"""Stimulus schedule of the PRBS benches."""

import argparse
import sys
from dataclasses import dataclass, field

from ortiva.prbs import BIT_PERIOD, EDGE_TIME, edge_corners, prbs7

RESPONSIVITY = 0.8        # A/W
CLOCK_PERIOD = 100e-9

# Tracking bench: stream start, bits and the dark gap after them
TRACK_START = 1300e-9
TRACK_BITS = 2500
TRACK_GAP = 1000e-9

# Range-switch bench: the 4 pF photodiode's signal, and the time at which the
# range pin rises while the first segment is decoded
RANGE2_PEAK = 31.6e-6
RANGE_SWITCH = 2000e-9


@dataclass
class Segment:
    start: float
    bits: list
    peak: float           # photocurrent of a one, A


@dataclass
class Schedule:
    segments: list
    releases: list                           # reset releases, s
    offsets: list = field(default_factory=list)   # steps of the dark offset current: (from time s, A)
    end: float = 0.0

    def offset_at(self, time):
        """Dark offset current in force at a time."""
        current = 0.0
        for start, value in self.offsets:
            if start <= time:
                current = value
        return current


def schedule(name):
    """The segments, reset releases and dark offsets that the bench of this name applies."""
    sequence = prbs7(127)
    if name == "prbs":
        return Schedule(
            segments=[Segment(1900e-9, sequence, 15.8e-6), Segment(4300e-9, sequence[:32], 15.8e-6)],
            releases=[231e-9, 2631e-9, 4631e-9, 5231e-9],
            offsets=[(0.0, 3.3e-6), (5100e-9, -5.3e-6)],
            end=6900e-9)
    if name == "powerup":
        return Schedule(segments=[Segment(3900e-9, sequence[:32], 15.8e-6)], releases=[2000e-9], offsets=[(0.0, 3.3e-6)], end=4100e-9)
    if name == "track":
        # Dark offset up by 1.0 uA (2 LSB) once the calibration is done, then
        # 10 us of PRBS7 and a 1 us dark gap
        return Schedule(segments=[Segment(TRACK_START, prbs7(TRACK_BITS), 15.8e-6)], releases=[231e-9],
                        offsets=[(0.0, 3.3e-6), (1200e-9, 4.3e-6)],
                        end=TRACK_START + TRACK_BITS * BIT_PERIOD + TRACK_GAP)
    if name == "track_range2":
        plan = schedule("track")
        plan.segments = [Segment(TRACK_START, prbs7(TRACK_BITS), RANGE2_PEAK)]
        return plan
    if name == "range_switch":
        # Decoding in the first range, range high at 2 us, dark from 2.16 us,
        # rst_n pulsed from 2.42 to 2.63 us, then the second range's PRBS7
        return Schedule(segments=[Segment(1900e-9, sequence[:64], RANGE2_PEAK), Segment(4300e-9, sequence, RANGE2_PEAK)],
                        releases=[231e-9, 2631e-9], offsets=[(0.0, 3.3e-6)], end=4850e-9)
    if name == "prbs_low":
        return Schedule(segments=[Segment(1900e-9, sequence, 8e-6)], releases=[231e-9], offsets=[(0.0, 3.3e-6)], end=2450e-9)
    raise ValueError(f"no schedule named {name!r}")


def light_points(plan):
    """PWL corners of the optical power in watts: dark between segments, each edge centred on its bit boundary."""
    points = [(0.0, 0.0)]
    for segment in plan.segments:
        power = segment.peak / RESPONSIVITY
        level = 0.0
        for index, bit in enumerate(list(segment.bits) + [0]):
            target = power if bit else 0.0
            if target != level:
                points += edge_corners(segment.start + index * BIT_PERIOD, level, target, EDGE_TIME)
                level = target
    return points


def offset_points(plan):
    """PWL corners of the dark offset current, each step taking 1 ns."""
    points = []
    for start, current in plan.offsets:
        if points:
            points.append((start, points[-1][1]))
            start += 1e-9
        points.append((start, current))
    points.append((plan.end, points[-1][1]))
    return points


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.6e}" for time, value in points)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the light source of a PRBS bench.")
    parser.add_argument("name", help="bench name (prbs, prbs_low, powerup, track, track_range2 or range_switch)")
    parser.add_argument("output", help="SPICE file to write")
    arguments = parser.parse_args(argv)
    plan = schedule(arguments.name)
    points = light_points(plan)
    with open(arguments.output, "w") as handle:
        handle.write(f"* Light of the {arguments.name} bench, written by ortiva/schedule.py\n")
        handle.write(f"vlight light 0 PWL({pwl(points)})\n")
        handle.write(f"ioffset cathode vss PWL({pwl(offset_points(plan))})\n")
    print(f"wrote {arguments.output}: {len(points)} points, {sum(len(s.bits) for s in plan.segments)} bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
