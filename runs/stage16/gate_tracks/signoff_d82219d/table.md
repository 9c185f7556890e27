| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 303.75 | nA | ss_hot | 251.42 | 303.75 | met |
| closed-loop gain at 200 Hz | at least 15.68, at most 16.32 | 15.771 | V/V | ff_hot | 15.771 | 15.85 | met |
| closed-loop -3 dB bandwidth | at least 10 | 10.865 | kHz | ff_hot | 10.865 | 16.651 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.645 | deg | ff_cold | 88.645 | 88.785 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.23165 | % | ff_cold | 0.14168 | 0.23165 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -15.425 | mV | ff_hot, 3sigma of 40 samples | -15.425 | 9.6829 | met |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 97.699 | uV | ff_hot | 76.714 | 97.699 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 78.031 | dB | ff_hot | 78.031 | 85.492 | met (stretch) |
| layout area, bounding box | at most 40000 | 42562 | um2 | the bounding box of stage16 | 42562 | 42562 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 15.68, at most 16.32 | 15.63 | V/V | ff_cold sample 20 | 15.63 | 15.872 | missed |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 318.95 | nA | ss_hot sample 24 | 240.08 | 318.95 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.19626 | mV | ss_cold | 0.0051059 | 0.19626 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.0099022 | mV | ss_cold | 0.00032334 | 0.0099022 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.0099882 | mV | ss_cold | 0.00032613 | 0.0099882 | met |
