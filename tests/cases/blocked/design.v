// blocked    written by chops.cases (python -m chops cases)

module blocked (a_in, b_in, fa_b, fa_cin, mux_a1, mux_s, oai_a2_n, oai_b1, oai_b2, nor_a, nor_b, y_carry, y_oai);
  input a_in;
  input b_in;
  input fa_b;
  input fa_cin;
  input mux_a1;
  input mux_s;
  input oai_a2_n;
  input oai_b1;
  input oai_b2;
  input nor_a;
  input nor_b;
  output y_carry;
  output y_oai;
  wire carry;
  wire oai;

  sky130_fd_sc_hd__inv_1 u0 (.A(a_in));
  sky130_fd_sc_hd__fa_1 u1 (.A(a_in), .B(fa_b), .CIN(fa_cin), .COUT(carry));
  sky130_fd_sc_hd__mux2i_2 u2 (.A0(carry), .A1(mux_a1), .S(mux_s));
  sky130_fd_sc_hd__inv_1 u3 (.A(carry), .Y(y_carry));
  sky130_fd_sc_hd__inv_1 u4 (.A(y_carry));
  sky130_fd_sc_hd__inv_1 u5 (.A(b_in));
  sky130_fd_sc_hd__o2bb2ai_1 u6 (.A1_N(b_in), .A2_N(oai_a2_n), .B1(oai_b1), .B2(oai_b2), .Y(oai));
  sky130_fd_sc_hd__nor3_4 u7 (.A(nor_a), .B(nor_b), .C(oai));
  sky130_fd_sc_hd__inv_1 u8 (.A(oai), .Y(y_oai));
  sky130_fd_sc_hd__inv_1 u9 (.A(y_oai));
endmodule
