# Amplitude control, attempt 4: a held loop with a replica preset

Change: amp_control redrawn. The loop is held while en, alc_en or osc_ok is low, with i_alc switched off and the integrator's nodes tied to the gate of a replica of the V-to-I device fed four bias fingers. The transconductor has lvt pairs without degeneration and 1 uA tails, cascoded one-to-one copies and mirror (DC gain about 2900 at tt), 1.6 pF to vss through 38 kOhm, an NMOS V-to-I device with 37.5 kOhm and a PMOS mirror of 5 under the clamp of 4.0 units. No fast path or rate term.

Command: `signoff sim build/probe/probe.toml alc_probe_vt --corner CORNER --at vtn_ideal=REF -j 1` at commit 392788c, a copy of the alc deck under build/ in which bench sources through 10 kOhm hold vtn at the corner's ref (70, 15 and 155 mV) and vtp 262 mV above it, extracted core.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| detect_ns | 301 | 482 | 282 | at most 550 |
| overshoot_pct | 15.2 | 2.0 | 33.3 | at most 15 |
| settle_us | 0.79 | 1.11 | 0.86 | at most 1.0 |
| ripple_pct | 1.29 | 20.8 | 1.29 | at most 2 |
| swing_ratio | 0.984 | 0.939 | 1.012 | 0.9 to 1.1 |
| power_mw | 1.84 | 1.45 | 2.44 | 2.0 at tt, 2.6 |

At release the preset put i_alc at 12 to 13 uA at ss_cold, near the clamp, against 6.9 uA regulated, so the envelope dipped to about 0.75 of A_reg and was still rising at 1.3 us (the ripple figure is that drift). At ff_hot it gave 18 uA against 26.7 uA regulated, and the integrator, slewing near 20 uA/us, let the envelope overshoot. The replica tracks the V-to-I device, but the regulated share of the sink rises from ss_cold to ff_hot (0.41, 0.63, 0.72) while the preset's falls.
