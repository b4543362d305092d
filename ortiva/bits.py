"""Bit errors at bit centres."""

import argparse
import os
import sys

import numpy as np

from ortiva.prbs import BIT_PERIOD, StimulusError, parse_pattern
from ortiva.waves import WaveError, read_wrdata


def threshold_crossings(time, voltage, threshold):
    """Interpolated crossing times and directions (+1 rising, -1 falling)."""
    high = voltage > threshold
    index = np.flatnonzero(high[1:] != high[:-1])
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    direction = np.where(high[index + 1], 1, -1)
    return crossing, direction


def _input_transitions(bits, first_edge, period):
    # Take the light as dark before the first bit
    previous = np.concatenate([[0], bits[:-1]])
    index = np.flatnonzero(bits != previous)
    return first_edge + index * period, np.where(bits[index] == 1, 1, -1)


def find_latency(transition_times, transition_directions, crossing_times,
                 crossing_directions, period, min_latency, max_latency):
    """Latency of the output behind the input, and the matched delays.

    Every delay from an input transition to a later output crossing of the
    same direction within (min_latency, max_latency] is a candidate. The
    delays of the right latency pile up within a quarter bit of each other,
    while pairs with the wrong transition scatter over whole-bit offsets, so
    the densest cluster is taken. Each transition is then matched to the
    crossing of its own direction nearest to that estimate, within half a bit,
    and the latency is the median of the matched delays.
    """
    # Collect candidate delays
    candidates = []
    for time, direction in zip(transition_times, transition_directions):
        delay = crossing_times - time
        chosen = (crossing_directions == direction) & (delay > min_latency) & (delay <= max_latency)
        candidates.append(delay[chosen])
    candidates = np.sort(np.concatenate(candidates)) if candidates else np.array([])
    if len(candidates) == 0:
        raise WaveError(
            f"no output crossing follows an input transition within "
            f"{min_latency * 1e9:g} to {max_latency * 1e9:g} ns"
        )

    # Pick the densest cluster, the shortest delay on a tie
    width = period / 4
    counts = (np.searchsorted(candidates, candidates + width, side="right")
              - np.searchsorted(candidates, candidates - width, side="left"))
    centre = candidates[int(np.argmax(counts))]
    estimate = float(np.median(candidates[np.abs(candidates - centre) <= width]))

    # Match each transition near the estimate
    matched = []
    for time, direction in zip(transition_times, transition_directions):
        offset = crossing_times - (time + estimate)
        chosen = (crossing_directions == direction) & (np.abs(offset) < period / 2)
        if np.any(chosen):
            matched.append(float(offset[chosen][np.argmin(np.abs(offset[chosen]))]) + estimate)
    if len(matched) < 0.5 * len(transition_times):
        raise WaveError(
            f"only {len(matched)} of {len(transition_times)} input transitions have a matching "
            f"output crossing (output inverted or not following the input?)"
        )
    matched = np.array(matched)
    return float(np.median(matched)), matched


def count_errors(time, voltage, period, first_edge, bits, threshold,
                 min_latency=0.0, max_latency=None):
    """Compare the output at every bit centre with the sent bits.

    ``first_edge`` is the first bit's leading boundary at the photodiode,
    where the 50 % point of a light edge falls (``ortiva.prbs.edge_corners``).
    The latency is found by ``find_latency`` over a search window of
    (min_latency, max_latency], four bits by default, and bit k is read at
    first_edge + (k + 0.5) * period + latency. Return a dict with errors,
    bits, latency_ns, jitter_pp_ns (spread of the matched crossings about their
    ideal times) and eye_width_ns (the bit period less that spread).
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if max_latency is None:
        max_latency = 4 * period

    # Check the inputs
    if len(bits) == 0 or np.any((bits != 0) & (bits != 1)):
        raise WaveError("the sent bits must be a non-empty list of 0 and 1")
    if time.shape != voltage.shape or len(time) < 2:
        raise WaveError("time and voltage differ in shape or hold fewer than 2 points")
    if np.any(np.diff(time) < 0):
        raise WaveError("time decreases")
    if not period > 0:
        raise WaveError("the bit period must be positive")

    # Find the input transitions and output crossings
    transition_times, transition_directions = _input_transitions(bits, first_edge, period)
    if len(transition_times) == 0:
        raise WaveError("the sent bits hold no transition, so no latency can be found")
    crossing_times, crossing_directions = threshold_crossings(time, voltage, threshold)
    if len(crossing_times) == 0:
        raise WaveError(f"the output never crosses the threshold of {threshold:g} V")

    latency, matched = find_latency(transition_times, transition_directions, crossing_times,
                                    crossing_directions, period, min_latency, max_latency)

    # Sample at the bit centres
    sample_times = first_edge + (np.arange(len(bits)) + 0.5) * period + latency
    if sample_times[0] < time[0]:
        raise WaveError(f"the waveform starts after the first sample point ({sample_times[0] * 1e9:g} ns)")
    if sample_times[-1] > time[-1]:
        raise WaveError(
            f"the waveform ends at {time[-1] * 1e9:g} ns, before the last sample point "
            f"({sample_times[-1] * 1e9:g} ns)"
        )
    received = (np.interp(sample_times, time, voltage) > threshold).astype(int)

    jitter = float(np.max(matched) - np.min(matched))
    return {
        "errors": int(np.sum(received != bits)),
        "bits": len(bits),
        "latency_ns": latency * 1e9,
        "jitter_pp_ns": jitter * 1e9,
        "eye_width_ns": (period - jitter) * 1e9,
    }


def threshold_from(arguments):
    """Logic threshold from --threshold, or half of $SIGNOFF_VDD."""
    if arguments.threshold is not None:
        return arguments.threshold
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise WaveError("give --threshold, or run with SIGNOFF_VDD set")
    try:
        return float(supply) / 2
    except ValueError:
        raise WaveError(f"SIGNOFF_VDD '{supply}' is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ortiva.bits",
        description="Bit errors of a data output at bit centres, from a wrdata transient.",
    )
    parser.add_argument("file", help="wrdata file (looked up in $SIGNOFF_DIR if not found here)")
    parser.add_argument("column", help="data output voltage")
    parser.add_argument("--start-ns", type=float, required=True,
                        help="leading edge of the first bit at the photodiode")
    parser.add_argument("--pattern", required=True,
                        help="sent bits: prbs7/COUNT, prbs7/COUNT/SKIP or a string such as 0110")
    parser.add_argument("--period-ns", type=float, default=BIT_PERIOD * 1e9)
    parser.add_argument("--threshold", type=float, help="logic threshold in V (default: SIGNOFF_VDD/2)")
    parser.add_argument("--min-latency-ns", type=float, default=0.0)
    parser.add_argument("--max-latency-ns", type=float, help="default: four bit periods")
    parser.add_argument("--prefix", default="", help="text put before every figure name")
    arguments = parser.parse_args(argv)

    try:
        threshold = threshold_from(arguments)
        bits = parse_pattern(arguments.pattern)
        waves = read_wrdata(arguments.file, columns=[arguments.column])
        if waves.scale_name != "time":
            raise WaveError(f"{waves.path}: the scale is '{waves.scale_name}', not time")
        max_latency = None if arguments.max_latency_ns is None else arguments.max_latency_ns * 1e-9
        figures = count_errors(waves.scale, waves[arguments.column], arguments.period_ns * 1e-9,
                               arguments.start_ns * 1e-9, bits, threshold,
                               arguments.min_latency_ns * 1e-9, max_latency)
    except (WaveError, StimulusError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{arguments.prefix}{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
