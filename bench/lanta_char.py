#!/usr/bin/env python3
"""Block characterisation of LANTA into the parameter file of the real-number model.

Each block runs in one ngspice process for all its transients, so that a mismatch sample
keeps one draw per block: the amplifier chain at every eighth setting and both ends, then at
every odd setting, the delay line from one start edge, and the calibration delay with its ring.
The amplifier's two decks share one netlist and so one draw. The input buffer's first stage
gives the jitter estimate from .noise.
"""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanta_measure as lm  # noqa: E402

PS = 1e-12
FIT_SETTINGS = (0, 8, 16, 24, 32, 40, 48, 56, 62)
SETTINGS = 63
# at an odd setting latch B holds one load unit more than latch A, which gives the law an output
# offset of its own (about -120 ps at setting 55 at slow) that depends on which units switch
ODD_SETTINGS = tuple(range(1, SETTINGS, 2))
MID_CODE = 0x408
CAL_BITS = 11
RAMP_PS = 15.0
TOFF_MAX = 1000.0
RING_CLOSURE = 11
STEP_STOP = "Timestep too small"


class CharError(Exception):
    pass


# amplifier chain

def outer_skew(setting):
    """Half a low estimate of Toff, in ps."""
    return 0.5 * 40.0 * (14.0 / 40.0) ** (setting / 62.0)


def probe_skews(setting):
    """Input skews in ps: the outer ones at half a low estimate of Toff, on both sides, and an
    inner one, which with the pair fixes gain, offset and Toff. From setting 40 up an inner one on
    each side, because a mismatch sample's tie can sit close to one of them, where the latches
    resolve too late to be read."""
    outer = outer_skew(setting)
    if setting >= 40:
        return (-outer, -0.4 * outer, 0.4 * outer, outer)
    return (-outer, 0.4 * outer, outer)


def amp_launches():
    return [(setting, skew) for setting in FIT_SETTINGS for skew in probe_skews(setting)]


def odd_launches(settings=ODD_SETTINGS, again=False):
    """Zero skew at each odd setting, or the inner skews on both sides for a setting read again."""
    if again:
        return [(setting, sign * 0.4 * outer_skew(setting)) for setting in settings
                for sign in (-1, 1)]
    return [(setting, 0.0) for setting in settings]


def amp_deck(header, netlist, root, launches):
    """One transient per launch, each short, because a time measured late in a long transient
    loses digits."""
    lines = ["LANTA characterisation, amplifier chain"]
    lines.append(f".include {header}")
    lines.append(f".include {netlist}")
    lines.append(".param setting=62 tin=0")
    lines.append(f".include {root}/bench/tda_fixture.inc")
    lines.append(".control")
    lines.append("set num_threads=1")
    for setting, skew in launches:
        lines.append(f"alterparam setting={setting}")
        lines.append(f"alterparam tin={skew * PS:.6e}")
        lines.append("reset")
        # reset restores the configuration's options, so the truncation bound follows it
        lines.append("option trtol=1")
        lines.append("save v(in1) v(in2) v(a) v(start) v(stop) v(wina) v(winb) v(vdda)")
        lines.append("tran 200p 10n")
        lines.append("meas tran tstart when v(start)=0.6 rise=1")
        lines.append("meas tran tstop when v(stop)=0.6 rise=1")
        lines.append("meas tran t1 when v(in1)=0.6 rise=1")
        lines.append("meas tran t2 when v(in2)=0.6 rise=1")
        lines.append("meas tran tref when v(a)=0.6 rise=1")
        lines.append("meas tran wa find v(wina) at=9.9n")
        lines.append("meas tran wb find v(winb) at=9.9n")
        lines.append("meas tran vd find v(vdda) at=9.9n")
        lines.append("let tinr = t2 - t1")
        lines.append("let tout = tstop - tstart")
        lines.append("let chain = tstart - tref")
        lines.append(f'echo "point setting={setting} tin=$&tinr tout=$&tout chain=$&chain '
                     'wina=$&wa winb=$&wb vdd=$&vd"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def law(skew, gain, offset, toff):
    """Equation 3.6 of the programmable-gain thesis, in ps."""
    return offset + gain * toff / 2 * math.log((toff + skew) / (toff - skew))


def _linear_fit(points, toff):
    shape = [toff / 2 * math.log((toff + x) / (toff - x)) for x, _ in points]
    outputs = [y for _, y in points]
    count = len(points)
    mean_f = sum(shape) / count
    mean_y = sum(outputs) / count
    sxx = sum((f - mean_f) ** 2 for f in shape)
    if sxx <= 0:
        raise CharError("the probe skews do not span the law")
    gain = sum((f - mean_f) * (y - mean_y) for f, y in zip(shape, outputs)) / sxx
    offset = mean_y - gain * mean_f
    error = sum((offset + gain * f - y) ** 2 for f, y in zip(shape, outputs))
    return gain, offset, error


def fit_law(points):
    """Gain, output offset and Toff (ps) of the law through (skew, output) points in ps."""
    if len(points) < 3:
        raise CharError("fewer than three points for the law")
    skews = sorted(x for x, _ in points)
    if any(b - a <= 1e-3 for a, b in zip(skews, skews[1:])):
        raise CharError("two points share one input skew")
    if skews[0] >= 0 or skews[-1] <= 0:
        raise CharError("the points do not bracket zero skew")
    widest = max(abs(x) for x in skews)
    # a law with no curvature within the probes ends at TOFF_MAX, which the model reads as linear
    span = TOFF_MAX / (widest * 1.01)
    if span <= 1:
        raise CharError("a probe skew is beyond the largest Toff")
    grid = [widest * 1.01 * (span ** (k / 400)) for k in range(401)]
    errors = [_linear_fit(points, toff)[2] for toff in grid]
    best = min(range(len(grid)), key=errors.__getitem__)
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if _linear_fit(points, left)[2] <= _linear_fit(points, right)[2]:
            high = right
        else:
            low = left
    toff = (low + high) / 2
    gain, offset, error = _linear_fit(points, toff)
    if gain <= 0:
        raise CharError("the fitted gain is not positive")
    return gain, offset, toff, math.sqrt(error / len(points))


def pchip(xs, ys, x):
    """Monotone cubic interpolation (Fritsch and Carlson) through the points."""
    count = len(xs)
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    widths = [xs[k + 1] - xs[k] for k in range(count - 1)]
    slopes = [(ys[k + 1] - ys[k]) / widths[k] for k in range(count - 1)]
    tangents = [slopes[0]]
    for k in range(1, count - 1):
        if slopes[k - 1] * slopes[k] <= 0:
            tangents.append(0.0)
        else:
            w1 = 2 * widths[k] + widths[k - 1]
            w2 = widths[k] + 2 * widths[k - 1]
            tangents.append((w1 + w2) / (w1 / slopes[k - 1] + w2 / slopes[k]))
    tangents.append(slopes[-1])
    k = max(i for i in range(count - 1) if xs[i] <= x)
    h = widths[k]
    t = (x - xs[k]) / h
    h00 = 2 * t ** 3 - 3 * t ** 2 + 1
    h10 = t ** 3 - 2 * t ** 2 + t
    h01 = -2 * t ** 3 + 3 * t ** 2
    h11 = t ** 3 - t ** 2
    return h00 * ys[k] + h10 * h * tangents[k] + h01 * ys[k + 1] + h11 * h * tangents[k + 1]


def interpolated(fits):
    """The law at every setting from the fitted ones: log gain by monotone cubic, the output
    offset linear, log Toff linear. Returns {setting: (gain, offset, toff)}."""
    settings = sorted(fits)
    if settings[0] != 0 or settings[-1] != SETTINGS - 1:
        raise CharError("the fitted settings must include both ends")
    log_gain = [math.log(fits[s][0]) for s in settings]
    offsets = [fits[s][1] for s in settings]
    log_toff = [math.log(fits[s][2]) for s in settings]
    law = {}
    for setting in range(SETTINGS):
        k = max(i for i in range(len(settings)) if settings[i] <= setting)
        if settings[k] == setting:
            law[setting] = tuple(fits[setting][:3])
            continue
        share = (setting - settings[k]) / (settings[k + 1] - settings[k])
        gain = math.exp(pchip(settings, log_gain, setting))
        offset = offsets[k] + share * (offsets[k + 1] - offsets[k])
        toff = math.exp(log_toff[k] + share * (log_toff[k + 1] - log_toff[k]))
        law[setting] = (gain, offset, toff)
    return law


def odd_offsets(text, table):
    """Output offset of each odd setting from its resolved points, with the gain and Toff that
    the fitted settings give there. Returns the offsets and the odd settings with no point."""
    points = lm.read_points(_resolved(text), "point")
    estimates = {}
    for point in points:
        for key in ("setting", "tin", "tout", "wina", "winb", "vdd"):
            if key not in point:
                raise CharError(f"a point has no {key}")
        setting = int(round(point["setting"]))
        if setting not in ODD_SETTINGS:
            raise CharError(f"setting {setting} is not odd")
        half = point["vdd"] / 2
        if not (point["wina"] < half and point["winb"] > half):
            continue
        gain, _, toff = table[setting]
        skew = point["tin"] / PS
        if abs(skew) >= toff:
            raise CharError(f"{skew:.3f} ps is beyond Toff at setting {setting}")
        estimates.setdefault(setting, []).append(point["tout"] / PS - law_shape(skew, gain, toff))
    offsets = {setting: sum(values) / len(values) for setting, values in estimates.items()}
    return offsets, [setting for setting in ODD_SETTINGS if setting not in offsets]


def law_shape(skew, gain, toff):
    return law(skew, gain, 0.0, toff)


def law_table(fits, offsets):
    """The law at every setting: the fitted settings as fitted, the other even ones interpolated,
    and the odd ones with the interpolated gain and Toff and their own output offset."""
    missing = [setting for setting in ODD_SETTINGS if setting not in offsets]
    if missing:
        raise CharError(f"no output offset at the odd settings {missing}")
    table = []
    for setting, (gain, offset, toff) in sorted(interpolated(fits).items()):
        if setting in ODD_SETTINGS:
            offset = offsets[setting]
        table.append((setting, gain, offset, toff))
    return table


def _resolved(text):
    """The 'point' lines whose latches resolved within the run: a run that ends before START or
    STOP rises leaves those fields empty, and the point is left out."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "point":
            continue
        fields = dict(word.partition("=")[::2] for word in words[1:])
        if fields.get("tout") == "" or fields.get("chain") == "":
            continue
        kept.append(line)
    return "\n".join(kept)


def amp_fits(text):
    """Fitted law per setting, from the 'point' lines; folded and unresolved points are left out."""
    points = lm.read_points(_resolved(text), "point")
    by_setting = {}
    chains = []
    for point in points:
        for key in ("setting", "tin", "tout", "wina", "winb", "vdd", "chain"):
            if key not in point:
                raise CharError(f"a point has no {key}")
        half = point["vdd"] / 2
        setting = int(round(point["setting"]))
        # apart: latch A keeps IN2 and latch B keeps IN1, as their built-in offsets set
        apart = point["wina"] < half and point["winb"] > half
        entry = by_setting.setdefault(setting, [])
        if apart:
            entry.append((point["tin"] / PS, point["tout"] / PS))
            chains.append(point["chain"] / PS)
    fits = {}
    for setting in FIT_SETTINGS:
        if len(by_setting.get(setting, [])) < 3:
            raise CharError(f"fewer than three resolved points at setting {setting}")
        fits[setting] = fit_law(by_setting[setting])
    if not chains:
        raise CharError("no chain delay")
    return fits, sum(chains) / len(chains)


# delay line

def line_deck(header, netlist):
    lines = ["LANTA characterisation, delay line"]
    lines.append(f".include {header}")
    lines.append(f".include {netlist}")
    lines.append("VDDA vdda 0 PWL(0 0 3n {vdd})")
    lines.append("VLO lo 0 0")
    lines.append("RR8 lo ring8 50")
    lines.append("RR16 lo ring16 50")
    # a start pulse first, whose falling edge resets the stop latch as a release of ARM does,
    # then start and stop step together, the zero of the line
    lines.append("VST sts 0 PWL(0 0 3.5n 0 3.515n {vdd} 4.5n {vdd} 4.515n 0 "
                 "6n 0 6.015n {vdd})")
    lines.append("VSP sps 0 PWL(0 0 6n 0 6.015n {vdd})")
    lines.append("RST sts start 50")
    lines.append("RSP sps stop 50")
    qs = " ".join(f"q{bit}" for bit in range(32))
    lines.append(f"XTDL vdda 0 start stop ring8 ring16 {qs} done ring_div tdl")
    for bit in range(32):
        lines.append(f"CQ{bit} q{bit} 0 5f")
    lines.append("CRD ring_div 0 5f")
    lines.append("CDN done 0 5f")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("option trtol=1")
    taps = " ".join(f"v(xtdl.t{k}) v(xtdl.h{k})" for k in range(4, 13))
    saves = " ".join(f"v(q{bit})" for bit in range(32))
    lines.append(f"save v(vdda) v(start) v(stop) v(done) v(xtdl.t3) {taps} {saves}")
    lines.append("tran 100p 9n uic")
    lines.append("meas tran vd find v(vdda) at=5n")
    lines.append("let half = vd / 2")
    lines.append('set half = "$&half"')
    lines.append("meas tran ta when v(xtdl.t4)=$half rise=1 td=5n")
    lines.append("meas tran tb when v(xtdl.t12)=$half rise=1 td=5n")
    lines.append("let stage = (tb - ta) / 8")
    lines.append("let fallsum = 0")
    for k in range(5, 13):
        lines.append(f"meas tran fin when v(xtdl.t{k - 1})=$half rise=1 td=5n")
        lines.append(f"meas tran fout when v(xtdl.h{k})=$half fall=1 td=5n")
        lines.append("let fallsum = fallsum + fout - fin")
    lines.append("let tapfall = fallsum / 8")
    lines.append("let taprise = stage - tapfall")
    lines.append("meas tran tstop when v(stop)=$half rise=1 td=5n")
    lines.append("meas tran tdone when v(done)=$half rise=1 td=5n")
    lines.append("let done = tdone - tstop")
    lines.append("let sample = tdone + 1n")
    fields = []
    for bit in range(32):
        lines.append(f"meas tran qv{bit} find v(q{bit}) at=$&sample")
        fields.append(f"q{bit}=$&qv{bit}")
    lines.append(f'echo "zero tapfall=$&tapfall taprise=$&taprise done=$&done vdd=$&vd {" ".join(fields)}"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def line_figures(text):
    zero = lm.read_points(text, "zero")
    if len(zero) != 1:
        raise CharError("expected one 'zero' line")
    zero = zero[0]
    for key in ("tapfall", "taprise", "done", "vdd"):
        if key not in zero:
            raise CharError(f"the zero line has no {key}")
    bits = lm.word_bits(zero, zero["vdd"])
    ones = lm.thermometer_ones(bits)
    if ones is None:
        raise CharError("the word at zero skew is not a thermometer code")
    tap_even = zero["tapfall"] / PS
    tap_odd = zero["taprise"] / PS
    if not 0 < tap_even < 200 or not 0 < tap_odd < 200:
        raise CharError("a half-stage tap is out of range")
    # a ring of N stages passes each stage twice a period, and the closing gate with the entry
    # adds about 11 stage delays; only the difference of the two periods enters the tap
    stage = tap_even + tap_odd
    rings = {stages: (2 * stages + RING_CLOSURE) * stage for stages in (8, 16)}
    return {
        "tap_even_ps": tap_even,
        "tap_odd_ps": tap_odd,
        # zero skew at the line reads 'ones'; the word reads 16 half a tap either side of this
        "line_offset_ps": (16 - ones) * (tap_even + tap_odd) / 2,
        "ring8_ps": rings[8],
        "ring16_ps": rings[16],
        "done_ps": zero["done"] / PS,
    }


# calibration delay

LAUNCH_PERIOD = 3.5e-9
LAUNCH_WIDTH = 1.2e-9
FIRST_LAUNCH = 4e-9


def cal_launches():
    """(code, com) of each launch: mid-code, each bit changed, then the common edge."""
    launches = [(MID_CODE, 0)]
    launches += [(MID_CODE ^ (1 << bit), 0) for bit in range(CAL_BITS)]
    launches.append((MID_CODE, 1))
    return launches


def _pwl(levels, period, first, edge=0.1e-9):
    """PWL of a line that takes levels[k] from 1 ns after launch k-1 ends; values in units of vdd."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for k in range(1, len(levels)):
        at = first + (k - 1) * period + LAUNCH_WIDTH + 0.8e-9
        points.append(f"{at:.6e} {{{levels[k - 1]}*vdd}} {at + edge:.6e} {{{levels[k]}*vdd}}")
    return "PWL(" + " ".join(points) + ")"


def cal_deck(header, netlist):
    """One transient: the launches, then the ring through path P at mid-code."""
    launches = cal_launches()
    ring_start = FIRST_LAUNCH + len(launches) * LAUNCH_PERIOD
    lines = ["LANTA characterisation, calibration delay"]
    lines.append(f".include {header}")
    lines.append(f".include {netlist}")
    lines.append("VDDA vdda 0 PWL(0 0 3n {vdd})")
    lines.append("VLO lo 0 0")
    lines.append(f"VRP rps 0 PWL(0 0 {ring_start:.6e} 0 {ring_start + 50e-12:.6e} {{vdd}})")
    lines.append("RRP rps ringp 50")
    lines.append("RRF lo ringf 50")
    points = ["0 0"]
    for k in range(len(launches)):
        at = FIRST_LAUNCH + k * LAUNCH_PERIOD
        points.append(f"{at:.6e} 0 {at + 15e-12:.6e} {{vdd}}")
        points.append(f"{at + LAUNCH_WIDTH:.6e} {{vdd}} {at + LAUNCH_WIDTH + 15e-12:.6e} 0")
    lines.append(f"VLA las 0 PWL({' '.join(points)})")
    lines.append("RLA las launch 50")
    # the ring runs at mid-code with COM low
    coms = [com for _, com in launches] + [0]
    lines.append(f"VCOM coms 0 {_pwl(coms, LAUNCH_PERIOD, FIRST_LAUNCH)}")
    lines.append("RCOM coms com 50")
    for bit in range(CAL_BITS):
        levels = [(code >> bit) & 1 for code, _ in launches] + [(MID_CODE >> bit) & 1]
        lines.append(f"VC{bit} c{bit} 0 {_pwl(levels, LAUNCH_PERIOD, FIRST_LAUNCH)}")
    codes = " ".join(f"c{bit}" for bit in range(CAL_BITS))
    lines.append(f"XCAL vdda 0 launch com {codes} ringp ringf cal1 cal2 cal_div cal_delay")
    # next stage: the input buffers on the calibration path, selected and armed
    lines.append("VSEL sel 0 PWL(0 0 3n {vdd})")
    lines.append("XBUF vdda 0 lo lo cal1 cal2 sel sel a b lanta_inbuf")
    lines.append("CA a 0 8f")
    lines.append("CB b 0 8f")
    lines.append("CCD cal_div 0 5f")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("option trtol=1")
    lines.append("save v(vdda) v(launch) v(cal1) v(cal2) v(xcal.ring)")
    lines.append(f"tran 100p {ring_start + 3.5e-9:.6e} uic")
    lines.append("meas tran vd find v(vdda) at=3.5n")
    lines.append("let half = vd / 2")
    lines.append('set half = "$&half"')
    for k, (code, com) in enumerate(launches):
        td = f"{FIRST_LAUNCH + k * LAUNCH_PERIOD - 0.5e-9:.6e}"
        lines.append(f"meas tran tl when v(launch)=$half rise=1 td={td}")
        lines.append(f"meas tran t1 when v(cal1)=$half rise=1 td={td}")
        lines.append(f"meas tran t2 when v(cal2)=$half rise=1 td={td}")
        lines.append("let d1 = t1 - tl")
        lines.append("let d2 = t2 - tl")
        lines.append("let skew = (t1 - t2) * 1e12")
        lines.append(f'echo "launch code={code} com={com} p=$&d1 f=$&d2 skew=$&skew"')
    # period from the second rise to the fourth, by which the ring has left its start
    lines.append(f"meas tran pa when v(xcal.ring)=$half rise=2 td={ring_start:.6e}")
    lines.append(f"meas tran pb when v(xcal.ring)=$half rise=4 td={ring_start:.6e}")
    lines.append("let period = (pb - pa) / 2")
    lines.append('echo "calring path=1 period=$&period"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def cal_figures(text):
    launches = lm.read_points(text, "launch")
    expected = cal_launches()
    if len(launches) != len(expected):
        raise CharError(f"expected {len(expected)} launches, found {len(launches)}")
    for point, (code, com) in zip(launches, expected):
        if int(round(point.get("code", -1))) != code or int(round(point.get("com", -1))) != com:
            raise CharError("the launches are out of order")
        if "p" not in point or "f" not in point or "skew" not in point:
            raise CharError("a launch line is incomplete")
    mid = launches[0]
    # skews in ps against path f of the same launch, so the launch edge itself cancels
    figures = {
        "cal_f_ps": mid["f"] / PS,
        "cal_p_ps": mid["f"] / PS + mid["skew"],
        "cal_com_ps": launches[-1]["skew"],
    }
    weights = []
    for bit in range(CAL_BITS):
        change = launches[1 + bit]["skew"] - mid["skew"]
        weights.append(-change if (MID_CODE >> bit) & 1 else change)
    figures["cal_bits"] = weights
    rings = {}
    for point in lm.read_points(text, "calring"):
        if "path" not in point or "period" not in point:
            raise CharError("a calibration ring line is incomplete")
        rings[int(round(point["path"]))] = point["period"] / PS
    if set(rings) != {1}:
        raise CharError("expected one ring line of path P")
    figures["calring_p_ps"] = rings[1]
    # the paths are identical, so the ring through F differs by twice the launched skew
    figures["calring_f_ps"] = rings[1] + 2 * (figures["cal_f_ps"] - figures["cal_p_ps"])
    return figures


# jitter

def noise_deck(header, netlist):
    lines = ["LANTA characterisation, input buffer noise at its trip point"]
    lines.append(f".include {header}")
    lines.append(f".include {netlist}")
    lines.append("VDDA vdda 0 {vdd}")
    lines.append("VIN src 0 dc 0.6 ac 1 PWL(0 0 1n 0 1.015n {vdd})")
    lines.append("RIN src in 50")
    # the selected pin through the mux into the first inverter, measure mode
    lines.append("XM m in vdda 0 0 0 vdda vdda 0 lanta_inbuf_mux")
    lines.append("XE y m vdda 0 lanta_inbuf_first")
    # next stage gate load, the first stage of the delay
    lines.append("XLP ly y vdda vdda sg13_lv_pmos w=1u l=0.13u")
    lines.append("XLN ly y 0 0 sg13_lv_nmos w=0.4u l=0.13u")
    lines.append(".control")
    lines.append("set num_threads=1")
    # KLU does not serve the noise analysis
    lines.append("option sparse")
    lines.append("dc VIN 0 1.4 0.002")
    lines.append("meas dc vdd_now find v(vdda) at=0.6")
    lines.append("let half = vdd_now / 2")
    lines.append("meas dc trip when v(y)=$&half fall=1")
    lines.append('set trip = "$&trip"')
    lines.append('set supply = "$&vdd_now"')
    lines.append("alter VIN dc = $trip")
    lines.append("noise v(y) VIN dec 20 1e6 1e12")
    lines.append("let total = onoise_total")
    lines.append('set total = "$&total"')
    # the output slope through the trip point of a 15 ps input edge
    lines.append("tran 1p 2n")
    lines.append("let upper = 0.7 * $supply")
    lines.append("let lower = 0.3 * $supply")
    lines.append("meas tran early when v(y)=$&upper fall=1")
    lines.append("meas tran late when v(y)=$&lower fall=1")
    lines.append("let slope = 0.4 * $supply / (late - early)")
    lines.append('echo "noise trip=$trip vout_rms=$total slope=$&slope vdd=$supply"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def noise_figures(text):
    points = lm.read_points(text, "noise")
    if len(points) != 1:
        raise CharError("expected one 'noise' line")
    point = points[0]
    for key in ("trip", "vout_rms", "slope", "vdd"):
        if key not in point:
            raise CharError(f"the noise line has no {key}")
    if not 0 < point["vout_rms"] < 0.1 * point["vdd"]:
        raise CharError("the output noise is out of range")
    if point["slope"] <= 0:
        raise CharError("the output slope is not positive")
    # the first stage's noise over its output slope, for two independent buffers; the later
    # stages and the latches are left out of this estimate
    return {"jitter_ps": math.sqrt(2) * point["vout_rms"] / point["slope"] / PS}


# runs

def run_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if STEP_STOP in output:
        raise CharError(f"{name} stopped with a time step too small; see {log}")
    if result.returncode != 0:
        raise CharError(f"ngspice exited with {result.returncode} in {name}; see {log}")
    return output


def characterise_odd(folder, header, netlist, root, fits):
    """Output offsets of the odd settings. A mismatch sample can put a latch's tie near zero
    skew, where the latches resolve too late to be read, so such a setting is read again at the
    inner skews on both sides."""
    table = interpolated(fits)
    text = run_deck(folder, "char_odd", amp_deck(header, netlist, root, odd_launches()))
    offsets, missing = odd_offsets(text, table)
    if missing:
        launches = odd_launches(missing, again=True)
        text = run_deck(folder, "char_odd_again", amp_deck(header, netlist, root, launches))
        more, _ = odd_offsets(text, table)
        offsets.update(more)
        missing = [setting for setting in missing if setting not in offsets]
        if missing:
            raise CharError(f"no resolved point at the odd settings {missing}")
    return offsets


def characterise(folder, header, netlist, root, name):
    launches = amp_launches()
    fits, chain = amp_fits(run_deck(folder, "char_amp", amp_deck(header, netlist, root, launches)))
    offsets = characterise_odd(folder, header, netlist, root, fits)
    line = line_figures(run_deck(folder, "char_line", line_deck(header, netlist)))
    cal = cal_figures(run_deck(folder, "char_cal", cal_deck(header, netlist)))
    noise = noise_figures(run_deck(folder, "char_noise", noise_deck(header, netlist)))
    parameters = {"corner": name, "law": law_table(fits, offsets), "chain_ps": chain}
    parameters.update(line)
    parameters.update(cal)
    parameters.update(noise)
    return parameters, fits


def format_parameters(parameters):
    lines = [f"corner {parameters['corner']}"]
    for setting, gain, offset, toff in parameters["law"]:
        lines.append(f"law {setting} {gain:.6g} {offset:.6g} {toff:.6g}")
    for key in ("tap_even_ps", "tap_odd_ps", "line_offset_ps", "ring8_ps", "ring16_ps",
                "done_ps", "chain_ps", "jitter_ps", "cal_f_ps", "cal_p_ps"):
        lines.append(f"{key} {parameters[key]:.6g}")
    for bit, weight in enumerate(parameters["cal_bits"]):
        lines.append(f"cal_bit {bit} {weight:.6g}")
    for key in ("cal_com_ps", "calring_f_ps", "calring_p_ps"):
        lines.append(f"{key} {parameters[key]:.6g}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: lanta_char.py PARAMETER_FILE", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    name = os.environ.get("SIGNOFF_CORNER", "unnamed")
    try:
        parameters, fits = characterise(folder, header, netlist, os.getcwd(), name)
    except (CharError, lm.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(format_parameters(parameters))
    for setting in FIT_SETTINGS:
        gain, offset, toff, residual = fits[setting]
        print(f"fit setting={setting} gain={gain:.4g} offset_ps={offset:.4g} toff_ps={toff:.4g} "
              f"residual_ps={residual:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
