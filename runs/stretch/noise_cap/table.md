| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 180.25 | nA | ss_hot | 154.97 | 180.25 | met |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 | 3.9906 | V/V | ff_hot | 3.9906 | 3.9952 | met |
| closed-loop -3 dB bandwidth | at least 10 | 12.632 | kHz | ff_hot | 12.632 | 18.06 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 89.191 | deg | ss_cold | 89.191 | 89.447 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.08384 | % | ff_cold | 0.070785 | 0.08384 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -10.725 | mV | ff_hot, 3sigma of 40 samples | -10.725 | 7.6643 | met |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 65.136 | uV | ff_hot | 48.22 | 65.136 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 70.813 | dB | ff_cold | 70.813 | 72.701 | met (stretch) |
| layout area, bounding box | at most 40000 | 72357 | um2 | the bounding box of stage4 | 72357 | 72357 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.9876 | V/V | ff_hot sample 14 | 3.9876 | 3.9967 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 185.57 | nA | ss_hot sample 23 | 148.69 | 185.57 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.5199 | mV | sf_cold | 0.0038758 | 0.5199 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 |  | mV |  |  |  | not measured |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 |  | mV |  |  |  | not measured |
