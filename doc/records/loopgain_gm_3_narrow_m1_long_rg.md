# loopgain_gm, attempt 3: M1 at 10 um with a longer gate resistor

Change: M1 at 10 um with Rg at L 6 um, to hold the 12 GHz mode under 0.5, in a copy of pierce_core's schematic netlist; C2 of 3 units was also tried with the drawn M1.

Command: `signoff sim signoff/ascfbosc.toml codesign loopgain --corner tt --schematic --samples 0` at commit 8961f14.

| Change | loopgain_gm | Loop gain | 12 GHz mode |
|---|---|---|---|
| M1 10 um, Rg L 6 um | 4.7% | 3.61 | 0.37 |
| C2 of 3 units, drawn M1 | 28.3% | 5.06 | 0.24 |

Only M1 at 10 um meets 5%, with a loop gain of 3.61 on the schematic at tt. The extraction costs 7% to 10% of the loop gain and ss_cold a further 6%, which leaves about 3 before mismatch against the specification's loop gain of at least 3 in every sample. Winning the gain back at that width needs about twice the core current, which puts whole-IP power near 4 mW at tt against the 3.5 mW row. The drawn sizes stay, and the row stays unmet at 28.2% (extracted core, tt, `bash .ci/run` at commit 416ad1a).
