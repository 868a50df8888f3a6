Design notes
============

Each entry is a failure met while building the first cut, with its cause and its fix. Figures
name the run that gave them. Unless stated otherwise the runs are ``signoff sim
signoff/lanta.toml BENCH --corner typ`` on the schematic, with the netlist of that time. Some
figures come from development copies of a bench, named as such, which were run once and are not
kept in the repository.

Output stage skewed by 23 ps
----------------------------

The first output stage read a systematic output skew of -25 ps at setting 62 (tda_gain). START
came 23 ps late because the winning filter of latch B drove the outer PMOS of the NOR stack while
the winning filter of latch A drove the inner one. The outer device has to discharge the stack's
middle node as well. Both in-range winners (FA2 and FB1) now sit next to the output, and the
systematic output skew is +4.4 ps.

Bank keepers loaded the nodes in the off state
----------------------------------------------

The plan's unit cell (a MIM capacitor with an NMOS switch at the bottom plate and a weak PMOS
keeper) gave a gain range of only 9.8 to 35 from setting 0 to 62 (a development copy of tda_gain
at settings 0, 20, 40 and 62 with +-1 ps). A development AC probe of the core at 1 GHz showed 97 fF on the light node at setting 0 against about 30 fF expected. The keeper's channel
couples the floating plate to its gate, so an open unit still loaded the node, and a shorter keeper
sources enough current during the race to do the same. The unit now hangs its capacitor on the node
through a transmission gate with the bottom plate grounded. An open unit leaves only the gate's
junctions on the node, and no plate floats outside the rails. The gain now runs from 3.44 at
setting 0 to 41.5 at setting 62. With no keeper left, the setting change needs only a few
nanoseconds, so the controller's settle count is 8 cycles instead of 100.

Timestep error in the amplifier benches
---------------------------------------

The gain at setting 62 read 45.0 with a 10 ps maximum step and 41.4 with 0.5 ps (development
copies of tda_gain that differ only in the step and the truncation bound), because the
resolution time of a nearly balanced latch is sensitive to the integration error. A forced small
step made the whole-macro run (macro bench, 10 ps step) time out after 20 minutes. The benches now keep a coarse step and set
``trtol=0.1``, which gives 41.5 at setting 62 in 18 s (against 41.4 in 110 s with a 0.5 ps step).

Latch offset at 1.08 V and -40 C
--------------------------------

Three mismatch samples of tda_offset at 1.08 V and -40 C (``--samples 3``) gave an input-referred offset of -0.74 ps
in one sample and offsets beyond 8 ps in the other two, where one latch sat close to its tie at
zero input. The NAND devices (NMOS 2 um by 0.13 um) have about 7.6 mV of threshold mismatch, and
the heavily loaded nodes slew slowly, so the latch offset is a sizeable fraction of tau. The
offset_sigma row is therefore unmet: the 30-sample run of the CI sign-off gave a sigma of 9.03 ps
against 0.8 ps. The fix is larger-area latch devices (a sigma near 1 mV needs
about 15 um2 per device), retuned against the load banks.

Tap delay of an inverter pair
-----------------------------

One tap of two inverters, with its flip-flop input, a dummy load and wire, measures 55 ps at
typical, 87 ps at slow and 37 ps at fast (tdl development bench). A bare pair of this kit's
inverters is already 44 to 47 ps at typical, so the 30 ps tap budget cannot be met with
inverter-pair taps. Single-inverter taps, with every other flip-flop sampling the inverted sense,
are estimated at 26 to 28 ps at typical.

Delay line offset and memory
----------------------------

Zero time first read 7 ones, because the flip-flops sample about 45 ps before their clock pin and
the START side copied all four clock-tree stages. The START side now copies two stages, and 8 fF on
the first tree node centres the reading. A pass-gate slave pushed its old charge into the master
while the master resolved a late edge, which gave about 6 ps of hysteresis; a clocked-inverter
slave removed it. A 150 ps STOP pulse shrank to a 0.95 V runt at the slow corner and set nothing,
so the STOP entry is now a set-reset latch cleared when START falls.

Ring tap against start tap
--------------------------

The ring gave a tap of 52.8 ps against 54.7 ps from a START edge, because tap 16 had no next-stage
load and returned a faster edge than tap 8. A dummy tap-17 input on tap 16 brought the two to
55.12 ps and 55.05 ps.

Delay line with a flip-flop on every inverter output
----------------------------------------------------

The line now samples both outputs of every inverter pair, so the LSB is half a stage. A development
deck of nine loaded inverter pairs (each output with one flip-flop input and 1.5 fF of wire) gave a
half-stage tap of 29.1 ps at typical for 1.5 um NMOS and 27.1 ps for 2 um, against 42.8 ps at slow
for 2 um. The stage inverters therefore stay at 2 um by 3 um with two fingers, because any smaller
size misses the 45 ps budget at the slow corners.
The rings bench (``signoff sim signoff/lanta.toml rings`` at each corner) then gave an LSB of
27.98 ps at typical, 44.25 ps at slow, 44.44 ps at slow_cold and 18.43 ps at fast, with the two
half-stage taps within 1.7% of each other. The slow corners keep less than 1 ps of margin.

A first cut with 2.5 um by 3.6 um inverters and 4 um by 6 um clock drivers took 3.44 pJ per
measurement at typical (tdl development bench, supply current of one measurement cycle). Separate
supply meters in a development copy of the line put 0.95 pJ in the line, 0.58 pJ in the STOP
replica, 0.77 pJ in the 36 flip-flops, 0.61 pJ in the clock tree and 0.53 pJ in the entry gates,
the tree copy, the prescaler and DONE. Smaller stage inverters and clock drivers brought this to
3.08 pJ, which is still above the 2.5 pJ budget of the line. The masters of all 32 flip-flops
follow both line edges while the clock is low, and the replica costs as much per node as the line.

The inverted-sense flip-flops on the inner nodes see a falling D edge, which reaches the master
through the PMOS of its pass gate and is cut off one inverter later than the NMOS. A bisection of
the D edge against a clock branch of eight flip-flops (development deck, typical) put the setup at
46.7 ps for a rising D and 41.7 ps for a falling D. The codes that end on an inner node are about
5 ps narrower than the LSB and the others about 5 ps wider.

With 8 fF on the first clock tree node, zero time read 17 ones at typical, and with 16 fF the
readings moved by about 10 ps the same way (tdl development bench). The tree copy on the START side
is now an exact copy with equal wire loads, and zero time reads 16 ones at typical. Skews of -40
to -10 ps read 15 and skews of +10 to +40 ps read 17 (same bench), which fits a code 16 of about
23 ps between two codes of about 33 ps. The reading at the other corners has not been run.

Wide co-simulation vectors
--------------------------

The d_cosim bridge of ngspice 45 builds its bit masks on an int, so a 46-bit input vector came
back with wrong bits. The controller's co-simulation wrapper splits each vector into two halves of
at most 32 bits, in the same node order.

Calibration delay first cut
---------------------------

The first path was 505 ps long, because short coarse units carried about as much off-state
capacitance as switched capacitance and the fine bank needed three more strong stages. Both banks
now sit on one pair of strong stages with long coarse units, and the launch gating is merged into
one entry gate (229 ps at typical, cal_delay development bench).

The step from code 63 to 64 was 7 LSB, because the bounce of each switch node added to its units'
step and the bounce per unit differed between bits. Driver width and wire load now scale with the
unit count, and each bank node has its own switch nodes.

Rising and falling steps differed by 15 to 40%, because an NMOS gate capacitor adds more to a
falling node. Every bit above the LSB mixes NMOS and PMOS units half and half, behind a bank driver,
so both edges see the same step (0.250 and 0.252 ps at typical).

The ring step was 10 to 20% off the launch step, because ring edges entered and left through other
gates than launch edges. The ring now closes from the path output into a symmetric entry gate, so
both modes share every stage up to the output. A 3% difference remains from the mux and the entry
gate.

In three mismatch samples at typical the P-to-F skew at mid-code spread from -0.6 to +7.5 ps,
spread over the logic stages of the two paths rather than the banks. This is why the offset step
launches one common edge (COM) with neither path in it. The cure for the launched skews themselves
is a longer channel in the entry gate, bank driver and bank stages.

Quantised times in the whole-macro runs
---------------------------------------

In the macro and cal_check benches, START and STOP times come out on a 1 ps grid, while the same
measures in the amplifier benches, which have no XSPICE devices, do not. The figures of those
benches are therefore good to about 1 ps of output skew (0.02 of a tap). The cause has not been
traced.

Operating point at -40 C
------------------------

At the fast and slow_cold corners (both -40 C) the operating point failed in tda_lin4, macro,
cal_check and rings, through gmin and source stepping alike. The open load units left their
capacitor plates floating behind an off transmission gate, and the dynamic divider stages and
tri-stated flip-flop nodes float at DC too, with almost no leakage when cold. Each load unit now
has a least-size NMOS that parks its open plate at ground, which also keeps the plate inside the
rails over long idle times (gain at setting 62 moves from 41.5 to 42.1 at typical), and the
amplifier benches find their operating point at every corner. A global ``rshunt`` made the
operating point fail at typical instead, and ngspice then fell back to a transient operating
point that took over 20 minutes. The benches that hold the delay line or the calibration delay
(macro, cal_check, rings, energy) therefore skip the operating point: their supplies ramp from
zero and the transient starts with ``uic`` from a consistent all-zero state. Each of them starts
its latches and flip-flops with a first measurement that is not judged.

Gain at setting 0 in the cold slow corner
-----------------------------------------

tda_lin4 at slow_cold finds a gain of 4.26 at setting 0, above the 3.8 budget, so the gain-4
target is reached only within 6.5%. The heavy fixed load must grow, and the light unit with it, to
move the whole gain law down at that corner.

Run time of the sign-off on the CI machine
------------------------------------------

The CI sign-off run of commit 1b7855a failed: all four rings runs were stopped at the 30-minute
time-out, and the whole CI run took 67 minutes. Timed again on the development machine the next
day, one ngspice process ran about 3.7 times slower than when the bench times had been taken
(tda_gain at typical took 50 s against 13 s, and the whole-macro deck of that commit did not
finish within 30 minutes against 5 to 6 before), which fits the time-outs in CI. Every time step
of the whole macro evaluates over 2,000 PSP devices, and
the old rings deck spent most of its time on 136 ns of ring oscillation with the delay line and
the calibration delay both present.

The benches now spend their time as follows. The rings deck leaves out the block that a run does
not exercise (an ``.if`` on two parameters, evaluated again at each ``reset``), reads each period
over four cycles instead of ten, takes the prescaler's division ratio from one long run at
ngspice's default tolerances, and applies the launches at the three calibration codes in the same
run as the START edge. The whole-macro decks (macro, cal_check) run at ``reltol=1e-3`` and
``trtol=1``, because their judged figure compares each word with the output skew and tap of the
same run, and their timelines are shorter (readings 250 ns apart instead of 400 ns, and settings
500 ns apart instead of 560 ns). tda_offset finds the zero crossing with four bisection runs and
at most three false-position runs instead of eleven bisection runs; on three mismatch samples at
1.08 V and -40 C the two searches gave offsets that agree within 0.001 ps (signoff sim of
tda_offset with three samples, before and after). The first cut of that search ran all three
false-position steps, which put two points within 0.01 ps of each other, and the post script
refused the run ("two points share one input skew") in all three samples; the search now stops
once the output skew is within 1 ps of zero. The amplifier benches keep ``reltol=1e-4`` and
``trtol=0.1``. The whole ``.ci/run`` of commit 9cf4530 took 27 minutes on a clean clone, and its
longest run took 12.3 minutes (cal_check at slow_cold); the figures it gave are in the README.

The looser tolerance moves the gain that cal_check measures: at typical its stand-in trim sweep
now chooses setting 54 (gain 32), where the strict sign-off run of commit 580f664 chose 58 (gain
35). The judged reading error is 0.28 codes in both. The choice of setting passes to the model's
calibration once that exists.

Ring start measured one period late
-----------------------------------

The rings deck took the start as the first rise through 90% after a fall through 10%. The line
of the delay line sits low when the ring is enabled, so its first edge is already a full-swing
rise, and the deck read the second one, one ring period late: for the 16-tap ring the old
definition read 2.82 ns at typical and 4.45 ns at slow (signoff sim runs of the rings bench),
against 0.47 ns and 0.71 ns in the sign-off run of commit 9cf4530. The deck now looks at the node
at the enable: from below 10% the first rise through 90% counts, from above 90% the first fall
through 10%, and only a node in between needs a fall first.

Edge capture in the input buffers
---------------------------------

A two-stage capture buffer (an entry gate with a 14 um edge NMOS, and one 36 um PMOS driving the
core) cut the gain at setting 62 on the extracted core from 55.5 to 23.1 at slow_cold and from 45.9
to 26.2 at slow (development copy of the tree with that buffer, ``signoff sim
signoff/tda_core.toml tda_gain`` at each corner), while typical and fast stayed above 38. The
cause was not isolated: the edge into the core changes its shape as well as its 10 to 90% time.
The buffer now keeps the first cut's four-stage path and adds the capture to it. The held output
feeds back through a third input of the mux's output NAND, and an arming latch opens both entry
gates only while both selected inputs are low. With this buffer the same runs gave 45.2 at slow
and 53.9 at slow_cold. A development deck at typical with a 1 GHz clock on both pins showed the
capture: ARM raised while the inputs were low took the next rising edge, A stayed high through
three more input cycles, fell 400 ps after ARM fell, and stayed low while ARM was low.

Drawn core wiring
-----------------

The four NAND output nodes of the extracted core carry 24.2 to 27.7 fF of wiring, of which about
10 fF is to ground, 6 fF to the unit plates and 6 fF to the enable lines (``signoff extract
signoff/tda_core.toml tda_core``, typical). The twin nodes of the two latches differ by about
0.5 fF, because their crossing wires must use different metals where they pass. The wiring
raises the fixed load of every node, so the gain at setting 0 is 3.82 at typical (development copy
of tda_gain at setting 0 on the extracted core), against 3.4 on the schematic with 3 fF wire
estimates. The MIM area rule (1.3 um2) forced the two smallest capacitors from 1.14 um to 1.15 um
square, and the kit's MIM cell draws a TopMetal1 plate narrower than that layer's width rule for
these sizes, so the script adds a 1.64 um strap over each one.

Whole-macro run time with 32 samples and the extracted core
------------------------------------------------------------

With the 32-sample line, the extracted core and the 100 MHz reference clock, one macro run at
typical took 18.5 minutes for 1.6 us (``signoff sim signoff/lanta.toml macro --corner typ``), of
which the 160 ns burst of 500 MHz clocks with 50 ps edges was the costliest part per
nanosecond. The burst was cut to 110 ns with 100 ps edges, which still holds two readings, and the
gain-32 stand-in of cal_check reads three settings (44, 53 and 62) instead of six.

A reference clock with 100 ps edges also made the clock's own edges costly, and a pointed clock
wave (5 ns edges and no flat parts) was missed by the input bridge, which samples only at time
points: with a 2 ns maximum step the bridge never saw the clock low, and the controller never left
reset. The clock now has 2.5 ns edges and 2.5 ns flat tops and bottoms.

First offset redesign attempt
-----------------------------

The first redesign replaced the input path with two stages (a 14 um entry NMOS and a 36 um PMOS
driving A), widened the latch devices (NMOS 12 um by 0.15 um, PMOS 3 um by 0.15 um) and widened
the filters. The buffer delay was 54 ps with a 48 ps edge into the core and 36.8 fF on each pin.

====================================  ==================
Figure                                Value
====================================  ==================
Offset sigma, 8 samples               2.49 ps
Share of the buffers                  2.25 ps
Share of the latch NAND devices       0.32 ps
Share of the output stage             0.54 ps
Share of the banks                    0.05 ps
gain_min at setting 62, typical       39.7
gain_min at setting 62, slow_cold     17.7
Gain at setting 0, typical            8.1
Energy of the core                    1.37 pJ
Energy of the buffers                 1.02 pJ
Energy of the output stage            0.12 pJ
====================================  ==================

The attempt was not adopted, because it missed gain_max_code and linearity_gain4 at slow_cold.
With the first-cut core and only the two-stage buffer, gain_min at slow_cold fell from 55 to 23
on the extracted core, so the shape of the edge into the core sets the gain law at the slow
corners, not only its 10 to 90% time.

Second offset redesign attempt
------------------------------

The second redesign keeps the four stages of the capture path and the core as drawn. A PMOS of
0.13 um length changes its current by 2.4% for 2 nm of length (1.08 V, -40 C, typical models),
and the kit draws 2 nm of length mismatch per device whatever its width, so a wider PMOS at
minimum length gains little. An NMOS carries the same current per width from 0.13 to 0.2 um. The
timed devices therefore grow in width, the NMOS at 0.15 um and the PMOS at 0.2 um, where the
length term falls to 0.86%.

================================  ===================  ==================
Device                            Before               After
================================  ===================  ==================
entry NAND, NMOS stack            1 um by 0.13 um      4 um by 0.15 um
entry NAND, PMOS                  1 um by 0.13 um      2 um by 0.13 um
merge NAND, PMOS on N1 and N2     1 um by 0.13 um      4 um by 0.2 um
second stage, NMOS                1 um by 0.13 um      3 um by 0.15 um
last stage, PMOS                  4 um by 0.13 um      6.4 um by 0.2 um
filter PMOS in tda_out            0.5 um by 0.13 um    0.8 um by 0.2 um
================================  ===================  ==================

The last stage keeps the drive of the old 4 um device, so the edge into the core stays at 50 ps
(51 ps before), and the gain law holds. The entry NAND and the merge NAND are now their own
subcircuits, so the arming logic keeps its small gates. The delay from IN to A fell from 172 ps to
130 ps and the pin capacitance rose from 5.8 fF to 15.1 fF (development deck of the fixture at
typical, 1 ps step). The latch NAND devices, the banks and the fixed capacitors are unchanged.

The offset figures come from ``signoff sim signoff/lanta.toml tda_offset --corner typ --samples 8
--at vdd=1.08 --at temp=-40`` on the extracted core. The shares come from development copies of
the sample decks of those runs, with ``mm_ok=0`` on every sg13_lv and cap_cmim instance outside
the group and the same seeds. The shares of the banks were not run, and before the change only
the buffers' share was run.

================================  ==========  ==========
Figure, 1.08 V, -40 C, 8 samples  Before      After
================================  ==========  ==========
Offset sigma                      11.5 ps     11.0 ps
Share of the buffers              5.09 ps     1.46 ps
Share of the latch NAND devices   not run     6.01 ps
Share of the output stage         not run     0.43 ps
================================  ==========  ==========

The gains come from ``signoff sim signoff/lanta.toml tda_gain --corner CORNER`` (gain_min at
setting 62 over +-2 ps) and ``tda_lin4`` (gain at setting 0, and ratio_dev_pct) on the extracted
core. Toff and tau come from a fit of equation 3.6 of the programmable-gain thesis to the seven
tda_gain points. The points span only +-2 ps against a Toff of 15 to 27 ps, so the fit separates
Toff and tau poorly, and their ratio is better known than either.

=========  ========  ===========  ========  =======  ==============  ==============
Corner     gain_min  races_lost   Toff      tau      ratio_dev_pct   Gain, setting 0
=========  ========  ===========  ========  =======  ==============  ==============
typ        41.3      0            27.0 ps   558 ps   0.65            3.69 (3.75)
slow       42.8      0            16.2 ps   348 ps   1.65            3.57
fast       38.2      0            19.5 ps   373 ps   0.35            3.63
slow_cold  52.2      0            15.1 ps   395 ps   0.72            4.21 (4.55)
=========  ========  ===========  ========  =======  ==============  ==============

The gains at setting 0 in parentheses are the same bench before the change. Every amplifier row
is met at the four corners, and the gain at setting 0 at slow_cold is still above the 3.8 budget.
The offset sigma hardly moved, because the latch NAND devices now lead and their shifts grow
non-linearly as they approach Toff. Their next step is a change of the drawn core (wider NMOS at
0.15 um, PMOS at 0.2 um, with the unit and fixed capacitors retuned for Toff near 5 ps), whose
NAND cell in the layout script is drawn for the present widths and length.

The second attempt is adopted, because it keeps every row and lowers the gain at setting 0. The
energy per measurement at typical rose from 5.55 pJ to 5.71 pJ (``signoff sim signoff/lanta.toml
energy --corner typ`` before and after), inside the 6 pJ row and above the plan's 5.5 pJ budget.
The 30-sample run of the sign-off (``.ci/run`` of commit cfe2ebc on a clean clone) gave
8.96 ps. A third attempt must change the drawn latches, and the offset_sigma row stays pending
until a 30-sample run meets it.

Gain law at the crossings
-------------------------

The amplifier's short benches ran once at the crossings of the specification's ranges on the
extracted core with the second offset attempt (``make crossings``, which runs ``signoff run
bench/crossings.toml``; here ``signoff sim bench/crossings.toml tda_gain tda_lin4``).

===============================  ==========  ===============  ==============  =================
Crossing                         gain_min    Gain, setting 0  Gain-4 setting  ratio_dev_pct
===============================  ==========  ===============  ==============  =================
ff, 1.08 V, 105 C, bcs passives  39.5        3.67             2, gain 4.01    0.34
ss, 1.08 V, -40 C, bcs passives  57.8        4.94             0, gain 4.94    0.78
ff, 1.32 V, 105 C, wcs passives  30.9        2.96             7, gain 4.04    0.55
===============================  ==========  ===============  ==============  =================

Two cases miss. With fast transistors, the high supply, heat and large capacitors the gain at
setting 62 is 30.9 against the 36 row, and with slow transistors, cold and small capacitors the
lowest gain is 4.94, so gain 4 lands 23.6% off against the calibration's 5%. The gain law keeps
a span of about 12 over the settings at every condition while the conditions move it as a whole
by 0.75 to 1.45 times, so the bank needs a wider span (about 18 at typical) with steps of at
most 5%. That needs a change of the drawn banks, which is not made yet, and both cases stand in
the pending list.

Gain law at every crossing of supply and temperature
----------------------------------------------------

tda_gain ran once at each crossing of 1.08 and 1.32 V with -40 and 105 C, with tt, ss and ff
transistors and their own passives (``signoff sim`` of tda_gain on bench/crossings.toml, circuits
of commit 1b46619; the three crossings that are sign-off corners from the sign-off run of commit
2c533c9). Every run lost no race.

=========  ==============  ==============  ===============  ===============
Process    1.08 V, -40 C   1.08 V, 105 C   1.32 V, -40 C    1.32 V, 105 C
=========  ==============  ==============  ===============  ===============
tt         52.7            42.1            39.7             34.1
ss, wcs    52.3            42.8            39.7             34.4
ff, bcs    49.5            39.5            38.1             33.5
=========  ==============  ==============  ===============  ===============

The high supply with heat misses the 36 row with every process. The first attempt made the light
load units 1.96 um square instead of 1.92 um (6.1 fF against 5.8 fF). The top of the law moves
steeply with that size, because setting 62 brings the two sides of each latch close to balance:
1.94 um gave 36.3 at ff, 1.32 V, 105 C, 2.0 um 48.5 and 2.1 um 110. With 1.96 um every crossing
read 39.6 to 62.2, ff at 1.32 V and 105 C with wcs passives 36.7, and the drawn core passed DRC,
LVS and its layout fault. In the whole sign-off run of the attempt (``signoff run`` in a
development tree) the offset sigma read 8.82 ps, the model agreement 8.8% at slow, the gain-32
read 0.48 to 0.70 codes and the energy 5.75 pJ. ``make cal-mc`` on the attempt converged in 6 of
10 samples against 7, with a worst gain error of 8.67%. The failing samples miss gain 4 at
setting 0, which the light units do not touch, but a changed netlist draws other samples, and
the count fell by more than a tenth, so the attempt was left out. The macro's run at slow_cold
also stopped with a time step too small at 3.79 ns of the supply ramp on the attempt's extracted
core, and went through with rshunt=1e12 in a development copy.

The second attempt took the smaller step, light units of 1.94 um. It met the row at every
crossing, the least being 36.3 at ff, 1.32 V, 105 C (``signoff sim`` of tda_gain on
bench/crossings.toml at nine crossings, development tree of commit 03093d8). ``make cal-mc``
converged in 6 of 10 samples, with a worst gain error of 13.2%, and every failing sample again
missed gain 4 at setting 0 (4.24 to 4.54). It was left out for the same reason as the first.

The third attempt aimed at both ends of the law: fixed heavy loads of 10.2 um instead of 9.8 um,
to lower the gain at setting 0 that the calibration misses, with light units of 2.0 um to keep
the top. The fixed loads pull the whole law down more than the units lift its top, so it gave
35.2 at ff, 1.32 V, 105 C, 35.8 at tt and 36.2 at ss (the same crossings bench, DRC and LVS of
the drawn core clean). It was not run further.

After three attempts the misses stand as listed, with 33.5 at ff, 1.32 V, 105 C on the present
core. The best attempt, the first, met every crossing at 39.6 or more but cost the calibration
over mismatch a sample. A law that is wide enough at the top and low enough at setting 0 needs
more range in the bank than 31 light units give at these sizes.

Third offset redesign attempt
-----------------------------

The third attempt resizes the latch NAND devices and retunes the fixed and unit capacitors. It
was simulated on the schematic core with estimated wire loads, not on a drawn core, because the
NAND cell of the layout script is drawn for the old widths and length. Every run below used
``--schematic`` with a cparasitic load on each NAND output for the wiring of the drawn core.

Four equal loads of 26 fF did not reproduce the drawn core. At setting 62 with the present sizes
they gave a gain_min of 45.8 at typical, against 41.3 on the extracted core (``signoff sim
signoff/lanta.toml tda_gain --corner typ``, with and without ``--schematic``). The extraction puts
about 3 fF more wiring on each heavy node than on its light twin, which adds to the built-in
offset. With the extracted value on each node (27.2 fF on QA1, 24.2 fF on QA2, 24.7 fF on QB1 and
27.7 fF on QB2) the same run gave 42.4, within 3% of the drawn core, so those loads were used for
every figure of this attempt. The setup still reads the gain at setting 0 high: 4.24 at typical
with the present sizes (``signoff sim signoff/lanta.toml tda_lin4 --corner typ --schematic``)
against 3.69 on the extracted core.

The proposed sizes follow the area law for the threshold mismatch. The NMOS move to 0.15 um and
the PMOS to 0.2 um, where the length mismatch of a PMOS falls from 2.4% to 0.86% of its current.
The edge NMOS stays narrower than the regenerative one, because its gate loads the last buffer
stage. With both NMOS at 10 um the edge into the core slowed, and Toff at setting 62 grew instead
of falling (development decks of the fixture at typical).

=====================================  ====================  ====================
Device                                 Drawn core            Proposed
=====================================  ====================  ====================
NAND, regenerative NMOS (XN1)          2 um by 0.13 um       10 um by 0.15 um
NAND, edge NMOS (XN2)                  2 um by 0.13 um       4 um by 0.15 um
NAND, regenerative PMOS (XP2)          1 um by 0.13 um       6 um by 0.2 um
NAND, restore PMOS (XP1)               1 um by 0.13 um       1.5 um by 0.2 um
Fixed heavy capacitor (XCA1, XCB2)     9.8 um square         12 um square
Fixed light capacitor (XCA2, XCB1)     1.15 um square        1.15 um square
Light unit capacitor                   1.92 um square        2.6 um square
Heavy unit capacitor                   1.15 um square        1.15 um square
=====================================  ====================  ====================

The offset figures come from ``signoff sim signoff/lanta.toml tda_offset --corner typ --samples 8
--at vdd=1.08 --at temp=-40 --schematic``. The latch share comes from the same command on a
development copy with ``mm_ok=0`` on every sg13_lv and cap_cmim instance outside the latch NAND
devices. The other shares were not run. The second attempt's figures are from the extracted core.

==================================  ================  ================
Figure, 1.08 V, -40 C, 8 samples    Second attempt    Third attempt
==================================  ================  ================
Offset sigma                        11.0 ps           2.05 ps
Share of the latch NAND devices     6.01 ps           1.18 ps
==================================  ================  ================

The eight samples lie between -3.51 ps and +3.03 ps, and none approaches Toff, so the shifts now
add almost linearly. The rest of the sigma, 1.68 ps in quadrature, belongs to the buffers, the
output stage and the banks. It is a little above the 1.52 ps that the buffers and the output
stage gave together in the second attempt, which fits the heavier edge inputs of the core, and
the buffers now lead.

The gains come from ``signoff sim signoff/lanta.toml tda_gain --corner CORNER --schematic`` and
``tda_lin4`` with the same options. Toff and tau come from a fit of equation 3.6 of the
programmable-gain thesis to the seven tda_gain points of each corner. At fast the points reach
2 ps against a Toff near 3 ps, and the fit leaves 0.25 ps of residual, so that Toff is the least
certain.

=========  ========  ==========  ========  ========  ==============  ===============
Corner     gain_min  races_lost  Toff      tau       ratio_dev_pct   Gain, setting 0
=========  ========  ==========  ========  ========  ==============  ===============
typ        53.9      0           8.2 ps    222 ps    0.57            3.82
slow       41.7      0           11.4 ps   238 ps    0.47            3.67
fast       95.9      0           2.9 ps    139 ps    0.70            3.73
slow_cold  37.5      0           15.1 ps   284 ps    0.62            4.07
=========  ========  ==========  ========  ========  ==============  ===============

Every amplifier row holds at the four corners, but the sizes are not ready to be drawn. The gain
at setting 62 now spreads by 2.6 times over the corners, against 1.4 times before, and fast
turns from the lowest corner into the highest. At fast, Toff is near 3 ps, so a latch whose own
offset exceeds 1 ps can lose a race within +-2 ps, and at slow_cold the gain is below the 38 of
the plan. The gain at setting 0 stays near the 3.8 budget except at slow_cold (4.07), and this
setup read it about 15% above the extracted core with the old sizes.

The energy was not run. The light units grow from 5.8 fF to 10.6 fF and the fixed heavy capacitor
from 146 fF to 218 fF, so the capacitance that the latches switch rises by about half (a count of
the capacitors, wiring and device loads, not a simulation). The 6 pJ row, at 5.71 pJ with the
drawn core, cannot absorb that without savings elsewhere.

A drawn version needs a NAND cell for the new devices, a unit array on the pitch of the larger
light unit, and a fresh extraction, since the wiring on each node will change. The light unit
must then be retuned on the extracted core, the spread of the gain over the corners narrowed so
that Toff at fast stays above 4 ps, the buffers' share measured again with the heavier edge
inputs, and the energy run at typical. The offset_sigma row stays pending.

Time step too small in the gain-32 read
---------------------------------------

On the extracted core, cal_check stopped with a time step too small at slow (1.282 us) and at
slow_cold (3.79 ns, during the supply ramp) in the sign-off run of ``.ci/run`` of commit cfe2ebc,
while typical and fast ran through. The slow stop comes 42 ns after the 0 ps reading at setting
62, when the controller lowers ARM and the heavy nodes are restored, and it fell at the same
time with a 1 Tohm shunt on every node and with a 1 ns maximum step; with the trapezoidal method
it came earlier, after a reading at setting 44. A relative tolerance of 1e-4 with the shunt ran
through at slow (code_error 0.47), and the shunt alone ran through at slow_cold (code_error
0.41), in ``signoff sim signoff/lanta.toml cal_check --corner slow,slow_cold`` on development
copies that differ only in the solver line. The cause of the stop was not found. cal_check
therefore repeats a run that stops this way under the next of three solver settings, and fails
when all three stop. The same shunt in the macro deck stopped its slow_cold run at 3.79 ns, so the
macro deck keeps the settings with which it ran through at every corner.

Rings deck after the buffer gained ARM
--------------------------------------

In the sign-off run of ``.ci/run`` of commit cfe2ebc every rings run stopped at once with "too few
parameters for subcircuit type lanta_inbuf", because the deck's buffer pair, which loads the
calibration outputs, still had the old port list without ARM. The deck now arms that pair with
the calibration select, as the controller does during launches, and the rings ran at the four
corners in the sign-off run of commit 14bbb60.

The stop at slow was looked at again with a development copy of cal_check that reads setting 62
alone: it stopped at 442.12 ns, again 2.12 ns after the inputs fall and 42 ns after the reading,
so the stop belongs to that setting and not to the run's length. Every node voltage of that run
(``.save all``) moved smoothly up to the last accepted point; there the losing nodes of both
latches were being restored through 0.58 V, and the next step, 0.4 ns, was cut 19 times by 8
without a node or device named as the cause. The stop fell at the same time with ``itl4=50``,
with ``vntol=1e-4 abstol=1e-10`` and with a sine reference clock, and 0.2 ns later with the
trapezoidal method; a relative tolerance of 5e-4 ran through. On the whole deck, 5e-4 ran through
at all four corners (code_error 0.80, 0.38, 0.18 and 0.42 at typ, slow, fast and slow_cold,
``signoff sim signoff/lanta.toml cal_check`` on a development copy that differs only in the
solver line), so cal_check now starts with 5e-4 and keeps the other two settings behind it. The
cause of the stop is still not known.

Whole-macro run time, second cut
--------------------------------

The CI run of commit 2c33727 took 37.4 minutes and 227 CPU-minutes. signoff starts its runs in the
order of the rows, so the four macro runs start last, once the other runs have left cores free,
and the wall time is about the other runs' CPU time over eight cores plus one macro run (16 to 17
minutes). To see where a macro run spends its time, a copy of the deck of commit d47d4cd with
``wrdata`` of every time point and ``rusage`` was run at typical: 14242 accepted points and 60321
iterations.
The reference clock's edges alone hold about 1.8 points a nanosecond; each reading costs about 540
points (250 as the line samples, 280 as ARM falls and the pair's inputs fall); the offset step's
four launches about 2300; and the 110 ns burst of 500 MHz clocks 5666, 40% of the run.

Trials on development copies at typical (``signoff sim`` of each copy): a sine reference clock
took the points to 12320 but the iterations only to 56706, and at slow_cold the run stopped with a
time step too small at 3.79 ns, during the supply ramp; a sine burst on top took the points to
10043 and the iterations to 54161; ``vntol=1e-4 abstol=1e-10`` left the iterations at 54384; the
trapezoidal method stopped with a time step too small as the burst began. None of these was
kept. The deck now spends less time instead: the pairs start at 0.60 us, 60 ns after the offset
step's CAL_DONE, and come 90 ns apart with the outputs read 60 ns after each pair; the burst
starts 2 ns after the last pair's inputs fall, while ARM is still low, so that its reading is
armed while the clocks run; and it lasts 80 ns, past that reading's release. The run ends at 1.18
us instead of 1.52 us. The burst now gives one reading instead of two, and the deck prints
whether ARM was low as the burst began (burst_arm_low_at_start) and when it rose
(burst_arm_ns). At the four corners the new deck gave the same codes as before at 5, +-50 and
+-200 ps, OVER at +-200 ps, and a held burst reading (``signoff sim signoff/lanta.toml macro``,
each corner), with code_error 0.24, 0.49, 0.08 and 0.39 at typ, slow, fast and slow_cold.

The rings deck reads each ring's period over one cycle, from the second rise to the third, and
runs three periods after the start instead of four, and the calibration ring runs 3 ns instead of
5 ns; at slow it gave a stage of 87.43 ps and a tap of 44.25 ps, against 87.5 ps and 44.2 ps
before. The two sign-off configurations now run side by side (``make check``), because the drawn
core's runs fit in the cores that the last macro runs leave idle.

Every configuration now asks ngspice for its KLU solver (``klu`` in the [spice] options). A copy
of the new macro deck at typical ran 50323 iterations to 11717 accepted points under both solvers,
in 905 s with KLU against 1003 s with the default sparse solver, the two runs side by side on the
same machine; tda_gain at typical gave the same gain (41.27) under both. ngspice's KLU does not
serve ``.noise``, so a deck that needs ``.noise`` will have to set the sparse solver itself.

The ``.ci/run`` of commit 3aa44c5 on a clean clone then failed: the macro run at slow_cold stopped
with a time step too small at 3.79 ns, during the supply ramp, as the stop that a 1 Tohm shunt and
a sine reference clock had caused before. At that time the supplies stand at 0.41 V, the
controller's reset outputs reach the blocks at the full 1.08 V through the output bridges, and
the line's and the output stage's outputs creep towards the input bridges' lower threshold; the
cause was again not named by ngspice. The same deck under the sparse solver had run through at
every corner, so the macro deck sets the sparse solver for itself (``.option sparse``, which
signoff keeps after the configuration's options), and the other benches keep KLU: in that run
cal_check gave the same code errors under KLU as under the sparse solver at all four corners,
and rings, energy and the amplifier benches met their rows. That run took 33.1 minutes and 190
CPU-minutes without the stopped macro run; its spec check took 31.6 minutes, of which the four
macro runs, started 15.3 minutes into it, took 14 to 14.5 minutes each.

The amplifier benches (tda_gain, tda_lin4, tda_offset) now give their transients a 200 ps step
instead of 50 ps. The step bounds the largest time step between edges, and the truncation error
control takes the edges themselves: tda_gain at typical gave a gain of 41.29 against 41.27 in 61 s
against 74 s (``signoff sim`` at typical; other runs shared the machine during both, so the
times are only a guide).

With these changes the ``.ci/run`` of commit 9fcebff on a clean clone with an empty HOME exited 0
after 33.6 minutes and 192.5 CPU-minutes (``/usr/bin/time -v``). The spec check took 32 minutes;
the four macro runs, on the sparse solver, started 14 to 16 minutes into it and took 14.2 to 16.2
minutes each, and cal_check took 9.5 to 10.0 minutes at every corner without a stopped run. The
CPU time is inside the plan's 200 CPU-minutes and the wall time is still over its 30 minutes.
Because signoff starts the macro runs after every other row's runs, the wall time is about the
other runs' CPU time over eight cores plus one macro run; reaching 30 minutes needs the macro run
or the runs before it about 4 minutes shorter, for example a lighter delay line or calibration
delay (their flip-flops and unit capacitors are most of the 2,700 transistors that each time step
evaluates), which was not tried.

Two cuts were tried and dropped. Leaving the +-6 and +-10 ps points out of tda_lin4 lowered the
ratio deviation over +-12 ps at typical from 0.65% to 0.59% (``signoff sim`` at typical on a
development copy), so one of the dropped points had been the worst, and the points stay. A search
for tda_offset that starts false position as soon as a bracket exists was compared with the
present one on the log law of equation 3.6 of the programmable-gain thesis (Toff of 12, 20 and 27
ps, offsets from -25 to 25 ps, a short script outside the repository): it took 4.2 to 5.2 runs a
sample on average against 4.8, so no gain, and the search stays.

Whole-macro run time, third cut
-------------------------------

The unit capacitors of the calibration delay were single kit devices repeated by subcircuit, 568
of the macro's 2,700 transistors. Each bit's units are now one kit device with m (the kit's
mismatch scales with m), which leaves 359 transistors in the calibration delay and 2,187 in the
macro. The macro deck at typical ran in 729 s against 893 s for the same deck before the change,
both started together on an idle machine, with the same figures (code_error 0.23792, ``signoff
sim`` at typical). cal_check and rings at typical gave the same figures as before.

The burst of the macro deck now starts 8 ns before the controller raises ARM again and holds 28
clock periods instead of 40, which still covers its reading's release. At typical and slow_cold
ARM rose 8.1 ns into the burst, the one reading was held, and every code was as before
(``signoff sim`` of the macro deck at each corner).

The energy bench's step bound went from 50 ps to 0.5 ns, which only fills the flat parts: 5.7049
pJ against 5.7059 pJ, in 374 s against 517 s with the other change above (both ``signoff sim`` at
typical, started together). The offset runs set a truncation bound of 1 after each reset: three
samples moved by at most 0.13 ps and ran in 60% of the time. The same bound in tda_gain and
tda_lin4 moved their figures too far (gain at setting 62 from 41.29 to 40.75, and the ratio
deviation of tda_lin4 from 0.62% to 7.5%, because its small-signal slope comes from a 1 ps
difference), so those benches keep 0.1.

Block characterisation for the model
------------------------------------

bench/lanta_char.py writes the model's parameter file. The amplifier chain runs one short
transient per point, three input skews a setting below setting 40 and four from there up, at
the nine settings 0, 8, ..., 56 and 62. One transient holding every launch was tried first: its
readings disagreed with the single runs at most settings, and a time measured late in a long
transient keeps fewer digits, so it was dropped. At typical the fitted gain ran from 3.66 at
setting 0 to 41.5 at setting 62, and Toff from 127 ps at setting 40 down to 30 ps at setting 62
(``signoff sim`` at typical of a development command bench that runs bench/lanta_char.py).
Up to setting 32 the chain shows no expansion within +-20 ps (it is slightly compressive), and the
fit ends at its largest Toff, 1000 ps, which the model reads as linear.

In a slow_cold mismatch sample the probe at +2.8 ps of setting 62 sat close to the sample's tie,
and the latches had not resolved when a 6 ns run ended. The runs now last 10 ns, an unresolved
point is left out, and the settings from 40 up take a probe on each side, so that three points
remain.

The line is characterised from one start edge, with START and STOP together: both half-stage
taps, the word at zero and DONE. A ring run took about 70 s of the line's 117 s (the development deck at typical), so the ring
periods follow from the stage delay, with the closing gate and the entry counted as 11 stage
delays, which the rings bench's 8-stage period at typical matches within 1% (1508.6 ps against
27 stages of 55.3 ps). The controller's tap comes from the difference of the two periods, so the
model's tap equals the start edge's. The calibration delay runs its launches and then its path P
ring in one transient. A characterisation takes about 6 minutes a corner.

Calibration on the model
------------------------

With the typical characterisation the model's calibration kept settings 2, 18, 37 and 56, whose
law gains are within 2.2% of 4, 8, 16 and 32, in 11.6 ms at 100 MHz and 10 s of Icarus time
(``signoff sim`` of cal_check at typical). The whole macro at setting 56 then read 2 ps 0.56
codes from the value that the tap delay gives, and its gain between 0 and 2 ps was within 0.7% of
the model's. The offset after calibration on the model is 0.37 ps at gain 4, against the stretch
row's 0.2 ps: the offset step reads the common edge in whole taps, and the chain's output offset
of 1.5 ps at setting 2 is a fifth of a tap at gain 4, so no launch leaves the zero word. The
controller was first written for a register write of CONTROL bit 0 only during its quiet phase;
cal_check loads the kept setting and enters measure mode directly, so bit 2 ends the calibration
as well.

Offset of the odd settings
--------------------------

The gain-32 read first wrote only the kept setting and judged the word against the macro's own
zero reading, which hid an offset that the stored codes did not correct. Judged as CODE with the
stored setting and offset against 32 x 2 ps over the tap, it read -1 against 1.46 at slow, 2.46
codes off (``signoff sim`` of cal_check at slow, commit 6c86e6e). The model had kept setting 55
with an offset of 0 taps. At an odd setting latch B holds one load unit more than latch A, and in
the amplifier fixture at slow setting 55 reads -120 ps at zero skew, where 54 and 56 read about
-1 ps, with a gain of 32 within +-4 ps. The odd offset grows from -28 ps at setting 1 to -162 ps
at setting 61 and moves with the units that switch (setting 31 reads -90 ps, 39 reads -80 ps),
so the law fitted at every eighth setting, whose offsets are interpolated, could not carry it.

The characterisation now runs one transient at zero skew at each odd setting in the same fixture
and netlist. With it the model's calibration kept the gain-32 codes 57 / -3 taps at typ, 55 / -3
at slow, 58 / 0 at fast and 50 / -1 at slow_cold, and CODE at +2 ps read 0.30, 0.54, 0.52 and
0.54 codes from 32 x 2 ps over the tap (``signoff sim`` of cal_check at each corner, commit
1b46619). The 31 transients add about 3 minutes a corner. Ending them at 6 ns instead of 10 ns
saved 3% of that time, because the latches' resolution takes it, and a relative tolerance of 1e-3
saved 40% but moved the odd offsets by up to 6 ps, so neither was kept.

The odd offsets also enter the offset after calibration, the stretch row. The offset is stored in
whole taps, and at gain 4 a tap is about 11 ps at the input at slow, so setting 3 with -34 ps of
output offset is left 2.5 ps off after its -1 tap (2.54 ps at slow, 0.37 ps at typ in the same
runs). The model agreement at slow is unchanged, 8.2%: the whole macro's gain between 0 and 2 ps
at setting 55 is 34.2, the fixture's 32.5 and the model's 31.4.

Size and run time of the calibration benches
--------------------------------------------

The controller with the power-up calibration synthesised to about 140,000 um2 with 1,463
flip-flops (yosys with the typical library). Sharing one ring counter, one adder and one
accumulator between the steps and keeping the bit weights as narrow changes from mid-code brought
it to 103,600 um2 with 855 flip-flops (the flow's synthesis) and the same results in ctrl_bench.
The stock flow then stopped in global routing with congestion (GRT-0116) on a 490 um die, after
4.7 CPU-minutes (``signoff sim`` of ctrl_flow on a development branch), so the flow is not in the
CI configuration. It routed the first controller (239 flip-flops, 270 um die) with 2.73 ns of
setup and 0.043 ns of hold slack in 4.4 to 5.0 CPU-minutes (``signoff sim`` of ctrl_flow, four
runs).

cal_mc characterises each of its ten mismatch samples: ``make cal-mc`` took 48 CPU-minutes (14.6
minutes on 4 cores). With the 168 CPU-minutes of the CI run of commit a935cbe that passes 200,
and because its rows come before those of the macro runs, it would also start them about 6
minutes later, past the 30-minute wall time. It runs outside CI. In that run 7 of the 10 samples
converged; in the other 3 the gain at setting 0 was 4.22 to 4.36, so gain 4 landed 5.5 to 9.0%
off and the controller set CAL_FAIL. A planted circuit fault aimed at a cal_check row would rerun cal_check at
the four corners, about 38 CPU-minutes, and is not planted for the same reason. A lighter delay
line would help both: its flip-flops are most of the macro's transistors.

Model agreement at the slow corners
-----------------------------------

cal_check at each corner (``signoff sim``, one corner a run) read 2 ps within 0.56, 0.16, 0.28
and 0.39 codes of the tap delay's value at typ, slow, fast and slow_cold, and the model's gain at
the kept gain-32 setting was within 0.7% of the whole macro's at typ and 1.5% at fast. At slow
and slow_cold the whole macro's gain between 0 and 2 ps was 34.2 and 34.5, against 31.4 and 31.7
in the model, 8.2% and 7.9% apart. Two causes were found. The first reading after measure mode
is entered is discarded by the controller, and the first cut of cal_check took the output offset
from it; it now reads zero skew a second time. At slow the whole macro reads -116 ps at zero skew,
about 3.5 ps of input offset that the amplifier fixture of the characterisation does not show
(its output offset at setting 56 is -0.4 ps), so the macro's readings sit on another part of the
law. The run's relative tolerance of 5e-4 adds to the gain: with 1e-4 the same decks gave 33.1
and 33.2 (5.2% and 4.5% from the model) in 43% more time. The offset is that of the odd setting
55, which the model now carries ('Offset of the odd settings'), and the gain row stays pending.

Lighter sampling flip-flops, tried
----------------------------------

The line's flip-flops (26 and 28 transistors) are most of the delay line's 1,278 transistors, so
two lighter flip-flops were compared with it in a development deck outside the repository: one
flip-flop driven from a tap-like inverter and clocked by a branch driver with seven more
flip-flops on it, with the D edge moved by bisection until the decision flipped, at typical. The
present flip-flop needs its D edge 44 ps before the clock for a rising D and 36 ps for a falling
one, 8 ps apart. A true single-phase flip-flop took a rising D up to 42 ps after the clock, because
its first stage can still pull its node low once the clock is high, and a falling D 38 ps before
it, 80 ps apart. A clocked-inverter master with a static slave was 24 to 62 ps apart with the
sizings tried, and only came to 8 ps with a 2.4 um input stack, which triples the load on each
tap and would miss the 45 ps tap budget at the slow corners. The present flip-flop stays.

Characterisation and calibration scripts
----------------------------------------

The first line deck read an all-zero word at zero skew: the stop latch of the replica line is
reset by a falling START, which a run starting from zero never gives, so the flip-flop clocks
never rose. The deck now gives a short START pulse before the measured edges. The first cal_check
deck wrote the kept setting at 70 ns, one clock edge before the controller's reset synchroniser
released it, and the write was lost, so the whole macro read at setting 0 with a gain of 3.8; the
writes now come at 80 and 120 ns, as in the macro deck. A mismatch sample's name with blanks in it
broke the corner line of the parameter file, which the model refused; the name is now one word.

The model calibration bench took the offset after calibration from the edges of the corrected zero
code, found by doubling the skew until the reading left zero. In two mismatch samples of a
development run the stored gain-32 offset was -16 taps, the zero code reached the clipped end of
the word, and the search never ended (both stopped by hand after 35 minutes). The search now ends
at the end of the law's range. The repeat of an odd setting that does not resolve at zero skew
first counted every odd setting that the repeat did not read as missing, which would have stopped
the characterisation of any such sample; a unit test with a stand-in deck covers it now.

The datasheet generator's first reading of the calibration's status (CAL_DONE, CAL_FAIL) took it
from run.log in each cal_check folder, as the test tree had it, but signoff writes a command
bench's output to command.log; in the sign-off run of commit 807226d (clean-clone CI) run.log was
not there and the generator would have stopped. The generator and its test tree now read
command.log, and a missing or garbled status line fails the generator.


Capture at every phase of ARM
-----------------------------

In measure mode ARM rises on CLK_REF, so an edge pair can come at any time after it. The capture
bench (bench/arm_phase.toml, ``make arm-phase``) runs the buffers, the extracted core and the
output stage, with START and STOP loaded by the line's entry gates and ARM, SEL_CAL and the bank
lines driven by sg13g2_buf_1 cells. Both inputs carry running clocks of 1 GHz or 500 MHz through
50 ohm with 15 ps edges, IN1 5 ps first, and ARM steps over one clock period in 25 ps steps at
settings 0 and 62. A reading counts as wrong when it lies more than 5% from the reading with ARM
1 ns ahead of the pair, or when an arm gives none.

ARM is low for 10 ns between arms, one CLK_REF cycle at 100 MHz. In the development tree below,
with ARM low for 2.5 ns the light nodes of the latches had not recharged at setting 62 (1.16 V
at typical) and every reading after the first was 48% off, and with 0.6 ns no STOP came after
the first arm. The clocks run from a period before each arm to two periods after it and rest
while ARM is low, which keeps the reset cheap. The configuration's tolerances are needed: with
reltol 1e-3 and trtol 7 the reference and the later readings of one run differed by up to 27% at
setting 0, where the same runs with the configuration's tolerances agreed within 0.7%. Each of
the 32 runs of a corner covers one eighth of a period with its own reference. The 32 runs at slow on the buffer of commit 03093d8 took 218 CPU-minutes on 8 cores
shared with another run of the same size, so the four corners take several CPU-hours and the bench runs outside CI.

On the buffer of commit 03093d8 at slow (``signoff sim bench/arm_phase.toml arm_phase --corner slow``,
commit 03093d8 with the bench) 39 of the 40 readings at 1 GHz and 21 of the 80 at 500 MHz were
wrong, at both settings, mostly by 81 to 99% and once at 1 GHz by a factor of 8. The other
corners were not run. The shared enable of the two entry gates rises several gate delays after
ARM, through the set NAND, the OPEN latch and an AND gate. An input that rises before it enters
as the enable's own edge, common to both paths, and one that rises just after meets a gate still
turning on.

A first mend was tried in a development tree and not landed. Each selected input passed a static
mux and a delay of eight inverting stages before the gate that ARM opens, and the arming logic
watches the mux output and the delayed copy. OPEN sets while ARM is high and both copies of both
inputs are low, so that the next edge at the gate is a whole delay away, or as both delayed
copies fall once ARM has been high during a delayed high level, so that it is a whole low phase
away. A buffer after the latch drives the gates' enable. In a development deck with one pair, in
a development tree of commit 03093d8, the enable reached 90% 193, 307, 129 and 298 ps after ARM at typ, slow, fast and slow_cold, the
delay was 369, 563, 252 and 517 ps, and the pins reached the core 0.59 ns after the edge at
typical against 0.13 ns. At slow (``signoff sim bench/arm_phase.toml`` in that tree) 31 of the
32 capture runs ended (the last was stopped for
time). 29 read every arm within 2% of the reference, and at 1 GHz with ARM on the clock edge one
arm read 5.2% off at setting 0 and 6.3% at setting 62. Three earlier cuts had failed there:

* A four-stage delay with only the first set term. The delayed copy stayed high into the next
  low phase of the mux output, the two were never low together at 1 GHz, and no arm gave a
  reading. The second term removed the need for that overlap.
* OPEN driving the gates directly. The term that had set it decided how stiff the enable was
  while the pair passed, and path B, 5 ps later, saw the enable move. Every reading at 1 GHz was
  7.6% off.
* Rise and fall of unequal strength in the mux and the delay. The high phase grew by 40 ps along
  the path and shrank the low phase left for the opening, and the readings at 1 GHz were 17 to
  37% off.

In the tree's sign-off run (``signoff run signoff/lanta.toml``, stopped once tda_gain, tda_lin4,
energy and rings had ended) the benches kept the gain at setting 62 (38.7 to 54.2) and the
gain-4 ratio (at most 1.5%), and the gain at setting 0 at slow_cold read 4.34 against 4.21. The
amplifier fixture raises ARM 0.5 ns before the pair, which on the buffer of commit 03093d8 fell inside
the opening at the slow corners: with ARM 0.95 ns ahead that buffer also reads 4.36 at
setting 0 at slow_cold (``signoff sim`` of tda_lin4 with that fixture in a development tree), so
the fixture's figures at the slow corners are taken on a partly open gate. The analog energy
per measurement rose from 5.70 to 6.43 pJ against the 6 pJ row, because the eight stages and
the stronger mux and merge gates switch, by estimate, about 90 fF more per path on each edge. That mend stayed out,
and the one below switches far less charge for the same margin. A delay of two long-channel
stages (0.6 um by 0.5 um) kept the margin over the opening but still drew 6.25 pJ (energy bench
at typ in a copy of that tree), and at 1 GHz
and slow read one of five arms 88% off and the others 3% off.

The mend that landed (commit f74a778) keeps the first mend's two set terms and buffered enable and
moves the switched charge to where the pins pay for it or where it is small. Each path has a
transmission-gate mux with its own select inverters, so the pin charges the mux node through the
gate, then a first inverter, seven light stages (1 um over 0.4 um at 0.13 um), a 1.4 um stage and
a 2 um stage. The gate that the buffered enable opens is a 1.5 um NAND, and after it a 2 um
inverter and a NOR-type hold stage with a 3 um edge device drive the unchanged last stage, so
only the last three stages are large. KEEP is a NOR of the hold stage's output and ARM inverted.
The first set term watches the pin, the fifth delay stage and the delayed copy. The second
watches an inverter on the seventh stage, which switches with the 1.4 um stage one stage ahead of
the delayed copy and keeps the shared arming gates off the delay.

In the development deck with one pair (buffers, extracted core and output stage, ARM from an
sg13g2_buf_1, commit f74a778's buffer) the enable reached 90% 157, 251, 105 and 253 ps after ARM
at typ, slow, fast and slow_cold, the delay from the first inverter to the gate was 290, 469, 189
and 470 ps (1.80 to 1.87 times the opening), and the pins reached the core 0.49, 0.77, 0.32 and
0.75 ns after the edge. A 100 ps high level at the pins left the delay 119 and 125 ps wide at typ
and fast and did not leave it at slow and slow_cold; 200 ps left it 226 to 233 ps wide at every
corner. With ARM raised while both pins were high, a low phase of 300 ps at the pins opened the
gates to half the supply 68 to 196 ps before the next edge reached them, and one of 250 ps 14 ps
before it at slow and 21 ps at slow_cold. A high level shorter than the gap between two of the
first set term's taps (six stages, about 0.26 ns at slow) can lie between them while all three
read low. The buffers' capture bar is therefore inputs high at least 0.3 ns and both low together
at least 0.3 ns, against the plan's 100 ps and 200 ps.

Cuts that failed on the way, each in a development deck:

* A static AOI22 mux with 1 um two-stacks. Its output took about 100 ps to fall at typical, and a
  100 ps high level did not leave the delay at any corner but fast. The transmission gate lets the
  pin drive the mux node.
* Two long-channel delay stages (0.5 um by 0.4 um). A 150 ps high level did not pass at slow and
  slow_cold.
* Delay stages with 0.2 um pmos (1 um over 0.5 um). A 100 ps high level at slow shrank to nothing
  by the third stage. At 0.13 um it passed, and in a cut with eleven stages it left the delay 61 ps
  wide with the nmos at 0.4 of the pmos against 35 ps at half.
* The hold folded into the gate, Y = not (delayed edge and enable, or KEEP), with a 4 um two-stack
  on the delayed edge. The edge then needed a tapered 4 um drive, and the buffers drew 0.73 pJ
  against 0.48 pJ before (split-supply development deck at typ). The small gate and the taper
  after it drew 0.68 pJ in that cut.
* One pair of select inverters for both muxes. A pin's edge coupled through the transmission
  gates' channels into the select line of the other path, and the gain at setting 62 fell to
  31.7, 29.6, 34.9 and 26.2 at typ, slow, fast and slow_cold (tda_gain in a development tree).
  With select inverters in each path the same run read 51.6 at slow_cold.
* The second set term through a light inverter on the delayed copy and a 1.5 um set gate. After
  a 200 ps low phase with ARM raised during the high level, OPEN reached half the supply at slow
  and fell back, and no edge was taken; at typical the enable rose 45 ps after the next edge had
  reached the gate. Taking the copy one stage earlier and a stronger latch and enable buffer
  opened the gates 58 and 104 ps ahead at typ and fast; slow and slow_cold needed the 300 ps above.
* The second set term on the 1.4 um stage's output itself, which then also drove the shared set
  gates. Those gates coupled one path's edge into the other path's delay: at slow and 1 GHz every
  arm after the reference read 12.7 ps at setting 0 and 130 ps at setting 62, against 23.2 and
  258.5 ps for the reference (capture bench, parts 1 and 2). A separate inverter now drives them.
* A first set term on the pin and the delayed copy alone. A high level shorter than the delay
  could lie inside it while both read low; the middle tap limits that to half the delay.

The buffers' energy per measurement in a split-supply development deck at typ (the energy
bench's stimulus with the buffers on their own supply, commit f74a778's buffer) is 0.703 pJ against 0.477 pJ before: the
delay 0.169, the arming logic 0.146, the hold stage 0.088, the last stage 0.077, the gate and its
inverter 0.069, the monitors 0.066, the enable 0.045, and the keep gates and the mux 0.043 pJ.

On this buffer the capture bench at slow (``signoff sim bench/arm_phase.toml arm_phase --corner
slow``, commit f74a778's circuits) read all 240 readings of its 32 runs, at 1 GHz and 500 MHz and
at settings 0 and 62, within 3.5% of each run's reference, and 11 of the 16 runs of 1 GHz clocks
at slow_cold read 55 readings within 1.5%; the remaining slow_cold runs were stopped for time, and
typ and fast were not run. Four runs at slow and 1 GHz took 4 to 5 minutes each side by side
with nothing else running; beside a CI run the 32 runs at slow took 7 to 28 minutes each.

In the clean-clone CI run of commit 8b6f635 the gain at setting 62 read 38.1 to 53.5, the gain-4
ratio at most 1.05%, the energy 5.93 pJ and the gain at setting 0 at slow_cold 4.32, so gain 4
lands 8.0% off there. That run failed for two reasons. The macro run at typ had not finished after
signoff's 30 minutes, beside capture runs on the same cores; the macro bench now has 60 minutes,
as cal_check does. In the offset bench one mismatch sample lay below -30 ps, outside the
bisection's bracket, and in another the false-position steps came within 0.01 ps of each other,
where the output skew jumped by 12 ps for 0.02 ps of input; the bench now bisects over +-60 ps
and stops a step within 0.05 ps of an end of its bracket, and all 30 samples then gave a value
(sigma 10.4 ps against 8.96 ps on the buffer of commit 03093d8). The model's agreement with the
whole macro at the gain-32 setting moved from within 1.6% at typ and fast to 6.7% and 7.7%: the
whole macro's gain at setting 57 at typ rose from 33.6 to 35.2, while the law fitted from the
amplifier fixture stayed at 32.8 to 33.1. The cause is not isolated. One candidate is the
buffer's longer path under the whole-macro deck's looser tolerances (a relative tolerance of
5e-4); a rerun of that deck at typ with the configuration's tolerances was started and stopped
for time before it ended.
