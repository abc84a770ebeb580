current_design search

# 10 MHz bench clock; the ring's odd stages run on the falling edge, so the paths from a
# rising-edge flop into them have half a period
create_clock -name clk -period 100 [get_ports clk]
set_propagated_clock [get_clocks clk]

# 5% on-chip variation on cells and nets, clock and data: early paths 5% faster, late 5% slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worse and sgn are the comparators' latch outputs. A latch changes only after its strobe, and
# every strobe starts at a falling edge, so both count from that edge. 30 ns gives the comparator
# and its drivers 30 ns from the edge to regenerate; the logic keeps the other 20 ns of the half
# phase before the rising edge that samples them.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 [get_ports {worse sgn}]
set_input_delay -clock clk -clock_fall -max 30 [get_ports {worse sgn}]
set_input_delay -clock clk -clock_fall -min 1 [get_ports {worse sgn}]

# start and the release of rst_n come from the chip's start-up sequencer, registered on the
# rising edge: a fifth of the period for it
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n start}]
set_input_delay -clock clk -max 20 [get_ports {rst_n start}]
set_input_delay -clock clk -min 1 [get_ports {rst_n start}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]

# every output is a flop output that the phase drivers and the dac take as starting at its
# clock edge: each must settle within 5 ns of the edge that launches it, which leaves 45 ns of
# the half-phase to the drivers and to the dac's settling. h[1], h[3], h[5] and h[7] come from
# the falling-edge flops.
set rise_outputs [get_ports {code[*] h[0] h[2] h[4] h[6] sgn_b busy done at_limit sign_frame}]
set fall_outputs [get_ports {h[1] h[3] h[5] h[7]}]
set_output_delay -clock clk -max 95 $rise_outputs
set_output_delay -clock clk -min 0 $rise_outputs
set_output_delay -clock clk -clock_fall -max 95 $fall_outputs
set_output_delay -clock clk -clock_fall -min 0 $fall_outputs

# code drives the dac's tree of 16 transmission gates and an inverter (about 0.3 pF on code[0]);
# the other outputs drive one to four kit cells of the phase drivers
set_load 0.3 [get_ports {code[*]}]
set_load 0.02 [get_ports {h[*] sgn_b busy done at_limit sign_frame}]
