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
     - the band trim of the lock bench: every code free-runs 200 ns from the operating point after a kick
   * - q_loaded, R (r_tank)
     - two AC runs at the operating point with a unit current into v1 and into v2, with M1's transconductance taken out of the two-port (Y21 set to Y12), and a pole fit of (v1 - v2) / i(v1)
   * - growth rate
     - the same AC runs with M1 left in: the real part of the oscillator's pole at rest
   * - A0, I_osc, follower_gain, v_out, i_supply
     - a free run of the chosen code, read over its last 40 ns
   * - g_start, i_m1
     - from the growth rate (a (R g_start - 1) equals it) and from A0 (R I_osc(A0) = A0)
   * - t_s (t_source)
     - an AC run of M1's source node s1 at the operating point, C / G of its admittance G + j w C from 50 to 500 MHz
   * - I_inj, I_tail, V_k, c_in, g_in, t_wake
     - the macro with v1 and v2 held at vdd, enabled at 5 ns with the nominal drive at 1.22 GHz in: the cascode's current at 2f_in and its mean over the last 40 ns, the pin voltage against the source, and the time for the 2f_in current to reach 1 - 1/e of its final value

The loaded Q, the growth rate, A0, M1's source and the limiter are taken at the chosen code only and used for every code.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench follows the model's locked band outwards from the chosen code's frequency in 20 MHz steps and bisects each edge five times, because far from the band a strong forced tone can quench the model's own tone, which would also read as locked. It searches the transistors' edges with the lock bench's measure (250 ns runs, the last 100 ns judged). The transistors' search starts in a bracket of 8 % of the model's half range either side of each model edge and falls back to the lock bench's search from the free-running frequency where the edge lies outside it. lock_error_pct is the difference of the two single-sided ranges as a percentage of the transistors'.

The model does not meet the specification's 10 % at every corner. The tank and the injection agree: at tt and 2.25 GHz out the locked v1 - v2 is 0.525 V in the model's first cut and 0.526 V on the transistors. What differs is how far from the centre the forced tone still quenches the oscillator's own. That is set by how fast M1's limiting follows the beat between the two tones, which the bypassed source governs. A 5 pF capacitor added from s1 to ground costs the transistors their lock at 2.25 GHz out, and the model's single-sided range at tt grows from 10.6 to 12.3 % when t_s is cut from 0.27 to 0.2 ns (scratch runs). The model has no voltage limit, and its largest miss is at ss_cold, where the locked amplitude is limited by M1's triode region. The five attempts are recorded in the design notes.

.. model records begin
.. model records end

Longer records
~~~~~~~~~~~~~~

Records too long for the transistors use the model with the parameters of the same run (``make model-records``, which runs python/sasilo/records.py, about 10 minutes on two threads). The first sweeps the output frequency from 2.10 to 2.85 GHz in 10 MHz steps at nominal drive and marks where the model locks. The second finds the model's locking range at drives from 20 to 300 mV per side, beside the reference expression with the model's own I_inj / I_osc and Q, which has no value where that ratio reaches 1.

.. image:: plots/model_frequency.png

.. image:: plots/model_drive.png
