// Control logic of the SCOFAB PLL, from the reference and fb to the analog pins and the bus.

`timescale 1ns / 1ps

module scofab_ctrl #(
    parameter int KTRIM = scofab_trim_pkg::KTRIM,
    parameter int SLOPE_WINDOWS = 8
) (
    input  logic        reference,        // buffered reference, every flop on its falling edge
    input  logic        rst,
    input  logic        fb,
    input  logic        early,
    input  logic [2:0]  bus_address,
    input  logic [15:0] bus_write_data,
    input  logic        bus_write,
    output logic [15:0] bus_read_data,
    output logic [2:0]  band,
    output logic [30:0] therm,
    output logic [4:0]  bin,
    output logic [4:0]  trim,
    output logic        pump_off,
    output logic        ring_enable,
    output logic        settle,
    output logic        divider_reset,
    output logic [3:0]  p,
    output logic        s,
    output logic        lock,
    output logic        calibration_failed
);

    // REGISTERS
    logic       enable;
    logic       standby;
    logic       force_band;
    logic       force_code;
    logic       force_trim;
    logic [4:0] ratio;
    logic       recalibrate;
    logic       ratio_error;
    logic [2:0] forced_band;
    logic [9:0] forced_code;
    logic [4:0] forced_trim;
    logic [3:0] finest;

    // SEQUENCER
    logic [3:0] state;
    logic [2:0] sequencer_band;
    logic       search_start;
    logic       slope_start;
    logic       trim_start;
    logic       counter_restart;
    logic       lock_clear;
    logic       integ_load;
    logic       integ_hold;
    logic       integ_restart;
    logic       integ_aid;
    logic       integ_coarse;
    logic [1:0] moves;

    // COUNTER AND SEARCH
    logic [11:0] count;
    logic        window_done;
    logic        counted;
    logic        matched;
    logic        slow;
    logic        far;
    logic [11:0] distance;
    logic [2:0]  search_band;
    logic [9:0]  search_code;
    logic        search_load;
    logic        search_done;
    logic [11:0] slope_count;

    // TRIM, INTEGRAL PATH AND LOCK
    logic        trim_done;
    logic [4:0]  trim_code;
    logic [30:0] integ_therm;
    logic [4:0]  integ_bin;
    logic [9:0]  code;
    logic [3:0]  gear;
    logic        settled;
    logic        lost;
    logic        rail;

    scofab_regs regs (
        .clk(reference), .rst, .address(bus_address), .write_data(bus_write_data), .write(bus_write),
        .read_data(bus_read_data), .enable, .standby, .force_band, .force_code, .force_trim, .ratio,
        .recalibrate, .ratio_error, .forced_band, .forced_code, .forced_trim, .finest, .state, .lock,
        .calibration_failed, .band, .trim, .matched, .code, .gear, .moves
    );

    // The search and the slope count end on one done pulse, and the sequencer tells them apart by state.
    scofab_seq seq (
        .clk(reference), .rst, .enable, .standby, .recalibrate, .search_done, .search_band,
        .slope_done(search_done), .trim_done, .window_done, .counted, .matched, .slow, .far, .distance,
        .settled, .lost, .rail, .code, .state, .band(sequencer_band), .pump_off, .ring_enable, .settle,
        .divider_reset, .search_start, .slope_start, .trim_start, .counter_restart, .lock_clear, .integ_load,
        .integ_hold, .integ_restart, .integ_aid, .integ_coarse, .lock, .calibration_failed, .moves
    );

    scofab_search #(.SLOPE_WINDOWS(SLOPE_WINDOWS)) search (
        .clk(reference), .rst, .fb, .restart(counter_restart), .search(search_start), .slope(slope_start),
        .count, .window_done, .counted, .matched, .slow, .far, .distance, .band(search_band), .code(search_code),
        .load(search_load), .done(search_done), .slope_count
    );

    scofab_trim #(.KTRIM(KTRIM)) trimming (
        .clk(reference), .rst, .start(trim_start), .slope(slope_count), .trim(trim_code), .done(trim_done)
    );

    // The preset is forced to 512 under reset, because the search's load is still unknown on the first edge.
    scofab_integ integ (
        .clk(reference), .rst(rst || integ_load || search_load), .early,
        .preset(search_load && !rst ? search_code : 10'd512), .preset_fraction(11'd0), .preset_gear(4'd0),
        .hold(integ_hold), .restart(integ_restart), .aid(integ_aid), .aid_raise(slow), .aid_coarse(integ_coarse),
        .finest, .therm(integ_therm), .bin(integ_bin), .code, .gear
    );

    scofab_lockdet lockdet (
        .clk(reference), .rst, .clear(lock_clear), .window_done, .matched, .early, .code, .settled, .lost,
        .rail
    );

    // PINS
    assign band = force_band ? forced_band : sequencer_band;
    assign trim = force_trim ? forced_trim : trim_code;
    assign bin = force_code ? forced_code[4:0] : integ_bin;
    assign p = 4'(ratio >> 1);
    assign s = ratio[0];

    function automatic logic [30:0] thermometer(input logic [4:0] count);
        for (int i = 0; i < 31; i++)
            thermometer[i] = i < count;
    endfunction

    assign therm = force_code ? thermometer(forced_code[9:5]) : integ_therm;

endmodule
