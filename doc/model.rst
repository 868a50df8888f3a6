Behavioural model
=================

``model/lanta_model.sv`` is a real-number SystemVerilog model of the macro with its signal ports
(the supplies are left out). It instantiates the controller ``rtl/lanta_ctrl.sv`` unchanged and
``lanta_analog``, which models the buffers, the amplifier chain, the delay line and the
calibration delay behind the controller's own ports. Every time is a real in picoseconds under
```timescale 1ps/1fs``. The model runs in Icarus Verilog (``iverilog -g2012``) and in Verilator 5
(``--binary --timing``).

Both modules take the parameter file name in ``PARAMS`` and a seed in ``SEED``. The plusargs
``+params=FILE`` and ``+seed=N`` override them at run time. A model with no file name, or with a
file that cannot be read whole, stops with ``$fatal``.

Operation
---------

ARM low clears both edge-capture latches. With ARM high the latches open together once both
selected inputs are low (IN1 and IN2, or CAL1 and CAL2 with SEL_CAL high), and each then holds its
next rising edge until ARM falls. Once both edges are held, the input skew is

    dTin = t(B) - t(A) + jitter_ps * g

where g is drawn from the model's own generator (a 64-bit linear congruential generator with the
Box-Muller transform), one draw per launch, so a seed gives the same sequence in both simulators.
A positive dTin means that IN1 (or CAL1) came first.

The law at setting s = SETA + SETB (latch A at floor(s/2), latch B at ceil(s/2)) gives the output
skew. For abs(dTin) < TOFF it is

    dTout = B + (A * TOFF / 2) * ln((TOFF + dTin) / (TOFF - dTin))

from equation 3.6 of the programmable-gain thesis, with WINA low and WINB high (latch A keeps IN2 and latch B keeps IN1, as their built-in offsets set). Beyond TOFF both
latches decide for the same input, WINA and WINB are both high for a positive skew and both low
for a negative one, and the output folds back:

    dTout = B + sign(dTin) * (A * TOFF / 2) * ln((abs(dTin) + TOFF) / (abs(dTin) - TOFF))

dTout is clipped to line_offset_ps +- 8 (tap_even_ps + tap_odd_ps), where the word is already
full or empty.

The characterisation (``bench/lanta_char.py``) fits the law at settings 0, 8, 16 and so on to 56,
and 62, each at three or four input skews, and interpolates A (log A by monotone cubic) and TOFF
(log-linear) at every other setting. At an even setting both latches carry the same load, and B
is interpolated linearly between the fitted ones. At an odd setting latch B carries one load unit
more than latch A, which gives an output offset of its own that depends on which units switch,
so B of every odd setting is read from a transient at zero skew. In cal_check at slow (``signoff
sim`` of commit 1b46619) it ran from -28 ps at setting 1 to -162 ps at setting 61. A setting whose
zero-skew launch does not resolve in range, as a mismatch sample can give, is read again at the
inner skews on both sides.

Rings
-----

RING8 and RING16 run the line ring at ring8_ps and ring16_ps. RINGP runs the calibration ring at
calring_p_ps + 2 (delay(CAL_CODE) - delay(0x408)) and RINGF at calring_f_ps. RING_DIV and CAL_DIV
toggle every 16 ring periods, so one divided period is 32 ring periods. The prescaler state after
a stop is not defined in the circuit, and the model gives the first divided edge two ring periods
after every enable or change of ring.

Calibration delay
-----------------

LAUNCH reaches CAL2 through path F after cal_f_ps and CAL1 through path P after

    delay(C) = cal_p_ps + sum over K of (C[K] - MID[K]) * cal_bit_K,  MID = 0x408

With COM high both outputs carry one common edge, CAL2 after cal_f_ps and CAL1 cal_com_ps later.
Falling edges take the same delays as rising ones.

Parameter file
--------------

Plain text, one entry per line, with fields separated by blanks. A ``#`` starts a comment. Times
are in ps. Every key is present exactly once, ``law`` once for each setting 0 to 62 and
``cal_bit`` once for each bit 0 to 10. A missing, repeated, unknown or unparsable entry, a field
too many or too few, a negative delay, and a gain, TOFF, tap or ring period that is not positive
stop the model.

======================================  ==========================================================
Entry                                   Meaning
======================================  ==========================================================
``corner NAME``                         corner or sample name, for the log
``law S A B TOFF``                      law of the amplifier chain at setting S
``tap_even_ps X``                       tap delay of the first inverter of each stage
``tap_odd_ps X``                        tap delay of the second inverter of each stage
``line_offset_ps X``                    dTout at which the word reads 16 ones
``ring8_ps X``, ``ring16_ps X``         periods of the 8-stage and 16-stage line rings
``done_ps X``                           STOP to DONE
``chain_ps X``                          later input edge to the first latch output
``jitter_ps X``                         input-referred rms jitter of one launch (from .noise)
``cal_f_ps X``                          LAUNCH to CAL2 through path F
``cal_p_ps X``                          LAUNCH to CAL1 through path P at 0x408
``cal_bit K X``                         change of path P's delay with bit K set instead of clear
``cal_com_ps X``                        t(CAL1) - t(CAL2) of the common edge
``calring_f_ps X``, ``calring_p_ps X``  periods of the rings through path F and path P at 0x408
======================================  ==========================================================

``tests/cases/typical_handmade.params`` is hand-made test input with typical-like values, written
by ``tests/cases/make_typical_params.py``. It is not a characterisation result.

Tests
-----

``sh tests/model/run.sh`` (part of ``make test``) builds ``tests/model/lanta_model_tb.sv`` in
both simulators and runs every case in each. The run folder is ``build/model``, or the folder in
``MODEL_RUN``. The expected words, winners and delays are typed into the testbench from the
hand-made file.

==============  ==================================================================================
Case            Check
==============  ==================================================================================
launch          words, winners and dTout at settings 21 and 62 for skews of both signs and zero
foldback        words and winners beyond TOFF at settings 0 and 62, both latches alike
rings           RING_DIV and CAL_DIV periods and first edges, path P's ring at three codes
path_p          dTin through paths P and F at three codes, and the COM edge
macro           the controller's offset step at setting 2, then 5 ps in measure mode reads CODE 1
jitter          no spread without jitter, rms within 20% of 0.05 ps over 200 launches, the same
                sequence for one seed twice and in both simulators, another for another seed
parameter file  a missing file or name, a missing law or scalar, a repeated entry, a garbled number
                or index, and a field too many must each stop the model with its message
==============  ==================================================================================

The script ends with a line of the form ``N passed, N failed`` and fails if a tool is missing or
any case fails.
