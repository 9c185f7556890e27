PYTHON ?= .venv/bin/python
KIT := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout
BLOCKS := stage4
SOURCES := $(wildcard crisp/*.py)

export PDK := $(KIT)

.PHONY: all build netlist benches layout signoff test update clean

all: build signoff

build: netlist benches layout

# NETLISTS AND BENCHES
netlist: $(BLOCKS:%=build/netlist/%.spice)

build/netlist/%.spice: designs/%.toml $(SOURCES)
	$(PYTHON) -m crisp netlist $< -o $@

benches: $(BLOCKS:%=build/benches/%/op.sp)

build/benches/%/op.sp: designs/%.toml $(SOURCES)
	$(PYTHON) -m crisp benches $< -o build/benches/$*

# LAYOUT
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: designs/%.toml $(SOURCES)
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r crisp/layout.py -rd sizing=$< -rd gds=$@

# SIGN-OFF
signoff: build
	signoff run signoff/stage4.toml

test: build
	$(PYTHON) -m pytest -q
	signoff run signoff/stage4.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# Copy the freshly built netlists and benches over the committed ones.
update: netlist benches
	for block in $(BLOCKS); do \
		cp build/netlist/$$block.spice netlist/$$block.spice; \
		mkdir -p benches/$$block; cp build/benches/$$block/*.sp benches/$$block/; \
	done

clean:
	rm -rf build
