The resonator is a C-L-C pi network. C1 sits on v1, which is M1's gate and the node that the push-push pair drives through the cascode, and C2 sits on v2, M1's drain. The inductor is two uncoupled halves of L/2 from v1 and v2 to the centre tap ct, the choke Lck feeds ct from vdd, and C_CM (two MIMs from ct to vss) shorts the common mode. Each bit of the band bank switches one MIM to vss on v1 and on v2 and one of twice the size on ct. The inductors are lumped models with a series resistance that gives a Q of 8 at 2.44 GHz, and they sit outside the drawn core.

Every capacitance on a node is lumped into that node's C, so each of C1, C2 and C_ct below is more than its MIM:

======  =========================================================================================
node    what its capacitance holds
======  =========================================================================================
v1      C1's MIM, the bank's v1 side, M1's gate, the cascode's drain, the follower's coupling MIM
v2      C2's MIM, the bank's v2 side, M1's drain, the follower's coupling MIM
ct      C_CM, the bank's ct side, the choke's end
======  =========================================================================================

The wiring of the drawn core comes from its extraction, and the routes to the inductors are the estimates of the top level.

Closed form
~~~~~~~~~~~

We write the network with node voltages V1, V2 and Vct, the currents I1 and I2 into v1 and v2, and no current into ct. The elements are:

- each half, Ya = 1 / (s L/2 + Ra), and the choke, Yck = 1 / (s Lck + Rck), with Ra and Rck fixed at 2 pi (2.44 GHz) L / Q as in the inductor models
- the loads on each node, Y1 = G1 + s C1, Y2 = G2 + s C2 and Yct = Gct + s Cct + Yck
- the bridge between v1 and v2, Yb = s C12 (M1's gate-drain capacitance and the wiring between the two sides)

The nodal equations are::

    I1 = (Y1 + Ya + Yb) V1 - Yb V2 - Ya Vct
    I2 = -Yb V1 + (Y2 + Ya + Yb) V2 - Ya Vct
    0  = -Ya V1 - Ya V2 + (2 Ya + Yct) Vct

The third gives Vct = Ya (V1 + V2) / (2 Ya + Yct). With S = Ya^2 / (2 Ya + Yct), the admittance matrix of v1 and v2 is::

    Y11 = Y1 + Ya + Yb - S
    Y22 = Y2 + Ya + Yb - S
    Y12 = Y21 = -Yb - S

and its inverse is the impedance matrix::

    D   = Y11 Y22 - Y12^2
    Z11 = Y22 / D                         Z at v1, seen by the injection
    Z22 = Y11 / D                         Z at v2, seen by M1's drain
    Z12 = Z21 = (Yb + S) / D              Z_T

Without C_CM the same expressions hold with Cct reduced to the bank's ct side and the wiring.

Balance
~~~~~~~

In the reference design's analysis (Frequency generation for millimeter-wave applications in CMOS technology, section 4.3) the two outputs are balanced only if Z_T = -Z. With equal loads on the two sides (Y1 = Y2 = Y, so Z11 = Z22 = Z), the sum and the difference of Z and Z_T are the two half circuits::

    Z - Z_T = 1 / (Y + Ya + 2 Yb)         differential half circuit
    Z + Z_T = 1 / (Y + Ya - 2 S)          common-mode half circuit

So Z_T = -Z exactly where S is unbounded, which is where 2 Ya + Yct = 0: the two halves in parallel (L/4) in series resonance with the centre tap's capacitance and choke. For lossless elements this common-mode null sits at::

    w_null^2 = (4/L + 1/Lck) / Cct

and the differential resonance at w0^2 = 2 / (L (C + 2 C12)). The two coincide when::

    Cct = 2 (C + 2 C12) + 1 / (w0^2 Lck)

which is the reference design's C_CM = 2C with the choke's term added, because the choke is in parallel with C_CM. With lossy inductors 2 Ya + Yct cannot vanish, so the balance is close but not exact. At w0 the phase of Z_T/Z stays at 180 degrees, but ``|Z_T|`` falls a little below ``|Z|`` (0.34 dB for Q = 8 in the symmetric test case of tests/test_pinet.py). Unequal C1 and C2, or G1 and G2, make Z11 differ from Z22 and move the balance further, so the figures below use the unequal form.

python/sasilo/pinet.py computes the matrix from element values (``matrix``), with ``balance`` giving ``|Z_T/Z|`` in dB and the phase of Z_T/Z less 180 degrees.

Lumped values
~~~~~~~~~~~~~

Each value of the closed form was found as follows:

- L/2, Lck, Q and the frequency at which Q holds are read from the netlists (lhalf and lchoke on the top level's instances, and the series resistance of each inductor model). The bench refuses a model whose resistance is not 2 pi f L / Q.
- The node elements are fitted to AC runs of the whole macro at its operating point (tt, band code 10, en high, no drive). Four runs, each with a 1 A AC current into one of v1, v2, ct and s1 (M1's source), give the 4x4 impedance matrix. We invert it, take out M1's drain current (gm from v1 and gm + gmbs from s1, read from the antisymmetric part of Y), and eliminate s1. What is left is the passive admittance of v1, v2 and ct.
- The inductors' own admittances are then subtracted. The row sums of the rest are the shunts to ground on each node, and its off-diagonal terms are the bridges. Each is fitted as G + sC over 2.2 to 2.7 GHz.

The shunts on v1 and v2 do not depend on the inductor values, because the halves only connect nodes. A wrong L/2 would show up as a bridge from v1 or v2 to ct, and those bridges came out below 0.5 fF, which confirms the inductor values. C_ct does depend on the choke's value.

M1 is taken out on four ports rather than two because of its source bypass. With s1 on 1.7 pF, gm + gmbs on s1's diagonal reaches v1 through Cgs as a negative conductance (the capacitive degeneration of a Colpitts oscillator). Setting Y21 to Y12 on the 2x2 matrix of v1 and v2 alone leaves that conductance in place and reads a higher Q, as the last line of the results shows.

AC runs
~~~~~~~

``make pi-network`` runs the bench pi_network of sweeps/tank.toml at tt through ``signoff sim``, with the core extracted and the other blocks as schematics, and then writes the results below and doc/plots/pi_network.png. sweeps/tank.toml includes signoff/sasilo.toml and adds its own benches, so it is not part of CI. The run without C_CM uses a copy of the netlist that signoff writes, with the two MIMs from ct to vss of sasilo_core taken out. The ct bank and the extracted wiring on ct stay, including Magic's wiring capacitance over the removed MIM plates, so C_ct without C_CM is not zero.

Pole fits
~~~~~~~~~

Each pole is fitted as a straight line through 1/Z within 3 % of the differential response's peak, for a current into v1 and out of v2, in which the common mode cancels. Z at v1 also holds the common-mode poles. With C_CM one sits near 3.3 to 3.5 GHz and can stand higher than the differential peak, and without C_CM one lies below the band, so that Z at v1 can climb to the band's lower edge. Z at v1 is therefore read at the differential response's pole, and the table gives it the same frequency and loaded Q. Its residue is fitted within the same window over a straight line that stands in for the other poles, and the bench fails if that leaves more than 1 % of Z at v1 unfitted. In the pi-network runs of every code at the four corners on 48299e1 it left at most 0.07 %.

Results
~~~~~~~

.. image:: plots/pi_network.png

In the figure, solid lines are the AC runs and dashed lines the closed form with the fitted values, and the grey band marks 2.38 to 2.50 GHz.

.. pi network results begin

Figures of ``signoff sim sweeps/tank.toml pi_network --corner tt --samples 0 -j 1 --out build/signoff/tank/pi_network``, run 2026-12-22 01:00 UTC on 89684b1 at tt with band code 10, sasilo_core extracted and the other blocks as schematic. The run without C_CM took out X45 ct vss sky130_fd_pr__cap_mim_m3_1 l=19.85 w=19.85, X58 ct vss sky130_fd_pr__cap_mim_m3_1 l=19.85 w=19.85 from a copy of the netlist. Written by python/sasilo/pinet.py with doc/plots/pi_network.png, so it is not edited by hand.

=====================  =========  ============  ==================
element                with C_CM  without C_CM  from
=====================  =========  ============  ==================
L/2, each half         6 nH       6 nH          netlist
series R of each half  11.50 ohm  11.50 ohm     Q of 8 at 2.44 GHz
choke                  10 nH      10 nH         netlist
series R of the choke  19.16 ohm  19.16 ohm     Q of 8 at 2.44 GHz
C1, all of v1          708.7 fF   708.7 fF      fit to the AC run
C2, all of v2          678.3 fF   678.3 fF      fit to the AC run
C_ct, all of ct        2138.2 fF  538.2 fF      fit to the AC run
C12, v1 to v2          17.2 fF    17.2 fF       fit to the AC run
G1                     61.3 uS    61.3 uS       fit to the AC run
G2                     743.0 uS   743.0 uS      fit to the AC run
G_ct                   271.1 uS   271.1 uS      fit to the AC run
G12, v1 to v2          309.4 uS   309.4 uS      fit to the AC run
=====================  =========  ============  ==================

============  ===========  =======  ===========  =============  ==========  =================
case          source       f (GHz)  abs Z (ohm)  abs Z_T (ohm)  Z_T/Z (dB)  phase - 180 (deg)
============  ===========  =======  ===========  =============  ==========  =================
with C_CM     AC run       2.38     218          196            -0.93       -2.3
with C_CM     AC run       2.44     222          200            -0.89       -5.3
with C_CM     AC run       2.50     214          196            -0.75       -8.6
with C_CM     closed form  2.38     219          197            -0.93       -2.3
with C_CM     closed form  2.44     222          200            -0.89       -5.3
with C_CM     closed form  2.50     213          195            -0.76       -8.6
without C_CM  AC run       2.38     208          206            -0.07       +28.6
without C_CM  AC run       2.44     219          199            -0.80       +26.2
without C_CM  AC run       2.50     218          184            -1.47       +24.0
without C_CM  closed form  2.38     209          207            -0.06       +28.5
without C_CM  closed form  2.44     218          199            -0.79       +26.2
without C_CM  closed form  2.50     217          183            -1.46       +24.2
============  ===========  =======  ===========  =============  ==========  =================

============  ===========  ============  ==========  ========  ==========
case          source       response      pole (GHz)  loaded Q  peak (ohm)
============  ===========  ============  ==========  ========  ==========
with C_CM     AC run       Z at v1       2.4278      4.59      209
with C_CM     AC run       differential  2.4278      4.59      835
with C_CM     closed form  Z at v1       2.4228      4.54      209
with C_CM     closed form  differential  2.4228      4.54      835
without C_CM  AC run       Z at v1       2.4272      4.55      199
without C_CM  AC run       differential  2.4272      4.55      829
without C_CM  closed form  Z at v1       2.4220      4.50      200
without C_CM  closed form  differential  2.4220      4.50      829
============  ===========  ============  ==========  ========  ==========

With C_CM the centre tap carries 2.138 pF, and the lossless common-mode null sits at 2.266 GHz. The differential resonance of the fitted network (C + 2 C12 on each side, with C the mean of C1 and C2) is at 2.408 GHz, where the balancing value is 1.892 pF. C_CM's two MIMs add 1.600 pF (the difference between the two runs), where 1.354 pF would put the null on the differential resonance. With C_ct at the balancing value, the closed form gives -0.76 to -0.70 dB and -3.5 to +1.9 degrees over 2.38 to 2.50 GHz.

M1's transconductance was 12.50 mS at 2.44 GHz, and 5.6e-03 of the largest admittance was left non-reciprocal after its removal. Setting Y21 to Y12 on the 2x2 of v1 and v2 alone reads a loaded Q of 5.12 and a peak of 234 ohm for Z with C_CM.

.. pi network results end

The closed form follows the AC run within about 1 % in ``|Z|`` and ``|Z_T|`` and 0.1 degree in phase over 2.38 to 2.50 GHz, with the bridge between v1 and v2 fitted as G12 and C12. G12 is the buffer block's 3.2 kohm shunt across the tank, so it is not left out. Outside the fit band the load conductances change with frequency, and the two part further. The fitted loads are the same with and without C_CM except on ct, as they should be.

With C_CM, ``|Z_T|`` stays 0.76 to 0.93 dB below ``|Z|`` and the phase of Z_T/Z within 8.6 degrees of 180 over the channels. Without C_CM the phase is 24 to 29 degrees away from 180, which is the behaviour that the reference design shows without its centre capacitor.

We note the following about the balance at code 10:

- C_ct is above the balancing value, so the common-mode null sits at 2.27 GHz instead of on the differential resonance. The excess is in C_CM's two MIMs.
- At the balancing value, the closed form puts ``|Z_T/Z|`` at -0.76 to -0.70 dB and the phase of Z_T/Z within -3.5 to +2.0 degrees of 180 over the channels, against -0.93 to -0.76 dB and -8.6 to -2.3 degrees as built.
- The outputs' balance also depends on the followers and on M1's own phase, and C1 against C2 was centred on the locked bench's output phase (see the design notes). The imbalance and phase rows are met at every corner with the design as built, and we have not changed it from these runs.
- The loaded Q of the differential response, 4.58, is below the inductors' own Q of 8 by the losses of the loads. The largest are on v2, where M1's drain sits, and the 3.2 kohm shunt across the tank. The centre tap's losses do not load the differential mode.
