# Bandgap start-up, attempt 6: low-threshold kick and presets, a filter across Rt, and a lifted sink bias

The cell is the one of attempt 5 with five devices changed and one capacitor added. The kick, the presets and the sensed release work as before. The changes move where the kick lands, smooth V_t over the short time in which vg passes its settled value, and start the vtn sink from the same state after every power-down.

| Device | Attempt 5 | This change | Reason |
|---|---|---|---|
| Mk | nfet_01v8, W 0.42 L 9 | nfet_01v8_lvt, W 0.42 L 11 | A lower threshold makes the drive spread less between ss_cold and ff_hot, so the kick is faster at ss_cold for the same landing at ff_hot. |
| Mfa | nfet_01v8, W 0.84 L 2 | nfet_01v8_lvt, W 0.84 L 2 | At ss_cold the standard follower left node A at 0.72 V against a settled 0.85 V. |
| Mfb | nfet_01v8, W 0.84 L 2 | nfet_01v8_lvt, W 0.84 L 4 | The follower's current through R1 put node B at 0.96 V against a settled 0.63 V at ff_hot. The longer channel limits that current. |
| Ct | none | cap_mim_m3_1, 5.5 um by 5.5 um, vtp to vtn | About 60 fF across Rt (about 165 kOhm) gives a pole near 10 ns. |
| Mvoff | vtn to vss, gate onb | vdd to nbias, gate onb | While en is low it lifts nbias, so Msk holds vtn and vtp at vss and is fully on when en rises. |
| Mbd | source on vss | source on onb | Nothing flows from the lifted nbias while en is low. |
| Msk | W 3 L 2 | W 2.7 L 2 | Mbd's source on onb raised the sink's current, and W 2.7 brings vtn and the supply current back. |

Cause: in attempt 5 the kick lands vg 30 mV to 35 mV below its settled value at ff_hot. Mk still pulls vg down at 5 mV/ns to 7 mV/ns while the sense node sx rises and the kick inverter switches, which takes about 10 ns. V_t follows that dip of vg within 40 ns and peaked at 1.08 of its settled value in sample 8. At ss_cold Mk needed about 180 ns to bring vg from vdd to 0.28 V, and nodes A and B still had to charge by 0.13 V after the release. A faster kick alone raised the peak at ff_hot, and a faster release alone left V_t 5% to 7% low for 150 ns after the release, because node B, preset far above Vbe, fell past its settled value. Ct takes most of the short peak out of V_t. The stronger kick at ss_cold and the better presets then bring every corner inside the band sooner. These sequences were seen in a copy of the bandgap_start deck that saves vg, nodes A and B, dl, the kick and sense nodes, the tail and ns, run with the corner headers and the `.spiceinit` that `signoff sim` writes, for the worst samples of each corner. The change to nbias is described in the design notes (first enable after a long power-down).

Commands: `signoff sim signoff/ascfbosc.toml bandgap_start alc_target --corner tt,ss_cold,ff_hot --samples 30 --out build/runs/h2b_mc3 -j 2` for the worst samples, the same with `--samples 0 --out build/runs/h2b_nom3` for the nominal values, and `signoff sim signoff/ascfbosc.toml alc_target_detector --corner tt,ss_cold,ff_hot --out build/runs/h2b_det -j 2` for the detector's ref. All three are on the schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| valid within 5%, worst of 30, attempt 5 | 208 ns | 295 ns | 249 ns |
| valid within 5%, worst of 30, this change | 200 ns | 247 ns | 139 ns |
| peak over settled value, worst of 30, attempt 5 | 1.025 | 1.039 | 1.083 |
| peak over settled value, worst of 30, this change | 1.004 | 1.046 | 1.039 |
| V_t to 90% after en, worst of 30 | 0.17 us | 0.23 us | 0.13 us |
| V_t to 90% after the supply ramp, worst of 30 | 0 | 0 | 0 |
| V_t against 260 mV, worst of 30 | 4.09% | 4.42% | 4.40% |
| V_t sigma, 30 samples | 4.2 mV | 4.6 mV | 4.1 mV |
| V_t, nominal | 260.6 mV | 258.0 mV | 261.1 mV |
| vtn, nominal, against the detector's ref | 65.7 mV, 74.7 mV | 30.6 mV, 12.0 mV | 172.5 mV, 170.7 mV |
| supply current, nominal | 9.46 uA | 7.89 uA | 11.04 uA |
| supply current with en low, nominal | 0.00006 uA | 0.00004 uA | 0.0025 uA |

The followers, Mk and Ct carry no current in operation, so V_t's spread is that of attempt 5, and the smaller sink trims the current a little at each corner. The worst samples' waveforms show the sequence. At ss_cold (sample 4) V_t dips to -0.10 of its settled value during the kick, is at 0.75 at 200 ns and 0.96 at 250 ns, peaks at 1.036 near 325 ns and is within 5% from 247 ns. Sample 16 peaks at 1.046 at 300 ns. That is the loop's own slow overshoot while node B passes node A, which Ct does not filter. At ff_hot (sample 8) V_t dips to -0.18 during the kick, reaches 1.038 at 160 ns and is back at 0.98 by 250 ns.

Three points remain thin. The valid time at ss_cold is 9% under 270 ns, and its peak is now the highest of the three corners. V_t's spread is unchanged, so alc_target stays near 4.4%, above the aim of 4%, with the small input pair still carrying a fifth to a third of the variance. The cell keeps 30 MOSFETs and gains a capacitor, because the backstop and the vtn sink's bias are still needed (design notes).
