# ascfbosc

ascfbosc is a 1.9 GHz reference oscillator IP for SKY130. A single NMOS transconductor sustains oscillation in a Pierce loop around an off-die thin-film bulk acoustic resonator (FBAR), and a constant-gm bias sets its current from one poly resistor. A common-source buffer drives the carrier (lo) into a mixer-like load. A divide-by-8 TSPC prescaler and a SystemVerilog window counter form a production test mode, in which a logic tester reads the frequency as a count against its own 100 MHz clock. A peak detector with a comparator raises osc_ok once the resonator swing is usable. With alc_en high, an amplitude control loop closes the detector onto the core's bias: the core starts at full current and then runs at the current that holds one regulated amplitude, as Otis proposes in section 7.3.2 (Amplitude Control Loop). With alc_en low the core keeps its fixed constant-gm bias, which is the mode of the specification's rows.

```
                 vdd                                       ref_clk start
                  |                                          |     |
 en --> bias_cgm --ib_core--+--> pierce_core --xin-+--> lo_buffer --lo--+--> mixer-like load
          |  |              |    |  C2   C1  |     |                    |
          |  |      i_alc --+    |  xin  xout|     +--> peak_detector   +--> prescaler_div8 --div8--> freq_counter --> count, done
          |  |        ^          +-----------+           |  pk, ref       (en and test_en)
          |  +--ib_det|-----------------------------> |  |
          +--ib_cmp--+|                                  +--> comparator --> osc_ok
                      +--- amp_control <--- pk, ref ----+   (alc_en; V_t from bandgap_ref)
```

xin and xout are pads of 150 fF each, with 0.4 nH bond wires to the FBAR. The FBAR is a Butterworth-Van Dyke bench model (model/fbar.spice), and every value of it is in model/fbar_params.spice.

The user guide, with integration notes, figures and curves, is doc/datasheet.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| en | input | enable; low powers every block down, whatever test_en and alc_en are |
| test_en | input | runs the prescaler while en is high; low stops it and its current |
| alc_en | input | high closes the amplitude control loop onto the core bias; low keeps the fixed bias |
| xin, xout | analog | FBAR terminals; xin is M1's gate (C2 side), xout its drain (C1 side) |
| lo | output | carrier to the mixer-like load |
| div8 | output | prescaled clock, full swing, to the counter |
| osc_ok | output | high once the xin swing exceeds the detector threshold |
| ref_clk, start, rst_n | input | counter clock (100 MHz), window start and reset |
| count[7:0], done | output | prescaled cycles in 16 ref_clk cycles, and count valid |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| bias_cgm | xschem/bias_cgm.sch | beta multiplier on res_high_po, start-up, fast-start pulse, arm delay, sinks ib_core, ib_det, ib_cmp, ib_buf and ib_alc |
| pierce_core | xschem/pierce_core.sch, layout/pierce_core.tcl | M1, M2 source, M3 mirror, triode feedback bias, C1 and C2 in cap_mim_m3_1, drawn in Magic |
| lo_buffer | xschem/lo_buffer.sch | common source, AC-coupled from xin, biased by a replica from ib_buf, with a poly load |
| lo_squarer | xschem/lo_squarer.sch | AC-coupled self-biased inverter, gated by en and test_en |
| tspc_div2 | xschem/tspc_div2.sch | one TSPC toggle stage |
| peak_detector | xschem/peak_detector.sch | follower peak detector with a replica reference, emptied while en is low |
| comparator | xschem/comparator.sch | continuous-time comparator with hysteresis, output gated by en and arm |
| amp_control | xschem/amp_control.sch | differential-difference transconductor of two PMOS pairs on pk - ref against V_t with an NMOS mirror load, into a proportional-integral network, NMOS V-to-I device and mirror whose output i_alc is drawn from the core mirror's input, clamped at the core's floor current; held at a preset that tracks the sink less a corner-stable current, with i_alc switched off and the pairs off, until alc_en and osc_ok are high; 20 MOSFETs |
| bandgap_ref | xschem/bandgap_ref.sch | current-mode bandgap on the kit's PNP (five large units against one small) with a start-up kick that the source current releases and presets for its slow nodes, giving V_t as the difference of two taps on poly strips, the lower tap held near the detector's ref by a follower; on whenever en is high |
| prescaler_div8 | spice/prescaler_div8.spice | squarer and three tspc_div2 |
| ascfbosc | spice/ascfbosc.spice | the IP, with estimated wire loads between blocks and an estimated 1 ohm strap on the core's supply, across which the benches read the core current |
| freq_counter | rtl/freq_counter.sv | window counter |

The co-design script model/codesign.tcl implements the total drain loading of Otis, "The Design and Implementation of an Ultra Low Power RF Oscillator Using Micromachined Resonators", section 5.3.1, equation (5.17). Each loss of this circuit that (5.17) lacks is a term of its own, computed from element values at the operating point: M1's gate resistor with M1's gate capacitance (at xin, across the resonator and at xout), the gate resistor's return of gm1 through Cgd, the mirror's gate coupling at xout, the input of the buffer and detector at xin, and the phase lag that the gate resistor gives gm1. Run `tclsh model/codesign.tcl` to sweep the membrane area and the C1 and C2 units, each with the largest feedback resistance that settles xin within 30 ns, for the lowest current at which gm1 over the critical gm is at least 3.4 in the worst case (resistor high, capacitor high, cold, gm1 at -3 sigma, 20 fF of wiring on each node). The drawn core adopts its area of 0.25, its two 73 fF units for each of C1 and C2 and its 75 kOhm. It does not adopt its current of 413 uA, because M1's current density sets xin's DC level, which biases the DC-coupled peak detector, and at 413 uA xin sits 48 mV lower at tt. Whole-IP power at tt is 2.70 mW at 729 uA in the run of the results below, inside its 3.0 mW budget. At the drawn core's 729 uA the script prints gm1 over the critical gm of 6.91 at tt and 5.48 in the worst case, a margin of 1.61, and 5.28 with an estimated MIM Q of 500. The kit's cap_mim_m3_1 model carries only the series resistance of its metal and vias (a Q of several thousand at 1.9 GHz) and no bottom-plate parasitic, so the simulated rows see almost no capacitor loss, and the extraction adds the plates' wiring. Note that the loopgain bench's double-injection return ratio reads below gm1 over the critical gm (4.72 against 6.05 at tt on the extracted core), because M1's gate-drain capacitance returns the xout swing into the break, while the two give the same critical gm. The codesign bench reads the core from the netlist by role, so the schematic and a flat extraction with one device a finger read alike.

## Amplitude control

With alc_en high, amp_control compares the detector's reading pk - ref with the target V_t from bandgap_ref and draws its output current i_alc from the core mirror's input, so the core current is 30 times the difference of the ib_core sink and i_alc. The loop is held while alc_en or osc_ok is low, and osc_ok is low whenever en is. A series switch then takes i_alc off entirely, so the core runs at full current and every start-up figure of the fixed mode holds, and a switch ties the integrator's capacitor to a preset. osc_ok is the release level, because only a real envelope lifts pk - ref past the comparator's threshold after arm. The preset is the gate voltage vp of a replica of the V-to-I device and its resistor, fed sixteen bias fingers, less the current that a 72 kOhm resistor draws from vp. vp / Rc moves little over the corners, so the preset follows the sink less a corner-stable current of about 10 uA, as the regulated core current (about 290 uA at every corner) asks, rather than a share of the sink. Both input pairs sit behind one switch, which is off while held, so the transconductor neither loads the preset nor moves it. The switch follows hold through 1 MOhm and 0.28 pF, so the pairs start about 130 ns after release at tt, after bandgap_ref's V_t has come down from its start-up peak. A clamp of 4.0 of the sink's 5 units keeps the core at 0.21 to 0.24 of its full current or more.

The loop's plant is a lag of about 120 ns: at the regulated point M1 still limits, and the amplitude follows the core current with a static gain dlnA/dlnI near 0.45 (Otis, section 7.3.2, proposes the loop; the lag is this design's own). amp_control is therefore proportional-integral. Its differential-difference transconductor has standard-threshold PMOS pairs, pk against vtp (W 16 L 4) and ref against vtn (W 16 L 2), with 1 uA tails and no degeneration, and an NMOS mirror load (W 2 L 8 twice) on the pairs' own drains, for a DC gain near 170 at every corner (cell .dc with o free). It drives 1.6 pF to vss through 38 kOhm, a zero at 2.6 MHz, and o drives an NMOS V-to-I device degenerated by 37.5 kOhm, whose current a PMOS mirror of 5 returns through the clamp. o is referred to vss, and the mirror load's diode sits near the o of the operating point, so neither vdd nor the V-to-I device's threshold sets the error at which the loop rests. A .dc of the cell with o brought out and held (outside CI, under the corner headers and the HSPICE mode that signoff uses) reads Gm as 8.1 uS and the V-to-I gain as 45 uA/V at tt (6.6 uS and 39 uA/V at ss_cold, 10.1 uS and 53 uA/V at ff_hot), for a crossover near 0.7 MHz. The cell has 20 MOSFETs. The pairs are linear over about 40 mV of ref - vtn, so the cell needs vtn within 40 mV of ref.

model/codesign.tcl chooses the floor and A_reg. The floor is the lowest fraction of full current whose worst-case return ratio, gm1 scaled by the EKV interpolation and the mismatch of the floor's two sinks, stays 10% above 1.5. A_reg is 15% above the swing that the floor alone gives at ff_hot, where the floor's current is highest, so the loop never rests on its clamp there. V_t's design value, 260 mV, lies midway between the detector's readings at A_reg at the three corners (254 mV at ss_cold, 266 mV at tt and 256 mV at ff_hot). V_t is the difference of two taps on a string of res_high_po strips fed by a current-mode bandgap, and is nearly flat over the corners. The bandgap's branches carry about 1.9 uA each at tt into one small PNP (pnp_05v5_W0p68L0p68) on node A and five large ones (pnp_05v5_W3p40L3p40, about 25 times its saturation current) behind R1 on node B. The sources (W 8 L 8) and the mirror loads (W 2 L 8) are sized for matching, and the input pair (W 3 L 5) is kept small so that nodes A and B move quickly. At en a kick pulls the source gates down until a sense copy of the source current passes a resistor-fed threshold. While the kick runs, two followers hold nodes A and B near Vbe and a switch ties the mirror node to the source gates, so the amplifier is already near its operating point when the kick lets go. The amplifier's tail is fed from its own reference resistor, so it has current from the start, and a 60 fF capacitor across Rt filters the short step that the kick leaves on V_t. A weak kick released by node A keeps the cell out of the state in which only R2a and R2b conduct. A follower of the detector's replica type sets the lower tap vtn within 40 mV of the detector's ref, so amp_control's two input pairs sit near balance. bandgap_ref runs whenever en is high, so a change of alc_en does not restart it. The cell has 30 MOSFETs, 6 PNPs, 6 resistors and 2 capacitors. The design values are in model/alc_design.spice. 

| Design value | Value |
|---|---|
| A_reg, xin zero to peak | 0.47 V |
| floor | 0.20 of the full core current by design; alc_transfer reads 0.22 at tt, 0.24 at ss_cold and 0.21 at ff_hot |
| V_t, design value | 260 mV |
| amp_control current, released, at zero pk - ref and on the clamp | 28.6 uA and 39.7 uA at tt (20.0 and 27.5 at ss_cold, 40.6 and 55.6 at ff_hot) |
| amp_control current, held | 25.7 uA at tt (15.7 at ss_cold, 40.0 at ff_hot) |
| preset | the sink less about 10 uA: the core at 274 uA at tt in the cell alone, 100 ns after release |
| alc_transfer half point | 261.8 mV at tt, 261.8 mV at ss_cold, 261.9 mV at ff_hot; 255.0 mV to 267.6 mV in 30 mismatch samples at each corner (sigma 2.5 mV to 2.6 mV) |
| bandgap_ref current | 9.46 uA at tt, 7.89 uA at ss_cold, 11.04 uA at ff_hot |
| vtn, nominal, against the detector's ref | 65.7 against 74.7 mV at tt, 30.6 against 12.0 mV at ss_cold, 172.5 against 170.7 mV at ff_hot |
| V_t, worst of 30 mismatch samples against 260 mV | 4.09% at tt, 4.42% at ss_cold, 4.40% at ff_hot |
| V_t after en, worst of 30 samples | peak 1.004, 1.046 and 1.039 times the settled value, within 5% after 200 ns, 247 ns and 139 ns (tt, ss_cold, ff_hot) |

The amp_control currents and the half point come from `signoff sim signoff/ascfbosc.toml alc_transfer --corner tt,ss_cold,ff_hot --samples 30 -j 1` at commit ae8cf0e, outside CI. The preset's core current comes from a transient of bias_cgm, the core without its resonator and amp_control, released with pk - ref at V_t, under the same corner headers. The bandgap_ref figures come from the schematic, outside CI, at commit 7ab79f9 (record doc/records/bandgap_start_6_output_filter.md): the worst samples from `signoff sim signoff/ascfbosc.toml bandgap_start alc_target --corner tt,ss_cold,ff_hot --samples 30 -j 2`, the current and vtn from the same command with `--samples 0`, and the detector's ref from `signoff sim signoff/ascfbosc.toml alc_target_detector --corner tt,ss_cold,ff_hot`.

The whole-IP figures below come from the alc deck itself, with bandgap_ref's own V_t, on the schematic cells with the extracted core, as `signoff sim signoff/ascfbosc.toml alc --corner CORNER -j 1` on the cells of commit 5ad2b7c. The bench prints no regulation figure at any corner, because the envelope's mean still moves in its last 100 ns, so the envelope rows are read from a copy of the deck that also saves the loop's nodes, in 50 ns windows.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| enable to osc_ok (ns) | 311 | 482 | 275 | at most 550 |
| start-up hold | 0.763 | 0.911 | 0.726 | at least 0.8 |
| envelope's mean, change in the last 100 ns (%) | 1.46 | 0.78 | 1.98 | under 0.25 for a figure |
| envelope peak (mV) | 502 | 493 | 569 | |
| envelope, 1.2 us to 1.25 us (mV) | 471 | 471 | 480 | A_reg 470 |
| lo, smaller of osc_ok + 20 ns and end (mV) | 1138 | 1012 | 1266 | at least 600 |
| power (mW) | 1.93 | 1.46 | 2.51 | 2.0 at tt, 2.6 |
| core current (uA) | 292 | 277 | 292 | |

Two causes set what remains. When the switch in amp_control's tails closes, just after release, the tail nodes couple through the pairs' gates into bandgap_ref's high-impedance outputs, V_t jumps by 40 mV to 60 mV for about 150 ns, and the loop, whose integrator has a time constant near 300 ns, is still returning from it at the end of the run. The start-up hold divides by the core current at arm, which still falls from the bias's fast-start pulse (1004 uA at arm against 779 uA settled at tt), and i_alc is zero until osc_ok at every corner.

## Results

The table below is copied from build/signoff/ascfbosc/spec/table.md, written by `bash .ci/run` on a clean clone at commit 5ad2b7c on 2026-12-24, with an empty HOME and the machine otherwise idle. pierce_core is simulated from its extracted layout in every bench, and every other block from its schematic, with estimated wire loads between blocks, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). signoff marks a row "on the schematic" while any block of its bench is a schematic. The estimated wire loads in spice/ascfbosc.spice stand for the routing between blocks and stay. The core's own wiring comes from its extraction, and its schematic carried no estimated load. The model rows come from the real-number model, whose parameters the model bench takes from block simulations of the same netlists at each corner. The logic and flow rows come from Icarus and the OpenROAD flow, which no transistor corner bears on, so they are printed once, at tt. The rows from "supply current with en low" on are the project's rows for the power-down repairs and the amplitude control mode (alc_en high), and every row above them is in the fixed mode. The rows that are missed or not measured stand in signoff/pending with their causes: loopgain_gm and alc_ripple as out of reach after three recorded design attempts each (doc/records/), the start-up hold, and every regulation row of the loop, which prints no figure while its envelope still drifts (section Amplitude control). phase_noise is a stretch row, printed as an estimate, and gates nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LO swing at the mixer-like load, 20 ns after the detector asserts, typical corner | at least 600 | 1197.6 | mV | tt | 1197.6 | 1197.6 | met on the schematic |
| LO swing at the mixer-like load, 20 ns after the detector asserts | at least 600 | 1036.7 | mV | ss_cold | 1036.7 | 1362.2 | met on the schematic |
| envelope growth time constant, measured within 400 ns of enable | at most 250 | 36.071 | ns | ss_cold | 30.869 | 36.071 | met on the schematic |
| small-signal loop gain gm1*RL*C1/C2 at the oscillation frequency | at least 3 | 4.4121 |  | ss_cold | 4.4121 | 5.0242 | met on the schematic |
| small-signal loop gain in every mismatch sample, at every corner | at least 3 | 4.151 |  | ss_cold sample 4 | 4.151 | 5.0994 | met on the schematic |
| resonator-node swing, zero to peak, the smaller of the two nodes | at least 200 | 532.74 | mV | ss_cold | 532.74 | 811.22 | met on the schematic |
| whole-IP power with every block running | at most 3.5 | 2.7635 | mW | tt | 2.7635 | 2.7635 | met on the schematic |
| frequency pushing, magnitude, from 1.62 V to 1.98 V | at most 500 | 57.889 | ppm/V | ss_cold | 31.699 | 57.889 | met on the schematic |
| window count against the count predicted from the transistor-level frequency, counter in d_cosim | at most 1 | 0.63 | counts | ss_cold | 0.374 | 0.63 | met on the schematic |
| enable to core bias current within 10% of its settled value | at most 500 | 226.77 | ns | ss_cold | 191.32 | 226.77 | met on the schematic |
| core bias current 1 us after a 10 us supply ramp, over its settled value | at least 0.9 | 1 |  | ff_hot | 1 | 1.0001 | met on the schematic |
| peak magnitude over frequency of the constant-gm loop's positive-feedback gain | at most 0.7 | 0.64369 |  | ff_hot | 0.58172 | 0.64369 | met on the schematic |
| critical gm of the drain-loading equation against simulation | at most 25 | 2.102 | % | ff_hot | 1.221 | 2.102 | met on the schematic |
| model: enable to 90% of final amplitude | at most 5 | 0.558 | us | ss_cold | 0.373 | 0.558 | met on the schematic |
| model growth time constant against the transistors | at most 20 | 8.63 | % | tt | 8.63 | 8.63 | met on the schematic |
| phase noise at 100 kHz, a Leeson estimate built from .noise | at most -115 | -106.32 | dBc/Hz | ss_cold | -115.44 | -106.32 | missed on the schematic (stretch) |
| model frequency spread under 10% capacitor tolerance | at most 1000 | 276.8 | ppm | ss_cold | 227.1 | 276.8 | met on the schematic (stretch) |
| self-checking bench around the model, and the reset test, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 1.3191 | ns | tt | 1.3191 | 1.3191 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1034 | ns | tt | 0.1034 | 0.1034 | met |
| frequency pushing with the loop closed, magnitude, from 1.62 V to 1.98 V | at most 500 |  | ppm/V |  |  |  | not measured |
| regulated xin swing at 1.98 V against 1.62 V, magnitude, over A_reg | at most 2 |  | % |  |  |  | not measured |
| static error of the regulated swing after a 100 mV supply step | at most 2 |  | % |  |  |  | not measured |
| largest excursion of the regulated swing after a 100 mV supply step | at most 10 |  | % |  |  |  | not measured |
| alc_en's return high after 200 ns low until the xin swing stays within 5% of A_reg | at most 1 |  | us |  |  |  | not measured |
| lowest xin swing after alc_en's return high, over A_reg | at least 0.8 |  |  |  |  |  | not measured |
| return ratio against gm1 over the co-design's critical gm | at most 5 | 28.195 | % | tt | 28.195 | 28.195 | missed on the schematic |
| largest loop gain at any zero-phase frequency other than the resonator's, 0.2 GHz to 20 GHz | at most 0.5 | 0.27549 |  | ff_hot | 0.151 | 0.27549 | met on the schematic |
| rising edges of osc_ok after enable | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| osc_ok after arm, once en returns from 200 ns low during steady oscillation | at least 0 | 0.78323 | ns | ss_cold | 0.78323 | 0.78323 | met on the schematic |
| LO swing at the mixer-like load, 20 ns after osc_ok returns from an en toggle | at least 600 | 1047.2 | mV | ss_cold | 1047.2 | 1047.2 | met on the schematic |
| enable to 90% of the core current | at most 100 | 70.48 | ns | ss_cold | 27.61 | 70.48 | met on the schematic |
| supply current with en low, test_en and alc_en high | at most 1 | 0.79427 | uA | ff_hot | 0.00039847 | 0.79427 | met on the schematic |
| saturation margin of the detector's follower sinks at the floor current | at least 100 | 113.08 | mV | ss_cold | 113.08 | 113.08 | met on the schematic |
| V_t against its design value in every mismatch sample | at most 5 | 4.4236 | % | ss_cold sample 30 | 0.0060902 | 4.4236 | met on the schematic |
| the detector's pk - ref at the regulated amplitude against V_t's design value | at most 5 | 2.3028 | % | tt | 1.6179 | 2.3028 | met on the schematic |
| V_t to 90% after a 10 us supply ramp, in every mismatch sample | at most 1 | 0 | us | tt sample 1 | 0 | 0 | met on the schematic |
| V_t to 90% after en rises, in every mismatch sample | at most 1 | 0.23133 | us | ss_cold sample 4 | 0.12216 | 0.23133 | met on the schematic |
| V_t's peak after en over its settled value, in every mismatch sample | at most 1.1 | 1.0461 |  | ss_cold sample 16 | 1.0009 | 1.0461 | met on the schematic |
| time from en until V_t stays within 5% of its settled value, in every mismatch sample | at most 300 | 247.03 | ns | ss_cold sample 4 | 127.98 | 247.03 | met on the schematic |
| core current falls as pk - ref rises through V_t | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| core current on the clamp over its full current | at least 0.15, at most 0.26 | 0.23848 |  | ss_cold | 0.21358 | 0.23848 | met on the schematic |
| core current with alc_en low against alc_en high at zero pk - ref | at most 1 | 0.05693 | % | ff_hot | 0 | 0.05693 | met on the schematic |
| pk - ref at half the range of i_alc in every mismatch sample, V_t at 262 mV, pk and ref at the chip's levels | at least 249, at most 275 | 255.03 | mV | ss_cold sample 16 | 255.03 | 267.57 | met on the schematic |
| LO swing with the loop closed, 20 ns after osc_ok and over the run's last 50 ns, the smaller | at least 600 | 1012.4 | mV | ss_cold | 1012.4 | 1266.5 | met on the schematic |
| regulated xin swing over A_reg | at least 0.9, at most 1.1 |  |  |  |  |  | not measured |
| enable until the xin envelope stays within 5% of its final value | at most 1 |  | us |  |  |  | not measured |
| peak of the xin envelope above its regulated value | at most 15 |  | % |  |  |  | not measured |
| peak-to-peak of the xin envelope over the last 200 ns | at most 2 |  | % |  |  |  | not measured |
| whole-IP power with the loop closed and every block running, typical corner | at most 2 | 1.9264 | mW | tt | 1.9264 | 1.9264 | met on the schematic |
| whole-IP power with the loop closed and every block running | at most 2.6 | 2.5147 | mW | ff_hot | 1.4616 | 2.5147 | met on the schematic |
| least core current from arm until the xin envelope reaches half of A_reg, over the core current at arm | at least 0.8 | 0.7257 |  | ff_hot | 0.7257 | 0.9112 | missed on the schematic |
| enable to osc_ok with the loop closed | at most 550 | 481.93 | ns | ss_cold | 274.61 | 481.93 | met on the schematic |
| xin swing at the floor current over A_reg | at most 0.9 | 0.8693 |  | ff_hot | 0.4062 | 0.8693 | met on the schematic |
| small-signal return ratio at the floor current in every mismatch sample | at least 1.5 | 1.6398 |  | ss_cold sample 4 | 1.6398 | 5.0938 | met on the schematic |

The section Amplitude control gives the alc deck's figures at each corner, read on the cells of this run. The supply current with en low is highest at ff_hot, where off PMOS devices leak.

alc_start_hold is the least core current from arm until the xin envelope reaches half of A_reg, over the core current at arm. alc_reenable holds alc_en low for 200 ns during regulation at ss_cold and reads the return to A_reg. alc_step steps the supply of one of two copies of the IP by 100 mV and reads it against the other, and only from a settled envelope. A regulation figure is printed only once the envelope's mean over the run's last 100 ns differs from that of the 100 ns before them by less than 0.25% (benches/measure.tcl). doc/design_notes.md (Benches and run time) gives the runs behind these benches and this rule.

The same run signs off the drawn core alone (signoff/pierce_core.toml, SIGNOFF PASS): zero DRC errors in the KLayout and Magic decks, an LVS match, 355 fF of extracted wiring capacitance, 4763 um2 of area, and a loop gain of 4.80 to 5.27 over the three corners in its own bench, with the mirror fed from a bench reference of 25 uA.

The table below sets the schematic core beside the extracted one. The extracted figures come from the clean-clone CI run at commit 416ad1a, whose core and benches are those of the run above except that steady now ends at 600 ns. The schematic figures come from `signoff sim signoff/ascfbosc.toml loopgain steady startup --corner tt,ss_cold,ff_hot --schematic --samples 0` at commit 95d69c1, whose benches were those of the 416ad1a run. f_osc is the steady bench's, with the trapezoidal warp of about -1200 ppm at the 10 ps step, and swing is the smaller node's, zero to peak.

| Figure | Core | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| loop gain | schematic | 5.15 | 4.88 | 5.38 |
| loop gain | extracted | 4.72 | 4.41 | 5.02 |
| f_osc (GHz) | schematic | 1.91890 | 1.91860 | 1.91950 |
| f_osc (GHz) | extracted | 1.91730 | 1.91749 | 1.91810 |
| swing (mV) | schematic | 746 | 615 | 886 |
| swing (mV) | extracted | 660 | 533 | 812 |
| growth tau (ns) | schematic | 33.1 | 32.9 | 28.9 |
| growth tau (ns) | extracted | 35.9 | 36.5 | 32.0 |

The extraction costs 7% to 10% of the loop gain and 8% to 13% of the swing. Most of it is capacitance between gate poly and the source and drain contacts inside M1 and M2 (doc/design_notes.md, Layout). The extracted core runs about 830 ppm lower at tt, because its wiring adds to C1 and C2. osc_ok rises once, 303 ns after en at tt, and in test mode the window count is 39 against a predicted 38.37. The test-mode bench reads 1.91869 GHz at tt, above the steady bench, because the counter's events cut the integrator's steps and with them the warp. The count is predicted from the frequency of the same run.

Power at ff_hot is 4.01 mW in the run at 33fec3e. The power row is held at tt, where the specification states it.

## Real-number model

model/ascfbosc_rnm.sv models the IP as a tester and a radio see it: the carrier's envelope and frequency, div8, osc_ok, and the window counter, which is rtl/freq_counter.sv itself. The envelope grows from the thermal noise of the loaded resonator at the rate (G - 1) / tau_ring, with tau_ring = 2 Q_L / w, and compresses to its steady amplitude. f_osc follows from the loaded C_T and its pulling by C1 and C2. osc_ok rises once the envelope crosses the detector's threshold after arm, plus the comparator's delay, and div8 divides the carrier's phase by 8 while test_en is high and the swing is above the prescaler's sensitivity. The model reads its parameters from a file (+params=FILE) and steps on a fixed 10 ps step in Icarus.

The command bench model (model/model_bench.tcl) makes that file at each corner from block simulations of the same netlists that the transistor rows use: the bias start and arm delay, the loop gain and loaded Q from the double-injection loop deck, C1' and C2', the noise of the core and resonator from .noise, the large-signal growth of the core on its resonator to its steady amplitude, and the detector's threshold and delay. It then runs the model and prints its start-up, detection time, a Leeson phase-noise estimate and the spread of f_osc over 32 fixed-seed draws of C1 and C2 within 10%. At tt it also simulates the core, bias and resonator from en and compares the growth time constants. In the run above the model starts in 0.37 us to 0.55 us, its growth time constant is 6.2% above the transistors' at tt (36.8 ns against 34.7 ns), and the spread is 277 ppm at most. The noise start is 43 uV at tt, against the 262 uV of the enable kick that starts the transistor benches, which puts the model's start-up 66 ns later. The model raises osc_ok 345 ns after en at tt, against 304 ns for the transistors in the same bench. tests/cases/rnm_tt.params, rnm_ss_cold.params and rnm_ff_hot.params are parameter files written by the bench, and each names its run.

## Logic and flow

The command bench logic (benches/logic.tcl with benches/logic_tb.sv) runs the counter on the model's div8 in Icarus at each corner's frequency, at 3% below and 4% above tt, through a reset inside a window, test_en low, en dropped within a window and a dead oscillator (a loop gain of 0.5). Every count must be within one of f_osc / 8 x 160 ns, done must rise 22 ref_clk cycles after start, and a stopped div8 must read 0. Its reset test counts every output that is x or z after reset. The planted fault count_clear_in_div8_domain clears the count inside the div8 domain instead, so that a stopped div8 returns the previous count, and the bench catches it.

The command bench flow (flow/run_flow.tcl) runs freq_counter through the stock OpenROAD-flow-scripts flow on sky130hd, with ref_clk at 100 MHz and div8 at 4 ns in asynchronous clock groups, bounded crossings, a 5% derate, and the slow and fast Liberty of the kit. flow/README.md gives its corners, constraints and reports.

## Layout

layout/pierce_core.tcl draws pierce_core in Magic with the kit's device generators, and `make layout` writes build/layout/pierce_core.gds. M1 has 10 fingers with the gate contacted at both ends. M2's 30 fingers sit in two halves around M3, with dummies beside M3 and at both ends of the row. C1 and C2 are two units each of one 5.9 um MIM cell, placed A B B A in one row inside a ring of dummy units, and their bottom plates are one metal3 sheet on vss, so that the plates' capacitance to the substrate loads neither xin nor xout. A substrate ring holds the NMOS devices and an n-well ring the PMOS row. Every port is labelled on metal at the cell's edge, and M1's gate net g1 is labelled for the co-design check. `make layout-png` draws doc/pierce_core_layout.png.

![pierce_core layout](doc/pierce_core_layout.png)

## Using the project

You need the machine's EDA tools on PATH (ngspice 45 with d_cosim, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys, with OpenROAD-flow-scripts in $FLOW_HOME), the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command installed on this machine. The project does not contain signoff and cannot run without it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the counter, then runs the startup bench at tt and prints its figures |
| `make layout` | draws pierce_core into build/layout |
| `make test` | builds everything, runs the tests in tests/, prints signoff/pending and runs `signoff run` on each configuration in signoff/ |
| `make flow` | runs freq_counter through the stock OpenROAD flow on sky130hd into build/flow and prints its violations and slack (flow/README.md) |
| `make datasheet` | runs the datasheet benches at the three corners outside CI, then draws the plots in doc/ and writes the run table of doc/datasheet.md (needs gnuplot) |
| `make crossings` | runs each block's shortest bench, the start-up and the alc bench at the crossings of the corner ranges (outside CI, recorded in doc/design_review.rst) |
| `make mode-changes` | runs alc_en low and high, en low and high, and a supply ramp, with the loop closed, at ss_cold and ff_hot (outside CI, recorded in doc/design_review.rst) |
| `make model-test` | runs the tests of the model bench's measurements and of the real-number model in Icarus |

`bash .ci/run` installs the Debian packages it needs, checks the tools and runs `make test`.

## Run time

Each bench is one single-threaded ngspice run (or one command) for each corner and sample. The times below are the wall-clock times in the `bash .ci/run` of commit 5ad2b7c on a clean clone, on 8 cores with nothing else running, taken from the times of each run folder's first and last files. Every core was busy for most of the run, so each time is longer than the same run alone. The whole-IP benches read the extracted core.

| Bench | Rows | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| testmode | test_count | 686 s | 737 s | 795 s |
| alc_step | alc_step_error, alc_step_excursion | 603 s | | |
| pushing | pushing | 468 s | 586 s | 525 s |
| alc_pushing | alc_pushing, alc_supply_swing | | 438 s | |
| alc_reenable | alc_reenable_settle, alc_reenable_min | | 418 s | |
| alc | alc_function, alc_swing, alc_settle, alc_overshoot, alc_ripple, alc_power_tt, alc_power, alc_start_hold, alc_detect | 343 s | 305 s | 371 s |
| startup | function_tt, function, envelope_tau, ok_once | 272 s | 223 s | 299 s |
| model | model_startup, model_tau, phase_noise, freq_spread | 270 s | 146 s | 245 s |
| steady | swing, power | 197 s | 260 s | 241 s |
| toggle | toggle_order, toggle_function | | 260 s | |
| alc_floor | alc_floor | 126 s | 125 s | 146 s |
| flow | flow_violations, flow_setup, flow_hold | 88 s | | |
| codesign | codesign_gm, loopgain_gm | 15 s | 14 s | 14 s |
| loopgain | loop_gain, loop_gain_mismatch (30 samples a corner), parasitic_mode | 5 to 12 s each | 5 to 14 s each | 5 to 11 s each |
| logic | logic_bench, logic_unknown | 9 s | | |
| alc_floor_gain | alc_floor_gain (30 samples a corner) | 5 to 8 s each | 5 to 7 s each | 5 to 7 s each |
| bias_start | bias_start_enable, bias_start_ramp, bias_t90 | 4 s | 5 s | 4 s |
| alc_target_detector | alc_target_detector | 3 s | 3 s | 3 s |
| bandgap_start | bandgap_start_ramp, bandgap_start_enable, bandgap_peak, bandgap_valid (30 samples a corner) | 1 to 3 s each | 1 to 3 s each | 2 s each |
| powerdown | powerdown | 2 s | 2 s | 2 s |
| alc_transfer | alc_transfer, alc_transfer_floor, alc_transfer_off, alc_transfer_half (30 samples a corner) | 1 s each | 1 to 2 s each | 1 s each |
| bias_loop | bias_stability | 1 s | 1 s | 1 s |
| alc_target | alc_target (30 samples a corner) | under 1 s each | under 1 s each | under 1 s each |
| detector_headroom | detector_headroom | | under 1 s | |

The spec check of signoff/ascfbosc.toml took 1293 s and its fault check 310 s, and `make sim` ran beside them. The whole `bash .ci/run` took 26 minutes 53 seconds, against 32.7 minutes before the amplitude loop's second pass and the 25-minute aim. The lighter loop cells (amp_control from 40 to 20 MOSFETs, bandgap_ref from 34 MOSFETs, 25 PNPs and 38 resistor units to 30, 6 and 6) and the shorter whole-IP decks, which start nearer their settled state, won the time back. The fault check runs after the spec check, and its longest part is the model bench, which the fault core_sink_on_nr reruns at three corners; testmode, whose cosimulated counter costs about twice the steady deck per nanosecond, is the longest run of the spec check.
