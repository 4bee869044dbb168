# every view, the typical runs and their plots
BLOCKS := bias pfd lockdet cp_prop cp_int filter gm ring window div outbuf clkgate
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
SIM_OUT := build/signoff
# one ngspice run a core, four at most: eight at once share memory bandwidth so badly that a loop corner nears its time-out
SIGNOFF_JOBS := $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)


.PHONY: all views netlists behav plots behav-loop test check clean

all: views plots

views: netlists behav layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

behav: build/behav/ring_osc.osdi

build/behav/ring_osc.osdi: behav/ring_osc.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

# the typical ring, loop and jitter runs; their plots are committed
plots: netlists plots/layout_ring.png
	signoff sim signoff/clockgen.toml ring --corner tt
	cp $(SIM_OUT)/clockgen.sim.ring/spec/ring/tt_temp_-40/tuning_tt_-40.png plots/tuning_tt_cold.png
	cp $(SIM_OUT)/clockgen.sim.ring/spec/ring/tt_temp_125/tuning_tt_125.png plots/tuning_tt_hot.png
	signoff sim signoff/clockgen.toml loop --corner tt
	cp $(SIM_OUT)/clockgen.sim.loop/spec/loop/tt/lock_transistor_tt.png plots/lock_tt.png
	signoff sim signoff/clockgen.toml jitter --corner tt
	cp $(SIM_OUT)/clockgen.sim.jitter/spec/jitter/tt/phase_noise_tt.png plots/phase_noise_tt.png

# The behavioural ring and divider fitted at each corner (make behav-fit, files behav/fit_CORNER.spice), and the
# behavioural loop at one corner (make behav-loop CORNER=ss). Both run outside signoff, so they write signoff's
# header for the corner and its start-up file. The cells are signoff's for the loop bench: the drawn ring's merged
# extraction and every other block's schematic.
BEHAV := build/behav
CORNER ?= tt
KIT := $(PDK_ROOT)/sky130A/libs.tech/combined
# process, vdd, temperature, res and cap (the kit's parameter files), res and cap (its section)
BEHAV_tt := tt 1.8 27 nom typical
BEHAV_ss := ss 1.71 125 high high
BEHAV_ff := ff 1.89 -40 low low
BEHAV_CELLS := $(filter-out build/xschem/ring.spice,$(NETLISTS)) build/layout/ring_sim.spice
behav_env = cd $(BEHAV)/$(2) && SPICE_USERINIT_DIR=$(CURDIR)/$(BEHAV) SIGNOFF_HEADER=../header_$(1).spice \
    SIGNOFF_NETLIST=../cells.spice SIGNOFF_DIR=. SIGNOFF_CORNER=$(1) SIGNOFF_PROCESS=$(word 1,$(BEHAV_$(1))) \
    SIGNOFF_VDD=$(word 2,$(BEHAV_$(1))) SIGNOFF_TEMP=$(word 3,$(BEHAV_$(1))) \
    CLOCKGEN_OSDI=$(CURDIR)/$(BEHAV)/ring_osc.osdi

.PHONY: behav-fit behav-fit-tt behav-fit-ss behav-fit-ff

# each file is written whole under a name of its own process and then moved in place, so that a run starting
# meanwhile never reads half of it and two runs started together never write the same part file
$(BEHAV)/header_%.spice: Makefile
	@mkdir -p $(@D)
	@test -n "$(BEHAV_$*)" || { echo "no corner $*"; exit 2; }
	part=$@.$$$$.part; { \
	    printf '* $*\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n' && \
	    printf '.include $(KIT)/continuous/parameters_fet_%s.spice\n' $(word 1,$(BEHAV_$*)) && \
	    printf '.include $(KIT)/continuous/parameters_%s_%s.spice\n' res $(word 4,$(BEHAV_$*)) cap $(word 4,$(BEHAV_$*)) && \
	    printf '.include $(KIT)/continuous/models_%s.spice\n' global fet bjt diodes resistors capacitors && \
	    printf '.include $(KIT)/corners/%s.spice\n.include $(KIT)/corners/%s/specialized_cells.spice\n' $(word 1,$(BEHAV_$*)) $(word 1,$(BEHAV_$*)) && \
	    printf '.include $(KIT)/rescap/res_%s__cap_%s%s.spice\n' $(word 5,$(BEHAV_$*)) $(word 5,$(BEHAV_$*)) '' $(word 5,$(BEHAV_$*)) $(word 5,$(BEHAV_$*)) __lin && \
	    printf '.option seed=1\n.temp %s\n.param vdd=%s\n' $(word 3,$(BEHAV_$*)) $(word 2,$(BEHAV_$*)); \
	} > $$part && mv $$part $@

$(BEHAV)/cells.spice: $(BEHAV_CELLS)
	@mkdir -p $(@D)
	part=$@.$$$$.part; \
	    printf '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n' > $$part && \
	    sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d' $^ >> $$part && \
	    mv $$part $@

$(BEHAV)/.spiceinit: Makefile
	@mkdir -p $(@D)
	part=$@.$$$$.part; printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > $$part && \
	    mv $$part $@

BEHAV_INPUTS := netlists layout behav $(BEHAV)/cells.spice $(BEHAV)/.spiceinit

# each corner's fit, committed as behav/fit_CORNER.spice; the three may run at once (make -j3 behav-fit)
behav-fit: behav-fit-tt behav-fit-ss behav-fit-ff

behav-fit-tt behav-fit-ss behav-fit-ff: behav-fit-%: $(BEHAV_INPUTS) $(BEHAV)/header_%.spice
	@mkdir -p $(BEHAV)/fit_$*
	$(call behav_env,$*,fit_$*) tclsh $(CURDIR)/benches/bench.tcl behav_fit > figures.txt \
	    || { cat figures.txt; exit 1; }
	cat $(BEHAV)/fit_$*/figures.txt
	cp $(BEHAV)/fit_$*/fit_$*.spice behav/fit_$*.spice

# the behavioural loop at CORNER with that corner's fit; the typical run's plot is committed
behav-loop: $(BEHAV_INPUTS) $(BEHAV)/header_$(CORNER).spice behav/fit_$(CORNER).spice
	@mkdir -p $(BEHAV)/loop_$(CORNER)
	$(call behav_env,$(CORNER),loop_$(CORNER)) tclsh $(CURDIR)/benches/bench.tcl behav > figures.txt \
	    || { cat figures.txt; exit 1; }
	cat $(BEHAV)/loop_$(CORNER)/figures.txt
	if [ $(CORNER) = tt ]; then cp $(BEHAV)/loop_tt/lock_behavioural_tt.png plots/lock_behavioural_tt.png; fi

test: bringup
	python3 -m pytest -q tests

check: views test
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; \
	    signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build

# logic (begin)
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_BENCH := tb/clockgen_ctrl_tb.sv tb/analog_model.sv
LOGIC_OUT := build/logic

.PHONY: logic lint band-table

# the self-checking bench around the loop model, then the reset test
logic: $(LOGIC_RTL) $(LOGIC_BENCH) tb/analog_model.svh tb/band_table.svh tb/reset_test.sv
	@mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Wall -Wno-timescale -I tb -o $(LOGIC_OUT)/bench.vvp $(LOGIC_BENCH) $(LOGIC_RTL)
	vvp -n $(LOGIC_OUT)/bench.vvp | tee $(LOGIC_OUT)/bench.log
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_OUT)/reset.vvp tb/reset_test.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_OUT)/reset.vvp | tee $(LOGIC_OUT)/reset.log
	grep -qx 'failures = 0' $(LOGIC_OUT)/bench.log
	grep -qx 'reset_unknowns = 0' $(LOGIC_OUT)/reset.log

# the logic bench's band table from the typical fit (tb/band_table.svh, committed; a test compares the two)
band-table: behav/fit_tt.spice benches/band_table.tcl
	tclsh benches/band_table.tcl behav/fit_tt.spice tb/band_table.svh

lint:
	verilator --lint-only -Wall --top-module clockgen_ctrl $(LOGIC_RTL)
	yosys -q -p 'read_slang $(LOGIC_RTL); synth -top clockgen_ctrl; check -assert'
# logic (end)

# crossings (begin)
# each block's short deck at the crossings, outside CI; jobs follow nproc, at most four
CROSSINGS_JOBS ?= 0

.PHONY: crossings

crossings: netlists layout
	tclsh benches/crossings.tcl -jobs $(CROSSINGS_JOBS)
# crossings (end)

# layout (begin)
# the ring drawn in Magic, and its picture; GDS and .mag stay under build/
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/ring.gds build/layout/ring_sim.spice

build/layout/ring.gds: layout/ring.tcl build/xschem/ring.spice
	$(MAGIC) layout/ring.tcl
	@test -s $@

# the netlist that the benches simulate: Magic's extraction with parallel devices and long resistor chains
# merged; signoff extract reads a configuration's extracted key, so it runs on a copy of signoff/ring.toml
# without it
build/layout/ring_sim.spice: build/layout/ring.gds build/xschem/ring.spice layout/merge_devices.tcl signoff/ring.toml
	grep -v '^extracted' signoff/ring.toml > build/layout/ring_magic.toml
	signoff extract build/layout/ring_magic.toml ring --to build/layout/magic
	tclsh layout/merge_devices.tcl build/layout/magic/ring.spice $@.part
	mv $@.part $@

plots/layout_ring.png: build/layout/ring.gds python/clockgen/layout_plot.py
	$(PYTHON_EXE) python/clockgen/layout_plot.py $< $@
# layout (end)

# bring-up (begin)
# the C driver and its test program, compiled by g++, run through the bus master around the logic bench's loop
# model in Verilator (CI, seconds); the driver is also checked as C99 and C++11
BRINGUP_RTL := $(sort $(wildcard rtl/*.sv))
BRINGUP_SW := sw/clockgen.c sw/bringup_sim.c sw/bringup_test.c
BRINGUP_HEADERS := sw/clockgen.h sw/bringup_sim.h
BRINGUP_OUT := build/bringup
BRINGUP_BEHAV := build/bringup_behav
BRINGUP_LIB := $(BRINGUP_BEHAV)/lib/bringup_cosim.so

.PHONY: bringup bringup-behav

bringup: $(BRINGUP_SW) $(BRINGUP_HEADERS) tb/bringup_tb.sv tb/bus_master.sv tb/analog_model.sv tb/analog_model.svh tb/band_table.svh $(BRINGUP_RTL)
	@mkdir -p $(BRINGUP_OUT)
	gcc -std=c99 -Wall -Wextra -pedantic -Werror -fsyntax-only sw/clockgen.c
	for file in $(BRINGUP_SW); do g++ -x c++ -std=c++11 -Wall -Wextra -pedantic -Werror -Isw -fsyntax-only $$file || exit 1; done
	verilator --binary --timing --no-sched-zero-delay -Itb --top-module bringup_tb -Mdir $(BRINGUP_OUT)/obj -o bringup_tb \
	    -CFLAGS -I$(CURDIR)/sw tb/bringup_tb.sv tb/bus_master.sv tb/analog_model.sv $(BRINGUP_RTL) $(BRINGUP_SW) \
	    > $(BRINGUP_OUT)/build.log 2>&1 || { cat $(BRINGUP_OUT)/build.log; exit 1; }
	$(BRINGUP_OUT)/obj/bringup_tb > $(BRINGUP_OUT)/bringup.log 2>&1; status=$$?; cat $(BRINGUP_OUT)/bringup.log; test $$status -eq 0
	grep -qx 'bringup_failures = 0' $(BRINGUP_OUT)/bringup.log
	grep -qx 'bringup_cases = 5' $(BRINGUP_OUT)/bringup.log

# The same program, shim and logic as one d_cosim model. vlnggen links only Verilator's own objects into its
# library, so the library is linked again with the driver's.
$(BRINGUP_LIB): tb/bringup_cosim.sv tb/bus_master.sv $(BRINGUP_RTL) $(BRINGUP_SW) $(BRINGUP_HEADERS)
	rm -rf $(@D)
	@mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module bringup_cosim \
	    $(addprefix $(CURDIR)/,tb/bringup_cosim.sv tb/bus_master.sv $(BRINGUP_RTL) $(BRINGUP_SW)) -CFLAGS -I$(CURDIR)/sw \
	    > vlnggen.log 2>&1
	@if grep -q '%Error' $(@D)/vlnggen.log || [ ! -s $(@D)/_obj_dir/Vlng__ALL.a ]; then cat $(@D)/vlnggen.log; exit 1; fi
	g++ --shared $(addprefix $(@D)/_obj_dir/,verilator_shim.o verilated.o verilated_dpi.o verilated_threads.o \
	    clockgen.o bringup_sim.o bringup_test.o Vlng__ALL.a) -pthread -o $@

# The behavioural loop at tt around it, with the tt fit, outside CI, both plans; and the lock plan around the
# transistor loop at tt, beside the model bench's lock time at tt. Both take behav-fit's header, start-up file and
# cells (signoff's for the loop bench: the drawn ring's merged extraction, every other block's schematic).
# BRINGUP_STOP_US cuts a run short (a check of its start, reported as not run beyond it); BRINGUP_PLANS picks
# the behavioural plans (lock, unreachable).
BRINGUP_TRANSISTOR := build/bringup_transistor
BRINGUP_STOP_US ?=
BRINGUP_PLANS ?=
bringup_env = SPICE_USERINIT_DIR=$(CURDIR)/$(BEHAV) SIGNOFF_HEADER=$(CURDIR)/$(BEHAV)/header_tt.spice \
    SIGNOFF_NETLIST=$(CURDIR)/$(BEHAV)/cells.spice SIGNOFF_DIR=. SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt \
    SIGNOFF_VDD=$(word 2,$(BEHAV_tt)) SIGNOFF_TEMP=$(word 3,$(BEHAV_tt)) CLOCKGEN_BRINGUP_LIB=$(CURDIR)/$(BRINGUP_LIB) \
    CLOCKGEN_BRINGUP_STOP_US=$(BRINGUP_STOP_US) CLOCKGEN_BRINGUP_PLANS='$(BRINGUP_PLANS)'

.PHONY: bringup-transistor

bringup-behav: $(BEHAV_INPUTS) $(BEHAV)/header_tt.spice behav/fit_tt.spice $(BRINGUP_LIB)
	@mkdir -p $(BRINGUP_BEHAV)/tt
	cd $(BRINGUP_BEHAV)/tt && $(bringup_env) CLOCKGEN_OSDI=$(CURDIR)/$(BEHAV)/ring_osc.osdi \
	    tclsh $(CURDIR)/benches/bench.tcl bringup > figures.txt; status=$$?; cat figures.txt; test $$status -eq 0

# the model bench at tt, for its lock time
$(BRINGUP_TRANSISTOR)/model_tt.txt: $(NETLISTS) build/layout/ring_sim.spice
	@mkdir -p $(@D)
	signoff sim signoff/clockgen.toml model --corner tt > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

bringup-transistor: $(BEHAV_INPUTS) $(BEHAV)/header_tt.spice behav/fit_tt.spice $(BRINGUP_LIB) $(BRINGUP_TRANSISTOR)/model_tt.txt
	@mkdir -p $(BRINGUP_TRANSISTOR)/tt
	cd $(BRINGUP_TRANSISTOR)/tt && $(bringup_env) CLOCKGEN_MODEL_FIGURES=$(CURDIR)/$(BRINGUP_TRANSISTOR)/model_tt.txt \
	    tclsh $(CURDIR)/benches/bench.tcl bringup_transistor > figures.txt; status=$$?; cat figures.txt; test $$status -eq 0
# bring-up (end)

# power (begin)
# supply power of each block in the transistor loop at tt, started in lock, outside CI; it carries its own header
# and start-up file, and its cells are signoff's for the loop: the drawn ring's merged extraction in place of the
# ring's schematic, every other block's schematic
POWER := build/power
POWER_CELLS := $(filter-out build/xschem/ring.spice,$(NETLISTS)) build/layout/ring_sim.spice

.PHONY: power-budget

power-budget: $(POWER_CELLS)
	@mkdir -p $(POWER)/tt
	printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n' > $(POWER)/header.spice
	printf '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n' > $(POWER)/cells.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d' $(POWER_CELLS) >> $(POWER)/cells.spice
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(POWER)/.spiceinit
	cd $(POWER)/tt && SPICE_USERINIT_DIR=$(CURDIR)/$(POWER) SIGNOFF_HEADER=../header.spice SIGNOFF_NETLIST=../cells.spice \
	    SIGNOFF_DIR=. SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
	    tclsh $(CURDIR)/benches/bench.tcl power > figures.txt; status=$$?; cat figures.txt; test $$status -eq 0
# power (end)

# jitter check (begin)
# the jitter bench's sensitivities and ISF at tt against injections into the free-running ring, outside CI; it
# writes signoff's header for the corner and its start-up file as behav-fit does, and its cells are signoff's
# for the jitter bench: the drawn ring's merged extraction and every other block's schematic
JITTER_CHECK := build/jitter_check

.PHONY: jitter-check

# signoff's environment for a bench at tt, with behav-fit's header and start-up file
tt_env = SPICE_USERINIT_DIR=$(CURDIR)/$(BEHAV) SIGNOFF_HEADER=$(CURDIR)/$(BEHAV)/header_tt.spice \
    SIGNOFF_NETLIST=$(CURDIR)/$(BEHAV)/cells.spice SIGNOFF_DIR=. SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt \
    SIGNOFF_VDD=$(word 2,$(BEHAV_tt)) SIGNOFF_TEMP=$(word 3,$(BEHAV_tt))

jitter-check: netlists layout $(BEHAV)/cells.spice $(BEHAV)/.spiceinit $(BEHAV)/header_tt.spice
	@mkdir -p $(JITTER_CHECK)/tt
	cd $(JITTER_CHECK)/tt && $(tt_env) \
	    tclsh $(CURDIR)/benches/bench.tcl jitter_check > figures.txt; status=$$?; cat figures.txt; test $$status -eq 0
# jitter check (end)

# dead loop (begin)
# the transistor loop at tt with both pump codes at 0 and a reference that walks the phase through the cycle,
# outside CI; its cells are signoff's for the loop bench (the drawn ring's merged extraction, every other block's
# schematic); figures in build/dead_loop/tt/figures.txt
DEAD_LOOP := build/dead_loop

.PHONY: dead-loop

dead-loop: netlists layout $(BEHAV)/cells.spice $(BEHAV)/.spiceinit $(BEHAV)/header_tt.spice
	@mkdir -p $(DEAD_LOOP)/tt
	cd $(DEAD_LOOP)/tt && $(tt_env) \
	    tclsh $(CURDIR)/benches/bench.tcl dead_loop > figures.txt; status=$$?; cat figures.txt; test $$status -eq 0
# dead loop (end)

# flow (begin)
# clockgen_ctrl through the stock OpenROAD flow at the slow and fast corners; figures in build/flow/figures.txt
.PHONY: flow

flow:
	@mkdir -p build/flow
	tclsh flow/ctrl.tcl build/flow > build/flow/figures.part
	mv build/flow/figures.part build/flow/figures.txt
	cat build/flow/figures.txt
# flow (end)

# design point (begin)
# The load filter's corner and the pumps' scale swept by the model at tt, ss and ff (finding 42), outside CI. A
# signoff run clears its bench's other corners, so each corner's params of the model and jitter benches (and the
# jitter bench's ISF) are kept under build/design_point/BENCH_CORNER; a bench runs only where they are missing
# (delete them to run it again). Its exit status is not read, since the jitter bench exits 1 on the missed jitter
# row; a run without params fails the copy. The table goes to build/design_point/table.rst.
DESIGN_POINT := build/design_point
DESIGN_CORNERS := tt ss ff

.PHONY: design-point

$(DESIGN_POINT)/%/params.json: | netlists layout
	@mkdir -p $(@D)
	-signoff sim signoff/clockgen.toml $(firstword $(subst _, ,$*)) --corner $(lastword $(subst _, ,$*))
	cp $(SIM_OUT)/clockgen.sim.$(firstword $(subst _, ,$*))/spec/$(firstword $(subst _, ,$*))/$(lastword $(subst _, ,$*))/command.log $(@D)/
	if [ $(firstword $(subst _, ,$*)) = jitter ]; then \
	    cp $(SIM_OUT)/clockgen.sim.jitter/spec/jitter/$(lastword $(subst _, ,$*))/isf.txt $(@D)/; fi
	cp $(SIM_OUT)/clockgen.sim.$(firstword $(subst _, ,$*))/spec/$(firstword $(subst _, ,$*))/$(lastword $(subst _, ,$*))/params.json $@

design-point: $(foreach c,$(DESIGN_CORNERS),$(DESIGN_POINT)/model_$(c)/params.json $(DESIGN_POINT)/jitter_$(c)/params.json) \
        python/clockgen/design_point.py python/clockgen/model.py
	PYTHONPATH=python python3 -m clockgen.design_point \
	    $(foreach c,$(DESIGN_CORNERS),--model $(c)=$(DESIGN_POINT)/model_$(c)/params.json --jitter $(c)=$(DESIGN_POINT)/jitter_$(c)/params.json) \
	    --out $(DESIGN_POINT)/table.rst 2> $(DESIGN_POINT)/rows.txt || { cat $(DESIGN_POINT)/rows.txt; exit 1; }
# design point (end)
