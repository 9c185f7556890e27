signoff run signoff/stage4.toml at 0362a62, in a clone of the project, exit 1

Started from designs/stage4.toml at 0362a62. Change: input pair of four times the gate area, 5.68 um by 5.69 um in two fingers.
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
FAIL  spec         5 of 12 items passed, 974 s
        error supply_current: 1 of 7 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/signoff/stage4/spec/op/ss_cold/run.log
        error gain: 1 of 7 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/signoff/stage4/spec/ac/ss_cold/run.log
        error bandwidth: 1 of 7 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/signoff/stage4/spec/ac/ss_cold/run.log
        error phase_margin: 1 of 7 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 5 more; see build/signoff/stage4/spec/loop/ss_cold/run.log
        error thd: 1 of 7 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/stage4/spec/tran/ss_cold/run.log
        fail offset: -27.3663 mV (at least -20, at most 20) at sf_cold, 3sigma of 40 samples; 14 values from -27.366 to 21.915, 4 outside
        error out_settling: 1 of 7 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/stage4/spec/tran/ss_cold/run.log
        note: stretch row noise, not measured: 1 of 7 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/signoff/stage4/spec/noise/ss_cold/run.log
        note: stretch row psrr, not measured: 1 of 7 runs gave no value: at ss_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/signoff/stage4/spec/psrr/ss_cold/run.log
        note: stretch row area, missed: 43751.4 um2 (at most 40000) at the bounding box of stage4
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
FAIL  faults       4 of 8 items passed, 628 s
        fail feedback_unit_open_gain: spec:gain fails without the fault too, so it can catch nothing: list stage4:faults:feedback_unit_open_gain as pending until it passes
        fail pseudoresistor_shorted_gain: spec:gain fails without the fault too, so it can catch nothing: list stage4:faults:pseudoresistor_shorted_gain as pending until it passes
        fail pseudoresistor_shorted_thd: spec:thd fails without the fault too, so it can catch nothing: list stage4:faults:pseudoresistor_shorted_thd as pending until it passes
        fail tail_width_doubled: spec:supply_current fails without the fault too, so it can catch nothing: list stage4:faults:tail_width_doubled as pending until it passes [open: the doubled tail (7.54 um in two fingers) stays inside the supply current row on trial 249: 240.9 to 298.8 nA over the corners, worst ss_hot, against 350 nA (signoff sim op on the patched schematic at 904c510; the clean block draws 180.2 nA at ss_hot); the design is not made weaker to catch it]
figures: stage4.area_um2=43751
SIGNOFF FAIL stage4 (not signed off): 6 passed; failed: spec, faults; not applicable: goals
```
