// Behavioural model of the sasilo injection-locked frequency doubler, continuous time only.
`include "constants.vams"
`include "disciplines.vams"

module sasilo(vdd, vss, inp, inn, en, band1, band0, outp, outn);
    inout vdd, vss, inp, inn, en, band1, band0, outp, outn;
    electrical vdd, vss, inp, inn, en, band1, band0, outp, outn;

    // resonator states, in-phase and quadrature: M1's gate drive from its own current (tank and wide) and from
    // the pair's (drive), and the pair's part of v1 - v2 (forced); bias, input mean
    electrical tank_i, tank_q, wide_i, wide_q, drive_i, drive_q, forced_i, forced_q, bias, mean;

    // CODE FREQUENCIES
    parameter real f_code0 = 2.70e9 from (0:inf);
    parameter real f_code1 = 2.58e9 from (0:inf);
    parameter real f_code2 = 2.47e9 from (0:inf);
    parameter real f_code3 = 2.38e9 from (0:inf);

    // M1'S LOOP
    // Two sections in parallel, each a resonance over the code's frequency, a Q and a complex weight; their sum
    // is one at the code's frequency.
    parameter real q_loaded = 8 from (0:inf);
    parameter real tank_ratio = 1 from (0:inf);
    parameter real tank_re = 1;
    parameter real tank_im = 0;
    parameter real q_wide = 1 from (0:inf);
    parameter real wide_ratio = 1.5 from (0:inf);
    parameter real wide_re = 0;
    parameter real wide_im = 0;

    // PAIR'S DRIVE OF M1'S GATE, in volts of v1 - v2 as M1's own current gives them
    parameter real q_drive = 8 from (0:inf);
    parameter real drive_ratio = 1 from (0:inf);
    parameter real r_drive = 750 from (0:inf);        // ohm

    // PAIR'S PART OF THE OUTPUT
    parameter real q_injected = 8 from (0:inf);       // loaded Q of (v1 - v2) / i(v1)
    parameter real passive_ratio = 1 from (0:inf);    // its resonance over the code's frequency
    parameter real r_tank = 750 from (0:inf);         // its peak, ohm

    // LIMITER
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

    real scale, vhalf, enabled, bit1, bit0, omega, gain, drive, swing, injected, seed, amplitude, a_knee, conductance;
    real total_i, total_q, current_i, current_q, omega_tank, loss_tank, omega_wide, loss_wide;
    real omega_drive, loss_drive, omega_passive, loss_passive;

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
        // M1 is a conductance of the gate drive's envelope, G(A) = g_start (1 + (A / a_knee)^knee)^(-stiffness / knee),
        // with a_knee placed so that r_tank G(a_free) = 1.
        total_i = V(tank_i) + V(wide_i) + V(drive_i);
        total_q = V(tank_q) + V(wide_q) + V(drive_q);
        amplitude = sqrt(total_i * total_i + total_q * total_q + 1e-12);
        a_knee = a_free / pow(pow(max(r_tank * g_start, 1.001), knee / stiffness) - 1, 1 / knee);
        conductance = g_start * pow(1 + pow(amplitude / a_knee, knee), -stiffness / knee);
        gain = V(bias) * r_tank * conductance;

        // TANK
        // The states hold M1's gate drive, because M1 follows its gate and not v1 - v2. M1's current reaches the
        // gate through the network's loop, fitted over f0 +- 20 %, and the pair's through its own response at
        // the gate, which against M1's loop rises through the lock band. M1's current, G(A) times the gate drive,
        // acts on both states of each rotating pair, so it has no counter-rotating part, which would ripple the
        // envelope at twice the carrier and, through G(A), pull the frequency off its code's (0.7 % at ff_hot).
        // The injection enters as the real current it is. The enable edge seeds the oscillation, as the bias's
        // own transient does in the macro.
        current_i = gain * total_i;
        current_q = gain * total_q;
        seed = 2e-3 * a_free * ddt(V(bias));
        omega_tank = omega * tank_ratio;
        loss_tank = omega_tank / (2 * q_loaded);
        I(tank_i) <+ scale * (ddt(V(tank_i)) + omega_tank * V(tank_q) + loss_tank * V(tank_i)
                              - loss_tank * (tank_re * current_i - tank_im * current_q)) - scale * seed;
        I(tank_q) <+ scale * (ddt(V(tank_q)) - omega_tank * V(tank_i) + loss_tank * V(tank_q)
                              - loss_tank * (tank_re * current_q + tank_im * current_i));
        omega_wide = omega * wide_ratio;
        loss_wide = omega_wide / (2 * q_wide);
        I(wide_i) <+ scale * (ddt(V(wide_i)) + omega_wide * V(wide_q) + loss_wide * V(wide_i)
                              - loss_wide * (wide_re * current_i - wide_im * current_q));
        I(wide_q) <+ scale * (ddt(V(wide_q)) - omega_wide * V(wide_i) + loss_wide * V(wide_q)
                              - loss_wide * (wide_re * current_q + wide_im * current_i));
        omega_drive = omega * drive_ratio;
        loss_drive = omega_drive / (2 * q_drive);
        I(drive_i) <+ scale * (ddt(V(drive_i)) + omega_drive * V(drive_q) + loss_drive * V(drive_i)
                               - 2 * loss_drive * r_drive * injected);
        I(drive_q) <+ scale * (ddt(V(drive_q)) - omega_drive * V(drive_i) + loss_drive * V(drive_q));
        omega_passive = omega * passive_ratio;
        loss_passive = omega_passive / (2 * q_injected);
        I(forced_i) <+ scale * (ddt(V(forced_i)) + omega_passive * V(forced_q) + loss_passive * V(forced_i)
                                - 2 * loss_passive * r_tank * injected);
        I(forced_q) <+ scale * (ddt(V(forced_q)) - omega_passive * V(forced_i) + loss_passive * V(forced_q));

        // FOLLOWERS AND SUPPLY
        swing = follower_gain * (V(tank_i) + V(wide_i) + V(forced_i)) / 2;
        I(outp, vss) <+ (V(outp, vss) - V(bias) * (v_out + swing)) / r_out;
        I(outn, vss) <+ (V(outn, vss) - V(bias) * (v_out - swing)) / r_out;
        I(vdd, vss) <+ V(bias) * i_supply;
    end
endmodule
