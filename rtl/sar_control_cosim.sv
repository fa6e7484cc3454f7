// -----------------------------------------------------------------------------
// sar_control_cosim.sv    sar_control packed for d_cosim
// -----------------------------------------------------------------------------

// vlnggen orders the ports of the top module by its own rule, so the wrapper
// has exactly one input and one output vector. d_cosim lists each vector from
// its MSB down to bit 0.

module sar_control_cosim (
    input  logic [2:0]  d_in,     // {cmp, rst_n, clk}
    output logic [21:0] d_out     // {done, code, dac, sample}
);

    logic       sample;
    logic [9:0] dac;
    logic [9:0] code;
    logic       done;

    sar_control control (
        .clk    (d_in[0]),
        .rst_n  (d_in[1]),
        .cmp    (d_in[2]),
        .sample (sample),
        .dac    (dac),
        .code   (code),
        .done   (done)
    );

    assign d_out = {done, code, dac, sample};

endmodule
