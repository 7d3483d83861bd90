# ascfbosc datasheet

ascfbosc is a 1.9 GHz reference oscillator IP for SKY130. It sustains oscillation on the parallel resonance of an off-die thin-film bulk acoustic resonator (FBAR) with a single NMOS transconductor (M1) in a Pierce loop, whose C1 and C2 are MIM capacitors. A constant-gm bias sets the core current from one poly resistor, so the loop gain tracks that resistor rather than mobility. A common-source buffer delivers the carrier (lo) to a mixer-like load. A peak detector with a comparator raises osc_ok once the swing at xin is usable. In production test mode a TSPC divide-by-8 prescaler and a SystemVerilog window counter let a logic tester read the frequency as a count against its own 100 MHz clock, without RF equipment.

## Block diagram

```
                 vdd                                       ref_clk start
                  |                                          |     |
 en --> bias_cgm --ib_core--> pierce_core --xin-+--> lo_buffer --lo--+--> mixer-like load
          |  |                 |  C2   C1  |    |                    |
          |  +--ib_det--+      |  xin  xout|    +--> peak_detector   +--> prescaler_div8 --div8--> freq_counter --> count, done
          |             |      +-----------+          |  pk, ref        (test_en)
          +--ib_cmp--+  +---------------------------> |
                     +-----------------------------> comparator --> osc_ok

 xin, xout: pads and bond wires to the FBAR
```

| Block | Function |
|---|---|
| bias_cgm | beta multiplier on res_high_po with start-up, power-down, fast-start pulse for the core mirror, and arm (en delayed until the core's DC level has settled) |
| pierce_core | M1, the PMOS current source M2 with its mirror M3, the triode feedback-bias device from xout to xin, and C1 (xout) and C2 (xin) in cap_mim_m3_1 |
| lo_buffer | NMOS common source, AC-coupled from xin, with a poly load that tracks its bias |
| prescaler_div8 | AC-coupled self-biased squarer on lo and three TSPC divide-by-2 stages, all gated by test_en |
| peak_detector | NMOS follower on xin with a hold capacitor, and a replica follower as the reference |
| comparator | continuous-time comparator with hysteresis, output gated by en and arm |
| freq_counter | window counter in SystemVerilog, clocked by ref_clk and div8 |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | one domain, 1.62 V to 1.98 V |
| en | input | enable, 1.8 V CMOS; low powers every block down, whatever test_en and alc_en are |
| test_en | input | runs the squarer and the prescaler; low stops them and their current |
| xin | analog | FBAR terminal on the C2 side; M1's gate |
| xout | analog | FBAR terminal on the C1 side; M1's drain |
| lo | output | carrier to the mixer-like load |
| div8 | output | carrier divided by 8, full swing, to the counter |
| osc_ok | output | asserted once the xin swing exceeds the detector threshold, never before arm |
| ref_clk | input | counter clock from the tester, 100 MHz |
| start | input | a rising edge opens one count window |
| rst_n | input | counter reset, active low |
| count[7:0] | output | div8 cycles counted in a window of 16 ref_clk cycles |
| done | output | count is valid |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 V to 1.98 V |
| temperature | -40 C to 85 C |
| sign-off corners | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low) |
| resonator | the FBAR bench model below, with 0.4 nH of bond wire on each terminal and a 150 fF pad on each die node |
| lo load | two NMOS switch gates (W 8 um, L 0.15 um, 4 fingers each) with source and drain on a 0.9 V rail, and 40 fF of routing |
| div8 load | the counter's input and 5 fF |
| ref_clk | 100 MHz from the tester, only in test mode |

## Resonator model

The FBAR is a Butterworth-Van Dyke network (model/fbar.spice), and every value of it sits in model/fbar_params.spice. The motional resistance and the capacitances scale with the membrane area relative to the reference, so that Rx is fbar_rx_ref / fbar_area and C0 is fbar_c0_ref x fbar_area. Lx follows from Q and Rx at fs, and Cx from Lx at fs.

| Parameter | Value | Meaning |
|---|---|---|
| fbar_fs | 1.9 GHz | series resonance |
| fbar_rx_ref | 1 ohm | motional resistance at the reference area |
| fbar_c0_ref | 1 pF | membrane capacitance at the reference area |
| fbar_q | 2000 | unloaded Q |
| fbar_area | 0.25 | membrane area relative to the reference |
| fbar_lbond | 0.4 nH | bond wire on each terminal |
| fbar_cpad | 150 fF | pad on each die node |
| fbar_kick | 0 V | initial charge on Cx; benches that start near steady state set it |
| fbar_rx | 4 ohm | derived |
| fbar_c0 | 250 fF | derived |
| fbar_lx | 670.1 nH | derived, Q Rx / (2 pi fs) |
| fbar_cx | 10.47 fF | derived, 1 / ((2 pi fs)^2 Lx) |

The parallel resonance of the bare resonator is 1.9394 GHz. The loop runs between fs and that frequency, at 1.9197 GHz at tt in the loop-gain bench, an AC analysis that the trapezoidal warp does not touch.

## Integration

Connect xin and xout to the two FBAR terminals, xin on the C2 side. The bond wires and pads are part of the loop: C0 and the two bond wires turn inductive above about 8 GHz and form a tank with C1 and C2 near 16 GHz, where M1 still has gain. The resistor in M1's gate damps that mode, and the loop gain of every other zero-phase frequency from 0.2 GHz to 20 GHz stays under 0.5 (parasitic_mode). If your bond wires are longer than 0.4 nH, or your pads larger than 150 fF, rerun the loopgain bench with your values in model/fbar_params.spice before you tape out. Do not connect anything else to xin or xout, because every femtofarad there pulls the frequency and loads the loop.

lo is specified into the mixer-like load above. A heavier load lowers the lo swing, and the function rows hold only for that load. lo is an analog carrier about a DC level, not a logic signal.

Take vdd and vss from one quiet domain. The IP has no regulator of its own, and its frequency moves with supply by the pushing figure in the electrical table.

## Operation

### Start-up from en

When en rises, bias_cgm starts and a fast-start pulse slews the core mirror, so the core current reaches 90% of its final value within the bias_t90 figure. The feedback-bias device settles xin's DC level, and then arm rises and releases the detector. The oscillation grows from the enable kick with the envelope time constant in the electrical table. osc_ok asserts once the xin swing crosses the detector threshold, and lo has its full swing 20 ns later. osc_ok rises exactly once after en (ok_once). The time from en to osc_ok at each corner, for the transistors and for the model, is in the table under Datasheet runs.

![Start-up envelope](datasheet_startup.png)

*Figure 1. Amplitude at xin, zero to peak, from en at the three corners, from the startup bench. It is the envelope of the FBAR model's motional current, scaled to xin's swing over the last 100 ns of the run, because xin's DC level still moves while the oscillation is small. The dashed curves are the real-number model at the same corner (model bench). The model starts from the resonator's thermal noise, a few microvolts, rather than from the enable kick, so it reaches its final amplitude later than the transistors. The runs and their commits are listed under Datasheet runs.*

### Start-up from a supply ramp

You can tie en to vdd, and the IP then starts as the supply ramps up. The supply_ramp bench ramps vdd from 0 V to the corner's supply over 1 us, with en connected to vdd through 50 ohm, and times osc_ok from the moment the supply passes half its final value. Its figures are in the table under Datasheet runs. The bias start-up after a 10 us ramp is a row of the electrical table (bias_start_ramp).

### Power-down

With en low every block is off, whatever test_en and alc_en are. The powerdown bench holds en low from the start, with test_en and alc_en high, and averages the supply current over the second half of a 200 ns transient, so that a false operating point cannot hide a latched state. The sign-off holds that current to at most 1 uA at every corner (project row powerdown), and the README's results table gives it. Most of what remains at ff_hot is the leakage of off PMOS devices. The run table below comes from an earlier design, in which the squarer followed test_en alone and the stopped prescaler stages floated, and is not yet redone.

### Outputs

The outputs bench starts the resonator at about 30% of its steady amplitude, raises test_en at 450 ns and measures lo and div8 from 500 ns to 600 ns. The lo levels are the mean maximum and minimum of each cycle, and its duty cycle is taken about its own mean. div8's levels are taken at the middle of each high and low phase, clear of the glitches that the divider stages couple into it at their edges, and its duty cycle at half the supply.

### Production test mode

In test mode you read the frequency as a count against ref_clk:

1. With the oscillator running, raise test_en. The testmode bench raises it 100 ns before start.
2. Drive ref_clk at 100 MHz and release rst_n.
3. Give start one rising edge. The window opens on the third ref_clk edge that sees start high and stays open for exactly 16 ref_clk cycles (160 ns).
4. done rises four ref_clk cycles after the window closes, and count then holds the number of div8 cycles in the window. Another rising edge of start begins a new window.

The frequency is f = count x 8 / 160 ns, so one count is 50 MHz (about 2.6% of 1.92 GHz). A running oscillator reads 38 or 39. The window enable crosses into the div8 domain through two flip-flops, which delays both of its edges alike, so the count is within one of f x 160 ns / 8 (test_count). A stopped div8 reads 0, because the div8 side is cleared before each window. The count tells a running oscillator from a dead one or one locked on a spurious mode, and it is not a frequency measurement to ppm.

## Electrical characteristics

Every transistor row simulates the extracted pierce_core, with every other block from its schematic and estimated wire loads between blocks, at the three corners. signoff marks such a row "on the schematic" because a block of its bench is a schematic. Least and greatest are over the corners (and over the 30 mismatch samples at each corner for the mismatch row). Typical is the tt figure, or the mean of the tt samples. `make datasheet-table CI_RUN='...'` rewrites the table from the spec/table.md and spec/values.csv that a CI run leaves in build/signoff/ascfbosc/spec. A dash stands for the typical figure of a row that is held at ss_cold alone.

<!-- begin electrical: written by datasheet/table.tcl -->
Figures from the clean-clone CI run at commit 33fec3e.

| Row | Figure | Limit | Least | Typical | Greatest | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | LO swing at the mixer-like load, 20 ns after the detector asserts, typical corner | at least 600 | 1195 | 1195 | 1195 | mV | transistors, extracted core | met on the schematic |
| function | LO swing at the mixer-like load, 20 ns after the detector asserts | at least 600 | 1034 | 1195 | 1359 | mV | transistors, extracted core | met on the schematic |
| envelope_tau | envelope growth time constant, measured within 400 ns of enable | at most 250 | 31.98 | 35.95 | 36.48 | ns | transistors, extracted core | met on the schematic |
| loop_gain | small-signal loop gain gm1*RL*C1/C2 at the oscillation frequency | at least 3 | 4.412 | 4.722 | 5.025 |  | transistors, extracted core | met on the schematic |
| loop_gain_mismatch | small-signal loop gain in every mismatch sample, at every corner | at least 3 | 4.183 | 4.72 | 5.1 |  | transistors, extracted core | met on the schematic |
| swing | resonator-node swing, zero to peak, the smaller of the two nodes | at least 200 | 532.8 | 659.6 | 811.9 | mV | transistors, extracted core | met on the schematic |
| power | whole-IP power with every block running | at most 3.5 | 2.696 | 2.696 | 2.696 | mW | transistors, extracted core | met on the schematic |
| pushing | frequency pushing, magnitude, from 1.62 V to 1.98 V | at most 500 | 30.84 | 30.84 | 56.35 | ppm/V | transistors, extracted core | met on the schematic |
| test_count | window count against the count predicted from the transistor-level frequency, counter in d_cosim | at most 1 | 0.37 | 0.626 | 0.626 | counts | transistors, extracted core | met on the schematic |
| bias_start_enable | enable to core bias current within 10% of its settled value | at most 500 | 188.1 | 188.1 | 223.7 | ns | transistors, extracted core | met on the schematic |
| bias_start_ramp | core bias current 1 us after a 10 us supply ramp, over its settled value | at least 0.9 | 1 | 1 | 1 |  | transistors, extracted core | met on the schematic |
| bias_stability | peak magnitude over frequency of the constant-gm loop's positive-feedback gain | at most 0.7 | 0.5817 | 0.6118 | 0.6437 |  | transistors, extracted core | met on the schematic |
| codesign_gm | critical gm of the drain-loading equation against simulation | at most 25 | 1.221 | 1.706 | 2.101 | % | transistors, extracted core | met on the schematic |
| model_startup | model: enable to 90% of final amplitude | at most 5 | 0.372 | 0.442 | 0.554 | us | model | met on the schematic |
| model_tau | model growth time constant against the transistors | at most 20 | 6.15 | 6.15 | 6.15 | % | model | met on the schematic |
| phase_noise | phase noise at 100 kHz, a Leeson estimate built from .noise | at most -115 | -115.4 | -114.7 | -106.3 | dBc/Hz | model | missed on the schematic (stretch) |
| freq_spread | model frequency spread under 10% capacitor tolerance | at most 1000 | 227.1 | 251.8 | 276.8 | ppm | model | met on the schematic (stretch) |
| logic_bench | self-checking bench around the model, and the reset test, failures | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | met |
| logic_unknown | outputs unknown after reset in the Icarus reset test | at most 0 | 0 | 0 | 0 |  | RTL in Icarus | met |
| flow_violations | routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 | 0 | 0 |  | OpenROAD flow | met |
| flow_setup | worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 1.319 | 1.319 | 1.319 | ns | OpenROAD flow | met |
| flow_hold | worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1034 | 0.1034 | 0.1034 | ns | OpenROAD flow | met |
| loopgain_gm | return ratio against gm1 over the co-design's critical gm | at most 5 | 28.2 | 28.2 | 28.2 | % | transistors, extracted core | missed on the schematic |
| parasitic_mode | largest loop gain at any zero-phase frequency other than the resonator's, 0.2 GHz to 20 GHz | at most 0.5 | 0.151 | 0.2029 | 0.2755 |  | transistors, extracted core | met on the schematic |
| ok_once | rising edges of osc_ok after enable | at least 1, at most 1 | 1 | 1 | 1 |  | transistors, extracted core | met on the schematic |
| toggle_order | osc_ok after arm, once en returns from 200 ns low during steady oscillation | at least 0 | 0.7791 | - | 0.7791 | ns | transistors, extracted core | met on the schematic |
| toggle_function | LO swing at the mixer-like load, 20 ns after osc_ok returns from an en toggle | at least 600 | 1046 | - | 1046 | mV | transistors, extracted core | met on the schematic |
| bias_t90 | enable to 90% of the core current | at most 100 | 26.53 | 36.99 | 67.48 | ns | transistors, extracted core | met on the schematic |
<!-- end electrical -->

The return ratio row (loopgain_gm) is missed and stands in signoff/pending, out of reach after three recorded design attempts. The double-injection return ratio reads below gm1 over the critical gm because the local loop from xout through M1's gate-drain capacitance back to its gate stays closed when the loop is broken at g, so the loop-gain figures above read low, not high. The phase-noise estimate misses its stretch limit at tt and ss_cold.

Whole-IP power is held at tt, where the specification states it. At ff_hot it was 4.01 mW in the same run.

## Datasheet runs

The figures below come from `make datasheet`, which runs each bench at each corner as `signoff sim signoff/ascfbosc.toml BENCH --corner CORNER --out build/datasheet/BENCH/CORNER`, outside CI. Every one simulates the extracted core with the other blocks from their schematics, as above, and none is a row of the sign-off. The plots are drawn by `tclsh datasheet/plots.tcl build/datasheet doc` and this section by `tclsh datasheet/table.tcl runs build/datasheet doc/datasheet.md`, both of which `make datasheet` runs last. The commit of a run is the last commit that changed what it simulates (benches, netlists, model and configuration). Between the commits below, the changes to what the runs simulate touched only the model and its benches, the logic and flow benches, the output-level script (5c81b49), the supply_sweep bench's time allowance and the run lengths of the steady, pushing and testmode decks, which no datasheet run uses. The powerdown run at tt was made with the same command into another folder and moved into build/datasheet.

<!-- begin runs: written by datasheet/table.tcl -->
| Figure | Bench | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| supply current, en low, test_en low | powerdown | 0.011 | 3.48 | 0.916 | uA |
| supply current, en low, test_en high | powerdown | 99 | 9.44 | 279 | uA |
| en to osc_ok | startup | 303 | 458 | 252 | ns |
| xin envelope when osc_ok rises | startup | 387 | 318 | 439 | mV |
| supply at half its value to osc_ok, en tied to the supply | supply_ramp | 744 | 975 | 588 | ns |
| lo swing 20 ns after osc_ok, supply ramp | supply_ramp | 1193 | 1036 | 1359 | mV |
| lo high level | outputs | 1.252 | 1.089 | 1.438 | V |
| lo low level | outputs | 0.072 | 0.058 | 0.087 | V |
| lo duty cycle about its mean | outputs | 48.9 | 48.9 | 48.5 | % |
| div8 high level | outputs | 1.800 | 1.621 | 1.980 | V |
| div8 low level | outputs | 0.001 | 0.000 | 0.002 | V |
| div8 duty cycle at half the supply | outputs | 51.4 | 51.8 | 51.1 | % |
| div8 frequency | outputs | 239.66 | 239.69 | 239.76 | MHz |
| detector threshold at xin, zero to peak, from the model bench's detector run | model | 148 | 134 | 156 | mV |
| model: en to osc_ok, from thermal noise | model | 345 | 450 | 281 | ns |
| model: growth time constant | model | 36.8 | 39.9 | 33.0 | ns |

| Bench | Corner | Commit | CPU time (s) |
|---|---|---|---|
| powerdown | tt | 54c427b | 251 |
| powerdown | ss_cold | 5c81b49 | 203 |
| powerdown | ff_hot | 084de58 | 224 |
| startup | tt | 54c427b | 235 |
| startup | ss_cold | 54c427b | 283 |
| startup | ff_hot | 54c427b | 288 |
| supply_ramp | tt | fc68069 | 752 |
| supply_ramp | ss_cold | fc68069 | 829 |
| supply_ramp | ff_hot | fc68069 | 933 |
| outputs | tt | 084de58 | 217 |
| outputs | ss_cold | 5c81b49 | 234 |
| outputs | ff_hot | 5c81b49 | 238 |
| model | tt | 7fdb027 | 413 |
| model | ss_cold | 7fdb027 | 226 |
| model | ff_hot | 7fdb027 | 372 |
| loopgain_curve | tt | 54c427b | 14 |
| loopgain_curve | ss_cold | 54c427b | 9 |
| loopgain_curve | ff_hot | 54c427b | 11 |
| supply_sweep | tt | c2c8dc1 | 1899 |
| supply_sweep | ss_cold | 084de58 | 2449 |
| supply_sweep | ff_hot | fc68069 | 2317 |
<!-- end runs -->

## Curves

### Loop gain

The loopgain_curve bench is the loopgain bench with its two curves written out. It breaks the loop between M1's gate (g) and xin by double injection and plots the return ratio, so the oscillation needs a magnitude above 1 at zero phase.

![Loop gain near f_osc](datasheet_loopgain_near.png)

*Figure 2. Return ratio near the oscillation frequency at the three corners, from the loopgain_curve bench (runs under Datasheet runs).*

![Loop gain from 0.2 GHz to 20 GHz](datasheet_loopgain_wide.png)

*Figure 3. Return ratio from 0.2 GHz to 20 GHz at the three corners, from the loopgain_curve bench (runs under Datasheet runs). The logarithmic sweep steps over the narrow resonance near 1.92 GHz, which Figure 2 resolves. The bond-wire mode peaks near 16.5 GHz, above the frequency where its phase crosses zero.*

### Frequency against supply

The trapezoidal integrator warps a resonance by about -1200 ppm at the 10 ps step, and two separate runs take different steps, so frequencies are compared only on one time axis. The supply_sweep bench holds five copies of the IP and its resonator at 1.62 V, 1.71 V, 1.80 V, 1.89 V and 1.98 V in one deck, and the curve gives each copy's frequency against the 1.80 V copy of the same run.

![Frequency against supply](datasheet_supply.png)

*Figure 4. Frequency change against supply at each corner's process and temperature, from the supply_sweep bench (runs under Datasheet runs).*

### Phase noise

The phase noise is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the model bench evaluates Leeson's equation with the amplifier's noise factor and flicker corner from .noise of the core at its operating point, the loaded Q from the loop analysis and the signal power of the steady swing. It is not a simulated spectrum, and it gates nothing (phase_noise is a stretch row). At ss_cold the .noise run gives a flicker corner near 35 MHz, against about 5 MHz at tt and ff_hot, and the estimate at 100 kHz is about 8 dB higher there.

![Phase-noise estimate](datasheet_phase_noise.png)

*Figure 5. Leeson phase-noise estimate at the three corners, from the model bench (runs under Datasheet runs).*

## Layout

pierce_core is drawn in Magic (layout/pierce_core.tcl) with the kit's device generators. Its area is 4763 um2, and the clean-clone CI run at commit 33fec3e signs it off alone (signoff/pierce_core.toml) with zero DRC errors, an LVS match and 355 fF of extracted wiring capacitance. C1 and C2 are two units each of one MIM cell, placed A B B A in a row inside a ring of dummy units, with their bottom plates on one metal3 sheet tied to vss.

![pierce_core layout](pierce_core_layout.png)

*Figure 6. pierce_core layout, drawn by `make layout-png` at commit e63ecef, the last commit that changed layout/pierce_core.tcl.*
