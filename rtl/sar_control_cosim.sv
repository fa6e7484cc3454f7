// -----------------------------------------------------------------------------
// sar_control_cosim.sv    sar_control packed for d_cosim
// -----------------------------------------------------------------------------

// vlnggen orders the ports of the top module by its own rule, so the wrapper
// has exactly one input vector and one output word. d_cosim lists each port
// from its MSB down to bit 0.

// The vlnggen shim reads port bits with a 32-bit shift, so a port wider
// than 32 bits wraps. The output word is therefore split into two ports
// of the same width class, which Verilator keeps in declaration order, and
// the build checks that order.

module sar_control_cosim (
    input  logic [5:0]  d_in,         // {avg1, avg0, en, cmp, rst_n, clk}
    output logic [16:0] d_out_high,   // {sum_done, sum}
    output logic [21:0] d_out_low     // {done, code, dac, sample}
);

    logic        sample;
    logic [9:0]  dac;
    logic [9:0]  code;
    logic        done;
    logic [15:0] sum;
    logic        sum_done;

    sar_control control (
        .clk      (d_in[0]),
        .rst_n    (d_in[1]),
        .cmp      (d_in[2]),
        .en       (d_in[3]),
        .avg      (d_in[5:4]),
        .sample   (sample),
        .dac      (dac),
        .code     (code),
        .done     (done),
        .sum      (sum),
        .sum_done (sum_done)
    );

    assign d_out_high = {sum_done, sum};
    assign d_out_low  = {done, code, dac, sample};

endmodule
