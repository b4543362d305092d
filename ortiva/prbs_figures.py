"""Figures of the whole-receiver PRBS benches."""

import argparse
import sys

import numpy as np

from ortiva.bits import count_errors, threshold_crossings, threshold_from
from ortiva.cal import calibration_cycles
from ortiva.schedule import BIT_PERIOD, RANGE_SWITCH, schedule
from ortiva.waves import WaveError, read_wrdata

# Offset that a code cancels: (code - 32) LSB, plus the half-LSB sink of the
# threshold cell
LSB = 0.5e-6
MID_CODE = 32
RESIDUAL_LIMIT = 1e-6     # the specification's residual offset after calibration

# Rising edges of a dark gap on which the tracked code may still step once
GAP_SETTLE_EDGES = 5

NAMES = ("clk", "rst_n", "data", "cal_done", "code5", "code4", "code3", "code2", "code1", "code0")


def cancelled(code, lsb=LSB):
    """Offset current that a final code cancels, A, at a DAC step of ``lsb``."""
    return (code - MID_CODE) * lsb + lsb / 2


def read_lsb(path):
    """The DAC step in A from the deck's 'dac_lsb_ua = value' line.

    The step follows nbias over the corners by about 10 %, so the codes are
    read at the step measured in the same run. A step outside 0.25 to 1 uA
    means the probe is broken, and is an error."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveError(f"no DAC step: {error}") from None
    fields = text.replace("=", " ").split()
    if len(fields) != 2 or fields[0] != "dac_lsb_ua":
        raise WaveError(f"{path}: expected one line 'dac_lsb_ua = value'")
    lsb = float(fields[1]) * 1e-6
    if not 0.25e-6 <= lsb <= 1e-6:
        raise WaveError(f"{path}: a DAC step of {lsb * 1e6:.3g} uA is outside 0.25 to 1 uA")
    return lsb


def _column(waves, name):
    """A vector by its plain name, whichever way ngspice wrote it."""
    for candidate in (name, f"v({name})", f"v(xdut.{name})", f"xdut.{name}"):
        if candidate in waves:
            return waves[candidate]
    return waves[name]


class Run:
    """The waves of one PRBS run, with its schedule."""

    def __init__(self, name, path, threshold, lsb=LSB):
        self.plan = schedule(name)
        self.lsb = lsb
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

    def own_offset(self, release, figures):
        """The receiver's own offset that a final code implies, A.

        The code cancels the dark offset in force plus the receiver's own
        offset, so what it cancels beyond the dark offset is its reading of
        the latter.
        """
        return cancelled(figures["code"], self.lsb) - self.plan.offset_at(self.plan.releases[release - 1])

    def interrupted(self, release):
        """Raise WaveError unless done stays low from a release until rst_n falls again."""
        start = self.plan.releases[release - 1]
        later = [time for time in self.plan.releases if time > start]
        if not later:
            raise WaveError(f"no reset follows release {release}")
        rst_n = self.vectors["rst_n"]
        low = self.time[(self.time > start + 10e-9) & (rst_n < self.threshold)]
        low = low[low < later[0]]
        if len(low) == 0:
            raise WaveError(f"rst_n never falls between release {release} and the next")
        window = (self.time >= start) & (self.time <= low[0])
        if np.any(self.vectors["cal_done"][window] > self.threshold):
            raise WaveError(f"done is high between release {release} and the reset that should cut it")

    def codes_at_edges(self, start, stop):
        """Times of the rising clock edges in [start, stop) and the code read a quarter period after each."""
        times, directions = threshold_crossings(self.time, self.vectors["clk"], self.threshold)
        rising = times[directions > 0]
        if len(rising) < 2:
            raise WaveError("fewer than two rising clock edges in the run")
        period = float(np.median(np.diff(rising)))
        edges = rising[(rising >= start) & (rising < stop) & (rising + period / 4 <= self.time[-1])]
        if len(edges) == 0:
            raise WaveError(f"no rising clock edge between {start * 1e9:g} and {stop * 1e9:g} ns")
        code = np.zeros(len(edges), dtype=int)
        for bit in range(6):
            level = np.interp(edges + period / 4, self.time, self.vectors[f"code{bit}"])
            code += (level > self.threshold).astype(int) << bit
        return edges, code, period

    def tracking(self, start_code):
        """Figures of the tracking run: the code's move against the offset step, and the gap.

        The final code is read at the last clock edge of the run. In the gap a
        used one from just before it can still pair with the first used zero
        inside it. That zero is taken at the gap's first or second falling
        edge, as chop allows, and acts 2.5 cycles later, after the class's
        synchroniser, so the code may step once up to the gap's fifth rising
        edge and never after it.
        """
        segment = self.plan.segments[0]
        gap_start = segment.start + len(segment.bits) * BIT_PERIOD
        (first_time, first), (_, second) = self.plan.offsets[0], self.plan.offsets[1]
        expected = start_code + (second - first) / self.lsb
        edges, codes, period = self.codes_at_edges(segment.start, self.time[-1])
        final = int(codes[-1])
        gap = codes[edges > gap_start]
        if len(gap) < GAP_SETTLE_EDGES + 2:
            raise WaveError(f"the gap holds {len(gap)} clock edges, at least {GAP_SETTLE_EDGES + 2} needed")
        stream = codes[edges <= gap_start]
        return {
            "final": final,
            "expected": expected,
            "error": abs(final - expected),
            "gap_changes": int(np.count_nonzero(np.diff(gap))),
            "gap_late_changes": int(np.count_nonzero(np.diff(gap[GAP_SETTLE_EDGES - 1:]))),
            "stream_changes": int(np.count_nonzero(np.diff(stream))),
        }

    def range_change(self):
        """Cycles until done falls after the range pin rises, and code steps until rst_n falls.

        done must be high when the range changes and stay low from its fall
        until the reset that follows, and the code must be read at every
        rising clock edge in between.
        """
        reset_times, reset_directions = threshold_crossings(self.time, self.vectors["rst_n"], self.threshold)
        falls = reset_times[(reset_directions < 0) & (reset_times > RANGE_SWITCH)]
        if len(falls) == 0:
            raise WaveError("rst_n never falls after the range change")
        if np.interp(RANGE_SWITCH, self.time, self.vectors["cal_done"]) < self.threshold:
            raise WaveError(f"done is low when the range changes at {RANGE_SWITCH * 1e9:g} ns")
        edges, codes, period = self.codes_at_edges(RANGE_SWITCH, falls[0])
        before = edges + period / 4 < falls[0]
        edges, codes = edges[before], codes[before]
        if len(edges) == 0:
            raise WaveError("no code read between the range change and the reset")
        done = np.interp(edges + period / 4, self.time, self.vectors["cal_done"]) > self.threshold
        if np.all(done):
            raise WaveError("done stays high from the range change to the reset")
        drop = int(np.argmin(done))
        if np.any(done[drop:]):
            raise WaveError("done rises again before the reset")
        return {"drop_cycles": drop + 1, "code_changes": int(np.count_nonzero(np.diff(codes))),
                "first_code": int(codes[0])}

    def decode(self, index):
        segment = self.plan.segments[index]
        return count_errors(self.time, self.vectors["data"], BIT_PERIOD, segment.start, segment.bits,
                            self.threshold)


def judge_codes(readings):
    """Raise WaveError unless every calibration reads the same own offset within the limit.

    ``readings`` maps a release to the own offset that its code implies. The
    transient can't measure the receiver's own offset at a corner, but it is
    the same in every calibration of one run, while the dark offset steps by
    8.6 uA between them. A search that does not follow the offset (a reversed
    code bus, a DAC that has not settled) reads different own offsets.
    """
    spread = max(readings.values()) - min(readings.values())
    if spread > RESIDUAL_LIMIT:
        listed = ", ".join(f"release {release}: {value * 1e6:.2f} uA" for release, value in readings.items())
        raise WaveError(f"the codes imply own offsets {spread * 1e6:.2f} uA apart ({listed})")
    return spread


def print_decode(decoded, out):
    """Print the figures of one decoded segment, if it was decoded."""
    if decoded is None:
        return
    print(f"errors = {decoded['errors']}", file=out)
    print(f"bits = {decoded['bits']}", file=out)
    print(f"latency_ns = {decoded['latency_ns']:.4g}", file=out)
    print(f"eye_width_ns = {decoded['eye_width_ns']:.4g}", file=out)


def report_range_switch(run, attempt, out, err):
    """Figures of the range-switch run: the change while decoding, then the second range."""
    first = attempt("first calibration", lambda: run.calibration(1))
    if first is not None:
        print(f"first_cal_cycles = {first['cycles']}", file=out)
        print(f"first_code = {first['code']}", file=out)
    held = attempt("done_drop_cycles", run.range_change)
    if held is not None:
        print(f"done_drop_cycles = {held['drop_cycles']}", file=out)
        if first is None:
            print("held_code_changes not printed: no first code to hold", file=err)
        else:
            moved = int(held["first_code"] != first["code"])
            print(f"held_code_changes = {held['code_changes'] + moved}", file=out)
    second = attempt("range2_cal_cycles", lambda: run.calibration(2))
    if second is not None:
        print(f"range2_cal_cycles = {second['cycles']}", file=out)
        print(f"range2_code = {second['code']}", file=out)
    decoded = attempt("errors", lambda: run.decode(1))
    print_decode(decoded, out)
    return 0


def report(name, path, threshold, out=None, err=None, lsb_path=None):
    """Print the bench's figures; return 0, or 1 when the file can't be read.

    cal_cycles and recal_cycles are printed only when the codes of the three
    calibrations that finish imply the same own offset within 1 uA, the code
    after the reset in operation is within 1 LSB of the first, the segment
    after it decodes without error, and the calibration cut by a reset does
    not finish. A figure left out gives its reason on stderr, so that its row
    reads as not measured.
    """
    out = out or sys.stdout
    err = err or sys.stderr
    try:
        lsb = LSB
        if name in ("prbs", "track", "track_range2"):
            if lsb_path is None:
                raise WaveError(f"the {name} codes need the DAC step (--dac-lsb)")
            lsb = read_lsb(lsb_path)
            print(f"reading codes at a DAC step of {lsb * 1e6:.4g} uA", file=err)
        run = Run(name, path, threshold, lsb)
    except WaveError as error:
        print(f"error: {error}", file=err)
        return 1

    def attempt(label, action):
        try:
            return action()
        except WaveError as error:
            print(f"{label} not printed: {error}", file=err)
            return None

    if name == "range_switch":
        return report_range_switch(run, attempt, out, err)

    # Decode of the first segment
    decoded = attempt("errors", lambda: run.decode(0))
    print_decode(decoded, out)
    if name == "powerup":
        figures = attempt("cal_cycles", lambda: run.calibration(1))
        if figures is not None:
            print(f"cal_cycles = {figures['cycles']}", file=out)
            print(f"code = {figures['code']}", file=out)
    if name in ("track", "track_range2"):
        figures = attempt("track_code_error", lambda: run.calibration(1))
        if figures is not None:
            print(f"cal_cycles = {figures['cycles']}", file=out)
            print(f"code = {figures['code']}", file=out)
            tracked = attempt("track_code_error", lambda: run.tracking(figures["code"]))
            if tracked is not None:
                print(f"final_code = {tracked['final']}", file=out)
                print(f"expected_code = {tracked['expected']:.3f}", file=out)
                print(f"track_code_error = {tracked['error']:.3f}", file=out)
                print(f"code_steps = {tracked['stream_changes']}", file=out)
                print(f"gap_code_changes = {tracked['gap_changes']}", file=out)
                print(f"gap_late_code_changes = {tracked['gap_late_changes']}", file=out)
    if name != "prbs":
        return 0

    # Read the calibrations that should finish
    calibrations = {}
    for release in (1, 2, 4):
        figures = attempt(f"release {release}", lambda: run.calibration(release))
        if figures is not None:
            calibrations[release] = figures
            print(f"code_{release} = {figures['code']}", file=out)

    # Judge the codes against the dark offset steps
    def codes_right():
        if len(calibrations) < 3:
            raise WaveError("a calibration that should finish did not, so the codes can't be judged")
        readings = {release: run.own_offset(release, figures) for release, figures in calibrations.items()}
        spread = judge_codes(readings)
        print(f"own_offset_ua = {sum(readings.values()) / len(readings) * 1e6:.3g}", file=out)
        print(f"own_offset_spread_ua = {spread * 1e6:.3g}", file=out)
        return True
    right = attempt("cal_cycles", codes_right)
    if right:
        print(f"cal_cycles = {calibrations[1]['cycles']}", file=out)

    # Reset in operation, then in calibration
    def again():
        if not right:
            raise WaveError("the codes are not right")
        if abs(calibrations[2]["code"] - calibrations[1]["code"]) > 1:
            raise WaveError(f"release 2 ends at code {calibrations[2]['code']}, "
                            f"release 1 at {calibrations[1]['code']}")
        data = run.decode(1)
        if data["errors"]:
            raise WaveError(f"{data['errors']} errors in the {data['bits']} bits after release 2")
        run.interrupted(3)
        return max(calibrations[2]["cycles"], calibrations[4]["cycles"])
    cycles = attempt("recal_cycles", again)
    if cycles is not None:
        print(f"recal_cycles = {cycles}", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ortiva.prbs_figures",
                                     description="Figures of a whole-receiver PRBS run.")
    parser.add_argument("name", choices=["prbs", "prbs_low", "powerup", "track", "track_range2", "range_switch"], help="bench and schedule")
    parser.add_argument("file", help="wrdata file (looked up in $SIGNOFF_DIR if not found here)")
    parser.add_argument("--threshold", type=float, help="logic threshold in V (default: SIGNOFF_VDD/2)")
    parser.add_argument("--dac-lsb", help="file with the deck's dac_lsb_ua line (prbs and track)")
    arguments = parser.parse_args(argv)
    try:
        threshold = threshold_from(arguments)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(arguments.name, arguments.file, threshold, lsb_path=arguments.dac_lsb)


if __name__ == "__main__":
    sys.exit(main())
