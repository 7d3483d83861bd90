ascfbosc test mode with the window counter in d_cosim

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Start the resonator near 92% of its steady amplitude, as the steady deck does,
* so that the envelope has settled when the window opens at 302 ns
.param fbar_kick = {52 + 74 * (vdd - 1.62)}

* supply and control inputs through 50 ohm
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
* Raise test_en 100 ns before the window, as a tester would, so that the
* prescaler does not slow the first 200 ns of the run
vtest test_source 0 pwl(0 0 200n 0 200.1n {vdd})
rtest test_source test_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 0 ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

* tester: 100 MHz ref_clk, reset, and one start pulse once the envelope has settled
vref ref_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref ref_source ref_clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 302n 0 302.1n {vdd} 312n {vdd} 312.1n 0)
rstart start_source start 50

* counter in Icarus, with every bridge delay set
aadc [ref_clk rst_n start div8] [ref_d rst_d start_d div8_d] adc_in
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acounter [ref_d rst_d start_d div8_d] [done_d c7 c6 c5 c4 c3 c2 c1 c0] counter
.model counter d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/logic/freq_counter_cosim.vvp"]
adac [c0 c1 c2 c3 c4 c5 c6 c7 done_d] [b0 b1 b2 b3 b4 b5 b6 b7 done] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.options vntol=1e-9 abstol=1e-14
.save v(xin) i(v.xres.vmot) v(start) v(done) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* stop once done is high; every count bit switches on the same edge
stop when v(done) > 1.5
tran 10p 560n 0 10p
wrdata testmode.txt v(xin) i(v.xres.vmot) v(start) v(done) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
.endc
.end
