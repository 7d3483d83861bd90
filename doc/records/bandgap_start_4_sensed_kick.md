# Bandgap start-up, attempt 4: a current-sensed kick on a faster, better matched core

Change: the core of bandgap_ref was rebuilt for speed and matching, and the kick that node A releases was replaced by one that the source current releases. Each branch now carries about 1.8 uA at tt through R1 of 2 units, R2a of 16 and R2b of 15, into 24 of the kit's small PNPs (pnp_05v5_W0p68L0p68) against one, and Rt is 3 units. The sources are W 8 L 8, the input pair is the standard-threshold nfet_01v8 at W 8 L 8, and the mirror loads are W 2 L 8, at the sources' current density. The new kick is a PMOS sense device Mps on the source gates, W 4 L 8, whose current is compared with half the current of a diode fed through a resistor of L 2000 um from the buffered en. While Mps carries less, an inverter holds the kick device Mk (W 0.42 L 4) on, and Mk pulls the source gates down. The sense node is held at vss while en is low, so the kick fires as soon as en rises. The stacked pull-up and Mns of the built cell stay as a slow backstop for the state with only R2 conducting. The figures come from `signoff sim signoff/ascfbosc.toml bandgap_start --corner CORNER --samples 30 -j 2` on the schematic, worst sample at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak over settled value, built cell | 3.35 | 3.30 | 3.71 |
| peak over settled value, this change | 2.35 | 1.91 | 2.62 |
| valid within 5%, built cell | 894 ns | 891 ns | 729 ns |
| valid within 5%, this change | 679 ns | 891 ns | 690 ns |
| V_t to 90% after en, this change | 0.55 us | 0.65 us | 0.11 us |

The kick reaches the sources within about 20 ns of en, but Mk moves the source gates at about 20 V/us, and the sense node turns some 40 ns later, so the gates overshoot by 0.1 V to 0.2 V and the branch currents rise to about twice their final value before the nodes settle. The amplifier's tail of half a branch current then moves the 2 pF of the source gates back at about 1 V/us, and its closed loop settles with a time constant near 200 ns, so V_t first falls below its final value and then approaches it from below. A lower threshold (Mps at W 8) lowered the nominal peak to 1.44 at ss_cold and 1.70 at tt, but the start from 20% of the current at ss_cold took 0.94 us to reach 90%, too close to the enable row's 1 us. A tail of a full branch current latched the operating point at 751 mV at ss_cold, as the design notes record for the built cell. The change was kept, because it lowers the peak at every corner and the time to valid at tt and ff_hot (at ss_cold it stays at 891 ns), and it brings alc_target within its limit at every corner. Both start-up rows remain missed. The next step is a faster amplifier (a tail that cannot latch, and less capacitance on the source gates) and a kick that slows before the sense device turns.
