| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 180.25 | nA | ss_hot | 154.97 | 180.25 | met |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 | 3.9873 | V/V | ff_cold | 3.9873 | 3.9919 | met |
| closed-loop -3 dB bandwidth | at least 10 | 18.777 | kHz | ff_hot | 18.777 | 27.818 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.72 | deg | ss_cold | 88.72 | 89.119 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.16101 | % | ff_cold | 0.12181 | 0.16101 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -9.9672 | mV | ff_hot, 3sigma of 40 samples | -9.9672 | 8.3185 | met |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 91.684 | uV | ff_hot | 62.913 | 91.684 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 88.502 | dB | ff_hot | 88.502 | 93.988 | met (stretch) |
| layout area, bounding box | at most 40000 | 36536 | um2 | the bounding box of stage4 | 36536 | 36536 | met (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.982 | V/V | ff_cold sample 38 | 3.982 | 3.9969 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 185.49 | nA | ss_hot sample 39 | 146.07 | 185.49 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.049538 | mV | sf_cold | 0.00054757 | 0.049538 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.0040022 | mV | sf_cold | 0.00013367 | 0.0040022 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.0040188 | mV | sf_cold | 0.00013657 | 0.0040188 | met |
