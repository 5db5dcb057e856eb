*SPEF "IEEE 1481-1998"
*DESIGN "tristate_a0"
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
en I
data I
a_hold I
a_other I
te_on I
te_off I
a_off I
y_en O
y_data O

*D_NET a_hold 3

*CONN
*P a_hold I
*I u1:A I *D sky130_fd_sc_hd__ebufn_2

*CAP
1 a_hold 0.75
2 a_hold:1 1.5
3 u1:A 0.75

*RES
1 a_hold a_hold:1 50
2 a_hold:1 u1:A 50
*END

*D_NET a_off 3

*CONN
*P a_off I
*I u9:A I *D sky130_fd_sc_hd__ebufn_2

*CAP
1 a_off 0.75
2 a_off:1 1.5
3 u9:A 0.75

*RES
1 a_off a_off:1 50
2 a_off:1 u9:A 50
*END

*D_NET a_other 3

*CONN
*P a_other I
*I u2:A I *D sky130_fd_sc_hd__ebufn_2

*CAP
1 a_other 0.75
2 a_other:1 1.5
3 u2:A 0.75

*RES
1 a_other a_other:1 50
2 a_other:1 u2:A 50
*END

*D_NET bus_data 10

*CONN
*I u8:Z O *D sky130_fd_sc_hd__ebufn_2
*I u10:A I *D sky130_fd_sc_hd__inv_1
*I u9:Z O *D sky130_fd_sc_hd__ebufn_2
*I u11:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u8:Z 1.66667
2 u10:A 3.33333
3 u9:Z 3.33333
4 u11:A 1.66667

*RES
1 u8:Z u10:A 166.667
2 u10:A u9:Z 166.667
3 u9:Z u11:A 166.667
*END

*D_NET bus_en 20

*CONN
*I u1:Z O *D sky130_fd_sc_hd__ebufn_2
*I u3:A I *D sky130_fd_sc_hd__inv_1
*I u2:Z O *D sky130_fd_sc_hd__ebufn_2
*I u4:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u1:Z 3.33333
2 u3:A 6.66667
3 u2:Z 6.66667
4 u4:A 3.33333

*RES
1 u1:Z u3:A 333.333
2 u3:A u2:Z 333.333
3 u2:Z u4:A 333.333
*END

*D_NET data 3

*CONN
*P data I
*I u7:A I *D sky130_fd_sc_hd__inv_1
*I u8:A I *D sky130_fd_sc_hd__ebufn_2

*CAP
1 data 0.75
2 u7:A 1.5
3 u8:A 0.75

*RES
1 data u7:A 50
2 u7:A u8:A 50
*END

*D_NET en 4

*CONN
*P en I
*I u2:TE_B I *D sky130_fd_sc_hd__ebufn_2
*I u0:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 en 1
2 u2:TE_B 2
3 u0:A 1

*RES
1 en u2:TE_B 100
2 u2:TE_B u0:A 100
*END

*D_NET en_b 5

*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u6:A I *D sky130_fd_sc_hd__inv_1
*I u1:TE_B I *D sky130_fd_sc_hd__ebufn_2

*CAP
1 u0:Y 1.25
2 u6:A 2.5
3 u1:TE_B 1.25

*RES
1 u0:Y u6:A 150
2 u6:A u1:TE_B 150
*END

*D_NET te_off 3

*CONN
*P te_off I
*I u9:TE_B I *D sky130_fd_sc_hd__ebufn_2

*CAP
1 te_off 0.75
2 te_off:1 1.5
3 u9:TE_B 0.75

*RES
1 te_off te_off:1 50
2 te_off:1 u9:TE_B 50
*END

*D_NET te_on 3

*CONN
*P te_on I
*I u8:TE_B I *D sky130_fd_sc_hd__ebufn_2

*CAP
1 te_on 0.75
2 te_on:1 1.5
3 u8:TE_B 0.75

*RES
1 te_on te_on:1 50
2 te_on:1 u8:TE_B 50
*END

*D_NET y_data 3

*CONN
*I u11:Y O *D sky130_fd_sc_hd__inv_1
*I u12:A I *D sky130_fd_sc_hd__inv_1
*P y_data O

*CAP
1 u11:Y 0.75
2 u12:A 1.5
3 y_data 0.75

*RES
1 u11:Y u12:A 50
2 u12:A y_data 50
*END

*D_NET y_en 3

*CONN
*I u4:Y O *D sky130_fd_sc_hd__inv_1
*I u5:A I *D sky130_fd_sc_hd__inv_1
*P y_en O

*CAP
1 u4:Y 0.75
2 u5:A 1.5
3 y_en 0.75

*RES
1 u4:Y u5:A 50
2 u5:A y_en 50
*END
