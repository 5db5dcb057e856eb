# resistive    constraints written by chops.cases

# Virtual clock and port delays
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {r9_in}]
set_input_delay 0 -clock vclk [get_ports {r2_in}]
set_input_delay 0 -clock vclk [get_ports {m_in}]
set_input_delay 0 -clock vclk [get_ports {r9_a}]
set_input_delay 0 -clock vclk [get_ports {r9_b}]
set_input_delay 0 -clock vclk [get_ports {r2_a}]
set_input_delay 0 -clock vclk [get_ports {r2_b}]
set_input_delay 0 -clock vclk [get_ports {nand_b}]
set_output_delay 0 -clock vclk [get_ports {y_near}]
set_output_delay 0 -clock vclk [get_ports {y_far}]
set_output_delay 0 -clock vclk [get_ports {y_r2}]
set_output_delay 0 -clock vclk [get_ports {y_m}]

# Input transitions and output loads
set_input_transition 0.05 [get_ports {r9_in}]
set_input_transition 0.1 [get_ports {r2_in}]
set_input_transition 0.2 [get_ports {m_in}]
set_input_transition 0.1 [get_ports {r9_a}]
set_input_transition 0.1 [get_ports {r9_b}]
set_input_transition 0.1 [get_ports {r2_a}]
set_input_transition 0.1 [get_ports {r2_b}]
set_input_transition 0.1 [get_ports {nand_b}]
set_load 0.005 [get_ports {y_near}]
set_load 0.005 [get_ports {y_far}]
set_load 0.005 [get_ports {y_r2}]
set_load 0.005 [get_ports {y_m}]

# Side inputs
set_case_analysis 0 [get_ports {r9_a}]
set_case_analysis 0 [get_ports {r9_b}]
set_case_analysis 0 [get_ports {r2_a}]
set_case_analysis 0 [get_ports {r2_b}]
set_case_analysis 1 [get_ports {nand_b}]
