# chain_basic    constraints written by chops.cases

# Virtual clock and port delays
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {c_in}]
set_input_delay 0 -clock vclk [get_ports {nor_a}]
set_input_delay 0 -clock vclk [get_ports {nor_b}]
set_input_delay 0 -clock vclk [get_ports {aoi_a1}]
set_input_delay 0 -clock vclk [get_ports {aoi_a2}]
set_input_delay 0 -clock vclk [get_ports {aoi_b2}]
set_input_delay 0 -clock vclk [get_ports {aoi_c1}]
set_input_delay 0 -clock vclk [get_ports {nand_b}]
set_output_delay 0 -clock vclk [get_ports {y}]

# Input transitions and output loads
set_input_transition 1.5 [get_ports {c_in}]
set_input_transition 0.1 [get_ports {nor_a}]
set_input_transition 0.1 [get_ports {nor_b}]
set_input_transition 0.1 [get_ports {aoi_a1}]
set_input_transition 0.1 [get_ports {aoi_a2}]
set_input_transition 0.1 [get_ports {aoi_b2}]
set_input_transition 0.1 [get_ports {aoi_c1}]
set_input_transition 0.1 [get_ports {nand_b}]
set_load 0.005 [get_ports {y}]

# Side inputs
set_case_analysis 0 [get_ports {nor_a}]
set_case_analysis 0 [get_ports {nor_b}]
set_case_analysis 1 [get_ports {aoi_a1}]
set_case_analysis 0 [get_ports {aoi_a2}]
set_case_analysis 1 [get_ports {aoi_b2}]
set_case_analysis 0 [get_ports {aoi_c1}]
set_case_analysis 1 [get_ports {nand_b}]
