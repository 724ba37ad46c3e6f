# yellow-doze build: netlists from xschem, the typed-out array, the synthesised sequencer.
# Everything lands in build/; nothing built is committed.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

SCH  := $(wildcard xschem/*.sch)
XNET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
ROUTED_SEQ := build/flow/results/sky130hd/yd_seq/base/6_final.def

.PHONY: all netlists array seq layout clean wake-setup
all: netlists array seq layout

netlists: $(XNET)

# The 16 x 16 array is regular: scripts/gen_array.py types out both views.
array: build/spice/yd_array.spice build/spice/yd_array_wl.spice
build/spice/yd_array.spice build/spice/yd_array_wl.spice &: scripts/gen_array.py build/xschem/yd_half.spice
	@mkdir -p build/spice
	$(PYTHON) scripts/gen_array.py --out build/spice

# The drawn array: Magic paints yd_cell and places it 16 x 16 (build/layout, never committed).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/yd_array.mag
build/layout/yd_array.mag: layout/yd_array.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/yd_array.tcl </dev/null
	@test -s build/layout/yd_array.gds

# xschem writes a top-level netlist with the .subckt lines commented out; the sed line
# turns it back into a subcircuit that the levels above and the benches instantiate.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(SCH)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@test -s $@

# The sequencer: Yosys to the kit's standard cells, then their transistors by name.
KITSPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := CLK SLEEP LL RST_N WK_RDY RAIL_RDY WAKE FAST ACC_EN READY ISO PWR_N VDD VSS
seq: build/spice/yd_seq.spice
build/seq/yd_seq.json: rtl/yd_seq.sv flow/synth.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c flow/synth.tcl
build/spice/yd_seq.spice: build/seq/yd_seq.json flow/json2spice.py
	@mkdir -p build/spice
	$(PYTHON) flow/json2spice.py $< yd_seq "$(SEQ_PORTS)" $(KITSPICE) $@

clean:
	rm -rf build

# Python environment of the scripts and tests: numpy and pytest from PyPI.
VENV := build/venv
.PHONY: venv test
venv: $(VENV)/.installed
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy pytest
	@touch $@

# The project's own tests: measurement and generator scripts.
# The tests read the built netlists and the routed sequencer, so a fresh clone builds them first.
test: venv all $(ROUTED_SEQ)
	$(VENV)/bin/python -m pytest -q tests

# The wake setup sweep for the datasheet, outside CI: writes doc/wake_setup.md.
build/sweeps/wake_setup.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out build/sweeps wake_setup
wake-setup: all build/sweeps/wake_setup.sp
	tclsh scripts/wake_setup.tcl

# The read bench on the array with estimated wire loads, outside CI, for the README's
# comparison with the extraction: signoff sim benches/datasheet.toml read_wl --corner tt
build/sweeps/read_wl.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out build/sweeps read_wl
.PHONY: read-wl
read-wl: all build/sweeps/read_wl.sp

# Access cost of the header's drop, outside CI: the read bench on the array with wire
# loads at ss_cold, with the header and with VDDP shorted to VDD (doc/datasheet.md)
build/sweeps/read_noheader.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out build/sweeps read_noheader
# The waveforms of a wake from gated standby at tt, outside CI, for the datasheet's figure
build/sweeps/wake_trace.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out build/sweeps wake_trace
.PHONY: wake-trace
wake-trace: all build/sweeps/wake_trace.sp
	signoff sim --out build/sweeps/wake_trace benches/datasheet.toml wake_trace --corner tt

.PHONY: header-cost
header-cost: all build/sweeps/read_wl.sp build/sweeps/read_noheader.sp
	signoff sim --out build/sweeps/header_on benches/datasheet.toml read_wl --corner ss_cold
	signoff sim --out build/sweeps/header_off benches/datasheet.toml read_noheader --corner ss_cold

# The word-line reset's saving at 50 MHz: the power bench on a decoder whose WLOFF is tied
# low, beside the same bench on the real decoder, and the switched periphery's share of the
# power (tt, outside CI).
build/sweeps/yd_decoder_noreset.spice: spice/yd_decoder.spice
	@mkdir -p build/sweeps
	sed -e 's/^Xwlo SAE WLOFF WLEN /Xwlo VSS VSS WLEN /' $< > $@
	grep -q '^Xwlo VSS VSS WLEN ' $@

build/sweeps/power_split.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out build/sweeps power_split

.PHONY: wl-reset-saving
wl-reset-saving: all build/sweeps/yd_decoder_noreset.spice build/sweeps/power_split.sp
	signoff sim --out build/sweeps/power_reset signoff/yellow_doze.toml power --corner tt
	signoff sim --out build/sweeps/power_noreset benches/wl_reset.toml power --corner tt
	signoff sim --out build/sweeps/power_split benches/datasheet.toml power_split --corner tt

# Crossings beyond the locked corners, run once outside CI; writes doc/crossings.md.
CROSSING_MACRO_JOBS ?= 2
CROSSING_JOBS ?= 4
.PHONY: crossings
crossings: all
	tclsh scripts/crossings.tcl --macro-jobs $(CROSSING_MACRO_JOBS) --jobs $(CROSSING_JOBS)

# The checkerboard at the two crossings farthest from the locked corners' pairing of
# process, supply and temperature, outside CI
.PHONY: crossings-checker
crossings-checker: all
	signoff sim -j 2 --out build/crossings/checker benches/crossings.toml checker --corner ss_hot_rchigh,ff_cold_rclow

# The sequencer's testbench and reset test in Icarus, on the RTL and the synthesised netlist.
.PHONY: logic seq-flow
logic: seq
	tclsh verif/run_logic.tcl

# The sequencer through the stock OpenROAD flow in build/flow, timed at the slow and fast corners.
seq-flow: seq
	tclsh flow/yd_seq_flow.tcl
$(ROUTED_SEQ): build/spice/yd_seq.spice flow/yd_seq_flow.tcl flow/yd_seq.sdc flow/yd_seq_cts.tcl flow/config.mk
	tclsh flow/yd_seq_flow.tcl
	@test -s $@

# Records of the real-number model, outside CI: a march test and 10,000 random cycles in
# Icarus on one corner's parameters each; they write doc/model_records.md.
MODEL_CORNERS ?= tt
.PHONY: model-march model-random
model-march:
	tclsh scripts/model_records.tcl march $(MODEL_CORNERS)
model-random:
	tclsh scripts/model_records.tcl random $(MODEL_CORNERS)

# Every word's read access once in both modes at ss_cold on the extracted array, outside CI:
# four decks of four rows, two at once; writes doc/every_word.md.
EVERY_WORD_DECKS := $(foreach p,0 1 2 3,build/every_word/every_word_$(p).sp)
$(EVERY_WORD_DECKS) &: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out build/every_word $(notdir $(basename $(EVERY_WORD_DECKS)))
.PHONY: every-word
every-word: all $(EVERY_WORD_DECKS)
	tclsh scripts/every_word.tcl

# The written and half-selected cells through the NMOS write mux, outside CI:
# signoff sim benches/write_margin.toml write_margin --corner ff_hot (and fs_hot)
build/sweeps/write_margin.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py --out build/sweeps write_margin
.PHONY: write-margin
write-margin: all build/sweeps/write_margin.sp

# The model's access against supply at tt beside the read bench's, outside CI: the read
# bench at five supplies, the model on model/params/tt.sv, and the datasheet's plot.
# PLOT_PYTHON needs matplotlib.
MODEL_SUPPLY_RUNS ?= build/sweeps/read_supply
PLOT_PYTHON ?= python3
.PHONY: model-supply
model-supply: all
	signoff sim -j 2 --out $(MODEL_SUPPLY_RUNS) signoff/yellow_doze.toml read --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98
	tclsh scripts/model_supply.tcl model/params/tt.sv tt $(MODEL_SUPPLY_RUNS) build/model/supply_tt.txt
	$(PLOT_PYTHON) scripts/plot_figures.py model_supply build/model/supply_tt.txt doc/img/model_supply_tt.png \
	    "yellow-doze access against supply, tt, 27 C"
