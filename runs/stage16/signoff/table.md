| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 303.7 | nA | ss_hot | 251.39 | 303.7 | met on the schematic |
| closed-loop gain at 200 Hz | at least 15.68, at most 16.32 | 15.815 | V/V | ff_hot | 15.815 | 15.892 | met on the schematic |
| closed-loop -3 dB bandwidth | at least 10 | 11.616 | kHz | ff_hot | 11.616 | 17.699 | met on the schematic |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.764 | deg | ss_cold | 88.764 | 88.935 | met on the schematic |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.35257 | % | fs_hot | 0.09897 | 0.35257 | met on the schematic |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -17.867 | mV | ff_hot, 3sigma of 40 samples | -17.867 | 10.176 | met on the schematic |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 97.746 | uV | ff_hot | 75.326 | 97.746 | missed on the schematic (stretch) |
| supply rejection at 1 kHz | at least 40 | 84.164 | dB | ff_hot | 84.164 | 96.436 | met on the schematic (stretch) |
| layout area, bounding box | at most 40000 |  | um2 |  |  |  | not measured (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 15.68, at most 16.32 | 15.764 | V/V | ff_cold sample 26 | 15.764 | 15.919 | met on the schematic |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 317.28 | nA | ss_cold sample 6 | 239.81 | 317.28 | met on the schematic |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.15379 | mV | ss_cold | 0.0096372 | 0.15379 | met on the schematic |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.0034124 | mV | ss_cold | 0.00035696 | 0.0034124 | met on the schematic |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.0034783 | mV | ss_cold | 0.00036063 | 0.0034783 | met on the schematic |
