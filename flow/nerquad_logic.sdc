# Nerquad calibration logic constraints

set period 20.0
set budget [expr {0.2 * $period}]

# Clocks
create_clock -name clk_cfg -period $period [get_ports clk_cfg]
create_clock -name ref_ok -period $period [get_ports ref_ok]

# ref_loss toggles on the fall of ref_ok, which comes at least 29 ns after clk_cfg has stopped.
# held and reset_n are steady at that edge and ref_loss is steady while clk_cfg runs, so both directions are false paths.
set_false_path -from [get_clocks ref_ok] -to [get_clocks clk_cfg]
set_false_path -from [get_clocks clk_cfg] -to [get_clocks ref_ok]

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay -max $budget -clock clk_cfg $inputs
set_input_delay -min 0 -clock clk_cfg $inputs
set_output_delay -max $budget -clock clk_cfg [all_outputs]
set_output_delay -min 0 -clock clk_cfg [all_outputs]

# The reset release and the lock-window flags are asynchronous to clk_cfg and land on synchronisers.
# Bound their wires to one period and drop their hold and removal checks.
set asynchronous [get_ports {rst_n up_late dn_late}]
set_max_delay $period -from $asynchronous
set_false_path -hold -from $asynchronous

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
