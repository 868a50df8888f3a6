#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator, NullFormatter  # noqa: E402

TARGETS = (4, 8, 16, 32)
SETTINGS = 63
CAL_BITS = 11
SCALARS = ("tap_even_ps", "tap_odd_ps", "line_offset_ps", "ring8_ps", "ring16_ps", "done_ps",
           "chain_ps", "jitter_ps", "cal_f_ps", "cal_p_ps", "cal_com_ps", "calring_f_ps",
           "calring_p_ps")
POSITIVE = ("tap_even_ps", "tap_odd_ps", "ring8_ps", "ring16_ps", "calring_f_ps", "calring_p_ps")
PICTURE_BYTES = 200 * 1024
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLIST_SOURCE = {
    "schematic": "schematic",
    "layout": "extracted core",
    "model": "model",
    "configured": "logic simulation",
}

# rows whose figure is computed on the model whatever netlist the bench ran
MODEL_ROWS = {
    "calibration_converges": "model",
    "calibration_gain_error": "model",
    "offset_after_cal": "model",
    "model_agreement_g32": "model against the {netlist}",
}

# rows whose bench runs outside CI, with the result of its last run there
FLOW_STOPS = "fails: the stock flow stops in global routing (make flow)"
OUTSIDE_CI = {
    "calibration_converges":
        "missed outside CI (make cal-mc of commit 1b46619, before the present input buffer: "
        "7 of 10 samples converge)",
    "calibration_gain_error":
        "missed outside CI (make cal-mc of commit 1b46619, before the present input buffer: "
        "worst 8.95%, gain 4 in sample 3)",
    "logic_setup_slack": FLOW_STOPS,
    "logic_hold_slack": FLOW_STOPS,
    "logic_route": FLOW_STOPS,
}
NOT_MEASURED = "not measured"

# the gain row at the crossing of 1.32 V and 105 C, which no sign-off corner has (bench/crossings.toml)
HIGH_HOT_ROW = "gain_max_code"
HIGH_HOT_STATUS = "at the corners above; not met at 1.32 V and 105 C (below the table)"
HIGH_HOT_NOTE = (
    "At 1.32 V and 105 C, a crossing of the operating conditions that the corners above leave out, "
    "the gain at the largest load code is 33.5 to 34.4 with every process and its own passives "
    "(30.9 with ff transistors and wcs passives), below the 36 row (make crossings, outside CI, "
    "circuits of commit 1b46619, before the present input buffer).")

# the one status line of a calibration log, from bench/lanta_cal.py
CAL_STATUS = re.compile(r"calibration: .* CAL_DONE ([01]), CAL_FAIL ([01])")

# the energy bench's cycle, from bench/energy.sp
ENERGY_CYCLE = ("per measurement in a 40 ns arm-to-arm cycle at setting 62, including the analog "
                "blocks' static draw of {leakage:.3g} uW (leakage_uw of the same run), which a "
                "longer cycle adds for the extra time")


class InputError(Exception):
    pass


def fail(path, message):
    raise InputError(f"{path}: {message}")


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        fail(path, f"cannot be read ({error.strerror})")


def number(path, line_number, text):
    try:
        value = float(text)
    except ValueError:
        fail(path, f"line {line_number}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(path, f"line {line_number}: '{text}' is not finite")
    return value


def index(path, line_number, text, count):
    if not text.isdigit() or int(text) >= count:
        fail(path, f"line {line_number}: '{text}' is not an index from 0 to {count - 1}")
    return int(text)


# limits and results

def read_config(path):
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        fail(path, f"not valid TOML ({error})")
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners = []
    rows = []
    for include in includes:
        try:
            limits = tomllib.loads(read_text(include))
        except tomllib.TOMLDecodeError as error:
            fail(include, f"not valid TOML ({error})")
        corners += limits.get("corner", [])
        rows += limits.get("spec", [])
    if not rows:
        fail(path, "includes no [[spec]] row")
    for row in rows:
        if "name" not in row or "about" not in row or ("min" in row) == ("max" in row):
            fail(path, f"row {row.get('name', '?')} needs a name, an about and one of min or max")
    return corners, rows


def limit_text(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def read_values(path):
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUE_COLUMNS:
        fail(path, f"header is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            fail(path, f"line {line_number}: {len(fields)} fields instead of {len(VALUE_COLUMNS)}")
        name, where, value, unit, netlist = fields
        if netlist not in NETLIST_SOURCE:
            fail(path, f"line {line_number}: unknown netlist '{netlist}'")
        value = number(path, line_number, value)
        values.setdefault(name, []).append((where, value, unit, netlist))
    return values


def read_table(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]

    def cells(line):
        return [cell.strip() for cell in line.strip("|").split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_COLUMNS:
        fail(path, f"header is not | {' | '.join(TABLE_COLUMNS)} |")
    table = {}
    for line_number, line in enumerate(lines[2:], start=3):
        fields = cells(line)
        if not line.startswith("|") or not line.endswith("|") or len(fields) != len(TABLE_COLUMNS):
            fail(path, f"line {line_number} is not a row of {len(TABLE_COLUMNS)} cells")
        table[fields[0]] = dict(zip(TABLE_COLUMNS, fields))
    return table


def table_limit(path, text):
    words = text.split()
    try:
        if len(words) != 3 or words[0] != "at" or words[1] not in ("least", "most"):
            raise ValueError
        return words[1], float(words[2])
    except ValueError:
        fail(path, f"limit '{text}' is not 'at least N' or 'at most N'")


def source(name, samples):
    netlists = sorted({NETLIST_SOURCE[sample[3]] for sample in samples})
    if not netlists:
        return ""
    netlist = " and ".join(netlists)
    if name in MODEL_ROWS:
        return MODEL_ROWS[name].format(netlist=netlist)
    return netlist


def read_figure(path, name):
    """The one 'name = number' line of a bench's log."""
    lines = [line for line in read_text(path).splitlines()
             if line.split("=", 1)[0].strip() == name]
    if len(lines) != 1:
        fail(path, f"{len(lines)} lines of {name} instead of one")
    value = lines[0].split("=", 1)[1].strip()
    if not value:
        fail(path, f"'{lines[0].strip()}' is not '{name} = X'")
    return number(path, name, value)


def status_text(row, entry, table_path, leakage, extra):
    status = re.sub(r" on the [a-z ]+?(?= \(|$)", "", entry["Status"])
    if row["name"] in OUTSIDE_CI:
        if status != NOT_MEASURED:
            fail(table_path, f"row '{row['name']}' is measured, but the generator lists it as "
                             "run outside CI")
        status = OUTSIDE_CI[row["name"]]
    elif row["name"] == "energy" and entry["Worst"]:
        status = f"{status}, {ENERGY_CYCLE.format(leakage=leakage)}"
    elif row["name"] == HIGH_HOT_ROW:
        status = f"{status} {HIGH_HOT_STATUS}"
    if row["name"] in extra:
        status = f"{status}; {extra[row['name']]}"
    return status


def results(rows, values_path, table_path, leakage=None, extra=None):
    values = read_values(values_path)
    table = read_table(table_path)
    names = {row["name"] for row in rows}
    for name in values:
        if name not in names:
            fail(values_path, f"row '{name}' is not in the configuration's limits")
    lines = []
    for row in rows:
        entry = table.get(row["about"])
        if entry is None:
            fail(table_path, f"has no row '{row['about']}'")
        kind, bound = table_limit(table_path, entry["Limit"])
        if kind != ("least" if "min" in row else "most") or bound != row.get("min", row.get("max")):
            fail(table_path, f"limit '{entry['Limit']}' of row '{row['name']}' is not the "
                             f"configuration's {limit_text(row)}")
        samples = values.get(row["name"], [])
        if entry["Worst"] and not samples:
            fail(values_path, f"has no value of row '{row['name']}', which the table shows")
        lines.append((row["about"], limit_text(row), entry["Worst"], row.get("unit", ""),
                      entry["Where"], source(row["name"], samples),
                      status_text(row, entry, table_path, leakage, extra or {})))
    return lines, values


# model parameters and calibration

def read_params(path):
    law = {}
    cal_bit = {}
    scalars = {}
    corner = None
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key = fields[0]
        if key == "corner":
            if len(fields) != 2:
                fail(path, f"line {line_number}: corner takes one name")
            if corner is not None:
                fail(path, f"line {line_number}: corner is repeated")
            corner = fields[1]
        elif key == "law":
            if len(fields) != 5:
                fail(path, f"line {line_number}: law takes S A B TOFF")
            setting = index(path, line_number, fields[1], SETTINGS)
            if setting in law:
                fail(path, f"line {line_number}: law {setting} is repeated")
            gain, offset, toff = (number(path, line_number, field) for field in fields[2:])
            if gain <= 0 or toff <= 0:
                fail(path, f"line {line_number}: law {setting} needs a positive gain and TOFF")
            law[setting] = (gain, offset, toff)
        elif key == "cal_bit":
            if len(fields) != 3:
                fail(path, f"line {line_number}: cal_bit takes K X")
            bit = index(path, line_number, fields[1], CAL_BITS)
            if bit in cal_bit:
                fail(path, f"line {line_number}: cal_bit {bit} is repeated")
            cal_bit[bit] = number(path, line_number, fields[2])
        elif key in SCALARS:
            if len(fields) != 2:
                fail(path, f"line {line_number}: {key} takes one value")
            if key in scalars:
                fail(path, f"line {line_number}: {key} is repeated")
            scalars[key] = number(path, line_number, fields[1])
            if key in POSITIVE and scalars[key] <= 0:
                fail(path, f"line {line_number}: {key} must be positive")
        else:
            fail(path, f"line {line_number}: unknown entry '{key}'")
    missing = [f"law {s}" for s in range(SETTINGS) if s not in law]
    missing += [f"cal_bit {k}" for k in range(CAL_BITS) if k not in cal_bit]
    missing += [key for key in SCALARS if key not in scalars]
    if corner is None:
        missing.insert(0, "corner")
    if missing:
        fail(path, f"missing {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    return {"corner": corner, "law": law, "cal_bit": cal_bit, **scalars}


def read_calibration(path):
    found = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 8 or fields[0::2] != ["target", "setting", "gain", "offset_ps"]:
            fail(path, f"line {line_number} is not 'target G setting S gain X offset_ps Y'")
        if not fields[1].isdigit() or int(fields[1]) not in TARGETS:
            fail(path, f"line {line_number}: target '{fields[1]}' is not one of 4, 8, 16, 32")
        target = int(fields[1])
        if target in found:
            fail(path, f"line {line_number}: target {target} is repeated")
        setting = index(path, line_number, fields[3], SETTINGS)
        found[target] = (setting, number(path, line_number, fields[5]),
                         number(path, line_number, fields[7]))
    missing = [str(target) for target in TARGETS if target not in found]
    if missing:
        fail(path, f"missing target {', '.join(missing)}")
    return found


def read_cal_status(path):
    """CAL_DONE and CAL_FAIL from the one status line of a calibration log."""
    lines = [line.strip() for line in read_text(path).splitlines()
             if line.startswith("calibration:")]
    if len(lines) != 1:
        fail(path, f"{len(lines)} calibration status lines instead of one")
    match = CAL_STATUS.fullmatch(lines[0])
    if match is None:
        fail(path, f"'{lines[0]}' is not 'calibration: ... CAL_DONE D, CAL_FAIL F'")
    return {"done": match[1] == "1", "fail": match[2] == "1"}


def gain_errors(calibration):
    """(error in %, target, setting, gain) of each target, largest error first."""
    errors = [(abs(gain / target - 1) * 100, target, setting, gain)
              for target, (setting, gain, _) in calibration.items()]
    return sorted(errors, reverse=True)


def without_mismatch(corners, calibration, status):
    """Status texts of the calibration rows from the run's own calibration at each corner."""
    stopped = []
    for corner in corners:
        if status[corner]["done"] and not status[corner]["fail"]:
            continue
        error, target, setting, gain = gain_errors(calibration[corner])[0]
        flags = "sets CAL_FAIL" if status[corner]["fail"] else "does not set CAL_DONE"
        stopped.append(f"{flags} at {corner}, where gain {target} is kept at setting {setting} "
                       f"with a measured gain of {gain:.3g}, {error:.1f}% off")
    if stopped:
        converges = "without mismatch, the calibration of this run " + ", and ".join(stopped)
    else:
        converges = "without mismatch, the calibration of this run converges at every corner"
    worst = max((gain_errors(calibration[corner])[0], corner) for corner in corners)
    (error, target, _, _), corner = worst
    gain_error = (f"without mismatch, the worst of this run is {error:.1f}% "
                  f"(gain {target} at {corner})")
    return {"calibration_converges": converges, "calibration_gain_error": gain_error}


def read_offsets(folder):
    if not os.path.isdir(folder):
        fail(folder, "no such folder")
    offsets = []
    for sample in sorted(os.listdir(folder)):
        path = os.path.join(folder, sample, "post.log")
        lines = [line for line in read_text(path).splitlines() if line.startswith("offset_ps")]
        if len(lines) != 1:
            fail(path, f"{len(lines)} lines of offset_ps instead of one")
        name, _, value = lines[0].partition("=")
        if name.strip() != "offset_ps" or not value.strip():
            fail(path, f"'{lines[0]}' is not 'offset_ps = X'")
        offsets.append(number(path, "offset_ps", value.strip()))
    if len(offsets) < 2:
        fail(folder, f"{len(offsets)} samples, too few for a histogram")
    return offsets


def transfer(gain, offset, toff, skew):
    return offset + gain * toff / 2 * math.log((toff + skew) / (toff - skew))


def line_range(params):
    half = 8 * (params["tap_even_ps"] + params["tap_odd_ps"])
    return params["line_offset_ps"] - half, params["line_offset_ps"] + half


# plots

def stamp(figure, source_text, commit, config):
    label = f"{source_text}, sign-off run of commit {commit} ({config})"
    figure.text(0.01, 0.01, label, fontsize=7, color="0.35")
    return label


def save(figure, path, label):
    figure.savefig(path, dpi=90, metadata={"Description": label})
    plt.close(figure)
    size = os.path.getsize(path)
    if size >= PICTURE_BYTES:
        fail(path, f"{size} bytes, over the {PICTURE_BYTES} allowed for a picture")


def plot_transfer(corners, params, calibration, path, commit, config):
    figure, axes = plt.subplots(2, 2, figsize=(9, 7))
    for axis, target in zip(axes.flat, TARGETS):
        for corner in corners:
            setting = calibration[corner][target][0]
            gain, offset, toff = params[corner]["law"][setting]
            low, high = line_range(params[corner])
            steps = 400
            skews = [toff * (2 * k / steps - 1) for k in range(1, steps)]
            outputs = [min(max(transfer(gain, offset, toff, x), low), high) for x in skews]
            axis.plot(skews, outputs, label=f"{corner} (setting {setting})")
        axis.set_title(f"target gain {target}", fontsize=10)
        axis.set_xlabel("input skew dTin (ps)")
        axis.set_ylabel("output skew dTout (ps)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, stamp(figure, "model", commit, config))


def plot_gain_law(corners, params, calibration, path, commit, config):
    figure, axis = plt.subplots(figsize=(8, 5.5))
    for corner in corners:
        gains = [params[corner]["law"][s][0] for s in range(SETTINGS)]
        line, = axis.plot(range(SETTINGS), gains, label=corner)
        found = [calibration[corner][target] for target in TARGETS]
        axis.plot([f[0] for f in found], [f[1] for f in found], "o", color=line.get_color(),
                  markersize=5)
    for target in TARGETS:
        axis.axhline(target, color="0.6", linestyle=":", linewidth=1)
    axis.set_yscale("log")
    axis.set_yticks(TARGETS)
    axis.set_yticklabels([str(target) for target in TARGETS])
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlim(0, SETTINGS - 1)
    axis.set_xlabel("load setting")
    axis.set_ylabel("small-signal gain A")
    axis.grid(True, which="major", axis="x", alpha=0.3)
    axis.legend(title="corner (dots: settings found)", fontsize=8, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, stamp(figure, "model", commit, config))


def plot_offsets(offsets, source_text, limit, path, commit, config):
    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.hist(offsets, bins=max(5, min(20, len(offsets) // 2)), color="0.45", edgecolor="white")
    axis.axvline(mean, color="black", linewidth=1)
    axis.set_xlabel("input-referred offset (ps)")
    axis.set_ylabel("samples")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_title(f"{len(offsets)} samples, mean {mean:.3g} ps, sigma {sigma:.3g} ps "
                   f"(limit {limit})", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, stamp(figure, source_text, commit, config))
    return mean, sigma


# document

PINS = """\
| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog blocks |
| VDDD | supply | controller |
| VSS | supply | ground |
| IN1, IN2 | input | edges under test, a positive skew meaning that IN1 rises first |
| CLK_REF | input | reference clock of the controller and of the ring counts |
| RST_N | input | asynchronous reset, active low, whose release starts a full calibration |
| GAIN_SEL[1:0] | input | target gain in measure mode (0 to 3 select 4, 8, 16 and 32) |
| Q[31:0] | output | raw thermometer word of the last measurement, held until the inputs are released |
| CODE[5:0] | output | offset-corrected reading in taps, two's complement |
| OVER | output | skew beyond the range, from both latches deciding alike or from a word of all ones or all zeros |
| VALID | output | a reading is good, low after reset, during calibration and after a change of gain |
| CAL_DONE, CAL_FAIL | output | calibration status |
| ADDR[3:0], WDATA[15:0], WE | input | register port, sampled on the rising edge of CLK_REF |
| RDATA[15:0] | output | register at ADDR |"""

REGISTERS = """\
The register port is sampled on the rising edge of CLK_REF with WE high, and RDATA shows the
register at ADDR. SETTING, GAIN, OFFSET, TAP and STEP take a write at any time, and the
calibration overwrites them with its results. CONTROL writes are ignored while the controller is
busy, except that bit 0 or bit 2 during the calibration ends it and starts the offset step or measure mode.

| Address | Read | Write | Bits |
|---|---|---|---|
| 0x0 | STATUS | CONTROL | write: 0 starts the offset step, 1 starts the full calibration, 2 enters measure mode with the stored offsets, 3 selects the half of the word that RAW shows; read: 0 busy, 1 CAL_DONE, 2 CAL_FAIL, 3 VALID, 4 OVER, 5 measure mode, 7:6 target in use, 8 and 9 last WINA and WINB, 15:10 CODE |
| 0x1 | TAP | TAP | mean tap delay (half a stage) in units of 2^-23 CLK_REF periods |
| 0x2 | STEP | STEP | delay of CAL_CODE bit 4, the coarse step, in units of 2^-28 CLK_REF periods |
| 0x3 | RAW | | last captured Q, bits 15:0 or 31:16 as CONTROL bit 3 selects |
| 0x4 to 0x7 | SETTING | SETTING | 5:0, load setting of the targets 4, 8, 16 and 32 (0 to 62; 63 is stored as 62) |
| 0x8 to 0xB | GAIN | GAIN | measured gain of each target in unsigned 7.9 fixed point |
| 0xC to 0xF | OFFSET | OFFSET | 5:0, offset of each target in whole taps, two's complement and rounded; 15:8, the remainder in 1/256 tap, two's complement; 7:6 read as bit 5 |

The offset is whole + remainder/256 taps. CODE is ones - 16 - offset, rounded half up and
saturated to -32 to 31, and it reads full scale with OVER set when both latches decide for the
same input, and when the word is all ones (31) or all zeros (-32). With a 100 MHz CLK_REF one
TAP unit is 1.19 fs and one STEP unit 0.037 fs.

A setting reaches the banks through the safe sequence only: ARM low so that both amplifier inputs
fall, SEL_CAL high, the new bank codes, 8 CLK_REF cycles, SEL_CAL low, and the first reading
discarded before VALID rises. In measure mode the controller raises ARM, takes the word, WINA and
WINB one DONE later, lowers ARM, and raises it again once DONE has fallen. The offset step raises
ARM before each of its four launches with COM high, stores the rounded mean of ones - 16 as whole
taps with a zero remainder, sets CAL_DONE and enters measure mode.

### Calibration

The calibration starts on reset release and on CONTROL bit 1. For its first 16 CLK_REF cycles
SEL_CAL is high and no ring, ARM or LAUNCH is raised. It then counts the divided ring for 65536
CLK_REF cycles in each of fifteen configurations: the line at 16 and at 8 stages (RING_DIV), path
F, path P at mid-code 0x408, and path P with each of the 11 bits of CAL_CODE changed from
mid-code (CAL_DIV). Each count must lie between 1/256 and 4 times the window, and the 16-stage
ring must be the slower, or CAL_FAIL is set and the controller stops with SEL_CAL high. The
change of the path P period that bit k makes is kept in 14 + k bits, two's complement, in units of
2^-28 CLK_REF periods, so bit 4 holds exactly the range of STEP and each other bit that range
scaled by its binary weight. A change outside its field stops the calibration in the same way. The tap
is (P16 - P8)/32. The launched skew of a code is half the difference of the path F ring period and
the path P ring period at that code, which is built from the mid-code period and the change of
each bit.

Each target G of 4, 8, 16 and 32 starts at the previous target's setting (setting 0 for gain 4) and
walks the law one setting at a time, upwards while the measured gain is below G, until the gain
crosses G, an end of the law is reached or 63 settings have been visited. At each setting the sweep
is centred on zero launched skew with a half-width of 3/4 of a stage at gain G, and it is doubled up
to twice when it holds fewer than three transitions. Its end codes come from the bit weights by
successive approximation, and each end is read 8 times, so that only transitions that every reading
clears are used. Up to four consecutive transitions, centred in the sweep, are found by bisection on
CAL_CODE. A first launch that reads two taps or more from the level decides alone, and the others
are repeated up to 8 times and decided by majority. The gain is taken from the pairs of transitions
a whole stage apart (two pairs of four transitions, one of three), as the taps they span over their
launched skew, so the difference between the two half-stage taps does not enter it. Two transitions
alone give one tap over their spacing. A setting with fewer than two transitions counts as a gain
below G. The setting whose gain is closest to G is kept, and its offset is the mean of ones - 16
over 64 launches with COM high. CAL_FAIL is set when the kept gain is more than 5% from G, and
CAL_DONE at the end, after which the controller enters measure mode at GAIN_SEL.

Note that a pair a whole stage apart reads the chord of the law, which exceeds the small-signal gain
by about 0.6 (tap/(G Toff))^2 because the pair always reaches 1.5 taps from zero. This is 3.4% at
gain 4 with Toff at 30 ps and a 28 ps tap, so the kept setting at gain 4 can sit one below the
closest one. The offset has a fraction of a tap only as far as the jitter spreads the common-edge
readings over a tap edge, and it is whole taps otherwise. The ring counts are good to one divided
period, which is about 0.007 ps on a bit weight with a 370 ps path ring and a 100 MHz CLK_REF. The
calibration takes 11.5 ms with a 100 MHz CLK_REF, of which the ring counts take 10 ms, and twice
that at 50 MHz."""

TEMPLATE = """\
Generated by doc/make_datasheet.py from the sign-off run of commit {commit} ({config}). Edit the generator, not this file.

# LANTA datasheet

LANTA measures the skew between two rising edges on IHP SG13G2 at 1.2 V, for on-die clock-skew and
setup-margin monitoring. Both edges pass a matched buffer pair into a metastability time-difference
amplifier made of two cross-coupled NAND latches with opposite built-in offsets. A 5-bit switched
load bank on each latch output sets the gain. The amplified skew is converted into a START step
and a STOP pulse, and START runs down a 16-stage delay line whose 32 flip-flops are clocked by
STOP. The thermometer word reads 16 ones at zero skew, and one tap (LSB) is half a stage delay at
the amplifier output, which is the tap over the gain at the input. The calibration controller keeps
a load setting and an offset for each target gain of 4, 8, 16 and 32, and presents the
offset-corrected reading as CODE.

The inputs may be single edges or running clocks. The buffers capture one rising edge each after
ARM rises and hold the amplifier inputs until ARM falls, so every arm gives one held reading.
Each edge reaches the gate that ARM opens only after a delay of nine stages, 0.19 to 0.47 ns over
the corners, while the gates are fully open 0.11 to 0.25 ns after ARM, so ARM may rise at any
phase of the inputs and a pair that follows it at once is taken whole. The inputs must be high at
least 0.3 ns and both low together at least 0.3 ns, which running clocks up to about 1.6 GHz
meet. A pin reaches the amplifier input 0.32 to 0.77 ns after its edge (0.49 ns at typical), the
same on both paths (development deck of commit f74a778, design notes). At the slow corner the
capture bench (`make arm-phase`) read all 240 readings of 1 GHz and 500 MHz clocks at settings 0
and 62, with ARM stepped over the whole period, within 3.5% of the reading with ARM 1 ns ahead, and
at slow_cold 55 readings of 1 GHz clocks within 1.5% (11 of its 16 runs at 1 GHz), both on the
buffer of commit f74a778; typ and fast have not run.

## Pins

{pins}

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply (VDDA, VDDD) | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| CLK_REF frequency | 50 | | 100 | MHz |
| Source impedance of IN1 and IN2 | | 50 | | ohm |

The results below were taken at these corners:

{corners}

## Registers

{registers}

## Results

{results_intro}

{results}

{high_hot}

## Model

The real-number model model/lanta_model.sv carries the macro's signal ports (the supplies are left
out) and instantiates the controller rtl/lanta_ctrl.sv unchanged. Times are reals in ps under a
timescale of 1ps/1fs. The module parameter PARAMS names the parameter file and SEED seeds the
jitter added to every launch. The plusargs +params=FILE and +seed=N override them at run time. A
missing or incomplete parameter file stops the simulation with $fatal.

The sign-off run writes one parameter file for each corner, as
build/signoff/lanta/spec/cal_check/CORNER/model.params. Each file holds the law of the amplifier
chain at every load setting (law S A B TOFF, with A the small-signal gain, B the output offset and
TOFF the built-in offset, all in ps), the two half-stage taps, the line offset, the ring periods,
the delays of the calibration paths and the weight of every CAL_CODE bit. The law is
dTout = B + (A TOFF / 2) ln((TOFF + dTin) / (TOFF - dTin)) for abs(dTin) < TOFF (equation 3.6
of the programmable-gain thesis). Beyond TOFF both latches decide alike and the output folds back.

The model runs in Icarus Verilog and in Verilator 5, with a testbench that instantiates
lanta_model:

```
iverilog -g2012 -o lanta.vvp testbench.sv model/lanta_model.sv rtl/lanta_ctrl.sv
vvp -n lanta.vvp +params=typ.params +seed=1

verilator --binary --timing --top-module testbench testbench.sv model/lanta_model.sv rtl/lanta_ctrl.sv
obj_dir/Vtestbench +params=typ.params +seed=1
```

## Plots

![Transfer curves at the four target gains]({transfer})

{transfer_caption}

![Gain law against load setting]({gain_law})

{gain_law_caption}

![Offset histogram]({offsets})

{offsets_caption}

![Drawn amplifier core]({layout})

{layout_caption}
"""

RESULTS_INTRO = """\
Worst is the worst figure over the corners, or the statistic of a mismatch row, and Where is the
corner that gave it. Source names the netlist. The macro's benches simulate the extracted
amplifier core together with the buffers, the output stage, the delay line and the calibration
delay from their schematics with estimated wire loads, which sign-off reports as schematic because
these four blocks are not drawn. Extracted core marks the drawn core's own configuration, and
model marks a figure of the real-number model. A stretch row gates nothing, and a row that was not
measured has no worst. The calibration over mismatch samples and the controller's flow run outside
CI, and their rows give the result of the last run there; the calibration rows add the model
calibration of this run at each corner without mismatch (cal_check)."""


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(corners):
    rows = []
    for corner in corners:
        passives = corner.get("res", "typical")
        rows.append((corner["name"], corner["process"], f"{corner['vdd']:g}",
                     f"{corner['temp']:g}", passives))
    return markdown_table(("Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"), rows)


def build(arguments):
    corners, rows = read_config(arguments.config)
    core_corners, core_rows = read_config(arguments.core_config)
    corner_names = [corner["name"] for corner in corners]
    lanta = os.path.join(arguments.run, "lanta", "spec")
    core = os.path.join(arguments.run, "tda_core", "spec")

    # inputs
    leakage = read_figure(os.path.join(lanta, "energy", "typ", "run.log"), "leakage_uw")
    params = {}
    calibration = {}
    cal_status = {}
    for corner in corner_names:
        folder = os.path.join(lanta, "cal_check", corner)
        params[corner] = read_params(os.path.join(folder, "model.params"))
        calibration[corner] = read_calibration(os.path.join(folder, "calibration.txt"))
        cal_status[corner] = read_cal_status(os.path.join(folder, "command.log"))
    extra = without_mismatch(corner_names, calibration, cal_status)
    results_lanta, values = results(rows, os.path.join(lanta, "values.csv"),
                                    os.path.join(lanta, "table.md"), leakage, extra)
    results_core, _ = results(core_rows, os.path.join(core, "values.csv"),
                              os.path.join(core, "table.md"))
    offsets = read_offsets(os.path.join(lanta, "tda_offset"))
    offset_row = next((row for row in rows if row["name"] == "offset_sigma"), None)
    if offset_row is None or not values.get("offset_sigma"):
        fail(os.path.join(lanta, "values.csv"), "has no value of row 'offset_sigma'")
    offset_source = source("offset_sigma", values["offset_sigma"])
    if not os.path.isfile(arguments.layout):
        fail(arguments.layout, "no such picture")
    if os.path.getsize(arguments.layout) >= PICTURE_BYTES:
        fail(arguments.layout, f"over the {PICTURE_BYTES} bytes allowed for a picture")

    # plots
    os.makedirs(arguments.out, exist_ok=True)
    names = {key: f"datasheet_{key}.png" for key in ("transfer", "gain_law", "offsets")}
    paths = {key: os.path.join(arguments.out, name) for key, name in names.items()}
    commit, config = arguments.commit, arguments.config
    plot_transfer(corner_names, params, calibration, paths["transfer"], commit, config)
    plot_gain_law(corner_names, params, calibration, paths["gain_law"], commit, config)
    mean, sigma = plot_offsets(offsets, offset_source, limit_text(offset_row) + " ps sigma",
                               paths["offsets"], commit, config)

    # document
    run = f"sign-off run of commit {commit} ({config})"
    transfer_caption = (
        "Transfer curves of the model at the setting that the model calibration found for each "
        "target gain, at every corner, over the law's input range of +-TOFF. The output is "
        "clipped where the word of the delay line is full or empty. "
        f"From the model, {run}.")
    gain_law_caption = (
        "Small-signal gain A of the model's law against the load setting, at every corner. The "
        "dots mark the setting and the gain that the model calibration found for each target. "
        f"From the model, {run}.")
    offsets_caption = (
        f"Input-referred offset before calibration over {len(offsets)} mismatch samples at "
        f"1.08 V and -40 C, with a mean of {mean:.3g} ps and a sigma of {sigma:.3g} ps. "
        f"From the {offset_source}, {run}.")
    layout_caption = (
        "The drawn amplifier core, the layout that the extracted-core rows simulate. The picture "
        "is drawn by make snapshot from layout/tda_core.py, not by this generator, "
        f"and is the one committed at {commit}.")
    header = ("Row", "Limit", "Worst", "Unit", "Where", "Source", "Status")
    text = TEMPLATE.format(
        commit=commit, config=config, pins=PINS, registers=REGISTERS,
        corners=corner_table(corners), results_intro=RESULTS_INTRO,
        results=markdown_table(header, results_lanta + results_core), high_hot=HIGH_HOT_NOTE,
        transfer=names["transfer"], gain_law=names["gain_law"], offsets=names["offsets"],
        layout=os.path.relpath(arguments.layout, arguments.out),
        transfer_caption=transfer_caption, gain_law_caption=gain_law_caption,
        offsets_caption=offsets_caption, layout_caption=layout_caption)
    with open(os.path.join(arguments.out, "datasheet.md"), "w", encoding="utf-8") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off run.")
    parser.add_argument("--run", default="build/signoff", help="sign-off run folder")
    parser.add_argument("--config", default="signoff/lanta.toml", help="macro configuration")
    parser.add_argument("--core-config", default="signoff/tda_core.toml",
                        help="drawn core configuration")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--layout", default="doc/tda_core_layout.png", help="layout picture")
    parser.add_argument("--out", default="doc", help="folder of the datasheet and its plots")
    arguments = parser.parse_args(argv)
    try:
        build(arguments)
    except InputError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"make_datasheet: wrote {os.path.join(arguments.out, 'datasheet.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
