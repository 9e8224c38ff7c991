// Two positive-edge flip-flops in a chain, for mapping to the written library.
module two_flops (
    input  wire clk,
    input  wire d,
    output wire q
);

    reg first;
    reg second;

    always @(posedge clk) begin
        first <= d;
        second <= first;
    end

    assign q = second;

endmodule
