"""Headroom bench: the least margin above saturation, |V_DS| - |V_DSAT|, of the
saturated devices of the receiver, dark, at code 63 with the threshold on.

Drawn cells come out of extraction with their devices renumbered (X0, X1, ...)
and split per finger, while their nets keep the schematic's names. So each
device is found in the cell netlists by its gate net and its two channel nets,
never by its instance name, and a device drawn as many fingers is judged by its
worst finger. A device whose terminals share one net is a dummy and is skipped.

Run as the command of the `headroom` bench: it writes a deck in $SIGNOFF_DIR
that includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the netlist levels and the
bench's rig, runs ngspice once, and prints margin_mv and source_vsd_mv.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# Where each cell sits in the rig, and the devices judged in it:
# (label, gate net, channel nets). The channel nets are unordered, because
# extraction may swap a MOSFET's drain and source.
INSTANCES = {
    "bias": "xfront.xbias",
    "tia_pair": "xfront.xtia",
    "threshold": "xfront.xthreshold",
    "dac": "xfront.xdac",
    "la_input": "xlimiter.xinput",
}

DEVICES = [
    ("bias", "bias_vb_source", "source_gate", ("vb", "vdd")),
    ("bias", "bias_pbias_sink", "nbias", ("pbias", "vss")),
    ("bias", "bias_gate_sink", "nbias", ("source_gate", "vss")),
    ("bias", "bias_copy_source", "pbias", ("copy", "vdd")),
    ("tia_pair", "tia_m1", "in", ("out", "vss")),
    ("tia_pair", "tia_bleed", "pbias", ("out", "vdd")),
    ("tia_pair", "tia_ml", "inductor_gate", ("vdd", "out")),
    ("tia_pair", "replica_m1", "ref_in", ("ref_out", "vss")),
    ("tia_pair", "replica_bleed", "pbias", ("ref_out", "vdd")),
    ("tia_pair", "replica_ml", "replica_gate", ("vdd", "ref_out")),
    ("threshold", "threshold_mirror", "ith", ("steer", "vss")),
    ("threshold", "threshold_half_lsb", "nbias", ("steer", "vss")),
    ("dac", "dac_source", "pbias", ("ref_in", "vdd")),
] + [
    ("dac", f"dac_sink{bit}", "nbias", (f"sink{bit}", "vss")) for bit in range(6)
] + [
    ("la_input", "la_follower_p", "inp", ("vss", "shiftp")),
    ("la_input", "la_follower_n", "inn", ("vss", "shiftn")),
    ("la_input", "la_follower_source_p", "pgate", ("shiftp", "vdd")),
    ("la_input", "la_follower_source_n", "pgate", ("shiftn", "vdd")),
    ("la_input", "la_gate_sink", "nbias", ("pgate", "vss")),
    ("la_input", "la_pair_p", "shiftp", ("outn", "tail")),
    ("la_input", "la_pair_n", "shiftn", ("outp", "tail")),
    ("la_input", "la_tail", "tail_gate", ("tail", "vss")),
    ("la_input", "la_tail_source", "pgate", ("tail_gate", "vdd")),
]

# The PMOS source of vb, whose V_SD the design holds at 0.2 V (design review R6)
SOURCE_DEVICE = "bias_vb_source"

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)


def read_subcircuits(text):
    """Each subcircuit's MOSFETs as (instance, drain, gate, source, body, model), by cell name.

    Continuation lines are joined and comments dropped. A line that names a kit
    MOSFET but has fewer than four nets before the model is an error."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xm":
            model_index = next((i for i, word in enumerate(words) if MOS_MODEL.fullmatch(word)), None)
            if model_index is None:
                continue
            if model_index != 5:
                raise ValueError(f"cannot read the MOSFET line: {line[:100]}")
            cells[current].append((words[0], words[1], words[2], words[3], words[4], words[model_index]))
    return cells


def find_devices(cells, wanted=DEVICES):
    """For each wanted device, the list of (instance, model) in its cell that match
    its gate and its two channel nets in either order. Dummies, whose drain, gate
    and source share one net, never match. A wanted device with no match is an error."""
    found = {}
    for cell, label, gate, channel in wanted:
        if cell not in cells:
            raise ValueError(f"no subcircuit {cell} in the netlist")
        matches = []
        for instance, drain, gate_net, source, _body, model in cells[cell]:
            if drain == gate_net == source:
                continue
            if gate_net == gate and sorted((drain, source)) == sorted(channel):
                matches.append((instance, model))
        if not matches:
            raise ValueError(f"{label}: no device in {cell} with gate {gate} between {channel[0]} and {channel[1]}")
        found[label] = (cell, matches)
    return found


def probe(cell, instance, model):
    """ngspice's name of the kit MOSFET inside one instance of the rig."""
    return f"@m.{INSTANCES[cell]}.{instance.lower()}.m{model.lower()}"


def control_lines(found):
    """The .control section: one operating point, then a line 'margin LABEL INDEX VALUE VSD' a device."""
    lines = [".control", "set num_threads=1", "op"]
    for label, (cell, matches) in found.items():
        for index, (instance, model) in enumerate(matches):
            name = probe(cell, instance, model)
            lines.append(f"let m = abs({name}[vds]) - abs({name}[vdsat])")
            lines.append(f"let v = abs({name}[vds])")
            lines.append(f"echo margin {label} {index} $&m $&v")
    lines += [".endc", ".end"]
    return lines


def read_margins(log_text, found):
    """The worst margin and its |V_DS| of each wanted device, in V, from the run's log.
    A device missing from the log, or printed with a value that is no number, is an error."""
    worst = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) != 5 or words[0] != "margin":
            continue
        label, margin, vds = words[1], float(words[3]), float(words[4])
        if label not in found:
            raise ValueError(f"margin of an unknown device {label}")
        if label not in worst or margin < worst[label][0]:
            worst[label] = (margin, vds)
    missing = [label for label in found if label not in worst]
    if missing:
        raise ValueError(f"no margin printed for {', '.join(missing)}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rig", default="benches/include/headroom_rig.sp")
    args = parser.parse_args(argv)
    root = Path.cwd()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    found = find_devices(read_subcircuits(Path(netlist).read_text()))
    deck = [
        "* Ortiva headroom, written by ortiva.headroom",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'netlist' / 'frontend.spice'}",
        f".include {root / 'netlist' / 'limiter.spice'}",
        f".include {root / args.rig}",
    ] + control_lines(found)
    deck_path = run_dir / "headroom.sp"
    deck_path.write_text("\n".join(deck) + "\n")
    log_path = run_dir / "headroom.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", log_text, re.MULTILINE):
        sys.stderr.write(log_text[-3000:])
        raise SystemExit(f"ngspice failed on {deck_path}")
    worst = read_margins(log_text, found)
    for label, (margin, vds) in sorted(worst.items(), key=lambda item: item[1][0]):
        count = len(found[label][1])
        print(f"  {label:24s} {margin * 1e3:8.1f} mV above saturation, |V_DS| {vds * 1e3:7.1f} mV, {count} device(s)")
    least = min(worst.values())[0]
    print(f"margin_mv = {least * 1e3:.2f}")
    print(f"source_vsd_mv = {worst[SOURCE_DEVICE][1] * 1e3:.2f}")


if __name__ == "__main__":
    main()
