PYTHON ?= .venv/bin/python
PYTEST ?= .venv/bin/pytest
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(patsubst cells/%.py,%,$(wildcard cells/ogslice_*.py))
SCHEMATICS := $(patsubst cells/%.spice,%,$(wildcard cells/ogslice_*.spice))
SOURCES := $(shell find ogslice -name '*.py') $(wildcard cells/*.py)

KIT := $(PDK_ROOT)/ihp-sg13g2
BLOCK_THREADS ?= 2
export BLOCK_THREADS
LIB_JOBS ?= $(shell nproc)
LIBERTY := ogslice_tt_1p20V_27C ogslice_ss_1p08V_125C
CHARACTERISED := ogslice_dice_latch_1 ogslice_dice_srlatch_1

.PHONY: all gds lef cdl pictures extract lib verilog block test balance study sizing spacing-case signoff check clean

all: gds lef extract lib block

$(PYTHON):
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e ".[test]"

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SOURCES) | $(PYTHON)
	$(PYTHON) -m ogslice.build --out build/gds $*

lef: $(CELLS:%=build/lef/%.lef)

# Magic writes the LEF from the GDS; the committed copy in lef/ must equal it
build/lef/%.lef: build/gds/%.gds scripts/write_lef.tcl verilog/%.v
	@mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/write_lef.tcl $* $< build/lef > build/lef/$*.magic.log 2>&1 \
		|| { cat build/lef/$*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; cat build/lef/$*.magic.log; exit 1; }

cdl: $(SCHEMATICS:%=cdl/%.cdl)

# the CDL views are committed, and tests/test_cdl.py fails when one differs from what the generator writes
cdl/%.cdl: cells/%.spice verilog/%.v ogslice/views/cdl.py | $(PYTHON)
	$(PYTHON) -m ogslice.views.cdl $< $@

pictures: $(CELLS:%=build/pictures/%.png)

build/pictures/%.png: build/gds/%.gds scripts/picture.py
	@mkdir -p build/pictures
	klayout -zz -r scripts/picture.py -rd gds=$< -rd png=$@

extract: gds
	signoff extract signoff/ogslice.toml

# Liberty at each corner from the extracted netlists; the committed copies in lib/ must equal these. ss runs
# first, since its slews set every library's output limits.
lib: extract | $(PYTHON)
	$(PYTHON) -m ogslice.characterise --corner ss --corner tt --out build/lib --run-dir build/lib \
		--jobs $(LIB_JOBS) $(CHARACTERISED)

# the specify blocks of the characterised cells' models, from the committed tt Liberty; tests/test_specify.py
# fails when one is stale
verilog: lib/ogslice_tt_1p20V_27C.lib ogslice/views/specify.py | $(PYTHON)
	$(PYTHON) -m ogslice.views.specify $< $(CHARACTERISED:%=verilog/%.v)

block: build/block/final.gds

# placed and routed on the committed LEF views, with no Liberty
build/block/final.odb: block/route.tcl block/ogslice_block.v lef/ogslice_site.lef $(CELLS:%=lef/%.lef)
	@mkdir -p build/block
	openroad -exit -no_init block/route.tcl > build/block/route.log 2>&1 || { tail -40 build/block/route.log; exit 1; }
	@grep '^block:' build/block/route.log

build/block/klayout.lyt: $(KIT)/libs.tech/klayout/tech/sg13g2.lyt lef/ogslice_site.lef $(CELLS:%=lef/%.lef)
	@mkdir -p build/block
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $< --output $@ --reference-dir build/block \
		--lef-files $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/ogslice_site.lef $(CELLS:%=lef/%.lef) \
		--map-files $(KIT)/libs.tech/klayout/tech/sg13g2.map

# the block instantiates no kit cell, so only the cells' GDS are merged
build/block/final.gds: build/block/final.odb build/block/klayout.lyt $(CELLS:%=build/gds/%.gds)
	klayout -zz -rd design_name=ogslice_block -rd in_def=build/block/final.def \
		-rd in_files="$(CELLS:%=build/gds/%.gds)" -rd seal_file="" -rd out_file=$@ \
		-rd tech_file=build/block/klayout.lyt -rd layer_map="" -r $(FLOW_HOME)/util/def2stream.py \
		> build/block/stream.log 2>&1 || { cat build/block/stream.log; exit 1; }

test: extract | $(PYTHON)
	$(PYTEST) -q

# the inverter's equal-current Wp/Wn at tt 27 C beside the ratio the cells use, and the strike currents that
# upset a pair of sg13g2_inv_1-sized inverters
balance: | $(PYTHON)
	$(PYTHON) benches/drive_balance.py --run-dir build/runs/drive_balance

# critical charge of every node and every sensitive pair at tt and ss over four temperatures; not part of CI
# because of its cost, it writes the table that doc/single_event.rst includes
STUDY_JOBS ?= $(shell nproc)
study: extract | $(PYTHON)
	$(PYTHON) -m ogslice.see.study --out build/study --table doc/tables/critical_charge.rst --jobs $(STUDY_JOBS)

# least write pulse, D to Q, D's capacitance, pair charges and estimated width of sizings of the DICE latch's
# write drivers on the schematic, then of the latch as drawn on its extracted netlist; not part of CI because of
# its cost
sizing: extract | $(PYTHON)
	$(PYTHON) benches/dice_latch_sizing.py --out doc/tables/dice_latch_sizing.rst --run-dir build/sizing \
		--jobs $(shell nproc)
	$(PYTHON) benches/dice_latch_sizing.py --netlist build/extracted/ogslice_dice_latch_1.spice \
		--out doc/tables/dice_latch_sizing_extracted.rst --run-dir build/sizing_extracted --jobs $(shell nproc)

# the node spacing check on its test structure, whose same-value pairs lie three column pitches apart
spacing-case: | $(PYTHON)
	$(PYTHON) tests/cases/spacing_pair.py build/cases/spacing_pair.gds
	$(PYTHON) -m ogslice.checks.node_spacing --gds build/cases/spacing_pair.gds --cell spacing_pair \
		--schematic tests/cases/spacing_pair.cdl --run-dir build/cases/spacing_pair_lvs --rule

signoff: gds lef block
	signoff run signoff/ogslice.toml

check: all test balance signoff

clean:
	rm -rf build
