Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete cases by hand, at the worst corner and with real loads, and reported only faults that they could show. A second reading of the plan added the wake-up case DR10. A reading of the drawn core added DR15 to DR18, DR24 and DR25, a reading of a proposed amplitude loop added DR19 to DR23, which led us to set the loop aside, a reading of the oscillator step and the model added DR31 and DR32, and a reading of the plan for the whole macro drawn added DR33, DR34 and DR37. Every fix below is in the circuits or the benches, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR1
     - A 50 um pair at 2 mA gives 0.6 to 0.9 mA at 2f_in against an I_osc of 2.7 mA, so the single-sided range is 2.3 to 3.2 % where 4.8 % is needed.
     - high
     - The pair runs near weak inversion (200 um each, 2.5 mA together, 6 uA/um), and M1's tail was lowered to 0.8 mA so that I_osc falls. I_inj/I_osc is measured in the locked circuit at every corner, from the drain currents of the cascode and of M1 at 2f_in.
     - lock bench at every corner; locked bench prints i_inj_ma, i_osc_ma and inj_ratio at every corner (the whole macro, not a block bench)
   * - DR2
     - With code 01 centred at typical, the cap-high corners leave 2.50 GHz 4.8 % above code 00.
     - high
     - The measured spread from ss to ff is 7.5 %, about two code steps of 3.6 %, so the codes sit near +7, +3, 0 and -4 % at typical. The slow corners land on code 01, typical on 10 and fast on 11, each within about 1 %.
     - freerun bench prints the frequency of every code at every corner; lock rows at every corner
   * - DR3
     - A fixed C_CM puts its common-mode null at 2.28 to 2.58 GHz over the MIM corners, and at ss with code 00 the outputs differ by about 1 dB.
     - high
     - The bank is split equally between v1 and v2, and each bit switches a MIM of twice the size on ct, so C_CM stays 2C plus the choke term at every code.
     - imbalance and phase rows at every corner and under mismatch
   * - DR4
     - Free runs of 100 ns from the enable edge end while the bias and the amplitude still move.
     - medium
     - Free runs last 200 ns from the enable edge and are read over the last 50 ns, with the amplitude steady within 1 dB. At ss_hot, the slowest corner, the bias comes up and the amplitude is steady about 90 ns after the edge (a free run of 300 ns at ss_hot read every 10 ns). Trims start from the operating point with en high and a current kick on v1, which settles within 10 ns, and run 100 ns.
     - freerun bench; pytest cases of a growing and a steady sine
   * - DR5
     - Pulling every mirror line to vss in power-down turns the pfet mirrors fully on, and followers held on leak into the DC-coupled loads.
     - high
     - Each gate line has its own switch to its own off rail. The followers are AC-coupled and their gate bias is pulled to vss.
     - idle bench at every corner, from a transient after an active spell, with the core branch printed apart; a planted fault pulls a pfet line to the wrong rail
   * - DR6
     - The swing budget left out the reference's spread and the droop at the lock edge, so ss_hot at 2.50 GHz fell to 220 to 264 mV.
     - high
     - The swing is checked at every corner over the three channels, with the real reference.
     - locked bench swing row at every corner
   * - DR7
     - M1 at 40 um had only 1.5 times the start-up gm at ss_hot with code 11.
     - medium
     - M1 is 70 um at about 11 uA/um (gm/ID near 14), sized for start-up at ss_hot with code 11 and the switch resistance.
     - startup row, all four codes at every corner
   * - DR8
     - The CPU budget left out the planted faults, so the 2-core time could not hold.
     - medium
     - Faults sit on short benches and never on a mismatch row: the wrong-rail fault on the idle bench, one short run per corner, and the pair's tail fault on the locked bench at tt alone.
     - CI time recorded in the README
   * - DR9
     - The pair's drains on v1 reach 2.34 V at ff_hot, beyond the 1.95 V that nfet_01v8 covers.
     - low
     - A common-gate nfet with its gate at vdd sits between the pair and v1.
     - locked bench prints vds_max_v at every corner, held to 1.95 V by the project's row vds_max
   * - DR10
     - At wake-up, the pair's gates (about 6.6 pF each) need 13 pC to reach their bias. A 50 uA replica slews that in 260 ns, more than the whole 250 ns limit.
     - high
     - The replica stack in sasilo_inbias runs at 0.5 mA, so slewing takes about 26 ns, and the gate-bias settling is budgeted apart from the reference. The case held: a wake run at tt (1.22 GHz in) with the plan's 50 uA replica settled the gate bias in 409 ns and the output in 136 ns, against 85 ns and 41 ns at 0.5 mA.
     - wake bench prints gate_settle_ns, held to 100 ns by the project's row gate_settle, and time_ns at every corner
   * - DR11
     - Lock was declared where the oscillator still ran free. At tt with code 10 and 2.31 GHz out, the output kept a tone at 2.525 GHz of -17.6 dBc beside the forced carrier, and at ff_hot with 2.32 GHz out a tone at 2.53 GHz of -8.6 dBc. The crossings followed the forced carrier, and the four 5 ns sub-windows of the phase test nulled the 200 MHz beat, so the lower lock edges were 20 to 30 MHz too low.
     - high
     - Lock now also needs every tone of outp - outn that is no harmonic of f_in to lie 40 dB below the carrier over the last 100 ns, from a Hann-windowed spectrum over whole input periods. The phase test runs over the same 100 ns. The lock bench at tt moved the lower edge from 2.284 to 2.315 GHz on the same circuit.
     - pytest cases with a forced carrier and a free tone 200 MHz away (the beat of the old sub-window), at 85 MHz, and at the three levels seen on the transistors, which read unlocked; a tone at twice and half the amplitude of -40 dBc; lock rows at every corner
   * - DR12
     - The device-voltage row held drain to source only, and M1's gate and drain swing in antiphase about the same DC. M1's gate-drain peak reached 1.98 V at ss_cold and 2.05 to 2.21 V at the cold crossings.
     - high
     - The project row terminal_voltage holds the magnitude of gate-source, gate-drain and drain-source of M1, the cascode, the pair and the followers, and the drain junction of every bank switch, to 1.95 V. The locked amplitude is voltage-limited: the trough of v2 stops at M1's source, which sits one effective Vgs below the resonator DC, so the amplitude follows M1's threshold and grows towards slow and cold. M1's tail was cut from 0.8 to 0.35 mA and the pair's from 2.5 to 2 mA, which lowers that Vgs, and M1's source bypass from 3.4 to 1.7 pF, because 3.4 pF made code 00 squeg at the lower current. The architecture is unchanged.
     - terminal_voltage row at every corner; the locked bench at the crossings
   * - DR13
     - The feedback loops (bias reference, follower bias buffer) were shown stable only in scratch runs.
     - medium
     - A stability bench breaks each loop in AC at the enabled operating point of the whole macro, with Tian's probe, and prints the worst phase margin. It found 50.4 degrees on the reference and 45 degrees on the follower bias buffer at hot crossings, so the reference's nulling resistor was lengthened and the buffer's sinks doubled. The worst loop now has 64.5 degrees at ff_hot (stability bench at the four corners).
     - stability row at every corner
   * - DR14
     - The band trim read each code over the last 40 ns of a 200 ns kicked run without testing that the amplitude had settled, so a slow or squegging code could win the trim.
     - low
     - The trim applies the free run's steadiness test (cycle amplitudes within 1 dB over the last 50 ns), and a code that fails it cannot be chosen.
     - pytest cases of the trim's choice with a growing and a squegging code, in both orders; trims at every corner
   * - DR15
     - The oscillator was weaker than its injection. I_inj/I_osc was 1.35 to 1.71 at the sign-off corners and up to 1.87 at the crossings, the chosen code free-ran at 130 to 185 mV at the output against 347 to 468 mV locked, and at tt the locked swing fell by 1.2 dB for 3 dB less drive. The ratio above 1 also put the transistors outside equation (4.7) and Adler's equation.
     - high
     - M1's tail rose from 0.35 to 1.0 mA with the pair kept at 2 mA, the reference's unit now rises with temperature (a branch that grows with temperature added to Vgs/R), and a 3.2 kohm poly shunt across the tank lowers the loaded Q so that the lock holds with less drive. The band plan was re-centred on the macro. I_inj/I_osc is 0.39 (ff_hot) to 0.78 (ss_cold), the locked swing falls by at most 0.93 dB (ff_hot) for 3 dB less drive, and the chosen code free-runs at 302 to 372 mV at the output against 389 to 415 mV locked.
     - project rows inj_ratio (locked bench, at most 0.9), swing_drive (at most 1 dB for 3 dB less drive at 1.22 GHz in) and lock_drive (all three channels with 3 dB less drive), at every corner in the sign-off run of .ci/run on a clean clone of 4479e2c; free-running and locked swing side by side in the README's per-corner table
   * - DR16
     - CI failed on a clean clone on another x86 host. The pi-network fit rejected C12 = -1.2e-30 F, the round-off of a zero element in that host's BLAS, as a negative capacitance, and the pytest case on the wrong inductors stopped there.
     - high
     - A fitted C_ct or C12 counts as negative only below 256 times the machine epsilon of the network's largest capacitance, about 1e-25 F here, so the round-off of a zero element passes with either sign and -1 fF still fails. Every comparison of floating results in the tests holds a tolerance with its reason beside it, or is exact by construction and says so.
     - pytest cases: a zero C12 or C_ct at -1e-30 F passes, at -1 fF or -1e-24 F fails, and node fits of a zero element with the last bit of every entry of Z moved, 16 draws, all pass (378 passed in .ci/run on a clean clone of 3703133; not run on another host)
   * - DR17
     - CI took 50 minutes on 8 cores, and a clean-clone sign-off took 3.6 CPU-hours, so .ci/run needs 110 minutes or more on a 2-core host against CI's 120. The model bench alone took 9 to 13 minutes a corner.
     - high
     - Each search stops at the resolution that its row needs, and each run is as long as the window that it reads plus the settling before it. Trims walk from code 10 towards 2.44 GHz for 100 ns a code. Lock runs keep their 250 ns, which the edges need, and each edge is found to 5 MHz in the lock bench and 2.5 MHz in the model bench, with the high edge searched from the low edge's mirror image and the model bench's low edge from the model's. Locked runs last 130 ns, wake-ups 300 ns and free runs 200 ns, the last two at the search step. Corners, samples, rows and faults are unchanged, and each bench still runs its own trim.
     - .ci/run on a clean clone of 3703133 with an empty HOME: 1.66 CPU-hours of user plus system time under /usr/bin/time and 18.8 minutes on 8 cores, with the CPU time of each bench from the sign-off's logs, in the README; pytest cases of the walking trim against the trim of every code, including a squegging code and frequencies out of order, and of the edge search's resolution and run count
   * - DR18
     - The terminal-voltage row read only the last window of the locked runs, so the wake-up from power-down, where the amplitude can peak before the bias settles, was not read.
     - medium
     - The wake bench prints terminal_max_v over the whole of each wake-up. Each device is read from the instant its drain current first reaches 10 % of its settled value, because before that it holds its power-down state, and at 1.98 V every off device has the supply across it. M1 is also printed on its own.
     - project row terminal_voltage_wake (at most 1.95 V) at every corner in the sign-off run of .ci/run on a clean clone of 4479e2c, and at every crossing in the crossings record; pytest cases of the counting rule, including a follower turning on at the supply
   * - DR19
     - M1's tail line also biases the follower tails and the feeds of both gate biases, so a loop that swings it 5:1 would starve the followers and drop the pair's gate bias by about 0.3 V.
     - high
     - The amplitude loop was set aside. A later loop would drive a gate line of its own.
     - no loop in the design
   * - DR20
     - With the amplitude held, the single-sided range falls from equation (4.7)'s r/(2Q sqrt(1 - r^2)) to r/(2Q), 40 % narrower at r = 0.8.
     - high
     - The loop was set aside. The range is budgeted between the two, the band plan was re-centred to within 1 % at the sign-off corners, and the lock rows run at the crossings.
     - lock rows at every corner; crossings record
   * - DR21
     - A loop that starts at its largest tail overstresses M1 until it acts, 2.13 to 2.21 V gate to drain at the slow cold crossing.
     - high
     - The loop was set aside, and the wake-up's terminal voltages are read over the whole run (DR18).
     - terminal_voltage_wake at every corner and crossing
   * - DR22
     - A detector whose hold capacitor sets the dominant pole releases in about 190 ns, which with the bias's 90 ns passes the 250 ns wake-up.
     - medium
     - The loop was set aside.
     - wake row at every corner
   * - DR23
     - A loop at rest at the start of a lock or locked run would still move the amplitude and the phase in the window that judges lock, and settled runs would cost about 350 ns each.
     - medium
     - The loop was set aside, and the CPU budget holds as in DR17.
     - CPU time of .ci/run in the README
   * - DR24
     - The inductor models held Q = 8 at every temperature, where the top metal's series resistance has a coefficient of 3.5e-3/K (Q about 10.5 at -40 C and 6.6 at 85 C). In a scratch run of a rebalanced design the coefficient narrowed ss_cold's range from 5.55 to 4.65 % and raised M1's worst terminal voltage there from 1.59 to 1.85 V.
     - high
     - models/inductors.spice gives each series resistance tc1 = 3.5e-3/K with Q = 8 at 27 C, and every row is judged with it. The datasheet states Q over temperature.
     - every row at every corner in the sign-off run of .ci/run on a clean clone of 4479e2c and at every crossing in the crossings record
   * - DR25
     - The model followed equation (4.7) where the transistors might not. In a scratch run of a rebalanced design it gave 6.01 % at ss_cold against the transistors' 4.67 %, near r/(2Q), the range of a held amplitude.
     - high
     - M1's limiter in the model is fitted to its in-phase fundamental from the free run and four runs shunted from v1 to v2, which reach down to about half of A0 at every corner. On this design the fit gives a stiffness at A0 of 0.79 to 1.14, near a held current rather than a held amplitude, and the transistors' range lies at or above equation (4.7) at every corner. On that design the model was within 3 % of the transistors at tt, ss_cold and ss_hot and 10.8 % wide at ff_hot, which DR31 took up.
     - the model row at every corner in the sign-off run; the drive sweep at the four corners against (4.7) and r/(2Q) (datasheet, drive)
   * - DR31
     - At ff_hot the low lock edge came with what read as a slow envelope oscillation with s1 moving, and the model, with no such state, was 10.8 % wider there. 1.7 pF on s1 is about 40 ohm at 2.3 GHz against M1's 1/gm of about 83 ohm, and M1's self-bias loop had been sized only against squegging (10 pF at 90 MHz, 3.4 pF at 110 MHz with M1 at 0.35 mA), never designed as a loop.
     - high
     - M1's source node is argued as a loop in the design notes. A step out of s1 shows its envelope mode at 60 to 230 MHz, whose damping falls with the bypass, and free runs squegged from start-up with 8.5 pF, where it falls below 0.26, while 5.1 pF (0.33) stayed steady. The bypass stays at 1.7 pF, with a damping of 0.67 to about 1 at every code and corner, because a larger one stiffens the amplitude and narrowed the range at three corners. A 10 ohm resistor in series with it acts at the carrier and damps the locked state near the edges (0.22 to 0.69 at ff_hot, 7 MHz inside the old low edge), and every corner's range widened. The slow oscillation was the own tone's 157 MHz beat, aliased by means over blocks of input periods, and every edge ends in the own tone returning. The model sums the network's responses to M1 and to the pair, and agrees within 8.7 % at every corner.
     - 500 ns free runs of every code at the four corners (freerun bench) and the nine crossings (crossings record); ``make envelope``; the model row at every corner; the datasheet's table of what ends each edge (``make edges``)
   * - DR32
     - The specification gives the inductors a Q of 8, and ours carry the top metal's coefficient (Q 10.5 at -40 C and 6.6 at 85 C), which widens the range at the hot corners and raises the swing at the cold ones against a flat 8. No run of the project showed every row with the specification's inductors.
     - medium
     - models/inductors.spice takes the series resistors' tc1 from the parameter inductor_tc1, whose default is the sign-off's 3.5e-3/K. crossings/flat_q.toml sets it to 0 at four corners with the sign-off corners' conditions. With Q held at 8 every row is met at the four corners but the model's agreement at ff_hot (11.1 %, the model narrower), which stands in signoff/pending.
     - ``make flat-q``, every sign-off bench at the four corners with a flat Q of 8 (crossings record, outside CI)
   * - DR33
     - Drawing the buffer moves the band. Its coupling MIMs put their met3 bottom plates on v1 and v2, which the MIM model leaves out, about 16 fF a node over field and more over lower metal, about 1.1 % of frequency, where tt's 2.50 GHz channel at 3 dB less drive had 12.6 MHz to spare. Magic extracts the followers' p-well over deep n-well only as an overlap.
     - high
     - Nothing below met3 lies under the coupling MIMs (a pytest case of layout/buf.py). The drawn buffer adds 31.6 fF a node, and the band was re-centred in the same change that gave the buffer its layout key. The followers' pw2dn junction is computed by layout/buf.py from the drawn well, less Magic's overlap, and written into cells/sasilo.spice by layout/estimates.py.
     - the freerun, lock and drive rows with every leaf extracted (sign-off run); the buffer's balance row with its planted met2 under v1's MIM; the estimates' pytest case that cells/sasilo.spice holds what the scripts give
   * - DR34
     - The wiring in series with M1's source bypass is seen by no bench: extraction is capacitance only, so the core's s1 track, the via stacks, xr_s1's contact heads and the route would add about as much again as the 10 ohm that M1's source node was designed with, and 20 ohm had taken swing_drive past 1 dB.
     - high
     - The s1 and s2 paths are drawn wide with via arrays, and xr_s1 has four licon rows a head. layout/core.py and layout/bias.py compute the resistance outside the resistor body from the drawn geometry and Magic's sheet and contact values, and cells/sasilo.spice carries it as named estimated resistors with the metal's temperature coefficient, with 0.5 ohm of floorplan estimate for the route. xr_s1's body was cut from 4.2 to 2.05 um, so that the whole stays near 10 ohm.
     - the bias block's series row (impedance into s1 at 2.3 GHz through the drawn block and its estimate) with its planted two-row heads; swing_drive at every corner (sign-off run)
   * - DR37
     - The leaves' own rows could not fail for a leaf that passes LVS: a DC row sees no bypass, a gain row with an ideal source hides the tank shunt, and a resistor drawn at the wrong length was taken to pass LVS.
     - medium
     - Each leaf's row measures what its drawing sets: the buffer from 250 ohm a node (capacitance on v1 and v2 and their balance, resistance across the tank, gain into the load with the junction), the input bias at 1.22 GHz from 50 ohm a side (amplitude, balance, settling after enable), the bias block (tail currents against the schematic, impedance into s1 at 2.3 GHz). signoff's netgen match does compare resistor lengths, to 1 %, so each resistor-length fault is planted as an LVS fault, and the buffer and bias block each also carry a slip that LVS misses, which their rows catch. The input bias block has none that moves its rows by a realistic amount, because its figures are set by device sizes and 4.3 pF of coupling a side.
     - each leaf's configuration (signoff/sasilo_buf.toml, signoff/sasilo_inbias.toml, signoff/sasilo_bias.toml) with its planted faults
