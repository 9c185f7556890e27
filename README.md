# CRISP

CRISP (Capacitive-Ratio Integrated Sizing Program) sizes nanowatt subthreshold amplifiers on IHP SG13G2 and emits what a chip team needs to sign one off: the netlist, the testbenches and the layout. Its first block is `stage4`, a gain-of-4 capacitive-feedback folded-cascode stage for a 1.2 V supply; the second is `stage16`, the same topology at a gain of 16, so far on its schematic only.

## Setting up and running

On a machine of the project's kind (ngspice 45, KLayout, Magic, netgen, the IHP SG13G2 kit under `PDK_ROOT`):

```
python3 -m venv .venv && .venv/bin/pip install -e ".[test]"
make          # emit the netlists, benches and signoff configurations from designs/, draw stage4's layout and LEF, run signoff on each block
make test     # the tests, the own layout checks, the gate-net quality, the hand model's comparison, signoff run on stage4 and stage16, then signoff/pending
```

`.ci/run` does both steps from a fresh clone.

The project needs the `signoff` command, which judges what the project builds: DRC, LVS, extraction and every row of the specification over corners and mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints.

## Layout of the repository

| Path | Holds |
|---|---|
| `crisp/` | the tool (`python -m crisp netlist|benches|symbol|config|check|margins|quality DESIGN`, `python -m crisp fits`, `python -m crisp compare`, `python -m crisp optimise DESIGN`), the hand model, the optimiser, the layout generator and the LEF script |
| `model/` | the device fits of the hand model, written by `make fits` |
| `designs/` | sizings, one file a block, and the optimiser's sizing of stage4 beside the hand-made one |
| `netlist/`, `benches/`, `lef/` | emitted netlists, decks and LEF, committed; `make update` renews them from `build/` |
| `xschem/` | each block's symbol, emitted by `python -m crisp symbol` and committed, and stage4's ac testbench schematic, which places the symbol |
| `rules/` | own layout checks in KLayout Python (`make guard-ring`, `make latchup`, `make wide-metal`), which read their GDS through `rules/check_input.py` |
| `signoff/` | configurations, emitted by `python -m crisp config` and committed; the locked limits; stage4's planted faults, which its configuration includes; `pending` |
| `doc/` | design notes: stage4, its layout, its gate-bias study, stage16, the hand model, the optimiser, the design review table, CI timing |
| `runs/` | small records of runs outside CI, each with the script that made it: the gate-bias study, mismatch draws, the crossing study, the review probes, the bench mutation study, the hand model's comparison, the optimiser's studies (`make optimise`) |
| `tests/` | tests, with `tests/cases/` for inputs written here and `tests/faults/` for the planted faults |

Everything built goes to `build/`, which is never committed.

## Python packages

`pyproject.toml` declares numpy, scipy, optuna, spicelib and matplotlib (the plot of the optimiser's log), with pytest for the tests. The ngspice runner in `crisp.simulate` calls ngspice directly in batch, one folder and one thread a run. The device sweeps of the hand model run through spicelib, which also reads their raw files.
