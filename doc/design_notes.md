# Design notes

Each entry is a failure met while designing ascfbosc, with its cause and the fix.

## Measurements

**Ring frequency scattered by 30 ppm.** The FBAR ring-down read up to 30 ppm off its analytic frequency at a 1 ps step, with no trend in the step. The kick also rings the bond-wire and pad mode, which moves single zero crossings by a few picoseconds, and the frequency came from the first and last crossing alone. The frequency is now the slope of a least-squares line through every rising crossing, which agrees with the analytic value and the trapezoidal warp within 2 ppm.

**Testmode refused at ss_cold.** The window started 600 ns after the 30% initial condition, and at ss_cold the envelope still moved 1.75% in the last 100 ns, so the bench printed no count. The start pulse now comes at 800 ns. The smaller core later started with a growth time constant near 36 ns, its envelope moved less than 0.2% in 100 ns by 600 ns at every corner (steady bench, extracted core), and the pulse moved back to 600 ns.

**Toggle deck refused at ss_cold.** Started at about 80% of the steady motional current, the envelope still moved 1.23% in the 100 ns before en fell at 400 ns, so the deck printed nothing. The kick now follows the corner's supply and starts the resonator at about 97% of its steady amplitude, and en falls at 300 ns. A start so close to steady shows no growth, so the toggle script asks only for a settled envelope. A resonator that only rings down moves more than 30% in 100 ns and still prints no figure. After the membrane area fell to 0.25, Cx halved and the same kick started the resonator near 79% of its amplitude at ss_cold, and the deck refused again (1.22% in the last 100 ns, extracted core). The kick was scaled to the new Cx.

**No growth time constant at ss_cold.** With the buffer's load at 3.2 kOhm, startup printed no tau_ns at ss_cold. The envelope finds cycles by crossings of the window's mean level, and that mean was taken over samples. ngspice crowds its steps into one half of the large steady cycles, so the sample mean of the motional current sat at -16 uA, out of reach of every cycle in the growth window. The level is now the mean over time, by the trapezoidal rule, which is -0.3 uA in the same run.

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

**loopgain_gm out of reach.** Three design changes were tried on a copy of pierce_core's schematic netlist, each read by `signoff sim signoff/ascfbosc.toml codesign loopgain --corner tt --schematic --samples 0` at commit 8961f14. The three added-gm runs of the codesign deck fit T = gm H / (1 + gm K) with K near 51 ohm at tt, so the local loop from xout through Cgd into M1's gate, which the g to xin break does not open, lowers the return ratio by the factor 1 + gm1 K, about 1.37. The row moves only with M1's gate-drain capacitance against its gm.

| Change | loopgain_gm | Loop gain | 12 GHz mode |
|---|---|---|---|
| drawn sizes (M1 45 um, Rg L 2.3 um) | 31.9% | 5.15 | 0.22 |
| Rg L 0.5 um | 38.7% | 5.72 | 0.51 |
| Rg L 4.6 um | 25.9% | 4.48 | 0.11 |
| M1 30 um | 22.8% | 5.50 | 0.36 |
| M1 20 um | 13.8% | 5.17 | 0.51 |
| M1 12 um | 6.6% | 4.21 | 0.63 |
| M1 12 um, Rg L 4.6 um | 6.3% | 4.10 | 0.43 |
| M1 10 um, Rg L 6 um | 4.7% | 3.61 | 0.37 |
| C2 of 3 units | 28.3% | 5.06 | 0.24 |

Only the last M1 meets 5%, and it leaves a loop gain of 3.61 on the schematic at tt, which the extraction's 7% to 10% and ss_cold's 6% bring near 3 before mismatch. Raising gm1 back at that width needs about twice the core current, which puts whole-IP power near 4 mW at tt against the 3.5 mW row. The drawn sizes stay, and the row stays unmet at 28.2% (extracted core, tt), with these attempts in its out_of_reach records.

**Sweep's current not adopted.** The co-design sweep chooses area 0.25, two 73 fF units for each of C1 and C2, 75 kOhm and 413 uA, and the drawn core takes all but the current. At 413 uA (M2 narrowed to 136 um in a copy of the loopgain deck) the bench read 4.47 at tt and 4.11 at ss_cold, but xin's DC level fell by 48 mV at tt and 37 mV at ss_cold. That level biases the DC-coupled buffer and detector, which are sized for M1's present current density, so the core stays at 729 uA.

**M2 read as reversed.** ngspice reports vds of a PMOS with its sign adjusted, positive in normal operation, so the device model first swapped M2's drain and source and read ro2 as 170 ohm. Forward operation is now vds at or above zero for both types.

**Drain loss of M2 missing at 1.9 GHz.** The kit sets rbodymod 1, and the 50 ohm body resistors put about 20 uS of real conductance on a wide PMOS drain through its junction capacitance. The device model carries the five body resistors.

**Larger swing raised the power.** With RL near 1 kOhm the steady swing at tt grew to 899 mV at xin (xin from -0.20 V to 1.60 V) and 747 mV at xout, and the DC-coupled buffer and detector draw more on the larger swing. Whole-IP power at tt rose from 2.74 mW to 2.87 mW with the core current unchanged, inside the 3.0 mW budget.

**MIM capacitance counted m times.** The capacitance that ngspice reports for a capacitor already holds its multiplier, so multiplying by m put C1' at 2.7 pF. The check reads the value as reported.

## Buffer, detector and comparator

**Buffer sized for the wrong xin level.** The buffer was first sized for 0.65 V at xin. M1 (W 30 um, L 0.25 um) puts xin at 0.89 V at tt, and the buffer was resized from that level.

**Buffer input capacitance over its limit.** A buffer with M1's own length of 0.25 um put 38 fF on xin against the 25 fF limit. A length of 0.15 um gives 14 fF. The buffer current then tracks M1 less closely at ss_cold (0.43 of tt against 0.6).

**Carrier of 517 mV at ss_cold.** The buffer's gate sat on xin, so its current followed M1's gate-source voltage through a shorter channel and fell to 0.43 of tt at ss_cold. I RL was 0.27 V there, which capped lo near 0.54 V peak to peak. The gate is now AC-coupled from xin through 206 fF and biased through 81 kOhm from a replica diode one tenth the width of Mb. The replica takes 20 uA from a new bias_cgm sink (ib_buf), turned around by a PMOS mirror in the buffer. The constant-gm current spreads from 0.67 to 1.45 of tt over the corners, but Mb runs at a higher drain voltage than its replica and gains more from DIBL where the current is low, so the buffer's current only spreads from 0.76 to 1.33 of tt. RL is res_high_po like the bias resistor. I RL is now 0.70 V at ss_cold, the gain at 1.92 GHz stays within 8% of tt at every corner, and lo 20 ns after osc_ok is 894 mV at ss_cold.

**Power at tt of 2.97 mW.** The first AC-coupled sizing (340 uA into 1.8 kOhm) raised the steady power at tt from 2.74 mW to 2.97 mW, at the edge of the 3.0 mW budget, and left 4.2 mW at ff_hot. In steady state xin swings 660 mV at tt and 820 mV at ff_hot, which drives the buffer far into class AB. Its mean current is then (vdd minus the mean of lo) over RL, whatever its bias, and source degeneration does not change that. The DC-coupled buffer had drawn less at tt because its gate followed xin's DC down as the oscillation grew. Mb now runs at 265 uA into 3.2 kOhm. I RL rises to 0.70 V at ss_cold, the gain holds, and the steady power is 2.70 mW at tt and 3.98 mW at ff_hot.

**Peak follower threshold near 330 mV.** The first peak follower (W 1 um, L 0.5 um at 5 uA) sat in moderate inversion and rectified only 34 mV of a 140 mV swing. A wider and shorter follower (W 4 um, L 0.15 um) works in weak inversion and rectifies 62 mV.

**Comparator threshold at 182 mV.** A cross-coupled pair 1.2 times the diode size gave 21 mV of hysteresis each way. A ratio of 0.85 with L 2 um gives about 9 mV and halves the offset sigma to 2.3 mV.

**osc_ok early at ss_cold.** pk was held at a rest level with no lag, so while xin's DC was still settling the hold node led ref by the slope times the reference lag, and osc_ok rose at 90 ns. The hold node now has the same RC lag as the reference.

**Threshold offset of 110 mV.** A follower width ratio of 8 made too large an offset. A ratio of 3 centres the threshold at 141 mV at tt.

**osc_ok back before arm after an en toggle.** While en was low the hold switch shared pk's stored peak onto shf, and the comparator, gated by en alone, tripped 35 ns after en returned at ss_cold, while arm was still low. The comparator's output gate now takes arm as a third input, and two small switches in the detector (Mdk, Mds) pull pk and shf to vss while en is low. In a copy of the toggle deck at ss_cold that also saves them, pk and shf were below 11 mV 5 ns after en fell. In the toggle deck itself osc_ok rises 0.7 ns after arm.

**Detector sinks short of headroom at the floor.** With the core at a quarter of its current, xin's DC falls and the followers' sources with it. Sinks of W 2 um and L 2 um kept 56 mV of saturation margin at ss_cold, and W 4 um with L 1 um still only 83 mV against 100 mV. Wider followers (W 8 um, with the replica at W 24 um) raised the margin to 126 mV, but they sit deeper in weak inversion, where the threshold offset follows temperature, and the threshold spread from 128 mV to 157 mV over the corners. The followers keep their sizes, and the sinks and their mirror are W 32 um and L 1 um in 8 fingers, which gives 113 mV at ss_cold (`signoff sim signoff/ascfbosc.toml detector_headroom --corner ss_cold`) with the threshold unchanged.

**Detector delay read negative at ss_cold.** The detector bench prints delay_ns as the time from the ramp's 140 mV point to osc_ok, so it is the threshold's distance from 140 mV turned into time, and it goes negative wherever the reading is below 140 mV (132.9 mV at ss_cold gives -23.8 ns). A second ramp at half the slope in a copy of the bench showed that the comparator trips about 100 ns after pk crosses ref at ss_cold, so the static threshold is near 95 mV there and the printed threshold holds only at the bench's 0.3 V/us ramp. The bench is unchanged, and no row reads delay_ns.

## Squarer, prescaler and counter

**Squarer dead at ss_cold.** With nfet_01v8 the self-biased inverter sat at mid-rail with both devices barely on at 1.62 V and -40 C, and sq stayed near 1 V. The three gain stages now use nfet_01v8_lvt.

**NAND after the self-biased inverter did not switch.** The series NMOS moves the gate's switching point away from the inverter's bias. Two inverters of the same ratio on the same switched rails now come before the gate.

**Counter clear released with the window.** The first sequence released the div8-side clear on the same ref_clk edge that raised the window, which risks a recovery upset with data at 1. The clear is now released one cycle before the window opens.

**Counter read all zeros in d_cosim.** The wrapper assumed that d_cosim maps port lists least significant bit first. It maps them most significant bit first, and the wrapper and decks now follow that order.

**Stray files from a control block.** In an ngspice control block `>` redirects output, so a comparison wrote files named after its operand. Control blocks compare with `gt`.

**Crossing bounds dropped by the clock groups.** With ref_clk and div8 in asynchronous clock groups, OpenSTA cut every set_max_delay written between the crossing registers (from clock to clock, cell to cell, or from the clock pin), and left window_meta's D input unconstrained. Each bound now starts at the launching register's Q pin, which OpenSTA treats as the start of an unclocked path, and the flow's report reader fails unless all 19 bounded endpoints are timed at both corners.

**Logic bench stopped in Icarus.** A case statement over a string scenario name stopped vvp with an operand width error, after it had run the wrong scenario. The bench compares the name with if and else.

**Squarer current with en low.** The powerdown deck read 99 uA at tt with en low and test_en high, against 0.011 uA with test_en low. The squarer's switched rails, input hold and output gate followed test_en alone, so its self-biased inverters sat at their switching point whenever test_en was high, whatever en was. A small NAND of en and test_en now makes the stop signal, and its inverter the run signal, which replace test_en everywhere in the squarer. No device was added on the lo path. With en low, test_en and alc_en high, the IP now draws 0.0042 uA at tt (`signoff sim signoff/ascfbosc.toml powerdown --corner tt`, before the amplitude control cells were wired in).

**Stopped prescaler draws 3.5 uA at ss_cold.** With en and test_en both low, the powerdown deck read 3.5 uA at ss_cold, 0.92 uA at ff_hot and 0.011 uA at tt, nearly all in prescaler_div8. With the squarer stopped, sq sits low, so every stage's clock is low, the second stage is precharged high, both of the devices that drive qb are off, and qb floated to 0.81 V in all three stages at ss_cold. The two devices that qb drives then carried 0.97 uA each. Two minimum PMOS devices in each stage now pull qb high while en or test_en is low. That sets q low, so the next stage's clock is low too, and every gate node sits at a rail. The stopped prescaler alone draws 43 pA at ss_cold.

**Off PMOS leakage at ff_hot.** At ff_hot an off pfet_01v8 leaks about 57 nA per um of width, over a thousand times an off nfet_01v8. In the stopped squarer, 128 nA flowed through its 8 um header and the first inverter into an NMOS hold device. The hold device is now a PMOS that holds the inverter's input high while stopped, so its NMOS is off in series with the header, and the run inverter's PMOS is the minimum width. The IP with en low drew 0.79 uA at ff_hot against 0.93 uA before, with the amplitude control cells not yet wired in. The rest is off PMOS devices in the prescaler, bias_cgm and comparator, about 0.1 uA each.

## Amplitude control

**Floor chosen from the loop gain at the floor.** A bench current source drew a multiple of the ib_alc sink from the core mirror's input, in copies of the loopgain deck run over 30 samples. The worst return ratio at ss_cold was 2.11 with the core at 28% of its current, 1.96 at 25%, 1.79 at 22% and 1.68 at 20%. The review's figure of 1.58 at a quarter came from gm1 scaled linearly with the current, while M1 works in moderate inversion. The co-design script now scales gm1 by the EKV interpolation, reads the mismatch of the floor, the difference of two sinks, as growing with 1 / sqrt(floor), and is fitted to the 20% run. It chooses a floor of 0.20 for a return ratio of 1.5 with 10% margin.

**Core current read across a strap.** ngspice's .probe reaches only a top-level instance, and the extracted core renumbers its devices, so no bench could read the core's own current inside the IP. spice/ascfbosc.spice now feeds the core through an estimated 1 ohm of supply metal, and the benches read the core current as the drop across it. In a copy of the floor deck with an ammeter in series, the two readings agreed to five digits (217.79 uA at tt).

**Bandgap stuck at two thirds of its current at ss_cold.** After a supply ramp and in the operating point, V_t sat at 207 mV instead of 332 mV at ss_cold. In that state Q1 carried almost no current, so the core's own difference signal was about 1 mV, and the error amplifier's systematic offset of 1.1 mV balanced it. The offset came from its W 2 um mirror loads, whose threshold differs from the W 4 um sources' through the narrow-width effect. The loads are now W 1 um at L 4 um, at the sources' current density, the offset is 0.7 mV to 1.7 mV, and the operating point, the supply ramp and the en step all find the right state at every corner.

**Bandgap start-up oscillated after en.** A strong kick device and no capacitance on the amplifier's first node made V_t overshoot to 1.1 V and relax for three or four cycles, so V_t took 0.8 us to 1.2 us to settle. The node that carries the eight PNPs is slower than the other, so the positive-feedback path wins during a fast transient. A 10 um MIM capacitor on the first node and a weaker kick (L 4 um) settle it in 0.4 us to 0.5 us. A start-up that released on a current threshold let go before the PNPs conducted, and one with a weaker sense device latched ff_hot at 39 uA, because an NMOS threshold does not track Vbe. The sense device's gate now sits on the first node.

**Input pairs saturated by the common-mode gap.** Pairing pk with ref and vtp with vtn left each pair 0.3 V out of balance at the operating point, so tail mismatch became offset and the transconductance followed ref - vtn. pk now faces vtp and ref faces vtn, each pair sees only about 0.1 V, each leg has its own tail, and 100 kOhm of res_high_po between the sources keeps the stage linear to about 0.28 V. With the pairs' wells on their sources, the second pair's drains had 80 mV at ff_hot; the wells are on vdd, whose body effect lifts the sources.

**i_alc spike at enable.** The knee pull-down, which holds the integrator just at the output device's threshold while the error is negative, started fully on and pushed 21.8 uA of i_alc at enable. Its current is now limited to the input stage's own.

**Start-up overshoot of 27% with a linear loop.** The oscillator's envelope grows with a time constant near 35 ns, and a proportional-integral loop with a crossover near 1 MHz let it overshoot A_reg by 27% at tt and decay over 700 ns. The input pairs, tilted by ref - vtn, gave at most 0.4 uA for a positive error. The pairs now have 400 kOhm between their sources, a fast path sinks the integrator once the error passes about 25 mV, and a rate term of 0.22 pF on the follower of pk acts while the envelope still rises. The overshoot is 1.8% at tt and 14.8% at ff_hot (record doc/records/alc_2_fast_path.md, and the figures of the README).

**Holding the integrator after enable raised the overshoot.** When the input stage starts, the rate capacitor's charge pulls the integrator down within 0.25 us, which sends the core to its floor at ss_cold and leaves the envelope approaching A_reg late, the ripple row's miss. A delayed release that held the integrator empty removed that charge, but the envelope then grew 100 ns earlier and the overshoot rose to 29% at ff_hot, because the integrator must slew from vdd to the output device's operating point once released (record doc/records/alc_3_startup_hold.md). The hold was removed. A preset of the integrator near its operating point is the change left to try.

## Benches and run time

**Fixed-mode runs slowed by the loop's idle cells.** The steady bench at tt took 215 s of CPU at e63fa0d against 133 s at 78d76e2. The deck that `signoff sim signoff/ascfbosc.toml steady --corner tt` writes was cut to 200 ns, given `rusage all`, and run with `/usr/bin/time -v ngspice -b run.sp` beside the same deck built from the cells and top level of 78d76e2 (extracted core in both). It took 113.7 s of user time against 66.7 s, with the same steps: 23048 against 23081 accepted time points, 4560 against 4624 rejected, and 111956 against 112347 Newton iterations. Only the work of each iteration grew, the matrix load from 50.5 s to 85.0 s and the circuit from 1022 to 1554 equations. With alc_en low, amp_control (42 MOSFETs) and bandgap_ref (24 MOSFETs, 9 PNPs and 35 res_high_po units, each a subcircuit of two resistors and two capacitors) are off, yet every device is evaluated at every iteration. A second pair of runs, with both cells replaced by 1 GOhm on each of their ports, took 86.2 s against 149.5 s for the full deck, again with the same steps (23049 against 23048 accepted, 4574 against 4560 rejected), and 1083 against 1554 equations. The two cells thus make the whole slowdown, the full deck taking 1.73 times as long. No node of either cell shortens the step, and the strap, the wire loads, bias_cgm, the detector and the squarer leave the step count unchanged, so no bench change can win the time back. Fewer devices in bandgap_ref and amp_control (the bandgap's resistor string in fewer, longer units above all) would, as would fewer time points in each bench.

**A 20 ps step saves little and moves the figures.** The alc deck at tt took 770 s of CPU at a 10 ps maximum step (132809 points) and 752 s at 20 ps, where 97273 points were accepted and 35780 rejected, because the truncation error at reltol 1e-4, not the maximum step, sets most steps. At 20 ps lo_ok_mv read 988 against 908, detect_ns 488 against 465, and the drift 0.28% against 0.34%. Every whole-IP deck keeps its 10 ps step.

**Regulation read on a drifting envelope.** In the alc run at tt the xin envelope's mean fell to 454.7 mV at 1.0 us and then rose again, to 457.4 mV at 1.2 us, when test_en falls, and 458.9 mV at 1.3 us. Its regulation figures were read on a moving envelope (design review, case 26). measure::settled_regulation now refuses the regulation figures while the envelope's mean over the last 100 ns differs from that over the 100 ns before by 0.25% or more, which the alc and alc_pushing scripts use. This run moved 0.34%, so at tt the alc bench prints no swing, settling, overshoot or ripple on these cells.

**Supply step read during start-up.** alc_step stepped the supply at 900 ns while the envelope still fell from its start-up peak. The step now goes to one of two copies of the IP on one time axis, and the script reads the difference of their envelopes. It prints nothing unless the envelope's mean over the first and the last 50 ns of the 200 ns before the step agree within 0.1%, and neither copy drifts at the end by the rule above. Under the load of other runs the two copies took more than the 30 minutes that signoff allows a deck (1802 s of CPU with the step at 1.2 us), so the step now comes at 1.0 us, the run ends at 1.5 us, and the bench may take 60 minutes. That run (`signoff sim signoff/ascfbosc.toml alc_step --corner tt`, 2925 s of CPU on a busy machine) prints nothing on these cells: before the step the envelope's mean moved 0.99% in 150 ns, at its turn from 465.4 mV at 0.75 us to 454.7 mV at 1.0 us. At 1.5 us the stepped copy read 466.7 mV against the twin's 462.3 mV, while the twin alone still rose 0.8 mV in every 50 ns, the drift that the twin takes out of the reading.

**Re-enable deck not regulating when alc_en fell.** The first alc_reenable run at ss_cold started the resonator with a kick of 50, which gave about 640 mV at xin, well above A_reg. With the loop's integrator starting empty, the envelope still fell 2.2% in 100 ns at 0.8 us, when alc_en fell, so the deck printed nothing. The kick is now 37. In the same run alc_en's return at 1.0 us left the core at full current until about 1.3 us, then the swing fell to 288 mV (0.61 of A_reg) at 1.7 us and was 401 mV at 2.1 us, the slow recovery of case 21.

**Floor deck bound to the cells' ports.** alc_floor instantiated bandgap_ref and amp_control with their own port lists, which the loop's redesign changes (amp_control gains osc_ok, bandgap_ref loses alc_en). It now runs the IP itself, with alc_en high and test_en low, and holds pk at 0.8 V through 1 kOhm, so that amp_control rests on its clamp whatever its ports are. The detector's follower only charges pk and its sink draws a few microamperes, so pk stays near 0.8 V. At tt it reads 272.2 mV at xin (0.579 of A_reg) with the core at 162 uA (`signoff sim signoff/ascfbosc.toml alc_floor --corner tt`, 656 s of CPU on a busy machine). The envelope approaches the floor's swing with a time constant near 200 ns (266.2 mV at 0.8 us, 272.4 mV at 1.2 us), so the run keeps its 1.2 us, because a shorter one reads the floor low. alc_floor_gain still instantiates both cells, since its break at g needs the core on its own, and must take their new port lists when they land.

**Power-down deck held to a 10 ps step.** Nothing oscillates in the powerdown deck, yet its two copies of the IP were held to a 10 ps step for 200 ns. It now runs with a 1 ns maximum step, and the truncation error still shortens the steps where a node moves. At tt it reads 0.0048 uA, as before, in 8.9 s of user time for the whole `signoff sim` against 175 s for the deck at a 10 ps step, both on a busy machine.

**Startup and steady could not share one run.** The steady rows could be read late in the startup run, but the specification's rows read startup.lo_pp_mv, startup.tau_ns, steady.swing_mv and steady.power_mw, signoff takes a figure only from the bench of its name, and it runs every bench's deck on its own. One deck for both would still run twice, so each deck was shortened instead.

**Fixed-mode decks started far below steady state.** steady, testmode and pushing kicked the resonator to 30% of its steady amplitude (a kick of 22, 2.75 mA of motional current at tt), and the envelope needed about 500 ns to come within 0.1% of its final value, most of it in growth. Near steady state the envelope relaxes with a time constant near 100 ns at tt and at ss_cold alike. The kick now follows the corner's supply, as in the toggle deck: 52 + 74 (vdd - 1.62), about 92% of the steady amplitude, in steady and testmode, and 50 + 70 (vdd - 1.62) in pushing, because its low-supply copy runs about 3% smaller than the corner's own (8.84 mA at 1.62 V against 9.07 mA at 1.98 V at tt). Each envelope still grows by more than 5%, which the scripts ask of a live resonator. steady now ends at 400 ns, testmode raises test_en at 200 ns and opens its window at 302 ns, and pushing ends at 500 ns. At ss_cold the steady deck's envelope moved 0.17% between 200 ns and 300 ns and read 532.7 mV (`signoff sim signoff/ascfbosc.toml steady --corner ss_cold`).

**Shortened decks against the longer ones.** Each fixed-mode deck and alc_floor was run at tt in both versions, the longer from commit a8e5b58, with `signoff sim signoff/ascfbosc.toml BENCH --corner tt -j 1`, on the same cells and extracted core.

| Bench | Figure | Longer deck | Shorter deck |
|---|---|---|---|
| startup (800 ns, 650 ns) | lo_pp_mv | 1197.76 | 1197.76 |
| startup | detect_ns | 301.72 | 301.72 |
| startup | tau_ns | 35.902 | 35.697 |
| startup | ok_edges | 1 | 1 |
| steady (600 ns, 400 ns) | swing_mv | 659.08 | 659.40 |
| steady | power_mw | 2.7474 | 2.7478 |
| pushing (600 ns, 500 ns) | ppm_per_v | 30.64 | 31.72 |
| testmode (730 ns, 530 ns) | f_osc_ghz | 1.918689 | 1.918689 |
| testmode | count_error | 0.626 | 0.374 |
| alc_floor (1.2 us, 0.7 us) | floor_over_reg | 0.597 | 0.6016 |

startup runs the same circuit from the same start, and its figures from the old run cut at 650 ns equal the new run's. tau_ns moves because the fit keeps the envelope below half its final value, and the final value at 650 ns is 1.8% below that at 800 ns. The count is 39 in the longer deck and 38 in the shorter, against 38.374 predicted in both, because the window now opens at another phase of div8. A count within one of the prediction is all that the row resolves. alc_floor's longer deck still rose 0.27% in its last 100 ns and so read its floor low, while the shorter one starts 3% above the floor at tt and still falls 0.16% in its last 100 ns, so it reads about 0.4% high, the side on which the row's maximum is safe. Its settled value, from the longer deck's time constant, is near 281.7 mV (0.599).

**Pushing read on a slow frequency drift.** Both copies' frequencies still rise by 10 to 20 ppm over several hundred nanoseconds after the amplitude has settled, and the difference between the copies moves with them. With the run cut to 450 ns the pushing deck read 32.0 ppm/V at tt against 30.6 ppm/V from the 600 ns deck, whose own reading moves from 29.8 to 30.6 ppm/V as the end of its 200 ns window goes from 450 ns to 600 ns. The run now ends at 500 ns and reads 31.7 ppm/V, about 1 ppm/V above the longer deck, which is the drift of the longer deck's own last 150 ns.

**Test mode costs twice the steady deck per nanosecond.** testmode takes about 218 time points per simulated nanosecond at tt, against 113 in the steady deck, from the first nanosecond on and also in a run with ref_clk held low until 250 ns, so the clock's edges do not set the finer steps; the cosimulated counter and its bridges are the likely cause, which was not tried further. It costs about 0.87 s of CPU per ns against 0.39 s for steady. Only its length was cut (730 ns to 530 ns).

**Loop decks started from the preset.** With en high from the start, the operating point has no swing, so osc_ok is low and amp_control holds its integrator at the preset. A copy of the alc_reenable deck at tt, kicked to about A_reg and saving the integrator node c, released the loop 40 ns after the start with c at 0.649 V. The envelope rose to 0.62 V at 100 ns and was still falling 1.3% in 100 ns at 690 ns, when c had reached 0.777 V (`signoff sim signoff/ascfbosc.toml alc_reenable --corner tt`). The alc_pushing deck at ss_cold, started the same way, still moved 0.84% in 100 ns at 800 ns. The loop decks now hold pk at 0.55 V and the integrator's c and o at their regulated level by .ic, so that the operating point has osc_ok high and the loop released, and the kick starts the resonator near A_reg. The levels come from the ends of such runs: c is 0.765 V at tt, and 0.678 V at 1.62 V and 0.695 V at 1.98 V at ss_cold. They belong to this amp_control, so a change of the cell needs them read again, from a run of the deck that saves v(xdut.xcontrol.c). A stale level shows as a refused figure, never as a wrong one, because every loop deck reads its state by the drift rules.

**The loop's final approach is slow.** Near regulation the error left to the integrator is a few millivolts, so c moves about 10 mV per microsecond. With c started 4 mV above its regulated level at ss_cold, the alc_reenable envelope started at 447 mV and still rose 0.38% in 100 ns at 0.5 us, so that run printed nothing (`signoff sim signoff/ascfbosc.toml alc_reenable --corner ss_cold`). c now starts at 0.678 V with a kick of 40, and alc_en falls at 0.6 us. In alc_pushing the high-supply copy, started at 0.700 V, still moved 0.31% in 100 ns at 0.8 us; from 0.695 V it moves 0.16% and the deck reads 459.4 mV and 449.5 mV, 2.11% of A_reg apart, and 70.6 ppm/V (`signoff sim signoff/ascfbosc.toml alc_pushing --corner ss_cold`). The same deck then moved 0.1% in the 100 ns before the fall, at 0.975 of A_reg, and read a return within 5% of A_reg 0.884 us after alc_en rose, with a lowest swing of 0.790 of A_reg at 1.25 us. In alc_step at tt the twin moved 0.012% over the 150 ns before the step at 0.5 us, but the stepped copy still moved 0.29% in 100 ns at 1.0 us, so that run printed no static error. The run now ends at 1.1 us, 600 ns after the step, and reads a static error of 0.232% and an excursion of 2.805% (`signoff sim signoff/ascfbosc.toml alc_step --corner tt`).

**Floor deck approached the floor from far below.** Kicked to about 10% of the steady amplitude, the alc_floor envelope at tt rose with a time constant near 220 ns and still moved 0.27% in its last 100 ns at 1.2 us, where it read 280.6 mV (0.597 of A_reg). The kick now follows the corner's supply to near the floor's swing, the run ends at 0.7 us, and the script asks for the drift rule of the regulation figures instead of growth, since the start may lie above or below the floor. A first kick of 14.7 + 47 (vdd - 1.62) started 10% below the floor at ss_cold, where the envelope still moved 0.40% in 100 ns at 0.7 us and the deck printed nothing, while tt read 281.5 mV (0.599 of A_reg) and ff_hot 405.8 mV (0.8635), each moving under 0.1% in its last 100 ns (`signoff sim signoff/ascfbosc.toml alc_floor --corner ss_cold`, and tt, ff_hot). The kick is now 16.5 + 48 (vdd - 1.62), at or up to 5% above the floor at the three corners, and ss_cold reads 190.2 mV (0.4047 of A_reg), moving 0.01% in its last 100 ns. A floor that moves by more than about 7% needs the kick set again.

**Mission mode where no row needs every block.** With test_en high the prescaler raises the cost of each nanosecond by about a third (0.42 s of CPU per ns for the steady deck against 0.31 s for startup at tt). The step rows and the re-enable rows do not ask for every block running, so alc_step and alc_reenable now run with test_en low, as alc_pushing and alc_floor did.

**Regular-threshold input pairs left no tail headroom.** The second design of amp_control took pfet_01v8 pairs without degeneration, whose source-gate voltage at 0.5 uA is near 1.1 V, so pair 1's common source sat at 1.41 V at tt with pk at 0.34 V, too close to a 1.62 V supply at ss_cold. lvt pairs put the two sources at 0.95 V and 0.73 V at tt.

**A plain mirror output gave the integrator a gain of 70.** With uncascoded copies, the half point of alc_transfer moved 10 mV as o crossed the V-to-I device's range at tt (cell .dc with V_t at 262 mV), which is the finite-gain fault of the first design again. The copies and the PMOS mirror now have cascodes biased from s2 and pb, on the output and on the copy branch alike, and the gain from pk to o is about 2900 at tt, 3500 at ss_cold and 410 at ff_hot.

**Switches in the sources of the output copies shifted the balance.** A minimum switch in the source of a copy in weak inversion dropped about 2.5 mV and moved the half point by 3 mV. The output stage has no switch now. While the loop is held, switches tie o and c to the preset, and the transconductor's current flows into the preset replica.

**The clamp fell short of four units.** The V-to-I mirror at a low overdrive needed more voltage across Mpo than Mcl could spare, and an NMOS series switch with its source at ib_core passed 15.6 uA at most, so the floor read 0.24 to 0.29 of full current. The mirror now uses lvt fingers of W 1 L 2, Rv is 37.5 kOhm, so that o can ask for well over the clamp, and the series switch is W 4. alc_transfer reads the floor as 0.22 at tt, 0.24 at ss_cold and 0.21 at ff_hot.

**The V-to-I gain is half the mirror's ratio.** The mirror of 5 gives 47 uA/V at tt rather than about 100 uA/V, because Mpo's source sits below vdd on the clamp device and its body is at vdd. Gm and the V-to-I gain are read by a .dc with o held by a source, and Ci and Rz come from those figures and the plant's 19 kOhm.

**The proportional step at release undid the preset.** Released at osc_ok, pk - ref is still about 120 mV short of V_t, so the transconductor sinks its full current through Rz and o fell 0.15 V below c at tt. That took i_alc from the preset to near zero while the envelope still grew, and with the V-to-I device switched off while held, i_alc also needed 40 ns to start. The envelope overshot by 40% at tt and 35% at ff_hot in the whole IP with V_t from ideal sources. The V-to-I device now runs while held, and Rz is 38 kOhm, a zero at 2.6 MHz, which halves the step for a phase margin near 60 degrees.

**A run latch on the first zero crossing came late.** Holding the loop after osc_ok until pk - ref first reached V_t, sensed by a copy of the output stage, set 60 ns late at tt (the envelope overshot by 62%) and never at ff_hot, where the copy's offset and the slow mirror node kept its node low. The latch was removed.

**vtn far from ref saturates the pairs.** With the present bandgap_ref's vtn at 207 mV and ref at 95 mV at ss_cold, pair 2 is tilted past its linear range, pair 1 cannot balance it, and the transconductor's output stays near zero whatever the error, so the loop rested on its clamp at 0.43 of A_reg. The cell is designed for vtn within 40 mV of ref, as the bandgap's redesign places it. Degeneration would widen the range but bring back the tail-mismatch offset of the first design.

**Offset still wider than the band.** In 15 mismatch samples at tt, alc_transfer's half point ranged from 247.5 mV to 277.5 mV, a sigma near 9 mV against the 262 mV design value, so three samples fall outside 249 mV to 275 mV (`signoff sim signoff/ascfbosc.toml alc_transfer --corner tt -j 1`, a deck whose half point was then read to 5 mV only). Without degeneration the offset comes from the threshold mismatch of the four input devices and of the weak-inversion copies, each of whose sigma reaches the input about twice. Larger input devices and copies in stronger inversion with longer channels are the next step; the input devices load pk and ref, whose filters sit near 15 ns.

**A preset as a share of the sink was wrong at both ends.** The regulated core current stays near 290 uA at every corner while the sink runs from 17 uA (ss_cold) to 37 uA (ff_hot), so i_alc must be the sink less about 10 uA (record doc/records/alc_4_replica_preset.md). The replica is now fed sixteen fingers, and Rc (72 kOhm) draws vp / Rc, about 11 uA, from it. vp falls with the threshold at ff_hot where Rc falls with the resistor corner, so vp / Rc moves little. In the cell alone (bias_cgm, the core without its resonator and amp_control, released with pk - ref at V_t) the preset puts the core at 275 uA at tt, 293 uA at ss_cold and 284 uA at ff_hot. In the whole IP it gives about 270 uA at tt, 255 uA at ff_hot and 340 uA at ss_cold (record doc/records/alc_5_tracking_preset.md), so ss_cold wants a little more i_alc.

**The preset had not settled on Ci at release.** With eight replica fingers and Rc at 144 kOhm, vp charges 1.6 pF through about 144 kOhm until the replica conducts, and 300 ns after en c sat at 0.686 V against 0.775 V settled at tt. The core then fell only to about 370 uA after release and the envelope overshot by 15% (`signoff sim signoff/ascfbosc.toml alc --corner tt` at commit 722379c). The replica now runs at twice the current with half the resistances, and c is within 6 mV of vp at release.

**A mirror-loaded transconductor of lvt devices gave a DC gain near 40.** To bring amp_control from 40 MOSFETs to 20, the folded and cascoded output (ten devices) gave way to an NMOS mirror on the pairs' own drains. With lvt pairs at L 2 and lvt loads the gain from pk to o read 36 at tt, set by the output conductance of M1v (102 nS) and Mx (107 nS). Standard-threshold pairs (pair 1 at L 4) and standard-threshold loads at L 8 raise it to about 170, and y then sits near the o of the operating point, so alc_transfer's half point reads 261.8 mV, 261.8 mV and 261.9 mV at tt, ss_cold and ff_hot.

**An lvt pair 1 let o rise above its common source.** At ff_hot the loop regulates with i_alc near 26 uA, 92% of the clamp, where the V-to-I device compresses and o must reach 0.9 V. That is above pair 1's common source with lvt devices (0.81 V), so pair 1 stopped, and the loop rested 15 mV above V_t with the swing at 1.07 of A_reg (copy of the alc deck at ff_hot). Standard-threshold devices put s1 at 1.49 V at ff_hot and 1.47 V at ss_cold, which leaves 0.15 V for the tail and its switch at 1.62 V.

**The transconductor's sink pulled the preset down.** While held, pk - ref is far below V_t, and the transconductor's full current flowed from vp through the preset switch. c sat 40 mV to 120 mV under the replica's vp at release, and the core fell only to about 500 uA at tt and 430 uA at ss_cold instead of 290 uA (copies of the alc deck). Both tails now run through one switch, Mts, which is off while held.

**V_t's start-up peak wound the integrator after release.** bandgap_ref's V_t reads 400 mV to 500 mV until about 440 ns after en at tt and ff_hot, while osc_ok rises at 311 ns and 275 ns. Released at osc_ok, the loop took the swing as too low and raised the core current for about 150 ns, and the envelope overshot by 16% to 33% at tt. Mts now follows hold through 1 MOhm and 0.28 pF, so the pairs start about 130 ns after release at tt and c stays at the preset until then. The delay grows at ss_cold, where V_t is already valid at osc_ok, because the PMOS threshold is a larger part of the lower supply. A first version hung the delay on hold with a 1 MOhm pull-up, so hold rose with a time constant near 1 us when the loop was held again and Msw stayed on. The pull-up is now 300 kOhm against Rd's 1 MOhm, which lifts hold to 0.77 of vdd at once.

**A faster integrator rang.** With Ci at 1.0 pF and Rz at 61 kOhm for a faster integrator, the loop at tt swung from 0.81 to 1.07 of A_reg after the pairs started, following V_t's dip with too little damping (copy of the alc deck at tt). Ci stays at 1.6 pF with 38 kOhm.

**start_hold reads the bias's fast-start pulse.** The alc bench divides the least core current before half of A_reg by the core current at arm, which is still falling from the fast-start pulse (1004 uA at arm at tt, 776 uA at 270 ns, 753 uA settled). i_alc is held at zero until osc_ok, which comes after the envelope passes half of A_reg at every corner, so the figure (0.763 at tt, 0.727 at ff_hot) is the fixed-mode decay itself. The cure lies in bias_cgm's pulse or in the row's reference current, outside amp_control.

**V_t's settling sets the drift at 1.2 us.** At tt V_t dips to about 239 mV near 600 ns, rises to about 268 mV near 950 ns, and its mean still moves by up to 1.5% between 1.0 us to 1.1 us and 1.1 us to 1.2 us (copies of the alc deck that also save vtp and vtn). The regulated envelope follows it (pk - ref is about 0.8 A - 120 mV), so its mean moves by more than the 0.25% in 100 ns that the alc bench allows before it prints regulation figures, however the loop is set. A flag from bandgap_ref that V_t is valid, or a faster settling V_t, is needed to meet the regulation rows at tt.

## Layout

**Rg could not be drawn.** The schematic gave Rg as res_high_po with W 2 um and L 0.35 um, a width that the kit's generator does not draw and a length under its 0.5 um minimum. The kit's fixed-width models of 2.85 um and below carry an end resistance that rises at low bias, so a 2.85 um strip cannot go below about 347 ohm at tt. Rg is now res_high_po_5p73 with L 3.3 um, which gives 254 ohm at tt against 255 ohm before (ngspice operating point, 1 mV across it, -40 C to 85 C within 7 ohm).

**M1 contacted at one end only.** Below a length of 0.26 um the kit's transistor generator contacts alternate fingers at alternate ends. The script raises the generator's min_allc limit for M1, so that every finger has a contact at both ends, and both of the sign-off's DRC decks pass.

**Dummies counted as devices.** A dummy finger with its source and drain on one net and its gate on another is kept by LVS. Every dummy in the M2 row now has its gate, source and drain on one net: vdd at the row ends and beside M3, ib on M3's drain side.

**Supplies shorted through the small transistors.** Via pads grown sideways for their metal enclosure touched across the 0.44 um strip pitch of the L 0.15 um devices, which shorted xin, ib, vdd and vss together. Vias on source and drain strips are now 0.26 um wide and grow along the strip.

**Outer M2 drains left open.** The first xout bus of the M2 row started at the xout riser and missed the three outer drains of the left half. It now starts at the first drain.

**g shorted to enb at other sizes.** A trial of the script with other core sizes moved the g line, which followed Rg's lower end, onto the via that brings enb to Minvn. The g line now runs at a fixed height just above the substrate ring.

**Metal and MIM spacing.** The xout track is wider than 3 um and needs 0.4 um to other metal4, and the two Cdec units were drawn with their MIM layers 0.8 um apart against 0.84 um. The track and the Cdec units were moved apart.

**Extraction costs about 10% of the loop gain.** On the core alone at tt, `signoff sim signoff/pierce_core.toml loopgain --corner tt` reads 3.65 on the extracted layout against 4.02 on the schematic. Removing the extracted capacitors one pair at a time shows where it goes: g1 to xout (1.6 fF, 3%), g1 to vss (6 fF, 3%), ib to xout (22 fF, 2%) and about 140 fF from xout and xin to the supplies (3%). Most of it lies between gate poly and the source and drain contacts inside M1 and M2, so no wiring change removes it, and narrowing M1's buses won 0.4%. The core alone keeps a margin of 21% at every corner. In the whole IP, the loopgain bench of signoff/ascfbosc.toml with pierce_core's layout key added reads 3.21 at ss_cold and 2.87 in its worst of 30 mismatch samples (5 samples under 3), so the core's sizes need about 6% more loop gain before that key is added. A larger Cdec would also shrink the ib to xout term, which M2 turns into a loss at xout.

**Array narrower than the transistor bands.** With C1 and C2 at two units of 5.9 um, the capacitor array shrank from 62.7 um to 48.3 um, and the substrate and n-well rings, which take the array's width, no longer held the M2 row and the enable devices, so LVS found xin shorted to en. The array's columns are now spread to at least 62.7 um.

**Co-design refused the drawn gate resistor.** The extracted core names Rg as res_high_po_5p73 with no w, because that model carries its 5.73 um width in its name and wraps res_high_po in an instance x0. The netlist reader now takes the width from such a name, and the operating-point probes reach the inner instance.


## Model

**No noise plot after the loop sweeps.** The loop deck wrote `noise1` after two `.ac` runs, but ngspice numbers its plots across analyses, so that plot did not exist and the deck stopped. Each noise run leaves its integrated plot current, so the deck now steps back one plot (`setplot previous`) before it writes the spectra.

**Parameter reader refused by Icarus.** A `case` on a string and an unpacked array of names are not supported by Icarus 13 (`sorry: unpacked array parameters`, and width errors at run time). The model now maps each name to an index with a function of plain comparisons.

**Detector deck ran for over six minutes.** Three copies of bias, detector and comparator, with the buffer and prescaler, were held to a 10 ps step for 620 ns. This deck has no resonator, so it now runs without a maximum step, and the truncation error keeps the carrier's steps short once it starts. Two copies remain.

**Ramp never tripped the detector.** With the real bias and xin's own DC level, a carrier ramping at 0.5 mV/ns had not tripped osc_ok when it reached 175 mV, and a carrier growing with a 30 ns time constant tripped only at 770 mV. The detector's hold and reference filters lag a fast-growing carrier by about 40 ns. The deck now drives two carriers that grow exponentially with different time constants, and the bench solves their trip times for the threshold and the delay.

**Detector never asserted at ss_cold.** With the model's own time constant (36 ns at ss_cold), the fast carrier reached the steady amplitude of 686 mV before the detector tripped, so the trip time no longer followed the exponential and the bench printed no threshold. The carriers now grow from 5 mV with time constants of 50 ns and 100 ns at every corner, which gives 148 mV and 51 ns at tt and 134 mV and 66 ns at ss_cold.

**Growth run had not settled.** Started at 60% of the steady motional current, the xin envelope still moved 1.5% in the last 100 ns of 350 ns, because xin's DC level keeps drifting after the amplitude has nearly settled. The xin amplitude also reads about 92 ohm times the motional current at every amplitude, while the swing's limiting slows the growth already at a few percent of the final amplitude. The run now starts near 20% and fits the compression of the growth rate, ln(1 - r / sigma) = n ln A - n ln A_ss, which gives A_ss and n without waiting for the envelope to settle.

**Bias delay read as 188 ns.** The fast-start pulse drives the core current to 1.7 mA at 50 ns at tt before it settles at 750 uA. Taken as entry into a 10% band, the bias delay was 188 ns, which held the model's growth back past the start of the transistors' own. The bias delay is now the first crossing of 90% of the settled core current (37 ns at tt), as bias_start measures it.

**Model runs that never ended.** The testbench waited for enable and then for the stop time less the enable time. Capacitor draws run for 2 ns, and a negative delay in Icarus waits forever. The stop now runs in parallel with the enable.

**Integer percent error.** The tests caught an error of 0 instead of 10% for integer inputs, from Tcl's integer division. The percent error now divides in floating point.

**Model fault candidates too weak.** By hand estimate, slips that load xin from lo_buffer or peak_detector (a short bias resistor, a larger coupling capacitor) move the loop gain by less than 30%, because their conductance reaches xin through small capacitors. These were not simulated. Current cuts in bias_cgm were simulated on a patched copy. R1 at 0.35 um gave a loop gain of 2.1 at ss_cold, MO1 at a fifth of its width 1.55, and the fast-start diode MF2 left on after the pulse 1.57 with 82 uA in the core, where an earlier version of the model bench printed a start-up of 2.65 us. MO1's source on nr instead of vss gives 1.14 at tt and 11.0 us, which is the planted fault.

**A slow bias start-up did not give a cheaper model fault.** A fault that delays the bias start by several microseconds would move startup_us past 5 us without the slow growth run. In a bias-only deck of 12 us (bias_cgm with the extracted core as its load, Gear), the start-up pull-down MS3 at W 0.42 um and L 20 um, 50 times weaker than drawn, still started the bias in 0.56 us at tt and ff_hot, and at ss_cold the run stopped with a time step too small. The kit has no model bin for a longer channel, so no such slip reaches 5 us.

**Slow start-ups did not fit in the growth run.** At a loop gain near 1.1 the growth time constant is about 1.2 us, and a run that waits for the envelope to settle would take several microseconds of transistor time. The growth run now lasts four small-signal time constants, at most 1.2 us, and the compression fit extrapolates the steady amplitude. Under the fault the model bench takes about 9 minutes of CPU at tt and 8 at ff_hot.

**Decks read differently outside signoff.** Run by hand with ngspice, the loop deck read a loop gain of 4.97 and the bias deck a core current of 925 uA at tt, against 4.72 and 753 uA under `signoff sim`. signoff starts ngspice in its HSPICE compatibility mode with a scale of 1e-6, which the kit's models need. Every figure of the model bench comes from runs under signoff.

**Bandgap held with only R2 conducting.** With R2a and R2b equal, every current too small to turn on the PNPs balanced the amplifier, and a mismatch offset of about 1 mV held one sample at ss_cold there after the supply ramp. R2a now has 20 units against R2b's 19, so node A sits 5% above node B in that state and the amplifier raises the current until Q1 conducts. All 30 samples start from the ramp and from en at the three corners.

**vtn moved down, V_t rose at ss_cold.** The follower that puts vtn near the detector's ref leaves vtp near 0.3 V, while node A sits at Vbe. Mpo then has 0.2 V to 0.5 V more drain voltage than Mpa and Mpb, and channel-length modulation raised V_t by about 3% at ss_cold and tt against ff_hot. R2 was lengthened to 19 and 20 units, which lowers the CTAT share, and Mpo's width centres V_t at 260 mV. The three corners read 256 mV to 263 mV.

**Faster start-up kicks latched at high current.** A single pull-up of W 0.42 L 4 on the kick node, or a kick device of L 1 or L 2, brought V_t up within 50 ns, but at ff_hot the kick stayed on, because Mns, with its gate at a Vbe near 0.6 V, could not pull the kick node below the stronger pull-up, and V_t latched near 1.0 V. The stacked weak pull-up stays, and with it the peak after en (record doc/records/bandgap_start_1_kick.md).

**Bandgap latched at high current with a larger tail.** A tail of a full branch current, mirrored from the source gates, held V_t near 850 mV at ss_cold. With the source gates low, the tail drew more than the W 1 mirror loads could deliver, both amplifier outputs fell to the tail node, and the source gates stayed low. The tail stays at half a branch current. A tail fed from a resistor removes that loop but leaves the zero-current state stable, because both inputs then sit at 0 V (record doc/records/bandgap_start_2_clamp.md).

**Larger input pair slowed the settling.** The low-threshold pair at W 8 L 4 cut V_t's sigma at tt from 15.7 mV to 9.8 mV, but V_t took 2.7 us to settle within 5% after en. W 8 L 2 gives 11 mV and 0.6 us to 0.9 us. The sources and the pair now share the spread about equally.

**Slower sources lost the amplifier's headroom at ss_cold.** With the sources at W 4 L 8 and 1.7 uA a branch, the source gates sat at 0.27 V at ss_cold and the tail of the low-threshold pair at 0.27 V as well, so Mim had no drain voltage left and V_t read 168 mV. The pair is now the standard-threshold nfet_01v8 at W 8 L 8, whose larger Vgs puts the tail near 0.18 V, and the sources are W 8 L 8. V_t at ss_cold then moves by less than 1 mV between 1.62 V and 1.8 V.

**Standard-threshold pair held with only R2 conducting.** After the supply ramp at ss_cold, V_t settled at 42 mV. Nodes A and B sat near 0.4 V with only R2a and R2b conducting, below the threshold of the standard pair, so the amplifier was off, and the current-sensed kick had let go at about 30% of the final current. The node-A kick of the earlier cell now stays beside the new one as a backstop, and it pulls the source gates down until node A nears Vbe.

**Kick delayed by a charged sense node.** The sense node of the current-sensed kick was left above vdd after en fell, and the threshold sink needed 180 ns to pull it down, so the kick fired late. Msxoff holds the sense node at vss while en is low.

**Short bias copies moved vtn.** Mpc and Mpt at W 2 L 4 in place of W 4 L 8, to take capacitance off the source gates, raised vtn from 67 mV to 124 mV at tt and to 262 mV at ff_hot, because the short devices do not copy the long sources. They stay at L 8.

**The node-A kick was too slow for the larger sources.** With four times the gate area on the source gates, the kick alone took 1.2 us to 1.6 us to bring V_t to 90% after en at tt and ss_cold, past the enable row. The current-sensed kick now starts the cell, and the node-A kick only backs it up (record doc/records/bandgap_start_4_sensed_kick.md).

**Longer mirror loads slowed the start.** In 30 samples at tt with one device group at a time given a mismatch weight near zero (its mult raised to 1e6, which scales only the mismatch term of the kit's models), the sources Mpa, Mpb and Mpo carry about half of V_t's variance, the mirror loads Mld and Mlo about 37%, the resistors about 9% and the input pair about 1%. Loads of W 4 L 16 in place of W 2 L 8 lowered the sigma from 3.1 mV to 2.7 mV at tt, but V_t took 1.03 us to 1.20 us to reach 90% after en at tt and ff_hot, past the enable row, so the loads stay at W 2 L 8.

**Amplifier blind and starved after the kick.** With attempt 4's cell, nodes A and B needed 150 ns to 250 ns to charge to Vbe after the kick, dl sat near 1.3 V with no current in Mld, and the tail mirrored from the source gates had no current until vg reached the sources' band, so nothing stopped vg once the kick had pushed it there (copy of the cell in a 3 us enable transient at each corner). Followers on the kick node preset nodes A and B, Msw ties dl to vg while the kick is on, and the tail is fed from Rs (record doc/records/bandgap_start_5_presets.md).

**Backstop kick at L 20 stopped the operating point.** With Mks at W 0.42 L 20, the transient operating point of the supply-ramp deck at ss_cold failed at vdd 0 with a time step too small at Q1, in every sample (`signoff sim signoff/ascfbosc.toml bandgap_start --corner ss_cold --samples 30`). The same runs pass with Mks at L 8, which is still weak enough to add nothing to the peak.

**Reference on onb drew 9 uA with en low.** With Rs from vdd into Msd, and Msd, Mtl and Msr all on onb, ns sat at vdd while en was low, and Msr conducted from onb into the sense node that its reset switch held at vss. alc_target read 9.0 uA for the powered-down copy at tt (`signoff sim signoff/ascfbosc.toml bandgap_start alc_target --corner tt,ss_cold,ff_hot --samples 30`). Msr's source is on vss, where ns at vdd makes it hold the sense node at vss by itself, and the reset switch was removed.

**Floating kick node fed the presets with en low.** Without a reset on the kick node, it floated near 0.7 V while en was low, and the followers put about 0.1 uA into nodes A and B (powered-down copy, 0.097 uA at tt and 0.109 uA at ss_cold, `signoff sim signoff/ascfbosc.toml bandgap_start alc_target --corner tt,ss_cold,ff_hot --samples 0`). Mnkoff holds the kick node at vss while en is low, and the copy draws 0.00005 uA at tt.

**A half-width copy carried more than half.** Mpc at W 2 L 8 into an Rc of twice the length raised vc from 0.531 V to 0.634 V at tt (copy of the cell), so vtn rose by about 60 mV. The narrow copy does not carry half of the W 4 device's current. Rc is 960 um, which puts vtn at 64.5 mV, 29.5 mV and 171.5 mV against the detector's ref of 74.7 mV, 12.0 mV and 170.7 mV (`signoff sim signoff/ascfbosc.toml alc_target alc_target_detector --corner tt,ss_cold,ff_hot --samples 0`).

**Small presets spread the start at ss_cold.** With the followers at W 0.42 L 1, bandgap_valid at ss_cold spread from 221 ns to 316 ns in 30 samples. With the mismatch weight of the followers and Msw set near zero it spread from 229 ns to 253 ns, while with that of Msr and Msd, Mps, the kick inverter or Mk, one group at a time, it still reached 314 ns to 317 ns (`signoff sim signoff/ascfbosc.toml bandgap_start --corner ss_cold --samples 30` on patched netlists). The followers' threshold mismatch tilts nodes A and B when the kick lets go. They are W 0.84 L 2.

**V_t at ss_cold followed the tail current.** With tails of 4, 5 and 6 reference units, V_t read 256.3 mV, 257.7 mV and 260.9 mV at ss_cold while tt moved by 0.4 mV (copies of the cell under the benches, nominal), and the peak at ff_hot rose with the larger tails. The tail is 5.5 units.

**Mismatch draws follow the netlist order.** Removing a reset switch that carries no current in operation changed V_t's sigma over the same 24 sample seeds at ss_cold from 2.80 mV to 3.58 mV, because ngspice draws the samples in instance order and every later device got another draw. Compare figures from different netlists as distributions, and keep the schematic's instance order when you reproduce a sampled run.

**Kick landed vg below its settled value at ff_hot.** In attempt 5's cell Mk still pulled vg down at 5 mV/ns to 7 mV/ns while the sense node and the kick inverter switched, so vg fell 30 mV to 35 mV below its settled value and V_t peaked at 1.08 in the worst sample at ff_hot. A faster inverter cut the peak to 1.06 but left V_t 5% to 7% low for 150 ns, because node B, preset near 0.96 V against 0.63 V settled, then fell past its value. Mk is now a low-threshold device at L 11, the followers are low-threshold with Mfb at L 4, and a 60 fF capacitor across Rt filters the short peak (record doc/records/bandgap_start_6_output_filter.md).

**A kick mirrored from Rs overshot.** Mk with its gate on ns and a switch to vss on the kick node would make the kick a multiple of Rs's current, which spreads about 1.7 times over the corners. ns sits at vdd while en is low, because Rs pulls it up and Msd's source is onb, so the mirror starts at full drive when en rises. With mirror ratios of 16 to 60, V_t peaked at 1.5 to 3.1 times its settled value at tt and ff_hot (copy of the bandgap_start deck, worst samples). Mk keeps its gate on the kick node.

**vtn sink fed from ns.** Msk with its gate on ns, in place of the quarter-branch copy Mpt and the diode Mbd, would save two MOSFETs. At W 3.86 L 2, vtn rose to 104 mV at ss_cold against a ref of 12 mV, because at -40 C ns gives Msk too little drive to take Mpo's current at a few tens of millivolts. At W 6, vtn read 55 mV, 31 mV and 143 mV (tt, ss_cold, ff_hot), but the sink then came on differently during the start and V_t peaked at 1.10 to 1.14 at ff_hot (copies of the cell, nominal operating point and worst samples). Mpt and Mbd stay.

**First enable after a long power-down peaked higher.** The en toggle of bandgap_start follows 4 us of operation with 2 us of en low, which leaves nbias, the gate of the vtn sink Msk, near 0.27 V when en rises. After a supply ramp with en held low, nbias sat near 0.09 V, Msk came on late and vtn rode up to about 0.29 V while the kick ran. In a copy of the bandgap_start deck with a 1 us supply ramp and en low until 3 us, 30 samples at each corner under the corner headers that signoff writes, attempt 5's cell peaked at 1.18 at tt, 1.08 at ss_cold and 1.20 at ff_hot. A switch that held nbias at 0.27 V until en rose brought its worst ff_hot sample back to 1.08, so nbias was the cause. Mvoff now lifts nbias while en is low, and Mbd's source is on onb, so nbias starts from one state after every power-down. In the same copy the cell of attempt 6 peaks at 1.004, 1.046 and 1.036 and is valid within 208 ns, 258 ns and 144 ns (tt, ss_cold, ff_hot). bandgap_start itself still enables only after the short toggle.

**Backstop needed after the supply ramp.** Without Mpw, Mns and Mks, an earlier step of attempt 6 (before the change to nbias) would have 27 MOSFETs, and its figures after en were unchanged in 30 samples at each corner. After the supply ramp, though, V_t sat at 14 mV to 19 mV in all 30 samples at ss_cold, and took up to 0.93 us to reach 90% at tt (copy of the bandgap_start deck with the cell's netlist edited, under the corner headers that signoff writes). The sensed kick alone does not bring the cell out of that state, so the backstop stays.

**The pairs' switch kicks V_t, and a faster integrator rings.** With both new cells in the IP, the alc runs at commit 8e09a5d still print no regulation figure. Saving pk, ref, vtp, vtn and amp_control's nodes in a copy of the alc deck (`signoff sim` on a scratch configuration under build/, tt and ff_hot) shows why. When the switch in the pairs' tails closes, about 130 ns after release, the tail nodes rise by about 0.3 V and couple through the pairs' gate capacitance into vtp and vtn, whose source impedance in bandgap_ref is high. V_t jumps from 261 mV to 301 mV at tt (322 mV at ff_hot) and takes about 150 ns to return. The loop follows it, the integrator node c rises by 60 mV to 90 mV, and the core falls to 215 uA at tt. The integrator then returns at about 0.15 V/us, a loop time constant near 300 ns, so the envelope dips to 408 mV at 750 ns and is still rising at 1.25 us. A delay of 14 ns in place of 130 ns (Rd 50 kOhm) moves the kick to release and leaves the same dip at tt and a 21% overshoot at ff_hot, though at ss_cold the envelope then settles at 471 mV from about 850 ns. Doubling Gm/C (Ci 0.8 pF) with the zero kept near the plant's pole (Rz 144 kOhm) makes the loop ring with a period near 600 ns (379 mV to 489 mV at tt), because V_t moves with the pk pair's tail on every swing of the loop. Neither change was kept. The next step is to stop the pairs from moving V_t, with matched gate loads on vtp and vtn and a capacitor between them, or tails that stay on while the loop is held, and only then a faster integrator.

**alc_floor read 1.43 at ss_cold.** In the shortened alc_floor deck, en is high from the first point and pk is held at 0.8 V, so amp_control is released at once. Its integrator node c took the operating point's 0.23 V at ss_cold and slewed at about 0.26 V/us, so the clamp was still far off when the 0.7 us run ended, and the core ran at 493 uA (a copy of the deck that saves osc_ok, hold and c). The deck now starts c and o at 1.2 V by .ic, and the clamp holds from the first point: 0.604, 0.406 and 0.869 at tt, ss_cold and ff_hot (`signoff sim signoff/ascfbosc.toml alc_floor --corner CORNER -j 1`).

**CI still over 25 minutes.** With the lighter loop cells and the shortened decks, a clean-clone `bash .ci/run` at 5ad2b7c took 26 minutes 53 seconds on an idle 8-core machine (spec check 1293 s, fault check 310 s), against 32.7 minutes at e63fa0d. In the 20 us bandgap_start deck at tt, the lighter bandgap_ref cut the circuit from 339 to 195 equations and the load time from 54 us to 38 us an iteration. Two runs now set the time: testmode, whose cosimulated counter costs about twice the steady deck per simulated nanosecond (686 s to 795 s a corner), and the fault core_sink_on_nr, which reruns the model bench at three corners after the spec check. The fault guards the model, so it stays aimed at model_startup.
