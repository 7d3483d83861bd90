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

**Power-down deck held to a 10 ps step.** Nothing oscillates in the powerdown deck, yet its two copies of the IP were held to a 10 ps step for 200 ns, which took about 175 s of CPU at tt. It now runs with a 1 ns maximum step, and the truncation error still shortens the steps where a node moves. `signoff sim signoff/ascfbosc.toml powerdown --corner tt,ss_cold,ff_hot` reads 0.0048 uA, 0.00043 uA and 0.866 uA, the figures of the clean-clone CI run at f20e38e, in under 10 s a corner.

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
