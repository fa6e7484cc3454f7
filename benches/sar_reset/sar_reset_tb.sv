// -----------------------------------------------------------------------------
// sar_reset_tb.sv    reset test of sar_control
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_reset_tb;

    localparam real PERIOD = 6250.0;
    localparam real HIGH   = 100.0;
    localparam int  CYCLES = 96;
    localparam int  WIDTH  = 39;

    logic        clk   = 1'bx;
    logic        rst_n = 1'bx;
    logic        en    = 1'bx;
    logic [1:0]  avg   = 2'bxx;
    logic        cmp   = 1'bx;
    logic        sample;
    logic [9:0]  dac;
    logic [9:0]  code;
    logic        done;
    logic [15:0] sum;
    logic        sum_done;

    int seed           = 20;
    int unknown_bits   = 0;
    int cycles_checked = 0;

    sar_control dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .avg      (avg),
        .cmp      (cmp),
        .sample   (sample),
        .dac      (dac),
        .code     (code),
        .done     (done),
        .sum      (sum),
        .sum_done (sum_done)
    );

    function automatic int count_unknown(input logic [WIDTH-1:0] word);
        int count = 0;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(word[i]))
                count++;
        return count;
    endfunction

    task automatic check(input string where);
        int count;
        count = count_unknown({sum_done, sum, done, code, dac, sample});
        if (count != 0)
            $display("unknown: %0d bits %s at %0t ns (sample %b, dac %b, code %b, done %b, sum %b, sum_done %b)",
                     count, where, $time, sample, dac, code, done, sum, sum_done);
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

        // Host pins set while reset is held
        #(PERIOD / 4);
        en  = 1'b1;
        avg = 2'd0;
        #(PERIOD / 4);
        check("in reset with host pins set");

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

        // Two frames at N = 1, which report a sum, then N = 4 and a short
        // power-down. en and avg change in the low phase.
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            clock_period();
            check("after reset");
            cycles_checked++;

            if (cycle == 40)
                avg = 2'd1;
            if (cycle == 60) begin
                en = 1'b0;
                #10;
                check("after en falls");
            end
            if (cycle == 64)
                en = 1'b1;
        end

        $display("cycles_checked = %0d", cycles_checked);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
