// One latch of each polarity between a data port and an output port, for timing their D to Q arcs.
module latch_path (
    input  wire CLK,
    input  wire high_data,
    input  wire low_data,
    output wire high_out,
    output wire low_out
);

    DHLx1_ASAP7_75t_R high_latch (.CLK(CLK), .D(high_data), .Q(high_out));
    DLLx1_ASAP7_75t_R low_latch (.CLK(CLK), .D(low_data), .Q(low_out));

endmodule
