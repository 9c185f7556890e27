signoff run signoff/stage16.toml at cdf11c0, in a clone of the project, exit 0

```
signoff 1.6c: stage16 (analog, ihp-sg13g2); logs in build/signoff/stage16
PASS  lock         3 of 3 items passed, 0 s
        note: open as faults of signoff itself, and not yet confirmed on the locked list: crisp:tool:topvia2_outside
PASS  lef          3 of 3 items passed, 0 s
PASS  rebuilt      11 of 11 items passed, 0 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 11 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         12 of 12 items passed, 572 s
        note: stretch row noise, missed: 97.6859 uV (at most 40) at ff_hot; 7 values from 76.704 to 97.686, 7 outside
        note: stretch row psrr, met: 78.368 dB (at least 40) at ff_hot; 7 values from 78.368 to 86.113
        note: stretch row area, missed: 42862.97 um2 (at most 40000) at the bounding box of stage16
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
figures: stage16.area_um2=42863
SIGNOFF PASS stage16: 7 passed; not applicable: goals, faults
```
