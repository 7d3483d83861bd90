ascfbosc with the core at its floor current, held by amp_control's clamp

.include $ROOT/model/fbar_params.spice
.include $ROOT/model/fbar.spice
.include $ROOT/benches/mixer_load.spice
.include $ROOT/spice/prescaler_div8.spice
.include $ROOT/spice/ascfbosc.spice

* Start the resonator near the floor's swing, which rises with the corner's
* supply from about 0.40 of A_reg at ss_cold to 0.86 at ff_hot. The envelope
* settles towards it with a time constant near 200 ns from either side.
.param fbar_kick = {16.5 + 48 * (vdd - 1.62)}

* supply, en and alc_en high, test_en low, each through 50 ohm
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vtest test_source 0 0
rtest test_source test_en 50
valc alc_source 0 {vdd}
ralc alc_source alc_en 50

* IP with its resonator and loads
xdut en test_en xin xout lo div8 osc_ok vdd 0 alc_en ascfbosc
xres xin xout 0 fbar
xload lo 0 mixer_load
cdiv8 div8 0 5f

* Hold pk at 0.8 V through 1 kOhm, far above ref plus V_t, so that amp_control
* rests on its clamp. The detector's follower only charges pk, and its sink
* draws a few microamperes, so pk stays within a few millivolts of 0.8 V.
* The IP's own ports are used, so the deck follows any change inside it.
vover over_source 0 0.8
rover over_source xdut.pk 1k

* Start the integrator high, so the clamp holds from the first point. Left to
* the operating point, c starts near 0.23 V at ss_cold and slews for over 1 us.
.ic v(xdut.xcontrol.c)=1.2 v(xdut.xcontrol.o)=1.2

.options vntol=1e-9 abstol=1e-14
.save v(xin) v(xdut.vdd_core) v(xdut.pk) v(xdut.ref) i(v.xres.vmot)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 0.7u 0 10p
wrdata alc_floor.txt v(xin) v(xdut.vdd_core) v(xdut.pk) v(xdut.ref) i(v.xres.vmot)
.endc
.end
