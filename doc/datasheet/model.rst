The behavioural model is model/sasilo.va, a Verilog-A module with the macro's pins (``sasilo vdd vss inp inn en band1 band0 outp outn``). ``make`` compiles it with OpenVAF into build/model/sasilo.osdi. A system bench loads it with ``pre_osdi`` in a control block and puts an instance ``nmodel vdd vss inp inn en band1 band0 outp outn sasilo_model`` where the transistors were, with ``.model sasilo_model sasilo`` and the parameters of the corner. The model bench writes the set it fitted at each corner into its run folder (model.spice and model.json).

The model is continuous in time. Its state is built from ``ddt`` and plain algebra only, because OpenVAF gives wrong results for cross, timer, transition, idtmod and absdelay.

Equations
~~~~~~~~~

The differential resonator voltage x = v1 - v2 and its quadrature y are the sum of two responses of the network: (x_m, y_m) to M1's current and (x_p, y_p) to the pair's. Each rotates and loses as the network shows it to its source. M1's response rotates at the free-running frequency w0 of the selected code and loses a = w0 / 2Q, with Q that of M1's loop. The pair's rotates at w_p and loses a_p = w_p / 2Q_p, with the resonance and Q of (v1 - v2) / i(v1). M1 is a conductance G(A) of the envelope A = sqrt(x^2 + y^2) of the whole voltage, and its current acts on both states, so that it carries no counter-rotating part:

.. code-block:: text

   x = x_m + x_p,   y = y_m + y_p
   dx_m/dt = -w0 y_m - a (x_m - b R G(A) x)
   dy_m/dt =  w0 x_m - a (y_m - b R G(A) y)
   dx_p/dt = -w_p y_p - a_p x_p + 2 a_p R i_inj
   dy_p/dt =  w_p x_p - a_p y_p
   G(A)  = g_start (1 + (A / A_k)^n)^(-s / n),   R G(A0) = 1

R is the peak of (v1 - v2) / i(v1), the impedance that the pair's current sees, and b is the bias, which follows en with the wake-up time constant. A0 is the free-running amplitude, s the stiffness of the limiting and n its knee. A_k is set by the other parameters so that the free-running amplitude is exactly A0. The injected current is the AC part of the pair's summed drain current, which goes as cosh of the differential pin voltage v_d over its mean, so the tail sets its DC:

.. code-block:: text

   i_inj = b I_tail (cosh(v_d / V_k) / <cosh(v_d / V_k)> - 1)

For a drive of v_d = V sin(w_in t) its second harmonic is I_inj = 2 I_tail I2(V/V_k) / I0(V/V_k), which is V^2 / 4 V_k^2 of the tail for a weak drive and saturates at twice the tail.

Where the two responses have the same Q and resonance their sum is one resonator driven by both currents, and with x = r cos(w t + phi) the equations are the amplitude equation of Stuart and Landau and the phase equation of Adler:

.. code-block:: text

   dr/dt   = a (R G(r) - 1) r + a R b I_inj cos(phi)
   dphi/dt = (w0 - 2 w_in) - (a R b I_inj / r) sin(phi)

At A0 the bracket is zero, so the weak-injection locking range is a R I_inj / A0, that is w0 / 2Q times I_inj / I_osc ("Frequency generation for millimeter-wave applications in CMOS technology", section 4.3, equation (4.7), for a small ratio). For a strong drive the range depends on how far the amplitude may fall. With s = 1 M1's current is held and the range is that of equation (4.7), r / (2Q sqrt(1 - r^2)) with r = R I_inj / A0. With a large s the amplitude is held, and the range falls to r / 2Q. The stiffness at A0, -d ln G / d ln A, is what sets the model between the two, and it is taken from M1's own limiting.

Each output is b (v_out +/- follower_gain x / 2) behind 10 ohm. Each input pin carries c_in and g_in to vss. The band pins select w0 among the four code frequencies, and the supply draws b i_supply.

Parameters
~~~~~~~~~~

The model bench makes every parameter at the corner it runs, from its own block runs of the macro with the drawn core extracted:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - block run
   * - f_code0 to f_code3
     - the band trim, run through all four codes: every code free-runs 100 ns from the operating point after a kick
   * - q_injected, passive_ratio, R (r_tank)
     - four AC runs at the operating point with a unit current into v1, v2, ct and s1, with M1's whole drain-current stamp taken out, and a pole fit of (v1 - v2) / i(v1): its Q, its resonance over the chosen code's f0, and its peak
   * - q_loaded
     - the same AC runs: M1's gate-source voltage for a unit drain current from v2 into s1, the loop that M1 closes, and the Q of its phase slope at f0, -(f0 / 2) d phase / df over f0 +- 1 %
   * - A0 (a_free), follower_gain, v_out, i_supply
     - a free run of the chosen code for 100 ns from the operating point after a kick, read over its last 40 ns
   * - g_start, stiffness
     - M1's fundamental in phase with v1 - v2 in that free run and in four more with a resistor of 20, 10, 6 and 4.5 times R from v1 to v2, which bring the amplitude down to about half of A0; G(A) is fitted to the five in logarithms, with the knee n held at 2
   * - I_inj, I_tail, V_k, c_in, g_in, t_wake
     - the macro with v1 and v2 held at vdd, enabled at 5 ns with the nominal drive at 1.22 GHz in: the cascode's current at 2f_in and its mean over the last 40 ns, the pin voltage against the source, and the time for the 2f_in current to reach 1 - 1/e of its final value

The loaded Q, A0 and the limiter are taken at the chosen code only and used for every code. The shunted runs cannot tell a sharper knee from a larger gain at rest, so n is held and the gain at rest is the fit's extrapolation, which sets only how fast the model starts.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench follows the model's locked band outwards from the chosen code's frequency in 20 MHz steps and bisects each edge to 2.5 MHz, because far from the band a strong forced tone can quench the model's own tone, which would also read as locked. It searches the transistors' edges with the lock bench's measure (250 ns runs, the last 100 ns judged), each to 2.5 MHz. The low edge is tried first at the model's low edge, and steps of 10 MHz that double walk outwards while it locks and inwards while it does not until they bracket the edge. The high edge is searched the same way from the mirror image of the transistors' low edge about the free-running frequency. lock_error_pct is the difference of the two single-sided ranges as a percentage of the transistors'.

The model meets the specification's 10 % at every sign-off corner, and is narrower than the transistors at each. With the inductors' Q held at 8, as the specification gives it, it misses at ff_hot by 11.1 % (the flat-Q run in doc/crossings.rst), with the high edge 45 MHz below the transistors'. M1's loop turns its phase faster with frequency than the pair's response (a Q of 4.3 against 3.3 at ff_hot and 5.4 against 4.6 at tt), and with one resonator for both at the pair's Q the model was 13 % wider than the transistors at ff_hot, with the whole miss at the low edge. With the two responses the low edges agree within about 10 MHz, and the model's high edges sit below the transistors'. The model still takes the loop's magnitude as that of a resonator, where the transistors' loop is stronger below f0 and weaker above it. At every corner the shunted runs show M1's current nearly flat in the amplitude, so the amplitude is soft, and the transistors' range lies above equation (4.7). The attempts and the runs that showed this are in the design notes.

.. model records begin

Generated by python/sasilo/records.py from the model bench of signoff run signoff/sasilo.toml --release on 318e022.

.. list-table:: Model against the transistors at nominal drive
   :header-rows: 1

   * - corner
     - model
     - transistors
     - single-sided, model
     - single-sided, transistors
     - lock_error_pct
     - equation (4.7)
     - r/(2Q)
   * - tt
     - 2.279 to 2.572 GHz
     - 2.279 to 2.602 GHz
     - 6.03 %
     - 6.61 %
     - 8.7
     - 5.89 %
     - 5.19 %
   * - ss_cold
     - 2.301 to 2.578 GHz
     - 2.301 to 2.586 GHz
     - 5.69 %
     - 5.83 %
     - 2.5
     - 5.58 %
     - 4.55 %
   * - ss_hot
     - 2.283 to 2.595 GHz
     - 2.273 to 2.603 GHz
     - 6.41 %
     - 6.77 %
     - 5.4
     - 6.05 %
     - 5.23 %
   * - ff_hot
     - 2.262 to 2.594 GHz
     - 2.269 to 2.632 GHz
     - 6.85 %
     - 7.40 %
     - 7.4
     - 6.87 %
     - 6.24 %

.. list-table:: Model parameters from the block runs
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - f0 of the chosen code
     - GHz
     - 2.429
     - 2.431
     - 2.435
     - 2.437
   * - code
     - 
     - 10
     - 01
     - 01
     - 11
   * - loaded Q seen by the pair
     - 
     - 4.55
     - 6.35
     - 4.82
     - 3.34
   * - loaded Q of M1's loop, from its phase slope
     - 
     - 5.44
     - 6.99
     - 5.78
     - 4.34
   * - passive resonance over f0
     - 
     - 1.0004
     - 1.0096
     - 1.0080
     - 0.9914
   * - peak impedance (v1 - v2) / i(v1)
     - ohm
     - 422
     - 587
     - 450
     - 312
   * - free-running amplitude, v1 - v2
     - V
     - 0.911
     - 1.070
     - 0.838
     - 0.736
   * - I_osc, M1's drain current
     - mA
     - 1.733
     - 1.500
     - 1.623
     - 1.843
   * - I_osc, amplitude over impedance
     - mA
     - 2.160
     - 1.823
     - 1.861
     - 2.361
   * - r_tank G at rest
     - 
     - 2.42
     - 2.45
     - 2.18
     - 1.62
   * - stiffness
     - 
     - 1.10
     - 1.58
     - 1.11
     - 1.95
   * - stiffness at A0, -d ln G / d ln A
     - 
     - 0.88
     - 1.07
     - 0.83
     - 0.76
   * - r = R I_inj / A0
     - 
     - 0.473
     - 0.578
     - 0.504
     - 0.417
   * - knee
     - 
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - rms error of ln I_osc in the limiter's fit
     - 
     - 0.0007
     - 0.0026
     - 0.0002
     - 0.0021
   * - I_inj into v1 held
     - mA
     - 1.022
     - 1.054
     - 0.939
     - 0.984
   * - pair tail
     - mA
     - 2.000
     - 1.606
     - 1.979
     - 2.424
   * - v_knee
     - mV
     - 164.2
     - 134.8
     - 174.2
     - 192.6
   * - input capacitance per pin
     - fF
     - 241
     - 244
     - 241
     - 239
   * - input conductance per pin
     - mS
     - 0.749
     - 0.690
     - 0.660
     - 0.831
   * - wake-up time constant
     - ns
     - 32.8
     - 49.2
     - 40.2
     - 23.8
   * - follower gain
     - 
     - 0.799
     - 0.705
     - 0.792
     - 0.831
   * - output level
     - V
     - 0.722
     - 0.647
     - 0.675
     - 0.823
   * - supply current
     - mA
     - 7.62
     - 6.28
     - 7.34
     - 9.07

.. list-table:: Model at nominal drive
   :header-rows: 1

   * - corner
     - code
     - locked band
     - single-sided range
     - smallest swing in 2.38 to 2.50 GHz
   * - tt
     - 10
     - 2.29 to 2.57 GHz
     - 6.03 %
     - 469 mV
   * - ss_cold
     - 01
     - 2.31 to 2.58 GHz
     - 5.69 %
     - 487 mV
   * - ss_hot
     - 01
     - 2.29 to 2.60 GHz
     - 6.41 %
     - 449 mV
   * - ff_hot
     - 11
     - 2.27 to 2.59 GHz
     - 6.85 %
     - 408 mV

.. list-table:: Model's single-sided range against drive (percent)
   :header-rows: 1

   * - drive per side
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 20 mV
     - no lock at the centre in 250 ns
     - no lock at the centre in 250 ns
     - no lock at the centre in 250 ns
     - no lock at the centre in 250 ns
   * - 35 mV
     - 0.31
     - 0.31
     - 0.31
     - 0.31
   * - 50 mV
     - 0.62
     - 0.72
     - 0.62
     - 0.67
   * - 75 mV
     - 1.44
     - 1.49
     - 1.39
     - 1.49
   * - 106 mV
     - 2.73
     - 2.78
     - 2.72
     - 2.93
   * - 150 mV
     - 6.03
     - 5.69
     - 6.41
     - 6.85
   * - 212 mV
     - 10.82
     - 9.11
     - 11.25
     - 12.33
   * - 300 mV
     - 15.67
     - 12.16
     - 16.30
     - 18.93

.. model records end

Longer records
~~~~~~~~~~~~~~

Records too long for the transistors use the model with the parameters of the same run (``make model-records``, which runs python/sasilo/records.py, about 10 minutes on two threads). The first sweeps the output frequency from 2.10 to 2.85 GHz in 10 MHz steps at nominal drive and marks where the model locks. The second finds the model's locking range at drives from 20 to 300 mV per side, beside equation (4.7) with the model's own ratio r and Q, which has no value where r reaches 1.

.. image:: plots/model_frequency.png

.. image:: plots/model_drive.png
