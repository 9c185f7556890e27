signoff run signoff/stage4.toml on designs/stage4_optimised.toml, copied over designs/stage4.toml in a clone of 20f637a, exit 1

```
signoff 1.6c: stage4 (analog, ihp-sg13g2); logs in build/signoff/stage4
N/A   lock         there is no ../shared/lock, so nothing was compared
PASS  lef          3 of 3 items passed, 0 s
PASS  rebuilt      9 of 9 items passed, 0 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 15 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         12 of 12 items passed, 380 s
        note: stretch row noise, missed: 110.909 uV (at most 40) at ff_hot; 7 values from 86.963 to 110.91, 7 outside
        note: stretch row psrr, met: 82.0733 dB (at least 40) at ff_hot; 7 values from 82.073 to 93.144
        note: stretch row area, missed: 42459.34 um2 (at most 40000) at the bounding box of stage4
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
ERROR faults       6 of 8 items passed, 776 s
        error tail_width_doubled: patch exited with 1: 1 out of 1 hunk FAILED -- saving rejects to file designs/stage4.toml.rej; see build/signoff/stage4/faults/tail_width_doubled/patch.log
        error thermal_voltage_doubled: the command fails without the fault: make: *** [Makefile:79: model-check] Error 1; see build/signoff/stage4/faults/clean-d308e83b.log
figures: stage4.area_um2=42459
SIGNOFF FAIL stage4 (not signed off): 6 passed; failed: faults; not applicable: lock, goals
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 144.07 | nA | ss_hot | 114.28 | 144.07 | met |
| closed-loop gain at 200 Hz | at least 3.92, at most 4.08 | 3.9872 | V/V | ff_hot | 3.9872 | 3.99 | met |
| closed-loop -3 dB bandwidth | at least 10 | 13.151 | kHz | ff_hot | 13.151 | 18.869 | met |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.454 | deg | ss_cold | 88.454 | 88.883 | met |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.17033 | % | ss_hot | 0.13355 | 0.17033 | met |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -16.962 | mV | ff_hot, 3sigma of 40 samples | -16.962 | 10.343 | met |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 110.91 | uV | ff_hot | 86.963 | 110.91 | missed (stretch) |
| supply rejection at 1 kHz | at least 40 | 82.073 | dB | ff_hot | 82.073 | 93.144 | met (stretch) |
| layout area, bounding box | at most 40000 | 42459 | um2 | the bounding box of stage4 | 42459 | 42459 | missed (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 3.92, at most 4.08 | 3.9759 | V/V | ff_cold sample 7 | 3.9759 | 3.9936 | met |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 152.53 | nA | ss_hot sample 23 | 108 | 152.53 | met |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.040379 | mV | ff_cold | 0.012835 | 0.040379 | met |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.0071296 | mV | ss_cold | 0.0011995 | 0.0071296 | met |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.0071496 | mV | ss_cold | 0.0012142 | 0.0071496 | met |
