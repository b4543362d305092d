"""Model bench: block fits, the receiver model and its chain bandwidth."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# Hold numpy to one BLAS thread, set before it loads. The step record's Fourier
# sum takes four times the CPU on eight threads and finishes no sooner.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from ortiva import fit
from ortiva.bandwidth import response_figures
from ortiva.step_response import read_record, step_bandwidth
from ortiva.waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Range:
    """A photodiode range: its parameters' prefix, photodiode, the bench's
    threshold, the chain balance's upper bound and the range pin."""
    prefix: str
    capacitance: float
    threshold: float
    top: float
    high: bool


# Photodiode ranges. The second has twice the area and the threshold, and R_F halved.
FIRST_RANGE = Range(prefix="", capacitance=2e-12, threshold=7.9e-6, top=16e-6, high=False)
SECOND_RANGE = Range(prefix="range2_", capacitance=4e-12, threshold=15.8e-6, top=32e-6, high=True)
RANGES = (FIRST_RANGE, SECOND_RANGE)

# Series resistance of the photodiode in both ranges
PD_RESISTANCE = 100.0

# Model run: time step, record and the small step of light
MODEL_STEP = 2e-12
SAMPLE_NS = 0.01
SETTLE_NS = 400
RECORD_NS = 600
STEP_CURRENT = 0.02e-6

SUPPLY = """\
vsupply vdd 0 {vdd}
ibias_source vdd ibias 20u
rbias_shunt vdd ibias 100meg
ith_source vdd ith {threshold}
rth_shunt vdd ith 100meg
"""

SUPPLY_AND_BIAS = SUPPLY + """\
xbias ibias vb pbias nbias vdd 0 bias
"""

CODE_DRIVE = """\
vcode5 code5_drive 0 {vdd}
rcode5 code5_drive code5 100
vcode4 code4_drive 0 0
rcode4 code4_drive code4 100
vcode3 code3_drive 0 0
rcode3 code3_drive code3 100
vcode2 code2_drive 0 0
rcode2 code2_drive code2 100
vcode1 code1_drive 0 0
rcode1 code1_drive code1 100
vcode0 code0_drive 0 0
rcode0 code0_drive code0 100
vbusy busy_drive 0 0
rbusy busy_drive busy 100
vrange range_drive 0 {range_level}
rrange range_drive range 100
"""

# Block decks load the front end with la_input alone. The buffer's tail pulls
# nbias, which sets pbias and vb, so with the whole limiter balanced behind
# them the open-loop and pick-up runs would take in a loop through the bias
# lines that the model leaves out.
INPUT_LOAD = """\
xinput out ref_out stage1_p stage1_n nbias vdd 0 la_input
cwire_stage1_p stage1_p 0 7f
cwire_stage1_n stage1_n 0 7f
"""

TIA_OPEN = SUPPLY_AND_BIAS + CODE_DRIVE + """\
xtia in ref_in out ref_out fb ref_fb vb pbias range vdd 0 tia_pair
ibalance in 0 {balance}
xthreshold ith busy ref_in unit vdd 0 threshold
xunit nbias unit vdd 0 unit_source
xdac code5 code4 code3 code2 code1 code0 ref_in unit vdd 0 dac
cwire_in in 0 20f
cwire_ref_in ref_in 0 20f
cwire_out out 0 10f
cwire_ref_out ref_out 0 10f
""" + INPUT_LOAD + """\
* Loops shut at DC through 1 GH, open at AC, R_F returns to AC ground
lshut in fb_ground 1g
vfeedback fb_ground fb 0
cfeedback fb_ground 0 1
lshut_ref ref_in ref_fb_ground 1g
vfeedback_ref ref_fb_ground ref_fb 0
cfeedback_ref ref_fb_ground 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive in 1
vdrive_ref drive_ref 0 dc 0 ac 0
cdrive_ref drive_ref ref_in 1

.control
set num_threads=1
op
echo operating $&v(out) $&v(ref_out)

* Main loop open, then the replica's
set wr_singlescale
set wr_vecnames
ac dec 20 100k 20g
let gain = v(out) / v(in)
let admittance = -i(vdrive) / v(in)
let feedback = v(out) / i(vfeedback)
wrdata {prefix}tia_open.txt gain admittance feedback
alter vdrive ac = 0
alter vdrive_ref ac = 1
ac dec 20 100k 20g
let gain = v(ref_out) / v(ref_in)
let admittance = -i(vdrive_ref) / v(ref_in)
let feedback = v(ref_out) / i(vfeedback_ref)
wrdata {prefix}replica_open.txt gain admittance feedback
.endc
.end
"""

REPLICA_CURRENTS = SUPPLY_AND_BIAS + CODE_DRIVE + """\
xthreshold ith busy ref_in unit vdd 0 threshold
xunit nbias unit vdd 0 unit_source
xdac code5 code4 code3 code2 code1 code0 ref_in unit vdd 0 dac
vhold ref_in 0 {ref_in}

.control
set num_threads=1
* Calibrating: threshold off, code 32, then 0 and 63
alter vbusy dc = {vdd}
op
echo drawn mid $&i(vhold)
alter vcode5 dc = 0
op
echo drawn code0 $&i(vhold)
alter vcode5 dc = {vdd}
alter vcode4 dc = {vdd}
alter vcode3 dc = {vdd}
alter vcode2 dc = {vdd}
alter vcode1 dc = {vdd}
alter vcode0 dc = {vdd}
op
echo drawn code63 $&i(vhold)
* Threshold on at code 32, at the bench's current and at half of it
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vbusy dc = 0
op
echo drawn threshold_full $&i(vhold)
alter ith_source dc = {half_threshold}
op
echo drawn threshold_half $&i(vhold)
.endc
.end
"""

LEVEL_DRIVE = """\
vchop chop_drive 0 0
rchop chop_drive chop 100
vlevel4 level4_drive 0 {vdd}
rlevel4 level4_drive level4 100
vlevel3 level3_drive 0 0
rlevel3 level3_drive level3 100
vlevel2 level2_drive 0 0
rlevel2 level2_drive level2 100
vlevel1 level1_drive 0 0
rlevel1 level1_drive level1 100
vlevel0 level0_drive 0 0
rlevel0 level0_drive level0 100
"""

# Tracking comparator enabled, as while tracking, or idle, as with track low
TRACK_ENABLED = """\
vtrack_en track_en_drive 0 {vdd}
rtrack_en track_en_drive track_en 100
"""

TRACK_IDLE = """\
vtrack_en track_en_drive 0 0
rtrack_en track_en_drive track_en 100
"""

# Tracking stage on the first la_stage's outputs, with its own comparator, as in the receiver
TRACK_LOAD = """\
xtrack stage2_p stage2_n chop level4 level3 level2 level1 level0 track_p track_n nbias vdd 0 track_stage
cwire_track_p track_p 0 5f
cwire_track_n track_n 0 5f
xtrack_comparator track_p track_n vdd track_en track_decision vdd 0 strongarm
ctrack_decision track_decision 0 5f
"""

# The whole limiter as the front end's load, with track low: chop low, level 16
LIMITER_LOAD = LEVEL_DRIVE + TRACK_IDLE + """\
xlimiter out ref_out limit_p limit_n data chop level4 level3 level2 level1 level0 track_p track_n nbias vdd 0 limiter
xcomparator limit_p limit_n vdd busy decision vdd 0 strongarm
xtrack_comparator track_p track_n vdd track_en track_decision vdd 0 strongarm
cdata data 0 50f
cdecision decision 0 5f
ctrack_decision track_decision 0 5f
"""

LIMITER = SUPPLY_AND_BIAS + """\
vbusy busy 0 0
vcommon common 0 {common}
vdifference difference 0 dc 0 ac 1 pulse(-0.05 0.05 1n 50p 50p 10n 20n)
eplus inp common difference 0 0.5
eminus inn common difference 0 -0.5
xinput inp inn stage1_p stage1_n nbias vdd 0 la_input
xstage2 stage1_p stage1_n stage2_p stage2_n nbias vdd 0 la_stage
xstage3 stage2_p stage2_n limit_p limit_n nbias vdd 0 la_stage
xbuffer limit_p limit_n data nbias vdd 0 out_buffer
cwire_stage1_p stage1_p 0 7f
cwire_stage1_n stage1_n 0 7f
cwire_stage2_p stage2_p 0 10f
cwire_stage2_n stage2_n 0 10f
cwire_out_p limit_p 0 5f
cwire_out_n limit_n 0 5f
xcomparator limit_p limit_n vdd busy decision vdd 0 strongarm
cdata data 0 50f
cdecision decision 0 5f
""" + LEVEL_DRIVE + TRACK_IDLE + TRACK_LOAD + """\

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 20g
let stage1 = (v(stage1_p) - v(stage1_n)) / v(difference)
let stage2 = (v(stage2_p) - v(stage2_n)) / (v(stage1_p) - v(stage1_n))
let stage3 = (v(limit_p) - v(limit_n)) / (v(stage2_p) - v(stage2_n))
wrdata limiter_ac.txt stage1 stage2 stage3
* Clipped swing of each stage, driven hard both ways
alter vdifference dc = 0.3
op
echo clip high $&v(stage1_p) $&v(stage1_n) $&v(stage2_p) $&v(stage2_n) $&v(limit_p) $&v(limit_n)
alter vdifference dc = -0.3
op
echo clip low $&v(stage1_p) $&v(stage1_n) $&v(stage2_p) $&v(stage2_n) $&v(limit_p) $&v(limit_n)
* Buffer delay from the limiter's zero crossing to data at half the supply
alter vdifference dc = 0
tran 5p 4n
let limit = v(limit_p) - v(limit_n)
meas tran limit_cross when limit=0 rise=1
meas tran data_cross when v(data)={half} rise=1
echo buffer $&limit_cross $&data_cross
.endc
.end
"""

# Level codes of the tracking stage, every one balanced with chop low and a few with chop high
LEVEL_CODES = range(32)
CHOP_CODES = (0, 8, 16, 24, 31)

# The level at which tracking starts, as in rtl/cal_fsm.sv, and the servo's bound in volts
LEVEL_START = 16
SERVO_BOUND = 0.999


def level_points(vdd):
    """ngspice lines that balance the stage at every level code and chop state."""
    lines = []
    for chop, codes in ((0, LEVEL_CODES), (1, CHOP_CODES)):
        lines.append(f"alter vchop dc = {vdd if chop else 0}")
        lines.append(f"alter vservo_sign dc = {-1 if chop else 1}")
        for code in codes:
            for bit in range(5):
                lines.append(f"alter vlevel{bit} dc = {vdd if (code >> bit) & 1 else 0}")
            lines.append("op")
            lines.append(f"echo level {chop} {code} $&v(difference) $&v(track_p) $&v(track_n)")
    return "\n".join(lines)


TRACK_INPUT = """\
* Input about the common mode of a balanced la_stage output
xcommon common common common common_n nbias vdd 0 la_stage
eplus drive_p common difference 0 0.5
eminus drive_n common difference 0 -0.5
rdrive_p drive_p stage2_p 100
rdrive_n drive_n stage2_n 100
"""

# The input that balances the outputs comes from a servo of gain 1e4, bounded to
# 1 V, because a DC sweep for each code costs a gmin step at every point.
TRACK_LEVELS = SUPPLY_AND_BIAS + LEVEL_DRIVE + TRACK_ENABLED + TRACK_INPUT + TRACK_LOAD + """\
vservo_sign servo_sign 0 1
bservo difference 0 V = tanh(1e4 * v(servo_sign) * (v(track_n) - v(track_p)))

.control
set num_threads=1
op
echo common $&v(common)

* Balance the stage at every level code, chop low then high
{points}
.endc
.end
"""

TRACK_AC = SUPPLY_AND_BIAS + LEVEL_DRIVE + TRACK_ENABLED + TRACK_INPUT + TRACK_LOAD + """\
vdifference difference 0 dc {balance} ac 1

.control
set num_threads=1
op
echo balanced $&v(track_p) $&v(track_n)

* Small-signal response at level 16 with the outputs balanced
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
let track = (v(track_p) - v(track_n)) / (v(stage2_p) - v(stage2_n))
wrdata track_ac.txt track
.endc
.end
"""

FRONT_END = """\
cphoto cathode 0 {photodiode}
rphoto cathode pd 100
xfront pd ith ibias busy code5 code4 code3 code2 code1 code0 range out ref_out nbias vdd 0 frontend
"""

CHAIN = SUPPLY + CODE_DRIVE + """\
iphoto cathode 0 dc 0 ac 1
""" + FRONT_END + LIMITER_LOAD + """\

.control
set num_threads=1
* Every point falls back to gmin stepping in this deck: go there at once
option noopiter

* Balance the limiter with the photocurrent, by bisection to 2 nA
setplot const
let low = 0
let high = {top}
alter iphoto dc = low
op
let side = v(limit_p) gt v(limit_n)
set last = $curplot
setplot const
let low_side = {{$last}}.side
while high - low gt 2n
  setplot const
  let middle = (low + high) / 2
  alter iphoto dc = middle
  op
  let side = v(limit_p) gt v(limit_n)
  set last = $curplot
  setplot const
  let this_side = {{$last}}.side
  if this_side eq low_side
    let low = middle
  else
    let high = middle
  end
end
setplot const
let balance = (low + high) / 2
alter iphoto dc = balance
op
echo balanced $&balance $&v(out) $&v(ref_out) $&v(xfront.ref_in)

* Chain response from the photocurrent to the limiter output
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
let chain = v(limit_p) - v(limit_n)
wrdata {prefix}chain_ac.txt chain
.endc
.end
"""

PICKUP = SUPPLY + CODE_DRIVE + """\
iphoto cathode 0 dc {balance} ac 1
""" + FRONT_END + INPUT_LOAD + """\

.control
set num_threads=1
option noopiter
op
echo operating $&v(out) $&v(ref_out)

* Replica output against the main output, both loops closed
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
let coupling = v(ref_out) / v(out)
wrdata {prefix}pickup_ac.txt coupling
.endc
.end
"""

# Model and step bench sources, in compile order
SOURCES = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "model" / "ortiva_model.sv", ROOT / "model" / "step_tb.sv"]

# Bounds on the second range's R_F as a share of the first range's
FEEDBACK_SHARE = (0.4, 0.6)


def microamps(value):
    return f"{value * 1e6:g}u"


def render(template, setting, **values):
    """A deck's text in one range. The limiter and tracking decks take the first
    range, whose threshold source they hold but leave unconnected."""
    return template.format(
        prefix=setting.prefix,
        photodiode=f"{setting.capacitance * 1e12:g}p",
        threshold=microamps(setting.threshold),
        half_threshold=microamps(setting.threshold / 2),
        top=microamps(setting.top),
        range_level=values["vdd"] if setting.high else 0,
        **values)


def run_deck(run_dir, name, body, includes):
    """Write a deck in the run folder and run ngspice on it; return its log."""
    deck = [f"* Ortiva model bench: {name}"] + [f".include {path}" for path in includes] + [body]
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text("\n".join(deck))
    log_path = run_dir / f"{name}.log"
    notes_path = run_dir / f"{name}.notes"
    print(f"model: running {name}", flush=True)

    # Keep ngspice's notes apart, because a note on stderr can land inside an echoed line
    with open(log_path, "w") as log, open(notes_path, "w") as notes:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, stdout=log, stderr=notes,
                                timeout=1800)
    text = log_path.read_text()
    everything = text + notes_path.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", everything, re.MULTILINE):
        sys.stderr.write(everything[-3000:])
        raise SystemExit(f"ngspice failed on {deck_path}")
    return text


def echoed(log, key, count):
    """The numbers of the one line 'KEY v1 v2 ...' of a log."""
    found = [line.split()[len(key.split()):] for line in log.splitlines() if line.split()[:len(key.split())] == key.split()]
    if len(found) != 1:
        raise WaveError(f"{len(found)} lines '{key}' in the log, expected one")
    try:
        values = [float(word) for word in found[0]]
    except ValueError:
        raise WaveError(f"line '{key}' holds no numbers: {' '.join(found[0])}") from None
    if len(values) != count:
        raise WaveError(f"line '{key}' holds {len(values)} numbers, expected {count}")
    return values


def open_loop(path):
    waves = read_wrdata(path, columns=["gain", "admittance", "feedback"], min_rows=20)
    return waves.scale, waves["gain"], waves["admittance"], waves["feedback"]


def fit_tia(path):
    """Main TIA: open-loop gain, input capacitance and R_F."""
    frequency, gain, admittance, feedback = open_loop(path)
    parameters = fit.amplifier(frequency, gain)
    capacitance = fit.input_capacitance(frequency, admittance, gain)
    network = fit.feedback_capacitance(frequency, feedback)
    return {
        "tia_a0": parameters["a0"],
        "tia_zero_hz": parameters["zero_hz"],
        "tia_natural_hz": parameters["natural_hz"],
        "tia_q": parameters["q"],
        "tia_c_gs": capacitance["c_gs"],
        "tia_c_gd": capacitance["c_gd"],
        "tia_r_f": network["r_f"],
        "tia_c_f": network["c_f"],
    }, (parameters["fit_error"], capacitance["fit_error"], network["fit_error"])


def fit_replica(path):
    """Replica: its closed-loop transimpedance from the measured open loop and
    feedback (R_FR with the capacitor across it), as one pole."""
    frequency, gain, admittance, feedback = open_loop(path)
    closed = -gain / (admittance - (1 - gain) / feedback)
    stage = fit.first_order(frequency, closed)
    return {"replica_zt": stage["gain"], "replica_pole_hz": stage["pole_hz"]}


def fit_currents(log, threshold):
    """DAC step and mid-scale current, and the threshold's copy of ith, drawn from
    ref_in, with ith at the range's threshold and at half of it."""
    drawn = {name: -echoed(log, f"drawn {name}", 1)[0]
             for name in ("mid", "code0", "code63", "threshold_full", "threshold_half")}
    lsb = (drawn["code63"] - drawn["code0"]) / 63
    if lsb <= 0:
        raise WaveError(f"the DAC does not draw more current as the code rises ({lsb:g} A a step)")
    on_full = drawn["threshold_full"] - drawn["mid"]
    on_half = drawn["threshold_half"] - drawn["mid"]
    ratio = (on_full - on_half) / (threshold / 2)
    return {
        "dac_lsb": lsb,
        "dac_mid": drawn["mid"],
        "threshold_ratio": ratio,
        "threshold_fixed": on_full - ratio * threshold,
    }


def fit_limiter(run_dir, log):
    """Gain, pole and clipped swing of each stage, and the buffer's delay."""
    waves = read_wrdata(run_dir / "limiter_ac.txt", columns=["stage1", "stage2", "stage3"], min_rows=20)
    high = echoed(log, "clip high", 6)
    low = echoed(log, "clip low", 6)
    parameters = {}
    for stage in range(3):
        figures = fit.first_order(waves.scale, waves[f"stage{stage + 1}"])
        swing_high = high[2 * stage] - high[2 * stage + 1]
        swing_low = low[2 * stage + 1] - low[2 * stage]
        if swing_high <= 0 or swing_low <= 0:
            raise WaveError(f"stage {stage + 1} does not clip to the sign of its input")
        parameters[f"stage{stage + 1}_gain"] = figures["gain"]
        parameters[f"stage{stage + 1}_pole_hz"] = figures["pole_hz"]
        parameters[f"stage{stage + 1}_clip"] = (swing_high + swing_low) / 2
    limit_cross, data_cross = echoed(log, "buffer", 2)
    if not 0 < data_cross - limit_cross < 2e-9:
        raise WaveError(f"buffer delay {1e9 * (data_cross - limit_cross):.3f} ns is out of range")
    parameters["buffer_delay"] = data_cross - limit_cross
    return parameters


def level_crossings(log):
    """Input that balances the tracking stage at each chop state and level code,
    from the servo's echo lines. A point whose outputs still differ with the servo
    at its bound lies beyond the stage's reach and is returned as None; any other
    point that stays off balance is refused."""
    crossings = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["level"]:
            continue
        try:
            chop, code = int(words[1]), int(words[2])
            difference, plus, minus = map(float, words[3:])
        except ValueError:
            raise WaveError(f"unreadable level line '{line}'") from None
        if abs(plus - minus) <= 1e-3:
            crossings[chop, code] = difference
        elif abs(difference) >= SERVO_BOUND:
            crossings[chop, code] = None
        else:
            raise WaveError(f"the tracking stage stays {1e3 * (plus - minus):.2f} mV off balance"
                            f" at code {code}, chop {chop}, with the servo inside its bound")
    missing = [(chop, code) for chop, codes in ((0, LEVEL_CODES), (1, CHOP_CODES)) for code in codes
               if (chop, code) not in crossings]
    if missing:
        raise WaveError(f"no balance at {len(missing)} level points, the first chop {missing[0][0]}"
                        f" code {missing[0][1]}")
    return crossings


def fit_levels(log):
    """The tracking stage's level at every code, as a table.

    The level at each code is the input at which the outputs cross with chop
    low. The degenerated pair compresses as the level current grows, and at the
    slow corners the top codes ask for more current than the pair can steer, so
    the outputs never cross there: those codes must be the top ones, take the
    servo's bound as their level (a comparator that never reads above), and at
    least the start code must balance. With chop high the crossing must mirror
    chop low's, within a tenth of a level step, because the chopper turns the
    input over ahead of the stage."""
    common = echoed(log, "common", 1)[0]
    if not 0.2 < common < 1.7:
        raise WaveError(f"the input common mode sits at {common:.3f} V")
    crossings = level_crossings(log)
    reached = [code for code in LEVEL_CODES if crossings[0, code] is not None]
    top = max(reached, default=-1)
    if reached != list(range(top + 1)) or top < LEVEL_START:
        raise WaveError(f"the tracking stage balances at codes {reached}: they must run from 0 to at least"
                        f" {LEVEL_START} with none missing")
    levels = [crossings[0, code] for code in range(top + 1)]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise WaveError("the level does not rise at every code")
    step = (levels[-1] - levels[0]) / top
    mirror = []
    for code in CHOP_CODES:
        if (code <= top) != (crossings[1, code] is not None):
            raise WaveError(f"at code {code} chop high {'fails to balance' if code <= top else 'balances'}"
                            " where chop low does not")
        if code <= top:
            mirror.append((crossings[0, code] + crossings[1, code]) / 2)
    if max(map(abs, mirror)) > 0.1 * step:
        raise WaveError("the chopper does not turn the input over: chop high crosses at"
                        f" {', '.join(f'{1e3 * crossings[1, code]:.1f}' for code in CHOP_CODES if code <= top)} mV")
    parameters = {f"track_level_{code:02d}": levels[code] if code <= top else SERVO_BOUND for code in LEVEL_CODES}
    figures = {"levels": levels, "top": top, "chop_mirror": max(mirror, key=abs)}
    return parameters, figures


def fit_track_response(run_dir, log):
    """Gain and pole of the tracking stage at level 16, balanced."""
    plus, minus = echoed(log, "balanced", 2)
    if abs(plus - minus) > 1e-3:
        raise WaveError(f"the tracking stage's outputs differ by {1e3 * (plus - minus):.2f} mV at its crossing")
    waves = read_wrdata(run_dir / "track_ac.txt", columns=["track"], min_rows=20)
    stage = fit.first_order(waves.scale, waves["track"])
    return {"track_gain": stage["gain"], "track_pole_hz": stage["pole_hz"]}


def chain_bandwidth(path):
    waves = read_wrdata(path, columns=["chain"], min_rows=20)
    return response_figures(waves.scale, waves["chain"], reference=1e6)["bw_mhz"]


def fit_coupling(path, low=1e6, high=3e9):
    """The replica output's response to the main output through the shared bias
    lines, from the front end with both loops closed and la_input as its load,
    as a ratio of two quadratics in s."""
    waves = read_wrdata(path, columns=["coupling"], min_rows=20)
    band = (waves.scale >= low) & (waves.scale <= high)
    numerator, denominator = fit.fit_rational(waves.scale[band], waves["coupling"][band], zeros=2, poles=2)
    if denominator[1] <= 0 or denominator[2] <= 0:
        raise WaveError("the coupling fit has an unstable pole")
    error = np.abs(fit.evaluate(numerator, denominator, waves.scale[band]) - waves["coupling"][band]).max()
    parameters = {f"coupling_b{k}": float(numerator[k]) for k in range(3)}
    parameters.update({f"coupling_a{k}": float(denominator[k]) for k in (1, 2)})
    return parameters, error


def check_operating_point(found, expected, tolerance=1e-3):
    """A block deck's out and ref_out must sit within a millivolt of the chain's balance."""
    for name, value, target in zip(("out", "ref_out"), found, expected):
        if abs(value - target) > tolerance:
            raise WaveError(f"{name} sits at {value:.4f} V in the block deck, {target:.4f} V in the chain")


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def compile_model(run_dir):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SystemExit(f"{tool} is not installed")
    image = run_dir / "model_step.vvp"
    print("model: compiling the model", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)], check=True)
    return image


def run_model(image, run_dir, parameters, setting):
    """Run the model's step bench in one range; return its bandwidth in MHz."""
    record = run_dir / f"{setting.prefix}model_step.txt"
    print(f"model: running the step bench{' in the second range' if setting.high else ''}", flush=True)
    arguments = plusargs(parameters) + [
        f"+threshold_current={setting.threshold}", f"+step_current={STEP_CURRENT}",
        f"+settle_ns={SETTLE_NS}", f"+record_ns={RECORD_NS}", f"+sample_ns={SAMPLE_NS}",
        f"+range={int(setting.high)}", f"+record={record.name}",
    ]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=run_dir, capture_output=True,
                            text=True, timeout=1800)
    (run_dir / f"{setting.prefix}model_step.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit("the model's step bench failed")
    time, output = read_record(record)
    return step_bandwidth(time, output, STEP_CURRENT)["bw_mhz"]


def simulate_front_end(run_dir, supply, includes, setting):
    """Balance the chain in one range, then run the front end's block decks at
    that balance; return the chain's output levels and the currents' log."""
    def run(name, template, **values):
        return run_deck(run_dir, setting.prefix + name, render(template, setting, vdd=supply, **values), includes)

    log = run("chain", CHAIN)
    balance, out, ref_out, ref_in = echoed(log, "balanced", 4)
    check_operating_point(echoed(run("pickup", PICKUP, balance=balance), "operating", 2), (out, ref_out))
    check_operating_point(echoed(run("tia_open", TIA_OPEN, balance=balance), "operating", 2), (out, ref_out))
    currents_log = run("replica_currents", REPLICA_CURRENTS, ref_in=ref_in)
    return out, ref_out, currents_log


def fit_front_end(run_dir, setting, currents_log):
    """Photodiode, TIA, replica, pick-up and currents of one range, named with
    its prefix; also the fit errors of the open loop, input, feedback and pick-up."""
    parameters = {"pd_capacitance": setting.capacitance, "pd_resistance": PD_RESISTANCE}
    tia, errors = fit_tia(run_dir / f"{setting.prefix}tia_open.txt")
    parameters.update(tia)
    parameters.update(fit_replica(run_dir / f"{setting.prefix}replica_open.txt"))
    coupling, coupling_error = fit_coupling(run_dir / f"{setting.prefix}pickup_ac.txt")
    parameters.update(coupling)
    parameters.update(fit_currents(currents_log, setting.threshold))
    return {setting.prefix + name: value for name, value in parameters.items()}, (*errors, coupling_error)


def feedback_share(parameters):
    """The second range's R_F as a share of the first's, which the range pin must halve."""
    share = parameters[SECOND_RANGE.prefix + "tia_r_f"] / parameters["tia_r_f"]
    if not FEEDBACK_SHARE[0] < share < FEEDBACK_SHARE[1]:
        raise WaveError(f"the second range's R_F is {share:.3f} of the first's: the range pin does not halve it")
    return share


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", help="work folder when SIGNOFF_DIR is unset")
    arguments = parser.parse_args(argv)
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or arguments.run_dir or "")
    if not run_dir.is_dir():
        raise SystemExit("no run folder: set SIGNOFF_DIR or give --run-dir")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise SystemExit(f"{name} is not set")
    supply = float(os.environ["SIGNOFF_VDD"])
    blocks = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    levels = [ROOT / "netlist" / "frontend.spice", ROOT / "netlist" / "limiter.spice"]

    try:
        # Simulate the front end at the chain's balance in each range
        out, ref_out, currents_log = simulate_front_end(run_dir, supply, blocks + levels, FIRST_RANGE)
        _, _, second_currents_log = simulate_front_end(run_dir, supply, blocks + levels, SECOND_RANGE)

        # Simulate the limiter and the tracking stage, which both ranges share
        limiter_log = run_deck(run_dir, "limiter",
                               render(LIMITER, FIRST_RANGE, vdd=supply, common=(out + ref_out) / 2, half=supply / 2),
                               blocks + levels)
        levels_log = run_deck(run_dir, "track_levels",
                              render(TRACK_LEVELS, FIRST_RANGE, vdd=supply, points=level_points(supply)), blocks)
        levels, level_figures = fit_levels(levels_log)
        track_ac_log = run_deck(run_dir, "track_ac",
                                render(TRACK_AC, FIRST_RANGE, vdd=supply, balance=level_figures["levels"][16]),
                                blocks)

        # Fit each block, the first range's set ahead of the shared parameters and the second's after them
        parameters, errors = fit_front_end(run_dir, FIRST_RANGE, currents_log)
        parameters.update(fit_limiter(run_dir, limiter_log))
        parameters.update(fit_track_response(run_dir, track_ac_log))
        parameters.update(levels)
        parameters["step"] = MODEL_STEP
        second, second_errors = fit_front_end(run_dir, SECOND_RANGE, second_currents_log)
        parameters.update(second)
        share = feedback_share(parameters)
        (run_dir / "model_params.txt").write_text(
            "".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
        for name, value in parameters.items():
            print(f"  {name:24s} {value:.6g}")
        for label, (open_error, input_error, feedback_error, coupling_error) in (("", errors),
                                                                               ("second range ", second_errors)):
            print(f"  {label}fit errors: open loop {100 * open_error:.1f} %, input capacitance {100 * input_error:.1f} %,"
                  f" feedback {100 * feedback_error:.1f} %, coupling {coupling_error:.4f} of the main output")
        print(f"  second range R_F: {share:.3f} of the first range's")
        levels = level_figures["levels"]
        print(f"  tracking level: {1e3 * levels[0]:.2f} to {1e3 * levels[-1]:.2f} mV at codes 0 to"
              f" {level_figures['top']}{' (the codes above lie beyond the stage)' if level_figures['top'] < 31 else ''},"
              f" {1e3 * levels[16]:.2f} mV at code 16, chop high mirrors it"
              f" within {1e3 * abs(level_figures['chop_mirror']):.3f} mV")

        # Compare the chain bandwidths in each range
        image = compile_model(run_dir)
        bandwidths = [(chain_bandwidth(run_dir / f"{setting.prefix}chain_ac.txt"),
                       run_model(image, run_dir, parameters, setting)) for setting in RANGES]
    except WaveError as error:
        raise SystemExit(f"model bench: {error}")

    for setting, (transistors, model) in zip(RANGES, bandwidths):
        print(f"{setting.prefix}chain_bw_mhz = {transistors:.2f}")
        print(f"{setting.prefix}model_bw_mhz = {model:.2f}")
        print(f"{setting.prefix}bw_error_pct = {100 * abs(model - transistors) / transistors:.2f}")


if __name__ == "__main__":
    main()
