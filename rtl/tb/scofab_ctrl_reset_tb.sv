// Reset testbench of scofab_ctrl that lists every output bit still unknown after reset.

`timescale 1ns / 1ps

module scofab_ctrl_reset_tb;

    logic        reference = 1'b1;
    logic        rst;                     // unknown until power-on reset arrives
    logic        fb = 1'b0;
    logic        early = 1'b0;
    logic [2:0]  bus_address = '0;
    logic [15:0] bus_write_data = '0;
    logic        bus_write = 1'b0;
    logic [15:0] bus_read_data;
    logic [2:0]  band;
    logic [30:0] therm;
    logic [4:0]  bin;
    logic [4:0]  trim;
    logic        pump_off;
    logic        ring_enable;
    logic        settle;
    logic        divider_reset;
    logic [3:0]  p;
    logic        s;
    logic        lock;
    logic        calibration_failed;

    scofab_ctrl dut (.reference, .rst, .fb, .early, .bus_address, .bus_write_data, .bus_write, .bus_read_data,
                     .band, .therm, .bin, .trim, .pump_off, .ring_enable, .settle, .divider_reset, .p, .s,
                     .lock, .calibration_failed);

    always #10 reference = ~reference;

    // OUTPUTS
    // Each output bit is reported once, the first time it is seen unknown.
    localparam int BITS = 71;

    bit seen [BITS];
    int unknowns = 0;
    int checks = 0;

    task automatic look(input string name, input logic [31:0] value, input int width, inout int index);
        for (int i = 0; i < width; i++) begin
            if ((value[i] === 1'bx || value[i] === 1'bz) && !seen[index]) begin
                seen[index] = 1'b1;
                unknowns++;
                $display("UNKNOWN %s[%0d] at %0t", name, i, $realtime);
            end
            index++;
        end
    endtask

    task automatic check_outputs();
        int index = 0;
        checks++;
        look("bus_read_data", 32'(bus_read_data), 16, index);
        look("band", 32'(band), 3, index);
        look("therm", 32'(therm), 31, index);
        look("bin", 32'(bin), 5, index);
        look("trim", 32'(trim), 5, index);
        look("pump_off", 32'(pump_off), 1, index);
        look("ring_enable", 32'(ring_enable), 1, index);
        look("settle", 32'(settle), 1, index);
        look("divider_reset", 32'(divider_reset), 1, index);
        look("p", 32'(p), 4, index);
        look("s", 32'(s), 1, index);
        look("lock", 32'(lock), 1, index);
        look("calibration_failed", 32'(calibration_failed), 1, index);
        if (index != BITS)
            $fatal(1, "output list covers %0d bits, expected %0d", index, BITS);
    endtask

    // RESET
    // Reset arrives 5 ns after power-up, between edges, and every output is read one reference cycle later,
    // again while reset is held, one reference cycle after its release, and on the 200 cycles that follow.
    initial begin : stimulus
        $timeformat(-9, 1, " ns", 0);
        #5 rst = 1'b1;
        #20 check_outputs();
        repeat (3) @(posedge reference);
        check_outputs();
        rst = 1'b0;
        #20 check_outputs();
        repeat (200) begin
            @(posedge reference);
            check_outputs();
        end
        $display("checks %0d", checks);
        $display("unknown_bits %0d", unknowns);
        $finish;
    end

endmodule
