# craftdrive: build, sign off and test the SCPA cells
TCLSH ?= tclsh
CRAFTDRIVE = $(TCLSH) bin/craftdrive
REQUEST = requests/scpa_unit.tcl
RECORD = sizing/scpa_unit.tcl
CONFIG = signoff/scpa_cells.toml

.PHONY: all build size first-cut netlists benches layout views signoff test check pending clean

all: build signoff

build: first-cut netlists benches layout

# Sweeps, first cut and refinement: rewrites the committed record (not in CI)
size:
	$(CRAFTDRIVE) size $(REQUEST) -out $(RECORD)

# Sweeps and first cut alone, beside the committed record
first-cut:
	$(CRAFTDRIVE) size $(REQUEST) -first-cut -out build/first_cut/scpa_unit.tcl

netlists:
	$(CRAFTDRIVE) netlist $(RECORD) -out build/cells

benches:
	$(CRAFTDRIVE) benches $(RECORD) -out build/benches

layout: netlists
	$(CRAFTDRIVE) layout $(RECORD) -out build -nets build/cells/scpa_unit.nets

# Copy the rebuilt views over the committed ones, after a change to the generators
views: build
	cp build/cells/*.spice build/cells/*.nets cells/
	cp build/benches/*.sp benches/
	cp build/lef/*.lef lef/

signoff:
	signoff run $(CONFIG)

test:
	$(TCLSH) tests/all.tcl

pending:
	@cat signoff/pending

check:
	bash tests/check

clean:
	rm -rf build
