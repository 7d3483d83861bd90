# Bandgap start-up, attempt 2: a clamped start and a timed window

Change: on bandgap_ref as built (R2a 20 units, R2b 19, the vtn follower), the kick device Mk was replaced by a clamp. While the start-up is active, a diode-connected PMOS (W 8 L 4, twice a source) is joined to the source gates, and a sink of 2.5 to 3.5 times a resistor-fed bias current pulls through it, so the sources are held near 75% of their current instead of being pulled to ground. Three variants were run: (A) the clamp for a fixed window after en, set by a resistor and a 10 um MIM capacitor, with the amplifier's tail also fed from the resistor bias, a fast pull-down that stops once a PMOS sense device conducts, and no capacitor on node A; (B) the clamp held by the existing kick node, which node A releases, with Ca at 10 um; (C) B with the timed window added and the amplifier's tail switched off while the clamp holds. Each ran as a copy of the cell in a 4 us enable transient at the three corners without mismatch, with 50 fF on vtp and vtn, using the corner headers of `signoff sim signoff/ascfbosc.toml bandgap_start`.

| Variant | tt peak, valid | ss_cold peak, valid | ff_hot peak, valid |
|---|---|---|---|
| as built | 3.13, 843 ns | 3.07, 864 ns | 3.49, 653 ns |
| A, sink 2.5 units, window about 130 ns | 1.23, 255 ns | 1.52, 411 ns | 1.42, 120 ns |
| B, inverter on node A releases the clamp | 1.00, 987 ns | 1.01, 2436 ns | clamp never released, 232 mV |
| C, sink 3 units, amplifier off in the window | 1.14, 369 ns | initial operating point failed | 1.39, 513 ns |

The clamp removes the crash of the source gates, but its current comes from vdd minus an NMOS threshold over a resistor, while the bandgap's current follows Vbe over the same resistor, so the clamp holds 62% of the final current at ss_cold and 88% at ff_hot. After the clamp lets go, node B (R2b with the input gate, and the eight PNPs behind R1) takes 100 ns to 250 ns to settle at these currents, and the amplifier either overshoots (no Ca) or approaches slowly (Ca at 10 um). Variant A also leaves the zero-current state stable in the operating point and does not start from a slow supply ramp, and doubling its tail latched V_t at 550 mV at ss_cold. No variant held V_t within 5% by 300 ns at every corner, and none was kept.
