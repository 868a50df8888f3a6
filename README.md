# LANTA

LANTA is a time-interval measurement macro for IHP SG13G2 at 1.2 V, built for on-die clock-skew and
setup-margin monitoring. Two rising edges pass a matched buffer pair into a metastability
time-difference amplifier made of two cross-coupled NAND latches (a MUTEX pair) with opposite
built-in offsets. Unbalanced cap_cmim loads set the offsets, and a 5-bit switched load bank on
each latch output sets the gain from about 3.4 to about 41. An output stage turns the two
resolution events into a START step and a STOP pulse, which a 16-tap delay line with sampling
flip-flops converts into a thermometer code, with zero skew at the middle tap. A calibration
controller in SystemVerilog loads settings through a register port, measures the offset with a
common edge from a switched MOS-capacitor calibration delay, and corrects the reading.

```
 IN1, IN2 ──┐                                                    ┌─> Q[15:0], DONE ──> controller
 CAL1, CAL2 ┤ lanta_inbuf ─A,B─> tda_core ─QA1,QA2,QB1,QB2─> tda_out ─START─> tdl: 16 taps, 16 flip-flops
 SEL_CAL ───┘                    ^ SETA[4:0], SETB[4:0]        │     └─STOP──> 8-stage replica ─> flop clocks
                                                  WINA, WINB ──┘        tdl ring (8 or 16 taps) ─> ÷32 ─> RING_DIV
 LAUNCH, COM ─> cal_delay: paths P and F with coarse and fine MOS-cap banks ─> CAL1, CAL2;  ring ─> ÷32 ─> CAL_DIV
 CLK_REF, RST_N, GAIN_SEL, register port ─> lanta_ctrl ─> SETA, SETB, SEL_CAL, LAUNCH, COM, CAL_CODE, rings, CODE, OVER, VALID
```

## Results

RESULTS_TABLE

## Set-up

```
make typ      # the whole macro at typical in ngspice, 5 ps at the lowest gain
make check    # build from source, unit tests, and signoff run on every configuration
```

`make corners` runs the macro bench at every corner and `make mc VDD=1.08` its mismatch run.
`make layout`, `make cal` and `make datasheet` stop with a message, because the drawn core, the
model with its calibration and the datasheet are not built yet.

Tools needed, all present on the project's machine image: ngspice 45 with XSPICE and `ngspice
vlnggen`, Verilator 5, Icarus Verilog, Python 3 with pytest, GNU make, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is the
verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending
list in `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit file per block, and lanta.spice, the top level included by the benches |
| bench/ | ngspice decks, the gain-32 read bench, and the measurement script |
| rtl/ | the controller and its co-simulation wrapper |
| signoff/ | lanta.toml, the limits copy, and the pending list |
| tests/ | unit tests of the measurement script and the controller, planted faults |
| doc/ | design review and design notes |

## Benches

BENCH_TABLE
