// Comparator phase sequencer

`timescale 1ns/1ps

module kiezo_sequencer (
    input        clk,
    input        rst_n,
    input  [1:0] refresh,
    output       s1,
    output       s2,
    output       s3,
    output       blank,
    output       ready,
    output       comp_rst
);

    // Reset release synchroniser
    logic [1:0] release_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    wire core_rst_n = release_sync[1];

    // Refresh synchroniser
    logic [1:0] refresh_meta;
    logic [1:0] refresh_sync;

    always_ff @(posedge clk or negedge core_rst_n)
        if (!core_rst_n) begin
            refresh_meta <= 2'b00;
            refresh_sync <= 2'b00;
        end else begin
            refresh_meta <= refresh;
            refresh_sync <= refresh_meta;
        end

    // Decode terminal count
    logic [1:0] period;
    logic [8:0] count;
    logic [8:0] terminal;

    always_comb
        case (period)
            2'b00:   terminal = 9'd127;
            2'b01:   terminal = 9'd63;
            2'b10:   terminal = 9'd255;
            default: terminal = 9'd511;
        endcase

    wire wrap = count >= terminal;

    // Count cycles within the refresh period
    // The counter leaves reset 28 cycles short of the 512-cycle wrap, so it
    // enters cycle 0 of the first refresh with S1 still closed and opens S1
    // at cycle 12, which gives the 40-cycle first sample without a mode flop.
    // Every action on the way there (S3 and S2 open, S1 closes) is already
    // the reset state.
    localparam logic [8:0] START = 9'd484;

    always_ff @(posedge clk or negedge core_rst_n)
        if (!core_rst_n) begin
            count  <= START;
            period <= 2'b11;
        end else if (wrap) begin
            count  <= 9'd0;
            period <= refresh_sync;
        end else begin
            count  <= count + 9'd1;
        end

    // Register switch phases
    // Each phase flop is set and cleared on the cycle before its edge in the
    // table, so every switch output comes straight from a flop.
    logic s1_q, s2_q, s3_q, ready_q;

    always_ff @(posedge clk or negedge core_rst_n)
        if (!core_rst_n) begin
            s1_q    <= 1'b1;
            s2_q    <= 1'b0;
            s3_q    <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            if (wrap)                s3_q    <= 1'b0;
            else if (count == 9'd14) s3_q    <= 1'b1;
            if (count == 9'd0)       s2_q    <= 1'b0;
            else if (count == 9'd12) s2_q    <= 1'b1;
            if (count == 9'd1)       s1_q    <= 1'b1;
            else if (count == 9'd11) s1_q    <= 1'b0;
            if (count == 9'd18)      ready_q <= 1'b1;
        end

    // Drive outputs
    // COMP_RST falls when S3 first closes. It is the NOR of two flops that
    // never change on the same edge, so it cannot glitch.
    assign s1       = s1_q;
    assign s2       = s2_q;
    assign s3       = s3_q;
    assign blank    = ~s3_q;
    assign ready    = ready_q;
    assign comp_rst = ~(s3_q | ready_q);

endmodule
