module clock_block (clk, rst_n, set_n, scan_en, de, en, din, dout);
  input clk;
  input rst_n;
  input set_n;
  input scan_en;
  input de;
  input [3:0] en;
  input [3:0] din;
  output [7:0] dout;

  wire [3:0] gclk;
  wire [15:0] main_q;
  wire [7:0] enable_q;
  wire [1:0] scan_q;
  wire [1:0] scan_qn;
  wire [3:0] latch_q;

  genvar k, i;

  // CLOCK GATES
  generate
    for (k = 0; k < 3; k = k + 1) begin : g_icg
      sky130_fd_sc_hd__sdlclkp_2 u_icg (.CLK(clk), .GATE(en[k]), .SCE(scan_en), .GCLK(gclk[k]));
    end
  endgenerate
  sky130_fd_sc_hd__dlclkp_4 u_icg_free (.CLK(clk), .GATE(en[3]), .GCLK(gclk[3]));

  // MAIN CLOCK SHIFT CHAIN
  generate
    for (i = 0; i < 16; i = i + 1) begin : g_main
      if (i == 0) begin : g_first
        sky130_fd_sc_hd__dfrtp_4 u_ff (.CLK(clk), .D(din[0]), .RESET_B(rst_n), .Q(main_q[0]));
      end else begin : g_next
        sky130_fd_sc_hd__dfrtp_4 u_ff (.CLK(clk), .D(main_q[i - 1]), .RESET_B(rst_n), .Q(main_q[i]));
      end
    end
  endgenerate

  // ENABLE FLOPS
  generate
    for (i = 0; i < 8; i = i + 1) begin : g_enable
      if (i == 0) begin : g_first
        sky130_fd_sc_hd__edfxtp_1 u_ff (.CLK(clk), .D(main_q[15]), .DE(de), .Q(enable_q[0]));
      end else begin : g_next
        sky130_fd_sc_hd__edfxtp_1 u_ff (.CLK(clk), .D(enable_q[i - 1]), .DE(de), .Q(enable_q[i]));
      end
    end
  endgenerate

  // SCAN FLOPS WITH SET AND RESET
  sky130_fd_sc_hd__sdfbbp_1 u_scan_0 (.CLK(clk), .D(enable_q[7]), .SCD(din[1]), .SCE(scan_en),
                                      .SET_B(set_n), .RESET_B(rst_n), .Q(scan_q[0]), .Q_N(scan_qn[0]));
  sky130_fd_sc_hd__sdfbbp_1 u_scan_1 (.CLK(clk), .D(scan_q[0]), .SCD(scan_qn[0]), .SCE(scan_en),
                                      .SET_B(set_n), .RESET_B(rst_n), .Q(scan_q[1]), .Q_N(scan_qn[1]));

  // LATCHES
  generate
    for (i = 0; i < 4; i = i + 1) begin : g_latch
      if (i == 0) begin : g_first
        sky130_fd_sc_hd__dlxtn_1 u_latch (.GATE_N(clk), .D(scan_q[1]), .Q(latch_q[0]));
      end else begin : g_next
        sky130_fd_sc_hd__dlxtn_1 u_latch (.GATE_N(clk), .D(latch_q[i - 1]), .Q(latch_q[i]));
      end
    end
  endgenerate

  // GATED CLOCK CHAINS
  generate
    for (k = 0; k < 4; k = k + 1) begin : g_gated
      wire [5:0] q;
      for (i = 0; i < 6; i = i + 1) begin : g_bit
        if (i == 0) begin : g_first
          sky130_fd_sc_hd__dfrtp_4 u_ff (.CLK(gclk[k]), .D(latch_q[k]), .RESET_B(rst_n), .Q(q[0]));
        end else begin : g_next
          sky130_fd_sc_hd__dfrtp_4 u_ff (.CLK(gclk[k]), .D(q[i - 1]), .RESET_B(rst_n), .Q(q[i]));
        end
      end
      assign dout[k] = q[5];
    end
  endgenerate

  assign dout[4] = scan_qn[1];
  assign dout[5] = main_q[7];
  assign dout[6] = enable_q[3];
  assign dout[7] = din[2] & din[3];
endmodule
