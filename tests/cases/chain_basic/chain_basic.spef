*SPEF "IEEE 1481-1998"
*DESIGN "chain_basic"
*DATE "undated"
*VENDOR "chops"
*PROGRAM "chops.cases"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
c_in I
nor_a I
nor_b I
aoi_a1 I
aoi_a2 I
aoi_b2 I
aoi_c1 I
nand_b I
y O

*D_NET aoi_a1 1

*CONN
*P aoi_a1 I
*I u5:A1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 aoi_a1 0.25
2 aoi_a1:1 0.5
3 u5:A1 0.25

*RES
1 aoi_a1 aoi_a1:1 25
2 aoi_a1:1 u5:A1 25
*END

*D_NET aoi_a2 1

*CONN
*P aoi_a2 I
*I u5:A2 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 aoi_a2 0.25
2 aoi_a2:1 0.5
3 u5:A2 0.25

*RES
1 aoi_a2 aoi_a2:1 25
2 aoi_a2:1 u5:A2 25
*END

*D_NET aoi_b2 1

*CONN
*P aoi_b2 I
*I u5:B2 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 aoi_b2 0.25
2 aoi_b2:1 0.5
3 u5:B2 0.25

*RES
1 aoi_b2 aoi_b2:1 25
2 aoi_b2:1 u5:B2 25
*END

*D_NET aoi_c1 1

*CONN
*P aoi_c1 I
*I u5:C1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 aoi_c1 0.25
2 aoi_c1:1 0.5
3 u5:C1 0.25

*RES
1 aoi_c1 aoi_c1:1 25
2 aoi_c1:1 u5:C1 25
*END

*D_NET c_in 1

*CONN
*P c_in I
*I u0:A I *D sky130_fd_sc_hd__inv_1
*I u1:C I *D sky130_fd_sc_hd__nor3_4

*CAP
1 c_in 0.25
2 u0:A 0.5
3 u1:C 0.25

*RES
1 c_in u0:A 25
2 u0:A u1:C 25
*END

*D_NET n1 2

*CONN
*I u1:Y O *D sky130_fd_sc_hd__nor3_4
*I u2:A I *D sky130_fd_sc_hd__inv_1
*I u3:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u1:Y 0.5
2 u2:A 1
3 u3:A 0.5

*RES
1 u1:Y u2:A 25
2 u2:A u3:A 25
*END

*D_NET n2 8

*CONN
*I u3:Y O *D sky130_fd_sc_hd__inv_1
*I u4:A I *D sky130_fd_sc_hd__inv_1
*I u5:B1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u3:Y 2
2 u4:A 4
3 u5:B1 2

*RES
1 u3:Y u4:A 250
2 u4:A u5:B1 250
*END

*D_NET n3 12

*CONN
*I u5:Y O *D sky130_fd_sc_hd__a221oi_1
*I u6:A I *D sky130_fd_sc_hd__inv_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u5:Y 2
2 u6:A 4
3 n3:2 4
4 u7:A 2

*RES
1 u5:Y u6:A 333.333
2 u6:A n3:2 333.333
3 n3:2 u7:A 333.333
*END

*D_NET nand_b 1

*CONN
*P nand_b I
*I u7:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 nand_b 0.25
2 nand_b:1 0.5
3 u7:B 0.25

*RES
1 nand_b nand_b:1 25
2 nand_b:1 u7:B 25
*END

*D_NET nor_a 1

*CONN
*P nor_a I
*I u1:A I *D sky130_fd_sc_hd__nor3_4

*CAP
1 nor_a 0.25
2 nor_a:1 0.5
3 u1:A 0.25

*RES
1 nor_a nor_a:1 25
2 nor_a:1 u1:A 25
*END

*D_NET nor_b 1

*CONN
*P nor_b I
*I u1:B I *D sky130_fd_sc_hd__nor3_4

*CAP
1 nor_b 0.25
2 nor_b:1 0.5
3 u1:B 0.25

*RES
1 nor_b nor_b:1 25
2 nor_b:1 u1:B 25
*END

*D_NET y 5

*CONN
*I u7:Y O *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__inv_1
*P y O

*CAP
1 u7:Y 1.25
2 u8:A 2.5
3 y 1.25

*RES
1 u7:Y u8:A 100
2 u8:A y 100
*END
