# every view, the typical runs and their plots
BLOCKS := bias pfd cp_prop cp_int filter gm ring window div outbuf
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

# the behavioural loop at tt, closed first; outside signoff, so it carries its own header and start-up file
BEHAV := build/behav
behav-loop: netlists behav
	@mkdir -p $(BEHAV)/tt
	printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n' > $(BEHAV)/header.spice
	printf '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n' > $(BEHAV)/cells.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d' $(NETLISTS) >> $(BEHAV)/cells.spice
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(BEHAV)/.spiceinit
	cd $(BEHAV)/tt && SPICE_USERINIT_DIR=$(CURDIR)/$(BEHAV) SIGNOFF_HEADER=../header.spice SIGNOFF_NETLIST=../cells.spice \
	    SIGNOFF_DIR=. SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 CLOCKGEN_OSDI=$(CURDIR)/build/behav/ring_osc.osdi \
	    tclsh $(CURDIR)/benches/bench.tcl behav | tee figures.txt
	cp $(BEHAV)/tt/lock_behavioural_tt.png plots/lock_behavioural_tt.png

test:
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

.PHONY: logic lint

# the self-checking bench around the loop model, then the reset test
logic: $(LOGIC_RTL) $(LOGIC_BENCH) tb/analog_model.svh tb/reset_test.sv
	@mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Wall -Wno-timescale -I tb -o $(LOGIC_OUT)/bench.vvp $(LOGIC_BENCH) $(LOGIC_RTL)
	vvp -n $(LOGIC_OUT)/bench.vvp | tee $(LOGIC_OUT)/bench.log
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_OUT)/reset.vvp tb/reset_test.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_OUT)/reset.vvp | tee $(LOGIC_OUT)/reset.log
	grep -qx 'failures = 0' $(LOGIC_OUT)/bench.log
	grep -qx 'reset_unknowns = 0' $(LOGIC_OUT)/reset.log

lint:
	verilator --lint-only -Wall --top-module clockgen_ctrl $(LOGIC_RTL)
	yosys -q -p 'read_slang $(LOGIC_RTL); synth -top clockgen_ctrl; check -assert'
# logic (end)

# crossings (begin)
# each block's short deck at the crossings, outside CI; jobs follow nproc, at most four
CROSSINGS_JOBS ?= 0

.PHONY: crossings

crossings: netlists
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
