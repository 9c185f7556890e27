| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current of the whole chain, reference current and select inputs included | at most 1400 | 762.53 | nA | ss_hot sel=2 | 660.87 | 762.53 | met on the schematic |
| closed-loop gain at 200 Hz against 4 to the power sel | at least -2, at most 2 | -1.362 | % | ff_hot sel=4 | -1.362 | -0.21727 | met on the schematic |
| closed-loop -3 dB bandwidth from in to out | at least 10 | 13.506 | kHz | ff_hot sel=4 | 13.506 | 27.479 | met on the schematic |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.31681 | % | ss_cold sel=3 | 0.10822 | 0.31681 | met on the schematic |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 |  | mV |  |  |  | not measured |
| closed-loop gain at 200 Hz against 256, every one of 40 mismatch samples | at least -2, at most 2 |  | % |  |  |  | not measured |
| time from a change of sel between adjacent settings, up and down, to the output staying within 1 mV of its final level, input at rest; the worst change | at most 100 | 0 | us | tt | 0 | 0 | met on the schematic |
| input-referred noise, 1 Hz to 10 kHz, at the setting of 256 | at most 40 | 646.07 | uV | ff_cold sel=4 | 191.94 | 646.07 | missed on the schematic (stretch) |
| supply rejection at 1 kHz at the setting of 256 | at least 40 | 88.171 | dB | ff_hot sel=4 | 88.171 | 103.05 | met on the schematic (stretch) |
| layout area, bounding box | at most 160000 |  | um2 |  |  |  | not measured (stretch) |
