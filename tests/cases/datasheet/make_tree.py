#!/usr/bin/env python3
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = os.path.join(HERE, "run", "lanta", "spec")
HEADER = "# made-up test input for doc/make_datasheet.py, not a characterisation result\n"

# gain and TOFF at settings 0 and 62, and the two taps
CORNERS = {
    "typ": (3.7, 41.5, 30.0, 15.0, 28.0, 27.6),
    "slow": (3.6, 43.0, 34.0, 18.0, 44.2, 43.6),
    "fast": (3.6, 38.5, 26.0, 13.0, 18.4, 18.1),
    "slow_cold": (4.2, 52.0, 40.0, 24.0, 44.4, 43.8),
}
OFFSETS = [-1.25, 0.5, 2.0, -0.75, 1.0, 0.25, -2.5, 3.0, -0.5, 1.5, 0.0, -1.0]


def law(corner, setting):
    gain0, gain62, toff0, toff62 = CORNERS[corner][:4]
    gain = gain0 * (gain62 / gain0) ** (setting / 62)
    toff = toff0 + (toff62 - toff0) * setting / 62
    return gain, 0.4 - 0.005 * setting, toff


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


for corner, (_, _, _, _, tap_even, tap_odd) in CORNERS.items():
    lines = [HEADER, f"corner {corner}\n"]
    for setting in range(63):
        gain, offset, toff = law(corner, setting)
        lines.append(f"law {setting} {gain:.4f} {offset:.4f} {toff:.4f}\n")
    stage = tap_even + tap_odd
    lines += [
        f"tap_even_ps {tap_even}\n", f"tap_odd_ps {tap_odd}\n", "line_offset_ps 3.5\n",
        f"ring8_ps {16 * stage + 60:.1f}\n", f"ring16_ps {32 * stage + 60:.1f}\n",
        "done_ps 180\n", "chain_ps 420\n", "jitter_ps 0.05\n", "cal_f_ps 610\n", "cal_p_ps 612\n",
    ]
    lines += [f"cal_bit {bit} {0.03 * 2 ** bit if bit < 4 else 0.25 * 2 ** (bit - 4):.4f}\n"
              for bit in range(11)]
    lines += ["cal_com_ps 0.3\n", "calring_f_ps 1300\n", "calring_p_ps 1304\n"]
    write(os.path.join(SPEC, "cal_check", corner, "model.params"), "".join(lines))

    found = [HEADER]
    for target in (4, 8, 16, 32):
        setting = min(range(63), key=lambda s: abs(law(corner, s)[0] - target))
        gain = law(corner, setting)[0]
        found.append(f"target {target} setting {setting} gain {gain:.4f} offset_ps 0.12\n")
    write(os.path.join(SPEC, "cal_check", corner, "calibration.txt"), "".join(found))
    # the calibration's status line as bench/lanta_cal.py prints it; slow_cold fails
    fail = int(corner == "slow_cold")
    write(os.path.join(SPEC, "cal_check", corner, "command.log"),
          HEADER + "calibration: 11.500 ms at 100 MHz, CAL_DONE 1, CAL_FAIL "
          f"{fail}\ntap delay: {tap_even:.3f} ps (rings of the parameter file {tap_even:.3f} ps)\n")

for sample, offset in enumerate(OFFSETS, start=1):
    folder = os.path.join(SPEC, "tda_offset", f"typ_temp_-40_vdd_1.08_sample_{sample}")
    write(os.path.join(folder, "post.log"), f"offset_ps = {offset}\n")

mean = sum(OFFSETS) / len(OFFSETS)
sigma = math.sqrt(sum((x - mean) ** 2 for x in OFFSETS) / (len(OFFSETS) - 1))
print(f"offset sigma {sigma:.6f} ps")
