# ==========================================================================
# Makefile  draws, extracts and signs off the brila cells
# ==========================================================================

PYTHON    ?= python3
SIGNOFF   ?= signoff
NPN_CELLS := npn_pair_n1 npn_pair_n8 npn_array_m4_nx10 npn_array_m2_nx10
INDUCTORS := transformer_1to5 transformer_1to1 spiral_2n spiral_6n
MIRRORS   := hv_nmirror_1to1 hv_nmirror_1to4 hv_pmirror_1to1 hv_pmirror_1to4
PASSIVES  := rppd_array_s4_w1_l7p47 rppd_array_p10_w2_l5p4 cmim_array_n8_w6 cmim_array_n4_w10
CELLS     := $(NPN_CELLS) $(MIRRORS) $(PASSIVES) $(INDUCTORS) guard_ring_20x10

GDS       := $(CELLS:%=build/gds/%.gds)
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
EXTRACTED := $(NPN_CELLS:%=build/extracted/%.spice) $(MIRRORS:%=build/extracted/%.spice) \
             $(PASSIVES:%=build/extracted/%.spice) $(INDUCTORS:%=build/extracted/%.spice)
SOURCES   := $(wildcard brila/*.py brila/cells/*.py) brila/design/inductor_targets.toml
EXTRACTOR := $(wildcard brila/*.py) brila/design/inductor_targets.toml
DESIGN    := $(wildcard brila/design/*.py) brila/design/transformer_candidates.csv
DEVICES   := brila/design/npn13g2_nx10.csv

.PHONY: all install gds extract size characterise study op-study check test signoff lna pending clean

# --------------------------------------------------------------------------
# Main job
# --------------------------------------------------------------------------

all: extract size
	$(SIGNOFF) sim signoff/primitives.toml pair --corner tt

install: build/installed

build/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable ".[test]"
	mkdir -p build && touch $@

gds: $(GDS)

$(GDS) $(NETLISTS) &: $(SOURCES) build/installed
	$(PYTHON) -m brila.build

extract: $(EXTRACTED)

# A drawing left unchanged by brila.build keeps its time, so a change to one
# generator extracts only its own cells again.
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice $(EXTRACTOR)
	$(PYTHON) -m brila.extract $* --gds build/gds/$*.gds --schematic build/netlist/$*.spice \
	    --out $@ --work build/extract/$*

# --------------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------------

size: build/size/tfd_lna.json

build/size/tfd_lna.json: $(DESIGN) $(DEVICES) signoff/tfd_lna.limits.toml build/installed
	$(PYTHON) -m brila.design.size --out $@

# The device table is committed; this rewrites it from ngspice runs.
characterise: build/installed
	$(PYTHON) -m brila.design.characterise --out $(DEVICES)

study: build/installed
	$(PYTHON) -m brila.design.tfd_example
	$(PYTHON) -m brila.design.feedback
	$(PYTHON) -m brila.design.characterise --noise

# Cases of the LNA's operating point, on its schematic at every corner
op-study: build/installed
	$(PYTHON) -m brila.design.op_study --benches sp op noise \
	    --corners tt slow_cold slow_hot fast_cold fast_hot

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

check: test signoff

test: extract
	$(PYTHON) -m pytest -q

signoff: extract lna
	$(SIGNOFF) run signoff/primitives.toml

# The LNA runs on its schematic until it is drawn.
lna: build/installed
	$(SIGNOFF) run signoff/tfd_lna.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
