signoff run signoff/stage4.toml at 0362a62, in a clone of the project, exit 1

Started from designs/stage4.toml at 0362a62. Change: replica sink of half the width, so half the replica current and the element's conductance.
Sizing: designs/stage4_noise_corner.toml copied over designs/stage4.toml, views rebuilt by make update.

```
signoff 1.6c: stage4 (analog, ihp-sg13g2); logs in build/signoff/stage4
PASS  lock         3 of 3 items passed, 0 s
PASS  rebuilt      11 of 11 items passed, 0 s
PASS  lef          3 of 3 items passed, 0 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          1 of 1 items passed, 6 s
PASS  drc          1 of 1 items passed, 8 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
FAIL  spec         10 of 12 items passed, 828 s
        fail offset: -20.63315 mV (at least -20, at most 20) at ff_hot, 3sigma of 40 samples; 14 values from -20.633 to 17.521, 1 outside
        fail out_settling: 3.63281 mV (at most 1) at sf_cold; 7 values from 0.057101 to 3.6328, 5 outside
        note: stretch row noise, missed: 77.1977 uV (at most 40) at ff_hot; 7 values from 49.41 to 77.198, 7 outside
        note: stretch row psrr, met: 88.8291 dB (at least 40) at ff_hot; 7 values from 88.829 to 93.966
        note: stretch row area, missed: 43425.33 um2 (at most 40000) at the bounding box of stage4
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
OPEN  faults       7 of 8 items passed, 584 s
        fail tail_width_doubled: no item of spec:supply_current went from pass to fail; see build/signoff/stage4/faults/tail_width_doubled [open: the doubled tail (7.54 um in two fingers) stays inside the supply current row on trial 249: 240.9 to 298.8 nA over the corners, worst ss_hot, against 350 nA (signoff sim op on the patched schematic at 904c510; the clean block draws 180.2 nA at ss_hot); the design is not made weaker to catch it]
figures: stage4.area_um2=43425
SIGNOFF FAIL stage4 (not signed off): 6 passed; failed: spec; open: faults; not applicable: goals
```
