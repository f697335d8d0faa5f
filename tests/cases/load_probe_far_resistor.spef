// ----------------------------------------------------------------
// load_probe_far_resistor.spef    Far load behind 2 kohm
// ----------------------------------------------------------------
*SPEF "IEEE 1481-1998"
*DESIGN "load_probe"
*DATE ""
*VENDOR "usecapcheck"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
y O

*D_NET y 0.062
*CONN
*P y O
*I driver:Y O
*I load:A I
*CAP
1 driver:Y 0.002
2 load:A 0.010
3 y:1 0.050
*RES
1 driver:Y load:A 0.010
2 load:A y:1 2.0
3 driver:Y y 0.001
*END
