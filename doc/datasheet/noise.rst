The phase noise below is an estimate, because ngspice has no periodic noise analysis and its devices make no noise in a transient. A .noise run at the operating point gives the differential noise current across the tank, referred to a current source between v1 and v2. Leeson's expression turns it into phase noise with the loaded Q and peak resistance of the passive tank and the tank amplitude from a transient.

The oscillator free-runs only when it is not locked. In lock, which is the macro's normal state, the output follows the half-rate input's phase noise plus 6 dB inside the locking range (see below).

Method
~~~~~~

- A .noise run of v1 - v2 at the macro's operating point (tt, band code 10, en high, no drive) is referred to an AC current source from v2 into v1. Its input noise is the differential noise current density across the tank (A^2/Hz), and ngspice's breakdown gives each generator's share. Referring the noise to this source divides out M1's loop gain, which would otherwise dominate the output noise of the linearised oscillator near resonance.
- The passive tank comes from the AC runs of the pi-network section, with M1's transconductance taken out on four ports. The pole fit of the differential impedance (tank.resonator) gives the loaded Q and the peak resistance R_d.
- The amplitude V_d is the peak of v1 - v2 at the carrier over the last 40 ns of a 200 ns transient. The free run starts at code 10 from the operating point with a current kick on v1, and the locked run has 1.22 GHz in.
- Leeson's expression then gives the single-sideband phase noise at an offset df from the carrier f0::

    L(df) = 10 log10( i_n^2 R_d^2 / V_d^2 * (1 + (f0 / (2 Q df))^2) )

Here i_n^2 holds every device's noise, so the noise factor is already inside it, and half of the noise power is taken as phase noise (i_n^2 R_d^2 / V_d^2 is 2 F k T / P_s with P_s = V_d^2 / (2 R_d)). No flicker corner is added.

The estimate leaves out:

- the cyclostationary noise of M1 and of the pair in large-signal operation, since .noise sees them at their DC bias
- flicker noise converted up to the carrier, so there is no 1/df^3 region
- noise folded from the harmonics of the carrier

Kit checks
~~~~~~~~~~

Each run of the bench also checks the kit's traps:

- The .noise runs must use the default sparse solver, because KLU gives wrong .noise results. The bench refuses a run whose log does not show the sparse solver.
- res_high_po must make its thermal noise. A lone res_high_po of 1 x 14.2 um (the size of the buffer's bias resistors) is run on its own, and its noise must be within 5 % of 4kTR at its operating-point resistance. The buffer's and the input bias's res_high_po resistors also show in the breakdown below.
- The nfet_g5v0 model family gives wrong noise in this kit. The macro uses none, and the bench refuses a netlist that holds one.

Every deck runs with ``set num_threads=1``.

Running
~~~~~~~

``make phase-noise`` runs the bench phase_noise of sweeps/tank.toml at tt through ``signoff sim``, with the core extracted and the other blocks as schematics, and writes the results below. The bench takes about two minutes.

Results
~~~~~~~

.. phase noise results begin

Figures of ``signoff sim sweeps/tank.toml phase_noise --corner tt --samples 0 -j 1 --out build/signoff/tank/phase_noise``, run 2026-12-22 01:00 UTC on 89684b1 with uncommitted changes at tt with band code 10, sasilo_core extracted and the other blocks as schematic. Written by python/sasilo/noise.py, so it is not edited by hand.

================================  =================  ====================================
item                              value              from
================================  =================  ====================================
free-running frequency, code 10   2.4320 GHz         free run
passive tank, differential pole   2.4278 GHz         AC run, M1 taken out
loaded Q                          4.59               AC run, M1 taken out
differential peak resistance R_d  835 ohm            AC run, M1 taken out
noise current across the tank     17.93 pA/sqrt(Hz)  .noise at the free-running frequency
v1 - v2, free-running             911 mV peak        free run, last 40 ns
v1 - v2, locked at 1.22 GHz in    1299 mV peak       locked run, last 40 ns
res_high_po noise against 4kTR    1.0000             4992 ohm, 1 to 2 MHz
================================  =================  ====================================

====================================  ==============================
noise source                          share of the noise density (%)
====================================  ==============================
push-push pair                        45.5
drive source, 50 ohm a side           20.4
M1                                    13.1
bias block                            8.9
inductor losses                       4.6
cascode                               3.8
output buffer                         2.7
input bias                            0.7
bank switches and other core devices  0.3
other bench resistors                 0.0
====================================  ==============================

===================================  =================  ===================  ====================
estimate                             v1 - v2 (mV peak)  L at 1 MHz (dBc/Hz)  L at 10 MHz (dBc/Hz)
===================================  =================  ===================  ====================
free-running, at its own amplitude   911                -107.2               -127.2
same noise, at the locked amplitude  1299               -110.3               -130.3
===================================  =================  ===================  ====================

.. phase noise results end

The push-push pair dominates the noise current at the operating point. With no drive it carries its 2 mA of DC through the cascode into v1, and its channel noise at the carrier reaches the tank directly. The 50 ohm source resistance of the drive reaches the tank through the pair's gain. M1 comes next, then the bias block, the inductor losses and the cascode. The free-running estimate is therefore set by the injection path rather than by the tank. In lock the pair is driven hard and its noise is no longer that of its DC operating point.

The second row keeps the same noise current and takes the locked amplitude. It stands for the oscillator's own noise while locked, before the locking suppresses it.

In lock
~~~~~~~

Inside the locking range the output's phase follows the input's doubled phase, so the output phase noise is the half-rate input's plus 6 dB (20 log10 2). To first order, at the middle of the locking range, the oscillator's own noise is passed only above the locking range::

    S_out(df) = 4 S_in(df) f_L^2 / (df^2 + f_L^2) + S_osc(df) df^2 / (df^2 + f_L^2)

Here S is the phase noise as a power ratio and f_L is the single-sided locking range in Hz. The lock bench at tt gave 2.291 to 2.602 GHz in the release run on 2071392 (see the README), so f_L is about 155 MHz. At 1 and 10 MHz offset the oscillator's own noise is then held down by about 44 and 24 dB, which puts it near -154 dBc/Hz at both offsets with the locked-amplitude estimate. The output therefore follows the input plus 6 dB at these offsets unless the input is below about -160 dBc/Hz at 1.22 GHz. The specification gives no phase noise for the synthesizer, so we state the locked output only against the input.
