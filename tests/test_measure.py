import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import lanta_measure as lm  # noqa: E402

PS = 1e-12
HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "bench", "lanta_measure.py")


def tda_log(gain, offset_out=0.0, skews=(-2, -1, -0.5, 0, 0.5, 1, 2), wina=0.0, winb=1.2, law=None):
    lines = ["some ngspice chatter", "tstart = 1e-9"]
    for skew in skews:
        x = skew * PS
        y = law(x) if law else gain * x + offset_out
        lines.append(f"point tin={x:.6e} tout={y:.6e} wina={wina} winb={winb} vdd=1.2")
    return "\n".join(lines) + "\n"


def log_law(tau, toff):
    import math
    return lambda x: tau * math.log((toff + x) / (toff - x))


# known answers

def test_gain_of_a_straight_line():
    figures = lm.bench_gain(tda_log(40.0, offset_out=3 * PS))
    assert figures["gain_min"] == pytest.approx(40.0, rel=1e-6)
    assert figures["races_lost"] == 0


def test_gain_catches_a_factor_of_two():
    assert lm.bench_gain(tda_log(20.0))["gain_min"] == pytest.approx(20.0, rel=1e-6)


def test_swapped_edges_give_negative_gain():
    assert lm.bench_gain(tda_log(-40.0))["gain_min"] == pytest.approx(-40.0, rel=1e-6)


def test_gain_min_takes_the_flattest_secant_in_either_order():
    # log law: slope grows away from zero, so the least secant is the one through zero
    text = tda_log(0, law=log_law(100 * PS, 5 * PS))
    g = lm.bench_gain(text)["gain_min"]
    assert g == pytest.approx(2 * 100 / 5, rel=0.01)
    reordered = "\n".join(reversed(text.splitlines()))
    assert lm.bench_gain(reordered)["gain_min"] == pytest.approx(g, rel=1e-9)


def test_gain_ignores_points_beyond_two_ps():
    text = tda_log(40.0, skews=(-8, -2, -1, 0, 1, 2, 8))
    text = text.replace("tin=8.000000e-12 tout=3.200000e-10", "tin=8.000000e-12 tout=1.000000e-11")
    assert lm.bench_gain(text)["gain_min"] == pytest.approx(40.0, rel=1e-6)


def test_races_lost_counts_each_latch():
    assert lm.bench_gain(tda_log(40.0, wina=1.2))["races_lost"] == 7
    assert lm.bench_gain(tda_log(40.0, winb=0.0))["races_lost"] == 7


def test_linearity_of_the_log_law():
    # tau ln((T+x)/(T-x)) over +-8 ps with T = 22 ps
    tau, toff = 44 * PS, 22 * PS
    skews = (-12, -8, -4, -0.5, 0, 0.5, 4, 8, 12)
    text = tda_log(0, skews=skews, law=log_law(tau, toff)).replace("point", "lin")
    text += "trial setting=0 gain=3.1\ntrial setting=1 gain=3.6\ntrial setting=2 gain=3.9\n"
    text += "trial setting=3 gain=4.01\ntrim setting=3 gain=4.01\n"
    figures = lm.bench_lin4(text)
    import math
    small = 2 * tau * math.log((toff + 0.5 * PS) / (toff - 0.5 * PS)) / PS
    expect8 = (tau * math.log((toff + 8 * PS) / (toff - 8 * PS)) / (8 * PS)) / small - 1
    assert figures["ratio_dev_pct"] == pytest.approx(abs(expect8) * 100, rel=1e-4)
    assert figures["ratio_dev12_pct"] > figures["ratio_dev_pct"]
    assert figures["gain4_setting"] == 3
    assert figures["gain_setting0"] == pytest.approx(3.1)
    assert figures["gain4_error_pct"] == pytest.approx(0.25, rel=1e-6)


def test_gain4_error_sees_a_gain_of_two_and_a_lowest_gain_above_four():
    text = tda_log(0, skews=(-12, -8, -0.5, 0, 0.5, 8, 12), law=lambda x: 8 * x).replace("point", "lin")
    text += "trial setting=0 gain=8\ntrim setting=0 gain=8\n"
    figures = lm.bench_lin4(text)
    assert figures["gain4_error_pct"] == pytest.approx(100, rel=1e-6)
    assert figures["gain_setting0"] == pytest.approx(8)
    text = tda_log(0, skews=(-12, -8, -0.5, 0, 0.5, 8, 12), law=lambda x: 2 * x).replace("point", "lin")
    text += "trial setting=0 gain=2\ntrim setting=0 gain=2\n"
    assert lm.bench_lin4(text)["gain4_error_pct"] == pytest.approx(50, rel=1e-6)


def test_gain4_needs_the_trial_at_setting_zero():
    text = tda_log(0, skews=(-12, -8, -0.5, 0, 0.5, 8, 12), law=lambda x: 4 * x).replace("point", "lin")
    text += "trial setting=1 gain=4\ntrim setting=1 gain=4\n"
    with pytest.raises(lm.MeasureError):
        lm.bench_lin4(text)


def test_linearity_needs_the_edge_of_the_span():
    text = tda_log(4.0, skews=(-4, -0.5, 0, 0.5, 4)).replace("point", "lin")
    text += "trial setting=0 gain=4\ntrim setting=3 gain=4\n"
    with pytest.raises(lm.MeasureError):
        lm.bench_lin4(text)


def test_offset_sign_and_size():
    # output is zero where gain * (x - 0.3 ps) = 0
    text = tda_log(0, skews=(-1, 1), law=lambda x: 40 * (x - 0.3 * PS))
    assert lm.bench_offset(text)["offset_ps"] == pytest.approx(0.3, rel=1e-6)
    text = tda_log(0, skews=(-1, 1), law=lambda x: 40 * (x + 0.3 * PS))
    assert lm.bench_offset(text)["offset_ps"] == pytest.approx(-0.3, rel=1e-6)


def test_offset_without_a_crossing_fails():
    text = tda_log(0, skews=(-1, 1), law=lambda x: 40 * (x + 3 * PS))
    with pytest.raises(lm.MeasureError):
        lm.bench_offset(text)


def word_fields(bits, prefix="q"):
    return " ".join(f"{prefix}{i}={1.2 * b}" for i, b in enumerate(bits))


def thermometer(ones):
    return [1] * ones + [0] * (32 - ones)


def burst_log(words, touts_ps):
    lines = []
    for index, ((first, last), tout) in enumerate(zip(words, touts_ps), 1):
        lines.append(f"burst reading={index} tout={tout * PS:.6e} vdd=1.2 "
                     f"{word_fields(first)} {word_fields(last, 'r')}")
    lines.append(f"burst_count readings={len(words)}")
    return "\n".join(lines) + "\n"


def macro_log(bits, tout_ps, tap_ps, burst=None):
    fields = word_fields(bits)
    common = f"tap={tap_ps * PS:.6e} vdd=1.2 wina=0 winb=1.2 valid=1"
    far = word_fields([0] * 32)
    text = (f"reading case=0 tout=0 {common} code=0 over=0 {fields}\n"
            f"reading case=5 tout={tout_ps * PS:.6e} {common} code=2 over=0 {fields}\n"
            f"reading case=50 tout=0 {common} code=31 over=1 {far}\n"
            f"reading case=-50 tout=0 {common} code=-32 over=1 {far}\n"
            f"reading case=200 tout=0 {common} code=31 over=1 {far}\n"
            f"reading case=-200 tout=0 {common} code=-32 over=1 {far}\n")
    if burst is None:
        burst = burst_log([(bits, bits), (bits, bits)], [tout_ps, tout_ps])
    return text + burst


def test_code_error_of_a_good_reading():
    bits = thermometer(17)
    figures = lm.bench_macro(macro_log(bits, 20.0, 25.0))
    assert figures["code_error"] == pytest.approx(0.2, abs=1e-6)
    assert figures["word_ones"] == 17


def test_code_error_sees_a_swapped_sign_and_a_wrong_tap():
    bits = thermometer(17)
    assert lm.bench_macro(macro_log(bits, -20.0, 25.0))["code_error"] == pytest.approx(1.8, abs=1e-6)
    assert lm.bench_macro(macro_log(bits, 20.0, 12.5))["code_error"] == pytest.approx(0.6, abs=1e-6)


def test_a_broken_word_counts_as_thirty_two():
    bits = [1] * 15 + [0, 1] + [0] * 15
    assert lm.bench_macro(macro_log(bits, 20.0, 25.0))["code_error"] == 32


def test_a_sixteen_bit_word_fails():
    text = macro_log(thermometer(17), 20.0, 25.0)
    text = " ".join(word for word in text.split(" ") if not word.startswith(("q16=", "q17=")))
    with pytest.raises(lm.MeasureError):
        lm.bench_macro(text)


def test_burst_of_held_readings():
    bits = thermometer(17)
    figures = lm.bench_macro(macro_log(bits, 20.0, 25.0))
    assert figures["burst_readings"] == 2
    assert figures["burst_held"] == 1
    assert figures["burst_code_error"] == pytest.approx(0.2, abs=1e-6)


def test_burst_sees_a_word_that_moved_in_either_order():
    good, moved = thermometer(17), thermometer(19)
    for words in (((good, good), (good, moved)), ((good, moved), (good, good))):
        figures = lm.bench_macro(macro_log(good, 20.0, 25.0, burst_log(words, [20.0, 20.0])))
        assert figures["burst_held"] == 0
        assert figures["burst_code_error"] == pytest.approx(2.2, abs=1e-6)


def test_burst_worst_code_error_in_either_order():
    words = ((thermometer(17), thermometer(17)), (thermometer(18), thermometer(18)))
    for order in (words, tuple(reversed(words))):
        touts = [20.0, 20.0]
        figures = lm.bench_macro(macro_log(thermometer(17), 20.0, 25.0, burst_log(order, touts)))
        assert figures["burst_code_error"] == pytest.approx(1.2, abs=1e-6)


def test_burst_with_no_reading_and_with_a_lost_line():
    figures = lm.bench_macro(macro_log(thermometer(17), 20.0, 25.0, "burst_count readings=0\n"))
    assert figures["burst_readings"] == 0
    assert figures["burst_held"] == 0
    bits = thermometer(17)
    text = macro_log(bits, 20.0, 25.0, burst_log([(bits, bits)], [20.0]).replace("readings=1", "readings=2"))
    with pytest.raises(lm.MeasureError):
        lm.bench_macro(text)


def test_garbled_and_missing_input_fail():
    with pytest.raises(lm.MeasureError):
        lm.bench_gain("point tin=1e-12 tout=oops wina=0 winb=1.2 vdd=1.2\n")
    with pytest.raises(lm.MeasureError):
        lm.bench_gain("nothing here\n")
    with pytest.raises(lm.MeasureError):
        lm.bench_gain("point tin=1e-12 tout=2e-11 winb=1.2 vdd=1.2\n" * 3)
    with pytest.raises(lm.MeasureError):
        lm.bench_macro("tap tap=2.5e-11\n")
    with pytest.raises(lm.MeasureError):
        lm.bench_macro(macro_log(thermometer(16), 0, 25).replace("case=50", "case=49"))


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "gain", str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_line_prints_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(tda_log(40.0))
    result = subprocess.run([sys.executable, SCRIPT, "gain", str(log)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "gain_min = 40" in result.stdout


def gain32_log(gain, code_high, tap_ps=50.0, zero_ps=10.0, skew=2.0, order=(0.0, 1.0),
               valid=1, over=0):
    lines = []
    for sign in order:
        tin = sign * skew
        tout = (zero_ps + gain * tin) * PS
        ones = 16 + code_high if sign > 0 else 16
        code = code_high if sign > 0 else 0
        bits = " ".join(f"q{i}={1.2 if i < ones else 0}" for i in range(32))
        lines.append(f"read skew={tin * PS:.3e} tin={tin * PS:.6e} tout={tout:.6e} "
                     f"tap={tap_ps * PS:.6e} vdd=1.2 code={code} valid={valid} over={over} {bits}")
    return lines


def linear_law(gain):
    return lambda x: gain * x


def test_gain32_read_against_the_tap_and_the_model():
    for order in ((0.0, 1.0), (1.0, 0.0)):
        text = "\n".join(gain32_log(31.0, 2, order=order))
        figures = lm.gain32_read(text, 32.0, 2 * PS, linear_law(31.0 * 1.03))
        # expected 32 x 2 / 50 = 1.28, CODE 2; the zero reading's 10 ps does not enter
        assert figures["expected_code"] == pytest.approx(1.28, rel=1e-6)
        assert figures["code_error"] == pytest.approx(0.72, abs=1e-6)
        assert figures["transistor_gain"] == pytest.approx(31.0, rel=1e-6)
        assert figures["model_gain_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_gain32_read_sees_a_halved_tap_a_swapped_sign_and_a_doubled_model():
    text = "\n".join(gain32_log(31.0, 2, tap_ps=25.0))
    assert lm.gain32_read(text, 32.0, 2 * PS, linear_law(31.0))["code_error"] == pytest.approx(0.56, abs=1e-6)
    text = "\n".join(gain32_log(31.0, -1))
    assert lm.gain32_read(text, 32.0, 2 * PS, linear_law(31.0))["code_error"] == pytest.approx(2.28, abs=1e-6)
    text = "\n".join(gain32_log(31.0, 2))
    assert lm.gain32_read(text, 32.0, 2 * PS, linear_law(62.0))["model_gain_error_pct"] == pytest.approx(100.0)


def test_gain32_read_counts_an_invalid_or_over_reading_as_thirty_two():
    assert lm.gain32_read("\n".join(gain32_log(31.0, 1, valid=0)), 32.0, 2 * PS,
                          linear_law(31.0))["code_error"] == 32
    assert lm.gain32_read("\n".join(gain32_log(31.0, 1, over=1)), 32.0, 2 * PS,
                          linear_law(31.0))["code_error"] == 32


def test_gain32_read_fails_on_a_missing_or_repeated_read_and_a_missing_code():
    lines = gain32_log(31.0, 2)
    with pytest.raises(lm.MeasureError):
        lm.gain32_read("\n".join(lines[:1]), 32.0, 2 * PS, linear_law(31.0))
    with pytest.raises(lm.MeasureError):
        lm.gain32_read("\n".join(lines + lines[1:2]), 32.0, 2 * PS, linear_law(31.0))
    with pytest.raises(lm.MeasureError):
        lm.gain32_read("\n".join(line.replace(" code=", " kode=") for line in lines), 32.0,
                       2 * PS, linear_law(31.0))


# capture at every phase of ARM

def arm_table(skews, vdd=1.2, arm_period=10e-9):
    """A wrdata table: ARM high from 1 ns into each period for 6 ns, START at 3 ns, STOP after it."""
    rows = []
    ramp = 20e-12

    def level(t, edges):
        value = 0.0
        for rise, fall in edges:
            if rise <= t < fall:
                value = vdd
        return value

    arm_edges, start_edges, stop_edges = [], [], []
    for k, skew in enumerate(skews):
        base = k * arm_period
        arm_edges.append((base + 1e-9, base + 7e-9))
        if skew is not None:
            start, stop = (base + 3e-9, base + 3e-9 + skew) if skew >= 0 else (base + 3e-9 - skew, base + 3e-9)
            start_edges.append((start, base + 7.2e-9))
            stop_edges.append((stop, base + 7.2e-9))
    times = sorted({round(t, 15) for edges in (arm_edges, start_edges, stop_edges)
                    for pair in edges for edge in pair for t in (edge - ramp, edge + ramp)}
                   | {0.0, len(skews) * arm_period})
    rows.append("time v(arm) v(start) v(stop) v(vdda)")
    for t in times:
        rows.append(f"{t:.9e} {level(t, arm_edges):.6e} {level(t, start_edges):.6e} "
                    f"{level(t, stop_edges):.6e} {vdd:.6e}")
    return "\n".join(rows) + "\n"


def test_arm_phase_of_steady_readings():
    figures = lm.bench_arm_phase(arm_table([200e-12, 204e-12, 197e-12, 200e-12]))
    assert figures["wrong"] == 0
    assert figures["readings"] == 3
    assert figures["reference_ps"] == pytest.approx(200.0, abs=0.5)
    assert figures["worst_pct"] == pytest.approx(2.0, abs=0.3)


def test_arm_phase_counts_a_halved_a_doubled_and_a_swapped_reading():
    figures = lm.bench_arm_phase(arm_table([200e-12, 100e-12, 400e-12, -200e-12, 200e-12]))
    assert figures["wrong"] == 3
    assert figures["readings"] == 4


def test_arm_phase_worst_in_either_order():
    one = lm.bench_arm_phase(arm_table([100e-12, 103e-12, 91e-12]))
    other = lm.bench_arm_phase(arm_table([100e-12, 91e-12, 103e-12]))
    assert one["worst_pct"] == pytest.approx(9.0, abs=0.5)
    assert other["worst_pct"] == pytest.approx(one["worst_pct"], abs=1e-6)
    assert one["wrong"] == other["wrong"] == 1


def test_arm_phase_counts_a_missing_reading():
    figures = lm.bench_arm_phase(arm_table([200e-12, None, 200e-12]))
    assert figures["wrong"] == 1


def test_arm_phase_fails_on_a_missing_reference_or_a_garbled_table():
    with pytest.raises(lm.MeasureError):
        lm.bench_arm_phase(arm_table([None, 200e-12]))
    text = arm_table([200e-12, 200e-12])
    with pytest.raises(lm.MeasureError):
        lm.bench_arm_phase(text.replace("v(stop)", "v(stob)"))
    lines = text.splitlines()
    with pytest.raises(lm.MeasureError):
        lm.bench_arm_phase("\n".join(lines[:5] + ["1e-9 0.5 nan 0 1.2"] + lines[5:]))
    with pytest.raises(lm.MeasureError):
        lm.bench_arm_phase("\n".join(lines[:5] + ["1e-9 0.5"] + lines[5:]))
    with pytest.raises(lm.MeasureError):
        lm.bench_arm_phase(lines[0])
    with pytest.raises(lm.MeasureError):
        lm.bench_arm_phase(arm_table([200e-12]))


def test_arm_phase_command_line_reads_the_table(tmp_path):
    (tmp_path / "arm_phase.txt").write_text(arm_table([200e-12, 150e-12]))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT, "arm_phase"], capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    assert "wrong = 1" in done.stdout
    (tmp_path / "arm_phase.txt").unlink()
    done = subprocess.run([sys.executable, SCRIPT, "arm_phase"], capture_output=True, text=True, env=env)
    assert done.returncode != 0
