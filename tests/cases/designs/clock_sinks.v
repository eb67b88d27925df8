module clock_sinks (
    input clk,
    input rst_n,
    input clock_enable,
    input scan_enable,
    input enable,
    input gate_n,
    input [2:0] reset_d,
    input [1:0] enable_d,
    input latch_d,
    output reg [2:0] reset_q,
    output reg [1:0] enable_q,
    output reg latch_q,
    output scan_clock
);

    wire clock;
    wire gated_clock;

    // CLOCK TREE

    sky130_fd_sc_hd__clkbuf_8 root (.A(clk), .X(clock));
    sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clock), .GATE(clock_enable), .GCLK(gated_clock));
    sky130_fd_sc_hd__sdlclkp_2 scan_gate (.CLK(clock), .GATE(clock_enable), .SCE(scan_enable), .GCLK(scan_clock));

    // SINKS

    always @(posedge clock or negedge rst_n)
        if (!rst_n)
            reset_q <= 3'b000;
        else
            reset_q <= reset_d;

    always @(posedge gated_clock)
        if (enable)
            enable_q <= enable_d;

    always @*
        if (!gate_n)
            latch_q = latch_d;

endmodule
