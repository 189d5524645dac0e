CELLS := doorza_ota doorza_comparator doorza_rz_logic doorza_dac doorza_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/doorza.toml

.PHONY: all loop netlists generated schematics test unit signoff tone plot pending clean

all: loop

# MAIN JOB
loop: netlists
	signoff sim $(CONFIG) loop --corner tt

# SCHEMATICS FROM THEIR GENERATORS
# The schematics are written into build/schematics; make schematics copies
# them over the committed ones, and sign-off compares the two.
GENERATED := $(CELLS:%=build/schematics/%.sch)

build/schematics/doorza_ota.sch: cells/gen/ota_schematic.py cells/gen/ota_sizes.json
	@mkdir -p build/schematics
	python3 cells/gen/ota_schematic.py cells/gen/ota_sizes.json $@

build/schematics/doorza_comparator.sch build/schematics/doorza_rz_logic.sch &: cells/gen/logic_schematic.py cells/gen/logic_cells.py
	@mkdir -p build/schematics
	python3 cells/gen/logic_schematic.py cells/gen/logic_cells.py build/schematics

build/schematics/doorza_dac.sch: cells/gen/bias_schematic.py
	@mkdir -p build/schematics
	python3 cells/gen/bias_schematic.py dac $@

build/schematics/doorza_bias.sch: cells/gen/bias_schematic.py
	@mkdir -p build/schematics
	python3 cells/gen/bias_schematic.py bias $@

generated: $(GENERATED)

schematics: generated
	cp $(GENERATED) cells/

# SCHEMATICS TO NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# TESTS AND SIGN-OFF
test: unit signoff

unit: netlists
	tclsh tests/all.tcl

signoff: netlists generated
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# RUNS OUTSIDE CI
tone: netlists
	tclsh scripts/tone.tcl

plot: netlists
	tclsh scripts/plot_dac.tcl

clean:
	rm -rf build
