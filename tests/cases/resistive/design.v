// resistive    written by chops.cases (python -m chops cases)

module resistive (r9_in, r2_in, m_in, r9_a, r9_b, r2_a, r2_b, nand_b, y_near, y_far, y_r2, y_m);
  input r9_in;
  input r2_in;
  input m_in;
  input r9_a;
  input r9_b;
  input r2_a;
  input r2_b;
  input nand_b;
  output y_near;
  output y_far;
  output y_r2;
  output y_m;
  wire m;
  wire r2;
  wire r9;

  sky130_fd_sc_hd__nor3_4 u1 (.A(r9_a), .B(r9_b), .C(r9_in), .Y(r9));
  sky130_fd_sc_hd__inv_1 u2 (.A(r9), .Y(y_near));
  sky130_fd_sc_hd__inv_1 u3 (.A(r9), .Y(y_far));
  sky130_fd_sc_hd__inv_1 u4 (.A(y_near));
  sky130_fd_sc_hd__inv_1 u5 (.A(y_far));
  sky130_fd_sc_hd__nor3_4 u6 (.A(r2_a), .B(r2_b), .C(r2_in), .Y(r2));
  sky130_fd_sc_hd__inv_1 u7 (.A(r2));
  sky130_fd_sc_hd__nand2_1 u8 (.A(r2), .B(nand_b), .Y(y_r2));
  sky130_fd_sc_hd__inv_1 u9 (.A(y_r2));
  sky130_fd_sc_hd__inv_1 u10 (.A(m_in), .Y(m));
  sky130_fd_sc_hd__nand2_1 u11 (.A(m), .B(nand_b));
  sky130_fd_sc_hd__inv_1 u12 (.A(m), .Y(y_m));
  sky130_fd_sc_hd__inv_1 u13 (.A(y_m));
  sky130_fd_sc_hd__inv_1 u14 (.A(r9_in));
  sky130_fd_sc_hd__inv_1 u15 (.A(r2_in));
  sky130_fd_sc_hd__inv_1 u16 (.A(m_in));
endmodule
