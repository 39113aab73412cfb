PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set lvs_netlist 0; set top_is_subckt 1; set undo_type memory
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

LEAVES := katri_bias katri_sbuf katri_obuf katri_cmp katri_core katri_ladder katri_plogic
GENERATED := katri_string katri_tapsel
CELLS := $(foreach cell,$(LEAVES) $(GENERATED),build/cells/$(cell).spice)
STIMULI := $(foreach bench,func settle hold hold_m0 hold_m3 wake current fine,build/stim/$(bench).spice)
AGREE_STIMULI := $(foreach part,1 2 3 4,build/agree/agree_part$(part).spice)

.PHONY: all cells rtl stimuli check test signoff main crossings datasheet-plots model-mc clean \
	fine-circuit windows-check
.DELETE_ON_ERROR:

all: cells rtl stimuli

# LEAF NETLISTS
cells: $(CELLS)

build/cells/%.spice: xschem/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl '$(XSCHEM_TCL)' -o $(CURDIR)/build/cells $(CURDIR)/$<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

build/cells/katri_string.spice build/cells/katri_tapsel.spice &: netlist/gen_string_tapsel.py
	@mkdir -p build/cells
	$(PYTHON) netlist/gen_string_tapsel.py --out build/cells

# SEQUENCER
rtl: build/rtl/katri_seq.vvp build/rtl/katri_seq_view_gates.spice build/rtl/katri_seq_cosim_taps.spice

build/rtl/katri_seq.vvp: rtl/katri_seq.sv rtl/katri_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s katri_seq_cosim rtl/katri_seq_cosim.sv rtl/katri_seq.sv

build/rtl/katri_seq_gates.spice: rtl/katri_seq.sv rtl/synth.tcl rtl/gates_to_spice.py
	@mkdir -p build/rtl
	yosys -c rtl/synth.tcl > build/rtl/synth.log

build/rtl/katri_seq_view_gates.spice: build/rtl/katri_seq_gates.spice netlist/seq_views.py
	$(PYTHON) netlist/seq_views.py --gates build/rtl/seq_view_wrapper.spice
	cat build/rtl/katri_seq_gates.spice build/rtl/seq_view_wrapper.spice > $@

# The whole-circuit benches drive the tap selects straight from the bridge
build/rtl/katri_seq_cosim_taps.spice: netlist/katri_seq_cosim.spice benches/seq_taps.py
	@mkdir -p build/rtl
	$(PYTHON) benches/seq_taps.py --view netlist/katri_seq_cosim.spice --out $@

# BENCH STIMULI
stimuli: $(STIMULI) $(AGREE_STIMULI)

$(STIMULI) &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py --out build/stim

# The agree chain's controls, from a run of the sequencer RTL on fine's inputs
$(AGREE_STIMULI) &: benches/agree_stim.py benches/agree_tb.sv benches/stimulus.py rtl/katri_seq.sv
	$(PYTHON) benches/agree_stim.py --out build/agree

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

# The drawn core first: its DRC, LVS and extraction take about a minute, katri.toml a whole CI
# run (38 minutes of signoff in the clean-clone run of c0f301a on 8 cores, README CI note)
signoff: all
	signoff run signoff/katri_core.toml
	signoff run signoff/katri.toml

check: all test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# MAIN JOB: the whole circuit at typical, with a plot of VOUT
main: all
	signoff sim signoff/katri.toml func --corner tt
	$(PYTHON) benches/plot_func.py build/signoff/katri.sim.func/spec/func/tt/func.dat doc/func_tt.png

# DATASHEET CURVES
# From the last `make signoff`, which must have run katri.toml whole: the whole-circuit
# waveforms, and the table of held levels that each fine run leaves in its folder
datasheet-plots:
	$(PYTHON) benches/plot_datasheet.py --spec build/signoff/katri/spec --out doc

# CROSSINGS
# Each block's shortest bench at the crossings of process, supply, temperature and passives,
# outside CI. The configuration sits in benches/ so that CI, which runs every configuration
# in signoff/, leaves it out. Two cores, so the run can share the machine.
crossings: cells
	signoff run -j 2 benches/crossings.toml

# The model at 300 mismatch samples at its worst nominal corner, and the nominal run for the plot
MC_CORNER ?= ff_hot
model-mc: cells
	signoff sim signoff/katri.toml model --samples 300 --corner $(MC_CORNER) -j 2 --out build/model-mc
	signoff sim signoff/katri.toml model --samples 0 --corner $(MC_CORNER) -j 1 --out build/model-nominal
	$(PYTHON) model/report.py build/model-mc --corner $(MC_CORNER) --nominal build/model-nominal \
		--source "work tree at $$(git rev-parse --short HEAD)"

# FINE AND AGREE CHECKS
# One part at one corner, outside CI (benches/checks.toml): the whole-circuit fine deck, and the
# chain's conversion windows against its full-length run on the same stimulus and grid
CHECK_PART ?= 2
CHECK_CORNER ?= tt
fine-circuit: all
	signoff sim benches/checks.toml fine_circuit --corner $(CHECK_CORNER) --at part=$(CHECK_PART) \
		--out build/fine-circuit-$(CHECK_CORNER)-$(CHECK_PART)

windows-check: all
	signoff sim benches/checks.toml windows_check --corner $(CHECK_CORNER) --at part=$(CHECK_PART) \
		--out build/windows-check-$(CHECK_CORNER)-$(CHECK_PART)

clean:
	rm -rf build

# LAYOUT
# 'make all' builds the drawn core, since both signoff configurations read it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
all: layout

layout: build/layout/katri_core.gds

build/layout/katri_core.gds: layout/katri_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/katri_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (build/layout/magic.log)"; exit 1; }

layout-png: doc/katri_core.png

doc/katri_core.png: build/layout/katri_core.gds layout/plot_core.py
	klayout -zz -r layout/plot_core.py -rd gds=$< -rd png=$@ -rd width=1200 -rd height=900
