// ==============================================================================
// pulse_model.sv  behavioural PULSE output of the CA channel
// ==============================================================================

`timescale 1ns / 1ps

module pulse_model #(
    parameter real CAPACITANCE = 15e-12,     // F, ramp capacitor
    parameter real SWING       = 1.0,        // V, V1 - V2
    parameter real DEAD_TIME   = 160e-9,     // s, comparator delay and reset
    parameter real WIDTH_NS    = 40.0,       // reset time seen on PULSE
    parameter real JITTER      = 2e-3        // peak period jitter, share of T
) (
    input  logic en,
    output logic pulse
);

    real current    = 1e-6;   // A, set by the testbench before EN rises
    real first_part = 1.0;    // first period after EN, share of T

    function automatic real period_ns();
        return (CAPACITANCE * SWING / current + DEAD_TIME) * 1e9;
    endfunction

    // uniform in -1 to +1
    function automatic real spread();
        return 2.0 * real'($urandom) / 4294967295.0 - 1.0;
    endfunction

    initial pulse = 1'b0;

    // oscillator, running while EN is high
    // The first ramp starts at V2, precharged while EN was low, so it lasts
    // one period unless the testbench shortens it through first_part.
    always @(posedge en) begin : oscillator
        real wait_ns;

        wait_ns = first_part * period_ns();
        forever begin
            #(wait_ns) pulse = 1'b1;
            #(WIDTH_NS) pulse = 1'b0;
            wait_ns = period_ns() * (1.0 + JITTER * spread()) - WIDTH_NS;
        end
    end

    // disable stops the ramp at once
    always @(negedge en) begin
        disable oscillator;
        pulse = 1'b0;
    end

endmodule
