// Buffered reset tree of the synchroniser
module tree (clk, rst_n, q1, q2, q3, q4);
    input clk;
    input rst_n;
    output q1;
    output q2;
    output q3;
    output q4;

    wire stage1;
    wire stage2;
    wire trunk_out;
    wire reset_a;
    wire reset_b;

    // Synchronise the reset
    sky130_fd_sc_hd__dfrtp_1 first (.CLK(clk), .D(1'b1), .RESET_B(rst_n), .Q(stage1));
    sky130_fd_sc_hd__dfrtp_1 second (.CLK(clk), .D(stage1), .RESET_B(rst_n), .Q(stage2));

    // Buffer the released reset
    sky130_fd_sc_hdll__buf_2 trunk (.A(stage2), .X(trunk_out));
    sky130_fd_sc_hdll__buf_8 branch_a (.A(trunk_out), .X(reset_a));
    sky130_fd_sc_hdll__buf_8 branch_b (.A(trunk_out), .X(reset_b));

    // Capture flops
    sky130_fd_sc_hd__dfrtp_1 capture_1 (.CLK(clk), .D(1'b1), .RESET_B(reset_a), .Q(q1));
    sky130_fd_sc_hd__dfrtp_1 capture_2 (.CLK(clk), .D(1'b1), .RESET_B(reset_a), .Q(q2));
    sky130_fd_sc_hd__dfrtp_1 capture_3 (.CLK(clk), .D(1'b1), .RESET_B(reset_b), .Q(q3));
    sky130_fd_sc_hd__dfrtp_1 capture_4 (.CLK(clk), .D(1'b1), .RESET_B(reset_b), .Q(q4));
endmodule
