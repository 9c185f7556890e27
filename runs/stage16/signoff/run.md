signoff run signoff/stage16.toml at eb801ea, in a clone of the project, exit 0

```
signoff 1.6c: stage16 (analog, ihp-sg13g2); logs in build/signoff/stage16
N/A   lef          no cell has a layout yet, so no row of spec can be met
N/A   drc          no cell has a layout yet, so no row of spec can be met
N/A   pex          no cell has a layout yet, so no row of spec can be met
N/A   lvs          no cell has a layout yet, so no row of spec can be met
PASS  rebuilt      10 of 10 items passed, 0 s
PASS  lock         3 of 3 items passed, 0 s
OPEN  spec         12 of 23 items passed, 222 s
        fail supply_current: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 303.7 nA at ss_hot (runs/stage16/signoff/, at d630f6b)]
        fail gain: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 15.815 V/V at ff_hot (runs/stage16/signoff/, at d630f6b)]
        fail bandwidth: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 11.62 kHz at ff_hot (runs/stage16/signoff/, at d630f6b)]
        fail phase_margin: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 88.8 deg at ss_cold (runs/stage16/signoff/, at d630f6b)]
        fail thd: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 0.353 % at fs_hot (runs/stage16/signoff/, at d630f6b)]
        fail offset: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst -17.867 mV at ff_hot, 3sigma of 40 samples (runs/stage16/signoff/, at d630f6b)]
        fail gain_mismatch: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 15.764 V/V at ff_cold sample 26 (runs/stage16/signoff/, at d630f6b)]
        fail supply_current_mismatch: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 317.3 nA at ss_cold sample 6 (runs/stage16/signoff/, at d630f6b)]
        fail out_settling: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 0.155 mV at ss_cold (runs/stage16/signoff/, at d630f6b)]
        fail gp_settling: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 0.003 mV at ss_cold (runs/stage16/signoff/, at d630f6b)]
        fail gn_settling: stage16 has no layout yet; met on the schematic [open: stage16 has no layout yet; met on its schematic, worst 0.004 mV at ss_cold (runs/stage16/signoff/, at d630f6b)]
        note: stretch row noise, missed on the schematic: 97.7459 uV (at most 40) at ff_hot; 7 values from 75.326 to 97.746, 7 outside
        note: stretch row psrr, met on the schematic: 84.1642 dB (at least 40) at ff_hot; 7 values from 84.164 to 96.436
        note: stretch row area, not measured: stage16 has no layout yet
        note: decks with kit devices that are in no layout: gate_bias (1)
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF OPEN stage16 (not signed off): 2 passed; open: spec; not applicable: drc, lvs, pex, lef, goals, faults
```
