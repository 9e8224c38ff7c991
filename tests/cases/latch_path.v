// One DHLx1 between the data port and the output port, for timing its D to Q arc.
module latch_path (
    input  wire CLK,
    input  wire data,
    output wire out
);

    DHLx1_ASAP7_75t_R latch (.CLK(CLK), .D(data), .Q(out));

endmodule
