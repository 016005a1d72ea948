# craftdrive: build, sign off and test the SCPA cells
TCLSH ?= tclsh
CRAFTDRIVE = $(TCLSH) bin/craftdrive
RECORD = sizing/scpa_unit.tcl
CONFIG = signoff/scpa_cells.toml

.PHONY: all build netlists benches layout views signoff test check pending clean

all: build signoff

build: netlists benches layout

netlists:
	$(CRAFTDRIVE) netlist $(RECORD) -out build/cells

benches:
	$(CRAFTDRIVE) benches $(RECORD) -out build/benches

layout:
	$(CRAFTDRIVE) layout $(RECORD) -out build

# Copy the rebuilt views over the committed ones, after a change to the generators
views: build
	cp build/cells/*.spice cells/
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
