"""Calibration FSM bench around the receiver model, in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from ortiva.model import plusargs
from ortiva.records import read_parameters
from ortiva.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "model" / "params" / "tt.txt"
SOURCES = [ROOT / "model" / "ortiva_model.sv", ROOT / "model" / "fsm_tb.sv"]
FIGURES = ("failures", "unknown_outputs")

# Model time step, placed ahead of the file's own 2 ps. At 5 ps every code and
# data bit matches a 2 ps run, in less than half the time.
STEP = "5e-12"
TIME_LIMIT = 900


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{len(found)} lines '{name} = N' in the bench's output, expected one")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", help="work folder when SIGNOFF_DIR is unset")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "cal_fsm.sv"), help="FSM source")
    parser.add_argument("--parameters", default=str(PARAMETERS), help="model parameter file")
    arguments = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    elif arguments.run_dir:
        run_dir = Path(arguments.run_dir).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
    else:
        raise SystemExit("no run folder: set SIGNOFF_DIR or give --run-dir")
    if not run_dir.is_dir():
        raise SystemExit(f"run folder {run_dir} does not exist")

    # Check tools and sources
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SystemExit(f"{tool} is not installed")
    sources = [Path(arguments.rtl).resolve()] + SOURCES
    parameter_path = Path(arguments.parameters).resolve()
    for path in sources + [parameter_path]:
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
    try:
        parameters = read_parameters(parameter_path)
    except WaveError as error:
        raise SystemExit(f"fsm: {error}")

    # Compile with the bench as the only root
    # Without -s, the model file's unused ortiva_model becomes a second root and runs
    # its own analog model alongside, which doubles the run time.
    image = run_dir / "fsm_tb.vvp"
    print("fsm: compiling", flush=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", "fsm_tb", "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (run_dir / "fsm_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("iverilog failed")

    # Run, with the step ahead of the file's own because the first match wins
    print(f"fsm: running the bench with a {float(STEP) * 1e12:g} ps step", flush=True)
    arguments_vvp = [f"+step={STEP}"] + plusargs(parameters)
    log_path = run_dir / "fsm.log"
    lines = []
    timed_out = threading.Event()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image), *arguments_vvp], cwd=run_dir,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # Kill a run that outlives the limit, even one that prints nothing
        timer = threading.Timer(TIME_LIMIT, lambda: (timed_out.set(), process.kill()))
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                lines.append(line)
                if not line.startswith(FIGURES):
                    print("  " + line.rstrip(), flush=True)
            process.wait()
        finally:
            timer.cancel()
            if process.poll() is None:
                process.kill()
                process.wait()
    text = "".join(lines)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"fsm: compile and run took {seconds:.0f} s of CPU", flush=True)
    if timed_out.is_set():
        raise SystemExit(f"vvp ran past {TIME_LIMIT} s, see {log_path}")
    if process.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.MULTILINE):
        raise SystemExit(f"vvp failed (exit {process.returncode}), see {log_path}")

    # Report the figures
    values = {name: figure(text, name) for name in FIGURES}
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
