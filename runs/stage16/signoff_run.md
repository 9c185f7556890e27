signoff run signoff/stage16.toml at df0371b, exit 0

```
signoff 1.6c: stage16 (analog, ihp-sg13g2); logs in build/signoff/stage16
N/A   lvs          no cell has a layout yet, so no row of spec can be met
N/A   drc          no cell has a layout yet, so no row of spec can be met
N/A   pex          no cell has a layout yet, so no row of spec can be met
N/A   lef          no cell has a layout yet, so no row of spec can be met
PASS  lock         3 of 3 items passed, 0 s
PASS  rebuilt      9 of 9 items passed, 0 s
OPEN  spec         9 of 17 items passed, 128 s
        fail supply_current: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; its schematic meets the row at every corner (the stage16 note)]
        fail gain: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; its schematic meets the row at every corner (the stage16 note)]
        fail bandwidth: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; its schematic meets the row at every corner (the stage16 note)]
        fail phase_margin: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; its schematic meets the row at every corner (the stage16 note)]
        fail thd: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; its schematic meets the row at every corner (the stage16 note)]
        fail offset: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; its schematic meets the row at every corner (the stage16 note)]
        fail gain_mismatch: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; its schematic meets the row at every corner (the stage16 note)]
        fail supply_current_mismatch: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; its schematic meets the row at every corner (the stage16 note)]
        note: stretch row noise, missed on the schematic: 97.7459 uV (at most 40) at ff_hot; 7 values from 75.326 to 97.746, 7 outside
        note: stretch row psrr, met on the schematic: 84.1642 dB (at least 40) at ff_hot; 7 values from 84.164 to 96.437
        note: stretch row area, not measured: stage16 has no layout yet
        note: stretch row out_settling, met on the schematic: 0.155111 mV (at most 1) at ss_cold; 7 values from 0.0092928 to 0.15511
        note: stretch row gp_settling, met on the schematic: 0.00349737 mV (at most 1) at ss_cold; 7 values from 0.00037269 to 0.0034974
        note: stretch row gn_settling, met on the schematic: 0.00356337 mV (at most 1) at ss_cold; 7 values from 0.000376 to 0.0035634
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF OPEN stage16 (not signed off): 2 passed; open: spec; not applicable: drc, lvs, pex, lef, goals, faults
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current, reference current included | at most 350 | 303.7 | nA | ss_hot | 251.39 | 303.7 | met on the schematic |
| closed-loop gain at 200 Hz | at least 15.68, at most 16.32 | 15.815 | V/V | ff_hot | 15.815 | 15.892 | met on the schematic |
| closed-loop -3 dB bandwidth | at least 10 | 11.616 | kHz | ff_hot | 11.616 | 17.699 | met on the schematic |
| loop-gain phase margin, from a probe at the feedback pin | at least 55 | 88.764 | deg | ss_cold | 88.764 | 88.935 | met on the schematic |
| THD at 0.7 Vpp output, 200 Hz | at most 1 | 0.35257 | % | fs_hot | 0.098973 | 0.35257 | met on the schematic |
| output offset, mean plus and minus 3 sigma of 40 mismatch samples | at least -20, at most 20 | -17.867 | mV | ff_hot, 3sigma of 40 samples | -17.867 | 10.173 | met on the schematic |
| input-referred noise, 1 Hz to 10 kHz | at most 40 | 97.746 | uV | ff_hot | 75.326 | 97.746 | missed on the schematic (stretch) |
| supply rejection at 1 kHz | at least 40 | 84.164 | dB | ff_hot | 84.164 | 96.437 | met on the schematic (stretch) |
| layout area, bounding box | at most 40000 |  | um2 |  |  |  | not measured (stretch) |
| closed-loop gain at 200 Hz, every mismatch sample | at least 15.68, at most 16.32 | 15.764 | V/V | ff_cold sample 26 | 15.764 | 15.919 | met on the schematic |
| supply current with the reference current and any current out of vref, every mismatch sample | at most 350 | 317.28 | nA | ss_cold sample 6 | 239.81 | 317.28 | met on the schematic |
| drift of the cycle mean of out over the last 40 periods at 0.7 Vpp | at most 1 | 0.15511 | mV | ss_cold | 0.0092928 | 0.15511 | met on the schematic (stretch) |
| drift of the cycle mean of gp over the last 40 periods at 0.7 Vpp | at most 1 | 0.0034974 | mV | ss_cold | 0.00037269 | 0.0034974 | met on the schematic (stretch) |
| drift of the cycle mean of gn over the last 40 periods at 0.7 Vpp | at most 1 | 0.0035634 | mV | ss_cold | 0.000376 | 0.0035634 | met on the schematic (stretch) |

gate_bias bench of the same run, from each corner's run.log (gate drops in mV, fhp in Hz, unit in pF, conductance in pS):

```
tt: gp_drop = 2.92879 gn_drop = -3.14373 fhp = 10.948 unit_pf = 0.38656 conductance = 26.5908
ss_cold: gp_drop = 1.6099 gn_drop = -1.65619 fhp = 9.13296 unit_pf = 0.42489 conductance = 24.3819
ss_hot: gp_drop = 1.26157 gn_drop = -1.4369 fhp = 8.06449 unit_pf = 0.425052 conductance = 21.5376
ff_cold: gp_drop = 1.11954 gn_drop = -1.40371 fhp = 15.7272 unit_pf = 0.348103 conductance = 34.3985
ff_hot: gp_drop = -8.39077 gn_drop = 3.69816 fhp = 14.5885 unit_pf = 0.348235 conductance = 31.92
sf_cold: gp_drop = 2.37396 gn_drop = -2.51471 fhp = 13.6261 unit_pf = 0.386496 conductance = 33.09
fs_hot: gp_drop = 2.15455 gn_drop = -2.93497 fhp = 9.10814 unit_pf = 0.386643 conductance = 22.1269
```
