// Lock and loss-of-lock detection of the SCOFAB loop.

`timescale 1ns / 1ps

module scofab_lockdet #(
    parameter int CHANGES = 8,            // sampler sign changes a window
    parameter int SPREAD = 8              // code LSB either side of the window's first code
) (
    input  logic       clk,               // buffered reference, active on the falling edge
    input  logic       rst,
    input  logic       clear,             // statistics start again at the next window
    input  logic       window_done,       // from the frequency counter, with matched valid
    input  logic       matched,
    input  logic       early,
    input  logic [9:0] code,
    output logic       settled,           // a whole window matched, changing and in range
    output logic       lost,              // two count misses running, or code at a rail
    output logic       rail
);

    localparam int WIDTH = $clog2(CHANGES + 1);

    logic             primed;             // statistics cover a whole window
    logic             missed;             // last window missed
    logic             last_early;
    logic [WIDTH-1:0] changes;
    logic [9:0]       reference;
    logic             in_range;
    logic [10:0]      offset;

    assign rail = code == 10'd0 || code == 10'd1023;
    assign offset = code > reference ? {1'b0, code - reference} : {1'b0, reference - code};

    // One missed window is not taken as a loss of lock, so that a single count read at an unlucky phase
    // cannot send a locked loop back to frequency aid.
    always_ff @(negedge clk) begin
        last_early <= early;
        settled <= 1'b0;
        lost <= 1'b0;
        if (rst || clear) begin
            primed <= 1'b0;
            missed <= 1'b0;
            changes <= '0;
            reference <= code;
            in_range <= 1'b1;
        end else if (window_done) begin
            settled <= primed && matched && changes >= WIDTH'(CHANGES) && in_range && offset <= 11'(SPREAD);
            lost <= (!matched && missed) || rail;
            missed <= !matched;
            primed <= 1'b1;
            changes <= '0;
            reference <= code;
            in_range <= 1'b1;
        end else begin
            lost <= rail;
            if (early != last_early && changes != WIDTH'(CHANGES))
                changes <= changes + 1'b1;
            if (offset > 11'(SPREAD))
                in_range <= 1'b0;
        end
    end

endmodule
