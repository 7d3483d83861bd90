Design review
=============

The plan was read by reviewers who had no part in it, with only the
requirements and the plan in hand. Each finding below comes with the case
that showed it. The plan was changed for every finding, and no limit of the
specification was eased. The last column names what now covers the finding.
A second reading of the plan added case 10, a reading of the plans for
the corners, the drawn core, the model and the logic added cases 11 to 15,
a reading of the plan for the amplitude control loop added cases 16 to
20, and a reading of the loop as built added cases 21 to 26.
20, and a reading of the loop as built added cases 22 and 23 on its
reference.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A loop gain sized to exactly 3 falls to about 3.0 at ss_cold, where
       the poly resistor is 11% high, and to 2.9 in a sample with gm1 4% low.
     - high
     - Size for 3.5 at ss_cold and 3 at -3 sigma, about 4.2 at tt with the
       core at 750 uA. The co-design's worst case is resistor high,
       capacitor high, cold and gm1 at -3 sigma. Later, C1 and C2 shrank to
       2 units of 73 fF, the membrane area to 0.25 and the bias mirror's
       mismatch to a loop-gain sigma of 2.1% at ss_cold.
     - Row loop_gain_mismatch: the worst of 30 samples is 4.66 at ss_cold,
       5.01 at tt and 5.31 at ff_hot (`signoff sim signoff/ascfbosc.toml
       loopgain --corner CORNER -j 2`, schematic). Run without arguments,
       model/codesign.tcl prints gm1 over the critical gm in the worst case
       (with 20 fF of wiring on each node), 5.48 for the drawn core, a
       margin of 1.61 on 3.4. With the extracted core in every bench the
       worst sample is 4.18 at ss_cold (`bash .ci/run` at commit 416ad1a).
   * - 2
     - A negative-resistance ratio at the motional branch ignores losses at
       the drain. With ro1 and ro2 at 2.7 kOhm a design that reads 3.0 has
       a true loop gain near 2.4.
     - high
     - M1's gate is the port g. loopgain breaks the loop between g and xin
       and reads the return ratio at its zero-phase frequency. codesign.tcl
       computes every loss of the die from element values at the operating
       point, each as a named term beside the plain (5.17).
     - Row codesign_gm: the equation's critical gm is within 0.7% of
       simulation at tt, 0.2% at ss_cold and 0.9% at ff_hot (`signoff sim
       signoff/ascfbosc.toml codesign --corner CORNER -j 2`, schematic).
       Project row loopgain_gm is missed at 32.2% (tt): the double-injection
       return ratio reads 24% below gm1 over the critical gm, because M1's
       gate-drain capacitance returns the xout swing into the break. The
       bench thus reads low, never high. On the extracted core the row reads
       28.2% and codesign_gm 1.2% to 2.1% (`bash .ci/run` at commit
       416ad1a). Three changes to M1 and Rg on the schematic (design notes,
       loopgain_gm out of reach) reach 4.7% only where the loop gain falls
       to 3.61, so the row stays unmet in signoff/pending with its records.
   * - 3
     - The trapezoidal rule shifts the resonance by -(w h)^2/12, about
       -1200 ppm at a 10 ps step. Two runs at different supplies take
       different steps and read up to 340 ppm/V of pushing with no physical
       cause.
     - high
     - pushing simulates two copies of the IP and resonator, at 1.62 V and
       1.98 V, in one deck on one time axis. RF decks keep the trapezoidal
       rule, which does not damp the resonator.
     - tests/fbar_ring_test.tcl rings the FBAR model alone at 1 ps and 10 ps
       steps and matches its analytic frequency with the warp within 10 ppm.
       pushing at tt read 21.0 ppm/V at a 10 ps maximum step and 22.5 ppm/V
       in a copy of the deck at 5 ps, 7% apart (`signoff sim
       signoff/ascfbosc.toml pushing --corner tt`, schematic).
   * - 4
     - osc_ok fires on the enable edge. xin's DC climbs for about 190 ns and
       the lagging reference lets the comparator trip on the start-up kick.
     - high
     - The feedback device is 37 kOhm at tt, so Rfb C2' is about 30 ns.
       At ss_cold its small-signal value rises to 114 kOhm (about 100 ns),
       and a PMOS beside it charges xin while xout is high, so the DC still
       settles quickly after en. bias_cgm makes arm, en delayed until the
       core's DC has settled, and pk is held at ref until then. pk and ref
       have matched time constants.
     - startup prints xin_at_ok_mv, the xin swing at the first osc_ok edge,
       and ok_edges, held to exactly one by the project row ok_once. The
       en toggle during steady oscillation is the toggle deck of case 11.
   * - 5
     - The bond wires and C0 turn inductive above about 8 GHz and form a
       Colpitts tank near 12 GHz with C1' and C2', where M1 still has gain.
       The core can lock there.
     - high
     - The loop-gain sweep runs from 0.2 GHz to 20 GHz and prints the
       largest gain at any other zero-phase frequency.
     - Project row parasitic_mode (loopgain.parasitic_gain at most 0.5).
       startup, steady and pushing print no figure when the frequency lies
       outside the resonator's range.
   * - 6
     - A bench that starts near steady state passes a dead oscillator,
       because the resonator rings down slowly and still gives a count and
       a frequency.
     - medium
     - steady, pushing and testmode start at 30% of the steady amplitude
       and print only once the motional current has grown and moves less
       than 1% in 100 ns.
     - tests/open_bias_test.tcl opens ib_core in a copy and checks that
       swing, pushing and the count error print nothing.
   * - 7
     - The growth fit from 150 ns to 400 ns sees the bias settling tail. The
       large mirror gate of M2 delays the core current past 150 ns at
       ss_cold.
     - medium
     - A fast-start pulse in bias_cgm drives the core mirror. tau is fitted
       on the motional current, which has no DC part.
     - bias_start prints t90_ns, held to 100 ns by the project row
       bias_t90. startup prints the residual of its envelope fit.
   * - 8
     - The buffer's Miller capacitance, with its gain shifted in phase, puts
       75 to 100 uS of real conductance on xin, which equation (5.17) of
       Otis lacks.
     - medium
     - codesign.tcl carries the buffer's input conductance at xin as its
       own term, read from an .ac run of lo_buffer with its real loads.
     - The buffer_ac bench prints gin_us, 54.2 uS at tt on the schematic,
       and codesign.tcl measures the buffer's loading in its own decks. A
       run of loopgain at tt with lo_buffer, its squarer and the mixer-like
       load taken out of a copy of the deck gave a loop gain of 4.05,
       against 3.91 with them (`signoff sim signoff/ascfbosc.toml loopgain
       --corner tt --samples 0`, schematic).
   * - 9
     - div8 and ref_clk edges come within about 80 ps, and a flow that
       times them as related fails setup.
     - medium
     - The constraints declare the two clocks asynchronous and bound the
       delay of the window and count crossings.
     - Rows flow_violations, flow_setup and flow_hold. flow/constraint.sdc
       puts ref_clk and div8 in asynchronous clock groups and bounds the
       window, count and clear crossings from the launching register's Q
       pin, which OpenSTA keeps beside the groups while it cuts a bound
       written between the registers. The stock
       flow on sky130hd printed violations = 0, setup_slack_ns = 1.3191
       (slow corner) and hold_slack_ns = 0.1034 (fast corner) with div8 at
       4.0 ns and a 5% derate, and the report reader found all 19 bounded
       endpoints timed at both corners (`signoff sim signoff/ascfbosc.toml
       flow` on a clean clone at commit 0fcdf9b). Row logic_bench covers
       the reset and window sequences on the model.
   * - 10
     - A counter that is cleared by the synchronised window edge needs div8
       to run. A part that stops oscillating returns the previous good
       count with done high.
     - high
     - freq_counter clears its div8 counter and synchroniser asynchronously
       from the ref_clk domain before each window opens.
     - tests/freq_counter_tb.sv follows a good window with one where div8
       is stopped and expects a count of 0. Row logic_bench drives the
       counter from the model's div8 with the tt, ss_cold and ff_hot
       parameter files, and at tt pulled by -3% and +4%. At each corner it
       follows good windows with one while test_en is low and one after en
       has fallen inside a window, each expected to read 0 with done, and
       it runs a dead oscillator (loop gain 0.5) whose windows read 0. It
       printed failures = 0 and unknown_outputs = 0 (`signoff sim
       signoff/ascfbosc.toml logic` on a clean clone at commit 0fcdf9b).
       The planted fault count_clear_in_div8_domain clears the count in the
       div8 domain instead. On a patched copy the bench printed
       failures = 6, the two windows on a stopped div8 at each corner
       returning the previous count (38 or 39 after a good window, 12 or
       13 after the window that en cut short).
   * - 11
     - osc_ok returns before arm after an en toggle. At ss_cold, from
       steady oscillation with en low from 300 ns to 500 ns, osc_ok rose
       35 ns after en returned while arm was still low, and lo was 443 mV
       peak to peak 20 ns later. While en was low the hold switch shared
       pk's stored peak onto shf.
     - high
     - The comparator's output gate takes arm as a third input beside en,
       so osc_ok cannot rise before arm. Two switches in peak_detector pull
       pk and shf to vss while en is low, so no stored peak survives a
       toggle.
     - Project rows toggle_order (toggle.ok_after_arm_ns at least 0) and
       toggle_function (toggle.lo_pp_mv at least 600 mV), held at ss_cold.
       The toggle deck starts settled and holds en low from 300 ns to
       500 ns. At ss_cold osc_ok rose 0.70 ns after arm, 237 ns after en
       returned, and lo was 1017 mV. At ff_hot osc_ok rose 0.06 ns after
       arm, 92 ns after en returned, and lo was 1362 mV (`signoff sim
       signoff/ascfbosc.toml toggle --corner ss_cold`, and ff_hot,
       schematic). With en
       tied to a supply that ramps to 1.62 V in 1 us at ss_cold, the core
       started, osc_ok rose once, 1258 ns after en crossed half the supply,
       and lo was 898 mV 20 ns later (`signoff sim signoff/ascfbosc.toml
       supply_ramp --corner ss_cold`, schematic) On the extracted core the toggle at
       ss_cold reads osc_ok 0.78 ns after arm and lo at 1046 mV (`bash
       .ci/run` at commit 416ad1a).
   * - 12
     - The co-design check breaks on the extracted core. signoff's extracted
       netlist is flat, with one device a finger and new names, so a check
       that keeps one finger a role reads gm1 as 0.77 mS instead of 7.68 mS.
     - high
     - codesign.tcl collects every device of a role in either source-drain
       order, sums W, gm, gds and capacitances over the fingers, fails unless
       the summed widths match the schematic's, and finds M1's gate by its
       net g1, which the layout must label.
     - tests/codesign_test.tcl reads tests/cases/pierce_core_fingers.spice
       (M1 in 10 fingers and M2 in 30, both orders, parasitic capacitors)
       and must fail on tests/cases/pierce_core_garbled.spice. With
       pierce_core replaced by that case in the codesign bench's netlist at
       tt, the check read all 58 elements and a critical gm 1.2% from
       simulation. On the drawn layout, which every bench now reads, the
       check finds M1 in 10 fingers and M2 in 30 and reads a critical gm
       1.2% to 2.1% from simulation at the three corners (row codesign_gm,
       `bash .ci/run` at commit 416ad1a).
   * - 13
     - A model fault planted in pierce_core's schematic is never simulated
       once the core has its layout key, because every bench then reads the
       extraction.
     - high
     - The model fault is planted in bias_cgm, which stays schematic, and
       was chosen by running the model bench on a patched copy at every
       corner. tests/faults/core_sink_on_nr.patch ties the source of MO1,
       the sink that feeds ib_core, to the beta multiplier's resistor node
       nr instead of vss. The core then runs at 61 uA at tt instead of
       750 uA, and the loop gain falls to 1.14 at tt, 1.35 at ff_hot and
       0.96 at ss_cold. Smaller current cuts in bias_cgm left the loop gain
       at ss_cold at 1.55 (MO1 at a fifth of its width), 1.57 (the
       fast-start diode left on) and 2.1 (R1 at 0.35 um), and with the
       diode left on the model started in 2.65 us. Loading slips in
       lo_buffer and peak_detector were only estimated by hand and were not
       simulated.
     - The fault core_sink_on_nr fails row model_startup. In the
       clean-clone CI run at commit 33fec3e signoff caught it, and its run
       folder shows startup_us = 11.013 at tt (tau_error_pct = 22.53),
       3.807 at ff_hot, and no figure at ss_cold, where the loop gain is
       below 1. Before it was entered, on the patched copy the model bench
       printed startup_us = 11.0 at tt (and
       tau_error_pct = 22.5), 3.81 at ff_hot, and no figure at ss_cold,
       where the loop gain is below 1 (`signoff sim signoff/ascfbosc.toml
       model --corner CORNER` on a copy of commit 29593e0 with the patch
       applied). Unpatched, the same bench prints startup_us = 0.442 at tt,
       0.554 at ss_cold and 0.372 at ff_hot, and tau_error_pct = 6.15 at
       tt (commits 02d6a09 and 0f1d947, which differ only in documents).
   * - 14
     - A buffer current within 20% of tt cannot be held from bias_cgm,
       whose currents are 0.68 of tt at ss_cold and 1.44 at ff_hot. The
       miss is headroom. I RL was 0.47 V at tt and 0.27 V at ss_cold, which
       capped lo near 0.54 V peak to peak, and lo 20 ns after osc_ok was
       517 mV at ss_cold.
     - medium
     - The buffer's gate is AC-coupled from xin and biased by a replica of
       Mb that bias_cgm feeds through the sink ib_buf, and its load is the
       same poly as the bias resistor. The target is I RL of at least
       0.4 V at ss_cold with the gain at f_osc within 20% of tt.
     - buffer_ac prints current_ua, irl_v and gain at every corner. I RL is
       0.818 V at tt, 0.697 V at ss_cold and 0.950 V at ff_hot, and the
       gain at 1.92 GHz is 2.20, 2.22 and 2.37 (`signoff sim
       signoff/ascfbosc.toml buffer_ac --corner ss_cold`, and likewise at
       tt and ff_hot, schematic). Row function: lo 20 ns after osc_ok is
       894 mV at ss_cold in the startup bench on the schematic, and 1034 mV
       with the later core, extracted (`bash .ci/run` at commit 416ad1a).
   * - 15
     - CI was already past its time budget, and the extracted core, the
       toggle row and the drawn core's configuration add more. The four
       whole-IP transients took 176 s to 444 s a corner on the schematic,
       and the extracted core makes each time step about twice as slow.
     - medium
     - The crossings stay outside CI (`make crossings`). The toggle row runs
       at ss_cold alone from a settled state. testmode raises test_en 100 ns
       before its window, opens the window at 500 ns once the envelope has
       settled, and stops at done. The start-up runs for 800 ns, steady and
       pushing for 600 ns, and the open-bias test for 400 ns. The model
       bench simulates blocks rather than the whole IP, and the tests run
       beside the sign-off.
     - `bash .ci/run` on a clean clone at commit 416ad1a took 28 minutes
       57 seconds on 8 cores, with the core extracted. With the model, logic
       and flow benches and their faults, the run at commit 33fec3e took 36
       minutes 14 seconds, over the 30-minute aim, of which 472 s is the
       fault check, mostly the model bench under its fault at tt. A second
       run at commit 9b31195, with the machine otherwise idle, took 31
       minutes 19 seconds. The README's run-time table comes from the run
       at 33fec3e.
   * - 16
     - A proportional loop cannot regulate this plant. The amplitude is a
       lag on the core current (about 120 ns at tt), not its integral, so a
       loop with a 1 MHz crossover leaves a static error of about 0.43 V at
       xin, and a gain for 5% error puts the crossover near 45 MHz, far
       above the mirror-gate pole.
     - high
     - amp_control is proportional-integral: its transconductor charges a
       MIM capacitor through a poly resistor, with the zero at 1.3 MHz, and
       the capacitor is emptied while en or alc_en is low. A linear loop
       still let the start-up envelope overshoot by 27% (record
       doc/records/alc_1_linear_pi.md), so a fast path past a dead band and
       a rate term on pk act on large errors only.
     - Rows alc_swing, alc_settle, alc_overshoot and alc_ripple at every
       corner; rows alc_step_error and alc_step_excursion from a 100 mV
       supply step out of the settled state at tt.
   * - 17
     - A target made as a bias current times a poly resistor spreads by
       -27% and +31% over the corners, against a 5% budget.
     - high
     - V_t comes from bandgap_ref, a current-mode bandgap on the kit's PNP
       with its start-up, as the difference of two taps on matched
       res_high_po units. V_t is nearly flat over the corners, and its
       design value lies midway between the detector's readings.
     - Rows alc_target and alc_target_detector (V_t and the detector's
       reading at A_reg, each against V_t's design value), and
       bandgap_start_ramp and bandgap_start_enable.
   * - 18
     - The floor current alone sets the swing above the low end of the
       planned A_reg at ff_hot (467 mV at a quarter of full current), so a
       lower A_reg leaves the loop on its clamp.
     - high
     - model/codesign.tcl chooses the floor, 0.20 of full current, from the
       return ratio with 10% margin, and A_reg, 20% above the floor's
       swing at ff_hot. The clamp is 4.0 units of the 5-unit core sink.
     - Rows alc_floor (the swing at the floor over A_reg, at most 0.9) and
       alc_floor_gain (the return ratio at the floor in 30 samples, at
       least 1.5); the alc bench prints the core current at the end.
   * - 19
     - The detector's replica sink keeps only 56 mV of saturation margin at
       the floor at ss_cold.
     - medium
     - The follower sinks and their mirror are W 32 um and L 1 um in 8
       fingers (Vdsat 40 mV at ss_cold). Wider followers were tried and
       spread the threshold over the corners.
     - Row detector_headroom: 113.1 mV at ss_cold (`signoff sim
       signoff/ascfbosc.toml detector_headroom --corner ss_cold`,
       schematic detector).
   * - 20
     - The power target at tt does not fit a core at half the fixed current
       (2.05 mW against 2.0 mW).
     - medium
     - The core settles near 0.27 mA at tt at the regulated point.
     - Rows alc_power_tt (at most 2.0 mW at tt) and alc_power (at most
       2.6 mW at every corner); the alc bench prints the core current and
       the mission-mode power.
   * - 21
     - The loop throws away the start-up margin: the core fell below half
       its full current 122 ns to 338 ns after en while the envelope was 2%
       to 6% of A_reg, and osc_ok came up to 168 ns later than in the fixed
       mode.
     - high
     - amp_control is held while alc_en or osc_ok is low (osc_ok is low
       whenever en is): i_alc is switched off and the integrator is tied
       to a preset that follows the sink less a corner-stable current,
       from which it starts at release. No rate term or fast path remains.
     - Rows alc_detect and alc_start_hold of the alc bench at every corner,
       and alc_reenable_settle and alc_reenable_min at ss_cold. In the
       clean-clone CI run at 5ad2b7c (schematic cells, extracted core),
       osc_ok comes 311, 482 and 275 ns after en at tt, ss_cold and
       ff_hot (met), and i_alc stays at zero until osc_ok. The start-up
       hold reads 0.763 and 0.726 at tt and ff_hot, because the core
       current at arm still falls from the bias's fast-start pulse, and
       the re-enable rows print no figure; both stand in signoff/pending.
   * - 22
     - V_t is near zero for 0.2 us to 0.45 us after en and then peaks at
       three to four times its settled value, and bandgap_ref restarts at
       every rise of alc_en.
     - high
     - bandgap_ref runs whenever en is high and has no alc_en port. A
       kick that a sense copy of the source current releases starts the
       cell, and while it runs two followers preset nodes A and B near Vbe
       and a switch ties the mirror node to the source gates, so the
       amplifier is near its operating point when the kick lets go
       (records doc/records/bandgap_start_5_presets.md and
       bandgap_start_6_output_filter.md).
     - Rows bandgap_peak (at most 1.1) and bandgap_valid (at most 300 ns),
       with 30 mismatch samples at every corner: worst 1.004, 1.046 and
       1.039, and 200 ns, 247 ns and 139 ns at tt, ss_cold and ff_hot
       (`signoff sim signoff/ascfbosc.toml bandgap_start --corner
       tt,ss_cold,ff_hot --samples 30 -j 2` at commit 7ab79f9).
   * - 23
     - At ss_cold one of 30 mismatch samples never starts from the supply
       ramp and is held in the state where only R2 carries current.
     - high
     - R2a is one unit longer than R2b, so in that state node A sits 5%
       above node B and the amplifier raises the current until Q1
       conducts. Every sample starts at every corner.
     - Rows bandgap_start_ramp and bandgap_start_enable with 30 mismatch
       samples at every corner.
   * - 24
     - Offsets use up the swing band: the half point of alc_transfer spread
       from 212 to 282 mV in four samples, with 400 kOhm of degeneration
       leaving a Gm of 1.6 to 2 uS.
     - high
     - No degeneration, 1 uA tails, standard-threshold PMOS pairs of 64
       um2 (pk against vtp) and 32 um2 (ref against vtn) with an NMOS
       mirror load, and alc_transfer biased at the chip's pk and ref.
     - Row alc_transfer_half with 30 mismatch samples at every corner:
       255.0 mV to 267.6 mV over the 90 samples against 249 mV to 275 mV
       (`signoff sim signoff/ascfbosc.toml alc_transfer --corner
       tt,ss_cold,ff_hot --samples 30 -j 1` at commit ae8cf0e). The deck
       runs the cell alone from operating points and takes about one
       second a sample.
   * - 25
     - amp_control is not an integrator: its DC gain was about 15 and o sat
       at vdd minus the V-to-I device's threshold, so the swing followed
       the supply.
     - high
     - A DC gain near 170 at every corner from an NMOS mirror load, o and
       the integrating capacitor referred to vss, an NMOS V-to-I device
       with a mirror, and a preset that follows the sink less a
       corner-stable current.
     - Rows alc_supply_swing (alc_pushing at ss_cold), alc_step_error and
       alc_transfer_half.
   * - 26
     - Benches read settling as regulation. alc_step stepped the supply at
       900 ns while the envelope still fell from its 466 mV peak, and in
       the alc runs the swing still rose from 478 mV to 487 mV between
       0.7 us and 1.2 us at ff_hot, so ripple_pct was drift.
     - medium
     - A regulation figure is printed only once the envelope's mean over
       the last 100 ns is within 0.25% of the mean over the 100 ns before.
       alc_step runs two copies of the IP on one time axis, steps one of
       them once the envelope has moved under 0.1% in 200 ns, and reads
       the difference of the two envelopes.
     - Rows alc_swing, alc_settle, alc_overshoot and alc_ripple (alc),
       alc_pushing and alc_supply_swing (alc_pushing), alc_step_error and
       alc_step_excursion (alc_step), alc_reenable_settle and
       alc_reenable_min (alc_reenable). Tests: tests/alc_test.tcl (an
       envelope rising 1% in every 100 ns prints no regulation figure,
       one falling 0.1% does), tests/alc_step_test.tcl (an envelope still
       falling 0.2% in 200 ns before the step, and a drifting copy of
       alc_pushing, print nothing), tests/mode_test.tcl (no re-enable
       figure while the envelope drifts before alc_en falls) and
       tests/measure_test.tcl, with the envelopes in
       tests/cases/alc_envelopes.tcl. The bias of alc_transfer at the
       chip's pk and ref levels belongs to that bench's redesign and is
       not covered here.

Crossings
---------

Each block's shortest bench, and the start-up of the whole IP, was run once
at the crossings of the specification's ranges, on the design of commit
1b1e7f8, with the command that `make crossings` runs: `signoff sim
crossings/ascfbosc_crossings.toml bias_start bias_loop loopgain buffer_ac
detector prescaler codesign startup --corner
ss_cold_lv,ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high --samples 0`.
These runs are outside CI. The pierce_core figures come from its
extracted layout, and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 8 10

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_lv
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

The table gives the worst figure over the five crossings and where it lies.
The buffer's target is I RL of at least 0.4 V with the gain at 1.92 GHz
within 20% of its tt value of 2.20 (1.76 to 2.64). The prescaler must divide
a 2 GHz carrier by 8 and stop with test_en low. Every figure was met, so no
crossing needed a row of its own.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 8

   * - Bench
     - Figure and limit
     - Worst over the crossings
     - Status
   * - startup
     - lo 20 ns after osc_ok, at least 600 mV; tau at most 250 ns; one
       osc_ok edge
     - 1034 mV at ss_cold_lv; 45.3 ns at ss_cold_hv; one edge at all five
     - met
   * - loopgain
     - loop gain at least 3; parasitic gain at most 0.5
     - 4.08 at ff_hot_rc_high; 0.29 at ss_cold_rc_low
     - met
   * - bias_start
     - start at most 500 ns; ramp ratio at least 0.9; t90 at most 100 ns
     - 224 ns at ss_cold_lv; 1.00 at every crossing; 67.5 ns at ss_cold_lv
     - met
   * - bias_loop
     - positive-feedback gain at most 0.7
     - 0.633 at ff_hot_lv
     - met
   * - codesign
     - critical gm within 25% of simulation
     - 2.7% at ff_hot_rc_high
     - met
   * - buffer_ac
     - I RL at least 0.4 V; gain 1.76 to 2.64
     - 0.687 V at ss_cold_lv; gain 2.12 at ff_hot_lv to 2.37 at
       ss_cold_rc_low
     - met
   * - prescaler
     - divides 2 GHz by 8, stops with test_en low
     - ratio_ok 1 and stopped 1 at all five, 250 MHz out of 2 GHz
     - met
   * - detector
     - one osc_ok edge on the ramp, none on the DC step
     - one edge and no false trip at all five; threshold 124 mV
       (ss_cold_hv) to 165 mV (ff_hot_lv)
     - met

The project row loopgain_gm, held at tt alone, read 21.7% to 35.5% at the
crossings, as it does at the locked corners.

Amplitude control at the crossings and mode changes
---------------------------------------------------

The alc bench was run once at the five crossings, and the loop's mode
changes at ss_cold and ff_hot, on the design of commit 8aa1f56
(`signoff sim crossings/ascfbosc_crossings.toml alc --corner
ss_cold_lv,ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high --samples 0`,
and `make mode-changes`, which runs alc_mode, alc_toggle and alc_ramp).
These runs are outside CI. The pierce_core figures come from its extracted
layout, and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10

   * - Crossing
     - swing_ratio
     - settle_us
     - overshoot_pct
     - ripple_pct
     - lo_min_mv
     - power_mw
   * - ss_cold_lv
     - 0.929
     - 0.970
     - 0.13
     - 3.72
     - 633
     - 1.40
   * - ss_cold_hv
     - 0.892
     - 0.966
     - 0.43
     - 4.68
     - 590
     - 1.99
   * - ff_hot_lv
     - 1.035
     - 0.698
     - 21.3
     - 1.81
     - 1035
     - 1.73
   * - ss_cold_rc_low
     - 1.048
     - 0.850
     - 0.16
     - 1.47
     - 901
     - 1.61
   * - ff_hot_rc_high
     - 0.900
     - 0.792
     - 0.30
     - 1.81
     - 990
     - 2.12

Three crossings miss a row of the alc bench. At ss_cold_hv the envelope
arrives late, lo is 590 mV 20 ns after osc_ok against 600 mV, and the swing
is 0.892 of A_reg. At ff_hot_lv the overshoot is 21.3%. These are the
start-up misses of the locked corners, made worse (the ripple row's cause at
ss_cold, the overshoot's at ff_hot), and they stand in signoff/pending until
the integrator's start-up is mended. ss_cold_lv is the ss_cold corner
itself. No crossing row was added, because the locked corners already fail
the ripple row for the same cause.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 14

   * - Mode change
     - Corner
     - osc_ok rises
     - falls with en high
     - lo_min_mv
     - swing at the end (mV)
   * - alc_en low from 1.0 us to 1.4 us
     - ss_cold
     - 1
     - 0
     - 633
     - 277
   * - alc_en low from 1.0 us to 1.4 us
     - ff_hot
     - 1
     - 0
     - 1250
     - 470
   * - en low from 1.0 us to 1.2 us
     - ss_cold
     - 2
     - 0
     - 632
     - 332
   * - supply ramp over 1 us, en and alc_en tied to it
     - ss_cold
     - 1
     - 0
     - 963
     - 444

osc_ok never fell while en was high, never rose before arm (the second rise
after the en toggle came 0.78 ns after arm), and lo stayed above 600 mV
while osc_ok was high. At ss_cold the swing had not returned to A_reg 0.8 us
after alc_en rose again (277 mV) or 1 us after en returned (332 mV): the
integrator's start-up charge sends the core to its floor there, as in the
alc bench, and the envelope then grows back slowly. The en toggle and the
supply ramp at ff_hot were not run.
