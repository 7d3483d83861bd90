# ascfbosc

ascfbosc is a 1.9 GHz reference oscillator IP for SKY130. A single NMOS transconductor sustains oscillation in a Pierce loop around an off-die thin-film bulk acoustic resonator (FBAR), and a constant-gm bias sets its current from one poly resistor. A common-source buffer drives the carrier (lo) into a mixer-like load. A divide-by-8 TSPC prescaler and a SystemVerilog window counter form a production test mode, in which a logic tester reads the frequency as a count against its own 100 MHz clock. A peak detector with a comparator raises osc_ok once the resonator swing is usable.

```
                 vdd                                       ref_clk start
                  |                                          |     |
 en --> bias_cgm --ib_core--> pierce_core --xin-+--> lo_buffer --lo--+--> mixer-like load
          |  |                 |  C2   C1  |    |                    |
          |  +--ib_det--+      |  xin  xout|    +--> peak_detector   +--> prescaler_div8 --div8--> freq_counter --> count, done
          |             |      +-----------+          |  pk, ref        (test_en)
          +--ib_cmp--+  +---------------------------> |
                     +-----------------------------> comparator --> osc_ok
```

xin and xout are pads of 150 fF each, with 0.4 nH bond wires to the FBAR. The FBAR is a Butterworth-Van Dyke bench model (model/fbar.spice), and every value of it is in model/fbar_params.spice.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| en | input | enable; low powers every block down |
| test_en | input | runs the prescaler; low stops it and its current |
| xin, xout | analog | FBAR terminals; xin is M1's gate (C2 side), xout its drain (C1 side) |
| lo | output | carrier to the mixer-like load |
| div8 | output | prescaled clock, full swing, to the counter |
| osc_ok | output | high once the xin swing exceeds the detector threshold |
| ref_clk, start, rst_n | input | counter clock (100 MHz), window start and reset |
| count[7:0], done | output | prescaled cycles in 16 ref_clk cycles, and count valid |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| bias_cgm | xschem/bias_cgm.sch | beta multiplier on res_high_po, start-up, fast-start pulse, arm delay, sinks ib_core, ib_det, ib_cmp and ib_buf |
| pierce_core | xschem/pierce_core.sch, layout/pierce_core.tcl | M1, M2 source, M3 mirror, triode feedback bias, C1 and C2 in cap_mim_m3_1, drawn in Magic |
| lo_buffer | xschem/lo_buffer.sch | common source, AC-coupled from xin, biased by a replica from ib_buf, with a poly load |
| lo_squarer | xschem/lo_squarer.sch | AC-coupled self-biased inverter, gated by test_en |
| tspc_div2 | xschem/tspc_div2.sch | one TSPC toggle stage |
| peak_detector | xschem/peak_detector.sch | follower peak detector with a replica reference, emptied while en is low |
| comparator | xschem/comparator.sch | continuous-time comparator with hysteresis, output gated by en and arm |
| prescaler_div8 | spice/prescaler_div8.spice | squarer and three tspc_div2 |
| ascfbosc | spice/ascfbosc.spice | the IP, with estimated wire loads between blocks |
| freq_counter | rtl/freq_counter.sv | window counter |

The co-design script model/codesign.tcl implements the total drain loading of Otis, "The Design and Implementation of an Ultra Low Power RF Oscillator Using Micromachined Resonators", section 5.3.1, equation (5.17). Each loss of this circuit that (5.17) lacks is a term of its own, computed from element values at the operating point: M1's gate resistor with M1's gate capacitance (at xin, across the resonator and at xout), the gate resistor's return of gm1 through Cgd, the mirror's gate coupling at xout, the input of the buffer and detector at xin, and the phase lag that the gate resistor gives gm1. Run `tclsh model/codesign.tcl` to sweep the membrane area and the C1 and C2 units, each with the largest feedback resistance that settles xin within 30 ns, for the lowest current at which gm1 over the critical gm is at least 3.4 in the worst case (resistor high, capacitor high, cold, gm1 at -3 sigma, 20 fF of wiring on each node). The drawn core adopts its area of 0.25, its two 73 fF units for each of C1 and C2 and its 75 kOhm. It does not adopt its current of 413 uA, because M1's current density sets xin's DC level, which biases the DC-coupled peak detector, and at 413 uA xin sits 48 mV lower at tt. Whole-IP power at tt is 2.70 mW at 729 uA, inside its 3.0 mW budget. At the drawn core's 729 uA the script prints gm1 over the critical gm of 6.91 at tt and 5.48 in the worst case, a margin of 1.61, and 5.28 with an estimated MIM Q of 500. The kit's cap_mim_m3_1 model carries only the series resistance of its metal and vias (a Q of several thousand at 1.9 GHz) and no bottom-plate parasitic, so the simulated rows see almost no capacitor loss, and the extraction adds the plates' wiring. Note that the loopgain bench's double-injection return ratio reads below gm1 over the critical gm (4.72 against 6.05 at tt on the extracted core), because M1's gate-drain capacitance returns the xout swing into the break, while the two give the same critical gm. The codesign bench reads the core from the netlist by role, so the schematic and a flat extraction with one device a finger read alike.

## Results

The table below is copied from build/signoff/ascfbosc/spec/table.md, written by `make test` at commit 6391e9b on 2026-12-22. Every figure comes from the schematics, with estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). No block is drawn yet, and the real-number model, the logic bench and the flow are not built, so their rows are not measured. The rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LO swing at the mixer-like load, 20 ns after the detector asserts, typical corner | at least 600 | 805.72 | mV | tt | 805.72 | 805.72 | met on the schematic |
| LO swing at the mixer-like load, 20 ns after the detector asserts | at least 600 | 516.94 | mV | ss_cold | 516.94 | 1153.6 | missed on the schematic |
| envelope growth time constant, measured within 400 ns of enable | at most 250 | 70.111 | ns | ss_cold | 46.145 | 70.111 | met on the schematic |
| small-signal loop gain gm1*RL*C1/C2 at the oscillation frequency | at least 3 | 3.5915 |  | ss_cold | 3.5915 | 4.3737 | met on the schematic |
| small-signal loop gain in every mismatch sample, at every corner | at least 3 | 3.1472 |  | ss_cold sample 4 | 3.1472 | 4.5136 | met on the schematic |
| resonator-node swing, zero to peak, the smaller of the two nodes | at least 200 | 495.88 | mV | ss_cold | 495.88 | 746.83 | met on the schematic |
| whole-IP power with every block running | at most 3.5 | 2.7367 | mW | tt | 2.7367 | 2.7367 | met on the schematic |
| frequency pushing, magnitude, from 1.62 V to 1.98 V | at most 500 | 37.491 | ppm/V | ff_hot | 20.673 | 37.491 | met on the schematic |
| window count against the count predicted from the transistor-level frequency, counter in d_cosim | at most 1 | 0.601 | counts | tt | 0.387 | 0.601 | met on the schematic |
| enable to core bias current within 10% of its settled value | at most 500 | 74.64 | ns | ff_hot | 55.89 | 74.64 | met on the schematic |
| core bias current 1 us after a 10 us supply ramp, over its settled value | at least 0.9 | 1 |  | ff_hot | 1 | 1 | met on the schematic |
| peak magnitude over frequency of the constant-gm loop's positive-feedback gain | at most 0.7 | 0.64192 |  | ff_hot | 0.58416 | 0.64192 | met on the schematic |
| critical gm of the drain-loading equation against simulation | at most 25 | 4.958 | % | ff_hot | 0.408 | 4.958 | met on the schematic |
| model: enable to 90% of final amplitude | at most 5 |  | us |  |  |  | not measured |
| model growth time constant against the transistors | at most 20 |  | % |  |  |  | not measured |
| phase noise at 100 kHz, a Leeson estimate built from .noise | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| model frequency spread under 10% capacitor tolerance | at most 1000 |  | ppm |  |  |  | not measured (stretch) |
| self-checking bench around the model, and the reset test, failures | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| return ratio against gm1 over the co-design's critical gm | at most 5 | 4.094 | % | tt | 4.094 | 4.094 | met on the schematic |
| largest loop gain at any zero-phase frequency other than the resonator's, 0.2 GHz to 20 GHz | at most 0.5 | 0.41737 |  | ff_hot | 0.26528 | 0.41737 | met on the schematic |
| rising edges of osc_ok after enable | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| enable to 90% of the core current | at most 100 | 55.89 | ns | ss_cold | 17.99 | 55.89 | met on the schematic |

At tt the oscillator runs at 1.9185 GHz in the startup bench, between the resonator's series resonance (1.900 GHz) and its parallel resonance (1.939 GHz). Note that this figure includes the trapezoidal rule's warp of about -1200 ppm at the 10 ps step, so the physical frequency is near 1.921 GHz. osc_ok rises once, 600 ns after en, and the window count is 39 against a predicted 38.40.

## Using the project

You need the machine's EDA tools on PATH (ngspice 45 with d_cosim, xschem, Icarus Verilog), the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command installed on this machine. The project does not contain signoff and cannot run without it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the counter, then runs the startup bench at tt and prints its figures |
| `make test` | builds everything, runs the tests in tests/, prints signoff/pending and runs `signoff run signoff/ascfbosc.toml` |

`bash .ci/run` installs the Debian packages it needs, checks the tools and runs `make test`.

## Run time

Each bench is one single-threaded ngspice run (or one command) for each corner and sample. The times below are the wall-clock times of the tt runs in the same `make test` run, on 8 cores with other runs beside them.

| Bench | Rows | Time at tt |
|---|---|---|
| startup | function_tt, function, envelope_tau, ok_once | 181 s |
| steady | swing, power | 138 s |
| pushing | pushing | 262 s |
| testmode | test_count | 289 s |
| loopgain | loop_gain, loop_gain_mismatch (30 samples a corner), parasitic_mode | 2 s |
| bias_start | bias_start_enable, bias_start_ramp, bias_t90 | 1 s |
| bias_loop | bias_stability | 1 s |
| codesign | codesign_gm, loopgain_gm | 3 s |

The spec check of that run took 554 s, and the whole `make test` about 15 minutes.
