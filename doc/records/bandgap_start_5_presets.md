# Bandgap start-up, attempt 5: presets for the slow nodes, in a lighter cell

Cause: in attempt 4's cell the sources conduct only in a band of vg about 0.15 V wide that lies more than 1 V below vdd. When the kick brought vg into that band, the rest of the loop was far from its operating point. Nodes A and B still had to charge to Vbe through the input pair's gates and Ca, which took 150 ns to 250 ns at the branch current. dl sat near 1.3 V with no current in Mld and took about 200 ns to come down to vg, so Mlo could not pull vg back. The tail, mirrored from the source gates, had no current until vg reached the band. The amplifier was therefore blind and starved while the kick ran past the operating point, and it then corrected from a wrong state. This was seen in a copy of the cell in a 3 us enable transient under the corner headers of `signoff sim signoff/ascfbosc.toml bandgap_start`, with vg, nodes A and B, dl and the tail saved.

Change: every slow node is preset while the kick is on, so that the amplifier only has to finish the last step of vg when the kick lets go.

- Two followers on the kick node (Mfa, Mfb, W 0.84 L 2) hold nodes A and B near Vbe, and Msw ties dl to vg.
- The tail (Mtl, W 5.5 L 4) mirrors a diode fed by Rs, so the amplifier has its current from the start. Rs runs from vdd into that diode, whose source is onb, so nothing flows while en is low.
- The input pair is W 3 L 5 and Ca 5 um, which keeps nodes A and B fast. The kick device Mk is L 9 and the sense device Mps W 3.5 L 7.
- The vtn sink (Msk W 3 L 2 on Mbd W 0.5 L 2, fed by a quarter-branch copy) is on within the start, so vtn no longer rides up while the output copy charges vtp.
- The node-A backstop keeps one weak pull-up and a weak kick device (L 8) for the state with only R2 conducting.

The cell is lighter in the same change. Q2 is five of the kit's large PNPs (pnp_05v5_W3p40L3p40, each about 5.1 times the small unit's saturation current) in place of 24 small ones, and each resistor is one strip of the units' width (R1 133 um, R2a 880 um, R2b 825 um, Rt 165 um). R1 and Mpo (W 7.32) were set again for the new ratio and the large PNP's model. The cell has 30 MOSFETs, 6 PNPs and 6 resistors against 34, 25 and 38 before.

Commands: `signoff sim signoff/ascfbosc.toml bandgap_start alc_target --corner tt,ss_cold,ff_hot --samples 30 -j 2` on the schematic for the worst samples, the same with `--samples 0` for the nominal values, and `signoff sim signoff/ascfbosc.toml alc_target_detector --corner tt,ss_cold,ff_hot` for the detector's ref.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak over settled value, worst of 30, attempt 4 | 2.35 | 1.91 | 2.62 |
| peak over settled value, worst of 30, this change | 1.025 | 1.039 | 1.083 |
| valid within 5%, worst of 30, attempt 4 | 679 ns | 891 ns | 690 ns |
| valid within 5%, worst of 30, this change | 208 ns | 295 ns | 249 ns |
| V_t to 90% after en, worst of 30 | 0.14 us | 0.28 us | 0.11 us |
| V_t to 90% after the supply ramp, worst of 30 | 0 | 0 | 0 |
| V_t against 260 mV, worst of 30 | 4.10% | 4.41% | 4.41% |
| V_t sigma, 30 samples | 4.2 mV | 4.6 mV | 4.1 mV |
| V_t, nominal | 260.7 mV | 258.1 mV | 261.1 mV |
| vtn, nominal, against the detector's ref | 64.5 mV, 74.7 mV | 29.5 mV, 12.0 mV | 171.5 mV, 170.7 mV |
| supply current, nominal | 9.49 uA | 7.90 uA | 11.09 uA |
| supply current with en low, nominal | 0.00005 uA | 0.00004 uA | 0.0025 uA |

The waveforms of the worst samples show the sequence. At ss_cold (sample 4) the kick takes about 170 ns to bring vg into the band, V_t dips to -0.09 of its settled value while vg falls, reaches 0.78 of it at 230 ns, peaks at 1.03 near 380 ns and stays within 5% from 295 ns. At ff_hot (sample 8) V_t reaches 1.076 at 132 ns and relaxes through 0.965 at 250 ns. Every sample starts from the 10 us supply ramp.

Two trades remain. Mk's drive grows with (vdd - Vth) squared and is about three times stronger at ff_hot than at ss_cold, so a stronger kick overshoots at ff_hot (Mk L 8: 1.13 in the worst of 30 samples) and a weaker one slows ss_cold (Mk L 9 without Ca: 339 ns in the worst sample, from a 5% overshoot of the loop that Ca now damps). The small input pair carries about 20% to 35% of V_t's variance (operating points of 24 samples with its mismatch weight set near zero), so V_t's sigma rose from 3.4, 3.7 and 3.3 mV, and in an earlier step a pair of W 5 L 5 slowed ss_cold to 352 ns nominal. The change was kept, because it meets both start-up rows in all 90 samples with the enable and ramp rows met, and keeps alc_target within 5%, though above the aim of 4%.

In the 20 us deck of bandgap_start at tt (ngspice rusage), the cell has 195 circuit equations against 339, and the load time is 38 us an iteration against 54 us (0.85 s for 22230 iterations against 1.25 s for 23223).
