The behavioural model is model/sasilo.va, a Verilog-A module with the macro's pins (``sasilo vdd vss inp inn en band1 band0 outp outn``). ``make`` compiles it with OpenVAF into build/model/sasilo.osdi. A system bench loads it with ``pre_osdi`` in a control block and puts an instance ``nmodel vdd vss inp inn en band1 band0 outp outn sasilo_model`` where the transistors were, with ``.model sasilo_model sasilo`` and the parameters of the corner. The model bench writes the set it fitted at each corner into its run folder (model.spice and model.json).

The model is continuous in time. Its state is built from ``ddt`` and plain algebra only, because OpenVAF gives wrong results for cross, timer, transition, idtmod and absdelay.

Equations
~~~~~~~~~

The differential resonator voltage x = v1 - v2 and its quadrature y rotate at the free-running frequency w0 of the selected code, and the tank loses a = w0 / 2Q. M1 is an exponential device whose gate sees x, and whose bypassed source s settles with the node's time constant t_s so that M1's mean current stays at the tail's, i_m1:

.. code-block:: text

   dx/dt = -w0 y - a x + 2 a R (i_inj + i_osc)
   dy/dt =  w0 x - a y
   i_osc = b i_m1 (exp(k x - s) - 1),   k = g_start / i_m1
   ds/dt = (exp(k x - s) - 1) / t_s

R is the peak of (v1 - v2) / i(v1), the impedance that the pair's current sees, and b is the bias, which follows en with the wake-up time constant. The injected current is the AC part of the pair's summed drain current, which goes as cosh of the differential pin voltage v_d over its mean, so the tail sets its DC:

.. code-block:: text

   i_inj = b I_tail (cosh(v_d / V_k) / <cosh(v_d / V_k)> - 1)

For a drive of v_d = V sin(w_in t) its second harmonic is I_inj = 2 I_tail I2(V/V_k) / I0(V/V_k), which is V^2 / 4 V_k^2 of the tail for a weak drive and saturates at twice the tail.

Averaged over a period, with x = r cos(w t + phi), M1's fundamental is I_osc(r) = 2 i_m1 I1(u) / I0(u) with u = k r once s has settled, which grows as g_start r from rest and saturates at twice i_m1. The two equations then become the amplitude equation of Stuart and Landau and the phase equation of Adler:

.. code-block:: text

   dr/dt   = a (R I_osc(r) / r - 1) r + a R b I_inj cos(phi)
   dphi/dt = (w0 - 2 w_in) - (a R b I_inj / r) sin(phi)

At the free-running amplitude A0 the bracket is zero, so the weak-injection locking range is a R I_inj / A0, that is w0 / 2Q times I_inj / I_osc, the reference design's expression for a small ratio ("Frequency generation for millimeter-wave applications in CMOS technology", section 4.3, equation 4.7). The source state s matters for strong injection. The oscillator's limiting then follows the beat between its own tone and the forced one only as fast as t_s allows, and that decides how far from the centre the forced tone can still quench the free-running one.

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
   * - q_loaded, R (r_tank)
     - two AC runs at the operating point with a unit current into v1 and into v2, with M1's transconductance taken out of the two-port (Y21 set to Y12), and a pole fit of (v1 - v2) / i(v1)
   * - growth rate
     - the same AC runs with M1 left in: the real part of the oscillator's pole at rest
   * - A0, I_osc, follower_gain, v_out, i_supply
     - a free run of the chosen code for 100 ns from the operating point after a kick, read over its last 40 ns
   * - g_start, i_m1
     - from the growth rate (a (R g_start - 1) equals it) and from A0 (R I_osc(A0) = A0)
   * - t_s (t_source)
     - an AC run of M1's source node s1 at the operating point, C / G of its admittance G + j w C from 50 to 500 MHz
   * - I_inj, I_tail, V_k, c_in, g_in, t_wake
     - the macro with v1 and v2 held at vdd, enabled at 5 ns with the nominal drive at 1.22 GHz in: the cascode's current at 2f_in and its mean over the last 40 ns, the pin voltage against the source, and the time for the 2f_in current to reach 1 - 1/e of its final value

The loaded Q, the growth rate, A0, M1's source and the limiter are taken at the chosen code only and used for every code.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench follows the model's locked band outwards from the chosen code's frequency in 20 MHz steps and bisects each edge to 2.5 MHz, because far from the band a strong forced tone can quench the model's own tone, which would also read as locked. It searches the transistors' edges with the lock bench's measure (250 ns runs, the last 100 ns judged), each to 2.5 MHz. The low edge is tried first at the model's low edge, and steps of 10 MHz that double walk outwards while it locks and inwards while it does not until they bracket the edge. The high edge is searched the same way from the mirror image of the transistors' low edge about the free-running frequency. lock_error_pct is the difference of the two single-sided ranges as a percentage of the transistors'.

The model does not meet the specification's 10 % at every corner. The tank and the injection agree: at tt and 2.25 GHz out the locked v1 - v2 is 0.525 V in the model's first cut and 0.526 V on the transistors. At the lower edge the model shows the picture of the transistors. The oscillator's own tone returns beside the forced carrier, pushed above the free-running frequency, at -14 dBc and 2.555 GHz with 2.19 GHz out (model at tt with the release run's parameters, a scratch run), against -4.9 dBc and 2.526 GHz with 2.20 GHz out on the transistors. What differs is how far from the centre the forced tone still quenches the oscillator's own. That is set by how fast M1's limiting follows the beat between the two tones, which the bypassed source governs. A 5 pF capacitor added from s1 to ground costs the transistors their lock at 2.25 GHz out, and the model's single-sided range at tt grows from 10.6 to 12.3 % when t_s is cut from 0.27 to 0.2 ns (scratch runs). The largest miss is at ss_cold. A voltage limit like the transistors' there lowers the model's locked amplitude but widens its range, so it is not the cause, and we have not found it. The six attempts are recorded in the design notes. With weaker drive the model and the transistors come together: at tt the model gives 4.64 % at 75 mV and 7.87 % at 106 mV per side, where the transistor sweep of the section on the reference expression measured 4.56 and 7.40 % (the records below and that sweep).

.. model records begin

Generated by python/sasilo/records.py from the model bench of signoff run signoff/sasilo.toml --release on 467769d, 2026-12-21.

.. list-table:: Model against the transistors at nominal drive
   :header-rows: 1

   * - corner
     - model
     - transistors
     - single-sided, model
     - single-sided, transistors
     - lock_error_pct
   * - tt
     - 2.195 to 2.737 GHz
     - 2.228 to 2.693 GHz
     - 10.99 %
     - 9.44 %
     - 16.4
   * - ss_cold
     - 2.215 to 2.711 GHz
     - 2.300 to 2.648 GHz
     - 10.08 %
     - 7.04 %
     - 43.0
   * - ss_hot
     - 2.257 to 2.650 GHz
     - 2.282 to 2.642 GHz
     - 8.01 %
     - 7.32 %
     - 9.4
   * - ff_hot
     - 2.192 to 2.796 GHz
     - 2.202 to 2.700 GHz
     - 12.12 %
     - 10.16 %
     - 19.3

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
     - 2.471
     - 2.480
     - 2.463
     - 2.486
   * - code
     - 
     - 10
     - 01
     - 01
     - 11
   * - loaded Q
     - 
     - 7.41
     - 8.17
     - 9.12
     - 6.41
   * - peak impedance (v1 - v2) / i(v1)
     - ohm
     - 695
     - 770
     - 850
     - 605
   * - growth rate at rest
     - 1/ns
     - 0.788
     - 1.039
     - 0.688
     - 0.549
   * - free-running amplitude, v1 - v2
     - V
     - 0.512
     - 0.585
     - 0.496
     - 0.429
   * - I_osc, M1's drain current
     - mA
     - 0.613
     - 0.639
     - 0.515
     - 0.570
   * - I_osc, amplitude over impedance
     - mA
     - 0.737
     - 0.759
     - 0.584
     - 0.709
   * - g_start
     - mS
     - 2.521
     - 2.716
     - 2.130
     - 2.399
   * - i_m1, M1's mean current
     - mA
     - 0.465
     - 0.451
     - 0.363
     - 0.503
   * - t_source, M1's source node
     - ns
     - 0.265
     - 0.259
     - 0.370
     - 0.253
   * - I_inj into v1 held
     - mA
     - 1.077
     - 1.303
     - 0.898
     - 0.928
   * - pair tail
     - mA
     - 2.157
     - 2.130
     - 1.846
     - 2.198
   * - v_knee
     - mV
     - 167.0
     - 143.0
     - 171.0
     - 187.5
   * - input capacitance per pin
     - fF
     - 242
     - 248
     - 240
     - 237
   * - input conductance per pin
     - mS
     - 0.749
     - 0.687
     - 0.660
     - 0.832
   * - wake-up time constant
     - ns
     - 31.1
     - 41.8
     - 38.5
     - 25.4
   * - follower gain
     - 
     - 0.850
     - 0.859
     - 0.828
     - 0.842
   * - output level
     - V
     - 0.713
     - 0.625
     - 0.638
     - 0.795
   * - supply current
     - mA
     - 7.37
     - 7.20
     - 6.27
     - 7.58

.. list-table:: Model at nominal drive
   :header-rows: 1

   * - corner
     - code
     - locked band
     - single-sided range
     - smallest swing in 2.38 to 2.50 GHz
   * - tt
     - 10
     - 2.20 to 2.73 GHz
     - 10.99 %
     - 437 mV
   * - ss_cold
     - 01
     - 2.22 to 2.71 GHz
     - 10.08 %
     - 517 mV
   * - ss_hot
     - 01
     - 2.26 to 2.65 GHz
     - 8.01 %
     - 410 mV
   * - ff_hot
     - 11
     - 2.20 to 2.80 GHz
     - 12.12 %
     - 334 mV

.. list-table:: Model's single-sided range against drive (percent)
   :header-rows: 1

   * - drive per side
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 20 mV
     - no lock at the centre in 250 ns
     - 0.30
     - 0.22
     - no lock at the centre in 250 ns
   * - 35 mV
     - 0.79
     - 0.94
     - 0.67
     - no lock at the centre in 250 ns
   * - 50 mV
     - 1.75
     - 2.03
     - 1.40
     - 1.86
   * - 75 mV
     - 4.64
     - 5.40
     - 3.93
     - 4.52
   * - 106 mV
     - 7.87
     - 8.25
     - 6.29
     - 8.00
   * - 150 mV
     - 10.99
     - 10.08
     - 8.01
     - 12.12
   * - 212 mV
     - 13.11
     - 10.22
     - beyond the search
     - 15.80
   * - 300 mV
     - 13.95
     - beyond the search
     - beyond the search
     - 18.70

.. model records end

Longer records
~~~~~~~~~~~~~~

Records too long for the transistors use the model with the parameters of the same run (``make model-records``, which runs python/sasilo/records.py, about 10 minutes on two threads). The first sweeps the output frequency from 2.10 to 2.85 GHz in 10 MHz steps at nominal drive and marks where the model locks. The second finds the model's locking range at drives from 20 to 300 mV per side, beside the reference expression with the model's own I_inj / I_osc and Q, which has no value where that ratio reaches 1.

.. image:: plots/model_frequency.png

.. image:: plots/model_drive.png
