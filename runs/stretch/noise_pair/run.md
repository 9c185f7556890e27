signoff run signoff/stage4.toml at 097b345, in a clone of the project, exit 1

Started from designs/stage4.toml at 097b345. Change: input pair of four times the gate area, 5.68 um by 5.69 um in two fingers.
Sizing: designs/stage4_noise_pair.toml copied over designs/stage4.toml, views rebuilt by make update.

```
signoff 1.6c: stage4 (analog, ihp-sg13g2); logs in build/signoff/stage4
PASS  lock         3 of 3 items passed, 0 s
PASS  lef          3 of 3 items passed, 0 s
PASS  rebuilt      11 of 11 items passed, 0 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          1 of 1 items passed, 4 s
PASS  drc          1 of 1 items passed, 8 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
FAIL  spec         11 of 12 items passed, 864 s
        fail offset: -30.09359 mV (at least -20, at most 20) at sf_cold, 3sigma of 40 samples; 14 values from -30.094 to 28.411, 5 outside
        note: stretch row noise, missed: 107.213 uV (at most 40) at ff_hot; 7 values from 60.009 to 107.21, 7 outside
        note: stretch row psrr, met: 89.1072 dB (at least 40) at ff_hot; 7 values from 89.107 to 95.611
        note: stretch row area, met: 36862.5 um2 (at most 40000) at the bounding box of stage4
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
OPEN  faults       7 of 8 items passed, 589 s
        fail tail_width_doubled: no item of spec:supply_current went from pass to fail; see build/signoff/stage4/faults/tail_width_doubled [open: the doubled tail (7.54 um in two fingers) stays inside the supply current row on trial 249: 240.9 to 298.8 nA over the corners, worst ss_hot, against 350 nA (signoff sim op on the patched schematic at 904c510; the clean block draws 180.2 nA at ss_hot); the design is not made weaker to catch it]
figures: stage4.area_um2=36863
SIGNOFF FAIL stage4 (not signed off): 6 passed; failed: spec; open: faults; not applicable: goals
```
