PYTHON ?= python3
CONFIG := signoff/antclk.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
STDCELLS := inv_1 inv_2 inv_4 nand2_1 nor2_1 buf_2 dfstp_1 dfxtp_1 dfxbp_1
STDCELL_NETLISTS := $(STDCELLS:%=build/spice/hd_%.spice)
BENCH ?= loop
CORNER ?= tt

.PHONY: all netlist layout layout-plot flow lock lock-full start-walk temp-walk params sim test pytest plots clean

all: netlist

netlist: $(NETLISTS) $(STDCELL_NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder; the project's own
# symbols sit beside the schematics
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice "$(HOME)/.xschem"
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/spice $<
	@test -s $@

# The kit's SPICE views of its standard cells carry no junction areas or wiring, so each
# hd_ cell is the kit cell as Magic extracts it from the kit's layout, renamed.
build/spice/hd_%.spice:
	@mkdir -p build/spice
	signoff extract $(CONFIG) sky130_fd_sc_hd__$*
	sed 's/sky130_fd_sc_hd__/hd_/g' build/extracted/sky130_fd_sc_hd__$*.spice > $@

# div2_4g drawn in Magic from the kit's device generators
layout: build/layout/div2_4g.gds

build/layout/div2_4g.gds: layout/div2_4g.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	@test -s $@

# KLayout's Python module, which the project's own Python may lack
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout_plot.py

# The logic through the stock OpenROAD flow at FLOW_HOME, in build/flow, and the flow bench's
# figures from its reports; about 4 minutes
flow:
	$(PYTHON) benches/flow.py

# Python packages for the benches, the tests and the plots
build/.python-packages: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

lock: netlist build/.python-packages
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) doc/plots.py lock

# The whole loop on transistors at one corner, about an hour. A setup run of the model bench
# leaves the corner's header and cells and fails the model rows, which it does not measure;
# the loop bench then runs outside signoff, so no bench time-out applies.
LOCK_FULL = build/lock-full/$(CORNER)
lock-full: netlist build/.python-packages
	-signoff sim -D model_run=setup $(CONFIG) model --corner $(CORNER) --out $(LOCK_FULL)
	env $$(cat $(LOCK_FULL)/spec/model/$(CORNER)/environment) $(PYTHON) benches/loop.py full

# The oscillator's whole start walk from the lowest tail code at the logic's pace on the lock
# band at one corner, 1 to 2 hours. A setup run of the start bench leaves the corner's header and cells; the walk
# then runs outside signoff, so no bench time-out applies.
START_WALK = build/start-walk/$(CORNER)
start-walk: netlist build/.python-packages
	-signoff sim -D start_run=setup $(CONFIG) osc_start --corner $(CORNER) --out $(START_WALK)
	env $$(cat $(START_WALK)/spec/osc_start/$(CORNER)/environment) $(PYTHON) benches/osc_start.py walk

# The temperature bench with each end walked from the lowest tail code at the logic's pace in one
# run on the lock band, in place of the settled codes, at one corner; 20 to 40 minutes. Its
# figures go to build/temp-walk/CORNER.
TEMP_WALK = build/temp-walk/$(CORNER)
temp-walk: netlist build/.python-packages
	signoff sim -D temp_run=whole $(CONFIG) osc_temp --corner $(CORNER) --out $(TEMP_WALK)

# Parameter sets of the model from the model bench at each corner, with the TRACK table from
# the osc bench and the drift and the VGB tables at -40 and 125 C from the osc_temp bench at the
# same corner, and the low-gain set, which keeps the ss set's TRACK table, drift and VGB tables
PARAM_RUN = build/signoff/antclk.sim.model/spec/model
OSC_RUN = build/signoff/antclk.sim.osc/spec/osc
OSC_TEMP_RUN = build/signoff/antclk.sim.osc_temp/spec/osc_temp
PARAMS_RUNS = signoff sim -D model_run=params $(CONFIG) model --corner tt,ss,ff; signoff sim $(CONFIG) osc --corner tt,ss,ff; \
	signoff sim $(CONFIG) osc_temp --corner tt,ss,ff
# signoff sim exits 1 where a row has no figure at a corner (jitter is read at ss alone), so its
# status is not taken; the copy fails on a missing run or figure
params: netlist build/.python-packages
	-signoff sim -D model_run=params $(CONFIG) model --corner tt,ss,ff
	-signoff sim $(CONFIG) osc --corner tt,ss,ff
	-signoff sim $(CONFIG) osc_temp --corner tt,ss,ff
	for corner in tt ss ff; do \
		$(PYTHON) -m antclk.model copy $(PARAM_RUN)/$$corner/params.toml $(OSC_RUN)/$$corner/run.log \
			$(OSC_TEMP_RUN)/$$corner/command.log "$(PARAMS_RUNS)" \
			tests/cases/params_$$corner.toml || exit 1; \
	done
	$(PYTHON) -m antclk.model low-gain tests/cases/params_ss.toml 88 \
		tests/cases/params_high_cap_low_kvco.toml

sim: netlist build/.python-packages
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: build/.python-packages
	$(PYTHON) -m pytest -q tests

# The drawn div2_4g is judged beside the whole design, whose report streams; either failing fails
# the test. signoff's -j counts the benches at a corner that run at once, and the planted faults
# share it out, two each of eight, so the filter fault's model bench ran its third corner after
# the first two. Nine gives each fault three. In the rows the benches' own ngspice processes
# still wait for one of eight slots (antclk/slots.py); each fault's copy has slots of its own.
SIGNOFF_JOBS = 9
test: netlist layout pytest
	@mkdir -p build
	signoff run signoff/div2_4g.toml > build/test-div2_4g.log 2>&1 & block=$$!; \
	{ signoff run -j $(SIGNOFF_JOBS) $(CONFIG); echo $$? > build/test-antclk.status; } \
		| tee build/test-antclk.log; \
	whole=$$(cat build/test-antclk.status); \
	wait $$block; block=$$?; \
	cat build/test-div2_4g.log; \
	echo "antclk: $$(tail -n 1 build/test-antclk.log)"; \
	echo "div2_4g: $$(tail -n 1 build/test-div2_4g.log)"; \
	test $$whole -eq 0 && test $$block -eq 0

plots: build/.python-packages
	$(PYTHON) doc/plots.py tuning phase_noise

clean:
	rm -rf build
