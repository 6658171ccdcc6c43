// ==============================================================================
// counter_tb.sv  self-checking testbench of the period counter
// ==============================================================================

`timescale 1ns / 1ps

module counter_tb;

    localparam real CLOCK_NS   = 31.25;     // 32 MHz
    localparam int  SEED       = 20261;
    localparam int  MAX_PULSES = 64;

    logic        clk        = 1'b0;
    logic        en;
    logic        host_rst_n = 1'b1;
    logic        glitch     = 1'b0;
    logic        periods16  = 1'b0;
    logic        model_pulse;
    logic        pulse;
    logic        rst_n;
    logic [19:0] count;
    logic        done;
    logic        overflow;

    int     failures = 0;
    longint cycles   = 0;
    int     seed     = SEED;
    real    release_ns;
    real    done_ns;
    real    latency_us;
    real    pulse_ns [0:MAX_PULSES-1];
    int     pulses   = 0;

    // rst_n is held low whenever EN is low
    assign rst_n = en & host_rst_n;
    assign pulse = model_pulse | glitch;

    pulse_model channel (
        .en    (en),
        .pulse (model_pulse)
    );

    period_counter dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pulse     (pulse),
        .periods16 (periods16),
        .count     (count),
        .done      (done),
        .overflow  (overflow)
    );

    // clock, random phase against PULSE
    initial begin
        void'($urandom(seed));
        #(($urandom % 31250) / 1000.0);
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    always @(posedge clk) cycles <= cycles + 1;

    // pulse and done times since rst_n was released
    always @(posedge rst_n) begin
        release_ns = $realtime;
        pulses     = 0;
    end

    always @(posedge pulse)
        if (rst_n && pulses < MAX_PULSES) begin
            pulse_ns[pulses] = $realtime;
            pulses           = pulses + 1;
        end

    always @(posedge done) done_ns = $realtime;

    // checks
    function automatic real nominal_ns(input real current);
        return (15e-12 * 1.0 / current + 160e-9) * 1e9;
    endfunction

    function automatic string verdict(input int failures_at_start);
        return failures == failures_at_start ? "ok" : "FAIL";
    endfunction

    task automatic fail(input string name, input string what);
        failures = failures + 1;
        $display("  %s: %s", name, what);
    endtask

    task automatic wait_cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    // EN falls, then rises at a random point of a clock cycle
    task automatic enable(input real current, input bit sixteen, input real first_part);
        en = 1'b0;
        wait_cycles(4);
        channel.current    = current;
        channel.first_part = first_part;
        periods16          = sixteen;
        #(($urandom % 31250) / 1000.0);
        en = 1'b1;
        @(negedge clk);
    endtask

    // done within a clock budget, false on a time-out
    task automatic wait_done(input longint budget, output bit seen);
        longint start;

        start = cycles;
        while (!done && cycles - start < budget) @(negedge clk);
        seen = done;
    endtask

    // result held over further pulses
    task automatic check_hold(input string name, input int further, input real current);
        logic [19:0] held_count;
        logic        held_overflow;
        int          last;
        longint      budget;
        longint      start;
        bit          moved;

        held_count    = count;
        held_overflow = overflow;
        last          = pulses + further;
        budget        = longint'((further + 1) * nominal_ns(current) * 1.1 / CLOCK_NS);
        start         = cycles;
        moved         = 1'b0;
        while (pulses < last && cycles - start < budget) begin
            @(negedge clk);
            if (!moved && (count !== held_count || overflow !== held_overflow || done !== 1'b1)) begin
                moved = 1'b1;
                fail(name, $sformatf("result moved after done at %.3f us", $realtime / 1000.0));
            end
        end
        if (pulses < last) fail(name, "model gave too few pulses while the result was held");
    endtask

    // one measurement from EN
    task automatic measure(input string name, input real current, input bit sixteen,
                           input real first_part, input bit saturates, input int further);
        int     periods;
        int     failures_at_start;
        longint budget;
        bit     seen;
        real    expected;

        periods           = sixteen ? 16 : 1;
        latency_us        = -1.0;
        failures_at_start = failures;
        budget            = longint'((first_part + periods + 1) * nominal_ns(current) * 1.1 / CLOCK_NS) + 16;

        enable(current, sixteen, first_part);
        wait_done(budget, seen);
        if (!seen) begin
            fail(name, $sformatf("done never rose within %0d cycles", budget));
            $display("case %s: no result FAIL", name);
            return;
        end

        if (pulses <= periods) begin
            fail(name, $sformatf("done rose after %0d pulses", pulses));
            $display("case %s: early result FAIL", name);
            return;
        end

        expected   = (pulse_ns[periods] - pulse_ns[0]) / CLOCK_NS;
        latency_us = (done_ns - release_ns) / 1000.0;
        if (saturates) begin
            if (count !== 20'hfffff) fail(name, $sformatf("count %0d is not saturated", count));
            if (overflow !== 1'b1)   fail(name, "overflow low at saturation");
            if (expected < 1048575.0) fail(name, "case does not pass the count's range");
        end else begin
            if ($isunknown(count) || (count - expected) > 1.0 || (expected - count) > 1.0)
                fail(name, $sformatf("count %0d against %.2f", count, expected));
            if (overflow !== 1'b0) fail(name, "overflow high");
        end

        check_hold(name, further, current);

        if (saturates)
            $display("case %s: count %0d expected %.2f overflow %0d latency %.3f us %s",
                     name, count, expected, overflow, latency_us, verdict(failures_at_start));
        else
            $display("case %s: count %0d expected %.2f overflow %0d latency %.3f us resolution %.5f%% %s",
                     name, count, expected, overflow, latency_us, 100.0 / count, verdict(failures_at_start));
    endtask

    // disable during a count, then a fresh measurement
    task automatic restart(input string name);
        int     failures_at_start;
        longint budget;
        longint start;

        failures_at_start = failures;
        budget            = longint'(8 * nominal_ns(40e-9) / CLOCK_NS);

        enable(40e-9, 1'b1, 1.0);
        start = cycles;
        while (pulses < 6 && cycles - start < budget) @(negedge clk);
        if (pulses < 6) fail(name, "model gave too few pulses before the disable");
        wait_cycles($urandom % 1000);
        if (done || count == 20'd0) fail(name, "no count under way at the disable");
        en = 1'b0;

        wait_cycles(3);
        if (count !== 20'd0 || done !== 1'b0 || overflow !== 1'b0)
            fail(name, "outputs not cleared while EN is low");

        // stray pulse while disabled
        #(($urandom % 31250) / 1000.0) glitch = 1'b1;
        #40 glitch = 1'b0;
        wait_cycles(8);
        if (count !== 20'd0 || done !== 1'b0)
            fail(name, "outputs moved while EN is low");

        periods16          = 1'b0;
        channel.first_part = 1.0;
        #(($urandom % 31250) / 1000.0);
        en = 1'b1;

        fresh_result(name, 40e-9, failures_at_start);
    endtask

    // one-period result of a fresh measurement
    task automatic fresh_result(input string name, input real current,
                                input int failures_at_start);
        bit  seen;
        real expected;

        wait_done(longint'(3 * nominal_ns(current) / CLOCK_NS), seen);
        if (!seen) begin
            fail(name, "done never rose in the fresh measurement");
            $display("case %s: no result FAIL", name);
            return;
        end
        if (pulses < 2) begin
            fail(name, $sformatf("done rose after %0d pulses", pulses));
            $display("case %s: early result FAIL", name);
            return;
        end

        expected = (pulse_ns[1] - pulse_ns[0]) / CLOCK_NS;
        if ((count - expected) > 1.0 || (expected - count) > 1.0)
            fail(name, $sformatf("count %0d against %.2f", count, expected));
        if (overflow !== 1'b0) fail(name, "overflow high");

        $display("case %s: count %0d expected %.2f overflow %0d %s",
                 name, count, expected, overflow, verdict(failures_at_start));
    endtask

    // rst_n pulse with EN high, oscillator running
    task automatic rearm(input string name);
        int  failures_at_start;

        failures_at_start = failures;
        measure({name, "_first"}, 1e-6, 1'b0, 1.0, 1'b0, 1);

        wait_cycles($urandom % 200);
        host_rst_n = 1'b0;
        wait_cycles(3);
        if (count !== 20'd0 || done !== 1'b0)
            fail(name, "outputs not cleared by rst_n");
        host_rst_n = 1'b1;

        fresh_result(name, 1e-6, failures_at_start);
    endtask

    // cases
    initial begin
        real latency_1;
        real latency_16;

        // from unknown, so that the first negedge of rst_n is an event
        #1 en = 1'b0;
        wait_cycles(4);

        measure("10n_1",   10e-9, 1'b0, 1.0, 1'b0, 2);
        measure("10n_16",  10e-9, 1'b1, 1.0, 1'b0, 2);
        measure("40n_1",   40e-9, 1'b0, 1.0, 1'b0, 2);
        measure("40n_16",  40e-9, 1'b1, 1.0, 1'b0, 2);
        measure("1u_1",    1e-6,  1'b0, 1.0, 1'b0, 2);
        latency_1 = latency_us;
        measure("1u_16",   1e-6,  1'b1, 1.0, 1'b0, 2);
        latency_16 = latency_us;

        measure("short_first_1u_1", 1e-6, 1'b0, 0.3, 1'b0, 2);
        measure("saturation_5n_16", 5e-9, 1'b1, 1.0, 1'b1, 2);
        measure("held_1u_1",        1e-6, 1'b0, 1.0, 1'b0, 20);
        restart("restart_40n");
        rearm("rearm_1u");

        $display("latency_1u_1_us = %.3f", latency_1);
        $display("latency_1u_16_us = %.3f", latency_16);
        $display("failures = %0d", failures);
        $display("counter_tb finished");
        $finish;
    end

endmodule
