# Synthesis of the sequencer yd_seq to the kit's sky130_fd_sc_hd cells (typical Liberty).
# Run from the project root: yosys -c flow/synth.tcl
# Writes build/seq/yd_seq.json and .v; flow/json2spice.py turns the JSON into the
# transistor-level subcircuit build/spice/yd_seq.spice.
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
file mkdir build/seq

# read_verilog -sv keeps the asynchronous reset of the latches ($adlatch); read_slang
# folds it into the enable and data, which maps to a latch with a gated enable.
yosys read_liberty -lib $lib
yosys read_verilog -sv rtl/yd_seq.sv
yosys hierarchy -check -top yd_seq
# reset_n gets its delay cell while the RTL's assignment is still a connection
yosys insbuf -buf sky130_fd_sc_hd__dlygate4sd3_1 A X w:reset_n
yosys proc
yosys opt
# bit-blast to fine cells, then the latches onto the kit's latch cells
yosys techmap
yosys opt
yosys dfflegalize -cell {$_DLATCH_N_} 01 -cell {$_DLATCH_NN0_} 01
yosys dfflibmap -liberty $lib
# nor3b_1 rises through three stacked PMOS, 0.62 ns into one latch input at the slow
# corner, which WK_RDY cannot afford on its way to FAST
yosys abc -liberty $lib -dont_use sky130_fd_sc_hd__nor3b_1
yosys opt_clean
# every output port gets a driver cell of its own (ports that share a net get a buffer)
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys stat -liberty $lib
yosys check -assert
yosys write_json build/seq/yd_seq.json
yosys write_verilog -noattr build/seq/yd_seq.v
