| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 180.25 | nA | ss_hot | 154.97 | 180.25 | met |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 | 3.9874 | V/V | ff_cold | 3.9874 | 3.992 | met |
| closed-loop -3 dB bandwidth | at least 10 | 18.759 | kHz | ff_hot | 18.759 | 27.794 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.721 | deg | ss_cold | 88.721 | 89.12 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.1609 | % | ff_cold | 0.12176 | 0.1609 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -13.016 | mV | ff_hot, 3sigma of 40 samples | -13.016 | 9.9266 | met |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 91.695 | uV | ff_hot | 62.921 | 91.695 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 88.503 | dB | ff_hot | 88.503 | 93.997 | met (stretch) |
| layout area, bounding box | at most 40000 | 43425 | um2 | the bounding box of stage4 | 43425 | 43425 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.9766 | V/V | ff_cold sample 25 | 3.9766 | 3.9954 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 189.36 | nA | ss_hot sample 17 | 146.9 | 189.36 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.052089 | mV | sf_cold | 0.00072019 | 0.052089 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.0045064 | mV | sf_cold | 0.00010455 | 0.0045064 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.0045234 | mV | sf_cold | 0.0001037 | 0.0045234 | met |
