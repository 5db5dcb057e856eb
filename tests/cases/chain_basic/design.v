// chain_basic    written by chops.cases (python -m chops cases)

module chain_basic (c_in, nor_a, nor_b, aoi_a1, aoi_a2, aoi_b2, aoi_c1, nand_b, y);
  input c_in;
  input nor_a;
  input nor_b;
  input aoi_a1;
  input aoi_a2;
  input aoi_b2;
  input aoi_c1;
  input nand_b;
  output y;
  wire n1;
  wire n2;
  wire n3;

  sky130_fd_sc_hd__nor3_4 u1 (.A(nor_a), .B(nor_b), .C(c_in), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1));
  sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u4 (.A(n2));
  sky130_fd_sc_hd__a221oi_1 u5 (.A1(aoi_a1), .A2(aoi_a2), .B1(n2), .B2(aoi_b2), .C1(aoi_c1), .Y(n3));
  sky130_fd_sc_hd__inv_1 u6 (.A(n3));
  sky130_fd_sc_hd__nand2_1 u7 (.A(n3), .B(nand_b), .Y(y));
  sky130_fd_sc_hd__inv_1 u8 (.A(y));
  sky130_fd_sc_hd__inv_1 u0 (.A(c_in));
endmodule
