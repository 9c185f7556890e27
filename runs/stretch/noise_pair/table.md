| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 180.2 | nA | ss_hot | 154.9 | 180.2 | met |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 | 3.9887 | V/V | ff_hot | 3.9887 | 3.9927 | met |
| closed-loop -3 dB bandwidth | at least 10 | 18.316 | kHz | ff_hot | 18.316 | 27.032 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.469 | deg | ss_cold | 88.469 | 88.957 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.42935 | % | ff_hot | 0.10769 | 0.42935 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -30.094 | mV | sf_cold, 3sigma of 40 samples | -30.094 | 28.411 | missed |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 107.21 | uV | ff_hot | 60.009 | 107.21 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 89.107 | dB | ff_hot | 89.107 | 95.611 | met (stretch) |
| layout area, bounding box | at most 40000 | 36863 | um2 | the bounding box of stage4 | 36863 | 36863 | met (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.978 | V/V | ff_cold sample 40 | 3.978 | 3.9962 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 186.35 | nA | ss_hot sample 22 | 146.06 | 186.35 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.27842 | mV | ss_cold | 0.0048537 | 0.27842 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.034269 | mV | ss_cold | 0.00089793 | 0.034269 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.034441 | mV | ss_cold | 0.00092342 | 0.034441 | met |
