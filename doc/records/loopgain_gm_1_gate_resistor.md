# loopgain_gm, attempt 1: gate resistor length

Change: M1's gate resistor Rg (res_high_po_5p73) moved from L 2.3 um to L 0.5 um and to L 4.6 um in a copy of pierce_core's schematic netlist, everything else as drawn.

Command: `signoff sim signoff/ascfbosc.toml codesign loopgain --corner tt --schematic --samples 0` at commit 8961f14.

| Rg length | loopgain_gm | Loop gain | 12 GHz mode |
|---|---|---|---|
| 2.3 um (drawn) | 31.9% | 5.15 | 0.22 |
| 0.5 um | 38.7% | 5.72 | 0.51 |
| 4.6 um | 25.9% | 4.48 | 0.11 |

A longer Rg lowers the error only by cutting the loop gain itself, and the shortest lifts the 12 GHz mode past its 0.5 limit. The error stays near 26% at best.
