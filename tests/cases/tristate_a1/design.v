// tristate_a1    written by chops.cases (python -m chops cases)

module tristate_a1 (en, data, a_hold, a_other, te_on, te_off, a_off, y_en, y_data);
  input en;
  input data;
  input a_hold;
  input a_other;
  input te_on;
  input te_off;
  input a_off;
  output y_en;
  output y_data;
  wire bus_data;
  wire bus_en;
  wire en_b;

  sky130_fd_sc_hd__inv_1 u0 (.A(en), .Y(en_b));
  sky130_fd_sc_hd__ebufn_2 u1 (.A(a_hold), .TE_B(en_b), .Z(bus_en));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(a_other), .TE_B(en), .Z(bus_en));
  sky130_fd_sc_hd__inv_1 u3 (.A(bus_en));
  sky130_fd_sc_hd__inv_1 u4 (.A(bus_en), .Y(y_en));
  sky130_fd_sc_hd__inv_1 u5 (.A(y_en));
  sky130_fd_sc_hd__inv_1 u6 (.A(en_b));
  sky130_fd_sc_hd__inv_1 u7 (.A(data));
  sky130_fd_sc_hd__ebufn_2 u8 (.A(data), .TE_B(te_on), .Z(bus_data));
  sky130_fd_sc_hd__ebufn_2 u9 (.A(a_off), .TE_B(te_off), .Z(bus_data));
  sky130_fd_sc_hd__inv_1 u10 (.A(bus_data));
  sky130_fd_sc_hd__inv_1 u11 (.A(bus_data), .Y(y_data));
  sky130_fd_sc_hd__inv_1 u12 (.A(y_data));
endmodule
