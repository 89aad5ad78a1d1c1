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

The sweep is not part of CI. The run below was ``make drive-sweep`` on d02fd87, started at Mon Dec 21 19:03:12 UTC 2026 (``date``). Under ``/usr/bin/time -v`` it took 20.2 minutes and 58.5 CPU-minutes of user and system time, three runs at a time on an 8-core machine that was also running other work.

Results
~~~~~~~

.. drive sweep begin

Written by python/sasilo/drivesweep.py from build/sweeps/drive.csv, so it is not edited by hand.

The sweep made 28 runs of ``signoff sim``. Each lock and locked bench ran as ``signoff sim sweeps/drive.toml BENCH --corner CORNER --samples 0 -j 1 --out build/signoff/drive/CORNER/BENCH``, and the pi network of the band code that the trim chose at each corner as ``signoff sim sweeps/tank.toml pi_network_CODE --corner CORNER --samples 0 -j 1 --out build/signoff/tank/pi_network_CODE_CORNER``. Each exited 0. The runs were made on d02fd87 from 2026-12-21 19:03:12 UTC to 2026-12-21 19:23:06 UTC (19.9 minutes) and took 58.2 CPU-minutes of user and system time. Signoff reports sasilo_core extracted and sasilo_inbias, sasilo_bias, sasilo_buf as schematics in every run. Tabulated by ``python3 -m sasilo.drivesweep --jobs 3`` on 2026-12-21 19:23:21 UTC.

The loaded Q is the pole of (v1 - v2) / i(v1) with C_CM in place and M1 taken out on four nodes, from the pi-network bench of the band code that the trim chose at that corner:

- tt, code 10: Q 4.552, pole at 2.4311 GHz, peak 422 ohm, from ``signoff sim sweeps/tank.toml pi_network_10 --corner tt --samples 0 -j 1 --out build/signoff/tank/pi_network_10_tt`` (bench run 2026-12-21 19:22 UTC on d02fd87 with uncommitted changes).
- ss\_cold, code 01: Q 6.351, pole at 2.4545 GHz, peak 588 ohm, from ``signoff sim sweeps/tank.toml pi_network_01 --corner ss_cold --samples 0 -j 1 --out build/signoff/tank/pi_network_01_ss_cold`` (bench run 2026-12-21 19:22 UTC on d02fd87 with uncommitted changes).
- ss\_hot, code 01: Q 4.827, pole at 2.4550 GHz, peak 450 ohm, from ``signoff sim sweeps/tank.toml pi_network_01 --corner ss_hot --samples 0 -j 1 --out build/signoff/tank/pi_network_01_ss_hot`` (bench run 2026-12-21 19:22 UTC on d02fd87 with uncommitted changes).
- ff\_hot, code 11: Q 3.332, pole at 2.4165 GHz, peak 311 ohm, from ``signoff sim sweeps/tank.toml pi_network_11 --corner ff_hot --samples 0 -j 1 --out build/signoff/tank/pi_network_11_ff_hot`` (bench run 2026-12-21 19:23 UTC on d02fd87 with uncommitted changes).

=======  ==========  ====  ========  =========  ==========  ================  ==========  ==========  ===========  ==========  ===============  ======
corner   drive (dB)  code  f0 (GHz)  low (GHz)  high (GHz)  single-sided (%)  I_inj (mA)  I_osc (mA)  I_inj/I_osc  swing (mV)  swing 1.22 (mV)  status
=======  ==========  ====  ========  =========  ==========  ================  ==========  ==========  ===========  ==========  ===============  ======
tt       0.0         10    2.434     2.291      2.602       6.34              0.877       1.585       0.553        415.1       453.1            ok
tt       -3.0        10    2.434     2.365      2.519       3.15              0.486       1.682       0.289        369.5       426.6            ok
tt       -6.0        10    2.434     2.398      2.476       1.60              0.223       1.737       0.128        116.1       402.6            ok [1]
ss_cold  0.0         01    2.435     2.306      2.588       5.76              0.992       1.265       0.784        394.9       431.6            ok
ss_cold  -3.0        01    2.435     2.372      2.517       2.96              0.624       1.356       0.460        369.5       415.6            ok
ss_cold  -6.0        01    2.435     2.398      2.476       1.61              0.344       1.431       0.241        116.2       400.6            ok [2]
ss_hot   0.0         01    2.439     2.286      2.602       6.46              0.870       1.559       0.558        389.4       422.3            ok
ss_hot   -3.0        01    2.439     2.368      2.520       3.10              0.507       1.635       0.310        346.2       395.6            ok
ss_hot   -6.0        01    2.439     2.401      2.476       1.53              0.262       1.669       0.157        116.8       371.2            ok [3]
ff_hot   0.0         11    2.443     2.283      2.632       7.09              0.733       1.889       0.388        405.3       440.4            ok
ff_hot   -3.0        11    2.443     2.367      2.549       3.70              0.362       1.951       0.186        346.7       395.5            ok
ff_hot   -6.0        11    2.443     2.401      2.489       1.81              0.153       1.959       0.078        132.8       359.3            ok [4]
=======  ==========  ====  ========  =========  ==========  ================  ==========  ==========  ===========  ==========  ===============  ======

1. tt, -6.0 dB: not every channel of the locked bench locked, so its worst swing may be of an unlocked output
2. ss\_cold, -6.0 dB: not every channel of the locked bench locked, so its worst swing may be of an unlocked output
3. ss\_hot, -6.0 dB: not every channel of the locked bench locked, so its worst swing may be of an unlocked output
4. ff\_hot, -6.0 dB: not every channel of the locked bench locked, so its worst swing may be of an unlocked output

The transistors' range against the two expressions with the locked bench's I_inj/I_osc, each deviation in percent of the expression:

=======  ==========  ====  ===========  ===============  =========  ==============  ==========  ===============
corner   drive (dB)  Q     I_inj/I_osc  transistors (%)  (4.7) (%)  from (4.7) (%)  r/(2Q) (%)  from r/(2Q) (%)
=======  ==========  ====  ===========  ===============  =========  ==============  ==========  ===============
tt       0.0         4.55  0.553        6.34             7.29       -13.0           6.08        +4.4
tt       -3.0        4.55  0.289        3.15             3.31       -4.8            3.17        -0.6
tt       -6.0        4.55  0.128        1.60             1.42       +12.7           1.41        +13.7
ss_cold  0.0         6.35  0.784        5.76             9.96       -42.2           6.18        -6.8
ss_cold  -3.0        6.35  0.460        2.96             4.08       -27.5           3.62        -18.4
ss_cold  -6.0        6.35  0.241        1.61             1.95       -17.6           1.89        -15.2
ss_hot   0.0         4.83  0.558        6.46             6.97       -7.3            5.78        +11.8
ss_hot   -3.0        4.83  0.310        3.10             3.38       -8.1            3.21        -3.3
ss_hot   -6.0        4.83  0.157        1.53             1.65       -7.1            1.63        -5.9
ff_hot   0.0         3.33  0.388        7.09             6.31       +12.3           5.82        +21.9
ff_hot   -3.0        3.33  0.186        3.70             2.83       +30.4           2.79        +32.7
ff_hot   -6.0        3.33  0.078        1.81             1.17       +54.3           1.17        +54.8
=======  ==========  ====  ===========  ===============  =========  ==============  ==========  ===============

The same with the Norton injection A, fitted with the cascode's admittance y to the locked bench's three channels (residual is the fit's largest miss):

=======  ==========  ======  ======  =============  =======  =========  ==============  ==========  ===============
corner   drive (dB)  A (mA)  y (mS)  residual (uA)  A/I_osc  (4.7) (%)  from (4.7) (%)  r/(2Q) (%)  from r/(2Q) (%)
=======  ==========  ======  ======  =============  =======  =========  ==============  ==========  ===============
tt       0.0         1.015   0.214   2.9            0.640    9.15       -30.7           7.03        -9.8
tt       -3.0        0.616   0.226   2.8            0.366    4.32       -27.0           4.02        -21.6
tt       -6.0        0.344   0.232   3.1            0.198    2.22       -27.7           2.17        -26.2
ss_cold  0.0         1.049   0.077   3.6            0.830    11.70      -50.8           6.53        -11.9
ss_cold  -3.0        0.682   0.084   3.4            0.503    4.58       -35.5           3.96        -25.3
ss_cold  -6.0        0.401   0.090   3.7            0.280    2.30       -30.0           2.21        -27.1
ss_hot   0.0         0.928   0.089   4.0            0.595    7.67       -15.8           6.17        +4.8
ss_hot   -3.0        0.561   0.094   3.8            0.343    3.78       -17.9           3.55        -12.6
ss_hot   -6.0        0.311   0.098   2.9            0.186    1.97       -22.2           1.93        -20.8
ff_hot   0.0         0.972   0.471   2.2            0.515    9.01       -21.3           7.72        -8.2
ff_hot   -3.0        0.566   0.485   2.1            0.290    4.55       -18.8           4.35        -15.1
ff_hot   -6.0        0.309   0.492   2.8            0.158    2.39       -24.4           2.36        -23.5
=======  ==========  ======  ======  =============  =======  =========  ==============  ==========  ===============

At the nominal drive of 150 mV peak per side:

- At tt (Q 4.55, I\_inj/I\_osc 0.553) the transistors lock over 6.34 %, between the two, and follow r/(2Q). r/(2Q) gives 6.08 % (+4.4 %) and (4.7) 7.29 % (-13.0 %), 1.200 times r/(2Q). With the Norton injection (A/I\_osc 0.640) they lie below both and follow r/(2Q), at -9.8 % from r/(2Q) and -30.7 % from (4.7).
- At ss\_cold (Q 6.35, I\_inj/I\_osc 0.784) the transistors lock over 5.76 %, below both, and follow r/(2Q). r/(2Q) gives 6.18 % (-6.8 %) and (4.7) 9.96 % (-42.2 %), 1.612 times r/(2Q). With the Norton injection (A/I\_osc 0.830) they lie below both and follow r/(2Q), at -11.9 % from r/(2Q) and -50.8 % from (4.7).
- At ss\_hot (Q 4.83, I\_inj/I\_osc 0.558) the transistors lock over 6.46 %, between the two, and follow equation (4.7). r/(2Q) gives 5.78 % (+11.8 %) and (4.7) 6.97 % (-7.3 %), 1.205 times r/(2Q). With the Norton injection (A/I\_osc 0.595) they lie between the two and follow r/(2Q), at +4.8 % from r/(2Q) and -15.8 % from (4.7).
- At ff\_hot (Q 3.33, I\_inj/I\_osc 0.388) the transistors lock over 7.09 %, above both, and follow equation (4.7). r/(2Q) gives 5.82 % (+21.9 %) and (4.7) 6.31 % (+12.3 %), 1.085 times r/(2Q). With the Norton injection (A/I\_osc 0.515) they lie below both and follow r/(2Q), at -8.2 % from r/(2Q) and -21.3 % from (4.7).

.. drive sweep end

The drive curve among the main curves shows the same runs. Its upper panel is the swing at 1.22 GHz in, and the lower one the single-sided range of each corner, with equation (4.7) (dashed) and r/(2Q) (dotted) at that corner's Q and the locked bench's I_inj/I_osc.

The pi-network benches record d02fd87 "with uncommitted changes". The uncommitted files were this document and the README, which the sweep does not read.

Comparison
~~~~~~~~~~

Equation (4.7) sets the injection against the oscillator's current where both drive the same tank, so its ratio is that of the tank voltages the two would build, r = R I_inj / A0. The pair drives v1 and M1 drives v2, and M1's drain current builds more of v1 - v2 per milliampere than the pair's. A0 / R, the current into v1 that would hold the free-running amplitude, is 1.14 to 1.28 times M1's drain current at the carrier (model bench of the release run, i_osc_tank_ma against i_osc_ma). The locked bench's I_inj/I_osc therefore overstates r, most at ss_cold (0.784 against 0.575). The model bench of the release run gives r from its own block runs (I_inj into v1 held at vdd, R from the pi network, A0 from the free run), and at the nominal drive:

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
     - 0.466
     - 6.38
     - 5.78
     - +10.4
     - 5.12
     - +24.7
   * - ss_cold
     - 0.575
     - 5.77
     - 5.53
     - +4.4
     - 4.52
     - +27.5
   * - ss_hot
     - 0.492
     - 6.55
     - 5.86
     - +11.7
     - 5.10
     - +28.3
   * - ff_hot
     - 0.405
     - 7.17
     - 6.64
     - +7.9
     - 6.07
     - +18.0

With r referred to the tank, the transistors follow equation (4.7) at every corner, 4 to 12 % above it, and lie 18 to 28 % above r/(2Q). The amplitude is soft, as (4.7) assumes. The model bench's shunted free runs show it directly: M1's in-phase current stays nearly flat as the amplitude is pulled down to half of A0, with a stiffness -d ln G / d ln A at A0 of 0.79 to 1.14, where a held current gives 1 and a held amplitude much more. At ss_cold v1 - v2 does meet a voltage limit above A0, but the lock edges lie below A0 (about 0.6 to 0.7 A0 on the transistors), where the limit plays no part. The transistors' edges at the model bench's 2.5 MHz resolution differ from the lock bench's by up to 0.09 points.

With the locked bench's ratio the picture is mixed. At tt and ss_cold the transistors then sit near r/(2Q) (+4.4 and -6.8 %) and below (4.7) (-13.0 and -42.2 %), at ss_hot between the two and at ff_hot above both. The Norton injection A (the injection with v1 held, as in the model bench) is within 1 % of the model bench's I_inj at tt (1.015 against 1.022 mA), but the sweep's I_osc is still M1's drain current, so the Norton table shares the overstated ratio. The cascode's own current in lock fits i = A + y v1 within 2 to 4 uA at every corner and level, with y from 0.08 mS (ss corners) to 0.49 mS (ff_hot), so the locked bench's I_inj is 6 % (ss_cold) to 33 % (ff_hot) below A at the nominal drive.

With less drive the factor sqrt(1 - r^2) tends to 1 and the two expressions come together, so the lower levels test the slope rather than the choice between them. The range roughly halves for every 3 dB of drive at every corner (6.34, 3.15 and 1.60 % at tt), while A falls by 3.7 to 4.7 dB for the first 3 dB and I_osc rises by 3 to 7 %. The range falls faster than A/I_osc, and we have not separated the causes.

At -6 dB the locked bench's 1.19 and 1.25 GHz channels do not lock at any corner, so its swing figure there (116 to 133 mV) is that of an unlocked output. The plot shows the swing of the 1.22 GHz channel, which locks at every level. A scratch run of 700 ns at 2.390 GHz out at tt and -6 dB, 7.5 MHz below the measured low edge, stayed unlocked with the oscillator's own tone 0.8 dB above the forced one, so the lock bench's 250 ns runs do not cut the -6 dB range short.

For the specification only the band of 2.38 to 2.50 GHz counts. It is held at every corner down to -3 dB (2.365 to 2.519 GHz at tt, 2.372 to 2.517 GHz at ss_cold) and lost at every corner at -6 dB (2.398 to 2.476 GHz at tt), so the macro has between 3 and 6 dB of drive margin at every corner. The swing at 1.22 GHz in falls by 0.33 (ss_cold) to 0.93 dB (ff_hot) for 3 dB less drive, as in the drive bench of the sign-off, and by 0.65 to 1.77 dB for 6 dB less.

Earlier runs
~~~~~~~~~~~~

A first sweep on a3ab125 gave the same lock and locked figures. It took the loaded Q of every corner at code 10, which only tt uses. At the other corners that Q was 3 to 7 % off the Q of the trimmed code (5.95 against 6.35 at ss_cold, 4.49 against 4.83 at ss_hot and 3.44 against 3.33 at ff_hot), so the sweep now runs the pi network at the trimmed code. A second sweep on e320851 ran the pi network at all four codes and was stopped. Its pi_network_00 run at ff_hot failed in the bench's own pole fit of Z at v1 without C_CM, which peaked at the edge of the AC band (1.5 GHz). No corner trims to code 00, and the Q of (v1 - v2)/i(v1) does not use that fit.

Not done
~~~~~~~~

- The loaded Q is that of the tank at rest (AC runs at the operating point with no drive), not of the tank in lock.
- The currents were read at 1.22 GHz in only, near the middle of each range, and not at its edges.
- I_osc was not corrected for M1's own admittance.
- No level below -6 dB was run, and the sweep ran at the four sign-off corners only, without mismatch or the crossings.
