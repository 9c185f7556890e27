signoff run signoff/stage16.toml at d82219d, in a clone of the project, exit 1

```
signoff 1.6c: stage16 (analog, ihp-sg13g2); logs in build/signoff/stage16
PASS  lef          3 of 3 items passed, 0 s
PASS  lock         3 of 3 items passed, 0 s
PASS  rebuilt      11 of 11 items passed, 0 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 7 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
FAIL  spec         11 of 22 items passed, 495 s
        fail pending/supply_current: nothing fails under the pending row stage16:spec:supply_current: remove the row
        fail pending/gain: nothing fails under the pending row stage16:spec:gain: remove the row
        fail pending/bandwidth: nothing fails under the pending row stage16:spec:bandwidth: remove the row
        fail pending/phase_margin: nothing fails under the pending row stage16:spec:phase_margin: remove the row
        fail pending/thd: nothing fails under the pending row stage16:spec:thd: remove the row
        fail pending/offset: nothing fails under the pending row stage16:spec:offset: remove the row
        fail pending/supply_current_mismatch: nothing fails under the pending row stage16:spec:supply_current_mismatch: remove the row
        fail pending/out_settling: nothing fails under the pending row stage16:spec:out_settling: remove the row
        fail pending/gp_settling: nothing fails under the pending row stage16:spec:gp_settling: remove the row
        fail pending/gn_settling: nothing fails under the pending row stage16:spec:gn_settling: remove the row
        fail gain_mismatch: 15.6295 V/V (at least 15.68, at most 16.32) at ff_cold sample 20; 536 values from 15.63 to 15.872, 2 outside [open: stage16 has no layout yet; met on its schematic, worst 15.764 V/V at ff_cold sample 26 (runs/stage16/signoff/, at eb801ea)]
        note: stretch row noise, missed: 97.6987 uV (at most 40) at ff_hot; 7 values from 76.714 to 97.699, 7 outside
        note: stretch row psrr, met: 78.0315 dB (at least 40) at ff_hot; 7 values from 78.031 to 85.492
        note: stretch row area, missed: 42561.57 um2 (at most 40000) at the bounding box of stage16
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
figures: stage16.area_um2=42562
SIGNOFF FAIL stage16 (not signed off): 6 passed; failed: spec; not applicable: goals, faults
```
