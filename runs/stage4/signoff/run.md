signoff run signoff/stage4.toml at d82219d, in a clone of the project, exit 0

```
signoff 1.6c: stage4 (analog, ihp-sg13g2); logs in build/signoff/stage4
PASS  lock         3 of 3 items passed, 0 s
PASS  rebuilt      11 of 11 items passed, 0 s
PASS  lef          3 of 3 items passed, 0 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 11 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         12 of 12 items passed, 439 s
        note: stretch row noise, missed: 91.6844 uV (at most 40) at ff_hot; 7 values from 62.913 to 91.684, 7 outside
        note: stretch row psrr, met: 88.5025 dB (at least 40) at ff_hot; 7 values from 88.502 to 93.988
        note: stretch row area, met: 36536.43 um2 (at most 40000) at the bounding box of stage4
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
OPEN  faults       7 of 8 items passed, 576 s
        fail tail_width_doubled: no item of spec:supply_current went from pass to fail; see build/signoff/stage4/faults/tail_width_doubled [open: the doubled tail (7.54 um in two fingers) stays inside the supply current row on trial 249: 240.9 to 298.8 nA over the corners, worst ss_hot, against 350 nA (signoff sim op on the patched schematic at eb801ea; the clean block draws 180.25 nA at ss_hot in the sign-off run at 0c32e0c); the design is not made weaker to catch it]
figures: stage4.area_um2=36536
SIGNOFF OPEN stage4 (not signed off): 7 passed; open: faults; not applicable: goals
```
