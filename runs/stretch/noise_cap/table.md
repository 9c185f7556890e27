| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 180.25 | nA | ss_hot | 154.97 | 180.25 | met |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 | 3.9906 | V/V | ff_hot | 3.9906 | 3.9952 | met |
| closed-loop -3 dB bandwidth | at least 10 | 12.646 | kHz | ff_hot | 12.646 | 18.076 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 89.191 | deg | ss_cold | 89.191 | 89.446 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.083883 | % | ff_cold | 0.070825 | 0.083883 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -14.354 | mV | ff_hot, 3sigma of 40 samples | -14.354 | 8.8717 | met |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 65.122 | uV | ff_hot | 48.211 | 65.122 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 70.814 | dB | ff_cold | 70.814 | 72.701 | met (stretch) |
| layout area, bounding box | at most 40000 | 55584 | um2 | the bounding box of stage4 | 55584 | 55584 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.9874 | V/V | ff_hot sample 17 | 3.9874 | 3.997 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 188.45 | nA | ss_cold sample 40 | 150.03 | 188.45 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.52417 | mV | sf_cold | 0.0015024 | 0.52417 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.041946 | mV | sf_cold | 0.0020948 | 0.041946 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.042125 | mV | sf_cold | 0.0020026 | 0.042125 | met |
