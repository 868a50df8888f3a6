import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import lanta_char as lc  # noqa: E402
import lanta_measure as lm  # noqa: E402


def law_points(gain, offset, toff, skews):
    return [(x, lc.law(x, gain, offset, toff)) for x in skews]


def test_fit_recovers_a_known_law():
    points = law_points(32.0, 1.5, 12.0, (-6.0, -2.4, 2.4, 6.0))
    gain, offset, toff, residual = lc.fit_law(points)
    assert gain == pytest.approx(32.0, rel=1e-3)
    assert offset == pytest.approx(1.5, abs=1e-3)
    assert toff == pytest.approx(12.0, rel=1e-2)
    assert residual < 1e-3


def test_fit_sees_the_sign_of_the_offset_and_a_doubled_gain():
    points = law_points(8.0, -2.0, 40.0, (-20.0, -8.0, 8.0, 20.0))
    gain, offset, _, _ = lc.fit_law(points)
    assert gain == pytest.approx(8.0, rel=1e-3)
    assert offset == pytest.approx(-2.0, abs=1e-3)
    doubled = [(x, 2 * y) for x, y in points]
    assert lc.fit_law(doubled)[0] == pytest.approx(16.0, rel=1e-3)


def test_fit_of_a_straight_line_ends_at_the_largest_toff():
    points = [(x, 4.0 * x + 1.0) for x in (-20.0, -8.0, 8.0, 20.0)]
    gain, offset, toff, _ = lc.fit_law(points)
    assert gain == pytest.approx(4.0, rel=1e-3)
    assert toff == pytest.approx(lc.TOFF_MAX, rel=1e-2)


def test_fit_refuses_too_few_or_one_sided_points():
    with pytest.raises(lc.CharError):
        lc.fit_law([(-2.0, -60.0), (2.0, 60.0)])
    with pytest.raises(lc.CharError):
        lc.fit_law([(1.0, 30.0), (2.0, 60.0), (3.0, 90.0)])
    with pytest.raises(lc.CharError):
        lc.fit_law([(-2.0, -60.0), (2.0, 60.0), (2.0, 61.0)])


def odd_table(offset=-50.0):
    return {s: offset - s for s in lc.ODD_SETTINGS}


def test_law_table_keeps_fitted_settings_and_interpolates_between():
    fits = {s: (4.0 * math.exp(s / 25.0), 0.1 * s, 60.0 - 0.5 * s, 0.0) for s in lc.FIT_SETTINGS}
    table = lc.law_table(fits, odd_table())
    assert len(table) == 63
    assert [row[0] for row in table] == list(range(63))
    assert table[16][1] == pytest.approx(fits[16][0])
    assert table[62][3] == pytest.approx(fits[62][2])
    # an exponential law is a straight line in log gain
    assert table[20][1] == pytest.approx(4.0 * math.exp(20 / 25.0), rel=1e-3)
    assert table[20][2] == pytest.approx(2.0, rel=1e-6)
    gains = [row[1] for row in table]
    assert gains == sorted(gains)


def test_law_table_takes_the_odd_settings_offsets_and_interpolates_their_gain():
    fits = {s: (4.0 * math.exp(s / 25.0), 0.1 * s, 60.0 - 0.5 * s, 0.0) for s in lc.FIT_SETTINGS}
    table = lc.law_table(fits, odd_table())
    assert table[55][2] == pytest.approx(-105.0)
    assert table[1][2] == pytest.approx(-51.0)
    assert table[55][1] == pytest.approx(4.0 * math.exp(55 / 25.0), rel=1e-3)
    assert table[54][2] == pytest.approx(5.4, rel=1e-6)


def test_law_table_needs_both_ends_and_every_odd_setting():
    fits = {s: (10.0, 0.0, 50.0, 0.0) for s in lc.FIT_SETTINGS if s != 62}
    with pytest.raises(lc.CharError):
        lc.law_table(fits, odd_table())
    fits = {s: (10.0, 0.0, 50.0, 0.0) for s in lc.FIT_SETTINGS}
    offsets = odd_table()
    del offsets[55]
    with pytest.raises(lc.CharError, match="55"):
        lc.law_table(fits, offsets)


def odd_log(offsets, skew=0.0, apart=True):
    lines = []
    for setting, offset in offsets.items():
        tout = lc.law(skew, 20.0, offset, 30.0)
        wina, winb = (0.0, 1.2) if apart else (1.2, 1.2)
        lines.append(f"point setting={setting} tin={skew}e-12 tout={tout}e-12 chain=9e-10 "
                     f"wina={wina} winb={winb} vdd=1.2")
    return "\n".join(lines)


def test_odd_offsets_at_zero_and_off_zero_skew():
    table = {s: (20.0, 0.0, 30.0) for s in range(63)}
    offsets, missing = lc.odd_offsets(odd_log({55: -120.0, 3: 12.5}), table)
    assert offsets == {55: pytest.approx(-120.0), 3: pytest.approx(12.5)}
    assert 1 in missing and 55 not in missing and len(missing) == 29
    # off zero the law's own slope comes out, a factor of 2 in gain would not
    text = odd_log({55: -120.0}, skew=2.0) + "\n" + odd_log({55: -120.0}, skew=-2.0)
    assert lc.odd_offsets(text, table)[0][55] == pytest.approx(-120.0)
    doubled = {s: (40.0, 0.0, 30.0) for s in range(63)}
    assert lc.odd_offsets(odd_log({55: -120.0}, skew=2.0), doubled)[0][55] == \
        pytest.approx(-120.0 - 40.0, abs=0.1)


def test_odd_offsets_leave_out_a_folded_point_and_refuse_an_even_setting():
    table = {s: (20.0, 0.0, 30.0) for s in range(63)}
    offsets, missing = lc.odd_offsets(odd_log({55: -120.0}, apart=False), table)
    assert offsets == {} and 55 in missing
    with pytest.raises(lc.CharError):
        lc.odd_offsets(odd_log({54: -1.0}), table)
    with pytest.raises(lm.MeasureError):
        lc.odd_offsets("point setting=55 tin=0 tout=garbled", table)


def test_odd_launches_read_again_on_both_sides():
    assert lc.odd_launches() == [(s, 0.0) for s in range(1, 63, 2)]
    again = lc.odd_launches([55], again=True)
    assert [setting for setting, _ in again] == [55, 55]
    assert again[0][1] == pytest.approx(-again[1][1]) and again[1][1] > 0


def amp_log(rows):
    lines = []
    for setting, tin, tout, wina, winb in rows:
        lines.append(f"point setting={setting} tin={tin}e-12 tout={tout}e-12 chain=90e-12 "
                     f"wina={wina} winb={winb} vdd=1.2")
    return "\n".join(lines)


def test_amp_fits_leaves_out_folded_points():
    rows = []
    for setting in lc.FIT_SETTINGS:
        gain = 4.0 + setting / 2
        for x in (-10.0, -4.0, 4.0, 10.0):
            rows.append((setting, x, lc.law(x, gain, 0.5, 30.0), 0.0, 1.2))
        rows.append((setting, 40.0, 5.0, 1.2, 1.2))
    fits, chain = lc.amp_fits(amp_log(rows))
    assert fits[62][0] == pytest.approx(35.0, rel=1e-3)
    assert fits[0][2] == pytest.approx(30.0, rel=1e-2)
    assert chain == pytest.approx(90.0)


def test_amp_fits_refuses_a_missing_setting_or_field():
    rows = [(s, x, 10.0 * x, 0.0, 1.2) for s in lc.FIT_SETTINGS[:-1] for x in (-4.0, 2.0, 4.0)]
    with pytest.raises(lc.CharError):
        lc.amp_fits(amp_log(rows))
    with pytest.raises(lm.MeasureError):
        lc.amp_fits("point setting=0 tin=garbled tout=1")


def zero_line(ones, tapfall=27.5e-12, taprise=28.5e-12):
    bits = " ".join(f"q{k}={1.2 if k < ones else 0.0}" for k in range(32))
    return f"zero tapfall={tapfall} taprise={taprise} done=6e-10 vdd=1.2 {bits}"


def test_line_figures():
    text = zero_line(17)
    figures = lc.line_figures(text)
    assert figures["tap_even_ps"] == pytest.approx(27.5)
    assert figures["tap_odd_ps"] == pytest.approx(28.5)
    assert figures["line_offset_ps"] == pytest.approx(-28.0)
    assert figures["ring8_ps"] == pytest.approx(27 * 56.0)
    assert figures["ring16_ps"] == pytest.approx(43 * 56.0)
    assert figures["done_ps"] == pytest.approx(600.0)


def test_line_figures_refuses_a_broken_word_a_wild_tap_or_a_missing_line():
    broken = zero_line(16).replace("q3=1.2", "q3=0.0")
    with pytest.raises(lc.CharError):
        lc.line_figures(broken)
    with pytest.raises(lc.CharError):
        lc.line_figures(zero_line(16, tapfall=-5e-12))
    with pytest.raises(lm.MeasureError):
        lc.line_figures("ring stages=8 period=1.5e-9")


def cal_log(weights, com_skew=0.05, mid_skew=-0.01):
    lines = []
    for code, com in lc.cal_launches():
        if com:
            skew = com_skew
        else:
            skew = mid_skew
            for bit in range(lc.CAL_BITS):
                skew += (((code >> bit) & 1) - ((lc.MID_CODE >> bit) & 1)) * weights[bit]
        lines.append(f"launch code={code} com={com} p={220e-12 + skew * 1e-12} f=220e-12 skew={skew}")
    lines.append("calring path=1 period=3.9e-10")
    return "\n".join(lines)


def test_cal_figures_give_each_bit_weight_with_its_sign():
    weights = [0.02, 0.04, 0.08, 0.16, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
    figures = lc.cal_figures(cal_log(weights))
    assert figures["cal_bits"] == pytest.approx(weights, abs=1e-9)
    assert figures["cal_f_ps"] == pytest.approx(220.0)
    assert figures["cal_p_ps"] == pytest.approx(219.99)
    assert figures["cal_com_ps"] == pytest.approx(0.05)
    assert figures["calring_p_ps"] == pytest.approx(390.0)
    assert figures["calring_f_ps"] == pytest.approx(390.02)


def test_cal_figures_refuse_launches_out_of_order():
    weights = [0.02] * lc.CAL_BITS
    lines = cal_log(weights).splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    with pytest.raises(lc.CharError):
        lc.cal_figures("\n".join(lines))


def test_noise_figures():
    figures = lc.noise_figures("noise trip=0.52 vout_rms=0.0015 slope=4.8e10 vdd=1.2")
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(2) * 0.0015 / 4.8e10 * 1e12)
    with pytest.raises(lc.CharError):
        lc.noise_figures("noise trip=0.52 vout_rms=0.0015 slope=-4.8e10 vdd=1.2")
    with pytest.raises(lm.MeasureError):
        lc.noise_figures("nothing here")


def test_parameter_file_has_every_entry_once():
    parameters = {
        "corner": "typ",
        "law": [(s, 4.0 + s, 0.5, 30.0) for s in range(63)],
        "tap_even_ps": 27.5, "tap_odd_ps": 28.5, "line_offset_ps": 0.0, "ring8_ps": 1500.0,
        "ring16_ps": 2400.0, "done_ps": 600.0, "chain_ps": 90.0, "jitter_ps": 0.05,
        "cal_f_ps": 220.0, "cal_p_ps": 220.0, "cal_bits": [0.1 * k for k in range(11)],
        "cal_com_ps": 0.0, "calring_f_ps": 380.0, "calring_p_ps": 390.0,
    }
    text = lc.format_parameters(parameters)
    keys = [line.split()[0] for line in text.splitlines()]
    assert keys.count("law") == 63
    assert keys.count("cal_bit") == 11
    singles = [k for k in keys if k not in ("law", "cal_bit")]
    assert len(singles) == len(set(singles)) == 14


def test_amp_fits_leaves_out_an_unresolved_point_and_needs_three():
    rows = []
    for setting in lc.FIT_SETTINGS:
        for x in (-10.0, -4.0, 4.0, 10.0):
            rows.append((setting, x, lc.law(x, 20.0, 0.5, 30.0), 0.0, 1.2))
    text = amp_log(rows) + "\npoint setting=62 tin=1e-12 tout= chain= wina=0 winb=1.2 vdd=1.2"
    assert lc.amp_fits(text)[0][62][0] == pytest.approx(20.0, rel=1e-3)
    short = [row for row in rows if not (row[0] == 8 and row[1] > 0)]
    with pytest.raises(lc.CharError):
        lc.amp_fits(amp_log(short))


def test_characterise_odd_reads_only_the_missing_settings_again(monkeypatch):
    fits = {s: (20.0, 0.0, 30.0, 0.0) for s in lc.FIT_SETTINGS}
    offsets = {s: -1.0 * s for s in lc.ODD_SETTINGS}
    decks = []

    def fake_run(folder, name, text):
        decks.append(name)
        if name == "char_odd":
            first = {s: v for s, v in offsets.items() if s != 55}
            return odd_log(first) + "\n" + odd_log({55: 0.0}, apart=False)
        return odd_log({55: -55.0}, skew=2.0)

    monkeypatch.setattr(lc, "run_deck", fake_run)
    monkeypatch.setattr(lc, "amp_deck", lambda *args: "")
    found = lc.characterise_odd("folder", "header", "netlist", "root", fits)
    assert decks == ["char_odd", "char_odd_again"]
    assert found[55] == pytest.approx(-55.0, abs=1e-6) and found[1] == pytest.approx(-1.0)
