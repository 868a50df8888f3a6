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
stage and reads 16 ones at zero skew. A calibration controller in SystemVerilog counts the line's
rings and those of a switched MOS-capacitor calibration delay against CLK_REF at power-up, launches
known skews through that delay to keep, for each target gain of 4, 8, 16 and 32, the closest load
setting and its offset, and corrects the reading. A real-number SystemVerilog model of the macro
(model/lanta_model.sv) takes its parameters from block simulations at each corner and runs the
same controller. The amplifier core is drawn, and every bench of the macro simulates its extracted
netlist.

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
807226d, made by `.ci/run` on a clean clone with an empty HOME, at the corners typ, slow, fast and
slow_cold. Its circuits and benches are those of commit 317c5ca, whose run gave the same table,
as did the clean-clone run of commit 36b474b. Every transistor bench of that configuration
simulates the extracted amplifier core, with the buffers, the output stage, the delay line and the calibration delay from their
schematics with estimated wire loads. signoff labels such a run "on the schematic" because four
blocks are not drawn. The calibration rows come from the real-number model with the parameters
that cal_check characterises at each corner, and the controller's rows from logic simulations.
The gain row on the extracted core alone comes from signoff/tda_core.toml in the same run (below
the table). doc/datasheet.md is generated from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at the largest load code, inputs within +-2 ps | at least 36 | 38.142 |  | fast | 38.142 | 53.524 | met on the schematic |
| Latch decisions against the built-in offset at the largest load code, inputs within +-2 ps | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Output-to-input ratio against the small-signal gain at gain 4, inputs within +-8 ps | at most 10 | 1.0511 | % | fast | 0.3398 | 1.0511 | met on the schematic |
| Input-referred offset before calibration, mismatch sigma at 1.08 V and -40 C | at most 0.8 | 10.449 | ps | typ temp=-40 vdd=1.08, sigma of 30 samples | 10.449 | 10.449 | missed on the schematic |
| A 2 ps skew at gain 32 on transistors with the codes the model calibration finds, against the tap delay | at most 1 | 0.54421 | codes | slow_cold | 0.30164 | 0.54421 | met on the schematic |
| Calibration on the model converges in every mismatch sample | at least 1 |  |  |  |  |  | missed outside CI (make cal-mc of commit 1b46619, before the present input buffer: 7 of 10 samples converge) |
| Worst calibrated gain against its target of 4, 8, 16 or 32, in every mismatch sample | at most 5 |  | % |  |  |  | missed outside CI (make cal-mc of commit 1b46619, before the present input buffer: worst 8.95%, gain 4 in sample 3) |
| Model gain against extracted transistors at gain 32 | at most 5 | 14.38 | % | slow_cold | 4.8671 | 14.38 | missed on the schematic |
| Input-referred offset after calibration, on the model | at most 0.2 | 1.195 | ps | slow | 0.33801 | 1.195 | missed on the schematic (stretch) |
| Energy of the analog blocks per measurement, calibration path idle | at most 6 | 5.9324 | pJ | typ | 5.9324 | 5.9324 | met on the schematic, per measurement in a 40 ns arm-to-arm cycle at setting 62, including the analog blocks' static draw of 16.4 uW (leakage_uw of the same run), which a longer cycle adds for the extra time |
| Tap delay over 32, the resolution at the highest gain | at most 1 | 1.3889 | ps | slow_cold | 0.57598 | 1.3889 | missed on the schematic (stretch) |
| Whole macro, 5 ps through 50 ohm with 15 ps edges at the lowest gain, at typical | at most 1 | 0.21663 | codes | typ | 0.21663 | 0.21663 | met on the schematic |
| Whole macro, 5 ps through 50 ohm with 15 ps edges at the lowest gain, at every corner | at most 1 | 0.43399 | codes | slow | 0.052984 | 0.43399 | met on the schematic |
| Time from enable to the first full-swing edge of the slowest ring | at most 5 | 0.72375 | ns | slow | 0.33188 | 0.72375 | met on the schematic |
| Failed self-checks of the controller bench around the model | at most 0 | 0 |  | typ | 0 | 0 | met |
| Self-checks that the controller bench ran | at least 100 | 208 |  | typ | 208 | 208 | met |
| Controller outputs unknown after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed controller | at least 0 |  | ns |  |  |  | fails: the stock flow stops in global routing (make flow) |
| Worst hold slack of the routed controller | at least 0 |  | ns |  |  |  | fails: the stock flow stops in global routing (make flow) |
| Routing violations of the controller | at most 0 |  |  |  |  |  | fails: the stock flow stops in global routing (make flow) |

The drawn core's own configuration (`signoff run signoff/tda_core.toml`, same run) passed DRC,
LVS and extraction, gave a gain at setting 62 of 38.1 to 53.5 on the extracted core over the four
corners, and its planted layout fault was caught by LVS. It reads SIGNOFF PASS. Both planted
faults of signoff/lanta.toml (a winner flag of latch B, and the calibrated offset stored with its
sign inverted, which ctrl_bench catches) were caught.

Further figures of the same run:

| Figure | typ | slow | fast | slow_cold |
|---|---|---|---|---|
| gain at setting 0 (tda_lin4) | 3.68 | 3.70 | 3.64 | 4.32 |
| setting closest to gain 4, and its gain (tda_lin4) | 2, 4.02 | 2, 4.05 | 2, 3.98 | 0, 4.32 |
| macro: output skew for 5 ps, and CODE | 21.9 ps, 1 | 25.0 ps, 1 | 19.5 ps, 1 | 29.4 ps, 1 |
| macro: CODE at +50 and -50 ps (taps) | 7, -7 | 5, -4 | 11, -11 | 5, -5 |
| macro: CODE and OVER at +200 and -200 ps | 31/1, -32/1 | 31/1, -32/1 | 31/1, -32/1 | 31/1, -32/1 |
| macro: burst of 500 MHz clocks, readings, held, code error | 1, yes, 0.21 | 1, yes, 0.39 | 1, yes, 0.24 | 1, yes, 0.18 |
| stage delay from the rings, (P16 - P8)/16 | 55.3 ps | 87.4 ps | 36.5 ps | 87.5 ps |
| tap (LSB, half a stage) | 28.0 ps | 44.2 ps | 18.4 ps | 44.4 ps |
| prescaler ratio, and the 8-stage ring after it | 31.98, 20.7 MHz | 32.09, 13.0 MHz | 31.99, 31.4 MHz | 32.22, 12.9 MHz |
| calibration skew at the lowest and highest code | 16.2, -16.2 ps | 23.5, -23.2 ps | 11.5, -11.7 ps | 22.2, -21.6 ps |
| model calibration: settings kept for gain 4, 8, 16, 32 (cal_check) | 2, 19, 38, 57 | 2, 17, 36, 54 | 2, 20, 39, 57 | 0, 13, 30, 50 |
| model law at those settings | 3.98, 8.11, 16.1, 32.8 | 3.99, 7.89, 16, 31.4 | 3.95, 8.14, 15.6, 30.2 | 4.24, 7.94, 15.8, 33.2 |
| model calibration: offsets stored for gain 4, 8, 16, 32 (taps) | 0, -1, 0, -3 | 0, -1, 0, 0 | 0, 0, -1, -3 | -1, -2, -1, -1 |
| whole macro with the gain-32 codes: CODE at +2 ps, its error, gain between 0 and 2 ps | 2, 0.30, 35.2 | 1, 0.46, 33.0 | 4, 0.52, 32.8 | 2, 0.54, 38.8 |

The offset step stored an offset of 0 taps at every corner. The input-referred offset sigma misses
its row after three redesign attempts (design notes). With the setting and offset that the model's
calibration stored for gain 32, the whole macro reads 2 ps within 0.30 to 0.54 codes of
32 x 2 ps over the tap at every corner. The model's gain at that setting misses the whole
macro's by 4.9% at slow, 6.7% at typ, 7.7% at fast and 14.4% at slow_cold against the 5% row: at
typ the whole macro's gain between 0 and 2 ps at setting 57 is 35.2 and the model's 32.8, and
before the buffer's delay ahead of its gates the two agreed within 1.6% at typ and fast (design
notes, 'Capture at every phase of ARM'). The resolution at gain 32 is missed at
the slow corners and the offset after calibration at every corner (stretch rows). The
calibration over mismatch samples (cal_mc) and the controller's flow (ctrl_flow) run outside CI
for their run time, so CI does not measure their rows, and the table gives the result of their
last run outside CI, in which both miss. In `make cal-mc` (ten samples at
slow_cold, commit 1b46619's benches, before the present input buffer) the calibration converged in
7 samples, and in the other 3 the gain at setting 0 was 4.22 to 4.36, so gain 4 landed more than 5%
off. On the present circuit the calibration at slow_cold sets CAL_FAIL without any mismatch:
cal_check keeps setting 0 for gain 4 with a measured gain of 4.23, 5.8% off (model law 4.24,
clean-clone CI run of commit 807226d). At the crossings of the
specification's ranges (`make crossings`, outside CI) the gain at setting 62 misses the 36 row
at 1.32 V and 105 C with every process and its own passives (33.5 to 34.4) and with ff and wcs
passives (30.9), and the gain at setting 0 is 4.94 at ss, 1.08 V, -40 C with bcs passives; all
stand in the pending list. Three redesign attempts of the load units are recorded there and left
out (design notes, 'Gain law at every crossing of supply and temperature'). The buffers take an
edge pair whole at any phase of ARM when the inputs are high at least 0.3 ns and both low
together at least 0.3 ns, against the plan's bar of 100 ps and 200 ps, which stands as
capture_bar in the pending list. On the buffer of commit f74a778 the capture bench (`make arm-phase`) read all 240 readings at
slow within 3.5% of the reference and 55 readings at slow_cold (11 of its 16 runs at 1 GHz) within
1.5%, against 39 of 40 arms wrong at 1 GHz at slow on the buffer of commit 03093d8; typ and fast
have not run, so capture_phase stays in the pending list (design notes, 'Capture at every phase of
ARM').

## Set-up

```
make typ      # the whole macro at typical in ngspice, 5 ps at the lowest gain
make check    # build from source, unit tests, and signoff run on every configuration
```

`make corners` runs the macro bench at every corner and `make mc VDD=1.08` its mismatch run.
`make layout` draws the amplifier core into build/layout/tda_core.gds and extracts it into
build/extracted/tda_core.spice, and `make snapshot` redraws doc/tda_core_layout.png. `make
crossings` runs the amplifier's short benches at the crossings of the specification's ranges
(bench/crossings.toml), outside CI. `make arm-phase` runs a 5 ps pair of running clocks (1 GHz
and 500 MHz) with ARM stepped over one clock period in 25 ps steps, at settings 0 and 62 and at
every corner (bench/arm_phase.toml), outside CI, and counts the readings that differ by more than
5% from the reading with ARM 1 ns ahead of the pair.

`make cal CORNER=typ` characterises the blocks at one corner (typ, slow, fast or slow_cold) into
the model's parameter file, build/cal/CORNER/spec/model_cal/CORNER/model.params, runs the model's
power-up calibration with it and prints the tap delay and the setting and gain kept for each
target. It takes about 9 minutes. `make cal-mc` does the same for ten mismatch samples at
slow_cold (about 80 CPU-minutes, outside CI). `make flow` takes the controller through the stock
OpenROAD flow in /tmp/lanta_ctrl_flow, and `make datasheet` writes doc/datasheet.md and its plots
from the last `make check`.

Tools needed, all present on the project's machine image: ngspice 45 with XSPICE and `ngspice
vlnggen`, Verilator 5, Icarus Verilog, KLayout with the IHP SG13G2 PCells, Magic and Netgen (used
by `signoff` for extraction and LVS), OpenROAD-flow-scripts with Yosys for `make flow`, patch,
GNU time, Python 3 with pytest and matplotlib, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. The last line of `signoff run`
is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list in `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit file per block, and lanta.spice, the top level included by the benches |
| bench/ | ngspice decks, the characterisation, the model's calibration run, the gain-32 read, the controller's benches, the measurement script, and crossings.toml and cal.toml for the runs outside CI |
| rtl/ | the controller and its co-simulation wrapper |
| model/ | the real-number model of the macro |
| layout/ | the klayout.db script of the amplifier core, and its snapshot script |
| flow/ | the controller's OpenROAD flow configuration and script |
| signoff/ | lanta.toml, tda_core.toml (the drawn core), the limits copies, and the pending list |
| tests/ | unit tests of the scripts, the controller and the model, test inputs, planted faults |
| doc/ | datasheet and its generator, design review, design notes, model and flow notes, and the layout picture |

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
gain row on the extracted core at the four corners. signoff/lanta.toml and bench/crossings.toml
give tda_core its layout, so each of their benches simulates the extracted core. The other four
blocks are still simulated from their schematics with estimated wire loads.

## Benches

Times are the wall time of each run in the sign-off run of commit 2c533c9 (`.ci/run` on a clean
clone), and those of cal_check in the sign-off run of commit f8f1cb8, with one thread a run. The two configurations and the unit tests run side by side on the
8 cores. The CPU-minutes are the runs' times added up. These times predate the input buffer's
delay ahead of its gates: in the clean-clone run of commit 317c5ca the macro runs at typ, slow and
fast took 13 to 14 minutes, the offset bench bisects one step more, and the whole `.ci/run` took
37.1 minutes and 220.1 CPU-minutes of user time (ci_budget in the pending list). The same
circuits and benches in the clean-clone run of commit 807226d, in a later session with nothing
else running, took 43.9 minutes and 251.1 CPU-minutes of user time, with macro runs of
16.4 to 19.2 minutes. The last clean-clone run, of commit 36b474b in the same session, under
`/usr/bin/time -v` with the shared folder beside it, an empty HOME and nothing else running,
exited 0 after 45.2 minutes of wall time and 264.4 CPU-minutes of user time (0.6 of system
time), with macro runs of 17.8 to 19.6 minutes. Both are over the plan's 30 minutes and 200
CPU-minutes, and ci_budget stays in the pending list.

| Bench | Kind | Runs | Time per run | CPU-minutes | What it prints |
|---|---|---|---|---|---|
| macro | deck, whole macro with the controller in Verilator through d_cosim, 1.175 us, sparse solver | 4 corners | 11.4 to 12.6 min | 47.3 | code_error, the word, CODE, VALID, OVER at +-50 and +-200 ps, the burst reading and its arming, offset code |
| cal_check | command: characterisation with every odd setting, the model's calibration in Icarus, the whole macro with the gain-32 codes | 4 corners | 13.0 to 14.2 min | 55.2 | code_error, model_gain_error_pct, offset_after_cal_ps, the kept settings |
| rings | deck, START edge, launches at three codes, 8-stage and 16-stage rings, prescaler, calibration ring | 4 corners | 5.8 to 7.1 min | 26.5 | start_ns, stage_ps, both taps, lsb_g32_ps, prescaler, calibration skews |
| energy | deck, one arm, measurement and release at setting 62 | typ | 7.0 min | 7.0 | energy_pj, leakage_uw |
| tda_offset | deck, bisection and false-position runs for zero output, setting 62 | 30 samples at 1.08 V, -40 C | 0.4 to 0.8 min | 18.2 | offset_ps |
| tda_lin4 | deck, trim search for gain 4, then +-12 ps | 4 corners | 3.2 to 4.5 min | 15.4 | ratio_dev_pct, gain4_error_pct, gain_setting0 |
| tda_gain | deck, setting 62, seven skews within +-2 ps | 4 corners, and the fault's rerun | 1.6 to 1.9 min | 7.3, and the fault's rerun within the 61 s of the faults check | gain_min, races_lost |
| ctrl_bench | command, the controller around the model in Icarus, two calibrations | one run | 0.5 min | 0.5 | failures, checks |
| ctrl_reset | command, the controller in Icarus around reset | one run | 1 s | 0 | unknown_outputs |
| tda_core.toml | DRC, LVS, extraction, tda_gain on the extracted core, layout fault | 4 corners | about 2 min for the gain runs, seconds for the rest | 8 | drc, lvs, gain_min |

Three benches run outside CI, because they do not fit its budget: cal_mc (bench/cal.toml, `make
cal-mc`), whose ten mismatch samples are each characterised in about 8 CPU-minutes (the run of
commit 1b46619 took 24 minutes and 122 CPU-minutes on 8 cores beside other runs), arm_phase
(bench/arm_phase.toml, `make arm-phase`), whose 32 runs a corner took, at slow on the buffer of commit
f74a778, 4 to 5 minutes each at 1 GHz four at a time with nothing else running and 7 to 28 minutes
beside a CI run (the 32 at slow on the buffer of commit 03093d8 took 218 CPU-minutes on 8 cores
shared with another run of the same size), and ctrl_flow (`make flow`), the stock flow of a
controller that is now about 103,600 um2 (design notes, 'Size and run time of the calibration
benches').

Every configuration uses ngspice's KLU solver except the macro deck, which sets the sparse solver
for itself, because under KLU its slow_cold run stopped with a time step too small during the
supply ramp (design notes, 'Whole-macro run time, second cut').

The whole `.ci/run` of commit 2dd3e47 on a clean clone with an empty HOME and the shared folder
beside it, under `/usr/bin/time -v`, with nothing else running on the 8 cores, exited 0 after
31.5 minutes of wall time and 177.3 CPU-minutes of user and system time. That is inside the
plan's 200 CPU-minutes but over its 30 minutes, and stands as ci_budget in the pending list. The characterisation of the odd settings added about 3
minutes to each cal_check run, and signoff starts its runs in the order of the rows, which puts
the four macro runs late: in the run of commit 2dd3e47 they started 11 to 17 minutes into it. The same run of commit
5b18e2e on the same machine, beside other runs, exited 0 after 42.7 minutes and 243.5
CPU-minutes, and that of commit f8f1cb8 after 33.9 minutes and 193.9 CPU-minutes.
The same command on a clean clone of commit 7b867ec, with CI=true and an empty HOME but no shared
folder beside it (so signoff left out the lock), exited 0 after 31.6 minutes of wall time and
178.3 CPU-minutes of user time under `/usr/bin/time -v`. The run of commit 618b767, which changed documents only, took 53.3 minutes and 192.5
CPU-minutes on the same machine: each run took about twice its earlier wall time for about the
same CPU time, so the machine gave the run less than its 8 cores.
The run of commit 2c533c9, before the odd settings, took 28.2 minutes and 165.9 CPU-minutes.

## Registers

The register port is sampled on the rising edge of CLK_REF with WE high, and RDATA shows the
register at ADDR. SETTING, GAIN, OFFSET, TAP and STEP take a write at any time, and the
calibration overwrites them with its results. CONTROL writes are ignored while the controller is
busy, except that bit 0 or bit 2 during the calibration ends it and starts the offset step or measure mode.

| Address | Read | Write | Bits |
|---|---|---|---|
| 0x0 | STATUS | CONTROL | write: 0 starts the offset step, 1 starts the full calibration, 2 enters measure mode with the stored offsets, 3 selects the half of the word that RAW shows; read: 0 busy, 1 CAL_DONE, 2 CAL_FAIL, 3 VALID, 4 OVER, 5 measure mode, 7:6 target in use, 8 and 9 last WINA and WINB, 15:10 CODE |
| 0x1 | TAP | TAP | mean tap delay (half a stage) in units of 2^-23 CLK_REF periods |
| 0x2 | STEP | STEP | delay of CAL_CODE bit 4, the coarse step, in units of 2^-28 CLK_REF periods |
| 0x3 | RAW | | last captured Q, bits 15:0 or 31:16 as CONTROL bit 3 selects |
| 0x4 to 0x7 | SETTING | SETTING | 5:0, load setting of the targets 4, 8, 16 and 32 (0 to 62; 63 is stored as 62) |
| 0x8 to 0xB | GAIN | GAIN | measured gain of each target in unsigned 7.9 fixed point |
| 0xC to 0xF | OFFSET | OFFSET | 5:0, offset of each target in whole taps, two's complement and rounded; 15:8, the remainder in 1/256 tap, two's complement; 7:6 read as bit 5 |

The offset is whole + remainder/256 taps. CODE is ones - 16 - offset, rounded half up and
saturated to -32 to 31, and it reads full scale with OVER set when both latches decide for the
same input, and when the word is all ones (31) or all zeros (-32). With a 100 MHz CLK_REF one
TAP unit is 1.19 fs and one STEP unit 0.037 fs.

A setting reaches the banks through the safe sequence only: ARM low so that both amplifier inputs
fall, SEL_CAL high, the new bank codes, 8 CLK_REF cycles, SEL_CAL low, and the first reading
discarded before VALID rises. In measure mode the controller raises ARM, takes the word, WINA and
WINB one DONE later, lowers ARM, and raises it again once DONE has fallen. The offset step raises
ARM before each of its four launches with COM high, stores the rounded mean of ones - 16 as whole
taps with a zero remainder, sets CAL_DONE and enters measure mode.

### Calibration

The calibration starts on reset release and on CONTROL bit 1. For its first 16 CLK_REF cycles
SEL_CAL is high and no ring, ARM or LAUNCH is raised. It then counts the divided ring for 65536
CLK_REF cycles in each of fifteen configurations: the line at 16 and at 8 stages (RING_DIV), path
F, path P at mid-code 0x408, and path P with each of the 11 bits of CAL_CODE changed from
mid-code (CAL_DIV). Each count must lie between 1/256 and 4 times the window, and the 16-stage
ring must be the slower, or CAL_FAIL is set and the controller stops with SEL_CAL high. The
change of the path P period that bit k makes is kept in 14 + k bits, two's complement, in units of
2^-28 CLK_REF periods, so bit 4 holds exactly the range of STEP and each other bit that range
scaled by its binary weight. A change outside its field stops the calibration in the same way. The tap
is (P16 - P8)/32. The launched skew of a code is half the difference of the path F ring period and
the path P ring period at that code, which is built from the mid-code period and the change of
each bit.

Each target G of 4, 8, 16 and 32 starts at the previous target's setting (setting 0 for gain 4) and
walks the law one setting at a time, upwards while the measured gain is below G, until the gain
crosses G, an end of the law is reached or 63 settings have been visited. At each setting the sweep
is centred on zero launched skew with a half-width of 3/4 of a stage at gain G, and it is doubled up
to twice when it holds fewer than three transitions. Its end codes come from the bit weights by
successive approximation, and each end is read 8 times, so that only transitions that every reading
clears are used. Up to four consecutive transitions, centred in the sweep, are found by bisection on
CAL_CODE. A first launch that reads two taps or more from the level decides alone, and the others
are repeated up to 8 times and decided by majority. The gain is taken from the pairs of transitions
a whole stage apart (two pairs of four transitions, one of three), as the taps they span over their
launched skew, so the difference between the two half-stage taps does not enter it. Two transitions
alone give one tap over their spacing. A setting with fewer than two transitions counts as a gain
below G. The setting whose gain is closest to G is kept, and its offset is the mean of ones - 16
over 64 launches with COM high. CAL_FAIL is set when the kept gain is more than 5% from G, and
CAL_DONE at the end, after which the controller enters measure mode at GAIN_SEL.

Note that a pair a whole stage apart reads the chord of the law, which exceeds the small-signal gain
by about 0.6 (tap/(G Toff))^2 because the pair always reaches 1.5 taps from zero. This is 3.4% at
gain 4 with Toff at 30 ps and a 28 ps tap, so the kept setting at gain 4 can sit one below the
closest one. The offset has a fraction of a tap only as far as the jitter spreads the common-edge
readings over a tap edge, and it is whole taps otherwise. The ring counts are good to one divided
period, which is about 0.007 ps on a bit weight with a 370 ps path ring and a 100 MHz CLK_REF. The
calibration takes 11.5 ms with a 100 MHz CLK_REF, of which the ring counts take 10 ms, and twice
that at 50 MHz.
