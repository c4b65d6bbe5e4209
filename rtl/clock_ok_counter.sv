// clock_ok counter

module clock_ok_counter (
    input  logic clk,
    input  logic rst_n,
    input  logic amp_ok,
    output logic clock_ok
);

    // 1,024 edges is a power of two, so the top bit marks the end of the count
    localparam int unsigned COUNT_BITS = 10;

    logic amp_meta, amp_sync, armed;
    logic [COUNT_BITS:0] count;

    // synchronise amp_ok to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            amp_meta <= 1'b0;
            amp_sync <= 1'b0;
        end else begin
            amp_meta <= amp_ok;
            amp_sync <= amp_meta;
        end
    end

    // hold amp_ok until reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            armed <= 1'b0;
        else if (amp_sync)
            armed <= 1'b1;
    end

    // count clean edges, then stop so the count holds still
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if ((armed || amp_sync) && !count[COUNT_BITS])
            count <= count + 1'b1;
    end

    assign clock_ok = count[COUNT_BITS];

endmodule
