CELLS := doorza_ota doorza_comparator doorza_rz_logic doorza_dac doorza_bias doorza_reset doorza_trim_switch doorza_trim_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/doorza.toml

.PHONY: all loop netlists layout extract test unit signoff signoff-drawn signoff-loop tone plot layout-plot model-plot dc-transfer overload modes sleep-settling plot-loop-gain crossings model-crossings spectra accuracy pending clean

all: loop

# MAIN JOB
loop:
	@echo "make: netlists the leaf cells (xschem), draws the first integrator (Magic), then runs"
	@echo "the loop bench at tt with that cell extracted (signoff sim): about 4 minutes on one core"
	@$(MAKE) --no-print-directory netlists layout
	signoff sim $(CONFIG) loop --corner tt

# SCHEMATICS TO NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# DRAWN FIRST INTEGRATOR
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/gds/doorza_int1.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/doorza_int1.tcl
	@mkdir -p build/gds
	DOORZA_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/doorza_int1.tcl > build/gds/doorza_int1.log 2>&1 \
	    || { tail -20 build/gds/doorza_int1.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The flat netlist that the probe-name test reads
extract: build/extracted/doorza_int1.spice

build/extracted/doorza_int1.spice: $(LAYOUT_GDS) spice/doorza_int1.sp netlists
	signoff extract signoff/doorza_int1.toml doorza_int1

# TESTS AND SIGN-OFF
test: unit signoff

# Each stage prints its wall time, which the README's CI figures quote
unit: netlists extract
	@echo "tclsh tests/all.tcl"; start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
	    echo "make: unit tests took $$(( $$(date +%s) - start )) s"; exit $$status

# Two targets, so that make -k runs both configurations whatever the first gives
signoff: signoff-drawn signoff-loop

signoff-drawn: netlists layout
	@echo "signoff run signoff/doorza_int1.toml"; start=$$(date +%s); signoff run signoff/doorza_int1.toml; status=$$?; \
	    echo "make: signoff/doorza_int1.toml took $$(( $$(date +%s) - start )) s"; exit $$status

signoff-loop: netlists layout
	@echo "signoff run $(CONFIG)"; start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	    echo "make: $(CONFIG) took $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@cat signoff/pending

# RUNS OUTSIDE CI
tone: netlists extract
	tclsh scripts/tone.tcl

plot: netlists
	tclsh scripts/plot_dac.tcl

layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) doc/doorza_int1_layout.png

# Transistor spectra at reltol 1e-4: four runs of about three hours side by side
spectra: netlists layout
	signoff sim datasheet/runs.toml spectrum --corner tt,ff_hot --at dbfs=-6,-1 -j 4

# What the loop benches' reltol costs: a tone and a DC window at 1e-3 and 1e-4
accuracy: netlists layout
	signoff sim datasheet/runs.toml accuracy_tone accuracy_dc --corner tt --at rtol=1e-3,1e-4 -j 4

crossings: netlists
	tclsh scripts/crossings.tcl

# The model bench on the schematic at ss with R and C low and at ff with R
# and C high, at the design code and trimmed
model-crossings: netlists
	tclsh scripts/model_crossings.tcl

# Datasheet runs of the extracted loop, and the first integrator's loop gain
dc-transfer: netlists layout
	tclsh scripts/dc_transfer.tcl

overload: netlists layout
	tclsh scripts/overload.tcl

# Power-mode cases of the extracted loop at three corners
modes: netlists layout
	tclsh scripts/modes.tcl

# Sleep current after a power-up with en low and after en falls, at three
# corners, beside the CI bench's rest figure
sleep-settling: netlists layout
	tclsh scripts/sleep_settling.tcl

plot-loop-gain: netlists
	tclsh scripts/plot_loop_gain.tcl

# The model bench at the three corners, then its sweep and spectrum plots
model-plot: netlists layout
	tclsh scripts/plot_model.tcl

clean:
	rm -rf build
