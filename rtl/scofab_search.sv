// Frequency counter, band search and slope count of the SCOFAB calibration.

`timescale 1ns / 1ps

module scofab_search #(
    parameter int WINDOW = 64,            // reference cycles a count
    parameter int SETTLE = 4,             // reference cycles after a band or code change
    parameter int SLOPE_WINDOWS = 8,      // windows summed at each end of the slope, at most 16
    parameter int WIDTH = 12              // counter bits, above any count of one window
) (
    input  logic             clk,         // buffered reference, active on the falling edge
    input  logic             rst,         // synchronous here, asynchronous in the fb domain
    input  logic             fb,
    input  logic             restart,     // reopen the window after a settling time
    input  logic             search,      // start the band search
    input  logic             slope,       // start the slope count in the present band
    output logic [WIDTH-1:0] count,       // fb edges in the last window
    output logic             window_done, // count updated in this cycle
    output logic             counted,     // a window has closed since the last restart
    output logic             matched,     // last window read exactly WINDOW edges
    output logic             slow,        // last window read fewer
    output logic             far,         // last window off by more than 5%
    output logic [WIDTH-1:0] distance,    // last window's miss in counts, either way
    output logic [2:0]       band,        // band under count, then the band found
    output logic [9:0]       code,        // code under count
    output logic             load,        // code to be loaded into the integral path
    output logic             done,        // search or slope finished in this cycle
    output logic [WIDTH-1:0] slope_count  // fb edges gained from code 256 to 768
);

    // FB DOMAIN
    // The divider stays in reset for a cycle after rst falls, so fb is quiet when this reset is released.
    logic [WIDTH-1:0] fb_binary;
    logic [WIDTH-1:0] fb_gray;

    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_binary + 1'b1;
            fb_gray <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
        end
    end

    // CROSSING
    // Only the Gray register crosses, so a sample caught mid-change reads the old or the new count.
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] position;

    always_ff @(negedge clk) begin
        if (rst) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [WIDTH-1:0] binary(input logic [WIDTH-1:0] gray);
        binary = gray;
        for (int i = 1; i < WIDTH; i++)
            binary = binary ^ (gray >> i);
    endfunction

    assign position = binary(gray_sync);

    // WINDOW
    localparam int TIMER = $clog2(WINDOW + SETTLE + 1);

    logic [TIMER-1:0] timer;
    logic             settling;
    logic [WIDTH-1:0] start;
    logic [WIDTH-1:0] difference;
    logic             reopen;
    logic             closing;

    assign difference = position - start;
    assign closing = !settling && timer == TIMER'(WINDOW - 1);

    always_ff @(negedge clk) begin
        window_done <= 1'b0;
        if (rst) begin
            timer <= '0;
            settling <= 1'b1;
            start <= '0;
            count <= '0;
            counted <= 1'b0;
        end else if (reopen) begin
            timer <= '0;
            settling <= 1'b1;
            counted <= 1'b0;
        end else if (settling) begin
            timer <= timer + 1'b1;
            if (timer == TIMER'(SETTLE - 1)) begin
                timer <= '0;
                settling <= 1'b0;
                start <= position;
            end
        end else begin
            timer <= closing ? '0 : timer + 1'b1;
            if (closing) begin
                start <= position;
                count <= difference;
                counted <= 1'b1;
                window_done <= 1'b1;
            end
        end
    end

    localparam logic [WIDTH-1:0] TARGET = WIDTH'(WINDOW);
    localparam logic [WIDTH-1:0] MARGIN = WIDTH'((WINDOW * 5 + 99) / 100 - 1);

    assign distance = count > TARGET ? count - TARGET : TARGET - count;
    assign matched = count == TARGET;
    assign slow = count < TARGET;
    assign far = distance > MARGIN;

    // SEARCH AND SLOPE STEPS
    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] BANDS = 2'd1;
    localparam logic [1:0] LOW = 2'd2;
    localparam logic [1:0] HIGH = 2'd3;

    localparam logic [9:0] MIDDLE = 10'd512;
    localparam logic [9:0] QUARTER = 10'd256;
    localparam logic [9:0] THREE_QUARTERS = 10'd768;

    logic [1:0]         step;
    logic [2:0]         best;
    logic [WIDTH-1:0]   best_count;
    logic               first_band;
    logic [3:0]         windows;
    logic [WIDTH-1:0]   sum;
    logic [WIDTH-1:0]   low_sum;
    logic [WIDTH-1:0]   window_sum;
    logic [2*WIDTH-1:0] product;
    logic               nearer;

    // NEAREST BAND
    // Bands are compared by ratio to the target, not by difference, because a difference favours the
    // slower band and can pick one whose middle half misses the target. Across the target the new count
    // is nearer when the product of the two counts lies on its side of the target squared. The count of
    // the window just closed is taken from difference, as count updates on the same edge.
    localparam logic [2*WIDTH-1:0] SQUARE = (2 * WIDTH)'(WINDOW * WINDOW);

    assign product = difference * best_count;

    always_comb begin
        if (first_band)
            nearer = 1'b1;
        else if (difference >= TARGET && best_count >= TARGET)
            nearer = difference < best_count;
        else if (difference <= TARGET && best_count <= TARGET)
            nearer = difference > best_count;
        else if (difference < TARGET)
            nearer = product > SQUARE;
        else
            nearer = product < SQUARE;
    end

    assign window_sum = sum + difference;
    assign reopen = restart || load;

    always_ff @(negedge clk) begin
        load <= 1'b0;
        done <= 1'b0;
        if (rst) begin
            step <= IDLE;
            band <= '0;
            code <= MIDDLE;
            best <= '0;
            best_count <= '0;
            first_band <= 1'b1;
            windows <= '0;
            sum <= '0;
            low_sum <= '0;
            slope_count <= '0;
        end else if (search) begin
            step <= BANDS;
            band <= '0;
            code <= MIDDLE;
            load <= 1'b1;
            first_band <= 1'b1;
        end else if (slope) begin
            step <= LOW;
            code <= QUARTER;
            load <= 1'b1;
            windows <= '0;
            sum <= '0;
        end else if (closing && !reopen) begin
            case (step)
                BANDS: begin
                    // Ties keep the faster band, the first counted.
                    first_band <= 1'b0;
                    if (nearer) begin
                        best <= band;
                        best_count <= difference;
                    end
                    if (band == 3'd7) begin
                        step <= IDLE;
                        band <= nearer ? band : best;
                        done <= 1'b1;
                    end else begin
                        band <= band + 1'b1;
                        load <= 1'b1;
                    end
                end
                LOW, HIGH: begin
                    sum <= window_sum;
                    windows <= windows + 1'b1;
                    if (windows == 4'(SLOPE_WINDOWS - 1)) begin
                        windows <= '0;
                        sum <= '0;
                        if (step == LOW) begin
                            step <= HIGH;
                            low_sum <= window_sum;
                            code <= THREE_QUARTERS;
                            load <= 1'b1;
                        end else begin
                            step <= IDLE;
                            slope_count <= window_sum > low_sum ? window_sum - low_sum : '0;
                            done <= 1'b1;
                        end
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
