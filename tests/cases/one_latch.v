// One latch, open while en is high, for mapping to the written library.
module one_latch (
    input  wire en,
    input  wire d,
    output reg  q
);

    always @* begin
        if (en)
            q <= d;
    end

endmodule
