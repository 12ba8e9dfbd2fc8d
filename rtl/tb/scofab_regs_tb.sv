// Self-checking testbench of scofab_regs.

`timescale 1ns / 1ps

module scofab_regs_tb;

    logic        clk = 1'b1;
    logic        rst = 1'b1;
    logic [2:0]  address = '0;
    logic [15:0] write_data = '0;
    logic        write = 1'b0;
    logic [15:0] read_data;
    logic        enable;
    logic        standby;
    logic        force_band;
    logic        force_code;
    logic        force_trim;
    logic [4:0]  ratio;
    logic        recalibrate;
    logic        ratio_error;
    logic [2:0]  forced_band;
    logic [9:0]  forced_code;
    logic [4:0]  forced_trim;
    logic [3:0]  finest;
    logic [3:0]  state = 4'd6;
    logic        lock = 1'b1;
    logic        calibration_failed = 1'b0;
    logic [2:0]  band = 3'd5;
    logic [4:0]  trim = 5'd19;
    logic        matched = 1'b1;
    logic [9:0]  code = 10'd601;
    logic [3:0]  gear = 4'd11;
    logic [1:0]  moves = 2'd1;
    int          failures = 0;
    int          recalibrations = 0;

    scofab_regs dut (.clk, .rst, .address, .write_data, .write, .read_data, .enable, .standby, .force_band,
                     .force_code, .force_trim, .ratio, .recalibrate, .ratio_error, .forced_band, .forced_code,
                     .forced_trim, .finest, .state, .lock, .calibration_failed, .band, .trim, .matched, .code,
                     .gear, .moves);

    always #10 clk = ~clk;

    always @(negedge clk) begin
        #2;
        recalibrations += recalibrate;
    end

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic bus_write(input logic [2:0] where, input logic [15:0] value);
        address = where;
        write_data = value;
        write = 1'b1;
        @(negedge clk);
        #1;
        write = 1'b0;
    endtask

    task automatic bus_read(input logic [2:0] where, output logic [15:0] value);
        address = where;
        @(negedge clk);
        #1;
        value = read_data;
    endtask

    initial begin : stimulus
        logic [15:0] value;
        logic [15:0] reset_values [8];
        int          refused [6];

        reset_values = '{16'h0001, 16'd20, 16'd0, 16'd512, 16'd16, 16'd11, 16'h0000, 16'h0000};
        refused = '{11, 21, 0, 31, 16'h0110, 16'h8014};

        repeat (2) @(negedge clk);
        #1;
        rst = 1'b0;

        // RESET VALUES
        for (int where = 0; where < 6; where++) begin
            bus_read(where[2:0], value);
            check(value === reset_values[where], $sformatf("register %0d reads %h after reset", where, value));
        end
        check(enable && !standby && !force_band && !force_code && !force_trim && ratio == 20 && !ratio_error &&
              finest == 11, "fields after reset");

        // STATUS AND READ-BACK
        bus_read(3'd6, value);
        check(value == {1'b1, 5'd19, 3'd5, 1'b0, 1'b0, 1'b1, 4'd6}, $sformatf("status reads %h", value));
        bus_read(3'd7, value);
        check(value == {2'd1, 4'd11, 10'd601}, $sformatf("read-back reads %h", value));
        bus_write(3'd6, 16'hffff);
        bus_write(3'd7, 16'hffff);
        bus_read(3'd6, value);
        check(value == {1'b1, 5'd19, 3'd5, 1'b0, 1'b0, 1'b1, 4'd6}, "status ignores writes");

        // N
        for (int n = 12; n <= 20; n++) begin
            recalibrations = 0;
            bus_write(3'd1, 16'(n));
            @(negedge clk);
            #3;
            check(ratio == n && !ratio_error && recalibrations == 1, $sformatf("N = %0d accepted", n));
        end
        bus_write(3'd1, 16'd13);
        @(negedge clk);
        #3;
        for (int k = 0; k < 6; k++) begin
            recalibrations = 0;
            bus_write(3'd1, 16'(refused[k]));
            @(negedge clk);
            #3;
            bus_read(3'd1, value);
            check(ratio == 13 && value == 16'd13 && ratio_error && recalibrations == 0,
                  $sformatf("N = %0h refused and 13 kept", refused[k]));
            bus_read(3'd6, value);
            check(value[6], "status shows the refused N");
        end
        bus_write(3'd1, 16'd12);
        check(ratio == 12 && !ratio_error, "a good N clears the error");

        // OVERRIDES AND GEARS
        bus_write(3'd2, 16'd6);
        bus_write(3'd3, 16'd1000);
        bus_write(3'd4, 16'd3);
        bus_write(3'd0, 16'h001f);
        check(enable && standby && force_band && force_code && force_trim && forced_band == 6 && forced_code == 1000 &&
              forced_trim == 3, "overrides written");
        bus_read(3'd0, value);
        check(value == 16'h001f, "control reads back");
        bus_write(3'd0, 16'h0000);
        check(!enable && !standby && !force_band && !force_code && !force_trim, "control cleared");
        bus_write(3'd5, 16'd7);
        check(finest == 7, "finest gear 2^-7");
        bus_write(3'd5, 16'd15);
        check(finest == 11, "finest gear clamped at 2^-11");

        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d", failures);
        $finish;
    end

endmodule
