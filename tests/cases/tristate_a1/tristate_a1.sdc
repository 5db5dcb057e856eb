# tristate_a1    constraints written by chops.cases

# Virtual clock and port delays
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {en}]
set_input_delay 0 -clock vclk [get_ports {data}]
set_input_delay 0 -clock vclk [get_ports {a_hold}]
set_input_delay 0 -clock vclk [get_ports {a_other}]
set_input_delay 0 -clock vclk [get_ports {te_on}]
set_input_delay 0 -clock vclk [get_ports {te_off}]
set_input_delay 0 -clock vclk [get_ports {a_off}]
set_output_delay 0 -clock vclk [get_ports {y_en}]
set_output_delay 0 -clock vclk [get_ports {y_data}]

# Input transitions and output loads
set_input_transition 0.1 [get_ports {en}]
set_input_transition 0.08 [get_ports {data}]
set_input_transition 0.1 [get_ports {a_hold}]
set_input_transition 0.1 [get_ports {a_other}]
set_input_transition 0.1 [get_ports {te_on}]
set_input_transition 0.1 [get_ports {te_off}]
set_input_transition 0.1 [get_ports {a_off}]
set_load 0.005 [get_ports {y_en}]
set_load 0.005 [get_ports {y_data}]

# Side inputs
set_case_analysis 1 [get_ports {a_hold}]
set_case_analysis 0 [get_ports {a_other}]
set_case_analysis 0 [get_ports {te_on}]
set_case_analysis 1 [get_ports {te_off}]
set_case_analysis 1 [get_ports {a_off}]

# Edges that cannot occur or cannot be measured
# With A held at 1, u1 turning on cannot make Z fall (design review R7)
set_false_path -fall_through [get_pins {u1/TE_B}] -fall_through [get_pins {u1/Z}]
# u1 turning off hands bus_en to u2, whose own enable would make the edge
set_false_path -rise_through [get_pins {u1/TE_B}]
# With A held at 0, u2 turning on cannot make Z rise
set_false_path -fall_through [get_pins {u2/TE_B}] -rise_through [get_pins {u2/Z}]
# u2 turns on as en falls while u1 drives bus_en until en_b rises; the two fight, which no table
# holds
set_false_path -fall_through [get_pins {u2/TE_B}] -fall_through [get_pins {u2/Z}]
# u2 turning off leaves bus_en at its level until u1 drives it, so no edge comes from u2
set_false_path -rise_through [get_pins {u2/TE_B}]
