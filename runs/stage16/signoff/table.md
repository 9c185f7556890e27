| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 303.75 | nA | ss_hot | 251.42 | 303.75 | met |
| closed-loop gain at 200 Hz | at least 15.68, at most 16.32 | 15.821 | V/V | ff_hot | 15.821 | 15.893 | met |
| closed-loop -3 dB bandwidth | at least 10 | 10.798 | kHz | ff_hot | 10.798 | 16.567 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.68 | deg | ss_cold | 88.68 | 88.841 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.19437 | % | ff_hot | 0.095783 | 0.19437 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -18.132 | mV | ff_hot, 3sigma of 40 samples | -18.132 | 12.746 | met |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 97.686 | uV | ff_hot | 76.704 | 97.686 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 78.368 | dB | ff_hot | 78.368 | 86.113 | met (stretch) |
| layout area, bounding box | at most 40000 | 42863 | um2 | the bounding box of stage16 | 42863 | 42863 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 15.68, at most 16.32 | 15.763 | V/V | ff_cold sample 34 | 15.763 | 15.914 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 318.83 | nA | ss_cold sample 36 | 242.83 | 318.83 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.22166 | mV | ss_cold | 0.014066 | 0.22166 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.0067825 | mV | ss_cold | 0.00017165 | 0.0067825 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.006845 | mV | ss_cold | 0.00017471 | 0.006845 | met |
