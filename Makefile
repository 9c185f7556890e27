PYTHON ?= .venv/bin/python
KIT := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout
BLOCKS := stage4
SOURCES := $(wildcard crisp/*.py)

export PDK := $(KIT)

.PHONY: all build netlist benches layout picture signoff test update clean

all: build signoff

build: netlist benches layout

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

# LAYOUT
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: designs/%.toml $(SOURCES)
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r crisp/layout.py -rd sizing=$< -rd gds=$@

# Picture of the layout for the documentation, committed beside its generator.
picture: build/gds/stage4.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r crisp/picture.py -rd gds=$< -rd png=doc/stage4_layout.png \
		-rd layers=$(KLAYOUT_PATH)/tech/sg13g2.lyp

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
