*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DATE "no date"
*VENDOR ""
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 0.001 PF
*R_UNIT 0.01 KOHM
*L_UNIT 1 UH

// The small net again, without a name map, capacitance in units of 1 fF and
// resistance in units of 10 ohms
*D_NET clk 5.5
*CONN
*I drive:X O *D sky130_fd_sc_hd__clkbuf_8
*I flop_b:CLK I *D sky130_fd_sc_hd__dfrtp_4
*I flop_a:CLK I *D sky130_fd_sc_hd__dfrtp_4
*N clk:1 *C 1.5 2.5
*CAP
1 clk:1 2.0
2 clk:2 1.5
3 flop_a:CLK 0.5
4 clk:2 other:4 1.0
5 clk:1 0.5
*RES
1 clk:1 clk:2 2
2 drive:X clk:1 1
3 clk:2 flop_b:CLK 0.5
4 drive:X flop_a:CLK 0
*INDUC
1 clk:1 clk:2 0.002
*END
