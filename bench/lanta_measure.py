#!/usr/bin/env python3
"""Figures of the LANTA benches, taken from the lines that the decks echo into run.log."""

import math
import os
import sys

PS = 1e-12
WORD = 32
MIDDLE = 16


class MeasureError(Exception):
    pass


def finite_number(text, what):
    try:
        number = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


def read_points(text, tag):
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        point = {}
        for word in words[1:]:
            key, sep, value = word.partition("=")
            if not sep or not key:
                raise MeasureError(f"unreadable field {word!r} in {line.strip()!r}")
            point[key] = finite_number(value, f"{key} in {line.strip()!r}")
        points.append(point)
    if not points:
        raise MeasureError(f"no '{tag}' lines")
    return points


def _column(points, key):
    try:
        return [point[key] for point in points]
    except KeyError:
        raise MeasureError(f"a point has no {key}") from None


def _sorted_curve(points):
    curve = sorted(zip(_column(points, "tin"), _column(points, "tout")))
    for (x0, _), (x1, _) in zip(curve, curve[1:]):
        if x1 - x0 <= 0.01 * PS:
            raise MeasureError("two points share one input skew")
    return curve


def gain_min(points, span):
    """Least secant gain between neighbouring input skews within +-span."""
    curve = [(x, y) for x, y in _sorted_curve(points) if abs(x) <= span * (1 + 1e-6)]
    if len(curve) < 3:
        raise MeasureError("fewer than three points within the span")
    slopes = [(y1 - y0) / (x1 - x0) for (x0, y0), (x1, y1) in zip(curve, curve[1:])]
    return min(slopes)


def races_lost(points):
    """Latch decisions against the built-in offset: latch A must pick IN2, latch B IN1."""
    lost = 0
    for point in points:
        for key in ("wina", "winb", "vdd"):
            if key not in point:
                raise MeasureError(f"a point has no {key}")
        half = point["vdd"] / 2
        if point["wina"] > half or point["winb"] < half:
            lost += 1
    return lost


def small_signal_gain(points):
    """Slope through the two points that bracket zero input most closely."""
    curve = _sorted_curve(points)
    below = [p for p in curve if p[0] < 0]
    above = [p for p in curve if p[0] > 0]
    if not below or not above:
        raise MeasureError("no points on both sides of zero")
    (x0, y0), (x1, y1) = below[-1], above[0]
    return (y1 - y0) / (x1 - x0)


def output_at_zero(points):
    curve = _sorted_curve(points)
    for x, y in curve:
        if abs(x) < 0.01 * PS:
            return y
    raise MeasureError("no point at zero input")


def ratio_deviation_pct(points, span):
    """Worst |ratio / small-signal gain - 1| over +-span, ratio = (tout(x) - tout(0)) / x."""
    gain = small_signal_gain(points)
    if gain <= 0:
        raise MeasureError("small-signal gain is not positive")
    zero = output_at_zero(points)
    ratios = [(y - zero) / x for x, y in _sorted_curve(points)
              if abs(x) >= 0.01 * PS and abs(x) <= span * (1 + 1e-6)]
    if not any(abs(x) >= span * 0.999 for x, _ in _sorted_curve(points)):
        raise MeasureError("no point at the edge of the span")
    return max(abs(ratio / gain - 1) for ratio in ratios) * 100


def input_offset(points):
    """Input skew at which the output skew crosses zero, by interpolation."""
    curve = _sorted_curve(points)
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if y0 == 0:
            return x0
        if (y0 < 0) != (y1 < 0):
            return x0 - y0 * (x1 - x0) / (y1 - y0)
    if curve[-1][1] == 0:
        return curve[-1][0]
    raise MeasureError("the output never crosses zero")


def thermometer_ones(bits):
    """Number of ones of a thermometer word Q0 first, or None for any other word."""
    if len(bits) != WORD or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"a word needs {WORD} bits of 0 or 1")
    ones = sum(bits)
    if bits != [1] * ones + [0] * (WORD - ones):
        return None
    return ones


def code_error(bits, tout, tap):
    """Distance in taps between a reading and MIDDLE + tout/tap; a broken word counts as WORD."""
    if tap <= 0:
        raise MeasureError("tap delay is not positive")
    ones = thermometer_ones(bits)
    if ones is None:
        return float(WORD)
    return abs(ones - (MIDDLE + tout / tap))


def word_bits(point, vdd, prefix="q"):
    bits = []
    for index in range(WORD):
        key = f"{prefix}{index}"
        if key not in point:
            raise MeasureError(f"a reading has no {key}")
        bits.append(1 if point[key] > vdd / 2 else 0)
    return bits


def bench_gain(text):
    points = read_points(text, "point")
    return {"gain_min": gain_min(points, 2 * PS), "races_lost": races_lost(points)}


def bench_lin4(text):
    points = read_points(text, "lin")
    setting = read_points(text, "trim")[-1]
    for key in ("setting", "gain"):
        if key not in setting:
            raise MeasureError(f"the trim line has no {key}")
    lowest = [trial for trial in read_points(text, "trial") if trial.get("setting") == 0]
    if not lowest or "gain" not in lowest[0]:
        raise MeasureError("no trial at setting 0")
    return {
        "ratio_dev_pct": ratio_deviation_pct(points, 8 * PS),
        "ratio_dev12_pct": ratio_deviation_pct(points, 12 * PS),
        "gain4_small_signal": small_signal_gain(points),
        "gain4_setting": setting["setting"],
        "gain4_error_pct": abs(setting["gain"] / 4 - 1) * 100,
        "gain_setting0": lowest[0]["gain"],
    }


def bench_offset(text):
    points = read_points(text, "point")
    return {"offset_ps": input_offset(points) / PS}


def burst(text, tap):
    """Readings of the clock burst: their number, whether every word held, and the worst code error."""
    counts = read_points(text, "burst_count")
    if len(counts) != 1 or "readings" not in counts[0]:
        raise MeasureError("one burst_count line with readings is needed")
    count = counts[0]["readings"]
    if count < 1:
        return {"burst_readings": 0, "burst_held": 0, "burst_code_error": float(WORD)}
    lines = read_points(text, "burst")
    if len(lines) != count:
        raise MeasureError(f"{len(lines)} burst lines for {count:g} readings")
    held = 1
    worst = 0.0
    for line in lines:
        for key in ("tout", "vdd"):
            if key not in line:
                raise MeasureError(f"a burst reading has no {key}")
        first = word_bits(line, line["vdd"], "q")
        last = word_bits(line, line["vdd"], "r")
        if first != last:
            held = 0
        worst = max(worst, code_error(last, line["tout"], tap))
    return {"burst_readings": count, "burst_held": held, "burst_code_error": worst}


def bench_macro(text):
    readings = {}
    for reading in read_points(text, "reading"):
        if "case" not in reading:
            raise MeasureError("a reading has no case")
        readings[reading["case"]] = reading
    for case in (5, 50, -50, 200, -200):
        if case not in readings:
            raise MeasureError(f"no reading of the {case} ps case")
    main = readings[5]
    for key in ("tout", "tap", "vdd", "code", "over", "valid"):
        if key not in main:
            raise MeasureError(f"the 5 ps reading has no {key}")
    bits = word_bits(main, main["vdd"])
    ones = thermometer_ones(bits)
    figures = {
        "code_error": code_error(bits, main["tout"], main["tap"]),
        "word_ones": -1 if ones is None else ones,
        "code": main["code"],
        "valid": main["valid"],
        "over": main["over"],
        "tout_ps": main["tout"] / PS,
        "tap_ps": main["tap"] / PS,
    }
    for case, name in ((50, "p50"), (-50, "m50"), (200, "p200"), (-200, "m200")):
        for key in ("code", "over"):
            if key not in readings[case]:
                raise MeasureError(f"the {case} ps reading has no {key}")
        figures[f"code_{name}"] = readings[case]["code"]
        figures[f"over_{name}"] = readings[case]["over"]
    figures.update(burst(text, main["tap"]))
    return figures


def gain32_read(text, target, skew, law):
    """CODE of the skew at the calibrated setting against target x skew over the tap delay, and
    the transistor gain between the readings at zero and at the skew against the model's law at
    the same inputs. A reading without VALID, or with OVER, counts as WORD.

    law(x) is the model's output skew in ps for an input skew of x ps."""
    reads = {}
    for read in read_points(text, "read"):
        for key in ("skew", "tin", "tout", "tap", "vdd", "code", "valid", "over"):
            if key not in read:
                raise MeasureError(f"a read has no {key}")
        key = round(read["skew"] / PS, 3)
        if key in reads:
            raise MeasureError(f"two reads of {key} ps")
        reads[key] = read
    keys = (0.0, round(skew / PS, 3))
    if any(key not in reads for key in keys):
        raise MeasureError("the reads of zero and of the skew are needed")
    zero, high = (reads[key] for key in keys)
    if high["tap"] <= 0:
        raise MeasureError("tap delay is not positive")
    spread = high["tin"] - zero["tin"]
    if spread <= 0:
        raise MeasureError("the input skews are not in order")
    gain = (high["tout"] - zero["tout"]) / spread
    model = (law(high["tin"] / PS) - law(zero["tin"] / PS)) / (spread / PS)
    ones = thermometer_ones(word_bits(high, high["vdd"]))
    expected = target * skew / high["tap"]
    good = high["valid"] == 1 and high["over"] == 0
    return {
        "code_error": abs(high["code"] - expected) if good else float(WORD),
        "code": high["code"],
        "expected_code": expected,
        "word_ones": -1 if ones is None else ones,
        "tap_ps": high["tap"] / PS,
        "transistor_gain": gain,
        "model_gain": model,
        "model_gain_error_pct": abs(model / gain - 1) * 100,
    }


def read_table(text):
    """Columns of a table that wrdata wrote with one time scale and the vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("the waveform table has no rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"row {number} has {len(words)} fields for {len(names)} names")
        for name, word in zip(names, words):
            columns[name].append(finite_number(word, f"{name} in row {number}"))
    times = columns.get(names[0])
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("time does not increase")
    return columns


def crossings(times, values, level, rising):
    found = []
    for i in range(len(times) - 1):
        a, b = values[i], values[i + 1]
        if (rising and a < level <= b) or (not rising and a >= level > b):
            found.append(times[i] + (level - a) / (b - a) * (times[i + 1] - times[i]))
    return found


def arm_readings(text):
    """Output skew (STOP - START) of each ARM pulse, None where a pulse gave no reading."""
    columns = read_table(text)
    try:
        times = columns["time"]
        arm, start, stop = columns["v(arm)"], columns["v(start)"], columns["v(stop)"]
        half = columns["v(vdda)"][-1] / 2
    except KeyError as missing:
        raise MeasureError(f"the table has no {missing.args[0]} column") from None
    rises = crossings(times, arm, half, True)
    falls = crossings(times, arm, half, False)
    starts = crossings(times, start, half, True)
    stops = crossings(times, stop, half, True)
    readings = []
    for rise in rises:
        fall = next((t for t in falls if t > rise), None)
        if fall is None:
            raise MeasureError("the run ends while ARM is high")
        start_in = [t for t in starts if rise < t < fall]
        stop_in = [t for t in stops if rise < t < fall]
        readings.append(stop_in[0] - start_in[0] if start_in and stop_in else None)
    if len(readings) < 2:
        raise MeasureError("fewer than two ARM pulses")
    return readings


def bench_arm_phase(text, tolerance=0.05):
    readings = arm_readings(text)
    reference = readings[0]
    if reference is None:
        raise MeasureError("the reference arm gave no reading")
    if abs(reference) < 1 * PS:
        raise MeasureError("the reference reading is under 1 ps")
    wrong = 0
    worst = 0.0
    for reading in readings[1:]:
        deviation = math.inf if reading is None else abs(reading / reference - 1)
        worst = max(worst, deviation)
        if deviation > tolerance:
            wrong += 1
    return {
        "wrong": wrong,
        "readings": len(readings) - 1,
        "reference_ps": reference / PS,
        "worst_pct": min(worst, 1e3) * 100,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


BENCHES = {
    "gain": bench_gain,
    "lin4": bench_lin4,
    "offset": bench_offset,
    "macro": bench_macro,
    "arm_phase": bench_arm_phase,
}

# the file in the run folder that each bench reads
SOURCES = {"arm_phase": "arm_phase.txt"}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)} [run.log]", file=sys.stderr)
        return 2
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, SOURCES.get(argv[1], "run.log"))
    try:
        with open(path) as handle:
            text = handle.read()
        figures = BENCHES[argv[1]](text)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
