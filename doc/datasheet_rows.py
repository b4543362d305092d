"""Datasheet table of every row from the last sign-off runs."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

# Rows in datasheet order: (configuration, row, label, source)
EXTRACTED_CORE = "extracted core"
ROWS = [
    ("ortiva", "transimpedance", "Transimpedance, out against ref_out", EXTRACTED_CORE),
    ("ortiva", "bandwidth", "-3 dB bandwidth, 2 pF photodiode", EXTRACTED_CORE),
    ("ortiva", "bandwidth_250", "-3 dB bandwidth, stretch", EXTRACTED_CORE),
    ("ortiva", "peaking", "Peaking", EXTRACTED_CORE),
    ("ortiva", "noise", "Input-referred noise to 180 MHz, from .noise", EXTRACTED_CORE),
    ("ortiva", "phase_margin", "Phase margin, main TIA", EXTRACTED_CORE),
    ("ortiva", "replica_phase_margin", "Phase margin, replica", EXTRACTED_CORE),
    ("ortiva", "residual_offset", "Residual offset after calibration, 8 seeds a corner", EXTRACTED_CORE),
    ("ortiva", "untrimmed_offset", "Offset before trim, 8 seeds a corner (reported)", EXTRACTED_CORE),
    ("ortiva", "cal_cycles", "Calibration cycles after reset release", EXTRACTED_CORE),
    ("ortiva", "cal_reset", "Calibration cycles after a reset in operation and in calibration", EXTRACTED_CORE),
    ("ortiva", "decode", "Bit errors, 127-bit PRBS7 at 15.8 uA", EXTRACTED_CORE),
    ("ortiva", "decode_bits", "Bits compared", EXTRACTED_CORE),
    ("ortiva", "supply_current", "Supply current while decoding", EXTRACTED_CORE),
    ("ortiva", "decode_8ua", "Bit errors at 8 uA peak, 4 uA threshold (stretch)", EXTRACTED_CORE),
    ("ortiva", "model_bandwidth", "Model chain bandwidth against the transistors'", "model and extracted core"),
    ("ortiva", "model_chain_bandwidth", "Model chain bandwidth (own row)", "model"),
    ("ortiva", "fsm_bench", "Failed checks of the FSM bench around the model", "model and RTL"),
    ("ortiva", "fsm_reset", "Unknown FSM outputs after reset", "model and RTL"),
    ("ortiva", "setup_slack", "Worst setup slack of the routed FSM, slow and fast", "routed FSM"),
    ("ortiva", "hold_slack", "Worst hold slack of the routed FSM, slow and fast", "routed FSM"),
    ("ortiva", "route_violations", "Routing violations of the FSM", "routed FSM"),
    ("ortiva", "headroom", "Least margin above saturation (own row)", EXTRACTED_CORE),
    ("ortiva", "vb_source_headroom", "V_SD of vb's PMOS source (own row)", EXTRACTED_CORE),
    ("ortiva", "cal_tracking", "Spread of the own offset over three calibrations (own row)", EXTRACTED_CORE),
    ("ortiva", "powerup_cal_cycles", "Power-up, rst_n released 1 us after a 1 us supply ramp: calibration cycles (own row)", EXTRACTED_CORE),
    ("ortiva", "powerup_decode", "Power-up, rst_n released 1 us after a 1 us supply ramp: bit errors of 32 bits (own row)", EXTRACTED_CORE),
    ("ortiva", "residual_offset_over_temperature", "Residual offset with the code held, read at the far end of the temperature range, 8 seeds a corner (own row)", EXTRACTED_CORE),
    ("ortiva", "comparator_offset", "StrongARM input offset with the limiter as its driver, 8 seeds a corner (own row)", "schematic"),
    ("ortiva", "track_decode", "Tracking: bit errors while the code follows a +1.0 uA dark step (own row)", EXTRACTED_CORE),
    ("ortiva", "track_bits", "Tracking: bits compared (own row)", EXTRACTED_CORE),
    ("ortiva", "track_code_move", "Tracking: final code against the power-up code plus the step (own row, unmet)", EXTRACTED_CORE),
    ("ortiva", "track_gap_once", "Tracking: code steps in the 1 us dark gap (own row)", EXTRACTED_CORE),
    ("ortiva", "track_gap_settled", "Tracking: code steps after the gap's fifth rising edge (own row)", EXTRACTED_CORE),
    ("ortiva", "track_supply_current", "Tracking: supply current (own row)", EXTRACTED_CORE),
    ("ortiva", "tracking_mismatch", "Tracking: balance code of the first la_stage against the power-up code, 8 seeds at tt (own row)", EXTRACTED_CORE),
    ("ortiva", "replica_zt_ratio", "Replica against main transimpedance at 1 MHz (own row)", EXTRACTED_CORE),
    ("tia_pair", "transimpedance_drawn", "tia_pair alone: transimpedance", "extracted layout"),
    ("la_input", "la_input_gain", "la_input alone: gain into la_stage", "extracted layout"),
    ("la_input", "la_input_bandwidth", "la_input alone: bandwidth into la_stage", "extracted layout"),
    ("dac", "dac_monotonic", "dac alone: least step over 64 codes", "extracted layout"),
    ("dac", "dac_dnl", "dac alone: worst differential nonlinearity", "extracted layout"),
]

# Rows of the second range (range high), in their own table
ROWS_RANGE2 = [
    ("ortiva", "range2_transimpedance", "Second range: transimpedance, 4 pF photodiode (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_bandwidth", "Second range: -3 dB bandwidth (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_peaking", "Second range: peaking (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_noise", "Second range: input-referred noise to 180 MHz, from .noise (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_phase_margin", "Second range: phase margin, main TIA (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_replica_phase_margin", "Second range: phase margin, replica (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_replica_zt_ratio", "Second range: replica against main transimpedance (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_residual_offset", "Second range: residual offset after calibration, 8 seeds a corner (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_cal_cycles", "Second range: calibration cycles after the dark reset (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_decode", "Second range: bit errors, 127-bit PRBS7 at 31.6 uA (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_decode_bits", "Second range: bits compared (own row)", EXTRACTED_CORE),
    ("ortiva", "range_change_done_drop", "Range change: clock edges until cal_done falls (own row)", EXTRACTED_CORE),
    ("ortiva", "range_change_code_held", "Range change: code steps until rst_n (own row)", EXTRACTED_CORE),
    ("ortiva", "range2_model_bandwidth", "Second range: model chain bandwidth against the transistors' (own row)", "model and extracted core"),
]


def read_values(folder):
    """Each row's values by where they were taken, from one run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}: run the sign-off first")
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["unit"]))
    return rows


def read_limits(configuration):
    """Each row's limit as text, from a configuration and the file it includes."""
    path = Path("signoff") / f"{configuration}.toml"
    files = [path]
    included = tomllib.loads(path.read_text()).get("include")
    if included:
        files.append(Path(included))
    limits = {}
    for file in files:
        for row in tomllib.loads(file.read_text()).get("spec", []):
            words = []
            if "min" in row:
                words.append(f"at least {row['min']:g}")
            if "max" in row:
                words.append(f"at most {row['max']:g}")
            if not words:
                words.append("reported")
            elif row.get("stretch"):
                words.append("stretch")
            limits[row["name"]] = ", ".join(words)
    return limits


def cell(value):
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--run-name", required=True, help="the run that made the figures, for the caption")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    arguments = parser.parse_args(argv)

    names = {row[0] for row in ROWS + ROWS_RANGE2}
    values = {name: read_values(Path(arguments.runs) / name) for name in names}
    limits = {name: read_limits(name) for name in names}
    second = Path(arguments.out).with_name(Path(arguments.out).stem + "_range2.rst")
    for rows, path in ((ROWS, Path(arguments.out)), (ROWS_RANGE2, second)):
        path.write_text("\n".join(table(rows, values, limits, arguments.run_name)) + "\n")
        print(f"wrote {path} with {len(rows)} rows")


def table(rows, values, limits, run_name):
    """The lines of one list-table of rows."""
    lines = [
        f".. Generated by doc/datasheet_rows.py from the values of {run_name}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 28 12 8 8 8 8 28",
        "",
        "   * - Row",
        "     - Limit",
        "     - Least",
        "     - Typical",
        "     - Greatest",
        "     - Unit",
        "     - Where least and greatest, and the source",
    ]
    for configuration, row, label, source in rows:
        found = values[configuration].get(row)
        if not found:
            raise SystemExit(f"no values of {configuration}:{row} in the runs")
        least = min(found, key=lambda item: item[1])
        greatest = max(found, key=lambda item: item[1])
        typical = [value for where, value, _ in found if where == "tt" or where.startswith("tt ")]
        typical_text = cell(sum(typical) / len(typical)) if typical else "-"
        if len(typical) > 1:
            typical_text += " (mean)"
        if row not in limits[configuration]:
            raise SystemExit(f"no limit of {configuration}:{row} in signoff/")
        lines += [
            f"   * - {label}",
            f"     - {limits[configuration][row]}",
            f"     - {cell(least[1])}",
            f"     - {typical_text}",
            f"     - {cell(greatest[1])}",
            f"     - {found[0][2] or '-'}",
            f"     - {least[0]}; {greatest[0]}; {source}",
        ]
    return lines

if __name__ == "__main__":
    sys.exit(main())
