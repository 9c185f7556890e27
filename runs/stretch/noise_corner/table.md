| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 178.89 | nA | ss_hot | 153.63 | 178.89 | met |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 | 3.991 | V/V | ff_hot | 3.991 | 3.9961 | met |
| closed-loop -3 dB bandwidth | at least 10 | 18.721 | kHz | ff_hot | 18.721 | 27.733 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.718 | deg | ss_cold | 88.718 | 89.119 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.10492 | % | ss_hot | 0.058507 | 0.10492 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -20.633 | mV | ff_hot, 3sigma of 40 samples | -20.633 | 17.521 | missed |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 77.198 | uV | ff_hot | 49.41 | 77.198 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 88.829 | dB | ff_hot | 88.829 | 93.966 | met (stretch) |
| layout area, bounding box | at most 40000 | 43425 | um2 | the bounding box of stage4 | 43425 | 43425 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.9886 | V/V | ff_hot sample 24 | 3.9886 | 3.9982 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 187.94 | nA | ss_hot sample 17 | 145.57 | 187.94 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 3.6328 | mV | sf_cold | 0.057101 | 3.6328 | missed |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.40777 | mV | sf_cold | 0.010902 | 0.40777 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.41005 | mV | sf_cold | 0.0094162 | 0.41005 | met |
