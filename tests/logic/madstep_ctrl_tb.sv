// Self-checking testbench and reset test of the threshold code register and decode.
`timescale 1ns / 1ps

module madstep_ctrl_tb;

    localparam real PERIOD     = 20.0;  // 50 MHz
    localparam int  CODES      = 256;
    localparam int  REPORTED   = 20;    // mismatch lines printed before going quiet
    localparam int  CYCLE_CAP  = 4000;  // ends a hung run, the sequence needs about 2100 cycles

    logic        clk = 1'b0;
    logic        rst_n;
    logic        load;
    logic [7:0]  code_in;
    logic        en_in;
    logic [7:0]  code;
    logic        en;
    logic [32:0] tap_en;
    logic [32:0] tap_en_n;
    logic [8:0]  sub_en;
    logic [8:0]  sub_en_n;

    logic [83:0] expected [0:CODES-1];  // {tap_en, tap_en_n, sub_en, sub_en_n} by code

    int failures     = 0;
    int unknowns     = 0;
    int reset_checks = 0;
    int loads        = 0;
    int holds        = 0;
    int mismatches   = 0;
    bit clock_on     = 1'b0;

    madstep_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .load     (load),
        .code_in  (code_in),
        .en_in    (en_in),
        .code     (code),
        .en       (en),
        .tap_en   (tap_en),
        .tap_en_n (tap_en_n),
        .sub_en   (sub_en),
        .sub_en_n (sub_en_n)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // OUTPUT CHECK
    // Every output bit is compared on its own. A bit that is x or z adds to unknowns, and any
    // bit that is not exactly the expected value adds to failures.
    task automatic check(input string phase, input logic [7:0] want_code, input logic want_en);
        logic [92:0] actual;
        logic [92:0] wanted;
        int wrong;
        int unknown;

        actual  = {code, en, tap_en, tap_en_n, sub_en, sub_en_n};
        wanted  = {want_code, want_en, expected[want_code]};
        wrong   = 0;
        unknown = 0;
        for (int bit_index = 0; bit_index < 93; bit_index++) begin
            if (actual[bit_index] !== wanted[bit_index]) wrong++;
            if (actual[bit_index] === 1'bx || actual[bit_index] === 1'bz) unknown++;
        end
        failures += wrong;
        unknowns += unknown;

        if (wrong > 0 && mismatches < REPORTED) begin
            mismatches++;
            $display("logic_tb: mismatch at %0t ps, %s, expected code %0d en %0d, %0d wrong bits, %0d unknown",
                     $time, phase, want_code, want_en, wrong, unknown);
            if ({code, en} !== {want_code, want_en})
                $display("logic_tb:   code %b en %b", code, en);
            if ({tap_en, tap_en_n} !== wanted[83:18])
                $display("logic_tb:   tap_en %b tap_en_n %b, expected %b %b",
                         tap_en, tap_en_n, wanted[83:51], wanted[50:18]);
            if ({sub_en, sub_en_n} !== wanted[17:0])
                $display("logic_tb:   sub_en %b sub_en_n %b, expected %b %b",
                         sub_en, sub_en_n, wanted[17:9], wanted[8:0]);
        end
    endtask

    // STIMULUS
    // Inputs change on the falling clock edge, half a period away from the rising edge that
    // samples them.
    task automatic load_code(input logic [7:0] value, input logic enable);
        @(negedge clk);
        code_in = value;
        en_in   = enable;
        load    = 1'b1;
        @(negedge clk);
        load    = 1'b0;
        code_in = ~value;
        en_in   = ~enable;
        check("load", value, enable);
        loads++;

        repeat (2) @(negedge clk);
        check("hold with load low", value, enable);
        holds++;
    endtask

    // RESET VALUE CHECKS
    task automatic check_reset(input string phase);
        check(phase, 8'd255, 1'b0);
        reset_checks++;
    endtask

    initial begin
        string path;

        // REFERENCE TABLE
        if (!$value$plusargs("expected=%s", path)) begin
            $display("logic_tb: error, no +expected=FILE given");
            $fatal(1);
        end
        $readmemh(path, expected);
        for (int index = 0; index < CODES; index++) begin
            if ((^expected[index]) === 1'bx) begin
                $display("logic_tb: error, reference row %0d of %s is unknown", index, path);
                $fatal(1);
            end
        end

        // RESET HELD FROM TIME ZERO
        // The data inputs sit at values unlike the reset state, so a register that loads
        // during reset shows.
        rst_n   = 1'b0;
        load    = 1'b0;
        code_in = 8'd0;
        en_in   = 1'b1;
        #(PERIOD / 4);
        check_reset("reset before any clock");

        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        check_reset("reset with load low");
        load = 1'b1;
        repeat (3) @(negedge clk);
        check_reset("reset with load high");
        load = 1'b0;

        // RELEASE
        // Reset is released a quarter period after the falling edge, clear of both clock edges.
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1;
        check_reset("right after reset release");
        repeat (4) begin
            @(negedge clk);
            check_reset("clocks with load low after reset");
        end

        // EVERY CODE WITH BOTH ENABLE VALUES
        for (int value = 0; value < CODES; value++) load_code(value[7:0], 1'b0);
        for (int value = CODES - 1; value >= 0; value--) load_code(value[7:0], 1'b1);

        // RESET AFTER USE
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset("reset asserted between clock edges");
        repeat (2) @(negedge clk);
        check_reset("reset asserted after clocks");

        $display("logic_tb: reset_checks = %0d", reset_checks);
        $display("logic_tb: loads = %0d", loads);
        $display("logic_tb: holds = %0d", holds);
        $display("logic_tb: failures = %0d", failures);
        $display("logic_tb: unknowns = %0d", unknowns);
        $display("logic_tb: done");
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * CYCLE_CAP);
        $display("logic_tb: error, no end after %0d clock periods", CYCLE_CAP);
        $fatal(1);
    end

endmodule
