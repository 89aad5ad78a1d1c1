// Behavioural model of the sasilo injection-locked frequency doubler, continuous time only.
`include "constants.vams"
`include "disciplines.vams"

module sasilo(vdd, vss, inp, inn, en, band1, band0, outp, outn);
    inout vdd, vss, inp, inn, en, band1, band0, outp, outn;
    electrical vdd, vss, inp, inn, en, band1, band0, outp, outn;

    // resonator states, in-phase and quadrature: the response to M1 (tank) and to the pair (forced); bias, input mean
    electrical tank_i, tank_q, forced_i, forced_q, bias, mean;

    // CODE FREQUENCIES
    parameter real f_code0 = 2.70e9 from (0:inf);
    parameter real f_code1 = 2.58e9 from (0:inf);
    parameter real f_code2 = 2.47e9 from (0:inf);
    parameter real f_code3 = 2.38e9 from (0:inf);

    // TANK AND OSCILLATOR
    parameter real q_loaded = 8 from (0:inf);         // loaded Q of the pi network seen by M1's loop
    parameter real q_injected = 8 from (0:inf);       // loaded Q of the pi network seen by the pair
    parameter real passive_ratio = 1 from (0:inf);    // passive resonance seen by the pair over the code's frequency
    parameter real r_tank = 750 from (0:inf);         // peak of (v1 - v2) / i(v1), ohm
    parameter real g_start = 4e-3 from (0:inf);       // M1's conductance at rest, per volt of v1 - v2
    parameter real a_free = 0.9 from (0:inf);         // free-running amplitude of v1 - v2
    parameter real stiffness = 1 from (0:inf);        // -d ln G / d ln A where M1 limits; 1 for a held current
    parameter real knee = 2 from (0:inf);             // sharpness of the turn from rest into limiting

    // INJECTION
    parameter real i_tail = 2e-3 from (0:inf);        // pair tail current, A
    parameter real v_knee = 0.07 from (0:inf);        // pin-referred drive scale of the pair's square law
    parameter real c_in = 200e-15 from [0:inf);       // input capacitance per pin
    parameter real g_in = 0 from [0:inf);             // input conductance per pin

    // BIAS AND OUTPUT
    parameter real t_wake = 20e-9 from (0:inf);       // bias time constant after enable
    parameter real follower_gain = 0.8 from [0:inf);
    parameter real v_out = 0.6;                       // output DC level
    parameter real r_out = 10 from (0:inf);
    parameter real i_supply = 7e-3 from [0:inf);

    real scale, vhalf, enabled, bit1, bit0, omega, loss, gain;
    real drive, swing, injected, seed, amplitude, a_knee, conductance, omega_passive, loss_passive, total_i, total_q;

    analog begin
        // Node equations are scaled to a nanosecond so their currents are of the order of the voltages.
        scale = 1e-9;
        vhalf = V(vdd, vss) / 2;

        // LOGIC INPUTS
        enabled = 0.5 * (1 + tanh((V(en, vss) - vhalf) / 0.05));
        bit1 = 0.5 * (1 + tanh((V(band1, vss) - vhalf) / 0.05));
        bit0 = 0.5 * (1 + tanh((V(band0, vss) - vhalf) / 0.05));
        omega = 2 * `M_PI * (f_code0 * (1 - bit1) * (1 - bit0) + f_code1 * (1 - bit1) * bit0
                             + f_code2 * bit1 * (1 - bit0) + f_code3 * bit1 * bit0);

        // BIAS WAKE-UP
        I(bias) <+ scale * (ddt(V(bias)) - (enabled - V(bias)) / t_wake);

        // INPUT PINS
        I(inp, vss) <+ c_in * ddt(V(inp, vss)) + g_in * V(inp, vss);
        I(inn, vss) <+ c_in * ddt(V(inn, vss)) + g_in * V(inn, vss);

        // PUSH-PUSH INJECTION
        // The pair's summed current goes as cosh of the drive, over its mean so that the tail sets the DC.
        drive = cosh(V(inp, inn) / v_knee);
        I(mean) <+ scale * (ddt(V(mean)) - (drive - V(mean)) / 1e-9);
        injected = V(bias) * i_tail * (drive / max(V(mean), 1) - 1);

        // M1
        // M1 is a conductance of the tank's envelope, G(A) = g_start (1 + (A / a_knee)^knee)^(-stiffness / knee),
        // with a_knee placed so that r_tank G(a_free) = 1.
        total_i = V(tank_i) + V(forced_i);
        total_q = V(tank_q) + V(forced_q);
        amplitude = sqrt(total_i * total_i + total_q * total_q + 1e-12);
        a_knee = a_free / pow(pow(max(r_tank * g_start, 1.001), knee / stiffness) - 1, 1 / knee);
        conductance = g_start * pow(1 + pow(amplitude / a_knee, knee), -stiffness / knee);
        gain = V(bias) * r_tank * conductance;

        // TANK
        // The resonator voltage is the sum of the network's response to M1's current (tank) and to the pair's
        // (forced), each with the Q and resonance that the network shows that source. M1's fundamental,
        // G(A) times the whole voltage, acts on both states of the rotating pair, so it has no counter-rotating
        // part, which would ripple the envelope at twice the carrier and, through G(A), pull the frequency off
        // its code's (0.7 % at ff_hot). The injection enters as the real current it is. The enable edge seeds
        // the oscillation, as the bias's own transient does in the macro.
        loss = omega / (2 * q_loaded);
        seed = 2e-3 * a_free * ddt(V(bias));
        I(tank_i) <+ scale * (ddt(V(tank_i)) + omega * V(tank_q) + loss * (V(tank_i) - gain * total_i)) - scale * seed;
        I(tank_q) <+ scale * (ddt(V(tank_q)) - omega * V(tank_i) + loss * (V(tank_q) - gain * total_q));
        omega_passive = omega * passive_ratio;
        loss_passive = omega_passive / (2 * q_injected);
        I(forced_i) <+ scale * (ddt(V(forced_i)) + omega_passive * V(forced_q) + loss_passive * V(forced_i)
                                - 2 * loss_passive * r_tank * injected);
        I(forced_q) <+ scale * (ddt(V(forced_q)) - omega_passive * V(forced_i) + loss_passive * V(forced_q));

        // FOLLOWERS AND SUPPLY
        swing = follower_gain * total_i / 2;
        I(outp, vss) <+ (V(outp, vss) - V(bias) * (v_out + swing)) / r_out;
        I(outn, vss) <+ (V(outn, vss) - V(bias) * (v_out - swing)) / r_out;
        I(vdd, vss) <+ V(bias) * i_supply;
    end
endmodule
