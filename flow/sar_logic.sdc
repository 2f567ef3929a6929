# Constraints of sar_logic, shared by the flow and the timing and power benches

current_design sar_logic

# 4 MHz converter clock
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The benches judge slack with this derate, so the flow repairs against it too.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions
# comp_p and comp_n are valid 25 ns after clkc rises and hold until the next evaluation.
# We add 5 ns for the clkc buffers and the wires to the comparator and back.
set_input_delay -max 30 -clock clk [get_ports {comp_p comp_n}]
set_input_delay -min 0 -clock clk [get_ports {comp_p comp_n}]

# tester inputs and cnv, all driven on the rising edge
set_input_delay -max 50 -clock clk [get_ports {tm[*] sdi cnv}]
set_input_delay -min 0 -clock clk [get_ports {tm[*] sdi cnv}]

# Reset is asserted at once and released through the two-flop synchroniser.
set_false_path -from [get_ports rst_n]

# DAC drivers and sampling switches
# They change on the falling edge and the array must settle before the comparator evaluates
# on the next rising edge, so the logic keeps 10 ns of the 125 ns low phase.
set_output_delay -max 115 -clock clk [get_ports {drive_p[*] drive_n[*] smp}]
set_output_delay -min 0 -clock clk [get_ports {drive_p[*] drive_n[*] smp}]

# read-out
set_output_delay -max 50 -clock clk [get_ports {dout[*] dv sdo}]
set_output_delay -min 0 -clock clk [get_ports {dout[*] dv sdo}]

# boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n comp_p comp_n tm[*] sdi cnv}]
set_load 0.01 [get_ports {drive_p[*] drive_n[*] smp clkc}]
set_load 0.05 [get_ports {dout[*] dv sdo}]
