// Two latches, one open while its enable is low and one while it is high, for mapping to both written latches.
module two_latches (
    input  wire low_enable,
    input  wire high_enable,
    input  wire low_data,
    input  wire high_data,
    output reg  low_q,
    output reg  high_q
);

    always @* begin
        if (!low_enable)
            low_q <= low_data;
    end

    always @* begin
        if (high_enable)
            high_q <= high_data;
    end

endmodule
