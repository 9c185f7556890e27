signoff run signoff/pga.toml at 33e6c79, in a clone of the project, exit 0

```
signoff 1.6c: pga (analog, ihp-sg13g2); logs in build/signoff/pga
N/A   pex          no cell has a layout yet, so no row of spec can be met
N/A   drc          no cell has a layout yet, so no row of spec can be met
N/A   lvs          no cell has a layout yet, so no row of spec can be met
N/A   lef          no cell has a layout yet, so no row of spec can be met
PASS  lock         3 of 3 items passed, 0 s
        note: open as faults of signoff itself, and not yet confirmed on the locked list: crisp:tool:topvia2_outside
PASS  rebuilt      9 of 9 items passed, 0 s
OPEN  spec         6 of 15 items passed, 1301 s
        fail supply_current: pga has no layout yet; met on the schematic [open: judged on the schematic until the chain has a layout; met there, 762.5 nA at worst (ss_hot) against 1400 nA (runs/pga/signoff/, at 216fdba)]
        fail gain_error: pga has no layout yet; met on the schematic [open: judged on the schematic until the chain has a layout; met there, -1.362% at worst (ff_hot, setting 4) against 2% (runs/pga/signoff/, at 216fdba)]
        fail bandwidth: pga has no layout yet; met on the schematic [open: judged on the schematic until the chain has a layout; met there, 13.51 kHz at least (ff_hot, setting 4) against 10 kHz (runs/pga/signoff/, at 216fdba)]
        fail thd: pga has no layout yet; met on the schematic [open: judged on the schematic until the chain has a layout; met there in runs of our own, 0.12% to 0.30% at settings 1 and 2 at tt, ss_cold and ff_hot with the bench's 1 us step (runs/pga/thd_fine_step/), and 0.317% at worst at settings 3 and 4 (runs/pga/signoff/, at 216fdba)]
        fail offset: pga has no layout yet; not measured [open: not measured on the schematic: 61 of the 240 mismatch samples of the op bench find no operating point with stage4's top plates on the gate nodes of four cells (runs/pga/signoff/, at 216fdba; runs/pga/solver/count.txt)]
        error offset/schematic: 61 of 240 runs gave no value: at ff_hot sel=1 sample 21, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/signoff/pga/spec/op/ff_hot_sel_1_sample_21/run.log [open: not measured on the schematic: 61 of the 240 mismatch samples of the op bench find no operating point (runs/pga/signoff/, at 216fdba; runs/pga/solver/count.txt)]
        fail gain_error_mismatch: pga has no layout yet; not measured [open: not measured on the schematic: 17 of the 80 mismatch samples of the ac bench find no operating point (runs/pga/signoff/, at 216fdba); our own draw of seeds 2001 to 2040 reaches -2.17% at ff_cold in a sample that solves, against 2% (runs/pga/budget/gain_budget.txt)]
        error gain_error_mismatch/schematic: 17 of 80 runs gave no value: at ff_cold sel=4 sample 6, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/signoff/pga/spec/ac/ff_cold_sel_4_sample_6/run.log [open: not measured on the schematic: 17 of the 80 mismatch samples of the ac bench find no operating point (runs/pga/signoff/, at 216fdba)]
        fail switch_settling: pga has no layout yet; met on the schematic [open: judged on the schematic until the chain has a layout; met there, 0 us at every corner without mismatch against 100 us (runs/pga/signoff/, at 216fdba), and 16 us at most in three mismatch samples of our own at ff_hot (runs/pga/switch_check/)]
        note: offset: each stage is coupled to the next through capacitors, so the output offset at a setting is the offset of its last stage, which that stage's own sign-off holds at all seven corners; settings 2 and 3 pass the same cells through the same multiplexer as 4, and these three corners give stage4's largest offsets in its sign-off run
        note: gain_error_mismatch: the errors of the four stages add at 256, and stage4's gain over mismatch is lowest at ff_cold and ff_hot in its sign-off run
        note: stretch row noise, missed on the schematic: 646.065 uV (at most 40) at ff_cold sel=4; 7 values from 191.94 to 646.07, 7 outside
        note: stretch row psrr, met on the schematic: 88.1711 dB (at least 40) at ff_hot sel=4; 7 values from 88.171 to 103.05
        note: stretch row area, not measured: pga has no layout yet
        note: bench op: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF OPEN pga (not signed off): 2 passed; open: spec; not applicable: drc, lvs, pex, lef, goals, faults
```
