// Two DFFHQNx1 in a chain, the first's QN driving the second's D, for the POCV path.
module pocv_path (
    input  wire CLK,
    input  wire data,
    output wire out
);

    wire path;

    DFFHQNx1_ASAP7_75t_R launch (.CLK(CLK), .D(data), .QN(path));
    DFFHQNx1_ASAP7_75t_R capture (.CLK(CLK), .D(path), .QN(out));

endmodule
