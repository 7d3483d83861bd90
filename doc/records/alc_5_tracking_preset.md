# Amplitude control, attempt 5: a 20-device cell with a tracking preset

Change: amp_control redrawn in 20 MOSFETs. The transconductor keeps its two PMOS pairs (pk against vtp, ref against vtn), now of standard threshold without degeneration, with an NMOS mirror load on the pairs' own drains in place of the folded and cascoded output (DC gain near 170). Both tails run through one switch, off while held and released through 1 MOhm and 0.28 pF, so the pairs start about 130 ns after osc_ok at tt. hold is a pull-down of alc_en and osc_ok against 300 kOhm. The preset is the gate of a replica of the V-to-I device fed sixteen bias fingers, less the current that 72 kOhm draws from it, which follows the sink less a corner-stable current. 1.6 pF through 38 kOhm, the NMOS V-to-I device, the mirror of 5 and the clamp of 4.0 units are as in attempt 4.

Command: `signoff sim signoff/ascfbosc.toml alc --corner tt --out build/runs/h1_v13_alc_tt -j 1` (and ss_cold, ff_hot, each in its own folder) at commit ae8cf0e, the alc deck itself with bandgap_ref's V_t, extracted core. The envelope rows below are read from the same runs' alc.txt in 10 ns windows, outside the bench's script.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| detect_ns | 311 | 482 | 275 | at most 550 |
| start_hold | 0.763 | 0.911 | 0.726 | at least 0.8 |
| regulation figures | none, drift 5.16% | none, drift 7.29% | none, drift 1.85% | drift under 0.25% |
| envelope peak (mV) | 485 at 375 ns | 525 at 925 ns | 555 at 315 ns | 1.15 A_reg is 540 |
| lowest envelope after the peak (mV) | 396 at 835 ns | 452 at 1195 ns | 435 at 805 ns | |
| envelope, 1.15 us to 1.2 us (mV) | 459 | 457 | 456 | A_reg 470 |
| lo_min_mv | 1133 | 1009 | 1262 | at least 600 |
| power_mw | 1.923 | 1.400 | 2.496 | 2.0 at tt, 2.6 |
| core_ua | 293 | 238 | 283 | |

At tt the preset holds the core at 265 uA to 277 uA from 400 ns, and the envelope peaks 3% above A_reg. Once the pairs start, the loop follows V_t, which dips to 239 mV near 600 ns and rises to 268 mV near 950 ns, so the envelope falls to 0.84 of A_reg and is still rising at 1.2 us. At ff_hot the envelope reaches 555 mV before the core current can fall, because osc_ok rises 275 ns after en with the envelope already at A_reg (the detector lags a fast-growing envelope by about 40 ns). At ss_cold the preset leaves the core near 340 uA against about 300 uA regulated, the pairs start only near 880 ns, and V_t rises to about 300 mV between 800 ns and 900 ns, so the envelope is 12% high at 925 ns and still falling at 1.2 us. start_hold at tt and ff_hot is the decay of the bias's fast-start pulse after arm, since i_alc is zero until osc_ok.

The supply row was run as `signoff sim signoff/ascfbosc.toml alc_pushing --corner ss_cold --out build/runs/h1_v13_pushing_ss -j 1` at the same commit. It prints nothing, because the 1.62 V copy's envelope still moves 7.3% in 100 ns at 1.2 us. Read from the waveform in 50 ns windows, the 1.62 V copy falls from 524 mV at 900 ns to 462 mV at 1.15 us, and the 1.98 V copy rises from 370 mV at 850 ns to 445 mV.

alc_transfer, rebuilt as operating points of one copy of the cells, was run as `signoff sim signoff/ascfbosc.toml alc_transfer --corner tt,ss_cold,ff_hot --samples 30 --out build/runs/h1_v13_xfer -j 1` at the same commit, in 104 s for all 93 runs. The half point reads 261.8, 261.8 and 261.9 mV at nominal and 255.0 mV to 267.6 mV over the 90 samples (sigma 2.5 mV to 2.6 mV), against 249 mV to 275 mV. The floor reads 0.222, 0.238 and 0.214 of full current and the core with alc_en low differs from alc_en high by at most 0.057%.
