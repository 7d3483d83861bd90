# Bandgap start-up, attempt 1: stronger and faster kicks

Change: on bandgap_ref with R2a at 17 units and R2b at 16, the stacked pull-up of the kick node (three W 0.42 L 20 devices) was replaced by one W 0.42 L 8 or L 4 device, and the kick device Mk was shortened from L 4 to L 2 or L 1. The mirror capacitor on node A was kept at 10 um or reduced to 6 um. Each variant ran as a copy of the cell in a 4 us enable transient at tt, ss_cold and ff_hot, with 50 fF on vtp and vtn, using the corner headers of `signoff sim signoff/ascfbosc.toml bandgap_start`.

| Variant | tt peak | ss_cold peak | ff_hot |
|---|---|---|---|
| stacked pull-up, Mk L 4 (as built) | 3.73 | 3.20 | peak 4.23 |
| one pull-up L 8, Mk L 2 | 1.80, no settling | 3.43 | latched at 1062 mV |
| one pull-up L 20, Mk L 1 | 4.18 | 3.47 | latched at 976 mV |
| one pull-up L 4, Mk L 4, Ca 6 um | 2.78, no settling | 3.14 | latched at 1047 mV |

The faster kicks brought V_t up within 50 ns, but none lowered the peak at every corner, and at ff_hot each latched with the kick on, because Mns, driven by node A near 0.6 V, did not pull the kick node below the stronger pull-up. The stacked pull-up was kept. bandgap_peak reads 3.30 at ss_cold, 3.35 at tt and 3.71 at ff_hot, and bandgap_valid 891 ns, 894 ns and 729 ns, in 30 samples (`signoff sim signoff/ascfbosc.toml bandgap_start --corner CORNER --samples 30`).
