// chain_complex    written by chops.cases (python -m chops cases)

module chain_complex (s_pos, s_neg, pos_a0, pos_a1, sum_b, sum_cin, aoi_a1, aoi_a2, aoi_b2, aoi_c1, neg_a0, neg_a1, carry_b, carry_cin, oai_a2_n, oai_b1, oai_b2, y_pos, y_sum, y_cout);
  input s_pos;
  input s_neg;
  input pos_a0;
  input pos_a1;
  input sum_b;
  input sum_cin;
  input aoi_a1;
  input aoi_a2;
  input aoi_b2;
  input aoi_c1;
  input neg_a0;
  input neg_a1;
  input carry_b;
  input carry_cin;
  input oai_a2_n;
  input oai_b1;
  input oai_b2;
  output y_pos;
  output y_sum;
  output y_cout;
  wire m_neg;
  wire m_pos;
  wire sum_neg;
  wire sum_pos;

  sky130_fd_sc_hd__inv_1 u0 (.A(s_pos));
  sky130_fd_sc_hd__mux2i_2 u1 (.A0(pos_a0), .A1(pos_a1), .S(s_pos), .Y(m_pos));
  sky130_fd_sc_hd__inv_1 u2 (.A(m_pos));
  sky130_fd_sc_hd__fa_1 u3 (.A(m_pos), .B(sum_b), .CIN(sum_cin), .SUM(sum_pos));
  sky130_fd_sc_hd__inv_1 u4 (.A(sum_pos));
  sky130_fd_sc_hd__a221oi_1 u5 (.A1(aoi_a1), .A2(aoi_a2), .B1(sum_pos), .B2(aoi_b2), .C1(aoi_c1), .Y(y_pos));
  sky130_fd_sc_hd__inv_1 u6 (.A(y_pos));
  sky130_fd_sc_hd__inv_1 u7 (.A(s_neg));
  sky130_fd_sc_hd__mux2i_2 u8 (.A0(neg_a0), .A1(neg_a1), .S(s_neg), .Y(m_neg));
  sky130_fd_sc_hd__inv_1 u9 (.A(m_neg));
  sky130_fd_sc_hd__fa_1 u10 (.A(m_neg), .B(carry_b), .CIN(carry_cin), .SUM(sum_neg), .COUT(y_cout));
  sky130_fd_sc_hd__inv_1 u11 (.A(sum_neg));
  sky130_fd_sc_hd__o2bb2ai_1 u12 (.A1_N(sum_neg), .A2_N(oai_a2_n), .B1(oai_b1), .B2(oai_b2), .Y(y_sum));
  sky130_fd_sc_hd__inv_1 u13 (.A(y_sum));
  sky130_fd_sc_hd__inv_1 u14 (.A(y_cout));
endmodule
