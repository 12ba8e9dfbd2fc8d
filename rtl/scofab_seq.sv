// Start-up, standby and wake sequencer of the SCOFAB loop.

`timescale 1ns / 1ps

module scofab_seq #(
    parameter int BIAS_CYCLES = 384,      // reference cycles for the bias to settle
    parameter int TIMEOUT = 64,           // counter windows allowed for acquisition
    parameter int MOVES = 2,              // band moves allowed after a search
    parameter int AID_CYCLES = 32,        // aided cycles a count of error at 2^0, 1 LSB being 1/32 count
    parameter int PUMP_DELAY = 2,         // reference cycles from the wake release to the pump
    parameter int PULL_IN = 32            // reference cycles for the phase to pull in once the pump is back
) (
    input  logic       clk,               // buffered reference, active on the falling edge (the release on the rising)
    input  logic       rst,
    input  logic       enable,
    input  logic       standby,           // request, held for as long as standby lasts
    input  logic       recalibrate,       // new N accepted
    input  logic       search_done,
    input  logic [2:0] search_band,
    input  logic       slope_done,
    input  logic       trim_done,
    input  logic       window_done,
    input  logic       counted,
    input  logic       matched,
    input  logic       slow,
    input  logic       far,
    input  logic [11:0] distance,
    input  logic       settled,
    input  logic       lost,
    input  logic       rail,
    input  logic [9:0] code,
    output logic [3:0] state,
    output logic [2:0] band,
    output logic       pump_off,
    output logic       ring_enable,
    output logic       settle,            // bias-line filters bypassed
    output logic       divider_reset,
    output logic       search_start,
    output logic       slope_start,
    output logic       trim_start,
    output logic       counter_restart,
    output logic       lock_clear,
    output logic       integ_load,        // code 512 at gear 2^0
    output logic       integ_hold,
    output logic       integ_restart,     // gear 2^0, code kept
    output logic       integ_aid,
    output logic       integ_coarse,
    output logic       lock,
    output logic       calibration_failed,
    output logic [1:0] moves
);

    // STATES
    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] BIAS_WAIT = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] SLOPE = 4'd3;
    localparam logic [3:0] TRIM = 4'd4;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] LOCKED = 4'd6;
    localparam logic [3:0] MOVE = 4'd7;
    localparam logic [3:0] FAILED = 4'd8;
    localparam logic [3:0] STANDBY = 4'd9;
    localparam logic [3:0] WAKE = 4'd10;

    // Every state that the timer runs in is left when it reaches its last count, so it never passes it.
    localparam int TIMER = $clog2(BIAS_CYCLES) > $clog2(TIMEOUT) ? $clog2(BIAS_CYCLES) : $clog2(TIMEOUT);
    localparam int PULL = $clog2(PULL_IN + 1);

    logic [3:0]       previous;
    logic             first;              // first cycle in this state
    logic [TIMER-1:0] timer;              // bias cycles, then acquisition windows
    logic             move_faster;
    logic [3:0]       state_next;
    logic             middle_half;
    logic             leaving_to_move;
    logic             faster_next;
    logic [11:0]      aid_left;           // aided cycles still to run
    logic             aiding;
    logic             entry_restart;
    logic             ramp_start;
    logic [16:0]      ramp;
    logic             recalibrated;       // N accepted in the last cycle
    logic [1:0]       woken;              // cycles since the wake release, saturating
    logic             acquiring;
    logic             missed_window;
    logic             matched_window;
    logic             open_loop;          // pump held off, so that the counter reads the open ring
    logic             open_next;
    logic             pull_in_start;
    logic [PULL-1:0]  pull_left;          // cycles still to run before the first window with the pump on
    logic             pulling;
    logic             miss_seen;          // a window has missed in this acquisition
    logic             miss_slow;          // and the last one read fb slow

    assign first = state != previous;
    assign middle_half = code >= 10'd256 && code <= 10'd767;
    assign acquiring = state == ACQUIRE || state == WAKE;
    assign missed_window = acquiring && !first && window_done && !matched;
    assign matched_window = acquiring && !first && window_done && matched;

    // NEXT STATE
    always_comb begin
        state_next = state;
        leaving_to_move = 1'b0;
        faster_next = move_faster;
        case (state)
            RESET:
                state_next = BIAS_WAIT;
            BIAS_WAIT:
                if (timer == TIMER'(BIAS_CYCLES - 1))
                    state_next = SEARCH;
            SEARCH:
                if (search_done)
                    state_next = SLOPE;
            SLOPE:
                if (slope_done)
                    state_next = TRIM;
            TRIM:
                if (trim_done)
                    state_next = ACQUIRE;
            ACQUIRE, WAKE: begin
                // A settled pulse in the first cycle belongs to the state before, so it is not taken.
                if (rail || (state == ACQUIRE && settled && !first && !middle_half)) begin
                    leaving_to_move = 1'b1;
                    faster_next = code >= 10'd512;
                end else if (state == ACQUIRE && settled && !first) begin
                    state_next = LOCKED;
                end else if (state == WAKE && counted && matched && !first) begin
                    state_next = ACQUIRE;
                end else if (window_done && timer == TIMER'(TIMEOUT - 1)) begin
                    // A time-out moves the way of the last count error, and by the code when no window missed.
                    leaving_to_move = 1'b1;
                    faster_next = missed_window ? slow : miss_seen ? miss_slow : code >= 10'd512;
                end
                if (leaving_to_move)
                    state_next = MOVE;
            end
            LOCKED:
                if (standby)
                    state_next = STANDBY;
                else if (lost)
                    state_next = ACQUIRE;
            MOVE:
                if (moves == 2'(MOVES) || (move_faster && band == 3'd0) || (!move_faster && band == 3'd7))
                    state_next = FAILED;
                else
                    state_next = SLOPE;
            FAILED: ;
            STANDBY:
                if (!standby)
                    state_next = WAKE;
            default:
                state_next = RESET;
        endcase
        if (recalibrate && state != RESET && state != BIAS_WAIT && state != FAILED)
            state_next = SEARCH;
        if (!enable)
            state_next = RESET;
    end

    // OPEN RING
    // Acquisition from a search starts with the pump off, and a missed window turns it off until a window
    // matches. The counts that drive the aid are then those of the open ring, for which one DAC LSB is
    // about 1/32 count. With the pump on, the proportional path would hide most of the error and could
    // hold fb more than half a period late, where the sampler reads the wrong side.
    always_comb begin
        if (state_next != ACQUIRE && state_next != WAKE)
            open_next = 1'b0;
        else if (!acquiring)
            open_next = state == TRIM || (state == LOCKED && !matched);
        else if (missed_window)
            open_next = 1'b1;
        else if (matched_window)
            open_next = 1'b0;
        else
            open_next = open_loop;
    end

    // When the pump returns, fb may sit anywhere in the period. The counter stays closed and the integral
    // path held for PULL_IN cycles, so that the detector pulls the phase in before a window is counted
    // with the pump on and before the sampler drives the code.
    assign pull_in_start = matched_window && open_loop;
    assign pulling = pull_left != '0;

    always_ff @(negedge clk) begin
        open_loop <= !rst && open_next;
        if (rst || !acquiring)
            pull_left <= '0;
        else if (pull_in_start)
            pull_left <= PULL'(PULL_IN);
        else if (pulling)
            pull_left <= pull_left - 1'b1;
    end

    always_ff @(negedge clk) begin
        if (rst) begin
            miss_seen <= 1'b0;
            miss_slow <= 1'b0;
        end else if (!acquiring) begin
            miss_seen <= state == LOCKED && counted && !matched;
            miss_slow <= slow;
        end else if (missed_window) begin
            miss_seen <= 1'b1;
            miss_slow <= slow;
        end
    end

    // STATE AND PINS
    // The pins are registered from the next state. The pump waits PUMP_DELAY cycles after the wake, because
    // the detector's reference latch has been set through standby and would otherwise give a pulse of a
    // whole reference period. settle bypasses the bias-line filters only until the first search. The
    // filters stay charged through standby, so a wake leaves them alone.
    logic pump_ready;
    logic ring_run;
    logic divider_hold;

    assign pump_ready = state == WAKE && woken >= 2'(PUMP_DELAY - 1);

    always_ff @(negedge clk) begin
        if (rst) begin
            state <= RESET;
            previous <= RESET;
            pump_off <= 1'b1;
            ring_run <= 1'b1;
            settle <= 1'b1;
            divider_hold <= 1'b1;
            recalibrated <= 1'b0;
            woken <= '0;
        end else begin
            state <= state_next;
            previous <= state;
            pump_off <= !(state_next == LOCKED || (!open_next && (state_next == ACQUIRE ||
                                                                  (state_next == WAKE && pump_ready))));
            ring_run <= state_next != STANDBY;
            settle <= state_next == RESET || state_next == BIAS_WAIT;
            divider_hold <= state_next == RESET || state_next == STANDBY;
            recalibrated <= recalibrate && state_next == SEARCH;
            woken <= state != WAKE ? 2'd0 : woken == 2'd3 ? woken : woken + 1'b1;
        end
    end

    // RING AND DIVIDER RELEASE
    // The ring stops and the divider is reset on the falling edge with the other pins. On a wake the ring
    // starts on that falling edge, and the divider is released half a period later, on the rising edge.
    // Through standby the detector's reference latch stays set, so the first fb edge only ends that stale
    // pulse, and it must come after the rising edge to pair with its own reference edge. The ring's first
    // edge comes 7 to 10 ns after its release after a long standby, and with the divider released with it
    // the first fb edge came up to 1.7 ns past the reference's falling edge at ss. Started half a period
    // ahead, the ring is running or about to start when the divider lets go, so fb first rises a divider
    // delay to a ring period after the rising edge at every corner.
    logic divider_released;              // !divider_hold, taken on the rising edge

    always_ff @(posedge clk)
        divider_released <= !rst && !divider_hold;

    assign ring_enable = ring_run;
    assign divider_reset = divider_hold || !divider_released;

    // TIMER, BAND AND MOVES
    always_ff @(negedge clk) begin
        if (rst) begin
            timer <= '0;
            band <= '0;
            moves <= '0;
            move_faster <= 1'b0;
        end else begin
            if (state_next != state)
                timer <= '0;
            else if (state == BIAS_WAIT || ((state == ACQUIRE || state == WAKE) && window_done))
                timer <= timer + 1'b1;

            move_faster <= faster_next;

            if (state == RESET)
                band <= '0;
            else if (state == SEARCH)
                band <= search_band;
            else if (state == MOVE && state_next == SLOPE)
                band <= move_faster ? band - 1'b1 : band + 1'b1;

            if (state == SEARCH)
                moves <= '0;
            else if (state == MOVE && state_next == SLOPE)
                moves <= moves + 1'b1;
        end
    end

    // FREQUENCY AID
    // A missed window starts an aided run as long as its error asks for, 32 cycles a count at 2^0 or 8 at
    // 2^2, and the next window opens only when the run is over. Stepping for the whole of the next window
    // instead would move the code by 64 LSB at 2^0 and 256 LSB at 2^2 on one reading, and the second is
    // about 12%, past what the proportional path pulls in.
    assign aiding = (state == ACQUIRE || state == WAKE) && !first;
    assign entry_restart = first && ((state == ACQUIRE && previous == TRIM) || state == WAKE);
    assign ramp_start = aiding && aid_left == '0 && counted && !matched;
    assign ramp = integ_coarse ? 17'(distance) * 17'(AID_CYCLES / 4) : 17'(distance) * 17'(AID_CYCLES);

    always_ff @(negedge clk) begin
        if (rst || !aiding)
            aid_left <= '0;
        else if (ramp_start)
            aid_left <= ramp > 17'd4095 ? 12'd4095 : ramp[11:0];
        else if (aid_left != '0)
            aid_left <= aid_left - 1'b1;
    end

    // STEPS AND INTEGRAL PATH
    always_comb begin
        search_start = state == SEARCH && (first || recalibrated);
        slope_start = state == SLOPE && first;
        trim_start = state == TRIM && first;
        counter_restart = entry_restart || ramp_start || aid_left != '0 || pull_in_start || pulling;
        lock_clear = (first && state == ACQUIRE) || (acquiring && (open_loop || pulling));
        integ_load = state == RESET || (first && state == TRIM) || (state == MOVE && state_next == SLOPE);
        integ_restart = first && state == WAKE;
        integ_coarse = state == WAKE && far;
        integ_aid = aiding && aid_left != '0;
        integ_hold = !(state == LOCKED || integ_aid || (aiding && counted && matched && !open_loop && !pulling));
    end

    assign lock = state == LOCKED;
    assign calibration_failed = state == FAILED;

endmodule
