# Views of every cell. `make` builds them under build/; `make views` copies the
# committed ones (netlists, LEF, symbols) from there; `make check` runs the
# tests, the layout query and the sign-off.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := cts_nmos cts_pmos pump_capacitor guard_ring matched_pair current_mirror resistor_string clock_route \
	clock_driver decoupling phase_generator pump_branch charge_pump comparator ring_vco vclk_regulator
SIZES := $(shell $(PYTHON) -m rims.build sizes)
SOURCES := $(wildcard rims/*.py rims/*/*.py rims/views/*.tcl)

# cells whose layouts carry guard rings, clock shields or isolated wells, for the layout query
QUERIED := cts_nmos guard_ring resistor_string clock_route charge_pump comparator ring_vco vclk_regulator

NETLISTS := $(CELLS:%=build/spice/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
ABSTRACTS := $(CELLS:%=build/lef/%.lef)
SYMBOLS := $(CELLS:%=build/xschem/%.sym)

.PHONY: all views sizes test query signoff check montecarlo clean
.DELETE_ON_ERROR:

all: $(NETLISTS) $(LAYOUTS) $(ABSTRACTS) $(SYMBOLS)

# the cells again at other sizes, for tests/test_sizes.py
sizes: $(SIZES:%=build/sizes/gds/%.gds) $(SIZES:%=build/sizes/spice/%.spice)

build/%.spice: $(SOURCES)
	$(PYTHON) -m rims.build netlist $(notdir $*) $@

build/xschem/%.sym: $(SOURCES)
	$(PYTHON) -m rims.build symbol $* $@

# The kit's PCell library writes fixed file names into TMPDIR while it loads,
# so parallel runs each get a folder of their own.
build/%.gds: $(SOURCES)
	@mkdir -p $(@D) build/tmp/$(notdir $*)
	TMPDIR=$(CURDIR)/build/tmp/$(notdir $*) KLAYOUT_PATH=$(KIT)/klayout klayout -zz -rd root=$(CURDIR) \
		-rd cell=$(notdir $*) -rd out=$@ -r rims/views/draw_gds.py

build/lef/%.lef: build/gds/%.gds rims/views/lef.tcl
	@mkdir -p $(@D) build/magic
	cd build/magic && RIMS_CELL=$* RIMS_GDS=$(CURDIR)/$< RIMS_LEF=$(CURDIR)/$@ \
		magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc $(CURDIR)/rims/views/lef.tcl \
		> $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@

views: all
	cp $(NETLISTS) cells/
	cp $(ABSTRACTS) lef/
	cp $(SYMBOLS) xschem/

test: all
	$(PYTHON) -m pytest -q

query: $(QUERIED:%=build/gds/%.gds)
	@status=0; for cell in $(QUERIED); do \
		echo "$$cell"; $(PYTHON) -m rims.checks.layout_query build/gds/$$cell.gds || status=1; \
	done; exit $$status

signoff: all
	$(SIGNOFF) run signoff/pumped_rail.toml

check: test query signoff

# The comparator's offset and the clock rail regulator's set point over more
# mismatch samples than sign-off takes, on the extracted layout at the typical
# corner, and the regulator's set point over sign-off's own 40 samples.
SAMPLES ?= 300
montecarlo: all
	rm -rf build/montecarlo build/montecarlo_set build/montecarlo_set40
	$(SIGNOFF) sim signoff/pumped_rail.toml offset --corner tt --samples $(SAMPLES) --out build/montecarlo > build/montecarlo.log 2>&1 \
		|| { status=$$?; [ $$status -eq 1 ] || { cat build/montecarlo.log; exit $$status; }; }
	$(PYTHON) -m rims.checks.montecarlo build/montecarlo/spec/offset vos_mv build/montecarlo_offset.md --samples $(SAMPLES)
	$(SIGNOFF) sim signoff/pumped_rail.toml vclk_set --corner tt --samples 40 --out build/montecarlo_set40 \
		> build/montecarlo_set40.log 2>&1 \
		|| { status=$$?; [ $$status -eq 1 ] || { cat build/montecarlo_set40.log; exit $$status; }; }
	$(PYTHON) -m rims.checks.montecarlo build/montecarlo_set40/spec/vclk_set set_error_mv build/montecarlo_set40.md \
		--samples 40
	$(SIGNOFF) sim signoff/pumped_rail.toml vclk_set --corner tt --samples $(SAMPLES) --out build/montecarlo_set \
		> build/montecarlo_set.log 2>&1 \
		|| { status=$$?; [ $$status -eq 1 ] || { cat build/montecarlo_set.log; exit $$status; }; }
	$(PYTHON) -m rims.checks.montecarlo build/montecarlo_set/spec/vclk_set set_error_mv build/montecarlo_set.md \
		--samples $(SAMPLES)

clean:
	rm -rf build
