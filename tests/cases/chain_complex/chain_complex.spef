*SPEF "IEEE 1481-1998"
*DESIGN "chain_complex"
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
s_pos I
s_neg I
pos_a0 I
pos_a1 I
sum_b I
sum_cin I
aoi_a1 I
aoi_a2 I
aoi_b2 I
aoi_c1 I
neg_a0 I
neg_a1 I
carry_b I
carry_cin I
oai_a2_n I
oai_b1 I
oai_b2 I
y_pos O
y_sum O
y_cout O

*D_NET aoi_a1 3

*CONN
*P aoi_a1 I
*I u5:A1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 aoi_a1 0.75
2 aoi_a1:1 1.5
3 u5:A1 0.75

*RES
1 aoi_a1 aoi_a1:1 50
2 aoi_a1:1 u5:A1 50
*END

*D_NET aoi_a2 3

*CONN
*P aoi_a2 I
*I u5:A2 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 aoi_a2 0.75
2 aoi_a2:1 1.5
3 u5:A2 0.75

*RES
1 aoi_a2 aoi_a2:1 50
2 aoi_a2:1 u5:A2 50
*END

*D_NET aoi_b2 3

*CONN
*P aoi_b2 I
*I u5:B2 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 aoi_b2 0.75
2 aoi_b2:1 1.5
3 u5:B2 0.75

*RES
1 aoi_b2 aoi_b2:1 50
2 aoi_b2:1 u5:B2 50
*END

*D_NET aoi_c1 3

*CONN
*P aoi_c1 I
*I u5:C1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 aoi_c1 0.75
2 aoi_c1:1 1.5
3 u5:C1 0.75

*RES
1 aoi_c1 aoi_c1:1 50
2 aoi_c1:1 u5:C1 50
*END

*D_NET carry_b 3

*CONN
*P carry_b I
*I u10:B I *D sky130_fd_sc_hd__fa_1

*CAP
1 carry_b 0.75
2 carry_b:1 1.5
3 u10:B 0.75

*RES
1 carry_b carry_b:1 50
2 carry_b:1 u10:B 50
*END

*D_NET carry_cin 3

*CONN
*P carry_cin I
*I u10:CIN I *D sky130_fd_sc_hd__fa_1

*CAP
1 carry_cin 0.75
2 carry_cin:1 1.5
3 u10:CIN 0.75

*RES
1 carry_cin carry_cin:1 50
2 carry_cin:1 u10:CIN 50
*END

*D_NET m_neg 15

*CONN
*I u8:Y O *D sky130_fd_sc_hd__mux2i_2
*I u9:A I *D sky130_fd_sc_hd__inv_1
*I u10:A I *D sky130_fd_sc_hd__fa_1

*CAP
1 u8:Y 2.5
2 u9:A 5
3 m_neg:2 5
4 u10:A 2.5

*RES
1 u8:Y u9:A 500
2 u9:A m_neg:2 500
3 m_neg:2 u10:A 500
*END

*D_NET m_pos 10

*CONN
*I u1:Y O *D sky130_fd_sc_hd__mux2i_2
*I u2:A I *D sky130_fd_sc_hd__inv_1
*I u3:A I *D sky130_fd_sc_hd__fa_1

*CAP
1 u1:Y 2.5
2 u2:A 5
3 u3:A 2.5

*RES
1 u1:Y u2:A 400
2 u2:A u3:A 400
*END

*D_NET neg_a0 3

*CONN
*P neg_a0 I
*I u8:A0 I *D sky130_fd_sc_hd__mux2i_2

*CAP
1 neg_a0 0.75
2 neg_a0:1 1.5
3 u8:A0 0.75

*RES
1 neg_a0 neg_a0:1 50
2 neg_a0:1 u8:A0 50
*END

*D_NET neg_a1 3

*CONN
*P neg_a1 I
*I u8:A1 I *D sky130_fd_sc_hd__mux2i_2

*CAP
1 neg_a1 0.75
2 neg_a1:1 1.5
3 u8:A1 0.75

*RES
1 neg_a1 neg_a1:1 50
2 neg_a1:1 u8:A1 50
*END

*D_NET oai_a2_n 3

*CONN
*P oai_a2_n I
*I u12:A2_N I *D sky130_fd_sc_hd__o2bb2ai_1

*CAP
1 oai_a2_n 0.75
2 oai_a2_n:1 1.5
3 u12:A2_N 0.75

*RES
1 oai_a2_n oai_a2_n:1 50
2 oai_a2_n:1 u12:A2_N 50
*END

*D_NET oai_b1 3

*CONN
*P oai_b1 I
*I u12:B1 I *D sky130_fd_sc_hd__o2bb2ai_1

*CAP
1 oai_b1 0.75
2 oai_b1:1 1.5
3 u12:B1 0.75

*RES
1 oai_b1 oai_b1:1 50
2 oai_b1:1 u12:B1 50
*END

*D_NET oai_b2 3

*CONN
*P oai_b2 I
*I u12:B2 I *D sky130_fd_sc_hd__o2bb2ai_1

*CAP
1 oai_b2 0.75
2 oai_b2:1 1.5
3 u12:B2 0.75

*RES
1 oai_b2 oai_b2:1 50
2 oai_b2:1 u12:B2 50
*END

*D_NET pos_a0 3

*CONN
*P pos_a0 I
*I u1:A0 I *D sky130_fd_sc_hd__mux2i_2

*CAP
1 pos_a0 0.75
2 pos_a0:1 1.5
3 u1:A0 0.75

*RES
1 pos_a0 pos_a0:1 50
2 pos_a0:1 u1:A0 50
*END

*D_NET pos_a1 3

*CONN
*P pos_a1 I
*I u1:A1 I *D sky130_fd_sc_hd__mux2i_2

*CAP
1 pos_a1 0.75
2 pos_a1:1 1.5
3 u1:A1 0.75

*RES
1 pos_a1 pos_a1:1 50
2 pos_a1:1 u1:A1 50
*END

*D_NET s_neg 3

*CONN
*P s_neg I
*I u7:A I *D sky130_fd_sc_hd__inv_1
*I u8:S I *D sky130_fd_sc_hd__mux2i_2

*CAP
1 s_neg 0.75
2 u7:A 1.5
3 u8:S 0.75

*RES
1 s_neg u7:A 50
2 u7:A u8:S 50
*END

*D_NET s_pos 2

*CONN
*P s_pos I
*I u0:A I *D sky130_fd_sc_hd__inv_1
*I u1:S I *D sky130_fd_sc_hd__mux2i_2

*CAP
1 s_pos 0.5
2 u0:A 1
3 u1:S 0.5

*RES
1 s_pos u0:A 25
2 u0:A u1:S 25
*END

*D_NET sum_b 3

*CONN
*P sum_b I
*I u3:B I *D sky130_fd_sc_hd__fa_1

*CAP
1 sum_b 0.75
2 sum_b:1 1.5
3 u3:B 0.75

*RES
1 sum_b sum_b:1 50
2 sum_b:1 u3:B 50
*END

*D_NET sum_cin 3

*CONN
*P sum_cin I
*I u3:CIN I *D sky130_fd_sc_hd__fa_1

*CAP
1 sum_cin 0.75
2 sum_cin:1 1.5
3 u3:CIN 0.75

*RES
1 sum_cin sum_cin:1 50
2 sum_cin:1 u3:CIN 50
*END

*D_NET sum_neg 6

*CONN
*I u10:SUM O *D sky130_fd_sc_hd__fa_1
*I u11:A I *D sky130_fd_sc_hd__inv_1
*I u12:A1_N I *D sky130_fd_sc_hd__o2bb2ai_1

*CAP
1 u10:SUM 1.5
2 u11:A 3
3 u12:A1_N 1.5

*RES
1 u10:SUM u11:A 200
2 u11:A u12:A1_N 200
*END

*D_NET sum_pos 25

*CONN
*I u3:SUM O *D sky130_fd_sc_hd__fa_1
*I u4:A I *D sky130_fd_sc_hd__inv_1
*I u5:B1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u3:SUM 4.16667
2 u4:A 8.33333
3 sum_pos:2 8.33333
4 u5:B1 4.16667

*RES
1 u3:SUM u4:A 666.667
2 u4:A sum_pos:2 666.667
3 sum_pos:2 u5:B1 666.667
*END

*D_NET y_cout 12

*CONN
*I u10:COUT O *D sky130_fd_sc_hd__fa_1
*I u14:A I *D sky130_fd_sc_hd__inv_1
*P y_cout O

*CAP
1 u10:COUT 2
2 u14:A 4
3 y_cout:2 4
4 y_cout 2

*RES
1 u10:COUT u14:A 333.333
2 u14:A y_cout:2 333.333
3 y_cout:2 y_cout 333.333
*END

*D_NET y_pos 4

*CONN
*I u5:Y O *D sky130_fd_sc_hd__a221oi_1
*I u6:A I *D sky130_fd_sc_hd__inv_1
*P y_pos O

*CAP
1 u5:Y 1
2 u6:A 2
3 y_pos 1

*RES
1 u5:Y u6:A 100
2 u6:A y_pos 100
*END

*D_NET y_sum 3

*CONN
*I u12:Y O *D sky130_fd_sc_hd__o2bb2ai_1
*I u13:A I *D sky130_fd_sc_hd__inv_1
*P y_sum O

*CAP
1 u12:Y 0.75
2 u13:A 1.5
3 y_sum 0.75

*RES
1 u12:Y u13:A 75
2 u13:A y_sum 75
*END
