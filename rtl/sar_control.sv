// -----------------------------------------------------------------------------
// sar_control.sv    SAR conversion control, 10 bits
// -----------------------------------------------------------------------------

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sample,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       done
);

    // Every register changes on the falling edge of clk. The comparator fires
    // in the high phase, so cmp is settled at the fall, and the DAC then has
    // the whole low phase to settle before the next decision.

    // Every register resets to zero, and that state is the pre-frame step
    // with sample high. A two-state cosimulation, which starts at zero and
    // sees no edge on an rst_n that is low from the start, therefore also
    // starts in reset.

    // Frame steps held in count
    localparam logic [3:0] RESULT      = 4'd0;
    localparam logic [3:0] LAST_SAMPLE = 4'd5;
    localparam logic [3:0] LAST_TRIAL  = 4'd15;

    logic [3:0] count;
    logic [3:0] bit_index;
    logic       sample_n;

    // Bit under trial, 9 in step 6 down to 0 in step 15
    assign bit_index = ~count;
    assign sample    = ~sample_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= RESULT;
            sample_n <= 1'b0;
            dac      <= '0;
            code     <= '0;
            done     <= 1'b0;
        end else begin
            count <= count + 4'd1;
            done  <= (count == LAST_TRIAL);

            if (count == RESULT) begin
                sample_n <= 1'b0;
                dac      <= '0;
            end else if (count == LAST_SAMPLE) begin
                sample_n <= 1'b1;
                dac      <= 10'b10_0000_0000;
            end else if (count > LAST_SAMPLE) begin
                dac[bit_index] <= cmp;
                if (bit_index != 4'd0)
                    dac[bit_index - 4'd1] <= 1'b1;
                else
                    code <= {dac[9:1], cmp};
            end
        end
    end

endmodule
