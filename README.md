# LANTA

LANTA is a time-interval measurement macro for IHP SG13G2 at 1.2 V, built for on-die clock-skew and
setup-margin monitoring. Two rising edges pass a matched buffer pair into a metastability
time-difference amplifier made of two cross-coupled NAND latches (a MUTEX pair) with opposite
built-in offsets. Unbalanced cap_cmim loads set the offsets, and a 5-bit switched load bank on
each latch output sets the gain from about 3.8 to about 42. Each buffer captures one rising edge
after the controller raises ARM and holds the amplifier input high until ARM falls, so running
input clocks give one held reading per arm. An output stage turns the two resolution events into
a START step and a STOP pulse. START runs down a 16-stage inverter-pair delay line with a
flip-flop on every inverter output, so the 32-bit thermometer word has a tap (LSB) of half a
stage and reads 16 ones at zero skew. A calibration controller in SystemVerilog loads settings
through a register port, measures the offset with a common edge from a switched MOS-capacitor
calibration delay, and corrects the reading. The amplifier core is drawn, and every bench of the
macro simulates its extracted netlist.

```
 IN1, IN2 ──┐                                                    ┌─> Q[31:0], DONE ──> controller
 CAL1, CAL2 ┤ lanta_inbuf ─A,B─> tda_core ─QA1,QA2,QB1,QB2─> tda_out ─START─> tdl: 16 stages, 32 flip-flops
 SEL_CAL ───┤ (edge capture)     ^ SETA[4:0], SETB[4:0]        │     └─STOP──> 8-stage replica ─> flop clocks
 ARM ───────┘                                     WINA, WINB ──┘        tdl ring (8 or 16 stages) ─> ÷32 ─> RING_DIV
 LAUNCH, COM ─> cal_delay: paths P and F with coarse and fine MOS-cap banks ─> CAL1, CAL2;  ring ─> ÷32 ─> CAL_DIV
 CLK_REF, RST_N, GAIN_SEL, register port ─> lanta_ctrl ─> SETA, SETB, SEL_CAL, ARM, LAUNCH, COM, CAL_CODE, rings, CODE, OVER, VALID
```

## Results

The table is spec/table.md of the sign-off run (`signoff run signoff/lanta.toml`) of commit
9cf4530, made by `.ci/run` on a clean clone with an empty HOME, at the corners typ, slow, fast and
slow_cold. Every figure comes from the schematic with estimated wire loads; the drawn core is not
built yet, so no row is on extracted transistors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at the largest load code, inputs within +-2 ps | at least 36 | 39.194 |  | fast | 39.194 | 54.84 | met on the schematic |
| Latch decisions against the built-in offset at the largest load code, inputs within +-2 ps | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Output-to-input ratio against the small-signal gain at gain 4, inputs within +-8 ps | at most 10 | 1.5511 | % | slow_cold | 1.2305 | 1.5511 | met on the schematic |
| Input-referred offset before calibration, mismatch sigma at 1.08 V and -40 C | at most 0.8 | 9.031 | ps | typ temp=-40 vdd=1.08, sigma of 30 samples | 9.031 | 9.031 | missed on the schematic |
| A 2 ps skew at gain 32 on transistors with the codes the model calibration finds, against the tap delay | at most 1 | 0.28217 | codes | typ | 0.11604 | 0.28217 | met on the schematic |
| Calibration on the model converges in every mismatch sample | at least 1 |  |  |  |  |  | not measured |
| Worst calibrated gain against its target of 4, 8, 16 or 32, in every mismatch sample | at most 5 |  | % |  |  |  | not measured |
| Model gain against extracted transistors at gain 32 | at most 5 |  | % |  |  |  | not measured |
| Input-referred offset after calibration, on the model | at most 0.2 |  | ps |  |  |  | not measured (stretch) |
| Energy of the analog blocks per measurement, calibration path idle | at most 6 | 4.7048 | pJ | typ | 4.7048 | 4.7048 | met on the schematic |
| Tap delay over 32, the resolution at the highest gain | at most 1 | 2.7122 | ps | slow | 1.1367 | 2.7122 | missed on the schematic (stretch) |
| Whole macro, 5 ps through 50 ohm with 15 ps edges at the lowest gain, at typical | at most 1 | 0.37923 | codes | typ | 0.37923 | 0.37923 | met on the schematic |
| Whole macro, 5 ps through 50 ohm with 15 ps edges at the lowest gain, at every corner | at most 1 | 0.51877 | codes | fast | 0.25143 | 0.51877 | met on the schematic |
| Time from enable to the first full-swing edge of the slowest ring | at most 5 | 0.7401 | ns | slow | 0.33938 | 0.7401 | met on the schematic |
| Failed self-checks of the controller bench around the model | at most 0 |  |  |  |  |  | not measured |
| Self-checks that the controller bench ran | at least 100 |  |  |  |  |  | not measured |
| Controller outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed controller | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the controller | at most 0 |  |  |  |  |  | not measured |

Further figures of the same run:

| Figure | typ | slow | fast | slow_cold |
|---|---|---|---|---|
| gain at setting 62, least over +-2 ps (tda_gain) | 42.1 | 45.5 | 39.2 | 54.8 |
| setting closest to gain 4, and its gain (tda_lin4) | 3, 3.92 | 2, 3.96 | 4, 3.97 | 0, 4.26 |
| ratio deviation over +-12 ps at that setting (tda_lin4) | 1.66% | 2.39% | 1.89% | 3.03% |
| macro: output skew for 5 ps, and reading (ones) | 21 ps, 8 | 22 ps, 8 | 19 ps, 8 | 27 ps, 8 |
| macro: CODE at +50 and -50 ps (half codes) | 6, -6 | 4, -4 | 10, -10 | 4, -4 |
| macro: CODE and OVER at +200 and -200 ps | 31/1, -32/1 | 16/0, -16/0 | 31/1, -32/1 | 16/0, -16/0 |
| tap delay from the rings, (P16 - P8)/16 | 54.85 ps | 86.79 ps | 36.38 ps | 86.60 ps |
| ring tap less the tap of a START edge | -0.08 ps | -0.05 ps | -0.06 ps | -0.27 ps |
| ring start: 8-tap line, 16-tap line, calibration path | 0.49, 0.47, 0.15 ns | 0.74, 0.71, 0.21 ns | 0.34, 0.32, 0.11 ns | 0.71, 0.68, 0.21 ns |
| prescaler ratio, and the 8-tap ring after it | 32.01, 21.3 MHz | 32.07, 13.3 MHz | 31.98, 32.2 MHz | 32.07, 13.3 MHz |
| calibration skew at the lowest, middle, highest code | 16.0, 0, -16.0 ps | 23.3, 0, -23.1 ps | 11.3, 0, -11.6 ps | 22.0, 0, -21.5 ps |
| gain-32 stand-in: setting, gain, reading error (cal_check) | 54, 32, 0.28 | 54, 35.5, 0.14 | 58, 32.5, 0.12 | 46, 29.5, 0.15 |

The offset step stored an offset of 0 half codes at every corner. At the slow corners the
amplifier's Toff at setting 0 exceeds 200 ps, so +-200 ps reads at the end of the line without
OVER; at typical and fast both latches decide alike and OVER is set. The tap delay misses its
30 ps budget at typical (design notes, 'Tap delay of an inverter pair'), and the input-referred offset sigma misses its
row by a factor of 11.

## Set-up

```
make typ      # the whole macro at typical in ngspice, 5 ps at the lowest gain
make check    # build from source, unit tests, and signoff run on every configuration
```

`make corners` runs the macro bench at every corner and `make mc VDD=1.08` its mismatch run.
`make layout` draws the amplifier core into build/layout/tda_core.gds and extracts it into
build/extracted/tda_core.spice, and `make snapshot` redraws doc/tda_core_layout.png. `make cal`
and `make datasheet` stop with a message, because the model with its calibration and the
datasheet are not built yet.

Tools needed, all present on the project's machine image: ngspice 45 with XSPICE and `ngspice
vlnggen`, Verilator 5, Icarus Verilog, KLayout with the IHP SG13G2 PCells, Magic and Netgen (used
by `signoff` for extraction and LVS), patch, Python 3 with pytest, GNU make, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run`
is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list in `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit file per block, and lanta.spice, the top level included by the benches |
| bench/ | ngspice decks, the gain-32 read bench, and the measurement script |
| rtl/ | the controller and its co-simulation wrapper |
| layout/ | the klayout.db script of the amplifier core, and its snapshot script |
| signoff/ | lanta.toml, tda_core.toml (the drawn core), crossings.toml, the limits copies, and the pending list |
| tests/ | unit tests of the measurement script and the controller, planted faults |
| doc/ | design review, design notes, and the layout picture |

## Drawn core

layout/tda_core.py places the kit's PCells (nmos, pmos, cmim) with klayout.db and draws every
wire as a plain shape. The bank units of both latches form one array with a ring of dummy units.
Each half-strip of the array belongs to one output node, and latch A and latch B swap halves
between the two strips of a pair, so the units of every bit are common-centroid in both
directions. Bit 0, a single unit per node, sits in the two columns next to the axis. The two
latches, their fixed capacitors and their connectors are mirror images about the vertical axis.
The core measures about 84 um by 78 um.

![Drawn amplifier core](doc/tda_core_layout.png)

signoff/tda_core.toml (kind analog) runs the kit's DRC, LVS and capacitance extraction, and the
gain row on the extracted core at the four corners. signoff/lanta.toml and signoff/crossings.toml
give tda_core its layout, so each of their benches simulates the extracted core. The other four
blocks are still simulated from their schematics with estimated wire loads.

## Benches

Times are the wall time of one run in the same sign-off run, on one thread each, with the runs
of all benches sharing the 8 cores of the machine.

| Bench | Kind | Runs | Time per run | What it prints |
|---|---|---|---|---|
| macro | deck, whole macro with the controller in Verilator through d_cosim | 4 corners | 9.7 to 11.2 min | code_error, the word, CODE, VALID, OVER, output skew, tap delay, offset code |
| cal_check | command, whole macro in one transient | 4 corners | 10.6 to 12.3 min | code_error, trim setting and gain |
| rings | deck, five runs: START edge with launches at three codes, 8-tap and 16-tap line rings, prescaler, calibration ring | 4 corners | 8.7 to 11.2 min | start_ns, lsb_g32_ps, taps, prescaler ratio and divided frequency, calibration skews |
| tda_gain | deck, setting 62, seven skews within +-2 ps | 4 corners, and the fault's rerun | 0.8 to 0.9 min | gain_min, races_lost |
| tda_lin4 | deck, trim search for gain 4, then +-12 ps | 4 corners | 1.8 to 2.8 min | ratio_dev_pct and the +-12 ps figure |
| tda_offset | deck, four bisection and at most three false-position runs for zero output, setting 62 | 30 samples at 1.08 V, -40 C | 0.6 to 0.7 min | offset_ps |
| energy | deck, one measurement and reset at setting 62 | typ | 6.9 min | energy_pj |

The whole `.ci/run`, with the build, the unit tests and the sign-off run with its planted fault,
took 27 minutes on the 8-core machine (sign-off spec group 1530 s, fault 70 s). One ngspice process
runs about 3.7 times slower on this machine than on the one where the first bench times were
taken (design notes, 'Run time of the sign-off on the CI machine').

## Registers

The register port is sampled on the rising edge of CLK_REF with WE high; RDATA shows the register
at ADDR. CONTROL writes are ignored while the controller is busy.

| Address | Read | Write | Bits |
|---|---|---|---|
| 0x0 | STATUS | CONTROL | write: 0 starts the offset step, 1 is reserved for the full calibration, 2 enters measure mode with the stored offsets, 3 selects the half of the word that RAW shows; read: 0 busy, 1 CAL_DONE, 2 CAL_FAIL, 3 VALID, 4 OVER, 5 measure mode, 7:6 target in use, 8 and 9 last WINA and WINB, 15:10 CODE |
| 0x1 | TAP | TAP | tap delay, reserved for the calibration |
| 0x2 | STEP | STEP | calibration step, reserved for the calibration |
| 0x3 | RAW | | last captured Q, bits 15:0 or 31:16 as CONTROL bit 3 selects |
| 0x4 to 0x7 | SETTING | SETTING | 5:0, load setting of the targets 4, 8, 16 and 32 (0 to 62; 63 is stored as 62) |
| 0x8 to 0xB | GAIN | GAIN | gain of each target in unsigned 7.9 fixed point, reserved for the calibration |
| 0xC to 0xF | OFFSET | OFFSET | 5:0, offset of each target in taps, two's complement |

A setting reaches the banks through the safe sequence only: ARM low so that both amplifier inputs
fall, SEL_CAL high, the new bank codes, 8 CLK_REF cycles, SEL_CAL low, and the first reading
discarded before VALID rises. In measure mode the controller raises ARM, takes the word, WINA and
WINB one DONE later, lowers ARM, and raises it again once DONE has fallen. CODE is ones - 16 -
OFFSET in taps, saturated to -32 to 31. It reads full scale with OVER set when both latches decide
for the same input, and when the word is all ones (31) or all zeros (-32). The offset step raises
ARM before each of its four launches through the calibration delay and stores the rounded mean of
ones - 16.
