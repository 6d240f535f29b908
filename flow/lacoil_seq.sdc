# lacoil_seq timing constraints
current_design lacoil_seq

# Clock, 1 MHz
set period 1000.0
create_clock -name CLK -period $period [get_ports CLK]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the comparator input and the analog loads
# CMP settles within tens of nanoseconds of the rising edge on which the StrongARM evaluates, and the
# code lines, DRST, READY and NOOSC have the rest of the cycle to settle in the DAC and the detector,
# so a fifth of the period is given to each side. The earliest CMP change is taken at the edge itself.
set io_budget [expr {0.2 * $period}]
set_input_delay -max $io_budget -clock CLK [get_ports CMP]
set_input_delay -min 0.0 -clock CLK [get_ports CMP]
set_output_delay -max $io_budget -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {EN CMP}]
set_load 0.01 [all_outputs]

# EN is asynchronous to CLK and enters through the two-flop synchroniser, whose second flop releases
# the sequencer on a clock edge, so no path from EN is timed.
set_false_path -from [get_ports EN]
