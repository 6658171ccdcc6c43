// ==============================================================================
// asapulse_channel.va  behavioural model of the CA channel
// ==============================================================================
// The mirror's copy of the WE current charges the ramp capacitor through the
// lead resistance RL, and the comparator watches the mirror's side:
//     V(cin) = V(ramp) + I RL,   c dV(ramp)/dt = I,   T = c dV / I + td - RL c.
// While the stage is high (the reset) a switch shorts RL, so the reset ends
// on the plate's own voltage.
// The trip points hold for V1 = 1.5 V and V2 = 0.5 V, where they are taken.
// CIN and RAMP are ports only so that benches can probe them; they have no
// pins on the chip. EN is a VDDL-level input, as the channel's pin is: the
// up-shifter's delay of a few ns is not modelled. The defaults are near the typical corner's; the model
// bench writes each corner's parameters from its block runs.
// Continuous time throughout: OpenVAF compiles no cross, timer, transition,
// idtmod or absdelay correctly.

`include "constants.vams"
`include "disciplines.vams"

module asapulse_channel(vdda, vddl, vss, we, vcell, v2, en, cin, ramp, pulse);
    inout vdda, vddl, vss, we, vcell, v2, en, cin, ramp, pulse;
    electrical vdda, vddl, vss, we, vcell, v2, en, cin, ramp, pulse;
    electrical x;

    // block parameters
    parameter real ratio     = 1.0       from (0:inf);  // CIN current over WE pin current
    parameter real c         = 15.16e-12 from (0:inf);  // ramp capacitance, F
    parameter real rl        = 10.3e3    from (0:inf);  // lead resistance, CIN to RAMP, ohm
    parameter real r_bypass  = 140.0     from (0:inf);  // bypass switch across RL, on, ohm
    parameter real v_upper   = 1.524     from (0:inf);  // upper trip point, CIN rising, V
    parameter real v_lower   = 0.534     from (0:inf);  // lower trip point, CIN falling, V
    parameter real t_comp    = 100e-9    from (0:inf);  // delay at the upper trip on the reference ramp, s
    parameter real t_lower   = 47e-9     from (0:inf);  // delay at the lower trip, CIN falling, s
    parameter real t_reset   = 70e-9     from (0:inf);  // reset time, decision to release, s
    parameter real vcell_err = 0.0;                     // V_WE - V_RE less 650 mV, V

    // shape of the stage and the switch
    parameter real k_comp   = 29.0 from (0:inf);        // t_comp in time constants of the rising stage
    parameter real k_lower  = 5.5  from (0:inf);        // t_lower in time constants of the falling stage
    parameter real k_reset  = 4.2  from (0:inf);        // discharge to the lower trip in its time constants
    parameter real b        = 4.0  from (1:inf);        // regeneration of the stage
    parameter real k_switch = 20.0 from (0:inf);        // steepness of the switches and PULSE in x
    parameter real d_turn   = 1e-3 from (0:inf);        // drive over which the stage turns round
    parameter real v_en     = 0.05 from (0:inf);        // EN transition width, V
    parameter real vwe_set  = 1.95;                     // WE hold level, V
    parameter real r_we     = 1.0  from (0:inf);        // WE sense resistance, ohm

    real fold, a, v_mid, v_half, tau_rise, tau_fall, g_on;
    real i_we, u, drive, tau, high, enabled, closed, bypassed;

    analog begin
        // stage folds on the trip points
        fold      = sqrt(1.0 - 1.0 / b);
        a         = b * fold - atanh(fold);
        v_mid     = 0.5 * (v_upper + v_lower);
        v_half    = 0.5 * (v_upper - v_lower);
        tau_rise  = t_comp / k_comp;
        tau_fall  = t_lower / k_lower;
        g_on      = c * k_reset / (t_reset - t_lower);

        // WE held at its set-point, pin current sensed
        i_we = (vwe_set - V(we, vss)) / r_we;
        I(we, vss) <+ -i_we;

        // regenerative stage on CIN: tau dx/dt = tanh(a u + b x) - x
        // The low state ends at u = 1 (CIN at v_upper), the high state at
        // u = -1 (CIN at v_lower). tau follows the direction of x, so that
        // tau_rise sets the delay at the upper trip and tau_fall the one at
        // the lower trip. Tied to the state instead, tau_fall kept x from
        // settling high before the fast reset swept RAMP down, and the
        // reset ended above the lower trip.
        u     = (V(cin, vss) - v_mid) / v_half;
        drive = tanh(a * u + b * V(x, vss)) - V(x, vss);
        tau   = tau_fall + (tau_rise - tau_fall) * 0.5 * (1.0 + tanh(drive / d_turn));
        I(x, vss) <+ -tau_rise / tau * drive;
        I(x, vss) <+ ddt(tau_rise * V(x, vss));

        // switches: the reset closed while the stage is high or EN is low,
        // the bypass (BYP) while the stage is high and EN is high
        high     = 0.5 * (1.0 + tanh(k_switch * V(x, vss)));
        enabled  = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vddl, vss)) / v_en));
        closed   = 1.0 - (1.0 - high) * enabled;
        bypassed = high * enabled;

        // mirror into CIN, RL (bypassed in the reset) to the plate
        I(cin, vss)  <+ -ratio * i_we;
        I(cin, ramp) <+ V(cin, ramp) * (1.0 / rl + bypassed / r_bypass);

        // ramp capacitor on the plate, reset toward V2
        I(ramp, vss) <+ ddt(c * V(ramp, vss));
        I(ramp, v2)  <+ g_on * closed * V(ramp, v2);

        // outputs
        V(pulse, vss) <+ V(vddl, vss) * high;
        V(vcell, vss) <+ 0.65 + vcell_err;
    end
endmodule
