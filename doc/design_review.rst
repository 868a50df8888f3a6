Design review
=============

The plan was reviewed twice before design work and once more after the first cut had run at the
four corners, each time by reviewers who had only the requirements, the plan and, in the third
round, the first cut's results, and who worked concrete cases through it. The table keeps every
finding that held, its severity, the fix, the test or run that covers it, and the result where
that part exists. Results of the first two reviews come from the sign-off run of commit 9cf4530
on the schematic at the four corners, and those of the third review from the sign-off run of
commit 14bbb60 (``.ci/run`` on a clean clone, extracted core), unless stated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - The whole-macro run never reached the offset step, because calibration began with twelve
       ring counts of 65536 CLK_REF cycles (about 16 ms) and holding reset left no setting.
     - blocks function rows
     - Register port with write access. The bench loads a setting and starts the offset step alone.
     - macro bench
     - The macro bench loads setting 0 and runs the offset step through d_cosim at every corner.
       CAL_DONE rises at 1.25 us and the stored offset is 0 half codes at every corner.
   * - R2
     - Every calibration skew had one sign, because path F had no bank.
     - blocks calibration rows
     - Path F carries banks identical to path P, wired at mid-code.
     - rings bench (skew at the lowest, middle and highest code)
     - 16.0, 0 and -16.0 ps at typical; +-11.3 ps at fast and +-23 ps at slow.
   * - R3
     - At the slow corners the gain-4 sweep saw one transition in 37 to 58% of offset phases.
     - blocks calibration_converges
     - Coarse range of +-16 ps, sweep of +-48/G ps, tap of at most 40 ps at the slow corners, gain-4
       setting linear within 10% over +-12 ps.
     - tda_lin4 prints the ratio over +-12 ps; cal_mc at slow_cold
     - tda_lin4: at most 1.55% over +-8 ps and 3.03% over +-12 ps over the corners. The tap is 87 ps
       at the slow corners against 40 ps, and setting 0 gives gain 4.26 at slow_cold. cal_mc is not
       built.
   * - R4
     - At gain 32 a 0.1 to 0.15 ps calibration step is 8 to 13% of the transition spacing, so the
       landed gain can miss 5%.
     - blocks calibration_gain_error
     - Fine bank of at most 0.03 ps, step budget held at the ends of the gain law.
     - cal_mc, cal_check
     - Fine bank built in cal_delay. cal_mc is not built.
   * - R5
     - An offset budget of 0.72 ps left 10% margin against a 30-sample sigma with 13% standard
       error.
     - degrades offset_sigma
     - Budget of 0.63 ps (buffers 0.40, latches 0.48, rest 0.10).
     - offset_sigma row
     - Not met: 9.03 ps sigma over 30 samples. The latch devices must grow.
   * - R6
     - The CPU estimate rested on a guessed time per corner.
     - degrades CI
     - Time one transient first, characterise in one process, count runs times measured time.
     - CI time in the README
     - Times per bench are in the README. The CI run of commit 1b7855a failed after 67 minutes,
       with every rings run stopped at the 30-minute time-out on a machine 3.7 times slower than
       the one where the times were taken; the benches were cut down (design notes, 'Run time of
       the sign-off on the CI machine'), and the whole ``.ci/run`` of commit 9cf4530 took 27
       minutes, with no run over 12.3 minutes. With the drawn core, the 32-sample line and the
       burst, the ``.ci/run`` of commit 14bbb60 took 34.5 minutes and 211 CPU-minutes, over the
       budget of 30 minutes and 200 CPU-minutes. After the whole-macro runs were shortened
       (design notes, 'Whole-macro run time, second cut'), the ``.ci/run`` of commit 9fcebff on a
       clean clone took 33.6 minutes and 192.5 CPU-minutes: inside the CPU budget, still over
       the 30 minutes, and listed as ci_budget in signoff/pending.
   * - R7
     - With a 12 ps tap the 8-tap ring divided by 16 ran above the counters' timing.
     - degrades logic_setup_slack and the tap delay
     - Prescalers divide by 32.
     - rings bench prints the divided frequency
     - 32.2 MHz at fast after the divide-by-32, with a measured division ratio of 31.98 to 32.07.
   * - R8
     - Characterisation and the transistor checks of a mismatch sample ran in different netlists.
     - blocks code_read_g32 and model_agreement_g32 in samples
     - One ngspice process on the whole-macro netlist per corner or sample.
     - cal_check, cal_mc
     - cal_check sweeps the settings and reads the 2 ps skew in one transient of the whole macro;
       within 0.28 codes at every corner. cal_mc is not built.
   * - R9
     - A longer return from tap 16 biased the ring-based tap delay by about 0.9 ps.
     - degrades calibration rows
     - One closing gate with matched return wires.
     - rings bench prints (P16 - P8)/16 beside the tap of a START run
     - Ring tap less START tap: -0.08 ps at typical, -0.27 to -0.05 ps over the corners.
   * - R10
     - Skews beyond +-Toff folded back and read as small codes.
     - degrades function
     - WINA and WINB reach the controller, which forces full scale and sets OVER.
     - macro bench, ctrl_bench
     - At typical and fast, +-50 ps reads in range and +-200 ps reads full scale with OVER set. At
       the slow corners Toff at setting 0 exceeds 200 ps, so +-200 ps reads the end of the line
       without OVER.
   * - R11
     - Measure mode had no safe moment to change a setting or the input mux.
     - degrades function
     - Safe sequence for every change, first reading discarded before VALID rises.
     - ctrl_bench, macro bench
     - Macro bench: VALID low on the discarded reading and high on the next one.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R12
     - Ring periods average the rising and falling edges of a path, while a launch uses one edge,
       so on a mismatched part the offset taken from launched skews carries half the difference of
       the two edges' skews (0.28 to 0.57 ps sigma, up to 1.5 codes at gain 32).
     - degrades offset_after_cal
     - The offset step launches one common edge into both input buffers through identical output
       muxes of the calibration delay (COM), with neither delay path in it. Rings serve for bit
       weights only.
     - macro bench (offset step with COM); launched skews to be characterised on transistors for
       the model
     - Built in cal_delay and the controller. The model is not built.
   * - R13
     - With running clocks at IN1 and IN2 every cycle fires STOP, so Q can change while the
       controller reads it, and WINA and WINB are not held.
     - degrades function
     - Capture WINA and WINB with Q, block further STOP pulses until the controller re-arms with
       both amplifier inputs low, and state a minimum high time.
     - macro bench with a burst of 500 MHz clocks
     - Built as edge capture in the input buffers (R20). The macro bench at typical (development
       run, ``signoff sim signoff/lanta.toml macro --corner typ``) took three readings from the
       burst, each word unchanged from one DONE to the release of ARM, within 0.25 codes of the
       output skew over the tap. In the sign-off run of commit 14bbb60 the shorter burst gave two
       held readings at every corner, within 0.46 codes. The burst now starts while ARM is low
       after the last pair, so that its reading is armed while the clocks run; in the sign-off
       run of commit 9fcebff ARM was low as the burst began and rose 28.1 ns into it at every
       corner, and the reading held, within 0.46 codes.
   * - R14
     - Calibration uses single launches, so thermal noise can move the gain slope by about 5.7% rms
       at slow_cold for gain 16.
     - degrades calibration_gain_error
     - Estimate the input-referred jitter from .noise, add it to the model's launches, and average
       launches near each transition.
     - cal_mc
     - Built. The characterisation estimates the input-referred jitter from .noise of the buffer's
       first stage (0.046 ps at typical, 0.071 ps in a slow_cold sample), the model adds it to
       every launch with a fixed seed, and the controller repeats the launches near each
       transition up to 8 times and decides by majority. cal_mc runs outside CI (``make
       cal-mc``), because its ten characterised samples do not fit the CI budget.
   * - R15
     - Rows stated on extracted transistors would be judged on the schematic core, because the only
       configuration is of kind models.
     - blocks gain_max_code, race_max_code, linearity_gain4, model_agreement_g32
     - A configuration of kind analog for tda_core, whose extracted, LVS-clean netlist the benches
       use, and which fails when it is missing.
     - signoff/tda_core.toml
     - Built. tda_core.toml runs DRC, LVS and extraction and the gain row on the extracted core;
       signoff/lanta.toml gives tda_core its layout, so every bench of the macro simulates the
       extracted core.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R16
     - Offset sigma of 9.03 ps against 0.8 ps. With mismatch on one group alone the first cut's
       input buffers gave 4.5 ps, the latch NAND devices 2.9 ps, the output stage 0.44 ps and the
       banks 0.07 ps, and Toff at setting 62 was about 16 ps at typical and 24 ps at slow_cold.
     - blocks offset_sigma
     - Shorter, stronger buffers, Toff at setting 62 near 5 ps, latch devices and filters sized by
       their measured shares (budget 0.40, 0.40, 0.15 and 0.10 ps).
     - tda_offset, 30 samples; group shares in the design notes
     - Not met after three attempts, recorded in the design notes. The first reached 2.49 ps on
       8 samples but broke the gain row at the slow corners; the second, adopted, keeps every
       amplifier row and gives 8.96 ps over 30 samples on the extracted core, where the latch NAND
       devices lead with 6.0 ps; the third, on the schematic
       core with extracted wire loads, gives 2.05 ps on 8 samples with wider latch devices but
       spreads the gain law 2.6 times over the corners and is not drawn.
   * - R17
     - Setting 0 gave gain 4.26 at slow_cold, so gain 4 landed 6.5% off.
     - blocks calibration_gain_error
     - Gain at setting 0 at most 3.8 at every corner and crossing.
     - tda_lin4 prints gain_setting0 and gain4_error_pct
     - Not met at slow_cold: 4.21 on the extracted core (3.57 to 3.69 at the other corners). The
       drawn core's wiring adds 24 to 28 fF to every node.
   * - R18
     - A stage delay of 87 ps at the slow corners left the gain-4 sweep one transition.
     - blocks calibration_converges
     - 32 flip-flops, one on every inverter output, LSB of half a stage.
     - rings bench (stage_ps, tap_rise_ps, tap_fall_ps, lsb_g32_ps)
     - Built. The tap is 28.0 ps at typical, 44.3 and 44.4 ps at slow and slow_cold and 18.4 ps
       at fast, with the two half-stage taps within 1.7% (rings runs of the line, design notes).
   * - R19
     - At the slow corners +-200 ps read the end of the line without OVER.
     - degrades function
     - OVER also for a word of all ones or all zeros.
     - macro bench (over_p200, over_m200); controller bench
     - Built in the controller; the controller's unit bench checks both words. The macro bench
       reads 31 and -32 with OVER set at +-200 ps at every corner.
   * - R20
     - With 500 MHz clocks at the inputs, WINA and WINB were gone before they were captured, and
       a slow latch was reset before it decided.
     - degrades function
     - Edge capture in lanta_inbuf under ARM from the controller.
     - macro bench burst
     - Built. One held reading, armed while the clocks run, at every corner in the sign-off run
       of commit 9fcebff (see R13).
   * - R21
     - Latch energy grows as G^3 Toff^3 / sigma^2, so an offset-sized latch could break the
       energy row.
     - blocks energy or offset_sigma
     - Energy split (latches 2 pJ, line 2.5 pJ, buffers and output stage 1 pJ); energy met first.
     - energy bench
     - Energy is 5.71 pJ at typical with the extracted core, inside the 6 pJ row and above the
       5.5 pJ budget. The line with its flip-flops takes 3.08 pJ against its 2.5 pJ share (design
       notes).
   * - R22
     - With half-stage LSBs the slope from two adjacent transitions can be 4.8% off.
     - blocks calibration_gain_error
     - Gain from transitions a whole stage apart.
     - cal_mc at slow_cold
     - Built. The controller takes the gain from pairs of transitions a whole stage apart. On the
       model at typical the four targets landed within 2.2% (cal_check, ``signoff sim`` at
       typical); cal_mc runs outside CI.
   * - R23
     - A straight-line model misses the transistors by more than 5% within +-2 ps when Toff is
       near 4 ps.
     - blocks model_agreement_g32
     - Equation 3.6 of the programmable-gain thesis in the model, with a, b and Toff per setting.
     - cal_check model_gain_error_pct
     - Built. At the gain-32 setting the model's gain between 0 and 2 ps was within 1.6% of the
       whole macro's at typical and fast, and 8.2% and 7.9% off at slow and slow_cold (cal_check,
       ``signoff sim`` of commit 1b46619 at each corner).
   * - R24
     - Characterising every setting would take 15 minutes a sample.
     - degrades CI
     - Fit the gain law from every eighth setting and both ends, check it at the chosen settings.
     - README bench table
     - Built. The amplifier chain runs 31 transients at nine settings and one at zero skew at each
       odd setting, the line one start edge and the calibration delay one transient, about 9
       minutes a corner; cal_check checks the law at the kept gain-32 setting against the whole
       macro.
   * - R25
     - The gain law moves as a whole over the crossings: ff at 1.32 V and 105 C with wcs
       capacitors gave 31.6 at setting 62, and ss at 1.08 V and -40 C with bcs capacitors 4.9 at
       setting 0.
     - blocks gain_max_code at that crossing and calibration_gain_error
     - Gain law spanning about 18 at typical, gains at setting 0 and 62 budgeted at every crossing,
       the crossings kept as rows.
     - signoff/crossings.toml (tda_gain and tda_lin4 at three crossings)
     - See the crossings entry of the design notes.
   * - R26
     - Slow: the model's gain-32 codes (setting 55, offset 0) read 2 ps 2.46 codes off, since
       odd settings carry an offset the law lacked.
     - blocks code_read_g32
     - Odd settings characterised at zero skew.
     - cal_check
     - 0.30 to 0.54 codes.
   * - R27
     - At 1.32 V and 105 C the gain at setting 62 is 33.5 to 34.4 with every process.
     - blocks gain_max_code at those crossings
     - Three attempts: light units of 1.96 and 1.94 um met it but cost calibration samples;
       heavier fixed loads gave 35.2. All left out.
     - bench/crossings.toml
     - Pending after three attempts.
   * - R28
     - Running clocks: pairs meeting opening entry gates read wrong, unflagged (slow, 1 GHz: 39
       of 40).
     - blocks held readings
     - Nine-stage delay ahead of the gate.
     - bench/arm_phase.toml
     - Slow: 0 of 240 wrong; slow_cold 0 of 55; typ, fast not run.
