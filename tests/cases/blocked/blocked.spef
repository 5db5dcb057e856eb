*SPEF "IEEE 1481-1998"
*DESIGN "blocked"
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
a_in I
b_in I
fa_b I
fa_cin I
mux_a1 I
mux_s I
oai_a2_n I
oai_b1 I
oai_b2 I
nor_a I
nor_b I
y_carry O
y_oai O

*D_NET a_in 1

*CONN
*P a_in I
*I u0:A I *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__fa_1

*CAP
1 a_in 0.25
2 u0:A 0.5
3 u1:A 0.25

*RES
1 a_in u0:A 25
2 u0:A u1:A 25
*END

*D_NET b_in 1

*CONN
*P b_in I
*I u5:A I *D sky130_fd_sc_hd__inv_1
*I u6:A1_N I *D sky130_fd_sc_hd__o2bb2ai_1

*CAP
1 b_in 0.25
2 u5:A 0.5
3 u6:A1_N 0.25

*RES
1 b_in u5:A 25
2 u5:A u6:A1_N 25
*END

*D_NET carry 2

*CONN
*I u1:COUT O *D sky130_fd_sc_hd__fa_1
*I u2:A0 I *D sky130_fd_sc_hd__mux2i_2
*I u3:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u1:COUT 0.5
2 u2:A0 1
3 u3:A 0.5

*RES
1 u1:COUT u2:A0 100
2 u2:A0 u3:A 100
*END

*D_NET fa_b 3

*CONN
*P fa_b I
*I u1:B I *D sky130_fd_sc_hd__fa_1

*CAP
1 fa_b 0.75
2 fa_b:1 1.5
3 u1:B 0.75

*RES
1 fa_b fa_b:1 50
2 fa_b:1 u1:B 50
*END

*D_NET fa_cin 3

*CONN
*P fa_cin I
*I u1:CIN I *D sky130_fd_sc_hd__fa_1

*CAP
1 fa_cin 0.75
2 fa_cin:1 1.5
3 u1:CIN 0.75

*RES
1 fa_cin fa_cin:1 50
2 fa_cin:1 u1:CIN 50
*END

*D_NET mux_a1 3

*CONN
*P mux_a1 I
*I u2:A1 I *D sky130_fd_sc_hd__mux2i_2

*CAP
1 mux_a1 0.75
2 mux_a1:1 1.5
3 u2:A1 0.75

*RES
1 mux_a1 mux_a1:1 50
2 mux_a1:1 u2:A1 50
*END

*D_NET mux_s 3

*CONN
*P mux_s I
*I u2:S I *D sky130_fd_sc_hd__mux2i_2

*CAP
1 mux_s 0.75
2 mux_s:1 1.5
3 u2:S 0.75

*RES
1 mux_s mux_s:1 50
2 mux_s:1 u2:S 50
*END

*D_NET nor_a 3

*CONN
*P nor_a I
*I u7:A I *D sky130_fd_sc_hd__nor3_4

*CAP
1 nor_a 0.75
2 nor_a:1 1.5
3 u7:A 0.75

*RES
1 nor_a nor_a:1 50
2 nor_a:1 u7:A 50
*END

*D_NET nor_b 3

*CONN
*P nor_b I
*I u7:B I *D sky130_fd_sc_hd__nor3_4

*CAP
1 nor_b 0.75
2 nor_b:1 1.5
3 u7:B 0.75

*RES
1 nor_b nor_b:1 50
2 nor_b:1 u7:B 50
*END

*D_NET oai 2

*CONN
*I u6:Y O *D sky130_fd_sc_hd__o2bb2ai_1
*I u7:C I *D sky130_fd_sc_hd__nor3_4
*I u8:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u6:Y 0.5
2 u7:C 1
3 u8:A 0.5

*RES
1 u6:Y u7:C 100
2 u7:C u8:A 100
*END

*D_NET oai_a2_n 3

*CONN
*P oai_a2_n I
*I u6:A2_N I *D sky130_fd_sc_hd__o2bb2ai_1

*CAP
1 oai_a2_n 0.75
2 oai_a2_n:1 1.5
3 u6:A2_N 0.75

*RES
1 oai_a2_n oai_a2_n:1 50
2 oai_a2_n:1 u6:A2_N 50
*END

*D_NET oai_b1 3

*CONN
*P oai_b1 I
*I u6:B1 I *D sky130_fd_sc_hd__o2bb2ai_1

*CAP
1 oai_b1 0.75
2 oai_b1:1 1.5
3 u6:B1 0.75

*RES
1 oai_b1 oai_b1:1 50
2 oai_b1:1 u6:B1 50
*END

*D_NET oai_b2 3

*CONN
*P oai_b2 I
*I u6:B2 I *D sky130_fd_sc_hd__o2bb2ai_1

*CAP
1 oai_b2 0.75
2 oai_b2:1 1.5
3 u6:B2 0.75

*RES
1 oai_b2 oai_b2:1 50
2 oai_b2:1 u6:B2 50
*END

*D_NET y_carry 3

*CONN
*I u3:Y O *D sky130_fd_sc_hd__inv_1
*I u4:A I *D sky130_fd_sc_hd__inv_1
*P y_carry O

*CAP
1 u3:Y 0.75
2 u4:A 1.5
3 y_carry 0.75

*RES
1 u3:Y u4:A 50
2 u4:A y_carry 50
*END

*D_NET y_oai 3

*CONN
*I u8:Y O *D sky130_fd_sc_hd__inv_1
*I u9:A I *D sky130_fd_sc_hd__inv_1
*P y_oai O

*CAP
1 u8:Y 0.75
2 u9:A 1.5
3 y_oai 0.75

*RES
1 u8:Y u9:A 50
2 u9:A y_oai 50
*END
