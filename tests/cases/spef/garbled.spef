*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DATE ""
*VENDOR ""
*PROGRAM "hand"
*VERSION ""
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk 5.5
*CONN
*I drive:X O
*I flop_a:CLK I
*CAP
1 clk:1 2.0
*RES
1 drive:X clk:1 10
2 clk:1 flop_a:C
