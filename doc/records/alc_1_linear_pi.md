# Amplitude control, attempt 1: a linear proportional-integral loop

Change: amp_control as a differential-difference transconductor (lvt PMOS pairs, 100 kOhm between the sources, 3.74 uS), an integrator of 407 kOhm and 0.30 pF to vdd (zero at 1.3 MHz, crossover near 1 MHz), an lvt PMOS V-to-I device below a clamp of 3.6 units, and a knee loop that holds the integrator at the V-to-I device's threshold while the error is negative. V_t was 317 mV.

Command: `signoff sim signoff/ascfbosc.toml alc --corner tt --samples 0` at commit e0873f0, extracted core.

| Figure | tt | Limit |
|---|---|---|
| swing_ratio | 1.28 | 0.9 to 1.1 |
| settle_us | 1.04 | at most 1.0 |
| overshoot_pct | 27.3 | at most 15 |
| ripple_pct | 8.45 | at most 2 |
| power_mw | 2.09 | at most 2.0 |
| core_ua | 401 | |

The envelope grew from en, crossed A_reg near 0.38 us, peaked at 0.76 V at 0.55 us and then fell only slowly, still 0.58 V at 1.3 us. The input pairs sat tilted by ref - vtn and gave at most 0.4 uA for a positive error, so i_alc rose at about 15 uA/us, while the oscillator's envelope grows with a time constant near 35 ns. A linear loop with a crossover near 1 MHz, below the mirror-gate pole, cannot stop that growth.
