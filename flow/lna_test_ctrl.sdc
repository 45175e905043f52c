# lna_test_ctrl at 50 MHz from the tester, in ns

current_design lna_test_ctrl

create_clock -name CLK -period 20.0 [get_ports CLK]

# The tester drives MODE and releases RST_N on its own CLK edges, so both are timed
# against CLK. The reset then keeps its recovery and removal checks.
set inputs [get_ports {MODE[*] RST_N}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay -clock CLK -max 4.0 $inputs
set_input_delay -clock CLK -min 0.0 $inputs
set_output_delay -clock CLK -max 4.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
