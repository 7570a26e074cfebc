// Two-flop reset synchroniser: asynchronous assertion, release on the clock
module reset_sync (
    input  wire clk,
    input  wire rst_n,
    output wire rst_n_sync
);
    reg [1:0] stages;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b1};

    assign rst_n_sync = stages[1];
endmodule
