# readout_sequencer constraints, 50 MHz system clock

create_clock -name clk -period 20.0 [get_ports clk]

# jitter of the system clock
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Each phase output drives the first stage of a phase driver (about 3 fF)
# and the wire to it.
set_load 0.02 $outputs

# on-chip variation, 5% on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The register port and run come from the host's flops on clk, which spend
# up to 8 ns in their own logic and wiring. rst_n is released by the
# system's reset synchroniser on clk, so its release is timed like the rest.
set_input_delay {*}$outside -max 8.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# The phase drivers and their gate lines take up to 5 ns. Every edge then
# lands within the clock that set it, so edges one clock apart never overlap.
set_output_delay {*}$outside -max 5.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
