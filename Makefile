# yellow-doze build: netlists from xschem, the typed-out array, the synthesised sequencer.
# Everything lands in build/; nothing built is committed.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

SCH  := $(wildcard xschem/*.sch)
XNET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all netlists array seq clean
all: netlists array seq

netlists: $(XNET)

# The 16 x 16 array is regular: scripts/gen_array.py types out both views.
array: build/spice/yd_array.spice build/spice/yd_array_wl.spice
build/spice/yd_array.spice build/spice/yd_array_wl.spice &: scripts/gen_array.py
	@mkdir -p build/spice
	$(PYTHON) scripts/gen_array.py --out build/spice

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
SEQ_PORTS := CLK SLEEP LL RST_N WAKE FAST ACC_EN READY VDD VSS
seq: build/spice/yd_seq.spice
build/seq/yd_seq.json: rtl/yd_seq.sv flow/synth.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c flow/synth.tcl
build/spice/yd_seq.spice: build/seq/yd_seq.json flow/json2spice.py
	@mkdir -p build/spice
	$(PYTHON) flow/json2spice.py $< yd_seq "$(SEQ_PORTS)" $(KITSPICE) $@

clean:
	rm -rf build

# The project's own tests: measurement and generator scripts (pytest).
.PHONY: test
test:
	$(PYTHON) -m pytest -q tests

# Crossings beyond the locked corners, run once outside CI; writes doc/crossings.md.
CROSSING_MACRO_JOBS ?= 2
CROSSING_JOBS ?= 4
.PHONY: crossings
crossings: all
	tclsh scripts/crossings.tcl --macro-jobs $(CROSSING_MACRO_JOBS) --jobs $(CROSSING_JOBS)
