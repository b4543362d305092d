"""Calibration cycle count and final code."""

import argparse
import sys

import numpy as np

from ortiva.bits import threshold_crossings, threshold_from
from ortiva.waves import WaveError, read_wrdata

CODE_COLUMNS = ("code5", "code4", "code3", "code2", "code1", "code0")


def _level_at(time, voltage, at, threshold):
    return bool(np.interp(at, time, voltage) > threshold)


def calibration_cycles(time, clock, reset, done, codes, threshold, release=1, after=None,
                       range_flag=None):
    """Count the clock cycles of one calibration and read its code.

    The release is the chosen rising crossing of ``reset`` (rst_n) through
    the threshold: the ``release``-th one counted from 1, or the first at or
    after ``after`` seconds when that is given. The count is the number of
    rising clock crossings strictly after the release, up to and including
    the edge at which done rises, which is the last rising clock crossing
    before done's own rising crossing. A release at t0 with done rising on the
    10th rising clock edge after t0 gives 10.

    ``codes`` lists the code bits MSB first. The code is read a quarter clock
    period after done rises. Raise WaveError when the release, done, a clock
    edge or the code can't be found, when a clock edge is missing (a gap over
    1.5 periods), when done is high at the release, when reset falls again
    before done rises, or when done rises more than half a period after the
    last clock edge.
    """
    time = np.asarray(time, dtype=float)

    # Find the release
    reset_times, reset_directions = threshold_crossings(time, reset, threshold)
    releases = reset_times[reset_directions > 0]
    if after is not None:
        chosen = releases[releases >= after]
        if len(chosen) == 0:
            raise WaveError(f"rst_n is never released at or after {after * 1e9:g} ns")
        release_time = float(chosen[0])
    else:
        if release < 1 or release > len(releases):
            raise WaveError(f"release {release} asked for, rst_n is released {len(releases)} times")
        release_time = float(releases[release - 1])
    if _level_at(time, done, release_time, threshold):
        raise WaveError(f"done is already high at the release ({release_time * 1e9:g} ns)")

    # Find the rising clock edges and their period
    clock_times, clock_directions = threshold_crossings(time, clock, threshold)
    rising = clock_times[clock_directions > 0]
    if len(rising) < 2:
        raise WaveError(f"{len(rising)} rising clock edges in the file, at least 2 needed")
    period = float(np.median(np.diff(rising)))

    # Find the rise of done before any new reset
    done_times, done_directions = threshold_crossings(time, done, threshold)
    done_rises = done_times[(done_directions > 0) & (done_times > release_time)]
    reset_falls = reset_times[(reset_directions < 0) & (reset_times > release_time)]
    if len(done_rises) == 0:
        raise WaveError(f"done never rises after the release at {release_time * 1e9:g} ns")
    done_time = float(done_rises[0])
    if len(reset_falls) and reset_falls[0] < done_time:
        raise WaveError(
            f"rst_n falls at {reset_falls[0] * 1e9:g} ns, before done rises after the release "
            f"at {release_time * 1e9:g} ns"
        )

    # Count the edges
    counted = rising[(rising > release_time) & (rising <= done_time)]
    if len(counted) == 0:
        raise WaveError(f"no rising clock edge between the release and done at {done_time * 1e9:g} ns")
    gaps = np.diff(np.concatenate([[release_time], counted]))
    if np.any(gaps > 1.5 * period):
        position = int(np.argmax(gaps > 1.5 * period))
        raise WaveError(f"a clock edge is missing before {counted[position] * 1e9:g} ns")
    if done_time - counted[-1] > period / 2:
        raise WaveError(
            f"done rises {(done_time - counted[-1]) * 1e9:g} ns after the last rising clock edge, "
            f"more than half a period (inverted clock?)"
        )

    # Read the code after done
    sample_time = done_time + period / 4
    if sample_time > time[-1]:
        raise WaveError(f"the waveform ends before the code can be read at {sample_time * 1e9:g} ns")
    if len(reset_falls) and reset_falls[0] < sample_time:
        raise WaveError(f"rst_n falls at {reset_falls[0] * 1e9:g} ns, before the code can be read")
    code = 0
    for bit in codes:
        code = 2 * code + int(_level_at(time, bit, sample_time, threshold))

    figures = {"cycles": len(counted), "code": code}
    if range_flag is not None:
        figures["range"] = int(_level_at(time, range_flag, sample_time, threshold))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ortiva.cal",
        description="Clock cycles from reset release to done, and the final code, from a wrdata transient.",
    )
    parser.add_argument("file", help="wrdata file (looked up in $SIGNOFF_DIR if not found here)")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--reset", default="rst_n")
    parser.add_argument("--done", default="done")
    parser.add_argument("--code", default=",".join(CODE_COLUMNS), help="code bit columns, MSB first")
    parser.add_argument("--range", dest="range_flag", help="cal_range column, if written")
    selection = parser.add_mutually_exclusive_group()
    selection.add_argument("--release", type=int, default=1,
                           help="which release of rst_n, counted from 1 (default 1)")
    selection.add_argument("--after-ns", type=float, help="first release at or after this time")
    parser.add_argument("--threshold", type=float, help="logic threshold in V (default: SIGNOFF_VDD/2)")
    parser.add_argument("--prefix", default="", help="text put before every figure name")
    arguments = parser.parse_args(argv)

    try:
        threshold = threshold_from(arguments)
        codes = [name for name in arguments.code.split(",") if name]
        columns = [arguments.clock, arguments.reset, arguments.done, *codes]
        if arguments.range_flag:
            columns.append(arguments.range_flag)
        waves = read_wrdata(arguments.file, columns=columns)
        if waves.scale_name != "time":
            raise WaveError(f"{waves.path}: the scale is '{waves.scale_name}', not time")
        figures = calibration_cycles(
            waves.scale, waves[arguments.clock], waves[arguments.reset], waves[arguments.done],
            [waves[name] for name in codes], threshold,
            release=arguments.release,
            after=None if arguments.after_ns is None else arguments.after_ns * 1e-9,
            range_flag=waves[arguments.range_flag] if arguments.range_flag else None,
        )
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{arguments.prefix}{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
