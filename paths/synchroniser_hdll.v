// Reset synchroniser of three dfrtp_1 flops
module synchroniser (clk, rst_n, q);
    input clk;
    input rst_n;
    output q;

    wire stage1;
    wire stage2;

    sky130_fd_sc_hdll__dfrtp_1 first (.CLK(clk), .D(1'b1), .RESET_B(rst_n), .Q(stage1));
    sky130_fd_sc_hdll__dfrtp_1 second (.CLK(clk), .D(stage1), .RESET_B(rst_n), .Q(stage2));
    sky130_fd_sc_hdll__dfrtp_1 capture (.CLK(clk), .D(1'b1), .RESET_B(stage2), .Q(q));
endmodule
