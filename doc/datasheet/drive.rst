The push-push pair injects a current I_inj at twice the input frequency into v1, while M1 supplies the oscillator's own current I_osc. "Frequency generation for millimeter-wave applications in CMOS technology" (section 4.3, equation (4.7)) gives the single-sided locking range of this doubler as

.. math::

   \frac{\Delta\omega}{\omega_0} = \frac{1}{2Q} \, \frac{r}{\sqrt{1 - r^2}}, \qquad r = \frac{I_{inj}}{I_{osc}}

where Q is the loaded Q of the pi network. The expression holds I_osc at a fixed size. Towards the edge of lock the injection turns until it stands at right angles to the sum of the two currents, which falls to sqrt(I_osc^2 - I_inj^2), and the amplitude falls with it. An oscillator whose amplitude is held, by a voltage limit for example, brings the in-phase part of M1's current back to its full value instead, and its range is

.. math::

   \frac{\Delta\omega}{\omega_0} = \frac{r}{2Q}

as in Adler's equation. Equation (4.7) and the held-amplitude range therefore differ by the factor sqrt(1 - r^2). It is 0.80 at r = 0.6 and 0.62 at r = 0.78, and it tends to 1 as the drive falls, so the two can only be told apart where r is large.

With the oscillator ahead of its injection, r is below 1 at every corner at the nominal drive of 150 mV peak per side, so both expressions have a value there. We compare the transistors with each at the four sign-off corners, at the nominal drive and at 3 and 6 dB less.

Method
~~~~~~

- The four corners of signoff/sasilo.toml (tt, ss_cold, ss_hot, ff_hot) at 150, 106 and 75 mV peak per side (0, -3 and -6 dB), each side behind its 50 ohm as in every bench.
- The lock bench trims the band code with no drive, then bisects each edge of the locking range to 5 MHz between the free-running frequency and 2.20 or 2.70 GHz, 250 ns a run. The single-sided range is (f_high - f_low)/(f_high + f_low).
- The locked bench gives I_inj and I_osc, the components at twice the input frequency of the cascode's and M1's drain currents with 1.22 GHz in, over the last 40 ns of its 130 ns run. Its swing figure (swing_mv) is the smaller side's swing at the carrier, worst of the three channels. The swing at 1.22 GHz in alone is read from the bench's line for that channel.
- The loaded Q comes from the pi_network_CODE bench of sweeps/tank.toml at the same corner and at the band code that the trim chose there. Its AC runs at the operating point (en high, no drive) put a unit current into v1, v2, ct and s1 in turn. M1's drain current is taken out of the four-port, and the pole of (v1 - v2)/i(v1) with C_CM in place gives Q, as in the model bench.
- Every figure comes from the extracted core, with the other blocks as schematics, junction areas and estimated routing.

The cascode's current at twice the input frequency is not the injection alone. In lock v1 swings by 0.4 to 0.8 V peak at the carrier and drives a current through the cascode itself, so the locked bench's I_inj depends on the phase at which the channel locks. With every phasor referred to the square of the drive's phase, the cascode current of each channel fits i = A + y v1, where A is the injection with v1 held (its Norton current) and y is the cascode's admittance seen from v1. The three channels lock at different phases and give A and y by least squares, with one complex equation to spare, whose residual checks the fit. The sweep gives both ratios, the locked bench's I_inj/I_osc and A/I_osc.

Running
~~~~~~~

``make drive-sweep`` runs ``python3 -m sasilo.drivesweep --jobs 3``. sweeps/drive.toml includes the sign-off configuration and adds a lock and a locked bench for each level (lock_3db and locked_3db for -3 dB), which pass the level to python/sasilo/bench.py as ``--drive``. The script reads the corners from the configuration and its includes, runs the lock and locked benches of every corner and level three at a time, and then runs the pi network at each corner at the band code that its benches trimmed to. Every run is ``signoff sim`` on one thread with its own output folder (build/signoff/drive/CORNER/BENCH, and build/signoff/tank/pi_network_CODE_CORNER). The record of each run (command, times, exit status, commit, and the user and system time of the run and everything it waited for) is kept in build/sweeps/drive/CORNER/. The script then writes build/sweeps/drive.csv, the results below and doc/plots/drive_sweep.png. The table stays in build/ and is not committed. A run that exits non-zero, or whose log lacks a figure or holds one that is not a finite number, is kept as failed with its reason, and the script exits non-zero. ``--collect`` tabulates the runs already in build/ without simulating.

The sweep is not part of CI. The run below was ``make drive-sweep`` on 318e022, started at 2026-12-22 00:57 UTC. By the sweep's own record it took 16.6 minutes and 46.3 CPU-minutes of user and system time, three runs at a time on an 8-core machine that was also running other work.

Results
~~~~~~~

.. drive sweep begin

Written by python/sasilo/drivesweep.py from build/sweeps/drive.csv, so it is not edited by hand.

The sweep made 28 runs of ``signoff sim``. Each lock and locked bench ran as ``signoff sim sweeps/drive.toml BENCH --corner CORNER --samples 0 -j 1 --out build/signoff/drive/CORNER/BENCH``, and the pi network of the band code that the trim chose at each corner as ``signoff sim sweeps/tank.toml pi_network_CODE --corner CORNER --samples 0 -j 1 --out build/signoff/tank/pi_network_CODE_CORNER``. Each exited 0. The runs were made on 318e022 with local changes from 2026-12-22 00:57:07 UTC to 2026-12-22 01:13:44 UTC (16.6 minutes) and took 46.3 CPU-minutes of user and system time. Signoff reports sasilo_core extracted and sasilo_inbias, sasilo_bias, sasilo_buf as schematics in every run. Tabulated by ``python3 -m sasilo.drivesweep --collect`` on 2026-12-22 01:58:06 UTC.

The loaded Q is the pole of (v1 - v2) / i(v1) with C_CM in place and M1 taken out on four nodes, from the pi-network bench of the band code that the trim chose at that corner:

- tt, code 10: Q 4.554, pole at 2.4305 GHz, peak 422 ohm, from ``signoff sim sweeps/tank.toml pi_network_10 --corner tt --samples 0 -j 1 --out build/signoff/tank/pi_network_10_tt`` (bench run 2026-12-22 01:13 UTC on 89684b1 with uncommitted changes).
- ss\_cold, code 01: Q 6.347, pole at 2.4541 GHz, peak 587 ohm, from ``signoff sim sweeps/tank.toml pi_network_01 --corner ss_cold --samples 0 -j 1 --out build/signoff/tank/pi_network_01_ss_cold`` (bench run 2026-12-22 01:13 UTC on 89684b1 with uncommitted changes).
- ss\_hot, code 01: Q 4.824, pole at 2.4546 GHz, peak 450 ohm, from ``signoff sim sweeps/tank.toml pi_network_01 --corner ss_hot --samples 0 -j 1 --out build/signoff/tank/pi_network_01_ss_hot`` (bench run 2026-12-22 01:13 UTC on 89684b1 with uncommitted changes).
- ff\_hot, code 11: Q 3.338, pole at 2.4156 GHz, peak 312 ohm, from ``signoff sim sweeps/tank.toml pi_network_11 --corner ff_hot --samples 0 -j 1 --out build/signoff/tank/pi_network_11_ff_hot`` (bench run 2026-12-22 01:13 UTC on 89684b1 with uncommitted changes).

=======  ==========  ====  ========  =========  ==========  ================  ==========  ==========  ===========  ==========  ===============  ======
corner   drive (dB)  code  f0 (GHz)  low (GHz)  high (GHz)  single-sided (%)  I_inj (mA)  I_osc (mA)  I_inj/I_osc  swing (mV)  swing 1.22 (mV)  status
=======  ==========  ====  ========  =========  ==========  ================  ==========  ==========  ===========  ==========  ===============  ======
tt       0.0         10    2.429     2.279      2.600       6.58              0.877       1.583       0.554        411.0       451.6            ok
tt       -3.0        10    2.429     2.361      2.513       3.10              0.486       1.673       0.290        358.1       424.1            ok
tt       -6.0        10    2.429     2.394      2.470       1.58              0.222       1.720       0.129        94.5        398.6            ok [1]
ss_cold  0.0         01    2.431     2.301      2.586       5.82              0.992       1.263       0.786        392.7       431.2            ok
ss_cold  -3.0        01    2.431     2.366      2.516       3.07              0.625       1.357       0.460        363.2       414.5            ok
ss_cold  -6.0        01    2.431     2.395      2.472       1.58              0.346       1.428       0.242        117.0       398.7            ok [2]
ss_hot   0.0         01    2.435     2.273      2.602       6.74              0.871       1.550       0.562        385.1       420.6            ok
ss_hot   -3.0        01    2.435     2.362      2.519       3.22              0.508       1.616       0.314        337.1       392.8            ok
ss_hot   -6.0        01    2.435     2.398      2.477       1.61              0.262       1.641       0.160        104.2       367.1            ok [3]
ff_hot   0.0         11    2.437     2.270      2.633       7.40              0.730       1.873       0.390        398.8       437.6            ok
ff_hot   -3.0        11    2.437     2.359      2.549       3.88              0.353       1.923       0.184        333.7       391.2            ok
ff_hot   -6.0        11    2.437     2.396      2.482       1.77              0.127       1.919       0.066        120.2       353.2            ok [4]
=======  ==========  ====  ========  =========  ==========  ================  ==========  ==========  ===========  ==========  ===============  ======

1. tt, -6.0 dB: not every channel of the locked bench locked, so its worst swing may be of an unlocked output
2. ss\_cold, -6.0 dB: not every channel of the locked bench locked, so its worst swing may be of an unlocked output
3. ss\_hot, -6.0 dB: not every channel of the locked bench locked, so its worst swing may be of an unlocked output
4. ff\_hot, -6.0 dB: not every channel of the locked bench locked, so its worst swing may be of an unlocked output

The transistors' range against the two expressions with the locked bench's I_inj/I_osc, each deviation in percent of the expression:

=======  ==========  ====  ===========  ===============  =========  ==============  ==========  ===============
corner   drive (dB)  Q     I_inj/I_osc  transistors (%)  (4.7) (%)  from (4.7) (%)  r/(2Q) (%)  from r/(2Q) (%)
=======  ==========  ====  ===========  ===============  =========  ==============  ==========  ===============
tt       0.0         4.55  0.554        6.58             7.31       -9.9            6.08        +8.2
tt       -3.0        4.55  0.290        3.10             3.33       -6.9            3.19        -2.7
tt       -6.0        4.55  0.129        1.58             1.43       +10.2           1.42        +11.1
ss_cold  0.0         6.35  0.786        5.82             10.01      -41.8           6.19        -5.9
ss_cold  -3.0        6.35  0.460        3.07             4.09       -24.9           3.63        -15.4
ss_cold  -6.0        6.35  0.242        1.58             1.97       -19.4           1.91        -16.9
ss_hot   0.0         4.82  0.562        6.74             7.04       -4.4            5.83        +15.6
ss_hot   -3.0        4.82  0.314        3.22             3.43       -6.2            3.25        -1.2
ss_hot   -6.0        4.82  0.160        1.61             1.68       -4.1            1.66        -2.8
ff_hot   0.0         3.34  0.390        7.40             6.34       +16.7           5.84        +26.7
ff_hot   -3.0        3.34  0.184        3.88             2.80       +38.4           2.75        +40.8
ff_hot   -6.0        3.34  0.066        1.77             0.99       +78.2           0.99        +78.6
=======  ==========  ====  ===========  ===============  =========  ==============  ==========  ===============

The same with the Norton injection A, fitted with the cascode's admittance y to the locked bench's three channels (residual is the fit's largest miss):

=======  ==========  ======  ======  =============  =======  =========  ==============  ==========  ===============
corner   drive (dB)  A (mA)  y (mS)  residual (uA)  A/I_osc  (4.7) (%)  from (4.7) (%)  r/(2Q) (%)  from r/(2Q) (%)
=======  ==========  ======  ======  =============  =======  =========  ==============  ==========  ===============
tt       0.0         1.014   0.213   3.0            0.641    9.16       -28.2           7.04        -6.4
tt       -3.0        0.616   0.225   2.9            0.368    4.35       -28.6           4.04        -23.2
tt       -6.0        0.344   0.232   3.4            0.200    2.24       -29.6           2.19        -28.1
ss_cold  0.0         1.049   0.077   3.6            0.831    11.77      -50.5           6.55        -11.0
ss_cold  -3.0        0.682   0.084   3.4            0.503    4.58       -33.0           3.96        -22.5
ss_cold  -6.0        0.401   0.089   3.6            0.281    2.30       -31.2           2.21        -28.3
ss_hot   0.0         0.928   0.088   4.0            0.599    7.75       -13.1           6.21        +8.5
ss_hot   -3.0        0.561   0.093   3.7            0.347    3.84       -16.2           3.60        -10.6
ss_hot   -6.0        0.311   0.097   3.1            0.190    2.00       -19.6           1.97        -18.1
ff_hot   0.0         0.972   0.468   2.3            0.519    9.09       -18.6           7.77        -4.8
ff_hot   -3.0        0.566   0.483   2.3            0.294    4.61       -16.0           4.41        -12.1
ff_hot   -6.0        0.308   0.491   3.0            0.161    2.44       -27.4           2.41        -26.5
=======  ==========  ======  ======  =============  =======  =========  ==============  ==========  ===============

At the nominal drive of 150 mV peak per side:

- At tt (Q 4.55, I\_inj/I\_osc 0.554) the transistors lock over 6.58 %, between the two, and follow r/(2Q). r/(2Q) gives 6.08 % (+8.2 %) and (4.7) 7.31 % (-9.9 %), 1.201 times r/(2Q). With the Norton injection (A/I\_osc 0.641) they lie below both and follow r/(2Q), at -6.4 % from r/(2Q) and -28.2 % from (4.7).
- At ss\_cold (Q 6.35, I\_inj/I\_osc 0.786) the transistors lock over 5.82 %, below both, and follow r/(2Q). r/(2Q) gives 6.19 % (-5.9 %) and (4.7) 10.01 % (-41.8 %), 1.617 times r/(2Q). With the Norton injection (A/I\_osc 0.831) they lie below both and follow r/(2Q), at -11.0 % from r/(2Q) and -50.5 % from (4.7).
- At ss\_hot (Q 4.82, I\_inj/I\_osc 0.562) the transistors lock over 6.74 %, between the two, and follow equation (4.7). r/(2Q) gives 5.83 % (+15.6 %) and (4.7) 7.04 % (-4.4 %), 1.209 times r/(2Q). With the Norton injection (A/I\_osc 0.599) they lie between the two and follow r/(2Q), at +8.5 % from r/(2Q) and -13.1 % from (4.7).
- At ff\_hot (Q 3.34, I\_inj/I\_osc 0.390) the transistors lock over 7.40 %, above both, and follow equation (4.7). r/(2Q) gives 5.84 % (+26.7 %) and (4.7) 6.34 % (+16.7 %), 1.086 times r/(2Q). With the Norton injection (A/I\_osc 0.519) they lie below both and follow r/(2Q), at -4.8 % from r/(2Q) and -18.6 % from (4.7).

.. drive sweep end

The drive curve among the main curves shows the same runs. Its upper panel is the swing at 1.22 GHz in, and the lower one the single-sided range of each corner, with equation (4.7) (dashed) and r/(2Q) (dotted) at that corner's Q and the locked bench's I_inj/I_osc.

The runs record 318e022 "with local changes". The changed files were documents, the README and the script and bench of ``make envelope``, which the sweep does not read.

Comparison
~~~~~~~~~~

Equation (4.7) sets the injection against the oscillator's current where both drive the same tank, so its ratio is that of the tank voltages the two would build, r = R I_inj / A0. The pair drives v1 and M1 drives v2, and M1's drain current builds more of v1 - v2 per milliampere than the pair's. A0 / R, the current into v1 that would hold the free-running amplitude, is 1.15 to 1.28 times M1's drain current at the carrier (model bench of the release run on 318e022, i_osc_tank_ma against i_osc_ma). The locked bench's I_inj/I_osc therefore overstates r, most at ss_cold (0.786 against 0.578). The model bench of the release run gives r from its own block runs (I_inj into v1 held at vdd, R and Q from the pair's response of the pi network, A0 from the free run), and at the nominal drive:

.. list-table::
   :header-rows: 1

   * - corner
     - r = R I_inj / A0
     - transistors (%)
     - (4.7) (%)
     - from (4.7) (%)
     - r/(2Q) (%)
     - from r/(2Q) (%)
   * - tt
     - 0.473
     - 6.61
     - 5.89
     - +12.1
     - 5.19
     - +27.2
   * - ss_cold
     - 0.578
     - 5.83
     - 5.58
     - +4.5
     - 4.55
     - +28.1
   * - ss_hot
     - 0.504
     - 6.77
     - 6.05
     - +11.8
     - 5.23
     - +29.5
   * - ff_hot
     - 0.417
     - 7.40
     - 6.87
     - +7.7
     - 6.24
     - +18.5

With r referred to the tank, the transistors lie 5 to 12 % above equation (4.7) at every corner and 19 to 30 % above r/(2Q). The amplitude is soft, as (4.7) assumes. The model bench's shunted free runs show it directly: M1's in-phase current stays nearly flat as the amplitude is pulled down to half of A0, with a stiffness -d ln G / d ln A at A0 of 0.76 to 1.07, where a held current gives 1 and a held amplitude much more. The transistors' edges at the model bench's 2.5 MHz resolution differ from the lock bench's by up to 0.04 points.

Equation (4.7) describes the edge of Adler's slow phase slip. None of the transistors' edges ends that way: beyond each, at every corner, the oscillator's own tone returns 160 to 204 MHz from a carrier whose phase holds (what ends each lock edge). That the transistors lie above (4.7) at every corner is consistent with that, since the lock then holds until the locked amplitude no longer suppresses the own tone, but neither expression predicts where that happens.

With the locked bench's ratio the picture is mixed. At tt and ss_cold the transistors then sit near r/(2Q) (+8.2 and -5.9 %) and below (4.7) (-9.9 and -41.8 %), at ss_hot between the two and at ff_hot above both. The Norton injection A (the injection with v1 held, as in the model bench) is within 1 % of the model bench's I_inj at tt (1.014 against 1.022 mA), but the sweep's I_osc is still M1's drain current, so the Norton table shares the overstated ratio. The cascode's own current in lock fits i = A + y v1 within 2 to 4 uA at every corner and level, with y from 0.08 mS (ss corners) to 0.49 mS (ff_hot), so the locked bench's I_inj is 5 % (ss_cold) to 25 % (ff_hot) below A at the nominal drive.

With less drive the factor sqrt(1 - r^2) tends to 1 and the two expressions come together, so the lower levels test the slope rather than the choice between them. The range roughly halves for every 3 dB of drive at every corner (6.58, 3.10 and 1.58 % at tt), while A falls by 3.7 to 4.7 dB for the first 3 dB and I_osc rises by 3 to 8 %. The range falls faster than A/I_osc, and we have not separated the causes.

At -6 dB the locked bench's 1.19 and 1.25 GHz channels do not lock at any corner, so its swing figure there (94 to 120 mV) is that of an unlocked output. The plot shows the swing of the 1.22 GHz channel, which locks at every level. A scratch run of 700 ns at 2.390 GHz out at tt and -6 dB on the earlier design (d02fd87), 7.5 MHz below its low edge then, stayed unlocked with the oscillator's own tone 0.8 dB above the forced one, so the lock bench's 250 ns runs do not cut the -6 dB range short.

For the specification only the band of 2.38 to 2.50 GHz counts. It is held at every corner down to -3 dB (2.361 to 2.513 GHz at tt, 2.366 to 2.516 GHz at ss_cold) and lost at every corner at -6 dB (2.394 to 2.470 GHz at tt), so the macro has between 3 and 6 dB of drive margin at every corner. The swing at 1.22 GHz in falls by 0.34 (ss_cold) to 0.97 dB (ff_hot) for 3 dB less drive, as in the drive bench of the sign-off, and by 0.68 to 1.86 dB for 6 dB less.

Earlier runs
~~~~~~~~~~~~

A first sweep on a3ab125 gave the same lock and locked figures. It took the loaded Q of every corner at code 10, which only tt uses. At the other corners that Q was 3 to 7 % off the Q of the trimmed code (5.95 against 6.35 at ss_cold, 4.49 against 4.83 at ss_hot and 3.44 against 3.33 at ff_hot), so the sweep now runs the pi network at the trimmed code. A second sweep on e320851 ran the pi network at all four codes and was stopped. Its pi_network_00 run at ff_hot failed in the bench's own pole fit of Z at v1 without C_CM, which peaked at the edge of the AC band (1.5 GHz). No corner trims to code 00, and the Q of (v1 - v2)/i(v1) does not use that fit.

Not done
~~~~~~~~

- The loaded Q is that of the tank at rest (AC runs at the operating point with no drive), not of the tank in lock.
- The currents were read at 1.22 GHz in only, near the middle of each range, and not at its edges.
- I_osc was not corrected for M1's own admittance.
- No level below -6 dB was run, and the sweep ran at the four sign-off corners only, without mismatch or the crossings.
