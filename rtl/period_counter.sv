// ==============================================================================
// period_counter.sv  clock cycles over one or sixteen PULSE periods
// ==============================================================================

`timescale 1ns / 1ps

module period_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pulse,
    input  logic        periods16,
    output logic [19:0] count,
    output logic        done,
    output logic        overflow
);

    logic       reset_meta;
    logic       reset_sync_n;
    logic       toggle;
    logic       toggle_meta;
    logic       toggle_sync;
    logic       toggle_last;
    logic       period_end;
    logic       started;
    logic [3:0] remaining;

    // reset release synchroniser
    // rst_n is asserted asynchronously and released on clk, so no flop of
    // the clk domain sees the release inside its recovery window.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // pulse toggle
    // PULSE is high for the reset only, about 70 ns or two clock cycles,
    // and is asynchronous to clk, so it clocks a flop of its own and each
    // of its rising edges crosses as one change of level.
    always_ff @(posedge pulse or negedge rst_n)
        if (!rst_n) toggle <= 1'b0;
        else        toggle <= ~toggle;

    // toggle synchroniser and edge detector
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) {toggle_last, toggle_sync, toggle_meta} <= 3'b000;
        else               {toggle_last, toggle_sync, toggle_meta} <= {toggle_sync, toggle_meta, toggle};

    assign period_end = toggle_sync ^ toggle_last;

    // period count
    // The first pulse after reset only starts the count, so that no count
    // depends on when EN rose.
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            started   <= 1'b0;
            remaining <= 4'd0;
            done      <= 1'b0;
        end else if (period_end && !done) begin
            if (!started) begin
                started   <= 1'b1;
                remaining <= periods16 ? 4'd15 : 4'd0;
            end else if (remaining == 4'd0) begin
                done      <= 1'b1;
            end else begin
                remaining <= remaining - 4'd1;
            end
        end

    // cycle count, saturating
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            count    <= 20'd0;
            overflow <= 1'b0;
        end else if (started && !done) begin
            if (&count) overflow <= 1'b1;
            else        count    <= count + 20'd1;
        end

endmodule
