#!/usr/bin/env python3
"""Calibration of one mismatch sample on the model: the blocks of this sample characterised into
a parameter file, then the model's power-up calibration with it."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanta_cal as cal  # noqa: E402
import lanta_char as lc  # noqa: E402
import lanta_measure as lm  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    root = os.getcwd()
    name = f"{os.environ.get('SIGNOFF_CORNER', 'unnamed')}_seed_{os.environ.get('SIGNOFF_SEED', 'none')}"
    try:
        _, (status, tap, targets) = cal.characterise_and_calibrate(folder, header, netlist, root, name)
    except (cal.CalError, lc.CharError, lm.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cal.print_calibration(status, tap, targets)
    result = cal.figures(status, tap, targets)
    print(f"converged = {result['converged']}")
    print(f"gain_error_pct = {result['gain_error_pct']:.6g}")
    print(f"tap_ps = {result['tap_ps']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
