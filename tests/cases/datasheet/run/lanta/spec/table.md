| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at the largest load code, inputs within +-2 ps | at least 36 | 38.5 |  | fast | 38.5 | 52 | met on the schematic |
| Latch decisions against the built-in offset at the largest load code, inputs within +-2 ps | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Output-to-input ratio against the small-signal gain at gain 4, inputs within +-8 ps | at most 10 | 1.9 | % | slow | 0.4 | 1.9 | met on the schematic |
| Input-referred offset before calibration, mismatch sigma at 1.08 V and -40 C | at most 0.8 | 1.5305 | ps | typ temp=-40 vdd=1.08, sigma of 12 samples | 1.5305 | 1.5305 | missed on the schematic |
| A 2 ps skew at gain 32 on transistors with the codes the model calibration finds, against the tap delay | at most 1 | 0.9 | codes | slow_cold | 0.2 | 0.9 | met on the schematic |
| Calibration on the model converges in every mismatch sample | at least 1 |  |  |  |  |  | not measured |
| Worst calibrated gain against its target of 4, 8, 16 or 32, in every mismatch sample | at most 5 |  | % |  |  |  | not measured |
| Model gain against extracted transistors at gain 32 | at most 5 | 4.1 | % | slow | 1 | 4.1 | met on the schematic |
| Input-referred offset after calibration, on the model | at most 0.2 |  | ps |  |  |  | not measured (stretch) |
| Energy of the analog blocks per measurement, calibration path idle | at most 6 | 5.6 | pJ | typ | 5.6 | 5.6 | met on the schematic |
| Tap delay over 32, the resolution at the highest gain | at most 1 | 1.39 | ps | slow_cold | 0.58 | 1.39 | missed on the schematic (stretch) |
| Whole macro, 5 ps through 50 ohm with 15 ps edges at the lowest gain, at typical | at most 1 | 0.24 | codes | typ | 0.24 | 0.24 | met on the schematic |
| Whole macro, 5 ps through 50 ohm with 15 ps edges at the lowest gain, at every corner | at most 1 | 0.49 | codes | slow | 0.08 | 0.49 | met on the schematic |
| Time from enable to the first full-swing edge of the slowest ring | at most 5 | 0.72 | ns | slow | 0.33 | 0.72 | met on the schematic |
| Failed self-checks of the controller bench around the model | at most 0 |  |  |  |  |  | not measured |
| Self-checks that the controller bench ran | at least 100 |  |  |  |  |  | not measured |
| Controller outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed controller | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the controller | at most 0 |  |  |  |  |  | not measured |
