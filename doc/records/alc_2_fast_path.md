# Amplitude control, attempt 2: a fast path past a dead band and a rate term

Change: the input pairs with 400 kOhm between the sources, linear over the tilt and the error; the integrator at 816 kOhm and 0.15 pF; a fast path that sinks the integrator once the error passes a dead band of about 25 mV to 30 mV (1.05 uA at 0.1 V, 2.4 uA at 0.2 V, nothing at zero); a rate term of 0.22 pF from the follower of pk, which acts before the envelope reaches A_reg; the clamp at 4.0 units (floor 0.20).

Command: `signoff sim signoff/ascfbosc.toml alc --corner tt,ss_cold,ff_hot --samples 0`, with the amp_control of commit 0273fd9 and V_t at 262 mV, before that commit trimmed it to 270 mV, extracted core.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| swing_ratio | 0.958 | 0.918 | 1.013 | 0.9 to 1.1 |
| settle_us | 0.602 | 0.960 | 0.663 | at most 1.0 |
| overshoot_pct | 2.46 | 0.07 | 16.2 | at most 15 |
| ripple_pct | 0.63 | 2.91 | 1.54 | at most 2 |
| power_mw | 1.835 | 1.389 | 2.454 | 2.0 at tt, 2.6 |
| lo_min_mv | 912 | 638 | 1271 | at least 600 |

When the input stage's tails turn on after en, the follower of pk rises about 0.4 V, and the rate capacitor puts that charge on the fast path's node, which pulls the integrator down from 1.8 V to about 0.8 V within 0.25 us. The core goes to its floor at ss_cold, where the envelope then grows slowly and still creeps at the end of the run (the ripple miss), and to about 250 uA at ff_hot for 130 ns, after which the loop lets it grow past A_reg (the overshoot miss).
