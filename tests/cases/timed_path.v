// Two DFFHQNx1 in a chain, u1's QN driving u2's D over the loaded net link, for the timed path gate.
module timed_path (
    input  wire CLK,
    input  wire data,
    output wire out
);

    wire link;

    DFFHQNx1_ASAP7_75t_R u1 (.CLK(CLK), .D(data), .QN(link));
    DFFHQNx1_ASAP7_75t_R u2 (.CLK(CLK), .D(link), .QN(out));

endmodule
