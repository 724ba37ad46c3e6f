# yd_seq timing constraints
current_design yd_seq

# Clock at the macro's fastest rate
set period 10.0
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]
set_clock_transition 0.1 [get_clocks CLK]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [get_ports {WAKE FAST ACC_EN PWR_N}]
set_load 0.030 [get_ports {READY ISO}]
set_max_transition 1.5 [current_design]

# SLEEP, LL and RST_N are launched by the system's flip-flops on the rising edge. The early
# bound matches the benches, which launch every input 0.1 ns after that edge.
set system_inputs [get_ports {SLEEP LL RST_N}]
set_input_delay -clock CLK -max 3.0 $system_inputs
set_input_delay -clock CLK -min 0.1 $system_inputs

# WK_RDY follows WAKE through the WK driver, the trunk and the detector. WAKE leaves up to
# 2.0 ns after the falling edge at the slow corner, the far end crosses the detector's
# threshold (at most 0.79 VDD) in 68% of its 0.9 VDD time of up to 0.94 ns, and the
# detector adds 0.2 ns: 2.8 ns, bounded at 3.7 ns. A release in the low phase is not
# covered: WK_RDY can then reach the FAST latch as it closes (doc/sequencer.md).
set_input_delay -clock CLK -clock_fall -max 3.7 [get_ports WK_RDY]
set_input_delay -clock CLK -clock_fall -min 0.3 [get_ports WK_RDY]

# RAIL_RDY comes from the rail detector, asynchronous to CLK, and reaches ISO and WAKE
# through one gate each and the access-enable latch. It is a false path: STA does not time
# it against CLK, and the flow bounds no delay on it. The first access after a standby waits
# for READY, because RAIL_RDY can reach that latch as it closes (doc/sequencer.md).
set_false_path -from [get_ports RAIL_RDY]

# ACC_EN must settle before the rising edge, where the decoder gates the access, and so
# must ISO and PWR_N, which enter standby with it. READY leaves the system's flip-flops
# 1.0 ns of setup. WAKE leaves the WK trunk 2.5 ns to settle.
set_output_delay -clock CLK -max 0.0 [get_ports {ACC_EN ISO PWR_N}]
set_output_delay -clock CLK -max 1.0 [get_ports READY]
set_output_delay -clock CLK -max 2.5 [get_ports WAKE]

# FAST only selects the sense-enable tap, which the decoder reads first at the fast tap,
# 0.94 ns after the rising edge at ff_hot (0.61 ns to WLEN and 0.33 ns to the tap). FAST
# may therefore settle up to 0.5 ns after the rising edge, so a late WK_RDY still grants
# the fast tap in the same low phase.
set_output_delay -clock CLK -max -0.5 [get_ports FAST]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
