# Timing constraints of vastapline_logic (rtl/vastapline_logic.sv): the wake-up
# sequencer and the frequency-code row on the 100 MHz reference clock.
# Read by the OpenROAD flow (flow/config.mk) and again by flow/sta.tcl for the
# figures, one corner at a time.
current_design vastapline_logic

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
# Reference jitter and margin.
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cell and net delays (data and clock paths).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from kit cells of the surrounding logic; outputs drive the banks'
# lines and the enable inverters through their wiring: a 6 um driver inverter
# gate (cbank bit 6) and up to 300 um of wire, taken as 20 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Synchronous inputs: the code (coarse, fine), en and the release of rst_n come
# from registers on clk; they may use 20% of the period before the edge and
# change no earlier than 100 ps after it.
set sync_inputs [get_ports {en rst_n coarse[*] fine[*]}]
set_input_delay -clock clk -max [expr 0.2 * $clk_period] $sync_inputs
set_input_delay -clock clk -min 0.10 $sync_inputs

# det comes from the amplitude detector, asynchronous to clk, into the
# sequencer's two-flop synchroniser: no clock, no hold relation; its path to the
# first flop is bounded to 2 ns so that the synchroniser keeps its settling time.
# check_setup therefore names det (no input delay) and det_m/D (no clocked
# check); the bound is the path's only constraint, and the flow's worst setup
# slack is usually this one.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports det]
set_false_path -hold -from [get_ports det]

# Outputs: bank lines and enables must be settled 20% of the period before the
# next edge; the analog blocks have no hold requirement.
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
