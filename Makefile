PYTHON ?= .venv/bin/python
PYTEST ?= .venv/bin/pytest
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(patsubst cells/%.py,%,$(wildcard cells/ogslice_*.py))
SCHEMATICS := $(patsubst cells/%.spice,%,$(wildcard cells/ogslice_*.spice))
SOURCES := $(shell find ogslice -name '*.py') $(wildcard cells/*.py)

.PHONY: all gds lef cdl pictures extract test balance spacing-case signoff check clean

all: gds lef extract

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

test: extract | $(PYTHON)
	$(PYTEST) -q

# the inverter's equal-current Wp/Wn at tt 27 C beside the ratio the cells use
balance: | $(PYTHON)
	$(PYTHON) benches/drive_balance.py --run-dir build/runs/drive_balance

# the node spacing check on its test structure, whose same-value pairs lie three column pitches apart
spacing-case: | $(PYTHON)
	$(PYTHON) tests/cases/spacing_pair.py build/cases/spacing_pair.gds
	$(PYTHON) -m ogslice.checks.node_spacing --gds build/cases/spacing_pair.gds --cell spacing_pair \
		--schematic tests/cases/spacing_pair.cdl --run-dir build/cases/spacing_pair_lvs --rule

signoff: gds lef
	signoff run signoff/ogslice.toml

check: all test balance signoff

clean:
	rm -rf build
