"""Figures of the whole-receiver PRBS benches, from their wrdata transient.

The schedule of ortiva/schedule.py says what the bench applied: the dark
offset currents, the PRBS segments and the reset releases. From the waves
this prints, for the bench ``prbs``:

    cal_cycles    clock cycles from the first release to done, printed only
                  when the final code cancels the offset within 1 uA
    errors, bits  bit errors of the first (127-bit) segment
    recal_cycles  the longer of the two calibrations that complete after a
                  reset (in operation, and in calibration), printed only when
                  each code is right and the data after the first is decoded
                  without error

and for ``prbs_low`` the errors and bits of its one segment. A figure that
can't be printed is left out with the reason on stderr, so that its row reads
as not measured; a file that can't be read exits 1.
"""

import argparse
import os
import sys

from ortiva.bits import count_errors
from ortiva.cal import calibration_cycles
from ortiva.schedule import BIT_PERIOD, schedule
from ortiva.waves import WaveError, read_wrdata

# DAC of the front end: the code cancels (code - 32) * LSB + LSB/2 of offset,
# the half LSB coming from the threshold cell's half-LSB sink
LSB = 0.5e-6
MID_CODE = 32
RESIDUAL_LIMIT = 1e-6     # the specification's residual offset after calibration

NAMES = ("clk", "rst_n", "data", "cal_done", "code5", "code4", "code3", "code2", "code1", "code0")


def cancelled(code):
    """Offset current that a final code cancels, A."""
    return (code - MID_CODE) * LSB + LSB / 2


def _column(waves, name):
    """A vector by its plain name, whichever way ngspice wrote it."""
    for candidate in (name, f"v({name})", f"v(xdut.{name})", f"xdut.{name}"):
        if candidate in waves:
            return waves[candidate]
    return waves[name]


def supply_threshold():
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is None:
        raise WaveError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    try:
        return float(supply) / 2
    except ValueError:
        raise WaveError(f"SIGNOFF_VDD '{supply}' is not a number") from None


class Run:
    """The waves of one PRBS run, with its schedule."""

    def __init__(self, name, path, threshold):
        self.plan = schedule(name)
        waves = read_wrdata(path)
        if waves.scale_name != "time":
            raise WaveError(f"{waves.path}: the scale is '{waves.scale_name}', not time")
        self.time = waves.scale
        self.vectors = {key: _column(waves, key) for key in NAMES}
        self.threshold = threshold
        if self.time[-1] < self.plan.end * 0.999:
            raise WaveError(f"{waves.path}: the run ends at {self.time[-1] * 1e9:g} ns, "
                            f"before the schedule's end at {self.plan.end * 1e9:g} ns")

    def calibration(self, release):
        """Cycles and code of the calibration after a release, counted from 1."""
        codes = [self.vectors[f"code{bit}"] for bit in range(5, -1, -1)]
        return calibration_cycles(self.time, self.vectors["clk"], self.vectors["rst_n"],
                                  self.vectors["cal_done"], codes, self.threshold, release=release)

    def release_time(self, release):
        return self.plan.releases[release - 1]

    def check_code(self, release, figures):
        """Raise WaveError unless the code cancels the offset in force within the limit."""
        offset = self.plan.offset_at(self.release_time(release))
        error = abs(offset - cancelled(figures["code"]))
        if error > RESIDUAL_LIMIT:
            raise WaveError(
                f"release {release}: code {figures['code']} cancels {cancelled(figures['code']) * 1e6:.2f} uA "
                f"against an offset of {offset * 1e6:.2f} uA ({error * 1e6:.2f} uA left)")
        return error

    def decode(self, index):
        segment = self.plan.segments[index]
        return count_errors(self.time, self.vectors["data"], BIT_PERIOD, segment.start, segment.bits,
                            self.threshold)


def report(name, path, threshold, out=sys.stdout, err=sys.stderr):
    """Print the bench's figures; return 0, or 1 when the file can't be read."""
    try:
        run = Run(name, path, threshold)
    except WaveError as error:
        print(f"error: {error}", file=err)
        return 1

    def attempt(label, action):
        try:
            return action()
        except WaveError as error:
            print(f"{label} not printed: {error}", file=err)
            return None

    # Decode of the first segment
    decoded = attempt("errors", lambda: run.decode(0))
    if decoded is not None:
        print(f"errors = {decoded['errors']}", file=out)
        print(f"bits = {decoded['bits']}", file=out)
        print(f"latency_ns = {decoded['latency_ns']:.4g}", file=out)
        print(f"eye_width_ns = {decoded['eye_width_ns']:.4g}", file=out)
    if name != "prbs":
        return 0

    # First calibration
    def first():
        figures = run.calibration(1)
        left = run.check_code(1, figures)
        print(f"cal_code = {figures['code']}", file=out)
        print(f"cal_left_ua = {left * 1e6:.3g}", file=out)
        return figures
    first_figures = attempt("cal_cycles", first)
    if first_figures is not None:
        print(f"cal_cycles = {first_figures['cycles']}", file=out)

    # Reset in operation, then in calibration
    def again():
        if first_figures is None:
            raise WaveError("the first calibration is not right, so a repeat can't be judged")
        after_data = run.calibration(2)
        run.check_code(2, after_data)
        if abs(after_data["code"] - first_figures["code"]) > 1:
            raise WaveError(f"release 2 ends at code {after_data['code']}, "
                            f"release 1 at {first_figures['code']}")
        data = run.decode(1)
        if data["errors"]:
            raise WaveError(f"{data['errors']} errors in the {data['bits']} bits after release 2")
        try:
            run.calibration(3)
        except WaveError:
            pass            # interrupted by the next reset, as planned
        else:
            raise WaveError("the calibration after release 3 finished before the reset that should cut it")
        after_cut = run.calibration(4)
        run.check_code(4, after_cut)
        print(f"recal_code = {after_cut['code']}", file=out)
        return max(after_data["cycles"], after_cut["cycles"])
    cycles = attempt("recal_cycles", again)
    if cycles is not None:
        print(f"recal_cycles = {cycles}", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortiva.prbs_figures",
                                     description="Figures of a whole-receiver PRBS run.")
    parser.add_argument("name", choices=["prbs", "prbs_low"], help="bench and schedule")
    parser.add_argument("file", help="wrdata file (looked up in $SIGNOFF_DIR if not found here)")
    parser.add_argument("--threshold", type=float, help="logic threshold in V (default: SIGNOFF_VDD/2)")
    arguments = parser.parse_args(argv)
    try:
        threshold = arguments.threshold if arguments.threshold is not None else supply_threshold()
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(arguments.name, arguments.file, threshold)


if __name__ == "__main__":
    sys.exit(main())
