Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix. Figures name the run that showed them.

Core
----

- **Code 00 free-ran at 2.36 GHz instead of about 2.59 GHz.** The first C1 and C2 (15 x 15 um) were sized from the budget's 0.71 pF per node without the gate, drain and bank parasitics, which came to about 0.2 pF more. We cut C1 and C2 to about 12 um sides after a free run of each code at tt (core with ideal bias, scratch run).
- **The tank swung 0.95 V peak per node with drive at 1.6 mA in M1.** The tank impedance with Q = 8 inductors is higher than the budget's loaded 250 ohm, and the pair's DC current through the cascode adds to the swing. v2 then reached 2.7 V. We lowered M1's tail to 1.0 mA, which gives about 520 mV on the core and also raises I_inj/I_osc (locked bench at tt, i_inj_ma and i_osc_ma).
- **Each bank bit moved the frequency by 3.3 % instead of 4 %.** The off-state drain capacitance of each switch sits in series with its MIM and shrinks the step. The bank MIMs were enlarged by about 20 % in area (unit 6 x 6 um on v1 and v2).
- **With the real buffer in place, typical fell on code 01 instead of between 01 and 10.** The buffer adds 57 fF per node where the core runs had assumed 100 fF. C1 and C2 were trimmed down by 10 fF each (locked bench trim at tt).
- **At ss_hot the macro did not lock at 1.19 GHz in.** The MIM high corner and the slow devices put code 00 at 2.479 GHz, 3.6 % below typical, so the highest code was still 1.6 % above the centre and 2.38 GHz needed 4.1 % of pull (locked bench at ss_hot, trim frequencies 2.479, 2.379, 2.290 and 2.202 GHz). The measured spread from ss to ff is 7.5 %, about two code steps, so the band plan was moved up by 1.5 %. The slow corners now land on code 01, typical on code 10 and ff on code 11, each within about 1 % of 2.44 GHz. The plan's placement of typical midway between 01 and 10 was dropped for this reason.
- **M1 saw 2.05 V drain to source at ss_cold.** With drive, the injected current adds to the oscillator's, and v1 and v2 swung about 1 V peak about 1.6 V. M1's tail was lowered from 1.0 to 0.8 mA, which cut the worst drain-source voltage to 1.82 V and raised I_inj/I_osc to 0.54 to 0.80 over the corners (locked bench at each corner).
- **At ss_cold and ss_hot, code 11 free-ran with 18 % amplitude modulation at 90 MHz.** The 10 pF bypass on M1's source made the oscillator squeg: the self-bias on s1 and the amplitude chased each other through that capacitor. The free run's steadiness test caught it (freerun bench at ss_hot, started = 0 with a steady 25 ns peak-to-peak but 1.1 dB cycle to cycle). The bypass is now 3.4 pF, still 20 ohm at 2.3 GHz, and the same run is steady with no tone below 300 MHz.
- **M1's gate-drain voltage reached 2.21 V at the slow cold crossing with low passives and 1.98 V supply.** In lock the amplitude is voltage-limited: the trough of v2 stops near M1's source, one effective gate-source voltage below the resonator DC, and the trough of v1 near the cascode's source. That voltage follows the threshold, so the amplitude grows towards slow and cold, and the reference's current grows the same way (0.58 mA at ss_hot against 0.94 mA at that crossing for a 0.65 mA tail). Lowering the tail lowers the effective gate-source voltage. Locked bench at ss_lowrc_cold_hv, M1's worst terminal voltage: 2.21 V with a 0.65 mA tail, 2.13 V with the pair also at 2 mA, 2.06 V with a 0.5 mA tail, 1.83 V with 0.35 mA and the pair at 2 mA. The swing at ss_hot moved only from 418 to 385 mV over the same range, because the injected current sets most of it. M1 now runs at 0.35 mA and the pair at 2 mA. I_inj/I_osc is now above 1 at every corner, so the drive sets more of the locked swing than before.
- **With M1 at 0.35 mA, code 00 squegged at 110 MHz at ss_hot.** The spectrum of the free run showed sidebands at 110 MHz of -16.5 and -18 dBc, and the steadiness test failed. The self-bias on s1 charges its bypass through M1, and the lower current slowed that loop. The bypass is now 1.7 pF (40 ohm at 2.3 GHz), and every code starts and holds a steady amplitude at ss_hot and ss_cold (freerun bench). With M1 at 1.0 mA its source follows faster still. A 500 ns free run of every code at the four corners (scratch runs on 4479e2c) held a steady amplitude, with no tone within 600 MHz of the carrier above -52.8 dBc beyond 15 MHz from it, where the Hann window's skirt of the carrier itself sets the level.
- **The extracted core ran about 4 % below the schematic, one code step.** MIM bottom plates, the pair's drain strips (about 18 fF from the cascode source to v1) and Magic's plate-to-plate wiring capacitance over every MIM (about 4 % of each MIM) were not in the schematic. C1, C2 and each C_CM half were cut to 11.5, 12.4 and 20.05 um sides, which put code 10 at 2.443 GHz at tt in the core bench (extracted, 0.35 mA tail).
- **On the extracted core the output phase error reached -2.9 degrees at 2.38 GHz out at tt and -3.2 degrees at ff_hot, against about 0 at 2.50 GHz.** Away from the free-running frequency the pi network's transfer from v1 to v2 departs from 180 degrees, and the extraction had shifted the balance of C1 against C2, so the zero of the phase error sat near 2.48 GHz. C_CM does not move it (core bench at tt with C_CM 3 and 6 % larger: no change). Moving 21 fF from C1 to C2 centred it, -1.27, 0.11 and 1.28 degrees across the three channels in the core bench at tt, and the locked bench at tt then gave -2.25 degrees at worst.
- **C_CM is about 15 % larger than the value that balances the passive pi network at tt with code 10.** With the ct bank and the extracted wiring, C_ct is 2.07 pF against 1.79 pF, so the lossless common-mode null sits near 2.30 GHz instead of on the differential resonance at 2.475 GHz (pi-network run at tt, datasheet). The balance rows are met at every corner and under mismatch, so the capacitor was kept, and its comment in cells/sasilo_core.spice now says so. A balancing C_CM would shift the output phase error by about +3 degrees at every channel in the closed form, which is where to look first if the phase row tightens.
- **With M1 at 0.35 mA the oscillator was weaker than its injection.** I_inj/I_osc was 1.35 to 1.71 at the sign-off corners, the chosen code free-ran at 130 to 185 mV at the output against 347 to 468 mV locked, and the drive set most of the swing (sign-off run of 3703133). A first rebalance moved current from the pair to M1 (0.55 and 1.4 mA) and gave a ratio of 0.69 to 0.82, but with 3 dB less drive the macro lost 2.38 GHz at tt, ss_cold and ff_hot, and the swing at ff_hot fell by 2.1 dB (scratch locked runs at 0 and -3 dB at the four corners, with the inductors' temperature coefficient and the new reference). The lock range goes as the ratio over the loaded Q, and the swing's fall grows with the ratio, so the range was won back by a shunt loss instead (below). M1 now runs at 1.0 mA and the pair at 2 mA, and the ratio is 0.39 to 0.78 (locked bench in the sign-off run in .ci/run on 4479e2c).
- **The band plan sat 1 to 2 % above 2.44 GHz on the macro.** It had been centred on the core bench, whose estimated loads run 1.2 % low. Resizing C1, C2 and C_CM on the whole macro brought tt and ss within 0.8 %, but left ff_hot's code 11 1.1 % high while ss_cold's code 01 sat 0.8 % low, because the codes stepped 7.5 % over two codes against the 9 % from ss_cold to ff_hot (scratch free runs at the four corners). The bank was enlarged in steps. With both bits about 19 % larger in area, ff_hot's code 11 still sat 0.6 % high and tt and ss 0.5 to 0.7 % low, and with 3 dB less drive ff_hot held 2.38 GHz with only 5 MHz to spare (lock bench with `--drive 0.1061`). Bit 0 is now 40 % and bit 1 31 % larger in area than before, so that two steps of about 4.7 % cover the 9.5 % from ss_cold to ff_hot, and C1, C2 and C_CM were trimmed again. The chosen codes now free-run at 2.434 (tt), 2.434 (ss_cold), 2.439 (ss_hot) and 2.443 GHz (ff_hot), and the narrowest edge at 3 dB less drive keeps 7.7 MHz (sign-off run in .ci/run on 4479e2c, and the lock bench at -3 dB on the same design).
- **The locked swing at ff_hot fell by 1.15 dB for 3 dB less drive once the others held.** At ff_hot the amplitude is current-limited, so the injection adds to it in proportion to the ratio, while at the cold corners the amplitude is voltage-limited and the fall was 0.3 dB. A shunt of about 2.4 kohm across v1 and v2 lowers the loaded Q and widens the lock (ss_cold from 4.4 to 5.8 % single-sided, lock bench), and M1's current now rises towards hot with the reference (Bias). The shunt was first made by cutting the follower gate-bias resistors from 5 to 1.2 kohm, which load the tank through the coupling MIMs, but that took the follower bias buffer's phase margin down to 36.4 degrees at ff_hot (stability bench), so it is now a poly resistor of its own across v1 and v2 in the buffer block, with both ends at the resonator's DC. A swing's fall printed from a 1.22 GHz run that had not locked would have measured an unlocked output, so the drive bench now fails its swing figures where either 1.22 GHz run is unlocked, with pytest cases. With M1 at 21 units the fall is at most 0.93 dB, at ff_hot (drive bench in the sign-off run in .ci/run on 4479e2c).

M1's source node
----------------

M1's source s1 sits on its tail (21 units, 1.05 mA at tt) and a bypass to ground. M1 conducts over part of each cycle, so its mean current rises with the amplitude, and s1 rises until that mean equals the tail again. The tail is a current source, so it refills s1 but holds no voltage, and the node's only conductance at low frequency is M1's mean transconductance g_s. s1 therefore follows the amplitude with a time constant C_s / g_s and turns M1's gain down as it rises. Together with the tank's envelope, whose time constant is 2Q / w0 (about 0.9 ns at ss_cold), it is a second-order loop around the amplitude.

- **The envelope mode.** We measured the loop by a 50 uA current step out of s1 in a free run and fitted the decaying ring of v1 - v2. At ss_cold, code 10, with 1.7 pF and no series resistor the mode rings at 195 MHz with a damping ratio of 0.67. With 5.1 pF it rings at 155 MHz with 0.33, and with 6.8 pF at 135 MHz with 0.26. Its natural frequency goes roughly as 1 / sqrt(C_s), and the fall of its decay rate with 1 / C_s gives g_s of about 4 mS, so C_s / g_s is about 0.4 ns with 1.7 pF (scratch runs on 62ac752 with the bypass as a parameter).
- **Squegging.** A linearised two-state loop keeps a positive damping far beyond these capacitors, but the start-up transient is a large step. The 500 ns free runs stayed steady with 5.1 pF (damping 0.33) and squegged from start-up with 8.5 pF, where the damping is below the 0.26 measured with 6.8 pF. With 8.5 pF codes 10 and 11 at ss_cold held 1.3 and 7.7 dB of envelope ripple over the last 300 ns, and with 13.6 pF codes 01 and 10 at ss_hot held 2.5 and 5.8 dB, while 5.1 pF was steady everywhere (same scratch runs). We hold the mode's damping at 0.5 or more at every code and corner. With the final bypass and its series resistor it is 0.67 (ss_cold, code 11) to about 1, and the mode rings at 60 to 226 MHz where it rings at all (``make envelope`` on the circuit of 318e022, with the script of 89684b1), and every code holds within 1 dB over the last 200 ns of a 500 ns free run at the four corners and the nine crossings (freerun bench in the sign-off run and the crossings record).
- **The carrier on s1.** 1.7 pF is about 40 ohm at 2.3 GHz against M1's 1/gm of about 83 ohm, so s1 carries the carrier and degenerates M1. This makes the amplitude soft, and the soft amplitude is where the range comes from. A larger bypass holds s1 at the carrier and stiffens the amplitude. With 5.1 pF the single-sided range fell from 6.34 to 4.91 % at tt, from 5.76 to 4.32 % at ss_cold and from 6.46 to 4.92 % at ss_hot, and cutting M1's tail to 16 or 18 units won back only 0.3 points (lock bench at the four corners, scratch runs on 62ac752). Only ff_hot's low edge moved out, from 2.283 to 2.258 GHz.
- **At the lock edges.** Near the low edge the injection pulls the locked amplitude down, and the locked state's own mode loses its damping. At ff_hot, code 11, locked at 2.290 GHz out (7 MHz inside the edge) with 1.7 pF alone, v1 - v2 was 528 mV against 1,130 mV at 2.44 GHz, and a 10 uA step out of s1 rang at 135 MHz with a damping of 0.22, against 0.86 at 2.300 GHz and 0.81 at 2.44 GHz. A 50 uA step knocked it out of lock. Beyond the edge the oscillator's own tone returns about 157 MHz above the carrier while the carrier's phase holds, and s1 carries the beat at 12 mV. There is no slower envelope oscillation (Benches, the alias of that beat). The same holds at every edge of the final design (datasheet, what ends each lock edge).
- **The fix.** A resistor in series with the bypass acts at the carrier and leaves the envelope loop alone, because at 200 MHz the 1.7 pF is about 470 ohm. With 10 ohm the same run at 2.290 GHz locks at 627 mV, its mode rings at 85 MHz with a damping of 0.69, and ff_hot's low edge moves to 2.270 GHz. At ss_cold the envelope mode's damping stays at 0.63 to 0.64 for codes 10 and 11 with 20 ohm (step runs on 62ac752). 20 ohm widened every corner more (5.93 % at ss_cold to 7.68 % at ff_hot) but took the swing's fall at ff_hot for 3 dB less drive to 1.03 dB against the 1 dB of swing_drive, where 10 ohm gives 0.97 dB (lock and drive benches at the four corners, scratch runs on 62ac752 with an ideal resistor). With 20 ohm the model bench also stopped at ff_hot, because its heaviest shunt (4.5 times r_tank) left code 11 still growing at the end of its 100 ns free run. xr_s1 is a 20 by 4.2 um poly resistor of about 10 ohm.
- **The band plan.** The resistor lowers every code's free-running frequency by 0.1 to 0.3 %, so the chosen codes now free-run 0.14 to 0.42 % below 2.44 GHz. We did not re-centre. The lock ranges widened more at their low edges, and their middles sit at 2.438 to 2.452 GHz, so raising the codes would move the ranges up and take margin from 2.38 GHz at 3 dB less drive.

Bias
----

- **A classic Vgs/R reference with a pfet diode on the output leg did not fit at ss_cold.** The stack needed about 2 V from 1.62 V. The resistor current is now fed back through an nfet into the pfet mirror.
- **The reference loop oscillated with a 75 ns period.** Its loop gain is about 200 with only 0.8 pF on the sense node. A 1.8 pF Miller MIM with a poly nulling resistor across the sensing nfet makes the reference node the dominant pole.
- **The start-up kick either took 60 ns or let the loop fall back to zero current.** A 53 fF MIM on the start-up node now makes the kick fade over about 50 ns, and the loop starts every time.
- **The s2 gate line (about 6.5 pF) slewed for 70 ns from one 50 uA unit.** It is fed by two units.
- **Mirror outputs were 7 % low.** The diodes' drain voltages differed from those of the outputs. Poly drops in series with each diode now set its drain near the output's voltage.
- **Buffer pfets at L = 0.15 leaked 260 nA at ff_hot in power-down.** They are L = 0.25, which leaks 0.3 nA.
- **The bias block draws about 0.4 mA of its own at tt, twice the plan's 0.2 mA.** The reference, its start-up, the gate-line diodes and the replica feeds each take one or two units of 50 uA. We kept it, because the macro's power at tt is 13.5 mW against 18 mW (sign-off run, locked bench at 1.22 GHz in), and the diodes' currents set the gate lines' slew at wake-up.
- **The reference loop had 50.4 degrees of phase margin at ff_hot.** The 1.6 kohm nulling resistor only cancelled the right-half-plane zero of the Miller MIM. At 8 um (about 2.6 kohm) the zero lands in the left half-plane near the crossing, and the margin is 73.6 to 119 degrees at the sign-off corners, with crossings at 31 to 67 MHz (stability bench).
- **The ifb gate-line diode ran in triode at ss_hot and at fast nfets with slow pfets, hot.** The drop on xm14's drain scales with the nfet Vgs of the reference, while xm14's Vsg does not. At ss_hot this left 85 mV across xm14 and ifb 12 % high, and at fs_hot 51 mV, ifb 37 % high and xfb out of saturation. xdrop_fb is now 36 um long. xm14 keeps at least 0.28 V, ifb stays within -8 and +3 % of the unit, and xfb keeps at least 0.177 V (replica deck at eleven corners and crossings).

- **The reference's unit fell by 19 % from -40 to 85 C.** A Vgs/R current follows the nfet's threshold, so the tank's amplitude and M1's terminal voltages grew towards cold, where the inductors' Q is also highest. A second branch from ref, a resistor onto a wide diode in weak inversion, adds a current that grows with temperature. Narrowing the xm1 nfet alone towards its zero-coefficient bias only brought the fall to about 11 %. A first split of 14 uA of Vgs/R and 37 uA of the new branch held the unit within 5 % over temperature, but the swing at ff_hot still fell by 1.06 dB for 3 dB less drive (scratch drive bench, with M1 at 18 units and the shunt then made by the gate-bias resistors), so the Vgs/R part was cut to 6 uA and xm1 widened to 32 um. The unit now rises by 6 to 15 % from -40 to 85 C at each process corner, so M1 runs harder at the hot corners without more stress at the cold ones (op runs of the bias block at tt, ss and ff, three temperatures each; bias and stability benches at the four corners). The stability bench now reads the reference at xm1's drain, because xr1 carries only the Vgs/R part.

Input bias and output buffer
----------------------------

- **The pair's gates settled in 126 ns at ss_cold.** The replica node's 760 ohm counted twice in series with a 1.8 kohm Rg while charging 13 pF. Rg is now 1.2 kohm, Cc about 5.8 pF, and the replica's tail stand-in is a triode nfet gated from the replica node.
- **The follower gate could not stay below vdd - 0.15 V at ss with its body on vss.** A 0.65 to 0.8 V output needed 1.55 to 1.79 V on the gate. Each follower now sits in its own p-well over deep n-well with the body on its source.
- **The follower gate bias settled in 215 to 307 ns.** A 50 uA replica with 11 kohm of source resistance charged both coupling MIMs. A flipped voltage follower now drives the bias node, which settles in 30 to 70 ns.
- **That follower buffer first left a 150 mV offset at ff and overshot to 1.9 V at wake-up.** Its current sinks were gated from the wrong node, and nodes floated high in power-down. The sinks are gated from ifb with L = 16 um, and two more pull-downs act in power-down.
- **With the real reference in front, the pair's gate bias took 111 ns to settle within 1 % at ss_hot.** The reference and its mirrors take about 40 ns to start before irep flows, and the gates then charge through the replica and Rg. The coupling MIMs were cut from 5.8 to 4.3 pF a side, which brings the same run to 88 ns (wake bench at ss_hot, 1.22 GHz in).
- **The follower bias buffer had 45 degrees of margin at hot crossings.** The pole on x, set by the 4 uA sinks, sat near the loop's crossing, and more capacitance on x made it worse. The sinks xm5 and xm6 now run about 8 uA, which gives 64.5 to 87.9 degrees at the sign-off corners and at least 63.9 degrees at the crossings, and shortened the wake-up at ss_hot from 55.6 to 51.2 ns (stability and wake benches).

Layout
------

- **The first DRC run of the core had 18 failing items (licon and mcon spacing and shape, licon over poly and diffusion).** The cascode and M1 tap rings were placed one ring width too low, so their shared sides were drawn twice with offset cuts. Each upper ring now starts at the outer edge of the one below, and a shared side is drawn once.
- **capm.2b_a, capm.11 and met3 spacing at the ct bank.** The b1c via stack sat outside its plate, 1.2 um from the C_CM plate. The stack now stays inside both the plate tab and the drain strap, and the ring side between the two ct halves is drawn by the half nearest the axis.
- **met4 spacing.** The v1 and v2 strap ended 0.15 um from the cb0a top plate. It now crosses the middle of cb0a.
- **In a resize trial, M1 and the switch row reached vss only through the substrate.** With M1 wider than the cascode, their rings missed each other by 0.03 um. netgen still matched, but the sign-off LVS flagged the devices. Both rings now take the wider row's width.
- **In a resize trial, bit1 shorted to the b1a plate with DRC clean.** The capacitor column grew above the bit lines. The switch row now sits 1.4 um above the column, side switch pairs are placed over their own plates, and bank drops keep 1.4 um from other plates.
- **The pair's drain and source straps coupled 21 fF from pd to v1 and 14.5 fF from s1 to v2.** Narrowing them to 1 um at the finger ends cut these to 17.7 and 12.7 fF (signoff extract).

- **With bit 1's MIM enlarged, b0a's switch had no clear path down to its plate.** b1 hangs from the column's outer edge and grew over the spot where b0a's drop comes down. The column is now at least b1 plus 4 um wide, so the cell grows by about 0.8 um when b1 is the widest plate.

Drawn leaves
------------

- **Drawing the buffer moved the band by 2.2 %.** Its coupling MIMs' bottom plates and its gate wiring add 31.6 fF on each of v1 and v2 at tt (about 17.1 fF from the plates to vss, 10.3 fF of gate wiring to vss and vdd, and part of 9.3 fF from gate to output, which the follower tracks), where the schematic's MIM model adds none (buffer bench, buf_load, on the extracted buffer). With the buffer extracted in the macro, tt's code 10 free-ran at 2.381 GHz against 2.430 GHz, and every trim took the code above its plan (freerun bench at the four corners, run on 1ed8556). C1 went from 10.73 to 9.88 um, C2 from 12.53 to 11.77 um and each C_CM half from 19.85 to 19.3 um, so that C_CM keeps its share of 2C, over three steps that also took up the drawn bias block (about -0.45 %). With the codes centred (-0.25 to +0.36 %, freerun bench on 9166601) ss_hot lost its 2.38 GHz channel with 3 dB less drive (CI run of 1fbf66c), so the plan was moved down by 0.2 %: the chosen codes free-run at -0.38 (tt), -0.09 (ss_cold), +0.20 (ss_hot) and -0.35 % (ff_hot) from 2.44 GHz, and all three channels lock with 3 dB less drive at every corner (freerun and drive benches at the four corners).
- **The drawn buffer damps the tank less than its schematic.** The resistance across v1 and v2 at 2.44 GHz is 6.07 kohm at tt against 5.18 kohm, and 17 to 36 % higher over the corners, because the extracted gate-source and output capacitances make the followers' input conductance more negative (buffer bench on both netlists). With the band re-centred the single-sided ranges came out 0.4 to 0.5 points narrower than on the schematic buffer, tt's upper edge fell to 2.598 GHz below the stretch row's 2.60 GHz, and all three channels still locked with 3 dB less drive at every corner (lock and drive benches at the four corners, runs on the circuit of 31bbfd7, the bias block still a schematic). We kept the 3.2 kohm shunt, because the specification's band holds with margin.
- **The wiring in series with M1's source bypass came to about 5 ohm.** The core's s1 track was 0.5 um of met3, about 1.9 ohm from M1's source strap to the core's edge. It is now 2.0 um wide with a via2 array, 1.32 ohm (layout/core.py), and the pair's s2 track 1.7 um, 0.67 ohm. The route to the bias block is 0.5 ohm of floorplan estimate, and the bias block's path from its port through xr_s1's heads to the bypass is 3.56 ohm, of which 1.83 ohm is the head poly between the body and the licons and 1.47 ohm the 220 licons of each head (layout/bias.py). xr_s1's body was cut from 4.2 to 2.05 um, so the whole series resistance stays near the 10 ohm that M1's source node was designed with (bias block's series row, 8.39 ohm for the block's own part at tt).
- **signoff's netgen match compares resistor lengths.** The planned faults that LVS would miss, the tank shunt at half its length, a gate resistor twice as long and xr_s1 twice as long, were all refused by the match, which holds a resistor's w and l to 1 % (for example "xshunt is res_high_po W=1 L=9.2 in the schematic and W=1 L=4.6 in the layout"), although ``signoff help drawn`` says that resistor bodies are not compared. A fault whose build extracts again then fails to build, which signoff counts as no catch. These stay planted as LVS faults. Each leaf's own row catches a slip that LVS cannot see instead: a met2 strap under v1's coupling MIM (buffer balance row, 8.9 fF against 1 fF) and xr_s1's heads with two licon rows instead of four (bias block's series row, 10.1 ohm against at most 9.0). In the input bias block no drawing slip that LVS misses moves its rows by a realistic amount, because its figures are set by device sizes that LVS holds and by 4.3 pF of coupling a side, against which wiring is small (about 25 fF on one gate breaks the 0.05 dB balance row), so its only planted fault is the LVS one.
- **Single-finger gates were left open in the input bias block.** The met2 bar of a one-finger comb is too short for a via1, so the nets of xmtail's and xmoff's gates did not reach their pins (``port irep lacks 1 nfet_01v8 gate``). Their gates now leave on met1 to a via stack.
- **Interdigitated follower tails coupled the outputs.** With xtp and xtn in one row, each drain strap crossed the other output's strips, which put 13 fF between tp and tn and 53 fF on each output, and the locked swing at tt fell from 411 to 362 mV (locked bench at tt with the bias block extracted, scratch run). Each tail now has a row of its own with its port on the bottom edge, about 25 fF an output.
- **Dummies tied to a ring broke the finger merge.** Magic hands one of them the whole rail's tap perimeter and writes it with a scale suffix (``ps=3.33348k``), which python/sasilo/merge.py read as no number. The first bias drawing left its dummies floating. The merge now reads SPICE suffixes, with pytest cases, and every dummy is tied to its row's ring.
- **The buffer's drawing first shorted vdd to vss.** A follower's vss stack on its substrate ring was 2 um wide and overlapped the vdd met3 track. Every ring stack is now one pad wide, and the script refuses same-net pads that partly overlap, which also cleared a via3 that two stubs had merged (KLayout via3.1_b).
- **Benches that named devices stopped working on the extracted leaves.** Magic names every device afresh, so the stability bench cut its loops at the wrong devices (its reference read 1,460 uA) and the idle and replica decks read currents of devices that no longer exist. The stability bench and the wake bench's follower currents now find each transistor by its gate and channel nets, the idle bench reads its branches at nets, and the replica deck of the crossings became a command bench that does the same, each with pytest cases.
- **M1's source carries about 60 fF in the bias block.** Its feed from the port to xr_s1 is long, against the 10 fF that cells/sasilo.spice had estimated for the route. A shorter feed between the bypass columns gave 62.7 fF and broke met4 spacing, so the feed was kept. The extraction holds it.
- **With every leaf drawn the model row missed at tt.** The model bench on 9166601 gave 10.52 % at tt (model 2.3036 to 2.5636 GHz, transistors 2.3036 to 2.5961 GHz) and 9.54 % at ff_hot. The low edges agree, and the model's high edge sits 32.5 MHz below the transistors', the shortfall of DR38, which the drawn leaves made larger than the 8.74 % of the design with only the core drawn. Circuit trials at tt moved the figure by more than the drawn leaves had, each way, with no trend: the tank shunt at 8.4 um (2.9 kohm, restoring the schematic buffer's damping) 10.93 %, at 10.4 um 13.54 %, C_CM halves of 19.85 um 11.51 %, of 18.7 um 11.95 % and of 18.1 um 11.66 % (model bench at tt, scratch runs on 9166601). The bench finds every edge to 2.5 MHz, about 1.8 % of a single-sided range of 140 MHz, so these figures scatter by about that much. None was adopted. The smaller C_CM halves, nearer the value that balances the pi network, moved tt's output phase error from -3.03 to -2.12 and -1.53 degrees (locked bench at tt), which is where to look if the phase row tightens.
- **The model rewritten at M1's gate meets the row again.** Read from the model bench's own AC runs, the pair's drive of M1's gate, against M1's own loop, is 1.08 to 1.24 times what the model assumed at f0 and 1.09 to 1.38 times at the high edges, while at the low edges the two agree within about 6 %, and free runs shunted from v1 or v2 to vdd moved M1's current by 0.2 % for 2 % of drain swing at the same gate amplitude, so M1 follows its gate. A one-Q fit of M1's loop is also poor away from f0 (0.86 of its f0 value at 2.2 GHz at tt, where a resonator gives 0.69). The model's limiter now acts on M1's gate drive: M1's loop in two sections fitted over f0 +- 20 % and the pair's drive as its own resonator. Model bench at the four corners on 91c5308: 1.41 % (tt), 5.14 % (ss_cold), 7.38 % (ss_hot), 5.13 % (ff_hot), against 10.52, 1.25, 5.84 and 9.54 % before. The high edges moved onto the transistors' (within 10 MHz at tt, ss_hot and ff_hot, 22.5 MHz low at ss_cold), but the low edges fell 5 to 32.5 MHz below theirs, of which about 5 % comes from the pair's single-pole drive being too strong there. Loop tilt alone, the gate drive with the old loop, and the two together gave 10.5 to 28 % at some corner (scratch runs with the parameters of the run before), and a hand-picked mix of the two drives was set aside because its weight came from no block run.
- **With every leaf drawn both stretch edges at tt are missed.** The shipped macro locks from 2.3007 to 2.5947 GHz at tt (lock bench, CI run of dfa7c90), against the stretch rows' 2.30 and 2.60 GHz, where the design with only the core drawn locked from 2.279 to 2.600 GHz (release run of 318e022). The cause is the one above: the drawn buffer damps the tank less, so every single-sided range is narrower, by 0.48 to 0.75 points over the corners between those two runs. The lower edge sits 0.7 MHz above its row, inside the lock bench's 5 MHz resolution. Neither is mended, because a stretch row gates nothing and the band holds with 50 MHz or more at every edge. Read as waveforms (a scratch script over the lock runs of that CI run), the first run beyond each edge keeps the span of the carrier's phase within 1.1 to 10.2 degrees and carries the oscillator's own tone at -7 to -28 dBc, and runs further out end in an envelope oscillation or phase slips. The last locked run at each upper edge still carries a dying own tone: at ff_hot, 2.6184 GHz, it falls from -37.9 to -48.6 dBc between the first and last third of the 110 ns that the bench keeps, and at tt from -43.8 to -57.4 dBc. Each upper edge is therefore a lock that is still pulling in at 250 ns. The last locked runs at the lower edges carry no tone above -103 dBc, read over the same window.

Benches
-------

- **Each locked run took about 2 minutes instead of 20 s.** The kit's pw2dn diode, modelling each follower's p-well junction to deep n-well, is a level-3 model with a near-zero series resistance and tripled ngspice's Newton iterations (8.4 per time point). The junction is represented by its capacitance at 1 V reverse bias (67 fF, read from the kit's diode in an AC run) among the estimated parasitics of the top level, until the buffer is drawn.
- **The idle bench could not read the choke current.** ngspice does not accept an inductor inside a subcircuit as a current reference in a measure. The choke model carries a 0 V sense source.
- **The lock measure called outputs locked that still carried the free-running tone.** Near the lower edge the zero crossings follow the forced carrier, and the phase test's 5 ns sub-windows nulled a 200 MHz beat. Lock now also needs every non-harmonic tone 40 dB below the carrier over the last 100 ns, and the phase test runs over whole input periods of the same window.
- **The band trim could choose a code whose amplitude had not settled.** It now applies the free run's steadiness test before reading a code's frequency.
- **Each transient of the extracted core took about 15 times as long as the schematic's.** Magic writes one transistor a finger, 134 devices against 14. The Makefile merges the fingers of each transistor back into one multi-finger device with every extracted capacitor kept (python/sasilo/merge.py), and the sign-off simulates that netlist. A trim run of the core at tt gave 2.4760 GHz merged against 2.4758 GHz unmerged, in 13 s against 3.8 minutes.
- **The first terminal-voltage figure counted the gates of the bank switches that are on.** Their gate sits at the supply, 1.98 V at the high corners, as any logic gate's does. The row counts each switch by its drain junction, which the bank MIM drives from the resonator while the switch is off.
- **The shortened trims read a window that began before their data.** ngspice writes the first saved point one step after the start of the save, so a 100 ns trim saved from 50 ns left the 50 ns steadiness window 4 ps outside its data, and the bench failed (lock and locked benches at tt, first cut of the shortened runs). The short runs now save from 60 ns before their end, and the trim's pytest cases start their data one step late as ngspice does.
- **Lock runs cut from 250 to 200 ns moved the lock edges inwards by up to 5.4 MHz.** Near either edge the oscillator's own tone beside the forced carrier dies away over about 200 ns. At 2.2296 GHz out at tt and 2.2821 GHz at ss_hot the 200 ns runs still carried it at -38.6 and -38.9 dBc against the measure's -40 dBc, and 2.6440 GHz at ss_hot read -35.3 dBc, where the 250 ns runs had locked (lock bench at each corner, each lock run read again). The high edge at ss_hot fell from 2.6444 to 2.6390 GHz, beyond the search's 5 MHz. Lock runs were put back to 250 ns, and the cuts were made in the number of runs instead.

- **The wake-up's terminal voltage first read the power-down state.** In power-down at 1.98 V a follower has its gate and source at vss and its drain at vdd, so the first cut of terminal_max_v in the wake bench read 1.98 V at ff_hot a few ps after the enable edge (wake bench at ff_hot). A rule that counted each device from its first 0.5 V of gate-source still read 1.946 V at the slow cold crossing at 1.98 V, where the follower starts to conduct into its grounded load with its source near vss and about 2 % of its current (crossings run of the wake bench at ss_cold_hv). A device now counts from the first instant its drain current reaches 10 % of its settled value. On the final design the same crossing reads 1.934 V, still set by follower n turning on, 14.8 ns after the enable edge, and M1's own largest is 1.78 V at the slow cold crossings (crossings run on 4479e2c).
- **The pi-network script rejected the inductor models once they carried a temperature coefficient.** It read the series resistance as one expression and found ``tc1=3.5e-3`` after it. It now reads the coefficient too, requires the same one on the tank and the choke, and has a pytest case with the choke's left out.
- **The pi-network bench stopped before its first run once the inductors carried tc1.** It built its starting network from the netlist's elements and handed the coefficient to the closed form, which has no such field. The bench now builds the network without it, as the closed form holds Q at 27 C.
- **The closed form missed the differential loss of the tank by a third.** It fitted a capacitance C12 between v1 and v2 but no conductance, so the buffer block's 3.2 kohm shunt across the tank went missing, and the closed form read a differential Q of 6.11 and 1126 ohm against the AC run's 4.58 and 835 ohm (make pi-network at tt). The bridge is now fitted as G12 and C12 (312 uS), and the two agree within about 1 %.
- **The drive sweep took every corner's loaded Q at code 10.** Only tt trims to code 10, and at the other corners that Q was 3 to 7 % off the trimmed code's (5.95 against 6.35 at ss_cold). The sweep now runs the pi network at the code that each corner's trim chose.
- **Means of the envelope over blocks of input periods showed a slow oscillation that was not there.** At ff_hot, 5 MHz below the low edge (2.2784 GHz out, code 11), the own tone stands 157 MHz above the carrier at -13.4 dBc and the carrier's amplitude beats at 157 MHz. Means of the v1 - v2 envelope over blocks of 8 input periods sample that beat at 142 MHz, and cycled between 474 and 499 mV at 15.5 MHz, the beat aliased. Read once an input period, the envelope of v1 - v2 and of outp - outn has nothing from 6.7 to 100 MHz above 0.2 % of its mean, and the phase holds within 3.9 degrees (beyond-edge run at ff_hot on 62ac752, rerun with v1 and v2 saved). This is the state that the notes on the model below describe as an envelope oscillation at 2.280 GHz out, with the same own tone at 2.436 GHz. The lock-ending measure therefore reads the envelope over each input period and looks for its own oscillation below 100 MHz only.
- **The first cut of the lock-ending measure called ff_hot's high edge an own tone.** 5 MHz beyond it (2.6370 GHz out) the own tone fell by about 8 dB every 100 ns, from -30.9 dBc over 100 to 200 ns to -47.5 dBc over 300 to 400 ns, and read -37.1 dBc over the whole window (beyond-edge run at ff_hot on 62ac752). The run locks, and the lock bench's edge there comes from the tone still dying away at the end of its 250 ns run. The measure now judges the tone over the last third of the window.
- **The pi-network bench's own pole fit of Z at v1 found a common-mode resonance at some codes.** It fitted the pole at the largest value of Z at v1, which the common-mode poles reach as well. With C_CM it read 3.27 to 3.51 GHz at ss_cold with codes 00 and 01, ss_hot with 00, tt with 01 and ff_hot with 10, and without C_CM at ff_hot with code 00 Z peaked at the 1.5 GHz edge of the AC band and the bench failed (pi-network runs of every code at the four corners on e320851). The differential response now places the pole, and Z at v1 gives only its residue there. The same runs on 48299e1 read the differential resonance at every code and corner, from 2.190 GHz (ss_cold, 11) to 2.845 GHz (ff_hot, 00), within 0.03 % with and without C_CM.
- **A corner's params did not reach the inductor models in the command benches.** The header that signoff writes gives them before its include files, so a default in models/inductors.spice won over them, while signoff's own decks give them again at their end. The benches' decks now give the header's corner parameters again before their .end (python/sasilo/bench.py), with spare parameters after them, because ngspice otherwise forgets one of the last parameters of a deck for each that is defined twice. A scratch command bench at ss_hot_flatq read the tank's series resistance as 13.83 ohm before and 11.50 ohm after (doc/crossings.rst).

- **The planted fault on the replica feed's pfet line no longer matched its lines exactly.** The series resistor and its comments added lines above its hunk in cells/sasilo_bias.spice. patch still applied it with an offset, but the patch was written again from a patched copy so that it applies at its own lines (tests/faults/pfet_line_to_vss.patch).
- **A .ci/run in a clone made again at the same path failed with SIGNOFF ERROR, "build/signoff/sasilo holds files that signoff did not write".** The first run in that path had been stopped by killing the processes that named the clone, but the bench scripts and ngspice runs under its sign-off named only relative paths, ran on, and wrote their decks into the new clone through their absolute run folders. The next run used a new path, with no process of the first left, and ended SIGNOFF PASS.

Model
-----

- **The first model bench reported agreement that was not there.** The model was searched over the lock bench's 2.20 to 2.70 GHz and locked at both ends, so its range read 10.2 % against the transistors' 9.5 % at tt (model bench at tt, first cut). The model is now searched from 1.90 to 3.10 GHz, and the bench fails if it still locks at an end.
- **The model's operating point failed with en high.** The limiter took the square root of the amplitude, which has no derivative at rest. Below a small amplitude the limiter now uses its series.
- **The model decks failed on the start-up kick.** The kick drove the node xdut.v1, which the model does not have. The kick is now its own file (benches/kick.sp), which only the transistor fixtures include.
- **The first passive fit overstated the loaded Q.** Setting Y21 to Y12 on the two-port of v1 and v2 left part of M1's transconductance in place, because with s1 on its bypass gm also reaches v1 through Cgs as a negative conductance. It read Q = 8.07 and 757 ohm for (v1 - v2) / i(v1) at tt. M1's whole drain-current stamp is now taken out of the four-port of v1, v2, ct and s1 before s1 is eliminated (python/sasilo/pinet.py), which the model bench uses.
- **The model's single-sided locking range is wider than the transistors'.** The tank and the injection agree (at tt and 2.25 GHz out the locked v1 - v2 is 0.525 V in the first model and 0.526 V on the transistors), but the transistors lose lock while the forced amplitude is still about the free-running amplitude A0. Their own tone comes back at -4.9 dBc (2.526 GHz) beside a 2.20 GHz carrier, where the first model stayed locked with no tone above -81 dBc. The attempts, against the transistors' 9.41 % at tt from the lock bench:

  1. A tanh envelope limiter fitted to the growth rate at rest and to A0, the first cut: 14.75 % at tt, an error of 56.8 % (model bench at tt).
  2. The same with a steep loss above 1.0 or 1.2 V of v1 - v2, which brings its locked amplitude at 2.44 GHz out from 1.34 V to 0.89 or 1.00 V (1.04 V on the transistors): the edges did not move (2.106 and 2.831 GHz, scratch runs with the parameters of the first tt run).
  3. The same with a sharper knee, (1 + u^n)^(-1/n) with n = 2, 4 and 8 at the same growth rate and A0: the edges did not move.
  4. The tanh limiter driven through a first-order lag of the squared amplitude: 13.3 % with 0.3 ns, 10.7 % with 1 ns and 9.65 % with 3 ns. No block run shows a lag of 3 ns, so it was not adopted, but it pointed at M1's bypassed source. With 5 pF added from s1 to ground the transistors lost lock at 2.25 GHz out, where they lock without it (scratch run at tt), while at 2.75 GHz out they stayed unlocked either way.
  5. M1 as an exponential device whose source, bypassed and fed by the tail, holds its mean current with the node's time constant from an AC run (0.25 to 0.37 ns over the corners), with g_start and i_m1 fitted to the growth rate and A0. This was the model until the design in which the oscillator leads. Model bench at each corner, model against transistors: tt 10.99 against 9.44 % (16.4 %), ss_cold 10.08 against 7.04 % (43.0 %), ss_hot 8.01 against 7.32 % (9.4 %) and ff_hot 12.12 against 10.16 % (19.3 %). At tt the range hangs on the time constant: 12.3 % with 0.2 ns, and with 0.4 ns the band reached past 3.09 GHz (scratch runs).

  6. The model as built with a steep loss above 1.0 or 1.2 V of v1 - v2 at ss_cold, where the locked amplitude is voltage-limited on the transistors: the output at 2.44 GHz fell from 675 to 466 or 407 mV per side, but the range grew from 10.08 to 10.43 or 10.97 % (scratch runs with the parameters of the ss_cold model bench run). The voltage limit is therefore not what narrows the transistors' range at ss_cold, and we have not found what does.

  The row model_agreement stays open in signoff/pending with the figure of the last sign-off run.

- **On the design in which the oscillator leads, the model bench gives no figure at ss_cold and ff_hot.** At ss_cold the pole of the operating point from which it takes the growth rate decays (-6.8e9 + 2.06e10j per second, about 3.3 GHz, so not the tank's), and at ff_hot the model stays locked up to 3.08 GHz, the end of its search. At tt it is 29.8 % wider than the transistors and at ss_hot within 9.6 % (sign-off run in .ci/run on 4479e2c). The model was still fitted as for the earlier design.
- **The model's amplitude was not fitted to the transistors' limiting.** Its limiter was an exponential device with a bypassed source, fitted to the growth rate of the operating point and to A0 alone, so nothing tied its stiffness to M1's. M1's limiting is now read from block runs. The free run and four runs with a resistor of 20, 10, 6 and 4.5 times r_tank from v1 to v2 give M1's in-phase fundamental from A0 down to about half of it, and the limiter G(A) is fitted to that curve. The shunted runs at every corner show I_osc nearly flat in A, with a stiffness -d ln G / d ln A at A0 of 0.79 (ff_hot) to 1.14 (ss_cold). The held amplitude of DR25 does not show at ss_cold on this design. The transistors' range there, 5.77 %, is 4 % above equation (4.7) at the bench's own Q and ratio (5.53 %) and 28 % above r/(2Q) (4.52 %). The attempts, model bench runs at the four corners with their own transistor edges (scratch runs of the model bench):

  1. M1 as a conductance of the tank's envelope, G(A) = g_start (1 + (A / a_knee)^n)^(-s / n), with g_start, s and n fitted and the current fed to the tank as a real current. tt 0.07 %, ss_cold 0.65 %, ss_hot 4.19 % and ff_hot 13.8 %. The fit was degenerate (s = 6.3e6 with n = 0.99 at ss_cold), and the model free-ran 0.74 % below its code at ff_hot, because the real current's counter-rotating part ripples the envelope at twice the carrier by about 1/(4Q).
  2. The same with the knee held at n = 2 and M1's current applied to both states of the rotating pair, so that it has no counter-rotating part. The model then free-runs within 0.03 % of its code. tt 0.89 %, ss_cold 1.06 %, ss_hot 2.71 % and ff_hot 10.83 %. This is the model as built.
  3. Attempt 2 with the limiting lagged by 0.1 ns, the order of M1's source node (0.08 to 0.15 ns from its AC runs), and, separately, M1's current with a quadrature part set by the code's frequency against the passive resonance (scratch model runs with the parameters of attempt 2, against its transistor edges). The lag widened every range (ff_hot 8.05 against the transistors' 7.17 %, 12.3 %), and the quadrature part moved the band but not its width (7.97 %, 11.2 %).
  4. Attempt 2 fitted instead to runs with v1 and v2 forced to 0.55 to 1.2 times their free-running swing at f0, which also reach above A0. ss_cold is stiffer above A0 (1.28 at A0), but ff_hot widened to 8.15 % (13.7 %) and ss_cold fell to 5.61 % (2.8 %).

  **What the model lacked on that design.** At ff_hot the transistors lose lock at the low edge while the output phase stays within 6 degrees of the drive. We first read the amplitude as swinging by 12 % at about 16 MHz, with s1 moving with it, but that was the oscillator's own tone beating 157 MHz above the carrier, aliased by the means over blocks of input periods (Benches). The same run locks when ct is held at its DC level by a source or bypassed with 1 nF, or when 7 pF is added from s1 to ground. With ct bypassed the transistors lock from 2.245 to 2.650 GHz at ff_hot and at 2.277 and 2.610 GHz at tt, as wide as the model or wider (scratch runs at ff_hot and tt). The common-mode node and M1's second harmonic therefore narrow the transistors' range, most at ff_hot, and the model has neither. The row stays open in signoff/pending with attempt 2's figure.

- **On the design with the series resistor on M1's source bypass, the model as built was 13.2 % wider than the transistors at ff_hot.** The whole miss was at the low edge (2.229 against 2.269 GHz). Near it the transistors' locked amplitude fell faster than the model's, 461 mV at the outputs at 2.279 GHz out against the model's 569 mV at 2.276 GHz, while both lost lock near 410 mV (model bench runs read again). The AC runs that the model bench already makes show the cause. The network does not look the same from M1's drain as from the pair's. The loop from M1's drain current back to its gate turns its phase faster with frequency than (v1 - v2) / i(v1) does, a Q of 4.34 against 3.34 at ff_hot and 5.44 against 4.55 at tt, and at ff_hot's low edge its magnitude is 1.10 of that at f0 where the pair's response is 0.90. The model had one resonator for both. The attempts, model bench runs at the four corners on the circuit of 10adb41, each against the same transistor edges:

  1. The model as built, one resonator with the pair's Q: tt 1.35 %, ss_cold 1.55 %, ss_hot 5.57 % and ff_hot 13.22 %, the model wider at every corner.
  2. One resonator with the loop's Q: tt 15.0 %, ss_cold 8.2 %, ss_hot 12.7 % and ff_hot 13.9 %, the model narrower at every corner.
  3. The resonator voltage as the sum of the network's two responses: M1's current into a resonator with the loop's Q at the code's frequency, and the pair's current into one with the Q, passive resonance and peak impedance of its own response. Every parameter comes from the same AC runs. tt 8.7 %, ss_cold 2.5 %, ss_hot 5.4 % and ff_hot 7.4 %, the model narrower at every corner. The low edges agree within 10 MHz, and the model's high edges sit 7.5 to 37 MHz below the transistors'. This is the model as built.

  4. Attempt 3 with the loop's magnitude as well as its phase: M1's response a resonator below f0, driven by M1's current turned by an angle whose tangent is the ratio of the loop's log-magnitude slope to its phase slope at f0 (0.30 at ff_hot, 0.15 at tt, 0.05 at ss_hot and -0.02 at ss_cold), with its Q raised so that the phase slope at f0 stays the loop's. The high edges then met the transistors' (2.637 against 2.633 GHz at ff_hot, 2.602 against 2.602 GHz at tt), but the low edges rose by 40 to 50 MHz: tt 11.5 %, ss_cold 3.2 %, ss_hot 5.0 % and ff_hot 13.4 %, the model narrower (scratch model bench runs on the circuit of 318e022, against the release run's transistor edges). It was not adopted.

  Read as waveforms, the model and the transistors also end their lock differently. 2.5 to 10 MHz beyond the model's low edge at tt its output slips phase through whole cycles with its own tone at -0.1 to +1.8 dBc, where the transistors keep the forced carrier's phase within 40 degrees with their own tone at -9 to -13 dBc (model bench runs of the release run on 318e022, read again per input period).

  A run with one resonator at the geometric mean of the two Qs was started and stopped before it gave a figure. The loop of the transistors is stronger below f0 and weaker above it than a resonator, and attempt 4 shows that its magnitude alone moves both edges up. What holds the transistors' low edge down while their high edge follows that magnitude is not in the model.

- **With the specification's flat Q of 8, the model is 11.1 % narrower than the transistors at ff_hot.** The flat-Q run (crossings record) met every other row at its four corners, and the model row at tt, ss_cold and ss_hot (8.7, 2.2 and 8.1 %). At ff_hot with Q held at 8 the model's range is 5.62 % against the transistors' 6.33 %, with the high edge 45 MHz low (2.560 against 2.605 GHz) and the low edge 7.5 MHz low. It is the same miss at the high edges as at the sign-off corners, larger at the higher Q, and attempt 4 on the same corner gave 13.7 %. The sign-off judges the inductors with their temperature coefficient, where the row is met, and the flat-Q miss stands in signoff/pending.
