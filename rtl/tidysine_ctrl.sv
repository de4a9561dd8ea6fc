// tidysine control logic

`timescale 1ns/1ps

module tidysine_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       test,
    input  logic [1:0] tsel,
    input  logic       bias_ok,
    input  logic       vddd_ok,
    output logic       bias_en,
    output logic [3:0] te,
    output logic       ready
);

    logic        async_clear_n;
    logic [1:0]  reset_sync;
    logic        core_reset_n;
    logic [1:0]  bias_ok_sync;
    logic [1:0]  test_sync;
    logic [1:0]  tsel_meta;
    logic [1:0]  tsel_sync;
    logic [1:0]  tsel_last;
    logic [1:0]  channel;
    logic [9:0]  ok_count;
    logic        count_clear_n;

    // Synchronise the reset release
    // PD and VDDD_OK join the pin reset ahead of the synchroniser, so they clear every flop with CLK
    // stopped. VDDD_OK is low until VDD is up, which resets the logic when RST_N is tied high.
    assign async_clear_n = rst_n & ~pd & vddd_ok;

    always_ff @(posedge clk or negedge async_clear_n)
        if (!async_clear_n) reset_sync <= 2'b00;
        else                reset_sync <= {reset_sync[0], 1'b1};

    assign core_reset_n = reset_sync[1];

    // Enable the bias
    always_ff @(posedge clk or negedge core_reset_n)
        if (!core_reset_n) bias_en <= 1'b0;
        else               bias_en <= 1'b1;

    // Synchronise TEST and TSEL
    always_ff @(posedge clk or negedge core_reset_n)
        if (!core_reset_n) begin
            test_sync <= 2'b00;
            tsel_meta <= 2'b00;
            tsel_sync <= 2'b00;
        end else begin
            test_sync <= {test_sync[0], test};
            tsel_meta <= tsel;
            tsel_sync <= tsel_meta;
        end

    // Synchronise BIAS_OK
    // A low BIAS_OK clears this synchroniser with the count, so a drop shorter than two clocks, or
    // one with CLK stopped, still restarts the count from zero. Only the first flop can change at
    // the first clock after the release, and it is the one that takes the asynchronous input.
    assign count_clear_n = core_reset_n & bias_ok;

    always_ff @(posedge clk or negedge count_clear_n)
        if (!count_clear_n) bias_ok_sync <= 2'b00;
        else                bias_ok_sync <= {bias_ok_sync[0], bias_ok};

    // Count cycles of bias_ok
    // The synchroniser takes the first two clocks after BIAS_OK, so the count reads 1021 at the
    // 1024th clock, where READY is set. A low BIAS_OK clears the count, READY and the synchroniser
    // without a clock, so the count and READY hold at the first clock after BIAS_OK returns.
    always_ff @(posedge clk or negedge count_clear_n)
        if (!count_clear_n) begin
            ok_count <= '0;
            ready    <= 1'b0;
        end else if (!bias_ok_sync[1] || !bias_en) begin
            ok_count <= '0;
            ready    <= 1'b0;
        end else if (!ready) begin
            ok_count <= ok_count + 10'd1;
            ready    <= ok_count == 10'd1021;
        end

    // Enable one test channel
    // A new TSEL must be seen twice to filter skew between the two bits. Its first cycle
    // leaves every channel off, so two test switches are never closed together.
    always_ff @(posedge clk or negedge core_reset_n)
        if (!core_reset_n) begin
            tsel_last <= 2'b00;
            channel   <= 2'b00;
            te        <= 4'b0000;
        end else begin
            tsel_last <= tsel_sync;
            if (tsel_sync == tsel_last && tsel_sync != channel) begin
                channel <= tsel_sync;
                te      <= 4'b0000;
            end else if (test_sync[1] && ready) begin
                te      <= 4'b0001 << channel;
            end else begin
                te      <= 4'b0000;
            end
        end

endmodule
