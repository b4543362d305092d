"""Long records on the receiver model: calibration over many offsets, a long PRBS, and tracking."""

import argparse
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ortiva.bits import count_errors
from ortiva.eye import vertical_eye
from ortiva.model import plusargs as model_plusargs
from ortiva.prbs import BIT_PERIOD
from ortiva.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
THRESHOLD = 7.9e-6
PEAK = 15.8e-6
NOISE_BAND = 180e6
PRBS15_PERIOD = 32767

# Tracking record: clock period, a bit period 100 ppm long so that the samples
# slide across the bits as with an unlocked source, and the dark-current step
CLOCK_PERIOD = 100e-9
TRACK_BIT_NS = 4.0004
TRACK_STEP = 2e-6


def prbs15(count, skip=0):
    """Bits of PRBS15 (x^15 + x^14 + 1) from an all-ones register:
    x[n] = x[n-15] xor x[n-14], as model/prbs_record_tb.sv sends them."""
    history = [1] * 15
    bits = []
    for index in range(skip + count):
        bit = history[-15] ^ history[-14]
        history = history[1:] + [bit]
        if index >= skip:
            bits.append(bit)
    return bits


def read_parameters(path):
    """The model's parameters, one 'name value' a line; '#' starts a comment line."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no parameter file (run make model-params)")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            parameters[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise WaveError(f"{path}:{number}: expected 'name value', got '{line}'") from None
        if len(words) != 2:
            raise WaveError(f"{path}:{number}: expected 'name value', got '{line}'")
    return parameters


def plusargs(parameters, step=None):
    """vvp arguments of the parameters; a given step goes first, and the first match wins."""
    arguments = [f"+step={step:.9g}"] if step is not None else []
    return arguments + model_plusargs(parameters)


def read_figures(path, row):
    """Values of one row of signoff's values.csv, by where they were taken."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no sign-off values (run the sign-off first)")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == row:
                try:
                    values[record["where"]] = float(record["value"])
                except (TypeError, ValueError):
                    raise WaveError(f"{path}: row {row} at {record.get('where')} holds no number") from None
    if not values:
        raise WaveError(f"{path}: no row {row}")
    return values


def compile_bench(bench, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SystemExit(f"{tool} is not installed")
    image = folder / f"{Path(bench).stem}.vvp"
    sources = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "model" / "ortiva_model.sv", ROOT / "model" / bench]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], check=True)
    return image


def run_all(image, jobs, folder, workers):
    """Run one vvp a job, `workers` at a time; fail on any error."""
    def run(job):
        name, arguments = job
        result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True,
                                text=True, timeout=7200)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise SystemExit(f"{name} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
        print(f"records: {name} done", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(run, jobs))


def calibration_record(arguments, folder):
    """Calibrate at many untrimmed offsets drawn from the spread that cal measured."""
    untrimmed = np.array(list(read_figures(arguments.values, "untrimmed_offset").values()))
    if len(untrimmed) < 8:
        raise WaveError(f"{len(untrimmed)} untrimmed offsets in {arguments.values}, at least 8 needed")
    mean, sigma = float(untrimmed.mean()), float(untrimmed.std(ddof=1))
    offsets = np.random.default_rng(arguments.seed).normal(mean, sigma, arguments.count) * 1e-6
    parameters = read_parameters(arguments.parameters)
    image = compile_bench("cal_record_tb.sv", folder)

    # Split the offsets over the workers
    jobs = []
    for part, chunk in enumerate(np.array_split(offsets, arguments.workers)):
        (folder / f"offsets{part}.txt").write_text("".join(f"{value:.6e}\n" for value in chunk))
        jobs.append((f"cal{part}", plusargs(parameters, arguments.step) + [
            f"+offsets=offsets{part}.txt", f"+results=results{part}.txt", f"+threshold_current={THRESHOLD}"]))
    run_all(image, jobs, folder, arguments.workers)

    # Gather the results
    rows = []
    for part in range(len(jobs)):
        lines = (folder / f"results{part}.txt").read_text().splitlines()
        if not lines or lines[0].split() != ["untrimmed_ua", "code", "cycles", "cal_range", "residual_ua"]:
            raise WaveError(f"results{part}.txt has no header")
        rows += [[float(word) for word in line.split()] for line in lines[1:]]
    table = np.array(rows)
    if len(table) != arguments.count:
        raise WaveError(f"{len(table)} calibrations recorded, {arguments.count} drawn")
    untrimmed_ua, code, cycles, cal_range, residual = table.T
    in_range = (code > 0) & (code < 63)
    lines = [
        f"Calibration record on the model, written by python3 -m ortiva.records cal",
        f"parameters: {arguments.parameters}",
        f"offsets: {arguments.count} drawn with seed {arguments.seed} from N({mean:.3f} uA, {sigma:.3f} uA),"
        f" the mean and spread of the {len(untrimmed)} untrimmed offsets in {arguments.values}",
        f"model step: {arguments.step * 1e12:g} ps",
        f"calibrations: {len(table)}",
        f"not done within 30 cycles: {int(np.sum(cycles < 0))}",
        f"cycles to done: {int(cycles[cycles >= 0].min())} to {int(cycles.max())}",
        f"cal_range raised: {int(cal_range.sum())} ({100 * cal_range.mean():.2f} %)",
        f"codes at 0 or 63: {int(np.sum(~in_range))}",
        f"residual, code in range: mean {residual[in_range].mean():.3f} uA, sigma {residual[in_range].std():.3f} uA,"
        f" {residual[in_range].min():.3f} to {residual[in_range].max():.3f} uA",
        f"residual over 1 uA in magnitude, code in range: {int(np.sum(np.abs(residual[in_range]) > 1))}",
        f"residual over 1 uA in magnitude, all: {int(np.sum(np.abs(residual) > 1))}",
        f"untrimmed drawn: {untrimmed_ua.min():.2f} to {untrimmed_ua.max():.2f} uA",
    ]
    return lines, table


def prbs_record(arguments, folder):
    """A long PRBS15 with seeded input noise sized from the noise bench's worst corner."""
    noise = read_figures(arguments.values, "noise")
    worst = max(noise, key=noise.get)
    parameters = read_parameters(arguments.parameters)
    step = arguments.step
    sigma = noise[worst] * 1e-9 * math.sqrt(1 / (2 * step * NOISE_BAND))
    image = compile_bench("prbs_record_tb.sv", folder)
    segment = math.ceil(arguments.bits / arguments.workers)
    jobs = [(f"prbs{part}", plusargs(parameters, step) + [
        f"+record=record{part}.txt", f"+first_bit={part * segment}", f"+bit_count={segment}",
        f"+seed={arguments.seed + part}", f"+peak_current={PEAK}", f"+noise_sigma={sigma:.6e}",
        f"+threshold_current={THRESHOLD}"]) for part in range(arguments.workers)]
    run_all(image, jobs, folder, arguments.workers)

    # Measure each segment
    errors = bits = 0
    openings, widths, segments = [], [], []
    for part in range(len(jobs)):
        record = read_prbs_record(folder / f"record{part}.txt")
        if record["bits"] != prbs15(segment, part * segment):
            raise WaveError(f"record{part}.txt: the sent bits are not PRBS15 from bit {part * segment}")
        decoded = count_errors(record["data_time"], record["data"], BIT_PERIOD, 0.0, record["bits"], 0.5)
        eye = vertical_eye(record["tia_time"], record["tia"], record["bits"], BIT_PERIOD)
        errors += decoded["errors"]
        bits += decoded["bits"]
        openings.append(eye["opening"] / record["tia_zt"])
        widths.append(decoded["eye_width_ns"])
        segments.append(f"segment {part}: code {record['code']}, {decoded['errors']} errors in {decoded['bits']} bits,"
                        f" latency {decoded['latency_ns']:.3f} ns, eye {1e3 * eye['opening']:.2f} mV"
                        f" ({1e6 * openings[-1]:.2f} uA) at {eye['phase_ui']:.2f} UI, width {decoded['eye_width_ns']:.3f} ns")
    lines = [
        f"PRBS record on the model, written by python3 -m ortiva.records prbs",
        f"parameters: {arguments.parameters}",
        f"light: PRBS15 at {PEAK * 1e6:g} uA peak, threshold {THRESHOLD * 1e6:g} uA, 200 ps edges, {arguments.workers}"
        f" segments of {segment} bits, each after its own calibration",
        f"input noise: white, seeds {arguments.seed} to {arguments.seed + arguments.workers - 1}, sigma"
        f" {sigma * 1e6:.3f} uA a {step * 1e12:g} ps step, which integrates to {noise[worst]:.1f} nA rms"
        f" to 180 MHz (noise bench, {worst}, the worst corner in {arguments.values})",
        f"bits: {bits}",
        f"errors: {errors}",
        f"vertical eye at the TIA output, referred to input: worst {1e6 * min(openings):.2f} uA",
        f"horizontal eye at data: worst {min(widths):.3f} ns of {BIT_PERIOD * 1e9:g} ns",
    ] + segments
    return lines, None


def read_prbs_record(path):
    """Sent bits, data transitions and TIA samples of one PRBS segment."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no record")
    bits, data_time, data, tia_time, tia = [], [], [], [], []
    start = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words[0] == "start" and len(words) == 7:
                start = {"code": int(words[2]), "tia_zt": float(words[6])}
            elif words[0] == "bit" and len(words) == 3:
                bits.append(int(words[2]))
            elif words[0] == "data" and len(words) == 3:
                data_time.append(float(words[1]) * 1e-9)
                data.append(float(words[2]))
            elif words[0] == "tia" and len(words) == 3:
                tia_time.append(float(words[1]) * 1e-9)
                tia.append(float(words[2]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise WaveError(f"{path}:{number}: unreadable line '{line[:60]}'") from None
    if start is None or not bits or not data or len(tia) < 10:
        raise WaveError(f"{path}: the record is incomplete")

    # Hold data between its transitions, up to the last TIA sample
    step_time = np.repeat(data_time, 2)[1:]
    step_value = np.repeat(data, 2)[:-1]
    step_time = np.append(step_time, tia_time[-1])
    step_value = np.append(step_value, data[-1])
    return {"bits": bits, "data_time": step_time, "data": step_value, "tia_time": np.array(tia_time),
            "tia": np.array(tia), **start}


def read_sample_figures(folder, names):
    """Figures that a mismatch run printed as 'name = value', one dict a sample."""
    logs = sorted(Path(folder).glob("*_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise WaveError(f"{folder}: no sample logs (run make record-track-inputs)")
    samples = []
    for log in logs:
        text = log.read_text()
        figures = {}
        for name in names:
            found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise WaveError(f"{log}: {len(found)} lines '{name} = ...', expected one")
            try:
                figures[name] = float(found[0])
            except ValueError:
                raise WaveError(f"{log}: '{name} = {found[0]}' holds no number") from None
        samples.append(figures)
    return samples


def level_at(parameters, code):
    """The model's level voltage of the tracking stage at a code, interpolated
    between the table's codes for a mean code."""
    if not 0 <= code <= 31:
        raise WaveError(f"level code {code} lies outside 0 to 31")
    below = min(int(code), 30)
    low, high = (parameters[f"track_level_{index:02d}"] for index in (below, below + 1))
    return low + (high - low) * (code - below)


def stage_offsets(parameters, stages, comparators):
    """The model's offset plusargs of each seed from the block runs.

    A stage balances at minus its offset, and the tracking comparator trips
    where the chopped input plus the offset reaches the level."""
    if len(stages) != len(comparators):
        raise WaveError(f"{len(stages)} stage samples against {len(comparators)} comparator samples")
    level = level_at(parameters, 16)
    return [{
        "stage1_offset": -stage["input_crossing_mv"] * 1e-3,
        "stage2_offset": -stage["stage2_crossing_mv"] * 1e-3,
        "stage3_offset": -stage["stage3_crossing_mv"] * 1e-3,
        "track_offset": level - comparator["track_trip_mv"] * 1e-3,
        "track_stage_offset": level - stage["track_low_mv"] * 1e-3,
    } for stage, comparator in zip(stages, comparators)]


def read_track_results(path):
    """The calibrated code and the per-cycle columns of one tracking run."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no results")
    lines = path.read_text().splitlines()
    names = ["cycle", "phase", "code", "cal_range", "level", "count", "offset_ua", "ideal", "tracker_ideal"]
    match = re.fullmatch(r"calibrated code (\d+) cal_range ([01])", lines[0]) if lines else None
    if match is None or len(lines) < 3 or lines[1].split() != names:
        raise WaveError(f"{path}: no calibration line and header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        words = line.split()
        try:
            if len(words) != len(names):
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable line '{line[:60]}'") from None
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) != 1):
        raise WaveError(f"{path}: cycles missing")
    return int(match.group(1)), {name: table[:, index] for index, name in enumerate(names)}


def time_per_step(codes, ideal, period=CLOCK_PERIOD):
    """Mean time per LSB while the loop is driven, with codes[0] the code when
    the light starts and one entry a cycle after it.

    A step counts when the code before it lies more than 1 LSB from the ideal,
    so the dither about the balance is left out. Return seconds a step and the
    number of steps."""
    codes = np.asarray(codes, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if codes.ndim != 1 or codes.shape != ideal.shape or len(codes) < 2:
        raise WaveError("codes and ideal codes differ in shape")
    changes = np.flatnonzero(np.diff(codes) != 0) + 1
    driven = [index for index in changes if abs(codes[index - 1] - ideal[index]) > 1]
    if not driven:
        raise WaveError("no step while the code lay more than 1 LSB from the ideal")
    return driven[-1] * period / len(driven), len(driven)


def settled_error(codes, ideal, window):
    """Largest distance in LSB from the ideal over the last `window` cycles."""
    codes = np.asarray(codes, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if codes.shape != ideal.shape or window < 1 or len(codes) < window:
        raise WaveError(f"{len(codes)} cycles for a window of {window}")
    return float(np.abs(codes[-window:] - ideal[-window:]).max())


def last_move(codes):
    """Index of the last cycle at which the code differs from the cycle before, or -1."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 2:
        raise WaveError("too few cycles to look for a move")
    changes = np.flatnonzero(np.diff(codes) != 0)
    return int(changes[-1] + 1) if len(changes) else -1


def track_schedules(step_sign):
    """Phases of each tracking run: name, then 'run' lines of cycles, light,
    density and the dark current at the start and end of the phase."""
    step = step_sign * TRACK_STEP
    schedules = {
        "half": ["run 100 dark 0 {0} {0}", "run 1000 data 0.5 {0} {0}", "run 300 dark 0 {0} {0}",
                 "run 300 data 0.5 {0} {0}", "run 300 light 1 {0} {0}"],
        "eighth": ["run 3000 data 0.125 {0} {0}"],
        "seven_eighths": ["run 3000 data 0.875 {0} {0}"],
    }
    return {name: "calibrate 0\n" + "".join(line.format(f"{step:.3e}") + "\n" for line in lines)
            for name, lines in schedules.items()}


RAMP_SCHEDULE = ("calibrate -2e-6\nrun 300 data 0.5 -2e-6 -2e-6\nrun 2000 data 0.5 -2e-6 2e-6\n"
                 "run 300 data 0.5 2e-6 2e-6\n")

# Cycles at the end of a data phase over which the code must lie within 1 LSB of
# the ideal (250, so that the 300-cycle phases, which log 299 or 300 cycles, leave
# the loop its first 50 cycles to settle), and cycles of a dark or light phase in which the last pair may still
# complete: a one waiting before the gap pairs with the first used zero, sampled
# in the gap's first or second cycle and used three rising edges later
SETTLE_WINDOW = 250
GAP_GRACE = 4


def phase_slice(columns, phase):
    """Indices of a phase, with the cycle before it first."""
    indices = np.flatnonzero(columns["phase"] == phase)
    if not len(indices):
        raise WaveError(f"no cycles of phase {phase}")
    return slice(max(indices[0] - 1, 0), indices[-1] + 1)


def judge_track_run(name, calibrated, columns):
    """Figures and verdicts of one tracking run."""
    codes, ideal = columns["code"], columns["ideal"]
    verdicts, figures = [], {"calibrated": calibrated}
    if name == "ramp":
        settle = phase_slice(columns, 1)
        ramp = phase_slice(columns, 2)
        hold = phase_slice(columns, 3)
        figures["ramp_error"] = float(np.abs(codes[ramp] - ideal[ramp]).max())
        figures["settle_error"] = settled_error(codes[settle], ideal[settle], SETTLE_WINDOW)
        figures["final_error"] = settled_error(codes[hold], ideal[hold], SETTLE_WINDOW)
        verdicts.append(("settled within 1 LSB before the ramp", figures["settle_error"] <= 1))
        verdicts.append(("settled within 1 LSB after the ramp", figures["final_error"] <= 1))
        return figures, verdicts
    data = phase_slice(columns, 2 if name == "half" else 1)
    if name == "half":
        # Tracking starts in the dark, in which no pair can complete
        idle = phase_slice(columns, 1)
        figures["idle_move"] = last_move(np.concatenate([[calibrated], codes[idle][1:]]))
        verdicts.append(("idle dark after calibration moves no code", figures["idle_move"] < 0))
    try:
        time, steps = time_per_step(codes[data], ideal[data])
        figures.update(step_us=time * 1e6, steps=steps)
    except WaveError:
        verdicts.append(("stepped while more than 1 LSB from the ideal", abs(codes[data][0] - ideal[data][0]) <= 1))
    figures["settle_error"] = settled_error(codes[data], ideal[data], SETTLE_WINDOW)
    verdicts.append(("settled within 1 LSB of the ideal", figures["settle_error"] <= 1))
    if name == "half":
        for phase, light in ((3, "dark"), (5, "light")):
            figures[f"{light}_move"] = last_move(codes[phase_slice(columns, phase)])
            verdicts.append((f"{light} gap moves no code after its cycle {GAP_GRACE}",
                             figures[f"{light}_move"] <= GAP_GRACE))
    return figures, verdicts


def track_record(arguments, folder):
    """Tracking over eight seeds of block mismatch, with input noise sized from the noise bench."""
    parameters = read_parameters(arguments.parameters)
    stages = read_sample_figures(arguments.offsets, ["input_crossing_mv", "stage2_crossing_mv", "stage3_crossing_mv",
                                                     "track_low_mv"])
    comparators = read_sample_figures(arguments.comparator_offsets, ["track_crossing_mv", "track_trip_mv"])
    offsets = stage_offsets(parameters, stages, comparators)
    measured = len(offsets)
    if arguments.seeds is not None:
        if not 1 <= arguments.seeds <= measured:
            raise WaveError(f"--seeds {arguments.seeds} is outside 1 to the {measured} seeds measured")
        offsets = offsets[:arguments.seeds]
    noise = read_figures(arguments.noise, "noise")
    if arguments.corner not in noise:
        raise WaveError(f"{arguments.noise}: no noise figure at {arguments.corner}")
    step = arguments.step
    sigma = noise[arguments.corner] * 1e-9 * math.sqrt(1 / (2 * step * NOISE_BAND))
    image = compile_bench("track_record_tb.sv", folder)

    # One job a seed and light, and the ramp on the first two seeds
    jobs, runs = [], []
    for seed, offset in enumerate(offsets, start=1):
        schedules = track_schedules(1 if seed % 2 else -1)
        if seed <= 2:
            schedules["ramp"] = RAMP_SCHEDULE
        for name, text in schedules.items():
            job = f"{name}_{seed}"
            (folder / f"{job}.txt").write_text(text)
            jobs.append((job, plusargs(parameters, step) + [
                f"+{key}={value:.6e}" for key, value in offset.items() if key != "track_stage_offset"] + [
                f"+schedule={job}.txt", f"+results={job}_results.txt", f"+noise_seed={arguments.seed + seed}",
                f"+data_seed={arguments.seed + 100 + seed}", f"+peak_current={PEAK}", f"+noise_sigma={sigma:.6e}",
                f"+bit_ns={TRACK_BIT_NS}", f"+threshold_current={THRESHOLD}"]))
            runs.append((name, seed, job))
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_all(image, jobs, folder, arguments.workers)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime

    # Judge each run
    lines = [
        "Tracking record on the model, written by python3 -m ortiva.records track",
        f"parameters: {arguments.parameters}",
        f"offsets: the first {len(offsets)} of {measured} seeds of block mismatch at tt from {arguments.offsets} and"
        f" {arguments.comparator_offsets} (schematic, la_input extracted)",
        f"light: random bits at {PEAK * 1e6:g} uA peak, threshold {THRESHOLD * 1e6:g} uA, 200 ps edges,"
        f" {TRACK_BIT_NS} ns a bit (100 ppm slow, so the samples slide across the bits), clock 10 MHz",
        f"input noise: white, sigma {sigma * 1e6:.3f} uA a {step * 1e12:g} ps step, which integrates to"
        f" {noise[arguments.corner]:.1f} nA rms to 180 MHz (noise bench, {arguments.corner}, {arguments.noise})",
        f"dark-current step at tracking start: +{TRACK_STEP * 1e6:g} uA on odd seeds, -{TRACK_STEP * 1e6:g} uA on"
        f" even seeds; ramp from -2 to +2 uA over 2000 cycles (0.02 uA/us) at density 1/2 on seeds 1 and 2",
        "ideal: the code, as a real, that balances the limiter's output at DC with the threshold on and the"
        " photocurrent at half the peak, with the seed's stage offsets",
        f"settled: every code of the last {SETTLE_WINDOW} cycles of a data phase within 1 LSB of the ideal",
        f"model step: {step * 1e12:g} ps; runs: {len(jobs)}; CPU time: {cpu:.0f} s on {arguments.workers} workers",
        "",
        "Offsets of each seed, referred to each block's input (mV)",
        "seed  la_input  la_stage_1  la_stage_2  track_stage  track_stage_and_comparator",
    ]
    for seed, offset in enumerate(offsets, start=1):
        lines.append(f"{seed:4d}  {1e3 * offset['stage1_offset']:8.2f}  {1e3 * offset['stage2_offset']:10.2f}"
                     f"  {1e3 * offset['stage3_offset']:10.2f}  {1e3 * offset['track_stage_offset']:11.2f}"
                     f"  {1e3 * offset['track_offset']:26.2f}")
    failures = 0
    summary = {}
    lines += ["", "Runs"]
    for name, seed, job in runs:
        calibrated, columns = read_track_results(folder / f"{job}_results.txt")
        figures, verdicts = judge_track_run(name, calibrated, columns)
        data = columns["phase"] == (2 if name in ("half", "ramp") else 1)
        text = (f"{name} seed {seed}: calibrated {calibrated}, ideal {columns['ideal'][data][-1]:.2f}"
                f" (first la_stage balanced at {columns['tracker_ideal'][data][-1]:.2f}),"
                f" final code {int(columns['code'][data][-1])}")
        if "step_us" in figures:
            text += f", {figures['step_us']:.2f} us a step over {figures['steps']} steps"
            summary.setdefault(name, []).append(figures["step_us"])
        elif name != "ramp":
            text += ", no step while more than 1 LSB from the ideal"
        text += f", largest error over the settle window {figures['settle_error']:.2f} LSB"
        if name == "ramp":
            text += (f", largest error during the ramp {figures['ramp_error']:.2f} LSB,"
                     f" after it {figures['final_error']:.2f} LSB")
        for light in ("idle", "dark", "light"):
            if f"{light}_move" in figures:
                move = figures[f"{light}_move"]
                text += f", {light}: " + (f"last move at cycle {move}" if move >= 0 else "no move")
        lines.append(text)
        for verdict, passed in verdicts:
            if not passed:
                failures += 1
                lines.append(f"  FAIL: {verdict}")
    lines += ["", "Time per LSB while driven (plan: about 4.3 us at 1/2 and 26 us at 1/8)"]
    for name, density in (("eighth", "1/8"), ("half", "1/2"), ("seven_eighths", "7/8")):
        values = summary.get(name, [])
        lines.append(f"density {density}: " + (f"mean {np.mean(values):.2f} us, {min(values):.2f} to"
                                                f" {max(values):.2f} us over {len(values)} seeds" if values else "none"))
    lines += ["", f"failures: {failures}", "verdict: " + ("pass" if failures == 0 else "FAIL")]
    return lines, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["cal", "prbs", "track"])
    parser.add_argument("--parameters", required=True, help="model parameter file of one corner")
    parser.add_argument("--values", default="build/signoff/ortiva/spec/values.csv",
                        help="signoff's values of the last whole run")
    parser.add_argument("--output", required=True, help="summary file to write")
    parser.add_argument("--offsets", help="run folder of the stage_offsets mismatch runs")
    parser.add_argument("--comparator-offsets", help="run folder of the track_comparator_offset mismatch runs")
    parser.add_argument("--noise", help="signoff values holding the noise row")
    parser.add_argument("--corner", default="tt", help="corner of the parameters, for the noise figure")
    parser.add_argument("--count", type=int, default=1000, help="offsets of the calibration record")
    parser.add_argument("--bits", type=int, default=PRBS15_PERIOD + 1, help="bits of the PRBS record")
    parser.add_argument("--seed", type=int, default=2027)
    parser.add_argument("--seeds", type=int, default=None, help="mismatch seeds of the track record, the first N (default all)")
    parser.add_argument("--step", type=float, default=None, help="model step in s")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    if arguments.step is None:
        arguments.step = 5e-12 if arguments.record == "prbs" else 1e-11

    with tempfile.TemporaryDirectory(prefix=f"ortiva_{arguments.record}_") as work:
        folder = Path(work)
        try:
            if arguments.record == "cal":
                lines, _ = calibration_record(arguments, folder)
            elif arguments.record == "prbs":
                lines, _ = prbs_record(arguments, folder)
            else:
                for name in ("offsets", "comparator_offsets", "noise"):
                    if getattr(arguments, name) is None:
                        raise WaveError(f"the track record needs --{name.replace('_', '-')}")
                lines, _ = track_record(arguments, folder)
        except WaveError as error:
            raise SystemExit(f"records: {error}")
    text = "\n".join(lines) + "\n"
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
