// Hand net for the reader tests
*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DATE ""
*VENDOR ""
*PROGRAM "hand"
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 drive
*3 flop_a
*4 flop_b

*D_NET *1 5.5
*CONN
*I *2:X O *D sky130_fd_sc_hd__clkbuf_8
*I *4:CLK I *C 10.0 -2.5 *L 1.8 *D sky130_fd_sc_hd__dfrtp_4
*I *3:CLK I *S 20 25 *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 *1:1 2.0
2 *1:2 1.5
3 *3:CLK 0.5
4 *1:2 other:4 1.0 // coupling to a net outside this file
5 *1:1 0.5
*RES
1 *1:1 *1:2 20
2 *2:X *1:1 10
3 *1:2 *4:CLK 5
4 *2:X *3:CLK 0
*END
