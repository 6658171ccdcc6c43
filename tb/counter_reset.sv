// ==============================================================================
// counter_reset.sv  unknown outputs of the period counter after reset
// ==============================================================================

`timescale 1ns / 1ps

module counter_reset;

    localparam real CLOCK_NS = 31.25;
    localparam int  SEED     = 4093;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pulse;
    logic        periods16;
    logic [19:0] count;
    logic        done;
    logic        overflow;

    int unknown = 0;
    int seed    = SEED;
    bit stir    = 1'b0;

    period_counter dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pulse     (pulse),
        .periods16 (periods16),
        .count     (count),
        .done      (done),
        .overflow  (overflow)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // pulse and periods16 toggling at random while stir is set
    always begin
        #((($urandom % 20000) + 500) / 1000.0);
        if (stir) begin
            pulse     = $urandom % 2;
            periods16 = $urandom % 2;
        end
    end

    // x or z bits of the outputs
    task automatic sample(input string when);
        int bits;

        bits = 0;
        for (int i = 0; i < 20; i++)
            if ($isunknown(count[i])) bits++;
        if ($isunknown(done))     bits++;
        if ($isunknown(overflow)) bits++;
        unknown = unknown + bits;
        $display("sample %s: count %b done %b overflow %b unknown bits %0d", when, count, done, overflow, bits);
    endtask

    initial begin
        void'($urandom(seed));

        // everything unknown, clock running
        rst_n     = 1'bx;
        pulse     = 1'bx;
        periods16 = 1'bx;
        repeat (5) @(negedge clk);

        // reset with the inputs still unknown
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        sample("reset, inputs unknown");

        // reset with the inputs toggling
        stir = 1'b1;
        repeat (40) @(negedge clk);
        sample("reset, inputs toggling");

        // release with the inputs quiet
        stir      = 1'b0;
        pulse     = 1'b0;
        periods16 = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        sample("2 cycles after release");
        repeat (30) @(negedge clk);
        sample("32 cycles after release");

        $display("unknown_outputs = %0d", unknown);
        $display("counter_reset finished");
        $finish;
    end

endmodule
