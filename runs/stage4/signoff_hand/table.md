| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 257.88 | nA | ss_hot | 218.5 | 257.88 | met |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 | 3.9701 | V/V | ff_hot | 3.9701 | 3.9843 | met |
| closed-loop -3 dB bandwidth | at least 10 | 22.483 | kHz | ff_hot | 22.483 | 35.71 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 89.542 | deg | ss_cold | 89.542 | 89.765 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.13951 | % | ss_cold | 0.11352 | 0.13951 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -14.988 | mV | ff_hot, 3sigma of 40 samples | -14.988 | 9.4053 | met |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 119.69 | uV | ff_hot | 93.592 | 119.69 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 80.426 | dB | ff_hot | 80.426 | 87.175 | met (stretch) |
| layout area, bounding box | at most 40000 | 42042 | um2 | the bounding box of stage4 | 42042 | 42042 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.9657 | V/V | ff_hot sample 8 | 3.9657 | 3.9869 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 268.6 | nA | ss_cold sample 35 | 210.02 | 268.6 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.082295 | mV | sf_cold | 0.023004 | 0.082295 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.0116 | mV | ss_cold | 0.0016878 | 0.0116 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.011648 | mV | ss_cold | 0.001731 | 0.011648 | met |
