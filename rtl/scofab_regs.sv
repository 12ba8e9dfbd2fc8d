// Register block of the SCOFAB logic on a synchronous bus.

`timescale 1ns / 1ps

module scofab_regs (
    input  logic        clk,              // buffered reference, active on the falling edge
    input  logic        rst,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,        // registered, one cycle after the address
    output logic        enable,
    output logic        standby,
    output logic        force_band,
    output logic        force_code,
    output logic        force_trim,
    output logic [4:0]  ratio,            // N, always 12 to 20
    output logic        recalibrate,      // a good N was written
    output logic        ratio_error,      // the last N written was refused
    output logic [2:0]  forced_band,
    output logic [9:0]  forced_code,
    output logic [4:0]  forced_trim,
    output logic [3:0]  finest,
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        calibration_failed,
    input  logic [2:0]  band,
    input  logic [4:0]  trim,
    input  logic        matched,
    input  logic [9:0]  code,
    input  logic [3:0]  gear,
    input  logic [1:0]  moves
);

    // ADDRESSES
    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] RATIO = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] CODE = 3'd3;
    localparam logic [2:0] TRIM = 3'd4;
    localparam logic [2:0] GEARS = 3'd5;
    localparam logic [2:0] STATUS = 3'd6;
    localparam logic [2:0] READBACK = 3'd7;

    logic good_ratio;

    assign good_ratio = write_data >= 16'd12 && write_data <= 16'd20;

    // WRITES
    always_ff @(negedge clk) begin
        recalibrate <= 1'b0;
        if (rst) begin
            enable <= 1'b1;
            standby <= 1'b0;
            force_band <= 1'b0;
            force_code <= 1'b0;
            force_trim <= 1'b0;
            ratio <= 5'd20;
            ratio_error <= 1'b0;
            forced_band <= '0;
            forced_code <= 10'd512;
            forced_trim <= 5'd16;
            finest <= 4'd11;
        end else if (write) begin
            case (address)
                CONTROL: {force_trim, force_code, force_band, standby, enable} <= write_data[4:0];
                RATIO: begin
                    ratio_error <= !good_ratio;
                    if (good_ratio) begin
                        ratio <= write_data[4:0];
                        recalibrate <= 1'b1;
                    end
                end
                BAND: forced_band <= write_data[2:0];
                CODE: forced_code <= write_data[9:0];
                TRIM: forced_trim <= write_data[4:0];
                GEARS: finest <= write_data[3:0] > 4'd11 ? 4'd11 : write_data[3:0];
                default: ;
            endcase
        end
    end

    // READS
    always_ff @(negedge clk) begin
        if (rst)
            read_data <= '0;
        else
            case (address)
                CONTROL: read_data <= {11'd0, force_trim, force_code, force_band, standby, enable};
                RATIO: read_data <= {11'd0, ratio};
                BAND: read_data <= {13'd0, forced_band};
                CODE: read_data <= {6'd0, forced_code};
                TRIM: read_data <= {11'd0, forced_trim};
                GEARS: read_data <= {12'd0, finest};
                STATUS: read_data <= {matched, trim, band, ratio_error, calibration_failed, lock, state};
                READBACK: read_data <= {moves, gear, code};
                default: read_data <= '0;
            endcase
    end

endmodule
