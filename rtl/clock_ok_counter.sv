// clock_ok counter

module clock_ok_counter (
    input  logic clk,
    input  logic rst_n,
    input  logic amp_ok,
    output logic clock_ok
);

    // An 11-bit LFSR stands in for a binary count: one XNOR in place of an
    // incrementer, because leakage sets this block's current at 32.768 kHz.
    // From all zeros, taps 11 and 9 reach LAST_STATE after 1,023 steps and
    // repeat only after 2,047, so the 1,024th step is the one taken from LAST_STATE.
    localparam logic [10:0] LAST_STATE = 11'b10101011111;

    logic amp_meta, armed, done, lfsr_rst_n;
    logic [10:0] lfsr;

    // synchronise amp_ok and hold it until reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            amp_meta <= 1'b0;
            armed    <= 1'b0;
        end else begin
            amp_meta <= amp_ok;
            armed    <= armed | amp_meta;
        end
    end

    // The LFSR is held in reset until armed and again once done, so it
    // toggles only while it counts. Both are register outputs, so the reset
    // cannot glitch.
    assign lfsr_rst_n = rst_n & armed & ~done;

    // count clean edges
    always_ff @(posedge clk or negedge lfsr_rst_n) begin
        if (!lfsr_rst_n)
            lfsr <= '0;
        else
            lfsr <= {lfsr[9:0], ~(lfsr[10] ^ lfsr[8])};
    end

    // mark the 1,024th counted edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            done <= 1'b0;
        else if (lfsr == LAST_STATE)
            done <= 1'b1;
    end

    assign clock_ok = done;

endmodule
