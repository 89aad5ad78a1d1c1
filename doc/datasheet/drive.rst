The push-push pair injects a current I_inj at twice the input frequency into v1, while M1 supplies the oscillator's own current I_osc. The locking range widens as I_inj grows against I_osc. "Frequency generation for millimeter-wave applications in CMOS technology" (section 4.3, equation (4.7)) gives the single-sided locking range of this doubler as

.. math::

   \frac{\Delta\omega}{\omega_0} = \frac{1}{2Q} \, \frac{I_{inj}/I_{osc}}{\sqrt{1 - (I_{inj}/I_{osc})^2}}

where Q is the loaded Q of the pi network (ω0RC). The expression has a value only for I_inj/I_osc below 1. With the nominal drive of 150 mV peak per side, the macro runs at I_inj/I_osc of 1.46 at tt, so we lowered the drive in 3 dB steps to bring the ratio below 1 and compared the expression with the transistors there.

Method
~~~~~~

- Five drive levels at tt (1.8 V, 27 C): 150, 106, 75, 53 and 37.5 mV peak per side (0 to -12 dB), each side behind its 50 ohm as in every bench.
- The lock bench trims the band code with no drive, then bisects each edge of the locking range between the free-running frequency and 2.20 or 2.70 GHz. The single-sided range is half the range over its middle, (f_high - f_low)/(f_high + f_low).
- The locked bench gives I_inj and I_osc, the components at twice the input frequency of the cascode's and M1's drain currents, with 1.22 GHz in. It also prints whether that channel locked.
- Every figure comes from the extracted core, with the other blocks as schematics, junction areas and estimated routing.

Every level chose band code 10, which free-runs at 2.471 GHz in the trim. The currents are therefore read 1.3 % below the free-running frequency, not at the middle of the range.

Running
~~~~~~~

``make drive-sweep LOADED_Q=... Q_FROM=...`` runs ``python3 -m sasilo.drivesweep``. sweeps/drive.toml includes the sign-off configuration and adds a lock and a locked bench for each level (lock_3db and locked_3db for -3 dB), which pass the level to python/sasilo/bench.py as ``--drive``. The script runs each with ``signoff sim sweeps/drive.toml BENCH --corner tt --samples 0 -j 1 --out build/signoff/drive/BENCH``, two at a time, and keeps each run's output and record (command, times, exit status, commit) in build/sweeps/drive/. It then writes build/sweeps/drive.csv, the table below and doc/plots/drive_sweep.png. A run that exits non-zero, or whose log lacks a figure or holds one that is not a finite number, is kept as failed with its reason, and the script exits non-zero. ``--collect`` tabulates the runs already in build/ without simulating.

The sweep is not part of CI. The ten runs took 31.5 minutes at two at a time in the first sweep and 44 minutes beside a sign-off run.

Results
~~~~~~~

.. drive sweep begin

Written by python/sasilo/drivesweep.py from build/sweeps/drive.csv, so it is not edited by hand.
Each level is ``signoff sim sweeps/drive.toml BENCH --corner tt --samples 0 -j 1`` for its lock and locked benches, on f8efd16, from 2026-12-21 03:51:39 UTC to 2026-12-21 04:35:50 UTC, with sasilo_core extracted and sasilo_inbias, sasilo_bias, sasilo_buf as schematics, as signoff reports.
Tabulated by ``python3 -m sasilo.drivesweep --q 7.41 --q-from "loaded Q of (v1 - v2) / i(v1) with M1 taken out on four nodes, from the model bench at tt on f8efd16" --jobs 2`` on 2026-12-21 04:35:50 UTC.
Equation (4.7) is evaluated at a loaded Q of 7.41 (loaded Q of (v1 - v2) / i(v1) with M1 taken out on four nodes, from the model bench at tt on f8efd16). Implied Q is the Q at which it gives the measured range.

===============  ==========  =========  ==========  ================  ==========  ==========  ===========  ===================  ===========  ======
drive (mV peak)  level (dB)  low (GHz)  high (GHz)  single-sided (%)  I_inj (mA)  I_osc (mA)  I_inj/I_osc  (4.7) at Q 7.41 (%)  implied Q    status
===============  ==========  =========  ==========  ================  ==========  ==========  ===========  ===================  ===========  ======
150              0.0         2.230      2.693       9.41              0.945       0.648       1.459        no value             no value     ok
106              -3.0        2.285      2.650       7.40              0.582       0.654       0.889        13.08                13.09        ok
75               -6.0        2.357      2.582       4.56              0.343       0.668       0.514        4.04                 6.57         ok
53               -9.0        2.429      2.514       1.73              0.215       0.639       0.336        2.41                 10.34        ok
37.5             -12.0       2.450      2.492       0.86              0.110       0.227       0.486        not in lock          not in lock  ok [1]
===============  ==========  =========  ==========  ================  ==========  ==========  ===========  ===================  ===========  ======

1. not locked at 1.22 GHz in, so the currents are not those of lock

.. drive sweep end

All ten runs exited 0 and printed every figure. A first sweep on the same design before this commit gave the same figures. The nominal level gave the same range (2.230 to 2.693 GHz, 9.41 %) and ratio (1.46) as the sign-off run at tt.

.. image:: plots/drive_sweep.png

The plot shows the same runs, and the curve is equation (4.7) at the Q in the table's heading.

Comparison
~~~~~~~~~~

- At the nominal drive I_inj/I_osc is 1.46, and equation (4.7) has no value. The transistors lock over 9.41 %.
- The ratio falls faster than the drive. I_inj drops by 4.1 to 4.6 dB for every 3 dB of drive, while I_osc stays between 0.64 and 0.67 mA in lock. The ratio is below 1 from -3 dB on (0.89, 0.51 and 0.34 at -3, -6 and -9 dB).
- Below 1 the expression does not follow the transistors with any single Q. With the loaded Q of 7.41 from the AC runs of the tank it gives 13.08, 4.04 and 2.41 % at -3, -6 and -9 dB against the measured 7.40, 4.56 and 1.73 %. The Q at which it gives the measured range is 13.1, 6.6 and 10.3.
- The expression rises without bound as the ratio nears 1. The transistors show no such rise between 0.89 and 1.46 (7.40 and 9.41 %), though no level fell between the two.
- At -12 dB the range is 2.450 to 2.492 GHz, which does not hold 2.44 GHz. The locked bench's 1.22 GHz channel did not lock, so its currents are not those of lock and the level has no point on the plot.

We have not separated the causes of the disagreement. The expression takes the range as symmetric about the free-running frequency, a tank driven by two currents of fixed size, and I_osc in phase with v1. In this macro the amplitude is voltage-limited (see the README's operating point), and the currents are read at one frequency that lies near the lower edge at -9 dB (2.429 GHz).

For the specification only the band of 2.38 to 2.50 GHz counts. It is held at tt down to -6 dB (2.357 to 2.582 GHz) and lost at -9 dB (2.429 to 2.514 GHz), so the macro has between 6 and 9 dB of drive margin at tt.

Not done
~~~~~~~~

- The loaded Q is that of the tank at rest (AC runs at the operating point with M1's current taken out), not of the tank in oscillation.
- The currents were not read at the middle of each range, and not at -12 dB in lock.
- The sweep ran at tt only.
