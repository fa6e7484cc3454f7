// -----------------------------------------------------------------------------
// sar_reset_tb.sv    reset test of sar_control
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_reset_tb;

    localparam real PERIOD = 6250.0;
    localparam real HIGH   = 100.0;
    localparam int  CYCLES = 64;

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       cmp   = 1'bx;
    logic       sample;
    logic [9:0] dac;
    logic [9:0] code;
    logic       done;

    int seed           = 20;
    int unknown_bits   = 0;
    int cycles_checked = 0;

    sar_control dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .sample (sample),
        .dac    (dac),
        .code   (code),
        .done   (done)
    );

    function automatic int count_unknown(input logic [21:0] word);
        int count = 0;
        for (int i = 0; i < 22; i++)
            if ($isunknown(word[i]))
                count++;
        return count;
    endfunction

    task automatic check(input string where);
        int count;
        count = count_unknown({done, code, dac, sample});
        if (count != 0)
            $display("unknown: %0d bits %s at %0t ns (sample %b, dac %b, code %b, done %b)",
                     count, where, $time, sample, dac, code, done);
        unknown_bits += count;
    endtask

    task automatic clock_period();
        clk = 1'b1;
        #(HIGH / 2);
        // cmp is unknown while sampling, because the comparator's decision is
        // not used then, and random during the trials.
        cmp = sample ? 1'bx : 1'($random(seed));
        #(HIGH / 2);
        clk = 1'b0;
        #(PERIOD - HIGH);
    endtask

    initial begin
        // Unknown inputs, then reset without a clock
        #1000;
        rst_n = 1'b0;
        #10;
        check("in reset before any clock");

        // Clock running with reset held
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
        repeat (3) clock_period();
        check("in reset with clock");

        // Release between falling edges
        #(PERIOD / 2);
        rst_n = 1'b1;
        #(PERIOD / 2);

        repeat (CYCLES) begin
            clock_period();
            check("after reset");
            cycles_checked++;
        end

        $display("cycles_checked = %0d", cycles_checked);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
