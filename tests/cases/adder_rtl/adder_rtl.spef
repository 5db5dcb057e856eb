*SPEF "IEEE 1481-1998"
*DESIGN "adder_rtl"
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
a[0] I
a[1] I
a[2] I
a[3] I
b[0] I
b[1] I
b[2] I
b[3] I
sum[0] O
sum[1] O
sum[2] O
sum[3] O
carry O
less O
equal O

*D_NET a[0] 4

*CONN
*P a[0] I
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 a[0] 1
2 u1:A 2
3 u3:B 1

*RES
1 a[0] u1:A 150
2 u1:A u3:B 150
*END

*D_NET a[1] 4

*CONN
*P a[1] I
*I u17:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__inv_1
*I u54:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 a[1] 0.666667
2 u17:B 1.33333
3 u20:A 1.33333
4 u54:B 0.666667

*RES
1 a[1] u17:B 100
2 u17:B u20:A 100
3 u20:A u54:B 100
*END

*D_NET a[2] 4

*CONN
*P a[2] I
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 a[2] 0.666667
2 u12:A 1.33333
3 u14:B 1.33333
4 u15:A 0.666667

*RES
1 a[2] u12:A 100
2 u12:A u14:B 100
3 u14:B u15:A 100
*END

*D_NET a[3] 4

*CONN
*P a[3] I
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 a[3] 0.666667
2 u10:B 1.33333
3 u6:B 1.33333
4 u7:A 0.666667

*RES
1 a[3] u10:B 100
2 u10:B u6:B 100
3 u6:B u7:A 100
*END

*D_NET b[0] 4

*CONN
*P b[0] I
*I u0:A I *D sky130_fd_sc_hd__inv_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u52:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 b[0] 0.666667
2 u0:A 1.33333
3 u3:A 1.33333
4 u52:B 0.666667

*RES
1 b[0] u0:A 100
2 u0:A u3:A 100
3 u3:A u52:B 100
*END

*D_NET b[1] 4

*CONN
*P b[1] I
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u19:A I *D sky130_fd_sc_hd__inv_1
*I u51:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 b[1] 0.666667
2 u17:A 1.33333
3 u19:A 1.33333
4 u51:B 0.666667

*RES
1 b[1] u17:A 100
2 u17:A u19:A 100
3 u19:A u51:B 100
*END

*D_NET b[2] 4

*CONN
*P b[2] I
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__inv_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 b[2] 0.666667
2 u12:B 1.33333
3 u13:A 1.33333
4 u16:B 0.666667

*RES
1 b[2] u12:B 100
2 u12:B u13:A 100
3 u13:A u16:B 100
*END

*D_NET b[3] 4

*CONN
*P b[3] I
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 b[3] 0.666667
2 u6:A 1.33333
3 u8:B 1.33333
4 u9:A 0.666667

*RES
1 b[3] u6:A 100
2 u6:A u8:B 100
3 u8:B u9:A 100
*END

*D_NET carry 4

*CONN
*I u27:Y O *D sky130_fd_sc_hd__nand2_1
*I near_0:A I *D sky130_fd_sc_hd__inv_1
*P carry O

*CAP
1 u27:Y 1
2 near_0:A 2
3 carry 1

*RES
1 u27:Y near_0:A 150
2 near_0:A carry 150
*END

*D_NET equal 4

*CONN
*I u59:Y O *D sky130_fd_sc_hd__a221oi_1
*I near_1:A I *D sky130_fd_sc_hd__inv_1
*P equal O

*CAP
1 u59:Y 1
2 near_1:A 2
3 equal 1

*RES
1 u59:Y near_1:A 150
2 near_1:A equal 150
*END

*D_NET less 4

*CONN
*I u58:Y O *D sky130_fd_sc_hd__a221oi_1
*I near_2:A I *D sky130_fd_sc_hd__inv_1
*P less O

*CAP
1 u58:Y 1
2 near_2:A 2
3 less 1

*RES
1 u58:Y near_2:A 150
2 near_2:A less 150
*END

*D_NET n0 4

*CONN
*I u28:Y O *D sky130_fd_sc_hd__inv_1
*I near_3:A I *D sky130_fd_sc_hd__inv_1
*I u29:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u28:Y 1
2 near_3:A 2
3 u29:A 1

*RES
1 u28:Y near_3:A 150
2 near_3:A u29:A 150
*END

*D_NET n1 4

*CONN
*I u29:Y O *D sky130_fd_sc_hd__nand2_1
*I near_4:A I *D sky130_fd_sc_hd__inv_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u29:Y 1
2 near_4:A 2
3 u32:A 1

*RES
1 u29:Y near_4:A 150
2 near_4:A u32:A 150
*END

*D_NET n10 4

*CONN
*I u39:Y O *D sky130_fd_sc_hd__nand2_1
*I near_5:A I *D sky130_fd_sc_hd__inv_1
*I u40:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u39:Y 1
2 near_5:A 2
3 u40:A 1

*RES
1 u39:Y near_5:A 150
2 near_5:A u40:A 150
*END

*D_NET n11 4

*CONN
*I u40:Y O *D sky130_fd_sc_hd__nand2_1
*I near_6:A I *D sky130_fd_sc_hd__inv_1
*I u41:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u40:Y 1
2 near_6:A 2
3 u41:A 1

*RES
1 u40:Y near_6:A 150
2 near_6:A u41:A 150
*END

*D_NET n12 4

*CONN
*I u42:Y O *D sky130_fd_sc_hd__nand2_1
*I u43:A I *D sky130_fd_sc_hd__inv_1
*I u45:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u42:Y 1
2 u43:A 2
3 u45:A 1

*RES
1 u42:Y u43:A 150
2 u43:A u45:A 150
*END

*D_NET n13 4

*CONN
*I u43:Y O *D sky130_fd_sc_hd__inv_1
*I near_7:A I *D sky130_fd_sc_hd__inv_1
*I u44:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u43:Y 1
2 near_7:A 2
3 u44:A 1

*RES
1 u43:Y near_7:A 150
2 near_7:A u44:A 150
*END

*D_NET n14 4

*CONN
*I u44:Y O *D sky130_fd_sc_hd__nand2_1
*I near_8:A I *D sky130_fd_sc_hd__inv_1
*I u46:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u44:Y 1
2 near_8:A 2
3 u46:A 1

*RES
1 u44:Y near_8:A 150
2 near_8:A u46:A 150
*END

*D_NET n15 4

*CONN
*I u45:Y O *D sky130_fd_sc_hd__nand2_1
*I near_9:A I *D sky130_fd_sc_hd__inv_1
*I u46:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u45:Y 1
2 near_9:A 2
3 u46:B 1

*RES
1 u45:Y near_9:A 150
2 near_9:A u46:B 150
*END

*D_NET n16 4

*CONN
*I u47:Y O *D sky130_fd_sc_hd__inv_1
*I near_10:A I *D sky130_fd_sc_hd__inv_1
*I u58:C1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u47:Y 1
2 near_10:A 2
3 u58:C1 1

*RES
1 u47:Y near_10:A 150
2 near_10:A u58:C1 150
*END

*D_NET n17 4

*CONN
*I u48:Y O *D sky130_fd_sc_hd__inv_1
*I near_11:A I *D sky130_fd_sc_hd__inv_1
*I u58:A2 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u48:Y 1
2 near_11:A 2
3 u58:A2 1

*RES
1 u48:Y near_11:A 150
2 near_11:A u58:A2 150
*END

*D_NET n18 4

*CONN
*I u49:Y O *D sky130_fd_sc_hd__nand2_1
*I u50:A I *D sky130_fd_sc_hd__inv_1
*I u59:C1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u49:Y 1
2 u50:A 2
3 u59:C1 1

*RES
1 u49:Y u50:A 150
2 u50:A u59:C1 150
*END

*D_NET n19 4

*CONN
*I u50:Y O *D sky130_fd_sc_hd__inv_1
*I near_12:A I *D sky130_fd_sc_hd__inv_1
*I u58:B1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u50:Y 1
2 near_12:A 2
3 u58:B1 1

*RES
1 u50:Y near_12:A 150
2 near_12:A u58:B1 150
*END

*D_NET n2 4

*CONN
*I u30:Y O *D sky130_fd_sc_hd__inv_1
*I u31:B I *D sky130_fd_sc_hd__nand2_1
*I u49:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u30:Y 1
2 u31:B 2
3 u49:A 1

*RES
1 u30:Y u31:B 150
2 u31:B u49:A 150
*END

*D_NET n20 4

*CONN
*I u51:Y O *D sky130_fd_sc_hd__nand2_1
*I near_13:A I *D sky130_fd_sc_hd__inv_1
*I u56:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u51:Y 1
2 near_13:A 2
3 u56:B 1

*RES
1 u51:Y near_13:A 150
2 near_13:A u56:B 150
*END

*D_NET n21 4

*CONN
*I u52:Y O *D sky130_fd_sc_hd__nand2_1
*I near_14:A I *D sky130_fd_sc_hd__inv_1
*I u53:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u52:Y 1
2 near_14:A 2
3 u53:A 1

*RES
1 u52:Y near_14:A 150
2 near_14:A u53:A 150
*END

*D_NET n22 4

*CONN
*I u53:Y O *D sky130_fd_sc_hd__inv_1
*I near_15:A I *D sky130_fd_sc_hd__inv_1
*I u55:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u53:Y 1
2 near_15:A 2
3 u55:A 1

*RES
1 u53:Y near_15:A 150
2 near_15:A u55:A 150
*END

*D_NET n23 4

*CONN
*I u54:Y O *D sky130_fd_sc_hd__nand2_1
*I near_16:A I *D sky130_fd_sc_hd__inv_1
*I u55:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u54:Y 1
2 near_16:A 2
3 u55:B 1

*RES
1 u54:Y near_16:A 150
2 near_16:A u55:B 150
*END

*D_NET n24 4

*CONN
*I u55:Y O *D sky130_fd_sc_hd__nand2_1
*I near_17:A I *D sky130_fd_sc_hd__inv_1
*I u56:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u55:Y 1
2 near_17:A 2
3 u56:A 1

*RES
1 u55:Y near_17:A 150
2 near_17:A u56:A 150
*END

*D_NET n25 4

*CONN
*I u56:Y O *D sky130_fd_sc_hd__nand2_1
*I near_18:A I *D sky130_fd_sc_hd__inv_1
*I u57:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u56:Y 1
2 near_18:A 2
3 u57:A 1

*RES
1 u56:Y near_18:A 150
2 near_18:A u57:A 150
*END

*D_NET n26 4

*CONN
*I u57:Y O *D sky130_fd_sc_hd__inv_1
*I near_19:A I *D sky130_fd_sc_hd__inv_1
*I u58:B2 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u57:Y 1
2 near_19:A 2
3 u58:B2 1

*RES
1 u57:Y near_19:A 150
2 near_19:A u58:B2 150
*END

*D_NET n27 4

*CONN
*I u11:Y O *D sky130_fd_sc_hd__nand2_1
*I u26:B I *D sky130_fd_sc_hd__nand2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u11:Y 0.666667
2 u26:B 1.33333
3 u29:B 1.33333
4 u30:A 0.666667

*RES
1 u11:Y u26:B 100
2 u26:B u29:B 100
3 u29:B u30:A 100
*END

*D_NET n28 4

*CONN
*I u10:Y O *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u47:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u10:Y 1
2 u11:B 2
3 u47:A 1

*RES
1 u10:Y u11:B 150
2 u11:B u47:A 150
*END

*D_NET n29 4

*CONN
*I u9:Y O *D sky130_fd_sc_hd__inv_1
*I near_20:A I *D sky130_fd_sc_hd__inv_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u9:Y 1
2 near_20:A 2
3 u10:A 1

*RES
1 u9:Y near_20:A 150
2 near_20:A u10:A 150
*END

*D_NET n3 4

*CONN
*I u31:Y O *D sky130_fd_sc_hd__nand2_1
*I near_21:A I *D sky130_fd_sc_hd__inv_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u31:Y 1
2 near_21:A 2
3 u32:B 1

*RES
1 u31:Y near_21:A 150
2 near_21:A u32:B 150
*END

*D_NET n30 4

*CONN
*I u8:Y O *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u58:A1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u8:Y 1
2 u11:A 2
3 u58:A1 1

*RES
1 u8:Y u11:A 150
2 u11:A u58:A1 150
*END

*D_NET n31 4

*CONN
*I u7:Y O *D sky130_fd_sc_hd__inv_1
*I near_22:A I *D sky130_fd_sc_hd__inv_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u7:Y 1
2 near_22:A 2
3 u8:A 1

*RES
1 u7:Y near_22:A 150
2 near_22:A u8:A 150
*END

*D_NET n32 4

*CONN
*I u6:Y O *D sky130_fd_sc_hd__nand2_1
*I near_23:A I *D sky130_fd_sc_hd__inv_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u6:Y 1
2 near_23:A 2
3 u27:B 1

*RES
1 u6:Y near_23:A 150
2 near_23:A u27:B 150
*END

*D_NET n33 4

*CONN
*I u4:Y O *D sky130_fd_sc_hd__nand2_1
*I near_24:A I *D sky130_fd_sc_hd__inv_1
*I u5:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u4:Y 1
2 near_24:A 2
3 u5:A 1

*RES
1 u4:Y near_24:A 150
2 near_24:A u5:A 150
*END

*D_NET n34 4

*CONN
*I u3:Y O *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__nor3_4
*I u33:A I *D sky130_fd_sc_hd__inv_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u44:B I *D sky130_fd_sc_hd__nand2_1
*I u59:A2 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u3:Y 0.4
2 u23:A 0.8
3 u33:A 0.8
4 u4:B 0.8
5 u44:B 0.8
6 u59:A2 0.4

*RES
1 u3:Y u23:A 60
2 u23:A u33:A 60
3 u33:A u4:B 60
4 u4:B u44:B 60
5 u44:B u59:A2 60
*END

*D_NET n35 4

*CONN
*I u2:Y O *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u59:A1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u2:Y 1
2 u4:A 2
3 u59:A1 1

*RES
1 u2:Y u4:A 150
2 u4:A u59:A1 150
*END

*D_NET n36 4

*CONN
*I u1:Y O *D sky130_fd_sc_hd__inv_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u52:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u1:Y 1
2 u2:B 2
3 u52:A 1

*RES
1 u1:Y u2:B 150
2 u2:B u52:A 150
*END

*D_NET n37 4

*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I near_25:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u0:Y 1
2 near_25:A 2
3 u2:A 1

*RES
1 u0:Y near_25:A 150
2 near_25:A u2:A 150
*END

*D_NET n38 4

*CONN
*I u12:Y O *D sky130_fd_sc_hd__nand2_1
*I near_26:A I *D sky130_fd_sc_hd__inv_1
*I u25:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u12:Y 1
2 near_26:A 2
3 u25:B 1

*RES
1 u12:Y near_26:A 150
2 near_26:A u25:B 150
*END

*D_NET n39 4

*CONN
*I u13:Y O *D sky130_fd_sc_hd__inv_1
*I near_27:A I *D sky130_fd_sc_hd__inv_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u13:Y 1
2 near_27:A 2
3 u14:A 1

*RES
1 u13:Y near_27:A 150
2 near_27:A u14:A 150
*END

*D_NET n4 4

*CONN
*I u33:Y O *D sky130_fd_sc_hd__inv_1
*I u34:B1 I *D sky130_fd_sc_hd__a221oi_1
*I u45:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u33:Y 1
2 u34:B1 2
3 u45:B 1

*RES
1 u33:Y u34:B1 150
2 u34:B1 u45:B 150
*END

*D_NET n40 4

*CONN
*I u14:Y O *D sky130_fd_sc_hd__nand2_1
*I u24:A1_N I *D sky130_fd_sc_hd__o2bb2ai_1
*I u34:A1 I *D sky130_fd_sc_hd__a221oi_1
*I u36:A I *D sky130_fd_sc_hd__nand2_1
*I u48:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u14:Y 0.5
2 u24:A1_N 1
3 u34:A1 1
4 u36:A 1
5 u48:A 0.5

*RES
1 u14:Y u24:A1_N 75
2 u24:A1_N u34:A1 75
3 u34:A1 u36:A 75
4 u36:A u48:A 75
*END

*D_NET n41 4

*CONN
*I u15:Y O *D sky130_fd_sc_hd__inv_1
*I near_28:A I *D sky130_fd_sc_hd__inv_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u15:Y 1
2 near_28:A 2
3 u16:A 1

*RES
1 u15:Y near_28:A 150
2 near_28:A u16:A 150
*END

*D_NET n42 4

*CONN
*I u16:Y O *D sky130_fd_sc_hd__nand2_1
*I u24:A2_N I *D sky130_fd_sc_hd__o2bb2ai_1
*I u34:A2 I *D sky130_fd_sc_hd__a221oi_1
*I u36:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u16:Y 0.666667
2 u24:A2_N 1.33333
3 u34:A2 1.33333
4 u36:B 0.666667

*RES
1 u16:Y u24:A2_N 100
2 u24:A2_N u34:A2 100
3 u34:A2 u36:B 100
*END

*D_NET n43 4

*CONN
*I u17:Y O *D sky130_fd_sc_hd__nand2_1
*I u18:A I *D sky130_fd_sc_hd__inv_1
*I u39:B I *D sky130_fd_sc_hd__nand2_1
*I u42:B I *D sky130_fd_sc_hd__nand2_1
*I u59:B1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u17:Y 0.5
2 u18:A 1
3 u39:B 1
4 u42:B 1
5 u59:B1 0.5

*RES
1 u17:Y u18:A 75
2 u18:A u39:B 75
3 u39:B u42:B 75
4 u42:B u59:B1 75
*END

*D_NET n44 4

*CONN
*I u18:Y O *D sky130_fd_sc_hd__inv_1
*I u23:B I *D sky130_fd_sc_hd__nor3_4
*I u24:B1 I *D sky130_fd_sc_hd__o2bb2ai_1
*I u34:C1 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u18:Y 0.666667
2 u23:B 1.33333
3 u24:B1 1.33333
4 u34:C1 0.666667

*RES
1 u18:Y u23:B 100
2 u23:B u24:B1 100
3 u24:B1 u34:C1 100
*END

*D_NET n45 4

*CONN
*I u19:Y O *D sky130_fd_sc_hd__inv_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u54:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u19:Y 1
2 u21:A 2
3 u54:A 1

*RES
1 u19:Y u21:A 150
2 u21:A u54:A 150
*END

*D_NET n46 4

*CONN
*I u20:Y O *D sky130_fd_sc_hd__inv_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u51:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u20:Y 1
2 u21:B 2
3 u51:A 1

*RES
1 u20:Y u21:B 150
2 u21:B u51:A 150
*END

*D_NET n47 4

*CONN
*I u21:Y O *D sky130_fd_sc_hd__nand2_1
*I u22:A I *D sky130_fd_sc_hd__inv_1
*I u34:B2 I *D sky130_fd_sc_hd__a221oi_1
*I u42:A I *D sky130_fd_sc_hd__nand2_1
*I u59:B2 I *D sky130_fd_sc_hd__a221oi_1

*CAP
1 u21:Y 0.5
2 u22:A 1
3 u34:B2 1
4 u42:A 1
5 u59:B2 0.5

*RES
1 u21:Y u22:A 75
2 u22:A u34:B2 75
3 u34:B2 u42:A 75
4 u42:A u59:B2 75
*END

*D_NET n48 4

*CONN
*I u22:Y O *D sky130_fd_sc_hd__inv_1
*I near_29:A I *D sky130_fd_sc_hd__inv_1
*I u23:C I *D sky130_fd_sc_hd__nor3_4

*CAP
1 u22:Y 1
2 near_29:A 2
3 u23:C 1

*RES
1 u22:Y near_29:A 150
2 near_29:A u23:C 150
*END

*D_NET n49 4

*CONN
*I u23:Y O *D sky130_fd_sc_hd__nor3_4
*I u24:B2 I *D sky130_fd_sc_hd__o2bb2ai_1
*I u38:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u23:Y 1
2 u24:B2 2
3 u38:A 1

*RES
1 u23:Y u24:B2 150
2 u24:B2 u38:A 150
*END

*D_NET n5 4

*CONN
*I u34:Y O *D sky130_fd_sc_hd__a221oi_1
*I near_30:A I *D sky130_fd_sc_hd__inv_1
*I u35:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u34:Y 1
2 near_30:A 2
3 u35:A 1

*RES
1 u34:Y near_30:A 150
2 near_30:A u35:A 150
*END

*D_NET n50 4

*CONN
*I u24:Y O *D sky130_fd_sc_hd__o2bb2ai_1
*I near_31:A I *D sky130_fd_sc_hd__inv_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u24:Y 1
2 near_31:A 2
3 u25:A 1

*RES
1 u24:Y near_31:A 150
2 near_31:A u25:A 150
*END

*D_NET n51 4

*CONN
*I u25:Y O *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__nand2_1
*I u28:A I *D sky130_fd_sc_hd__inv_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u25:Y 0.666667
2 u26:A 1.33333
3 u28:A 1.33333
4 u31:A 0.666667

*RES
1 u25:Y u26:A 100
2 u26:A u28:A 100
3 u28:A u31:A 100
*END

*D_NET n52 4

*CONN
*I u26:Y O *D sky130_fd_sc_hd__nand2_1
*I near_32:A I *D sky130_fd_sc_hd__inv_1
*I u27:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u26:Y 1
2 near_32:A 2
3 u27:A 1

*RES
1 u26:Y near_32:A 150
2 near_32:A u27:A 150
*END

*D_NET n6 4

*CONN
*I u35:Y O *D sky130_fd_sc_hd__inv_1
*I near_33:A I *D sky130_fd_sc_hd__inv_1
*I u41:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u35:Y 1
2 near_33:A 2
3 u41:B 1

*RES
1 u35:Y near_33:A 150
2 near_33:A u41:B 150
*END

*D_NET n7 4

*CONN
*I u36:Y O *D sky130_fd_sc_hd__nand2_1
*I near_34:A I *D sky130_fd_sc_hd__inv_1
*I u37:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u36:Y 1
2 near_34:A 2
3 u37:A 1

*RES
1 u36:Y near_34:A 150
2 near_34:A u37:A 150
*END

*D_NET n8 4

*CONN
*I u37:Y O *D sky130_fd_sc_hd__inv_1
*I u40:B I *D sky130_fd_sc_hd__nand2_1
*I u49:B I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u37:Y 1
2 u40:B 2
3 u49:B 1

*RES
1 u37:Y u40:B 150
2 u40:B u49:B 150
*END

*D_NET n9 4

*CONN
*I u38:Y O *D sky130_fd_sc_hd__inv_1
*I near_35:A I *D sky130_fd_sc_hd__inv_1
*I u39:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u38:Y 1
2 near_35:A 2
3 u39:A 1

*RES
1 u38:Y near_35:A 150
2 near_35:A u39:A 150
*END

*D_NET sum[0] 4

*CONN
*I u5:Y O *D sky130_fd_sc_hd__inv_1
*I near_36:A I *D sky130_fd_sc_hd__inv_1
*P sum[0] O

*CAP
1 u5:Y 1
2 near_36:A 2
3 sum[0] 1

*RES
1 u5:Y near_36:A 150
2 near_36:A sum[0] 150
*END

*D_NET sum[1] 4

*CONN
*I u46:Y O *D sky130_fd_sc_hd__nand2_1
*I near_37:A I *D sky130_fd_sc_hd__inv_1
*P sum[1] O

*CAP
1 u46:Y 1
2 near_37:A 2
3 sum[1] 1

*RES
1 u46:Y near_37:A 150
2 near_37:A sum[1] 150
*END

*D_NET sum[2] 4

*CONN
*I u41:Y O *D sky130_fd_sc_hd__nand2_1
*I near_38:A I *D sky130_fd_sc_hd__inv_1
*P sum[2] O

*CAP
1 u41:Y 1
2 near_38:A 2
3 sum[2] 1

*RES
1 u41:Y near_38:A 150
2 near_38:A sum[2] 150
*END

*D_NET sum[3] 4

*CONN
*I u32:Y O *D sky130_fd_sc_hd__nand2_1
*I near_39:A I *D sky130_fd_sc_hd__inv_1
*P sum[3] O

*CAP
1 u32:Y 1
2 near_39:A 2
3 sum[3] 1

*RES
1 u32:Y near_39:A 150
2 near_39:A sum[3] 150
*END
