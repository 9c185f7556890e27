# CRISP

CRISP (Capacitive-Ratio Integrated Sizing Program) sizes nanowatt subthreshold amplifiers on IHP SG13G2 and emits what a chip team needs to sign one off: the netlist, the testbenches and the layout. Its first block is `stage4`, a gain-of-4 capacitive-feedback folded-cascode stage for a 1.2 V supply; the second is `stage16`, the same topology at a gain of 16. Both are laid out. stage16 is signed off, and stage4 is open only on a planted fault that `signoff/pending` lists. The third, `pga`, chains four stage4 cells with a 4:1 multiplexer for gains of 4, 16, 64 and 256. It has no layout yet and is judged on its schematic. Every row of the chain stands in `signoff/pending`, with its figure on the schematic or the reason it has none, so `signoff run signoff/pga.toml` ends SIGNOFF OPEN.

## Setting up and running

On a machine of the project's kind (ngspice 45, KLayout, Magic, netgen, xschem, the IHP SG13G2 kit under `PDK_ROOT`):

```
python3 -m venv .venv && .venv/bin/pip install -e ".[test]"
make          # emit the netlists, benches and signoff configurations from designs/, draw the layouts and LEF, run signoff on each block
make test     # the tests, the own layout checks, the gate-net quality, the hand model's comparison, the behavioural model's check, signoff run on every block, then signoff/pending
```

`.ci/run` does both steps from a fresh clone.

The project needs the `signoff` command, which judges what the project builds: DRC, LVS, extraction and every row of the specification over corners and mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints.

### Blocks

`blocks.toml` says what each block is: whether it has a layout, and which further files its signoff configuration includes (stage4's planted faults). The Makefile and `python -m crisp config` both read it. A block without a layout is held to every row on its schematic. A sizing file holds only the sizing, because the optimiser writes sizing files.

### Emitting the committed views

The netlists, benches, symbols, signoff configurations and LEF are generated and committed. Each of these commands writes the committed file from its sizing, so on a clean checkout it leaves `git status` clean:

```
python -m crisp netlist designs/stage4.toml      # netlist/stage4.spice
python -m crisp benches designs/stage4.toml      # benches/stage4/*.sp
python -m crisp symbol designs/stage4.toml       # xschem/stage4.sym
python -m crisp config designs/stage4.toml       # signoff/stage4.toml
python -m crisp netlist designs/stage16.toml
python -m crisp benches designs/stage16.toml
python -m crisp symbol designs/stage16.toml
python -m crisp config designs/stage16.toml
python -m crisp netlist designs/pga.toml         # the chain: the stage's subcircuit and the chain's
python -m crisp benches designs/pga.toml
python -m crisp symbol designs/pga.toml
python -m crisp config designs/pga.toml
make update                                      # all of these from build/, with the LEF of each laid-out block
```

Run them with the venv's Python (`.venv/bin/python -m crisp ...`) or with the venv active. A sizing value that the kit cannot take is refused with the field named, and nothing is written.

### Running one bench

```
make sim BLOCK=stage4 BENCH=ac CORNER=tt                      # on the schematic
make sim BLOCK=stage4 BENCH=ac CORNER=ff_hot NETLIST=extracted  # on the extracted layout
make sim BLOCK=pga BENCH=ac CORNER=tt AT=sel=4                  # the chain at a gain of 256
```

This runs `signoff sim` on one bench at one corner, without mismatch samples unless `SAMPLES=N` is given, and for the chain at the gain setting of `AT`. It prints every figure that the deck prints and, for each row of the specification that the bench feeds, the figure with its unit and limit. The decks under `benches/` cannot run in ngspice alone, because signoff supplies the corner's model library, the temperature and `{vdd}`. `doc/benches.rst` lists every figure of every bench with its unit.

## Layout of the repository

| Path | Holds |
|---|---|
| `crisp/` | the tool (`python -m crisp` with the subcommands netlist, benches, symbol, config, check, margins, quality, fits, compare, optimise, corners, veriloga and datasheet), the hand model, the optimiser, the layout generator and the LEF script |
| `blocks.toml` | the block table |
| `model/` | the device fits of the hand model, written by `make fits` |
| `designs/` | sizings, one file a block, and the optimiser's sizings beside the hand-made ones |
| `netlist/`, `benches/`, `lef/` | emitted netlists, decks and LEF, committed; `make update` renews them from `build/` |
| `veriloga/` | the behavioural model of stage4 and its parameters at every corner, written by `python -m crisp veriloga` from the sign-off record; `make veriloga-check` compiles it with OpenVAF and holds it to the transistor benches |
| `xschem/` | each block's symbol, emitted by `python -m crisp symbol` and committed, and stage4's ac testbench schematic, which places the symbol |
| `rules/` | own layout checks in KLayout Python (`make guard-ring`, `make latchup`, `make wide-metal`), which read their GDS through `rules/check_input.py` |
| `signoff/` | configurations, emitted by `python -m crisp config` and committed; the locked limits; stage4's planted faults, which its configuration includes; `pending` |
| `doc/` | design notes and datasheets: stage4, its layout, its gate-bias study, stage16 and its layout, the pga chain, the benches, the hand model, the optimiser, the design review table, CI timing |
| `runs/` | small records of runs outside CI, each with the script that made it: the sign-off runs of each block, the gate-bias study, mismatch draws, the crossing study, the review probes, the bench mutation study, the hand model's comparison, the optimiser's studies (`make optimise`) |
| `tests/` | tests, with `tests/cases/` for inputs written here and `tests/faults/` for the planted faults |

Everything built goes to `build/`, which is never committed.

## Python packages

`pyproject.toml` declares numpy, scipy, optuna, spicelib and matplotlib (the plot of the optimiser's log), with pytest for the tests. The ngspice runner in `crisp.simulate` calls ngspice directly in batch, one folder and one thread a run. The device sweeps of the hand model run through spicelib, which also reads their raw files.
