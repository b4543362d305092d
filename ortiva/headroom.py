"""Saturation margin of the receiver's analog cells."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Cell placements in the rig: subcircuit and instance path
INSTANCES = {
    "bias": ("bias", "xfront.xbias"),
    "tia_pair": ("tia_pair", "xfront.xtia"),
    "threshold": ("threshold", "xfront.xthreshold"),
    "unit_source": ("unit_source", "xfront.xunit"),
    "dac": ("dac", "xfront.xdac"),
    "la_input": ("la_input", "xlimiter.xinput"),
    "stage2": ("la_stage", "xlimiter.xstage2"),
    "stage3": ("la_stage", "xlimiter.xstage3"),
    "out_buffer": ("out_buffer", "xlimiter.xbuffer"),
    "track_stage": ("track_stage", "xlimiter.xtrack"),
    "strongarm": ("strongarm", "xcomparator"),
    "done_buffer": ("done_buffer", "xdone"),
}

# Judged devices: (placement, label, gate net, channel nets)
# Extraction renumbers devices, splits them per finger and may swap drain and
# source, so a device is found by its nets and judged by its worst finger.
# Diodes are saturated by their connection and are not listed, nor is the
# threshold's MHB, which sits in triode under MHA.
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
    ("threshold", "threshold_half_lsb", "unit", ("steer", "half")),
    ("dac", "dac_source", "msd", ("ref_in", "vdd")),
    ("dac", "dac_source_feed", "unit", ("msd", "vss")),
    # The lower device of each series pair in unit_source works in triode by design
    ("unit_source", "unit_copy_1", "nbias", ("copy", "stack1")),
    ("unit_source", "unit_copy_2", "nbias", ("copy", "stack2")),
    ("unit_source", "unit_source", "copy", ("unit", "vdd")),
] + [
    ("dac", f"dac_sink{bit}", "unit", (f"sink{bit}", "vss")) for bit in range(6)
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
] + [
    device
    for stage in ("stage2", "stage3")
    for device in (
        (stage, f"{stage}_pair_p", "inp", ("outn", "tail")),
        (stage, f"{stage}_pair_n", "inn", ("outp", "tail")),
        (stage, f"{stage}_tail", "nbias", ("tail", "vss")),
    )
] + [
    ("out_buffer", "buffer_pair_p", "inp", ("left", "tail")),
    ("out_buffer", "buffer_pair_n", "inn", ("right", "tail")),
    ("out_buffer", "buffer_tail", "nbias", ("tail", "vss")),
    ("out_buffer", "buffer_fold_source", "right", ("fold", "vdd")),
    ("out_buffer", "buffer_pull_up", "left", ("single", "vdd")),
    ("out_buffer", "buffer_pull_down", "fold", ("single", "vss")),
    ("track_stage", "track_pair_p", "gatep", ("outn", "sourcep")),
    ("track_stage", "track_pair_n", "gaten", ("outp", "sourcen")),
] + [
    # The level switches steer a sink's current and are not judged
    ("track_stage", f"track_level_sink{bit}", "nbias", (f"sink{bit}", "vss")) for bit in range(5)
]

POINTS = ("dark", "balance")

# Dark, the limiter clips, so the pairs of la_stage, out_buffer and track_stage are switched
# and the buffer's output sits at a rail. These devices are judged at the
# balance point only. The buffer's inverters are logic and are never judged.
BALANCE_ONLY = {
    "stage2_pair_p", "stage2_pair_n", "stage3_pair_p", "stage3_pair_n",
    "buffer_pair_p", "buffer_pair_n", "buffer_pull_up", "buffer_pull_down",
    "track_pair_p", "track_pair_n",
}

# The StrongARM idles with evaluate held low by busy, and done_buffer's
# inverters sit at a rail, so neither cell has a saturated device. Every device
# of both is read at both points, and one that conducts in saturation fails the
# run, because it would need a row in DEVICES.
IDLE_CELLS = ("strongarm", "done_buffer")
IDLE_CURRENT = 1e-6

# The PMOS source of vb, whose V_SD the design holds at 0.2 V (design review R6)
SOURCE_DEVICE = "bias_vb_source"

# Bisection of the photocurrent for the limiter's balance
BALANCE_HIGH = 40e-6
BALANCE_STEP = 5e-9
BALANCE_MISS = 0.02

# Transient that settles the latch at each point
SETTLE_STEP = 50e-12
SETTLE_TIME = 3e-9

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


def subcircuit(cells, placement):
    """The MOSFETs of the subcircuit placed as placement."""
    name = INSTANCES[placement][0]
    if name not in cells:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return cells[name]


def find_devices(cells, wanted=DEVICES):
    """For each wanted device, its placement and the list of (instance, model) that
    match its gate and its two channel nets in either order. Dummies, whose drain,
    gate and source share one net, never match. A wanted device with no match is an error."""
    found = {}
    for placement, label, gate, channel in wanted:
        matches = []
        for instance, drain, gate_net, source, _body, model in subcircuit(cells, placement):
            if drain == gate_net == source:
                continue
            if gate_net == gate and sorted((drain, source)) == sorted(channel):
                matches.append((instance, model))
        if not matches:
            raise ValueError(f"{label}: no device in {placement} with gate {gate} between {channel[0]} and {channel[1]}")
        found[label] = (placement, matches)
    return found


def find_idle(cells, placements=IDLE_CELLS):
    """Every MOSFET of the idle cells as {name: (placement, instance, model)}. A cell with none is an error."""
    idle = {}
    for placement in placements:
        devices = [device for device in subcircuit(cells, placement) if not device[1] == device[2] == device[3]]
        if not devices:
            raise ValueError(f"no MOSFET in {placement}")
        for instance, _drain, _gate, _source, _body, model in devices:
            idle[f"{placement}.{instance}"] = (placement, instance, model)
    return idle


def probe(placement, instance, model):
    """ngspice's name of the kit MOSFET inside one placement in the rig."""
    return f"@m.{INSTANCES[placement][1]}.{instance.lower()}.m{model.lower()}"


def judged_points(label):
    return ("balance",) if label in BALANCE_ONLY else POINTS


def print_lines(point, found, idle):
    """Lines 'margin POINT LABEL INDEX MARGIN VDS' and 'idle POINT NAME ID VDS VDSAT' for one point."""
    lines = []
    for label, (placement, matches) in found.items():
        if point not in judged_points(label):
            continue
        for index, (instance, model) in enumerate(matches):
            name = probe(placement, instance, model)
            lines.append(f"let m = abs({name}[vds]) - abs({name}[vdsat])")
            lines.append(f"let v = abs({name}[vds])")
            lines.append(f"echo margin {point} {label} {index} $&m $&v")
    for name, (placement, instance, model) in idle.items():
        device = probe(placement, instance, model)
        lines.append(f"let i = abs({device}[id])")
        lines.append(f"let v = abs({device}[vds])")
        lines.append(f"let s = abs({device}[vdsat])")
        lines.append(f"echo idle {point} {name} $&i $&v $&s")
    return lines


def balance_lines():
    """Bisection of iphoto until limit_p and limit_n balance, as in the noise bench.

    Values that outlive an operating point are kept in the const plot."""
    return [
        "setplot const",
        "let low = 0",
        f"let high = {BALANCE_HIGH:g}",
        "alter iphoto dc = low",
        "op",
        "let side = v(limit_p) gt v(limit_n)",
        "set last = $curplot",
        "setplot const",
        "let low_side = {$last}.side",
        f"while high - low gt {BALANCE_STEP:g}",
        "  setplot const",
        "  let middle = (low + high) / 2",
        "  alter iphoto dc = middle",
        "  op",
        "  let side = v(limit_p) gt v(limit_n)",
        "  set last = $curplot",
        "  setplot const",
        "  let this_side = {$last}.side",
        "  if this_side eq low_side",
        "    let low = middle",
        "  else",
        "    let high = middle",
        "  end",
        "end",
        "setplot const",
        "let balance = (low + high) / 2",
        "alter iphoto dc = balance",
        "op",
        "let miss = v(limit_p) - v(limit_n)",
        "let balance_ua = const.balance * 1e6",
        "echo balance $&balance_ua $&miss",
    ]


def control_lines(found, idle):
    """The .control section: dark, then the balance point, each printed for every device it judges.

    Each point is read at the end of a transient, because an operating point
    leaves the StrongARM's latch metastable. The rig's .ic holds it in the
    dark state for the transient's operating point."""
    settle = f"tran {SETTLE_STEP:g} {SETTLE_TIME:g}"
    lines = [".control", "set num_threads=1", settle]
    lines += print_lines("dark", found, idle)
    lines += balance_lines()
    lines += [settle]
    lines += print_lines("balance", found, idle)
    lines += [".endc", ".end"]
    return lines


def number(word, line):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number in: {line}")
    return value


def tagged_lines(log_text, tag, length=6):
    """Each log line that starts with tag, with its words. A tagged line of another length is an error."""
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != length:
            raise ValueError(f"cannot read the {tag} line: {line}")
        yield line, words


def read_margins(log_text, found):
    """Each wanted device's worst margin, its least |V_DS| and the point of that margin, as
    (margin, vds, point) in V. A device missing from the print of a point that judges it, or printed with a
    value that is no number, is an error."""
    worst, printed = {}, set()
    for line, words in tagged_lines(log_text, "margin"):
        point, label = words[1], words[2]
        if label not in found or point not in judged_points(label):
            raise ValueError(f"margin of {label} at {point}, which is not judged there")
        margin, vds = number(words[4], line), number(words[5], line)
        printed.add((label, point))
        if label not in worst:
            worst[label] = (margin, vds, point)
        elif margin < worst[label][0]:
            worst[label] = (margin, min(vds, worst[label][1]), point)
        else:
            worst[label] = (worst[label][0], min(vds, worst[label][1]), worst[label][2])
    missing = [f"{label} at {point}" for label in found for point in judged_points(label) if (label, point) not in printed]
    if missing:
        raise ValueError(f"no margin printed for {', '.join(missing)}")
    return worst


def read_idle(log_text, idle, limit=IDLE_CURRENT):
    """Check that no device of the idle cells conducts in saturation at either point.

    A device missing from either point's print is an error."""
    printed = set()
    for line, words in tagged_lines(log_text, "idle"):
        point, name = words[1], words[2]
        if name not in idle or point not in POINTS:
            raise ValueError(f"idle line of an unknown device or point: {line}")
        current, vds, vdsat = (number(word, line) for word in words[3:])
        if current > limit and vds > vdsat:
            raise ValueError(f"{name} conducts {current * 1e6:.2f} uA in saturation at {point}: "
                             "a latch left at its metastable point, or a device to judge in DEVICES")
        printed.add((name, point))
    missing = [f"{name} at {point}" for name in idle for point in POINTS if (name, point) not in printed]
    if missing:
        raise ValueError(f"no idle line printed for {', '.join(missing)}")


def read_balance(log_text, miss=BALANCE_MISS):
    """The photocurrent of the balance point, in uA. A bisection that left the limiter unbalanced is an error."""
    lines = [line for line in log_text.splitlines() if line.startswith("balance ")]
    if len(lines) != 1 or len(lines[0].split()) != 3:
        raise ValueError("no single balance line in the log")
    current, difference = (number(word, lines[0]) for word in lines[0].split()[1:])
    if abs(difference) > miss:
        raise ValueError(f"the limiter is {difference * 1e3:.1f} mV off balance at {current:.3f} uA: "
                         "the bisection did not bracket the balance point")
    return current


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rig", default="benches/include/headroom_rig.sp")
    args = parser.parse_args(argv)
    root = Path.cwd()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # Find the devices and write the deck
    cells = read_subcircuits(Path(netlist).read_text())
    found = find_devices(cells)
    idle = find_idle(cells)
    print(f"headroom: {sum(len(matches) for _, matches in found.values())} devices under {len(found)} labels, "
          f"{len(idle)} idle devices")
    deck = [
        "* Ortiva headroom, written by ortiva.headroom",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'netlist' / 'frontend.spice'}",
        f".include {root / 'netlist' / 'limiter.spice'}",
        f".include {root / args.rig}",
    ] + control_lines(found, idle)
    deck_path = run_dir / "headroom.sp"
    deck_path.write_text("\n".join(deck) + "\n")

    # Run dark and at the balance point
    print(f"headroom: running {deck_path}")
    # Keep ngspice's notes out of the printed lines, which they would split
    log_path, notes_path = run_dir / "headroom.log", run_dir / "headroom_notes.log"
    with open(log_path, "w") as log, open(notes_path, "w") as notes:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, stdout=log, stderr=notes)
    log_text, notes_text = log_path.read_text(), notes_path.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", log_text + "\n" + notes_text, re.MULTILINE):
        sys.stderr.write(log_text[-3000:] + notes_text[-2000:])
        raise SystemExit(f"ngspice failed on {deck_path}")

    # Read and report
    balance = read_balance(log_text)
    read_idle(log_text, idle)
    worst = read_margins(log_text, found)
    print(f"headroom: limiter balanced at {balance:.3f} uA, no idle device conducts in saturation")
    for label, (margin, vds, point) in sorted(worst.items(), key=lambda item: item[1][0]):
        count = len(found[label][1])
        print(f"  {label:24s} {margin * 1e3:8.1f} mV above saturation at {point:7s}, "
              f"least |V_DS| {vds * 1e3:7.1f} mV, {count} device(s)")
    least = min(worst.values())[0]
    print(f"margin_mv = {least * 1e3:.2f}")
    print(f"source_vsd_mv = {worst[SOURCE_DEVICE][1] * 1e3:.2f}")
    print(f"balance_ua = {balance:.3f}")


if __name__ == "__main__":
    main()
