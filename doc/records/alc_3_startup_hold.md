# Amplitude control, attempt 3: hold the integrator empty after enable

Change: on the design of attempt 2, a delayed release after the loop is enabled. A PMOS of 1 uA from the bias charges an 85 fF MIM capacitor, and two inverters give the release. Until it rises, the integrator is held at vdd and the rate term's node is held low, so the charge that the rate capacitor takes when the input stage starts no longer pulls the integrator down. The release came about 170 ns after en at tt and 320 ns at ss_cold (estimated from the slope of a larger capacitor's run).

Command: `signoff sim signoff/ascfbosc.toml alc --corner tt,ss_cold,ff_hot --samples 0` on a copy of amp_control at commit dc32437, V_t at 270 mV, extracted core. Attempt 2's figures in brackets.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| swing_ratio | 0.985 | 1.157 | 1.026 | 0.9 to 1.1 |
| settle_us | 0.727 | 0.858 | 0.840 | at most 1.0 |
| overshoot_pct | 22.6 (2.46) | 7.4 | 29.3 (16.2) | at most 15 |
| ripple_pct | 0.56 | 2.92 | 2.54 | at most 2 |
| power_mw | 1.855 | 1.541 | 2.469 | 2.0 at tt, 2.6 |
| lo_min_mv | 1134 (912) | 1020 (638) | 1273 | at least 600 |

With the hold, the core stayed near full current until about 160 ns at ff_hot, the envelope grew about 100 ns earlier and peaked at 0.62 V. The early pull on the integrator in attempt 2 had been slowing the start-up, and that is what kept its overshoot low at tt. Once released, the integrator must slew from vdd to the V-to-I device's operating point, near 0.5 V against a threshold near 1.3 V, and the envelope outruns it. The hold was removed, and amp_control is attempt 2's design.
