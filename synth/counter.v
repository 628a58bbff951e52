// A 4-bit counter with an asynchronous active-low reset, an enable through a mux and a registered parity output.
module counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    output reg  [3:0] count,
    output reg        parity
);

    wire [3:0] next = en ? count + 4'd1 : count;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count  <= 4'd0;
            parity <= 1'b0;
        end else begin
            count  <= next;
            parity <= ^count;
        end

endmodule
