#!/usr/bin/env python3
"""Gain-32 read on the whole macro with the codes that the model's calibration finds.

The blocks are characterised at the corner into the model's parameter file, the model runs its
power-up calibration, and the whole macro on transistors then reads 0 and +2 ps in measure mode
with the gain-32 setting and offset that the model stored, after a first reading that the
controller discards. CODE of the +2 ps reading is judged against 32 x 2 ps over the tap delay of
the same run, and the gain between the two readings against the model's law at the same inputs,
which the fit did not use.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanta_cal as cal  # noqa: E402
import lanta_char as lc  # noqa: E402
import lanta_measure as lm  # noqa: E402

TARGET_GAIN = 32.0
TARGET_INDEX = 3
SKEW = 2e-12

# register writes once the reset release has passed its synchroniser and while the power-up
# calibration is in its quiet phase: the setting and the offset that the model calibration found,
# then measure mode, which ends the calibration
WRITE_SETTING = 80e-9
WRITE_OFFSET = 100e-9
WRITE_CONTROL = 120e-9
# address and data are held 8 ns either side of the clock edge of their write, WE 5 ns
WRITE_HOLD = 8e-9
# a first reading, which the controller discards because the inputs have just been switched, a
# reading at zero skew for the output offset, then +skew, the judged one; the gain is taken
# between the last two
READINGS = (300e-9, 390e-9, 480e-9)
SKEWS = (0.0, 0.0, SKEW)
# CODE, VALID and OVER are read this long after each pair, before the next one
SETTLE = 60e-9
STOP = 545e-9
HIGH = 40e-9
RAMP = 15e-12
EDGE = 0.1e-9

# solver settings, tried in order: a run that stops with a time step too small is repeated
# with the next one (design notes, 'Time step too small in the gain-32 read'). A relative
# tolerance of 5e-4 passes the stop that 1e-3 meets at slow, so no corner pays a stopped run.
SOLVERS = (
    "reltol=5e-4 trtol=1",
    "reltol=1e-4 trtol=1 rshunt=1e12",
    "reltol=1e-3 trtol=1",
)
STEP_STOP = "Timestep too small"


def digital_pwl(intervals):
    """PWL of a logic pin that is high over the given (start, stop) intervals."""
    points = ["0 0"]
    for start, stop in intervals:
        points.append(f"{start:.6e} 0 {start + EDGE:.6e} {{vdd_logic}}")
        points.append(f"{stop:.6e} {{vdd_logic}} {stop + EDGE:.6e} 0")
    return "PWL(" + " ".join(points) + ")"


def edge_pwl(events):
    points = ["0 0"]
    for start in events:
        points.append(f"{start:.6e} 0 {start + RAMP:.6e} {{vdd}}")
        points.append(f"{start + HIGH:.6e} {{vdd}} {start + HIGH + RAMP:.6e} 0")
    return "PWL(" + " ".join(points) + ")"


def schedule(setting, offset_register):
    writes = [(WRITE_SETTING, 4 + TARGET_INDEX, setting),
              (WRITE_OFFSET, 12 + TARGET_INDEX, offset_register),
              (WRITE_CONTROL, 0, 4)]
    in1 = list(READINGS)
    in2 = [at + skew for at, skew in zip(READINGS, SKEWS)]
    reads = list(zip(SKEWS, READINGS))
    return writes, in1, in2, reads, STOP


def deck(header, netlist, root, setting, offset_register, solver=SOLVERS[0]):
    writes, in1, in2, reads, stop = schedule(setting, offset_register)
    lines = ["cal_check: 2 ps read on the whole macro with the calibrated gain-32 codes"]
    lines.append(f".include {header}")
    lines.append(f".include {netlist}")
    lines.append(".model adc_logic adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic} rise_delay=10p fall_delay=10p")
    lines.append(".model dac_logic dac_bridge out_low=0 out_high={vdd_logic} t_rise=50p t_fall=50p")
    lines.append(f'.model ctrl_model d_cosim simulation="{root}/build/ctrl/lanta_ctrl_cosim.so" delay=100p')
    lines.append(f".include {root}/spice/lanta.spice")
    # supplies ramp from zero, so the run needs no operating point
    lines.append("VDDA vdda 0 PWL(0 0 10n {vdd})")
    lines.append("VDDD vddd 0 PWL(0 0 10n {vdd_logic})")
    lines.append("VLO lo 0 0")
    lines.append("VHI hi 0 {vdd_logic}")
    # 100 MHz with flat tops and bottoms, because the bridge samples the clock only at time points
    lines.append("VCK ckr 0 PULSE(0 {vdd_logic} 28.25n 2.5n 2.5n 2.5n 10n)")
    lines.append("RCK ckr clk_ref 50")
    lines.append("VRST rstr 0 PWL(0 0 50n 0 50.1n {vdd_logic})")
    lines.append("RRST rstr rst_n 50")

    # register port: one write window of 10 ns around a rising clock edge
    we = [(at - 5e-9, at + 5e-9) for at, _, _ in writes]
    lines.append(f"VWE we 0 {digital_pwl(we)}")
    for bit in range(4):
        high = [(at - WRITE_HOLD, at + WRITE_HOLD) for at, address, _ in writes if address >> bit & 1]
        lines.append(f"VA{bit} addr{bit} 0 {digital_pwl(high)}")
    for bit in range(16):
        high = [(at - WRITE_HOLD, at + WRITE_HOLD) for at, _, data in writes if data >> bit & 1]
        lines.append(f"VW{bit} wdata{bit} 0 {digital_pwl(high)}")

    lines.append(f"VS1 src1 0 {edge_pwl(in1)}")
    lines.append(f"VS2 src2 0 {edge_pwl(in2)}")
    lines.append("RS1 src1 in1 50")
    lines.append("RS2 src2 in2 50")
    pins = " ".join(f"wdata{bit}" for bit in range(16))
    qs = " ".join(f"q{bit}" for bit in range(32))
    rds = " ".join(f"rd{bit}" for bit in range(16))
    lines.append(f"XLANTA vdda vddd 0 in1 in2 clk_ref rst_n hi hi addr0 addr1 addr2 addr3 {pins} we")
    lines.append(f"+ {qs} code0 code1 code2 code3 code4 code5 over valid cal_done cal_fail {rds} lanta")
    for bit in range(32):
        lines.append(f"CQ{bit} q{bit} 0 5f")
    saves = " ".join(f"v(q{bit})" for bit in range(32))
    codes = " ".join(f"v(code{bit})" for bit in range(6))
    lines.append(f".save v(vdda) v(in1) v(in2) v(xlanta.start) v(xlanta.stop) v(xlanta.xtdl.t4) "
                 f"v(xlanta.xtdl.t12) {saves} {codes} v(valid) v(over)")
    lines.append(".control")
    lines.append("set num_threads=1")
    # the judged figure compares the word with the output skew and tap of the same run, so the
    # whole-macro run starts from a relative tolerance of 5e-4 and a truncation bound of 1
    lines.append(f"option {solver}")
    lines.append(f"tran 2n {stop:.6e} uic")
    lines.append("meas tran vd find v(vdda) at=50n")
    lines.append("let half = vd / 2")
    for index, (skew, at) in enumerate(reads):
        tag = "discard" if index == 0 else "read"
        td = f"{at - 1e-9:.6e}"
        lines.append(f"meas tran t1 when v(in1)=$&half rise=1 td={td}")
        lines.append(f"meas tran t2 when v(in2)=$&half rise=1 td={td}")
        lines.append(f"meas tran tstart when v(xlanta.start)=$&half rise=1 td={td}")
        lines.append(f"meas tran tstop when v(xlanta.stop)=$&half rise=1 td={td}")
        lines.append(f"meas tran ta when v(xlanta.xtdl.t4)=$&half rise=1 td={td}")
        lines.append(f"meas tran tb when v(xlanta.xtdl.t12)=$&half rise=1 td={td}")
        lines.append("let tout = tstop - tstart")
        lines.append("let tin = t2 - t1")
        lines.append("let tap = (tb - ta) / 16")
        lines.append("let sample = tstart + 15n")
        fields = []
        for bit in range(32):
            lines.append(f"meas tran q{bit}v find v(q{bit}) at=$&sample")
            fields.append(f"q{bit}=$&q{bit}v")
        # CODE in six-bit two's complement, with VALID and OVER
        lines.append(f"let late = {at + SETTLE:.6e}")
        lines.append("let code = 0")
        for bit in range(6):
            weight = -32 if bit == 5 else 2 ** bit
            lines.append(f"meas tran c{bit}v find v(code{bit}) at=$&late")
            lines.append(f"let code = code + (c{bit}v gt half) * {weight}")
        lines.append("meas tran validv find v(valid) at=$&late")
        lines.append("meas tran overv find v(over) at=$&late")
        lines.append("let validbit = validv gt half")
        lines.append("let overbit = overv gt half")
        lines.append(f'echo "{tag} skew={skew:.3e} tin=$&tin tout=$&tout tap=$&tap vdd=$&vd '
                     f'code=$&code valid=$&validbit over=$&overbit {" ".join(fields)}"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def model_law(law, setting):
    gain, offset, toff = law[setting]

    def output(skew):
        if abs(skew) >= toff:
            raise lm.MeasureError(f"{skew:.3f} ps is beyond Toff at setting {setting}")
        return lc.law(skew, gain, offset, toff)
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    root = os.getcwd()
    if not os.path.isfile(os.path.join(root, "build/ctrl/lanta_ctrl_cosim.so")):
        print("error: build/ctrl/lanta_ctrl_cosim.so is missing; run make build", file=sys.stderr)
        return 2

    # characterisation and the model's calibration
    try:
        name = os.environ.get("SIGNOFF_CORNER", "unnamed")
        values, (status, tap, targets) = cal.characterise_and_calibrate(folder, header, netlist, root, name)
        law = {setting: (gain, offset, toff) for setting, gain, offset, toff in values["law"]}
    except (cal.CalError, lc.CharError, lm.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cal.print_calibration(status, tap, targets)
    with open(os.path.join(folder, "calibration.txt"), "w") as handle:
        for gain in cal.TARGETS:
            point = targets[gain]
            handle.write(f"target {gain} setting {int(point['setting'])} gain {point['measured']:.6g} "
                         f"offset_ps {point['offset_ps']:.6g}\n")
    model = cal.figures(status, tap, targets)
    setting = int(targets[int(TARGET_GAIN)]["setting"])
    offset_register = int(targets[int(TARGET_GAIN)]["offset_register"])

    # the whole macro on transistors
    for attempt, solver in enumerate(SOLVERS):
        path = os.path.join(folder, f"cal_check{attempt}.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, root, setting, offset_register, solver))
        log = os.path.join(folder, f"cal_check{attempt}.log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        if STEP_STOP not in text:
            break
        print(f"note: the run with '{solver}' stopped with a time step too small; see {log}", file=sys.stderr)
    if STEP_STOP in text:
        print(f"error: every solver setting stopped with a time step too small; see {log}", file=sys.stderr)
        return 1
    if result.returncode != 0:
        print(f"error: ngspice exited with {result.returncode}; see {log}", file=sys.stderr)
        return 1
    try:
        figures = lm.gain32_read(text, TARGET_GAIN, SKEW, model_law(law, setting))
    except lm.MeasureError as error:
        print(f"error: {error}; see {log}", file=sys.stderr)
        return 1
    figures["setting"] = setting
    figures["offset_register"] = offset_register
    figures["offset_after_cal_ps"] = model["offset_after_cal_ps"]
    lm.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
