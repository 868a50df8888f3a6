#!/usr/bin/env python3
"""Power-up calibration of LANTA on the real-number model, with a parameter file from the blocks.

Without arguments it characterises the blocks at the corner that signoff gives (through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST), calibrates the model with that parameter file and prints the
tap delay and each target's setting and gain. With a parameter file as its argument it only
calibrates.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanta_char as lc  # noqa: E402
import lanta_measure as lm  # noqa: E402

TARGETS = (4, 8, 16, 32)
SOURCES = ("bench/lanta_cal_tb.sv", "model/lanta_model.sv", "rtl/lanta_ctrl.sv")


class CalError(Exception):
    pass


def parse(text):
    """Calibration lines of the model run: its status, the tap, and one line per target."""
    status = lm.read_points(text, "calibration")
    if len(status) != 1:
        raise CalError("expected one calibration line")
    status = status[0]
    for key in ("ms", "done", "fail", "ended"):
        if key not in status:
            raise CalError(f"the calibration line has no {key}")
    tap = lm.read_points(text, "tap")
    if len(tap) != 1 or "ps" not in tap[0] or "rings_ps" not in tap[0]:
        raise CalError("expected one tap line with ps and rings_ps")
    targets = {}
    for point in lm.read_points(text, "target"):
        for key in ("gain", "setting", "measured", "law", "offset_taps", "offset_register", "offset_ps"):
            if key not in point:
                raise CalError(f"a target line has no {key}")
        target = int(round(point["gain"]))
        if target in targets:
            raise CalError(f"target {target} appears twice")
        targets[target] = point
    if sorted(targets) != list(TARGETS):
        raise CalError("expected one line for each of the targets 4, 8, 16 and 32")
    return status, tap[0], targets


def figures(status, tap, targets):
    """converged: the calibration ended with CAL_DONE and without CAL_FAIL; the gain error is the
    worst over the targets of the model's law at the kept setting against the target."""
    converged = status["ended"] == 1 and status["done"] == 1 and status["fail"] == 0
    errors = [abs(targets[g]["law"] / g - 1) * 100 for g in TARGETS]
    return {
        "converged": 1 if converged else 0,
        "gain_error_pct": max(errors),
        "offset_after_cal_ps": max(abs(targets[g]["offset_ps"]) for g in TARGETS),
        "tap_ps": tap["ps"],
        "calibration_ms": status["ms"],
    }


def calibrate(folder, parameters, root, seed=1):
    """Runs the calibration of the model in Icarus and returns its parsed lines."""
    image = os.path.join(folder, "lanta_cal.vvp")
    sources = [os.path.join(root, path) for path in SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-s", "lanta_cal_tb", "-o", image] + sources,
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise CalError(f"iverilog failed: {build.stdout}{build.stderr}")
    log = os.path.join(folder, "lanta_cal.log")
    with open(log, "w") as handle:
        run = subprocess.run(["vvp", "-n", image, f"+params={parameters}", f"+seed={seed}"],
                             cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if run.returncode != 0:
        raise CalError(f"the model run exited with {run.returncode}; see {log}")
    return parse(text)


def characterise_and_calibrate(folder, header, netlist, root, name):
    """Characterises the blocks into folder/model.params, then calibrates the model with it.
    Returns the characterised values and the parsed calibration."""
    values, _ = lc.characterise(folder, header, netlist, root, name)
    with open(os.path.join(folder, "model.params"), "w") as handle:
        handle.write(lc.format_parameters(values))
    return values, calibrate(folder, os.path.join(folder, "model.params"), root)


def print_calibration(status, tap, targets):
    print(f"calibration: {status['ms']:.3f} ms at 100 MHz, CAL_DONE {int(status['done'])}, "
          f"CAL_FAIL {int(status['fail'])}")
    print(f"tap delay: {tap['ps']:.3f} ps (rings of the parameter file {tap['rings_ps']:.3f} ps)")
    for g in TARGETS:
        point = targets[g]
        print(f"gain {g}: setting {int(point['setting'])}, measured gain {point['measured']:.3f}, "
              f"model law {point['law']:.3f}, offset {point['offset_taps']:.3f} taps")


def main(argv):
    root = os.getcwd()
    if len(argv) > 2:
        print("usage: lanta_cal.py [PARAMETER_FILE]", file=sys.stderr)
        return 2
    try:
        if len(argv) == 2:
            folder = os.environ.get("SIGNOFF_DIR") or os.path.dirname(os.path.abspath(argv[1]))
            status, tap, targets = calibrate(folder, os.path.abspath(argv[1]), root)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            header = os.environ.get("SIGNOFF_HEADER")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            if not folder or not header or not netlist:
                print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
                      file=sys.stderr)
                return 2
            name = os.environ.get("SIGNOFF_CORNER", "unnamed")
            _, (status, tap, targets) = characterise_and_calibrate(folder, header, netlist, root, name)
    except (CalError, lc.CharError, lm.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_calibration(status, tap, targets)
    for name, value in figures(status, tap, targets).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
