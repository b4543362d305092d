"""Long records on the receiver model: calibration over many offsets, and a long PRBS."""

import argparse
import csv
import math
import os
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["cal", "prbs"])
    parser.add_argument("--parameters", required=True, help="model parameter file of one corner")
    parser.add_argument("--values", default="build/signoff/ortiva/spec/values.csv",
                        help="signoff's values of the last whole run")
    parser.add_argument("--output", required=True, help="summary file to write")
    parser.add_argument("--count", type=int, default=1000, help="offsets of the calibration record")
    parser.add_argument("--bits", type=int, default=PRBS15_PERIOD + 1, help="bits of the PRBS record")
    parser.add_argument("--seed", type=int, default=2027)
    parser.add_argument("--step", type=float, default=None, help="model step in s")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    if arguments.step is None:
        arguments.step = 1e-11 if arguments.record == "cal" else 5e-12

    with tempfile.TemporaryDirectory(prefix=f"ortiva_{arguments.record}_") as work:
        folder = Path(work)
        try:
            if arguments.record == "cal":
                lines, _ = calibration_record(arguments, folder)
            else:
                lines, _ = prbs_record(arguments, folder)
        except WaveError as error:
            raise SystemExit(f"records: {error}")
    text = "\n".join(lines) + "\n"
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
