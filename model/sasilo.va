// Behavioural model of the sasilo injection-locked frequency doubler, continuous time only.
`include "constants.vams"
`include "disciplines.vams"

module sasilo(vdd, vss, inp, inn, en, band1, band0, outp, outn);
    inout vdd, vss, inp, inn, en, band1, band0, outp, outn;
    electrical vdd, vss, inp, inn, en, band1, band0, outp, outn;

    // tank state: in-phase and quadrature differential voltage, bias, input mean
    electrical tank_i, tank_q, bias, mean;

    // CODE FREQUENCIES
    parameter real f_code0 = 2.70e9 from (0:inf);
    parameter real f_code1 = 2.58e9 from (0:inf);
    parameter real f_code2 = 2.47e9 from (0:inf);
    parameter real f_code3 = 2.38e9 from (0:inf);

    // TANK AND OSCILLATOR
    parameter real q_loaded = 8 from (0:inf);         // loaded Q of the pi network
    parameter real r_tank = 750 from (0:inf);         // peak of (v1 - v2) / i(v1), ohm
    parameter real g_start = 2e-3 from (0:inf);       // M1's small-signal current into the tank per volt of v1 - v2
    parameter real i_limit = 0.7e-3 from (0:inf);     // M1's fundamental current at full limiting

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

    real scale, vhalf, enabled, bit1, bit0, omega, loss, radius2, limiting, gain;
    real drive, swing, injected, seed;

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

        // STUART-LANDAU TANK
        // The tank loses omega / 2Q. M1 feeds back g_start * r at small amplitude r and at most i_limit,
        // both scaled by the bias, so gain is the net growth rate of the amplitude.
        loss = omega / (2 * q_loaded);
        // The series stands in near rest, where the square root has no derivative.
        radius2 = (V(tank_i) * V(tank_i) + V(tank_q) * V(tank_q)) * pow(g_start / i_limit, 2);
        if (radius2 > 1e-6)
            limiting = tanh(sqrt(radius2)) / sqrt(radius2);
        else
            limiting = 1 - radius2 / 3 + 2 * radius2 * radius2 / 15;
        gain = loss * (r_tank * V(bias) * g_start * limiting - 1);
        seed = 1e-3 * i_limit * r_tank * ddt(V(bias));
        I(tank_i) <+ scale * (ddt(V(tank_i)) + omega * V(tank_q) - gain * V(tank_i) - 2 * loss * r_tank * injected) - scale * seed;
        I(tank_q) <+ scale * (ddt(V(tank_q)) - omega * V(tank_i) - gain * V(tank_q));

        // FOLLOWERS AND SUPPLY
        swing = follower_gain * V(tank_i) / 2;
        I(outp, vss) <+ (V(outp, vss) - V(bias) * (v_out + swing)) / r_out;
        I(outn, vss) <+ (V(outn, vss) - V(bias) * (v_out - swing)) / r_out;
        I(vdd, vss) <+ V(bias) * i_supply;
    end
endmodule
