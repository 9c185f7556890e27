signoff run signoff/stage4.toml at d630f6b, in a clone of the project, exit 0

```
signoff 1.6c: stage4 (analog, ihp-sg13g2); logs in build/signoff/stage4
PASS  lock         3 of 3 items passed, 0 s
PASS  lef          3 of 3 items passed, 0 s
PASS  rebuilt      11 of 11 items passed, 0 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          1 of 1 items passed, 3 s
PASS  drc          1 of 1 items passed, 15 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         12 of 12 items passed, 366 s
        note: stretch row noise, missed: 119.692 uV (at most 40) at ff_hot; 7 values from 93.592 to 119.69, 7 outside
        note: stretch row psrr, met: 80.4261 dB (at least 40) at ff_hot; 7 values from 80.426 to 87.175
        note: stretch row area, missed: 42041.95 um2 (at most 40000) at the bounding box of stage4
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
PASS  faults       8 of 8 items passed, 626 s
figures: stage4.area_um2=42042
SIGNOFF PASS stage4: 8 passed; not applicable: goals
```
