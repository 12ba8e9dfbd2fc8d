// Real-number model of the bang-bang sampler: fb samples ref delayed by te0 plus the offset.

`timescale 1ns / 1fs

module scofab_bbpd_model #(
    parameter real TE0 = 0.035,     // ns
    parameter real OFFSET = 0.0,    // ns
    parameter real RESOLVE = 0.1    // ns
) (
    input  logic ref_clk,
    input  logic fb,
    output logic early,
    output logic earlyb
);

    logic ref_skewed = 1'b0;

    // The skew is a transport delay, so every ref edge reaches the sampler however close they come.
    always @(ref_clk)
        ref_skewed <= #(TE0 + OFFSET) ref_clk;

    // DECISION
    // early = 1 when fb rises before ref + te0, so the skewed ref is still low.
    initial early = 1'b0;
    always @(posedge fb)
        early <= #(RESOLVE) !ref_skewed;

    assign earlyb = !early;

endmodule
