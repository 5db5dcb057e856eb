# blocked    constraints written by chops.cases

# Virtual clock and port delays
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {a_in}]
set_input_delay 0 -clock vclk [get_ports {b_in}]
set_input_delay 0 -clock vclk [get_ports {fa_b}]
set_input_delay 0 -clock vclk [get_ports {fa_cin}]
set_input_delay 0 -clock vclk [get_ports {mux_a1}]
set_input_delay 0 -clock vclk [get_ports {mux_s}]
set_input_delay 0 -clock vclk [get_ports {oai_a2_n}]
set_input_delay 0 -clock vclk [get_ports {oai_b1}]
set_input_delay 0 -clock vclk [get_ports {oai_b2}]
set_input_delay 0 -clock vclk [get_ports {nor_a}]
set_input_delay 0 -clock vclk [get_ports {nor_b}]
set_output_delay 0 -clock vclk [get_ports {y_carry}]
set_output_delay 0 -clock vclk [get_ports {y_oai}]

# Input transitions and output loads
set_input_transition 0.1 [get_ports {a_in}]
set_input_transition 0.08 [get_ports {b_in}]
set_input_transition 0.1 [get_ports {fa_b}]
set_input_transition 0.1 [get_ports {fa_cin}]
set_input_transition 0.1 [get_ports {mux_a1}]
set_input_transition 0.1 [get_ports {mux_s}]
set_input_transition 0.1 [get_ports {oai_a2_n}]
set_input_transition 0.1 [get_ports {oai_b1}]
set_input_transition 0.1 [get_ports {oai_b2}]
set_input_transition 0.1 [get_ports {nor_a}]
set_input_transition 0.1 [get_ports {nor_b}]
set_load 0.005 [get_ports {y_carry}]
set_load 0.005 [get_ports {y_oai}]

# Side inputs
set_case_analysis 0 [get_ports {fa_b}]
set_case_analysis 1 [get_ports {fa_cin}]
set_case_analysis 1 [get_ports {mux_a1}]
set_case_analysis 1 [get_ports {mux_s}]
set_case_analysis 1 [get_ports {oai_a2_n}]
set_case_analysis 1 [get_ports {oai_b1}]
set_case_analysis 0 [get_ports {oai_b2}]
set_case_analysis 1 [get_ports {nor_a}]
set_case_analysis 0 [get_ports {nor_b}]
