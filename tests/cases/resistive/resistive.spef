*SPEF "IEEE 1481-1998"
*DESIGN "resistive"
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
r9_in I
r2_in I
m_in I
r9_a I
r9_b I
r2_a I
r2_b I
nand_b I
y_near O
y_far O
y_r2 O
y_m O

*D_NET m 10

*CONN
*I u10:Y O *D sky130_fd_sc_hd__inv_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u10:Y 2.5
2 u11:A 5
3 u12:A 2.5

*RES
1 u10:Y u11:A 500
2 u11:A u12:A 500
*END

*D_NET m_in 1

*CONN
*P m_in I
*I u16:A I *D sky130_fd_sc_hd__inv_1
*I u10:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 m_in 0.25
2 u16:A 0.5
3 u10:A 0.25

*RES
1 m_in u16:A 25
2 u16:A u10:A 25
*END

*D_NET nand_b 3

*CONN
*P nand_b I
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 nand_b 0.75
2 u11:B 1.5
3 u8:B 0.75

*RES
1 nand_b u11:B 50
2 u11:B u8:B 50
*END

*D_NET r2 20

*CONN
*I u6:Y O *D sky130_fd_sc_hd__nor3_4
*I u7:A I *D sky130_fd_sc_hd__inv_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u6:Y 3.33333
2 u7:A 6.66667
3 r2:2 6.66667
4 u8:A 3.33333

*RES
1 u6:Y u7:A 1000
2 u7:A r2:2 1000
3 r2:2 u8:A 1000
*END

*D_NET r2_a 3

*CONN
*P r2_a I
*I u6:A I *D sky130_fd_sc_hd__nor3_4

*CAP
1 r2_a 0.75
2 r2_a:1 1.5
3 u6:A 0.75

*RES
1 r2_a r2_a:1 50
2 r2_a:1 u6:A 50
*END

*D_NET r2_b 3

*CONN
*P r2_b I
*I u6:B I *D sky130_fd_sc_hd__nor3_4

*CAP
1 r2_b 0.75
2 r2_b:1 1.5
3 u6:B 0.75

*RES
1 r2_b r2_b:1 50
2 r2_b:1 u6:B 50
*END

*D_NET r2_in 1

*CONN
*P r2_in I
*I u15:A I *D sky130_fd_sc_hd__inv_1
*I u6:C I *D sky130_fd_sc_hd__nor3_4

*CAP
1 r2_in 0.25
2 u15:A 0.5
3 u6:C 0.25

*RES
1 r2_in u15:A 25
2 u15:A u6:C 25
*END

*D_NET r9 60

*CONN
*I u1:Y O *D sky130_fd_sc_hd__nor3_4
*I u2:A I *D sky130_fd_sc_hd__inv_1
*I u3:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u1:Y 7.5
2 u2:A 15
3 r9:2 15
4 r9:3 15
5 u3:A 7.5

*RES
1 u1:Y u2:A 1250
2 u2:A r9:2 1250
3 r9:2 r9:3 1250
4 r9:3 u3:A 1250
*END

*D_NET r9_a 3

*CONN
*P r9_a I
*I u1:A I *D sky130_fd_sc_hd__nor3_4

*CAP
1 r9_a 0.75
2 r9_a:1 1.5
3 u1:A 0.75

*RES
1 r9_a r9_a:1 50
2 r9_a:1 u1:A 50
*END

*D_NET r9_b 3

*CONN
*P r9_b I
*I u1:B I *D sky130_fd_sc_hd__nor3_4

*CAP
1 r9_b 0.75
2 r9_b:1 1.5
3 u1:B 0.75

*RES
1 r9_b r9_b:1 50
2 r9_b:1 u1:B 50
*END

*D_NET r9_in 1

*CONN
*P r9_in I
*I u14:A I *D sky130_fd_sc_hd__inv_1
*I u1:C I *D sky130_fd_sc_hd__nor3_4

*CAP
1 r9_in 0.25
2 u14:A 0.5
3 u1:C 0.25

*RES
1 r9_in u14:A 25
2 u14:A u1:C 25
*END

*D_NET y_far 3

*CONN
*I u3:Y O *D sky130_fd_sc_hd__inv_1
*I u5:A I *D sky130_fd_sc_hd__inv_1
*P y_far O

*CAP
1 u3:Y 0.75
2 u5:A 1.5
3 y_far 0.75

*RES
1 u3:Y u5:A 50
2 u5:A y_far 50
*END

*D_NET y_m 3

*CONN
*I u12:Y O *D sky130_fd_sc_hd__inv_1
*I u13:A I *D sky130_fd_sc_hd__inv_1
*P y_m O

*CAP
1 u12:Y 0.75
2 u13:A 1.5
3 y_m 0.75

*RES
1 u12:Y u13:A 50
2 u13:A y_m 50
*END

*D_NET y_near 3

*CONN
*I u2:Y O *D sky130_fd_sc_hd__inv_1
*I u4:A I *D sky130_fd_sc_hd__inv_1
*P y_near O

*CAP
1 u2:Y 0.75
2 u4:A 1.5
3 y_near 0.75

*RES
1 u2:Y u4:A 50
2 u4:A y_near 50
*END

*D_NET y_r2 3

*CONN
*I u8:Y O *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__inv_1
*P y_r2 O

*CAP
1 u8:Y 0.75
2 u9:A 1.5
3 y_r2 0.75

*RES
1 u8:Y u9:A 50
2 u9:A y_r2 50
*END
