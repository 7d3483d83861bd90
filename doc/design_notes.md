# Design notes

Each entry is a failure met while designing ascfbosc, with its cause and the fix.

## Measurements

**Ring frequency scattered by 30 ppm.** The FBAR ring-down read up to 30 ppm off its analytic frequency at a 1 ps step, with no trend in the step. The kick also rings the bond-wire and pad mode, which moves single zero crossings by a few picoseconds, and the frequency came from the first and last crossing alone. The frequency is now the slope of a least-squares line through every rising crossing, which agrees with the analytic value and the trapezoidal warp within 2 ppm.

**Testmode refused at ss_cold.** The window started 600 ns after the 30% initial condition, and at ss_cold the envelope still moved 1.75% in the last 100 ns, so the bench printed no count. The start pulse now comes at 800 ns.

## Core and bias

**Bias stuck at ss_cold.** The first start-up device shorted the PMOS gate line to the NMOS gate line. Because Vtn plus |Vtp| exceeds 1.62 V at ss_cold, that node settled at 0.57 V with neither diode on. The start-up device now pulls only the PMOS gate line to ground, through a switch gated by en.

**Slow bias start.** The fast-start sink, built from 30 long units, put about 1 pF on the NMOS gate line. It is now one short device (W 15 um, L 0.5 um).

**Core current reached 90% only after 196 ns at ss_cold.** After power-down, xin could only charge through the feedback device working as a source follower. A small PMOS beside the feedback device (Mfbp, gate at vss) now charges xin while xout is high.

**Late start-up kick.** A weak pull-up raised the start-up node too slowly after en. The node is now held high while en is low, and en switches the start-up device's source.

**Loop gain of 1.37 at 12 GHz.** The bond wires, C0 and the MIM capacitors form a Colpitts tank near 12 GHz, and M1 still had gain there. Resistors in the resonator leads cost more main-mode gain than a gate resistor, so M1's gate has about 250 ohm of res_high_po (Rg) and M1 was widened to 45 um to win back the loss.

**Gate resistor too large.** About 540 ohm cut the main loop gain from 4.7 to 3.4. The value was reduced to about 250 ohm, which keeps the parasitic gain under 0.5 at every corner.

**Loop-gain sigma of 5.8%.** The bias units were too small and their mismatch reached the core current. They are now NMOS 2 um by 2 um and PMOS 4 um by 2 um.

**Fast-start pulse under 10 ns.** The start-up kick drove the pulse ramp's PMOS hard. A larger ramp capacitor fixed the width.

**ramp_ratio read 0.93 with no real droop.** The trapezoidal method rang at about 50 uA in the current of the mirror's decoupling capacitor. The bias_start deck, which has no resonator, uses the Gear method.

**Equation (5.17) 36% off the simulated critical gm.** With only ro1, ro2, Rfb and the buffer, the equation missed the gate resistor, the mirror and the drop of gm at 1.9 GHz. A later version fed the die network's simulated admittances back into the equation, which made its agreement say little. The check now computes every loss from the element values at the operating point (see the next entries), and prints the plain (5.17) figure as gmcrit_plain_ms.

**Loop-gain sigma of 4.6% at ss_cold.** Copies of the loopgain deck at ss_cold, nominal, were run with one device at a time moved by its own kit mismatch sigma (through a copy of the kit's model file with a per-instance sigma shift). The beta multiplier carried most of it: MN1 34%, MP2 25%, MP1 24%, then the gate resistor Rg 8%, the core mirror's M3 4%, MN2 3% and MO1 1% of the variance. The summed shares predicted 4.2%. The PMOS pair of bias_cgm (and its ramp mirrors) is now 8 um by 4 um, the NMOS units 3 um by 3 um, and Rg is 5.73 um by 2.3 um at the same resistance. The 30-sample run at ss_cold now reads 2.1%, and the shares predict 2.0%, led by MN1 (43%), MP1 and MP2 (37%) and M3 (11%).

**Bias start slowed by larger NMOS units.** NMOS units of 4 um by 4 um moved t90 at ss_cold to 216 ns, because ng then charges the fast-start sink late. Units of 3 um by 3 um keep t90 at 59 ns. The larger PMOS pair also holds pg low longer after en, which brought arm forward to 85 ns at tt. CR2 is now 28 um (arm 141 ns at tt, 267 ns at ss_cold) and CR1 20 um.

**Gate resistor cost 22% of the loop gain.** With C1 and C2 of 4 units of 138 fF and an area of 0.5, shorting Rg raised the loop gain at tt from 3.95 to 5.05 but the 12 GHz mode to 1.47. Rg took about 200 uS at xin, 60 uS at xout through Cgd and 6% of gm1. Wider or shorter resistors, M1 at L 0.15, 0.18 and 0.35 um, and C1/C2 ratios of 3:5 and 5:3 all traded main-mode gain for parasitic gain at about the same rate. Smaller C1, C2 and membrane area broke the trade: RL rises with 1/C_T^2 and the bond-wire mode moves from 11.6 GHz to 16 GHz, where Rg damps it more. C1 and C2 are now 2 units of 73 fF each, the area is 0.25 and Rg about 200 ohm, which gives a loop gain of 5.21 at tt with a parasitic gain of 0.22.

**Critical gm 5% high without the gate resistor's phase.** With every loss of the die as its own term, the equation still read the critical gm 5% above simulation. Rg delays gm1 by about 11 degrees at f_osc, and to second order the quadrature part of gm lowers the loading, which (5.17) cannot show. The term gm_phase carries it, and the critical gm now agrees within 1.1% at every corner.

**Double injection reads below gm1 RL C1/C2.** The loopgain return ratio at the g to xin break is 5.22 at tt, while gm1 over the critical gm is 6.90. M1's gate-drain capacitance returns the xout swing into the break through Rg. In a one-off linear calculation outside the project, with M1's gate network, the shunts at xin and xout and the resonator solved for the bench's two injections, the two agreed exactly once Cgd was set to zero, and both gave the same critical gm. The bench therefore reads the loop gain low, by 24% at this RL, which is on the safe side for loop_gain, and the project row loopgain_gm is missed.

**Sweep's current not adopted.** The co-design sweep chooses area 0.25, two 73 fF units for each of C1 and C2, 75 kOhm and 413 uA, and the drawn core takes all but the current. At 413 uA (M2 narrowed to 136 um in a copy of the loopgain deck) the bench read 4.47 at tt and 4.11 at ss_cold, but xin's DC level fell by 48 mV at tt and 37 mV at ss_cold. That level biases the DC-coupled buffer and detector, which are sized for M1's present current density, so the core stays at 729 uA.

**M2 read as reversed.** ngspice reports vds of a PMOS with its sign adjusted, positive in normal operation, so the device model first swapped M2's drain and source and read ro2 as 170 ohm. Forward operation is now vds at or above zero for both types.

**Drain loss of M2 missing at 1.9 GHz.** The kit sets rbodymod 1, and the 50 ohm body resistors put about 20 uS of real conductance on a wide PMOS drain through its junction capacitance. The device model carries the five body resistors.

**Larger swing raised the power.** With RL near 1 kOhm the steady swing at tt grew to 899 mV at xin (xin from -0.20 V to 1.60 V) and 747 mV at xout, and the DC-coupled buffer and detector draw more on the larger swing. Whole-IP power at tt rose from 2.74 mW to 2.87 mW with the core current unchanged, inside the 3.0 mW budget.

**MIM capacitance counted m times.** The capacitance that ngspice reports for a capacitor already holds its multiplier, so multiplying by m put C1' at 2.7 pF. The check reads the value as reported.

## Buffer, detector and comparator

**Buffer sized for the wrong xin level.** The buffer was first sized for 0.65 V at xin. M1 (W 30 um, L 0.25 um) puts xin at 0.89 V at tt, and the buffer was resized from that level.

**Buffer input capacitance over its limit.** A buffer with M1's own length of 0.25 um put 38 fF on xin against the 25 fF limit. A length of 0.15 um gives 14 fF. The buffer current then tracks M1 less closely at ss_cold (0.43 of tt against 0.6).

**Peak follower threshold near 330 mV.** The first peak follower (W 1 um, L 0.5 um at 5 uA) sat in moderate inversion and rectified only 34 mV of a 140 mV swing. A wider and shorter follower (W 4 um, L 0.15 um) works in weak inversion and rectifies 62 mV.

**Comparator threshold at 182 mV.** A cross-coupled pair 1.2 times the diode size gave 21 mV of hysteresis each way. A ratio of 0.85 with L 2 um gives about 9 mV and halves the offset sigma to 2.3 mV.

**osc_ok early at ss_cold.** pk was held at a rest level with no lag, so while xin's DC was still settling the hold node led ref by the slope times the reference lag, and osc_ok rose at 90 ns. The hold node now has the same RC lag as the reference.

**Threshold offset of 110 mV.** A follower width ratio of 8 made too large an offset. A ratio of 3 centres the threshold at 141 mV at tt.

## Squarer, prescaler and counter

**Squarer dead at ss_cold.** With nfet_01v8 the self-biased inverter sat at mid-rail with both devices barely on at 1.62 V and -40 C, and sq stayed near 1 V. The three gain stages now use nfet_01v8_lvt.

**NAND after the self-biased inverter did not switch.** The series NMOS moves the gate's switching point away from the inverter's bias. Two inverters of the same ratio on the same switched rails now come before the gate.

**Counter clear released with the window.** The first sequence released the div8-side clear on the same ref_clk edge that raised the window, which risks a recovery upset with data at 1. The clear is now released one cycle before the window opens.

**Counter read all zeros in d_cosim.** The wrapper assumed that d_cosim maps port lists least significant bit first. It maps them most significant bit first, and the wrapper and decks now follow that order.

**Stray files from a control block.** In an ngspice control block `>` redirects output, so a comparison wrote files named after its operand. Control blocks compare with `gt`.
