# loopgain_gm, attempt 2: M1 narrower at the same current

Change: M1 narrowed from 45 um to 30, 20 and 12 um at the same core current, in a copy of pierce_core's schematic netlist, Rg as drawn (L 2.3 um), and at 12 um also with Rg at L 4.6 um.

Command: `signoff sim signoff/ascfbosc.toml codesign loopgain --corner tt --schematic --samples 0` at commit 8961f14.

| M1 width | loopgain_gm | Loop gain | 12 GHz mode |
|---|---|---|---|
| 45 um (drawn) | 31.9% | 5.15 | 0.22 |
| 30 um | 22.8% | 5.50 | 0.36 |
| 20 um | 13.8% | 5.17 | 0.51 |
| 12 um | 6.6% | 4.21 | 0.63 |
| 12 um, Rg L 4.6 um | 6.3% | 4.10 | 0.43 |

The error falls with M1's gate-drain capacitance against its gm, the factor 1 + gm1 K of the local loop through Cgd (K near 51 ohm at tt). At 12 um it is still over 5%, and the 12 GHz mode passes its 0.5 limit unless Rg is lengthened.
