PYTHON ?= .venv/bin/python
KIT := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout
# The kit's PCell library writes a file of a fixed name into the temporary folder as KLayout
# starts, and removes it, so two KLayout runs at once (signoff builds its faults side by side)
# must not share that folder: each run gets its own TMPDIR.
KLAYOUT = tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
# The blocks, and those of them with a layout, from the block table. The others are held to every
# row on their schematic. The system's python3 reads the table, because make parses this file
# before the venv exists.
BLOCK_TABLE := blocks.toml
BLOCKS := $(shell python3 -m crisp.blocks names)
ifneq ($(.SHELLSTATUS),0)
$(error cannot read the block table $(BLOCK_TABLE))
endif
LAID_OUT := $(shell python3 -m crisp.blocks laid-out)
SOURCES := $(wildcard crisp/*.py)

export PDK := $(KIT)

.DELETE_ON_ERROR:

.PHONY: all build netlist benches symbol config layout lef picture guard-ring latchup wide-metal quality fits model-check optimise sim record corners signoff test update clean

all: build signoff

build: netlist benches symbol config layout lef

$(PYTHON):
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"

# NETLISTS AND BENCHES
netlist: $(BLOCKS:%=build/netlist/%.spice)

build/netlist/%.spice: designs/%.toml $(SOURCES) | $(PYTHON)
	$(PYTHON) -m crisp netlist $< -o $@

benches: $(BLOCKS:%=build/benches/%/op.sp)

build/benches/%/op.sp: designs/%.toml $(SOURCES) | $(PYTHON)
	$(PYTHON) -m crisp benches $< -o build/benches/$*

# XSCHEM SYMBOLS
symbol: $(BLOCKS:%=build/xschem/%.sym)

build/xschem/%.sym: designs/%.toml $(SOURCES) | $(PYTHON)
	$(PYTHON) -m crisp symbol $< -o $@

# SIGN-OFF CONFIGURATIONS
config: $(BLOCKS:%=build/config/%.toml)

build/config/%.toml: designs/%.toml signoff/%.limits.toml $(BLOCK_TABLE) $(SOURCES) | $(PYTHON)
	$(PYTHON) -m crisp config $< -o $@

# LAYOUT
layout: $(LAID_OUT:%=build/gds/%.gds)

build/gds/%.gds: designs/%.toml $(BLOCK_TABLE) $(SOURCES)
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r crisp/layout.py -rd sizing=$< -rd gds=$@

# LEF abstract, written by Magic from the GDS and committed beside its generator
lef: $(LAID_OUT:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds crisp/lef.tcl
	@mkdir -p build/lef
	GDS=$< CELL=$* LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) crisp/lef.tcl > build/lef/$*.log

# OWN LAYOUT CHECKS
# Each runs on every laid-out block: guard-ring, latchup and wide-metal, and quality, which reads
# the netlist that signoff extract writes (nothing where the layout does not match).
GUARD_RING := $(LAID_OUT:%=guard-ring-%)
LATCHUP := $(LAID_OUT:%=latchup-%)
WIDE_METAL := $(LAID_OUT:%=wide-metal-%)
QUALITY := $(LAID_OUT:%=quality-%)
PICTURE := $(LAID_OUT:%=picture-%)
.PHONY: $(GUARD_RING) $(LATCHUP) $(WIDE_METAL) $(QUALITY) $(PICTURE)

guard-ring: $(GUARD_RING)
latchup: $(LATCHUP)
wide-metal: $(WIDE_METAL)
quality: $(QUALITY)

$(GUARD_RING): guard-ring-%: build/gds/%.gds
	$(KLAYOUT) -zz -r rules/guard_ring.py -rd gds=$< -rd nets=gp,gn

$(LATCHUP): latchup-%: build/gds/%.gds
	$(KLAYOUT) -zz -r rules/latchup.py -rd gds=$<

$(WIDE_METAL): wide-metal-%: build/gds/%.gds
	$(KLAYOUT) -zz -r rules/wide_metal.py -rd gds=$<

$(QUALITY): quality-%: build/gds/%.gds build/netlist/%.spice | $(PYTHON)
	rm -f build/extracted/$*.spice
	signoff extract signoff/$*.toml
	$(PYTHON) -m crisp quality designs/$*.toml build/extracted/$*.spice

# Pictures of the layouts for the documentation, committed beside their generator.
picture: $(PICTURE)

$(PICTURE): picture-%: build/gds/%.gds
	$(KLAYOUT) -zz -r crisp/picture.py -rd gds=$< -rd png=doc/$*_layout.png \
		-rd layers=$(KLAYOUT_PATH)/tech/sg13g2.lyp

# HAND MODEL
# The fits are stored data: model-check reads them and never refits, so a change in the model
# cannot be absorbed into the fits.
fits: | $(PYTHON)
	$(PYTHON) -m crisp fits -o model/fits.json

model-check: | $(PYTHON)
	$(PYTHON) -m crisp compare --csv build/model/comparison.csv

# BEHAVIOURAL MODEL
# OpenVAF compiles for the host's own CPU unless told otherwise, so the target CPU is generic.
# The check compares the model with the transistor netlist at every corner, two ngspice runs at once.
.PHONY: veriloga-check
build/veriloga/stage4.osdi: veriloga/stage4.va
	@mkdir -p build/veriloga
	openvaf --target_cpu generic -o $@ $<

veriloga-check: build/veriloga/stage4.osdi | $(PYTHON)
	$(PYTHON) -m crisp veriloga --check --osdi $<

# OPTIMISER
# The whole study runs outside CI and continues from build/optimise/ where it was stopped. The
# tests run a two-trial study at tt. make optimise STUDY=stage16 runs the other block's.
STUDY ?= stage4
optimise: | $(PYTHON)
	$(PYTHON) -m crisp optimise designs/$(STUDY).toml --best designs/$(STUDY)_optimised.toml

# ONE BENCH AT ONE CORNER
# signoff sim prints every figure of the deck and each row that the bench feeds, with its unit.
BLOCK ?= stage4
BENCH ?= ac
CORNER ?= tt
NETLIST ?= schematic
SAMPLES ?= 0
# A chain's benches take the gain setting, as AT=sel=4.
AT ?=
sim: build
	$(if $(filter schematic extracted,$(NETLIST)),,$(error NETLIST must be schematic or extracted, not $(NETLIST)))
	$(if $(filter $(BLOCK),$(BLOCKS)),,$(error BLOCK must be one of $(BLOCKS), not $(BLOCK)))
	signoff sim signoff/$(BLOCK).toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) \
		$(if $(filter schematic,$(NETLIST)),--schematic) $(if $(AT),--at $(AT))

# RECORDS OF THE SIGN-OFF RUNS
# record runs signoff on one block in a clone of HEAD and commits nothing; corners formats the
# tables of the docs from the records under runs/BLOCK/signoff/.
record: | $(PYTHON)
	runs/signoff_record.sh $(BLOCK)

corners: | $(PYTHON)
	for block in $(BLOCKS); do \
		$(PYTHON) -m crisp corners runs/$$block/signoff/ -o doc/$${block}_corners.rst || exit 1; \
	done

# DATASHEETS
# One for every laid-out block, written to doc/BLOCK_datasheet.rst from the record under
# runs/BLOCK/signoff/. The plots come from the ac, loop and tran benches at tt on the netlist of
# signoff extract, which make quality writes, and the layout picture of make picture must be in
# doc/. Neither is made here, because both are slow and the pictures are committed.
.PHONY: datasheet
datasheet: | $(PYTHON)
	for block in $(LAID_OUT); do \
		$(PYTHON) -m crisp datasheet designs/$$block.toml || exit 1; \
	done

# SIGN-OFF
signoff: build
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

test: build
	$(PYTHON) -m pytest -q
	$(MAKE) guard-ring latchup wide-metal quality model-check veriloga-check
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

# Copy the freshly built netlists, benches, symbols, configurations and LEF over the committed ones.
update: netlist benches symbol config lef
	for block in $(BLOCKS); do \
		cp build/netlist/$$block.spice netlist/$$block.spice; \
		mkdir -p benches/$$block; cp build/benches/$$block/*.sp benches/$$block/; \
		mkdir -p xschem; cp build/xschem/$$block.sym xschem/$$block.sym; \
		cp build/config/$$block.toml signoff/$$block.toml; \
	done
	for block in $(LAID_OUT); do mkdir -p lef; cp build/lef/$$block.lef lef/$$block.lef; done

clean:
	rm -rf build
