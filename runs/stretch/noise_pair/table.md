| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 |  | nA |  |  |  | not measured |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 |  | V/V |  |  |  | not measured |
| closed-loop -3 dB bandwidth | at least 10 |  | kHz |  |  |  | not measured |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 |  | deg |  |  |  | not measured |
| THD at 0.7 Vpp output, 200 Hz | at most 1 |  | % |  |  |  | not measured |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -27.366 | mV | sf_cold, 3sigma of 40 samples | -27.366 | 21.915 | missed |
| input-referred noise, 1 Hz to 10 kHz | at most 40 |  | uV |  |  |  | not measured (stretch) |
| supply rejection at 1 kHz | at least 40 |  | dB |  |  |  | not measured (stretch) |
| layout area, bounding box | at most 40000 | 43751 | um2 | the bounding box of stage4 | 43751 | 43751 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.98 | V/V | ff_cold sample 6 | 3.98 | 3.998 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 186.27 | nA | ss_hot sample 10 | 147.25 | 186.27 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 |  | mV |  |  |  | not measured |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.03402 | mV | ss_cold | 0.00054002 | 0.03402 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.034194 | mV | ss_cold | 0.0005706 | 0.034194 | met |
